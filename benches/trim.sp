stage-1 reference step over the sixteen trim codes
.include levels/stage1.sp
.include levels/backend_stage.sp
.include benches/stage1_common.inc

.param warm=6

* the operating point runs with every OTA on and the CMFB sense capacitors charged as in steady state
* the control nodes have no DC path, so their start is vdd - 0.47 V, within 55 mV of VBP at every corner
.ic v(xs1.xota.cmc)={vdd - 0.47} v(xs2.xota.cmc)={vdd - 0.47} v(r1p)=0.6 v(r1n)=0.6 v(r2p)=0.6 v(r2n)=0.6
vpd spd 0 0
rpd spd pd 100

* test mode, D1 forced to 0 on even samples and to +1 on odd ones
vtest stest 0 {vdd}
rtest stest test 100
vf1 sf1 0 {vdd}
rf1 sf1 f1 100
vf0 sf0 0 pulse(0 {vdd} {57n + 50n * warm} 100p 100p 49.8n 100n)
rf0 sf0 f0 100

* trim code counts up every two samples after the warm-up
vt0 st0 0 pulse(0 {vdd} {107n + 50n * warm} 100p 100p 99.8n 200n)
rt0 st0 trim0 100
vt1 st1 0 pulse(0 {vdd} {207n + 50n * warm} 100p 100p 199.8n 400n)
rt1 st1 trim1 100
vt2 st2 0 pulse(0 {vdd} {407n + 50n * warm} 100p 100p 399.8n 800n)
rt2 st2 trim2 100
vt3 st3 0 pulse(0 {vdd} {807n + 50n * warm} 100p 100p 799.8n 1600n)
rt3 st3 trim3 100

vclk sclk 0 pulse(0 {vdd} 5n 100p 100p 24.9n 50n)
rclk sclk clk 50

* +0.1 V differential, so the residue is +0.2 V or -0.3 V
vinp sinp 0 0.65
vinn sinn 0 0.55
rinp sinp vinp 100
rinn sinn vinn 100

.save v(r1p) v(r1n)
.control
* the same count as the warm parameter above
let warm = 6
let start = 5n + 50n * warm
let stop = start + 50n * 32 + 1n
tran 1n $&stop 0 1n
let out = v(r1p) - v(r1n)
let steps = vector(16)
let code = 0
while code < 16
  let first = start + 50n * (2 * code + 1) - 1n
  let second = first + 50n
  meas tran zero find out at=$&first
  meas tran plus find out at=$&second
  let steps[code] = (zero - plus) / 0.5
  let code = code + 1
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
echo "step_error_pct = $&worst"
echo "step_code2_pct = $&nominal"
echo "span_pct = $&span"
.endc
.end
