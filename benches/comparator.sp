stage-1 comparator thresholds through the input network

.param tstart=10n period=50n

vdd vdd 0 {vdd}

* references and common modes
vrefp vrefp_src 0 0.85
rrefp vrefp_src vrefp 10
vrefn vrefn_src 0 0.35
rrefn vrefn_src vrefn 10
vcm vcm_src 0 0.6
rcm vcm_src vcm 10
vcmi vcmi_src 0 0.35
rcmi vcmi_src vcmi 10

* clock and power-down
vclk clk_src 0 pulse(0 {vdd} {tstart} 100p 100p {period/2-100p} {period})
rclk clk_src clk 100
vpd pd_src 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
rpd pd_src pd 100

* input level, held by the search and ramped over 0.5 ns when it changes
vold level_old 0 0.125
vnew level_new 0 0.125
vswitch switch_ns 0 0
blevel vd 0 v = v(level_old) + (v(level_new) - v(level_old)) * min(max((time * 1e9 - v(switch_ns)) / 0.5, 0), 1)
binp vinp_src 0 v = 0.6 + v(vd) / 2
binn vinn_src 0 v = 0.6 - v(vd) / 2
rinp vinp_src vinp 100
rinn vinn_src vinn 100

xclock clk pd p1 p1b p1e p1eb p2 p2b p2e p2eb ck1 ck2 vdd 0 clockgen
xladder vrefp vrefn pd t1 t2 t3 t4 t5 t6 t7 vdd 0 ladder

* comparators at +Vref/4 and -Vref/4
xhigh vinp vinn t5 t3 ck1 qh qhb vdd 0 comparator
xlow vinp vinn t3 t5 ck1 ql qlb vdd 0 comparator

* decision gate inputs and wiring, estimated
xloadh qh 0 cparasitic c=8f
xloadl ql 0 cparasitic c=8f

* stage-1 mdac as the input load, amplify side tied off
xmdac vinp vinn xp xn vcm vcm vrefp vrefn vcm vcmi p1 p1b p1e 0 vdd 0 vdd 0 vdd 0 vdd vdd 0 stage1_mdac
xotap xp vcmi cap_cmim w=5.7u l=5.7u
xotan xn vcmi cap_cmim w=5.7u l=5.7u

* reference gates of the other comparators on the ladder, estimated
xtap2 t2 0 cparasitic c=20f
xtap3 t3 0 cparasitic c=200f
xtap4 t4 0 cparasitic c=40f
xtap5 t5 0 cparasitic c=200f
xtap6 t6 0 cparasitic c=20f

* a 10 Gohm shunt on every node lets the operating point converge at ss_cold
.option rshunt=1e10

.save v(vdd) v(qh) v(ql)

.control
let period = 50n
let t0 = 10n

* the input steps 45 ns into each period, while P2 holds the comparators
* period 0 settles the ladder, then the two comparators take turns, eight bisection steps each
let level_high = 0.125
let level_low = -0.125
let step_high = 0.064
let step_low = 0.064
let level = level_high
let k = 0
let tstop = t0 + 45n
stop when time > $&tstop
tran 1n 870n
while k lt 17
  let last = length(time) - 1
  let half = v(vdd)[last] / 2
  if k gt 0
    if k - 2 * floor(k / 2) eq 1
      if v(qh)[last] gt half
        let level_high = level_high - step_high
      else
        let level_high = level_high + step_high
      end
      let step_high = step_high / 2
      let next = level_low
    else
      if v(ql)[last] gt half
        let level_low = level_low - step_low
      else
        let level_low = level_low + step_low
      end
      let step_low = step_low / 2
      let next = level_high
    end
  else
    let next = level_high
  end
  let switch = time[last] * 1e9
  alter vold dc = $&level
  alter vnew dc = $&next
  alter vswitch dc = $&switch
  let level = next
  let k = k + 1
  if k lt 17
    delete all
    let tstop = t0 + k * period + 45n
    stop when time > $&tstop
    resume
  end
end

let threshold_high = level_high * 1000
let threshold_low = level_low * 1000
let error_high = abs(level_high - 0.125) * 1000
let error_low = abs(level_low + 0.125) * 1000
compose errors values $&error_high $&error_low
let error = vecmax(errors)
echo "threshold_high_mv = $&threshold_high"
echo "threshold_low_mv = $&threshold_low"
echo "error_mv = $&error"
.endc

.end
