back-end OTA gain boosters, loop gain of the positive-side booster at one output level, against the main loop's crossover
.include levels/flash.sp

.param level=0.6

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

* amplify phase of the stages under test held, the load sampling
vp1 sp1 0 {vdd}
vp1b sp1b 0 0
vp1e sp1e 0 {vdd}
vp2 sp2 0 0
vp2b sp2b 0 {vdd}
vp2e sp2e 0 0
rp1 sp1 p1 100
rp1b sp1b p1b 100
rp1e sp1e p1e 100
rp2 sp2 p2 100
rp2b sp2b p2b 100
rp2e sp2e p2e 100

* load comparators in reset, ladder taps from the bench
vck ck 0 0
vt2 t2 0 0.475
vt3 t3 0 0.5375
vt4 t4 0 0.6
vt5 t5 0 0.6625
vt6 t6 0 0.725

* mid-scale input through 100 ohm
vinp sinp 0 0.6
vinn sinn 0 0.6
rinp sinp vinp 100
rinn sinn vinn 100

* heavy load: the next stage in its sampling phase, with its comparators
xmdac vinp vinn xp xn outp outn vrefp vrefn vcm vcmi p2 p2b p2e p1 p1b 0 vdd p1 p1b 0 vdd vdd 0 backend_mdac
xota xn xp op on vcm cmc cmc boost cas p2 p2b p1 p1b vbp vbpc vbnc vbn vbf pd vdd 0 backend_ota
xwxp xp 0 cparasitic c=5f
xwxn xn 0 cparasitic c=5f
xwop outp 0 cparasitic c=10f
xwon outn 0 cparasitic c=10f
xload outp outn lxp lxn lop lon vrefp vrefn vcm vcmi p1 p1b p1e p2 p2b 0 vdd p2 p2b 0 vdd vdd 0 backend_mdac
rlop lop vcm 10k
rlon lon vcm 10k
xlch outp outn t5 t3 ck lch lchb vdd 0 comparator
xlcl outp outn t3 t5 ck lcl lclb vdd 0 comparator

* light load: stage 6 driving the flash and its MDAC-sized dummy load
xmdacs vinp vinn sxp sxn soutp soutn vrefp vrefn vcm vcmi p2 p2b p2e p1 p1b 0 vdd p1 p1b 0 vdd vdd 0 backend_mdac
xotas sxn sxp sop son vcm scmc scmc sboost scas p2 p2b p1 p1b vbp vbpc vbnc vbn vbf pd vdd 0 backend_ota
xwsxp sxp 0 cparasitic c=5f
xwsxn sxn 0 cparasitic c=5f
xwsop soutp 0 cparasitic c=10f
xwson soutn 0 cparasitic c=10f
xflash soutp soutn t2 t4 t6 ck fh fm fl vdd 0 flash
xdlp soutp 0 cap_cmim w=11.5u l=11.5u
xdln soutn 0 cap_cmim w=11.5u l=11.5u

* booster-loop probes between the positive-side booster output and its cascode gate
vtb boost cas dc 0 ac 0
itb 0 boost dc 0 ac 0
vstb sboost scas dc 0 ac 0
istb 0 sboost dc 0 ac 0

* differential-loop probes at the OTA outputs
vtp op outp dc 0 ac 0
itp 0 op dc 0 ac 0
vtn on outn dc 0 ac 0
itn 0 on dc 0 ac 0
vstp sop soutp dc 0 ac 0
istp 0 sop dc 0 ac 0
vstn son soutn dc 0 ac 0
istn 0 son dc 0 ac 0

* dc holds through 1 MH, open at the ac frequencies
* outputs at level and 1.2 V - level with the summing nodes at VCMI, and each cmfb node at the output
* common mode less VCM - VBP, as the refresh leaves it
vhp op hp dc {level - 0.35}
lhp hp xp 1e6
vhn on hn dc {0.85 - level}
lhn hn xn 1e6
vshp sop shp dc {level - 0.35}
lshp shp sxp 1e6
vshn son shn dc {0.85 - level}
lshn shn sxn 1e6
* behavioural average, because rshunt on every node pulls a 100 Mohm average far from the outputs
bav ocm 0 v = (v(op) + v(on))/2
lhcm ocm hcm 1e6
vhcm hcm cmc dc 0.14
bsav socm 0 v = (v(sop) + v(son))/2
lshcm socm shcm 1e6
vshcm shcm scmc dc 0.14

* no nodesets: each ac analysis solves the operating point again, which took up to five times as long with them

.control
let results = vector(6)
save v(op) v(on) v(sop) v(son) v(xota.foldp) v(boost) v(sboost) v(vbf) i(vtp) i(vstp) i(vtb) i(vstb) v(vbp) v(vcm)
op
let hold = v(vcm) - v(vbp)
alter vhcm dc = hold
alter vshcm dc = hold
op
let outcm = (v(op) + v(on))/2
let soutcm = (v(sop) + v(son))/2
let cmbad = (abs(outcm - 0.6) gt 0.02) or (abs(soutcm - 0.6) gt 0.02)
set cmbad = "$&cmbad"
set outcm = "$&outcm"
set soutcm = "$&soutcm"
let outp = v(op)
let fold = v(xota.foldp)
let gate = v(boost)
let offset = 1000*(v(xota.foldp) - v(vbf))
set outp = "$&outp"
set fold = "$&fold"
set gate = "$&gate"
set offset = "$&offset"

* booster loop, heavy load, voltage then current injection
alter @vtb[acmag] = 1
ac dec 20 1meg 5g
set vplot = $curplot
alter @vtb[acmag] = 0
alter @itb[acmag] = 1
ac dec 20 1meg 5g
alter @itb[acmag] = 0
let tb = -1/(1-1/(2*({$vplot}.i(vtb)*v(boost)-{$vplot}.v(boost)*i(vtb))+{$vplot}.v(boost)+i(vtb)))
let magb = abs(tb)
let phb = 180/pi*cph(tb)
meas ac ugf_b when magb=1 fall=1
meas ac phu_b find phb when magb=1 fall=1
meas ac t1m_b find magb at=1meg
let pmb = 180 + phu_b
while pmb gt 180
  let pmb = pmb - 360
end
while pmb le -180
  let pmb = pmb + 360
end
let const.results[0] = pmb
let const.results[1] = ugf_b
let t0b = db(t1m_b)
set t0b = "$&t0b"

* booster loop, light load
alter @vstb[acmag] = 1
ac dec 20 1meg 5g
set vplot = $curplot
alter @vstb[acmag] = 0
alter @istb[acmag] = 1
ac dec 20 1meg 5g
alter @istb[acmag] = 0
let stb = -1/(1-1/(2*({$vplot}.i(vstb)*v(sboost)-{$vplot}.v(sboost)*i(vstb))+{$vplot}.v(sboost)+i(vstb)))
let smagb = abs(stb)
let sphb = 180/pi*cph(stb)
meas ac sugf_b when smagb=1 fall=1
meas ac sphu_b find sphb when smagb=1 fall=1
let spmb = 180 + sphu_b
while spmb gt 180
  let spmb = spmb - 360
end
while spmb le -180
  let spmb = spmb + 360
end
let const.results[2] = spmb
let const.results[3] = sugf_b

* main differential loop, heavy load, voltage then current injection
alter @vtp[acmag] = 1
alter @vtn[acmag] = 1
alter @vtn[acphase] = 180
ac dec 20 1meg 5g
set vplot = $curplot
alter @vtp[acmag] = 0
alter @vtn[acmag] = 0
alter @itp[acmag] = 1
alter @itn[acmag] = 1
alter @itn[acphase] = 180
ac dec 20 1meg 5g
alter @itp[acmag] = 0
alter @itn[acmag] = 0
let tdm = -1/(1-1/(2*({$vplot}.i(vtp)*v(op)-{$vplot}.v(op)*i(vtp))+{$vplot}.v(op)+i(vtp)))
let magdm = abs(tdm)
meas ac ugf_dm when magdm=1 fall=1
let const.results[4] = ugf_dm

* main differential loop, light load
alter @vstp[acmag] = 1
alter @vstn[acmag] = 1
alter @vstn[acphase] = 180
ac dec 20 1meg 5g
set vplot = $curplot
alter @vstp[acmag] = 0
alter @vstn[acmag] = 0
alter @istp[acmag] = 1
alter @istn[acmag] = 1
alter @istn[acphase] = 180
ac dec 20 1meg 5g
let stdm = -1/(1-1/(2*({$vplot}.i(vstp)*v(sop)-{$vplot}.v(sop)*i(vstp))+{$vplot}.v(sop)+i(vstp)))
let smagdm = abs(stdm)
meas ac sugf_dm when smagdm=1 fall=1
let const.results[5] = sugf_dm

* the rows take the worse load: the lower margin, and the slower booster against the faster main loop
setplot const
let pm = results[0]
if results[2] lt pm
  let pm = results[2]
end
let boostugf = results[1]
if results[3] lt boostugf
  let boostugf = results[3]
end
let mainugf = results[4]
if results[5] gt mainugf
  let mainugf = results[5]
end
let ratio = boostugf/mainugf
let pmheavy = results[0]
let ugfheavy = results[1]
let pmlight = results[2]
let ugflight = results[3]
let mainheavy = results[4]
let mainlight = results[5]

echo "out_level_v = $outp"
echo "fold_v = $fold"
echo "fold_offset_mv = $offset"
echo "booster_out_v = $gate"
echo "out_cm_v = $outcm"
echo "out_cm_light_v = $soutcm"
if $cmbad
  echo "error: output common mode at the operating point is more than 20 mV from VCM"
else
  echo "booster_pm_heavy_deg = $&pmheavy"
  echo "booster_pm_light_deg = $&pmlight"
  echo "booster_ugf_heavy_hz = $&ugfheavy"
  echo "booster_ugf_light_hz = $&ugflight"
  echo "main_ugf_heavy_hz = $&mainheavy"
  echo "main_ugf_light_hz = $&mainlight"
  echo "booster_loop_gain_1mhz_db = $t0b"
  echo "booster_pm_deg = $&pm"
  echo "booster_ugf_ratio = $&ratio"
end
.endc
.end
