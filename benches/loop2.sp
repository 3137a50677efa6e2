back-end stage in amplify-phase feedback, phase margins of the differential and common-mode loops at its heaviest and lightest load
.include levels/flash.sp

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
vp1 sp1 0 dc {vdd} pulse(0 {vdd} 0.45n 0.1n 0.1n 23.9n 50n)
vp1b sp1b 0 dc 0 pulse({vdd} 0 0.45n 0.1n 0.1n 23.9n 50n)
vp1e sp1e 0 dc {vdd} pulse(0 {vdd} 0.45n 0.1n 0.1n 23.45n 50n)
vp2 sp2 0 dc 0 pulse(0 {vdd} 25.45n 0.1n 0.1n 23.9n 50n)
vp2b sp2b 0 dc {vdd} pulse({vdd} 0 25.45n 0.1n 0.1n 23.9n 50n)
vp2e sp2e 0 dc 0 pulse(0 {vdd} 25.45n 0.1n 0.1n 23.45n 50n)
rp1 sp1 p1 100
rp1b sp1b p1b 100
rp1e sp1e p1e 100
rp2 sp2 p2 100
rp2b sp2b p2b 100
rp2e sp2e p2e 100

* comparators of the load held in reset, as they are while the stage under test amplifies
* their latching only disturbs the sampling edge, and at ss_cold it stopped the transient
vck ck 0 0

* ladder taps for the comparators
vt2 t2 0 0.475
vt3 t3 0 0.5375
vt4 t4 0 0.6
vt5 t5 0 0.6625
vt6 t6 0 0.725

* 10 mV differential input through 100 ohm
vinp sinp 0 0.605
vinn sinn 0 0.595
rinp sinp vinp 100
rinn sinn vinn 100

* heavy load: the stage under test drives the next stage in its sampling phase, with its comparators
xmdac vinp vinn xp xn outp outn vrefp vrefn vcm vcmi p2 p2b p2e p1 p1b 0 vdd p1 p1b 0 vdd vdd 0 backend_mdac
xota xn xp op on vcm cms cmc gp gp p2 p2b p1 p1b vbp vbpc vbnc vbn vbf pd vdd 0 backend_ota
xwxp xp 0 cparasitic c=5f
xwxn xn 0 cparasitic c=5f
xwop outp 0 cparasitic c=10f
xwon outn 0 cparasitic c=10f
xload outp outn lxp lxn lop lon vrefp vrefn vcm vcmi p1 p1b p1e p2 p2b 0 vdd p2 p2b 0 vdd vdd 0 backend_mdac
rlop lop vcm 10k
rlon lon vcm 10k
xlch outp outn t5 t3 ck lch lchb vdd 0 comparator
xlcl outp outn t3 t5 ck lcl lclb vdd 0 comparator

* light load: stage 6 drives the flash and its MDAC-sized dummy load
xmdacs vinp vinn sxp sxn soutp soutn vrefp vrefn vcm vcmi p2 p2b p2e p1 p1b 0 vdd p1 p1b 0 vdd vdd 0 backend_mdac
xotas sxn sxp sop son vcm scms scmc sgp sgp p2 p2b p1 p1b vbp vbpc vbnc vbn vbf pd vdd 0 backend_ota
xwsxp sxp 0 cparasitic c=5f
xwsxn sxn 0 cparasitic c=5f
xwsop soutp 0 cparasitic c=10f
xwson soutn 0 cparasitic c=10f
xflash soutp soutn t2 t4 t6 ck fh fm fl vdd 0 flash
xdlp soutp 0 cap_cmim w=11.5u l=11.5u
xdln soutn 0 cap_cmim w=11.5u l=11.5u

* differential-loop probes at the OTA outputs
vtp op outp dc 0 ac 0
itp 0 op dc 0 ac 0
vtn on outn dc 0 ac 0
itn 0 on dc 0 ac 0
vstp sop soutp dc 0 ac 0
istp 0 sop dc 0 ac 0
vstn son soutn dc 0 ac 0
istn 0 son dc 0 ac 0

* common-mode-loop probes between the OTA's sense plates and its source gates
vtc cms cmc dc 0 ac 0
itc 0 cms dc 0 ac 0
vstc scms scmc dc 0 ac 0
istc 0 scms dc 0 ac 0

* dc-only holds of the capacitor charges, opened during the transient
* at dc they close both loops with the charge the transient left on cf and cc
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
bsav socm 0 v = (v(sop) + v(son))/2
rshcm socm shcm1 1g
lshcm shcm1 shcm2 1e6
vshcm shcm2 scmc dc 0
rshp soutp shp1 1g
lshp shp1 shp2 1e6
vshp shp2 sxp dc 0
rshn soutn shn1 1g
lshn shn1 shn2 1e6
vshn shn2 sxn dc 0

.nodeset v(vbn)=0.33 v(vbnc)=0.59 v(vbp)=0.74 v(vbpc)=0.49 v(cmc)=0.74 v(op)=0.6 v(on)=0.6 v(xp)=0.35 v(xn)=0.35
.nodeset v(scmc)=0.74 v(sop)=0.6 v(son)=0.6 v(sxp)=0.35 v(sxn)=0.35

.control
* margins of both loads, kept in the constant plot across the analyses
let margins = vector(4)
save v(outp) v(outn) v(op) v(on) v(xp) v(xn) v(cmc) v(cms) v(vdd) v(xota.tail) i(vtp) i(vtc)
save v(soutp) v(soutn) v(sop) v(son) v(sxp) v(sxn) v(scmc) v(scms) i(vstp) i(vstc)
tran 0.5n 1.5u

* charges at the end of the last amplify phase
meas tran vop find v(op) at=1.474u
meas tran von find v(on) at=1.474u
meas tran vxp find v(xp) at=1.474u
meas tran vxn find v(xn) at=1.474u
meas tran vcmc find v(cmc) at=1.474u
meas tran svop find v(sop) at=1.474u
meas tran svon find v(son) at=1.474u
meas tran svxp find v(sxp) at=1.474u
meas tran svxn find v(sxn) at=1.474u
meas tran svcmc find v(scmc) at=1.474u
let vod = v(outp) - v(outn)
meas tran vfinal find vod at=1.474u
meas tran vpeak max vod from=1.4505u to=1.4744u
let overshoot = 100*(vpeak - vfinal)/vfinal
let svod = v(soutp) - v(soutn)
meas tran svfinal find svod at=1.474u
meas tran svpeak max svod from=1.4505u to=1.4744u
let sovershoot = 100*(svpeak - svfinal)/svfinal
let outcm_tran = (vop + von)/2
set overshoot = "$&overshoot"
set sovershoot = "$&sovershoot"
set outcm_tran = "$&outcm_tran"

* hold the charges
let hcm = (vop + von)/2 - vcmc
let hp = vop - vxp
let hn = von - vxn
alter rhcm = 1
alter rhp = 1
alter rhn = 1
alter vhcm dc = hcm
alter vhp dc = hp
alter vhn dc = hn
let shcm = (svop + svon)/2 - svcmc
let shp = svop - svxp
let shn = svon - svxn
alter rshcm = 1
alter rshp = 1
alter rshn = 1
alter vshcm dc = shcm
alter vshp dc = shp
alter vshn dc = shn

op
let outcm = (v(op) + v(on))/2
let soutcm = (v(sop) + v(son))/2
let cmbad = (abs(outcm - 0.6) gt 0.02) or (abs(soutcm - 0.6) gt 0.02)
set cmbad = "$&cmbad"
let tailvds = v(vdd) - v(xota.tail)
set outcm = "$&outcm"
set soutcm = "$&soutcm"
set tailvds = "$&tailvds"

* heavy load, differential loop, voltage then current injection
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
* below the dominant pole, so it reads the low-frequency loop gain that sets the gain error
meas ac t100k find magdm at=100k
let t0dm = db(t100k)
set pmdm = "$&pmdm"
let const.margins[0] = pmdm
set ugfdm = "$&ugf_dm"
set t0dm = "$&t0dm"

* heavy load, common-mode loop
alter @vtc[acmag] = 1
ac dec 40 1k 10g
alter @vtc[acmag] = 0
alter @itc[acmag] = 1
ac dec 40 1k 10g
alter @itc[acmag] = 0
let tcm = -1/(1-1/(2*(ac3.i(vtc)*v(cms)-ac3.v(cms)*i(vtc))+ac3.v(cms)+i(vtc)))
let magcm = abs(tcm)
let phcm = 180/pi*cph(tcm)
meas ac ugf_cm when magcm=1 fall=1
meas ac phu_cm find phcm when magcm=1 fall=1
let pmcm = 180 + phu_cm
while pmcm gt 180
  let pmcm = pmcm - 360
end
while pmcm le -180
  let pmcm = pmcm + 360
end
set pmcm = "$&pmcm"
let const.margins[1] = pmcm
set ugfcm = "$&ugf_cm"

* light load, differential loop
alter @vstp[acmag] = 1
alter @vstn[acmag] = 1
alter @vstn[acphase] = 180
ac dec 40 1k 10g
alter @vstp[acmag] = 0
alter @vstn[acmag] = 0
alter @istp[acmag] = 1
alter @istn[acmag] = 1
alter @istn[acphase] = 180
ac dec 40 1k 10g
alter @istp[acmag] = 0
alter @istn[acmag] = 0
let stdm = -1/(1-1/(2*(ac5.i(vstp)*v(sop)-ac5.v(sop)*i(vstp))+ac5.v(sop)+i(vstp)))
let smagdm = abs(stdm)
let sphdm = 180/pi*cph(stdm)
meas ac sugf_dm when smagdm=1 fall=1
meas ac sphu_dm find sphdm when smagdm=1 fall=1
let spmdm = 180 + sphu_dm
while spmdm gt 180
  let spmdm = spmdm - 360
end
while spmdm le -180
  let spmdm = spmdm + 360
end
set spmdm = "$&spmdm"
let const.margins[2] = spmdm
set sugfdm = "$&sugf_dm"

* light load, common-mode loop
alter @vstc[acmag] = 1
ac dec 40 1k 10g
alter @vstc[acmag] = 0
alter @istc[acmag] = 1
ac dec 40 1k 10g
let stcm = -1/(1-1/(2*(ac7.i(vstc)*v(scms)-ac7.v(scms)*i(vstc))+ac7.v(scms)+i(vstc)))
let smagcm = abs(stcm)
let sphcm = 180/pi*cph(stcm)
meas ac sugf_cm when smagcm=1 fall=1
meas ac sphu_cm find sphcm when smagcm=1 fall=1
let spmcm = 180 + sphu_cm
while spmcm gt 180
  let spmcm = spmcm - 360
end
while spmcm le -180
  let spmcm = spmcm + 360
end
set spmcm = "$&spmcm"
let const.margins[3] = spmcm
set sugfcm = "$&sugf_cm"

* the rows take the worse load
let worstdm = const.margins[0]
if const.margins[2] lt worstdm
  let worstdm = const.margins[2]
end
let worstcm = const.margins[1]
if const.margins[3] lt worstcm
  let worstcm = const.margins[3]
end

echo "out_cm_v = $outcm"
echo "out_cm_light_v = $soutcm"
echo "out_cm_tran_v = $outcm_tran"
echo "tail_vds_v = $tailvds"
echo "overshoot_pct = $overshoot"
echo "overshoot_light_pct = $sovershoot"
if $cmbad
  echo "error: output common mode at the operating point is $outcm V (heavy load) and $soutcm V (light load), more than 20 mV from VCM"
else
  echo "pm_dm_deg = $&worstdm"
  echo "pm_cm_deg = $&worstcm"
  echo "pm_dm_heavy_deg = $pmdm"
  echo "pm_cm_heavy_deg = $pmcm"
  echo "pm_dm_light_deg = $spmdm"
  echo "pm_cm_light_deg = $spmcm"
  echo "ugf_dm_hz = $ugfdm"
  echo "ugf_cm_hz = $ugfcm"
  echo "ugf_dm_light_hz = $sugfdm"
  echo "ugf_cm_light_hz = $sugfcm"
  echo "loop_gain_dm_db = $t0dm"
end
.endc
.end
