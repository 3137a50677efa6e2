stage-1 settling, full-scale residue step into stage 2
.include levels/stage1.sp
.include levels/backend_stage.sp
.include benches/stage1_common.inc

* cmfb control nodes start at vdd - 0.47 V, within 55 mV of their steady state at every corner, because the op
* has no dc path there. The outputs still need several periods of refresh, so nothing is measured before period 10.
.ic v(xs1.cmc)={vdd - 0.47} v(xs2.cmc)={vdd - 0.47}

* power-down low, force and trim pins low, trim at code 2
vpd spd 0 0
rpd spd pd 100
vtest stest 0 0
rtest stest test 100
vf1 sf1 0 0
rf1 sf1 f1 100
vf0 sf0 0 0
rf0 sf0 f0 100
vt0 st0 0 0
rt0 st0 trim0 100
vt1 st1 0 {vdd}
rt1 st1 trim1 100
vt2 st2 0 0
rt2 st2 trim2 100
vt3 st3 0 0
rt3 st3 trim3 100

* clock: ten normal periods, then two with a 250 ns amplify phase
vclk sclk 0 pwl(0 0 5n 0 5.1n {vdd} 30n {vdd} 30.1n 0 55n 0 55.1n {vdd} 80n {vdd}
+ 80.1n 0 105n 0 105.1n {vdd} 130n {vdd} 130.1n 0 155n 0 155.1n {vdd} 180n {vdd}
+ 180.1n 0 205n 0 205.1n {vdd} 230n {vdd} 230.1n 0 255n 0 255.1n {vdd} 280n {vdd}
+ 280.1n 0 305n 0 305.1n {vdd} 330n {vdd} 330.1n 0 355n 0 355.1n {vdd} 380n {vdd}
+ 380.1n 0 405n 0 405.1n {vdd} 430n {vdd} 430.1n 0 455n 0 455.1n {vdd} 480n {vdd}
+ 480.1n 0 505n 0 505.1n {vdd} 530n {vdd} 530.1n 0 780n 0 780.1n {vdd} 805n {vdd}
+ 805.1n 0)
rclk sclk clk 50

* input alternates between +0.49 V and -0.49 V, the residue swings 0.48 V from its reset
vinp sinp 0 pwl(0 0.845 41n 0.845 42n 0.355 91n 0.355 92n 0.845 141n 0.845 142n 0.355 191n 0.355
+ 192n 0.845 241n 0.845 242n 0.355 291n 0.355 292n 0.845 341n 0.845 342n 0.355 391n 0.355
+ 392n 0.845 441n 0.845 442n 0.355 491n 0.355 492n 0.845 766n 0.845 767n 0.355)
vinn sinn 0 pwl(0 0.355 41n 0.355 42n 0.845 91n 0.845 92n 0.355 141n 0.355 142n 0.845 191n 0.845
+ 192n 0.355 241n 0.355 242n 0.845 291n 0.845 292n 0.355 341n 0.355 342n 0.845 391n 0.845
+ 392n 0.355 441n 0.355 442n 0.845 491n 0.845 492n 0.355 766n 0.355 767n 0.845)
rinp sinp vinp 100
rinn sinn vinn 100

.save v(r1p) v(r1n) v(p2)
* trtol 8, because runs stopped with a time step too small in the clock generator: with the config's trtol 10 at ff
* once its p1 drivers grew, and with the default of 7 at sf_cold_hv once the stage-1 cascodes were widened.
* trtol 5 also ran every corner, at 25 % more CPU time, and moved no figure by more than 0.04 mV and 0.01 %.
.option trtol=8
.tran 1n 1050n 0 1n
.control
run
meas tran amp1 when v(p2)=0.57 rise=11
meas tran amp2 when v(p2)=0.57 rise=12
let out = v(r1p) - v(r1n)
let at1 = amp1 + 22n
let end1 = amp1 + 240n
let at2 = amp2 + 22n
let end2 = amp2 + 240n
meas tran early1 find out at=$&at1
meas tran final1 find out at=$&end1
meas tran early2 find out at=$&at2
meas tran final2 find out at=$&end2
let e1 = abs(early1 - final1) * 1000
let e2 = abs(early2 - final2) * 1000
let error = (e1 + e2 + abs(e1 - e2)) / 2
* residue shortfall against the ideal 2 x 0.49 - 0.5 = 0.48 V before trim, signed, the larger of both signs
* a positive figure is the step the trim must add
let r1 = (0.48 - abs(final1)) / 0.48 * 100
let r2 = (0.48 - abs(final2)) / 0.48 * 100
let residue_error = r1
if abs(r2) > abs(r1)
  let residue_error = r2
end
echo "error_mv = $&error"
echo "residue_high_v = $&final1"
echo "residue_low_v = $&final2"
echo "residue_error_pct = $&residue_error"
.endc
.end
