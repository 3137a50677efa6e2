stage 1 in amplify-phase feedback, phase margins of the differential and common-mode loops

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
* dc values hold the amplify phase of the stage under test for .op and .ac
vp1 sp1 0 dc 0 pulse(0 {vdd} 0.45n 0.1n 0.1n 23.9n 50n)
vp1b sp1b 0 dc {vdd} pulse({vdd} 0 0.45n 0.1n 0.1n 23.9n 50n)
vp1e sp1e 0 dc 0 pulse(0 {vdd} 0.45n 0.1n 0.1n 23.45n 50n)
vp2 sp2 0 dc {vdd} pulse(0 {vdd} 25.45n 0.1n 0.1n 23.9n 50n)
vp2b sp2b 0 dc 0 pulse({vdd} 0 25.45n 0.1n 0.1n 23.9n 50n)
vp2e sp2e 0 dc {vdd} pulse(0 {vdd} 25.45n 0.1n 0.1n 23.45n 50n)
rp1 sp1 p1 100
rp1b sp1b p1b 100
rp1e sp1e p1e 100
rp2 sp2 p2 100
rp2b sp2b p2b 100
rp2e sp2e p2e 100

* 10 mV differential input through 100 ohm
vinp sinp 0 0.605
vinn sinn 0 0.595
rinp sinp vinp 100
rinn sinn vinn 100

* stage 1 at trim code 2, samples on p1 and amplifies on p2 with the middle reference
xmdac vinp vinn xp xn outp outn vrefp vrefn vcm vcmi p1 p1b p1e p2 p2b 0 vdd p2 p2b 0 vdd vdd 0 stage1_mdac
xtrim xp xn vrefp vrefn vcm vcmi 0 vdd p2 p2b 0 vdd p1 p1b p1e 0 vdd 0 0 vdd 0 stage1_trim
xota xn xp op on vcm cms cmc p1 p1b p2 p2b vbp vbpc vbnc vbn pd vdd 0 stage1_ota
xwxp xp 0 cparasitic c=5f
xwxn xn 0 cparasitic c=5f
xwop outp 0 cparasitic c=10f
xwon outn 0 cparasitic c=10f

* stage 2 in its sampling phase
xload outp outn lxp lxn lop lon vrefp vrefn vcm vcmi p2 p2b p2e p1 p1b 0 vdd p1 p1b 0 vdd vdd 0 backend_mdac
rlop lop vcm 10k
rlon lon vcm 10k

* differential-loop probes at the OTA outputs
vtp op outp dc 0 ac 0
itp 0 op dc 0 ac 0
vtn on outn dc 0 ac 0
itn 0 on dc 0 ac 0

* common-mode-loop probe between the sense-capacitor plates (CMS) and the source gates (CMC)
vtc cms cmc dc 0 ac 0
itc 0 cms dc 0 ac 0

* dc-only holds of the capacitor charges, opened during the transient
* at dc they close both loops with the charge the transient left on cf and cc
* the trim bridge nodes float while amplifying, so they are held at their transient voltage
* behavioural average, because rshunt on every node pulls a 100 Mohm average far from the outputs
bav ocm 0 v = (v(op) + v(on))/2
rhcm ocm hcm1 1g
lhcm hcm1 hcm2 1e6
vhcm hcm2 cmc dc 0
rhp outp hp1 1g
lhp hp1 hp2 1e6
vhp hp2 xp dc 0
rhn outn hn1 1g
lhn hn1 hn2 1e6
vhn hn2 xn dc 0
rhbp xtrim.bxp hbp1 1g
lhbp hbp1 hbp2 1e6
vhbp hbp2 0 dc 0
rhbn xtrim.bxn hbn1 1g
lhbn hbn1 hbn2 1e6
vhbn hbn2 0 dc 0

.nodeset v(vbn)=0.33 v(vbnc)=0.59 v(vbp)=0.74 v(vbpc)=0.49 v(cmc)=0.74 v(op)=0.6 v(on)=0.6 v(xp)=0.35 v(xn)=0.35

.control
save v(outp) v(outn) v(op) v(on) v(xp) v(xn) v(cmc) v(xtrim.bxp) v(xtrim.bxn) v(cms) v(vdd) v(xota.tail) i(vtp) i(vtc)
tran 0.5n 1.5u

* charges at the end of the last amplify phase
meas tran vop find v(op) at=1.4992u
meas tran von find v(on) at=1.4992u
meas tran vxp find v(xp) at=1.4992u
meas tran vxn find v(xn) at=1.4992u
meas tran vcmc find v(cmc) at=1.4992u
meas tran vbxp find v(xtrim.bxp) at=1.4992u
meas tran vbxn find v(xtrim.bxn) at=1.4992u
let vod = v(outp) - v(outn)
meas tran vfinal find vod at=1.4992u
meas tran vpeak max vod from=1.4756u to=1.4994u
let overshoot = 100*(vpeak - vfinal)/vfinal
let outcm_tran = (vop + von)/2
set overshoot = "$&overshoot"
set outcm_tran = "$&outcm_tran"

* hold the charges
let hcm = (vop + von)/2 - vcmc
let hp = vop - vxp
let hn = von - vxn
alter rhcm = 1
alter rhp = 1
alter rhn = 1
alter rhbp = 1
alter rhbn = 1
alter vhcm dc = hcm
alter vhp dc = hp
alter vhn dc = hn
alter vhbp dc = vbxp
alter vhbn dc = vbxn

op
let outcm = (v(op) + v(on))/2
let cmbad = abs(outcm - 0.6) gt 0.02
set cmbad = "$&cmbad"
let tailvds = v(vdd) - v(xota.tail)
set outcm = "$&outcm"
set tailvds = "$&tailvds"

* differential loop, voltage then current injection
alter @vtp[acmag] = 1
alter @vtn[acmag] = 1
alter @vtn[acphase] = 180
ac dec 40 1k 10g
alter @vtp[acmag] = 0
alter @vtn[acmag] = 0
alter @itp[acmag] = 1
alter @itn[acmag] = 1
alter @itn[acphase] = 180
ac dec 40 1k 10g
alter @itp[acmag] = 0
alter @itn[acmag] = 0
let tdm = -1/(1-1/(2*(ac1.i(vtp)*v(op)-ac1.v(op)*i(vtp))+ac1.v(op)+i(vtp)))
let magdm = abs(tdm)
let phdm = 180/pi*cph(tdm)
meas ac ugf_dm when magdm=1 fall=1
meas ac phu_dm find phdm when magdm=1 fall=1
let pmdm = 180 + phu_dm
* cph unwraps from the first frequency, so bring the margin back into (-180, 180]
while pmdm gt 180
  let pmdm = pmdm - 360
end
while pmdm le -180
  let pmdm = pmdm + 360
end
* loop gain at 100 kHz, far above the corners of the node shunts and the 1 MH holds and a decade
* below the dominant pole, so it reads the low-frequency loop gain that sets the residue error
meas ac t100k find magdm at=100k
let t0dm = db(t100k)
set pmdm = "$&pmdm"
set ugfdm = "$&ugf_dm"
set t0dm = "$&t0dm"

* common-mode loop, voltage then current injection
alter @vtc[acmag] = 1
ac dec 40 1k 10g
alter @vtc[acmag] = 0
alter @itc[acmag] = 1
ac dec 40 1k 10g
let tcm = -1/(1-1/(2*(ac3.i(vtc)*v(cms)-ac3.v(cms)*i(vtc))+ac3.v(cms)+i(vtc)))
let magcm = abs(tcm)
let phcm = 180/pi*cph(tcm)
meas ac ugf_cm when magcm=1 fall=1
meas ac phu_cm find phcm when magcm=1 fall=1

let pmcm = 180 + phu_cm
* cph unwraps from the first frequency, so bring the margin back into (-180, 180]
while pmcm gt 180
  let pmcm = pmcm - 360
end
while pmcm le -180
  let pmcm = pmcm + 360
end
echo "out_cm_v = $outcm"
echo "out_cm_tran_v = $outcm_tran"
echo "tail_vds_v = $tailvds"
echo "overshoot_pct = $overshoot"
if $cmbad
  echo "error: output common mode at the operating point is $outcm V, more than 20 mV from VCM"
else
  echo "pm_dm_deg = $pmdm"
  echo "pm_cm_deg = $&pmcm"
  echo "ugf_dm_hz = $ugfdm"
  echo "ugf_cm_hz = $&ugf_cm"
  echo "loop_gain_dm_db = $t0dm"
end
.endc
.end
