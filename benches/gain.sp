back-end stage interstage gain and reference step, driving the next stage

* supplies, references and bias from the bench
vdd vdd 0 {vdd}
vrp srp 0 0.85
rrp srp vrefp 10
vrn srn 0 0.35
rrn srn vrefn 10
vcm scm 0 0.6
rcm scm vcm 10
vci sci 0 0.35
rci sci vcmi 10
xdrp vrefp 0 cap_cmim w=30u l=30u
xdrn vrefn 0 cap_cmim w=30u l=30u
xdcm vcm 0 cap_cmim w=30u l=30u
xdci vcmi 0 cap_cmim w=30u l=30u
vib sib 0 {vdd}
iib sib ibias 20u
vpd spd 0 0
rpd spd pd 100
xbias ibias pd vbp vbpc vbnc vbn vbf vdd 0 bias

* two-phase clock with 1 ns gaps and early phases 0.45 ns ahead, 100 ps edges
* twenty-one normal periods, then a 250 ns amplify phase from the series sources
vp1 sp1 xp1 pulse(0 {vdd} 0.45n 0.1n 0.1n 23.9n 50n 21)
vp1b sp1b xp1b pulse({vdd} 0 0.45n 0.1n 0.1n 23.9n 50n 21)
vp1e sp1e xp1e pulse(0 {vdd} 0.45n 0.1n 0.1n 23.45n 50n 21)
vp1l xp1 0 pulse(0 {vdd} 1050.45n 0.1n 0.1n 249.9n 1u 1)
vp1bl xp1b 0 pulse(0 {-vdd} 1050.45n 0.1n 0.1n 249.9n 1u 1)
vp1el xp1e 0 pulse(0 {vdd} 1050.45n 0.1n 0.1n 249.45n 1u 1)
vp2 sp2 0 pulse(0 {vdd} 25.45n 0.1n 0.1n 23.9n 50n 21)
vp2b sp2b 0 pulse({vdd} 0 25.45n 0.1n 0.1n 23.9n 50n 21)
vp2e sp2e 0 pulse(0 {vdd} 25.45n 0.1n 0.1n 23.45n 50n 21)
rp1 sp1 p1 100
rp1b sp1b p1b 100
rp1e sp1e p1e 100
rp2 sp2 p2 100
rp2b sp2b p2b 100
rp2e sp2e p2e 100

* decision: middle reference for twenty amplify phases, the upper one once, then the middle one for the long phase
vmid smid xmid pulse(0 {vdd} 0.45n 0.1n 0.1n 23.9n 50n 20)
vmidb smidb xmidb pulse({vdd} 0 0.45n 0.1n 0.1n 23.9n 50n 20)
vmidl xmid 0 pulse(0 {vdd} 1050.45n 0.1n 0.1n 249.9n 1u 1)
vmidbl xmidb 0 pulse(0 {-vdd} 1050.45n 0.1n 0.1n 249.9n 1u 1)
vup sup 0 pulse(0 {vdd} 1000.45n 0.1n 0.1n 23.9n 50n 1)
vupb supb 0 pulse({vdd} 0 1000.45n 0.1n 0.1n 23.9n 50n 1)
rmid smid mid 100
rmidb smidb midb 100
rup sup up 100
rupb supb upb 100

* input steps once a period, away from the sampling phase
* zero for ten periods, then +-50, +-100, +-175 and +-250 mV, then 125 mV twice, then 250 mV for the long phase
vinp sinp 0 pwl(0n 0.6000 504.9n 0.6000 505n 0.6250 554.9n 0.6250 555n 0.5750 604.9n 0.5750 605n 0.6500 654.9n 0.6500 655n 0.5500 704.9n 0.5500 705n 0.6875 754.9n 0.6875 755n 0.5125 804.9n 0.5125 805n 0.7250 854.9n 0.7250 855n 0.4750 904.9n 0.4750 905n 0.6625 1004.9n 0.6625 1005n 0.7250)
vinn sinn 0 pwl(0n 0.6000 504.9n 0.6000 505n 0.5750 554.9n 0.5750 555n 0.6250 604.9n 0.6250 605n 0.5500 654.9n 0.5500 655n 0.6500 704.9n 0.6500 705n 0.5125 754.9n 0.5125 755n 0.6875 804.9n 0.6875 805n 0.4750 854.9n 0.4750 855n 0.7250 904.9n 0.7250 905n 0.5375 1004.9n 0.5375 1005n 0.4750)
rinp sinp vinp 100
rinn sinn vinn 100

* stage under test, samples on p2 and amplifies on p1
xmdac vinp vinn xp xn outp outn vrefp vrefn vcm vcmi p2 p2b p2e p1 p1b up upb mid midb 0 vdd vdd 0 backend_mdac
xota xn xp outp outn vcm cmc cmc gp gp p2 p2b p1 p1b vbp vbpc vbnc vbn vbf pd vdd 0 backend_ota
xwxp xp 0 cparasitic c=5f
xwxn xn 0 cparasitic c=5f
xwop outp 0 cparasitic c=10f
xwon outn 0 cparasitic c=10f

* next stage in its sampling phase
xload outp outn lxp lxn lop lon vrefp vrefn vcm vcmi p1 p1b p1e p2 p2b 0 vdd p2 p2b 0 vdd vdd 0 backend_mdac
rlop lop vcm 10k
rlon lon vcm 10k

* the cmfb node starts near its steady state, because the op has no dc path there and would leave the outputs railed for many periods
.nodeset v(vbn)=0.33 v(vbnc)=0.59 v(vbp)=0.74 v(vbpc)=0.49 v(cmc)=0.74 v(outp)=0.6 v(outn)=0.6
.ic v(cmc)={vdd - 0.47} v(outp)=0.6 v(outn)=0.6

.control
save v(outp) v(outn) v(vrefp) v(vrefn) v(gp) v(xota.gn)
tran 0.5n 1300n
let vod = v(outp) - v(outn)

* residue at the end of each amplify phase, before the load's early phase opens its top plates
meas tran r0 find vod at=523.6n
meas tran ra find vod at=573.6n
meas tran rb find vod at=623.6n
meas tran rc find vod at=673.6n
meas tran rd find vod at=723.6n
meas tran re find vod at=773.6n
meas tran rf find vod at=823.6n
meas tran rg find vod at=873.6n
meas tran rh find vod at=923.6n
meas tran rmid find vod at=973.6n
meas tran rup find vod at=1023.6n
meas tran vref find v(vrefp) at=1024.2n
meas tran vrefn find v(vrefn) at=1024.2n

* the same 250 mV input read at the load's sampling instant and at the end of the long phase
meas tran rshort find vod at=1073.6n
meas tran rlong find vod at=1298.6n

* the same phase earlier, where a slow booster doublet would show
meas tran r12 find vod at=1062n
meas tran r16 find vod at=1066n
meas tran r20 find vod at=1070n

* booster outputs over the full-scale step from +250 mV to -250 mV
meas tran gpmin min v(gp) from=850n to=925n
meas tran gpmax max v(gp) from=850n to=925n
meas tran gnmin min v(xota.gn) from=850n to=925n
meas tran gnmax max v(xota.gn) from=850n to=925n

* gain from the zero-input residue, so offset drops out
let vin = vector(8)
let vin[0] = 0.05
let vin[1] = -0.05
let vin[2] = 0.1
let vin[3] = -0.1
let vin[4] = 0.175
let vin[5] = -0.175
let vin[6] = 0.25
let vin[7] = -0.25
let res = vector(8)
let res[0] = ra
let res[1] = rb
let res[2] = rc
let res[3] = rd
let res[4] = re
let res[5] = rf
let res[6] = rg
let res[7] = rh
let gain = (res - r0)/vin
let err = 100*abs(gain/2 - 1)
let errmax = vecmax(err)
let step = (rmid - rup)/(vref - vrefn)
let steperr = 100*abs(step - 1)
let offset = 1000*r0
let inner = vector(6)
let inner[0] = err[0]
let inner[1] = err[1]
let inner[2] = err[2]
let inner[3] = err[3]
let inner[4] = err[4]
let inner[5] = err[5]
let errinner = vecmax(inner)
let outmax = vecmax(abs(res))
let settle = 100*abs(rshort - rlong)/(2*vin[6])
let errlong = 100*abs((rlong - r0)/(2*vin[6]) - 1)
let err250 = err[6]
let settle12 = 100*abs(r12 - rlong)/(2*vin[6])
let settle16 = 100*abs(r16 - rlong)/(2*vin[6])
let settle20 = 100*abs(r20 - rlong)/(2*vin[6])
echo "error_pct = $&errmax"
echo "error_175_pct = $&errinner"
echo "step_error_pct = $&steperr"
echo "offset_mv = $&offset"
echo "residue_max_v = $&outmax"
echo "settling_pct = $&settle"
echo "error_250_settled_pct = $&errlong"
echo "error_250_pct = $&err250"
echo "settling_12ns_pct = $&settle12"
echo "settling_16ns_pct = $&settle16"
echo "settling_20ns_pct = $&settle20"
echo "booster_p_min_v = $&gpmin"
echo "booster_p_max_v = $&gpmax"
echo "booster_n_min_v = $&gnmin"
echo "booster_n_max_v = $&gnmax"
.endc
.end
