stage-1 settling, full-scale residue step into stage 2
.include levels/stage1.sp
.include levels/backend_stage.sp
.include benches/stage1_common.inc

* cmfb control nodes start near their steady state, vdd - 0.47 V within 55 mV at every corner,
* because the op has no dc path there and would otherwise start them at 0 V with the outputs railed
.ic v(xs1.xota.cmc)={vdd - 0.47} v(xs2.xota.cmc)={vdd - 0.47}

* force and trim pins low, trim at code 2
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

* clock: six normal periods, then two with a 250 ns amplify phase
.param t=50n
vclk sclk 0 pwl(0 0 5n 0 5.1n {vdd} 30n {vdd} 30.1n 0
+ 55n 0 55.1n {vdd} 80n {vdd} 80.1n 0 105n 0 105.1n {vdd} 130n {vdd} 130.1n 0
+ 155n 0 155.1n {vdd} 180n {vdd} 180.1n 0 205n 0 205.1n {vdd} 230n {vdd} 230.1n 0
+ 255n 0 255.1n {vdd} 280n {vdd} 280.1n 0
+ 530n 0 530.1n {vdd} 555n {vdd} 555.1n 0
+ 805n 0 805.1n {vdd} 830n {vdd} 830.1n 0)
rclk sclk clk 50

* input alternates between -0.49 V and +0.49 V, the residue swings 0.48 V from its reset
vinp sinp 0 pwl(0 0.355 40n 0.355 41n 0.845 90n 0.845 91n 0.355 140n 0.355 141n 0.845
+ 190n 0.845 191n 0.355 240n 0.355 241n 0.845 520n 0.845 521n 0.355)
vinn sinn 0 pwl(0 0.845 40n 0.845 41n 0.355 90n 0.355 91n 0.845 140n 0.845 141n 0.355
+ 190n 0.355 191n 0.845 240n 0.845 241n 0.355 520n 0.355 521n 0.845)
rinp sinp vinp 100
rinn sinn vinn 100

.save v(r1p) v(r1n) v(p2)
.tran 1n 800n
.control
run
meas tran amp1 when v(p2)=0.57 rise=6
meas tran amp2 when v(p2)=0.57 rise=7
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
echo "error_mv = $&error"
echo "residue_high_v = $&final1"
echo "residue_low_v = $&final2"
.endc
.end
