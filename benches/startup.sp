cmfb start-up of the stage-1 and back-end OTAs from an unbiased control node

.param start=0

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
vp1 sp1 0 pulse(0 {vdd} 0.45n 0.1n 0.1n 23.9n 50n)
vp1b sp1b 0 pulse({vdd} 0 0.45n 0.1n 0.1n 23.9n 50n)
vp1e sp1e 0 pulse(0 {vdd} 0.45n 0.1n 0.1n 23.45n 50n)
vp2 sp2 0 pulse(0 {vdd} 25.45n 0.1n 0.1n 23.9n 50n)
vp2b sp2b 0 pulse({vdd} 0 25.45n 0.1n 0.1n 23.9n 50n)
vp2e sp2e 0 pulse(0 {vdd} 25.45n 0.1n 0.1n 23.45n 50n)
rp1 sp1 p1 100
rp1b sp1b p1b 100
rp1e sp1e p1e 100
rp2 sp2 p2 100
rp2b sp2b p2b 100
rp2e sp2e p2e 100

* mid-scale input through 100 ohm
vinp sinp 0 0.6
vinn sinn 0 0.6
rinp sinp vinp 100
rinn sinn vinn 100

* stage 1 at trim code 2, samples on p1 and amplifies on p2 with the middle reference
xmdac1 vinp vinn x1p x1n o1p o1n vrefp vrefn vcm vcmi p1 p1b p1e p2 p2b 0 vdd p2 p2b 0 vdd vdd 0 stage1_mdac
xtrim1 x1p x1n vrefp vrefn vcm vcmi 0 vdd p2 p2b 0 vdd p1 p1b p1e 0 vdd 0 0 vdd 0 stage1_trim
xota1 x1n x1p o1p o1n vcm cmc1 cmc1 p1 p1b p2 p2b vbp vbpc vbnc vbn pd vdd 0 stage1_ota
xwx1p x1p 0 cparasitic c=5f
xwx1n x1n 0 cparasitic c=5f
xwo1p o1p 0 cparasitic c=10f
xwo1n o1n 0 cparasitic c=10f

* a back-end stage behind it, samples on p2 and amplifies on p1
xmdac2 o1p o1n x2p x2n o2p o2n vrefp vrefn vcm vcmi p2 p2b p2e p1 p1b 0 vdd p1 p1b 0 vdd vdd 0 backend_mdac
xota2 x2n x2p o2p o2n vcm cmc2 cmc2 gp2 gp2 p2 p2b p1 p1b vbp vbpc vbnc vbn vbf pd vdd 0 backend_ota
xwx2p x2p 0 cparasitic c=3f
xwx2n x2n 0 cparasitic c=3f
xwo2p o2p 0 cparasitic c=10f
xwo2n o2n 0 cparasitic c=10f

* the next stage in its sampling phase
xload o2p o2n lxp lxn lop lon vrefp vrefn vcm vcmi p1 p1b p1e p2 p2b 0 vdd p2 p2b 0 vdd vdd 0 backend_mdac
rlop lop vcm 10k
rlon lon vcm 10k

* both cmfb control nodes start at a rail
.ic v(cmc1)={start * vdd} v(cmc2)={start * vdd}

.save v(o1p) v(o1n) v(o2p) v(o2n)
.tran 1n 1500n 0 1n
.control
run
let cm1 = (v(o1p) + v(o1n)) / 2
let cm2 = (v(o2p) + v(o2n)) / 2
let last1 = 0
let last2 = 0
let period = 0
* common mode at the end of each amplify phase, the last period that misses 20 mV counts
while period < 30
  let at1 = 50n * period + 49n
  let at2 = 50n * period + 24n
  meas tran c1 find cm1 at=$&at1
  meas tran c2 find cm2 at=$&at2
  if abs(c1 - 0.6) > 0.02
    let last1 = period + 1
  end
  if abs(c2 - 0.6) > 0.02
    let last2 = period + 1
  end
  let period = period + 1
end
let periods = last1
if last2 > last1
  let periods = last2
end
echo "stage1_periods = $&last1"
echo "backend_periods = $&last2"
echo "final_cm1_v = $&c1"
echo "final_cm2_v = $&c2"
if periods > 29
  echo "error: the common mode is still more than 20 mV from VCM after 30 periods"
else
  echo "periods = $&periods"
end
.endc
.end
