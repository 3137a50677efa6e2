stage-1 reference step over the sixteen trim codes
.include levels/stage1.sp

* stage 1 with the sampling side of stage 2 as its load
xbias ibias pd vbp vbpc vbnc vbn vbf vdd 0 bias
xlad vrefp vrefn pd t1 t2 t3 t4 t5 t6 t7 vdd 0 ladder
xs1 vinp vinn r1p r1n vrefp vrefn vcm vcmi t5 t3 p1 p1b p1e p2 p2b ck1 test f1 f0 trim0 trim1 trim2 trim3 vbp vbpc vbnc vbn pd d1h d1l vdd 0 stage1

* stage 2 samples r1 on p2 through its own MDAC and holds its comparators' gates on r1, as in the converter.
* Its OTA, decision cell and comparator latches act only after stage 1's residue is read, 1 ns before the end
* of its amplify phase, so the OTA is left out (its outputs go to VCM through 10 kohm, its summing nodes sit on
* VCMI while sampling), the middle reference is selected in every amplify phase of stage 2, and the comparators
* stay in reset with CK low. Against the whole stage 2 at tt, both on trap, this took 38 % less CPU time (34.8 s
* against 55.9 s, fewer devices to evaluate), and moved step_error_pct from 0.0660 % to 0.0640 % and every
* residue by less than 0.05 mV.
xs2 r1p r1n x2p x2n r2p r2n vrefp vrefn vcm vcmi p2 p2b p2e p1 p1b 0 vdd p1 p1b 0 vdd vdd 0 backend_mdac
rs2p r2p vcm 10k
rs2n r2n vcm 10k
xs2h r1p r1n t5 t3 0 q2h q2hb vdd 0 comparator
xs2l r1p r1n t3 t5 0 q2l q2lb vdd 0 comparator
xw2p x2p 0 cparasitic c=3f
xw2n x2n 0 cparasitic c=3f

* references and bias from the bench, decoupled on chip
vdd vdd 0 {vdd}
vrp srp 0 0.85
rrp srp vrefp 10
vrn srn 0 0.35
rrn srn vrefn 10
vcm scm 0 0.6
rcm scm vcm 10
vci sci 0 0.35
rci sci vcmi 10
xdrp vrefp 0 cap_cmim w=60u l=60u
xdrn vrefn 0 cap_cmim w=60u l=60u
xdcm vcm 0 cap_cmim w=60u l=60u
xdci vcmi 0 cap_cmim w=60u l=60u
vib sib 0 {vdd}
iib sib ibias 20u
vpd spd 0 0
rpd spd pd 100
* 0.5 pF of pad on each control pin; without it three of 40 gear runs stopped at ss_cold with a time step
* too small on pd or its inverse in the bias cell, whose only other load is a few gates
xpadpd pd 0 cparasitic c=0.5p

* phases from the bench with the clock generator's timing at tt, because a static step needs no more
* and the generator's 150 gates would double the cost of the 40 runs of this bench
* 0.9 ns gaps, early phases 0.45 ns ahead, comparator clocks rising 0.05 ns after their sampling phase falls
vp1 sp1 0 pulse(0 {vdd} 5.45n 0.1n 0.1n 23.9n 50n)
vp1b sp1b 0 pulse({vdd} 0 5.45n 0.1n 0.1n 23.9n 50n)
vp1e sp1e 0 pulse(0 {vdd} 5.45n 0.1n 0.1n 23.45n 50n)
vp2 sp2 0 pulse(0 {vdd} 30.45n 0.1n 0.1n 23.9n 50n)
vp2b sp2b 0 pulse({vdd} 0 30.45n 0.1n 0.1n 23.9n 50n)
vp2e sp2e 0 pulse(0 {vdd} 30.45n 0.1n 0.1n 23.45n 50n)
vck1 sck1 0 pulse({vdd} 0 5.5n 0.1n 0.1n 23.9n 50n)
rp1 sp1 p1 100
rp1b sp1b p1b 100
rp1e sp1e p1e 100
rp2 sp2 p2 100
rp2b sp2b p2b 100
rp2e sp2e p2e 100
rck1 sck1 ck1 100
xwp1 p1 0 cparasitic c=30f
xwp2 p2 0 cparasitic c=30f
xwp1b p1b 0 cparasitic c=30f
xwp2b p2b 0 cparasitic c=30f

* the operating point runs with every OTA on and the CMFB sense capacitors charged as in steady state
* the control nodes have no DC path, so their start is vdd - 0.47 V, within 55 mV of VBP at every corner
.ic v(xs1.cmc)={vdd - 0.47} v(r1p)=0.6 v(r1n)=0.6

* six warm-up samples, then four groups of five: D1 forced to 0, then to +1 at four codes
* six warm-up samples in place of eight moved step_error_pct by under 0.003 % at tt and ss_cold (nominal runs)
* with D1 at 0 every trim unit sits on VCM whatever the code, so one zero serves a group
vtest stest 0 {vdd}
rtest stest test 100
xpadtest test 0 cparasitic c=0.5p
vf1 sf1 0 {vdd}
rf1 sf1 f1 100
xpadf1 f1 0 cparasitic c=0.5p
vf0 sf0 0 pwl(0n 0 357n 0 357.1n {vdd} 557n {vdd} 557.1n 0 607n 0 607.1n {vdd} 807n {vdd} 807.1n 0 857n 0 857.1n {vdd} 1057n {vdd} 1057.1n 0 1107n 0 1107.1n {vdd})
rf0 sf0 f0 100
xpadf0 f0 0 cparasitic c=0.5p
vt0 st0 0 pwl(0n 0 407n 0 407.1n {vdd} 457n {vdd} 457.1n 0 507n 0 507.1n {vdd} 557n {vdd} 557.1n 0 657n 0 657.1n {vdd} 707n {vdd} 707.1n 0 757n 0 757.1n {vdd} 807n {vdd} 807.1n 0 907n 0 907.1n {vdd} 957n {vdd} 957.1n 0 1007n 0 1007.1n {vdd} 1057n {vdd} 1057.1n 0 1157n 0 1157.1n {vdd} 1207n {vdd} 1207.1n 0 1257n 0 1257.1n {vdd})
rt0 st0 trim0 100
xpadtrim0 trim0 0 cparasitic c=0.5p
vt1 st1 0 pwl(0n 0 457n 0 457.1n {vdd} 557n {vdd} 557.1n 0 707n 0 707.1n {vdd} 807n {vdd} 807.1n 0 957n 0 957.1n {vdd} 1057n {vdd} 1057.1n 0 1207n 0 1207.1n {vdd})
rt1 st1 trim1 100
xpadtrim1 trim1 0 cparasitic c=0.5p
vt2 st2 0 pwl(0n 0 557n 0 557.1n {vdd} 807n {vdd} 807.1n 0 1057n 0 1057.1n {vdd})
rt2 st2 trim2 100
xpadtrim2 trim2 0 cparasitic c=0.5p
vt3 st3 0 pwl(0n 0 807n 0 807.1n {vdd})
rt3 st3 trim3 100
xpadtrim3 trim3 0 cparasitic c=0.5p

* +0.1 V differential, so the residue is +0.2 V or -0.3 V
vinp sinp 0 0.65
vinn sinn 0 0.55
rinp sinp vinp 100
rinn sinn vinn 100

.save v(r1p) v(r1n)
* gear, because with trap 2 of 10 mismatch runs at ff with wcs passives (a crossing of the ranges) stopped with a
* time step too small as the stage-1 comparators latched; gear ran them at about 6 % more Newton iterations at tt,
* with every residue within 0.01 mV of trap's
.option method=gear
.tran 1n 1306n 0 1n
.control
run
rusage all
let out = v(r1p) - v(r1n)
let steps = vector(16)
let zeros = vector(4)

* each residue 1 ns before the end of its amplify phase
let group = 0
while group < 4
  let first = 5n + 50n * (6 + 5 * group + 1) - 1n
  meas tran zero find out at=$&first
  let zeros[group] = zero
  let slot = 0
  while slot < 4
    let at = first + 50n * (slot + 1)
    meas tran plus find out at=$&at
    let steps[4 * group + slot] = (zero - plus) / 0.5
    let slot = slot + 1
  end
  let group = group + 1
end

let worst = 0
let code = 0
while code < 16
  let departure = abs(steps[code] / steps[2] - 1 - 0.0025 * (code - 2)) * 100
  if departure > worst
    let worst = departure
  end
  let code = code + 1
end
let nominal = (steps[2] - 1) * 100
let span = (steps[15] / steps[0] - 1) * 100
let drift = (vecmax(zeros) - vecmin(zeros)) * 1e3
echo "step_error_pct = $&worst"
echo "step_code2_pct = $&nominal"
echo "span_pct = $&span"
echo "zero_drift_mv = $&drift"
.endc
.end
