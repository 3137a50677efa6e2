stage-1 input tracking of a 2 MHz full-scale sine through 100 ohm

* references from the bench, decoupled on chip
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

* phases from the bench with the clock generator's timing at tt, as in the trim bench
vp1 sp1 0 pulse(0 {vdd} 5.45n 0.1n 0.1n 23.9n 50n)
vp1b sp1b 0 pulse({vdd} 0 5.45n 0.1n 0.1n 23.9n 50n)
vp1e sp1e 0 pulse(0 {vdd} 5.45n 0.1n 0.1n 23.45n 50n)
vp2 sp2 0 pulse(0 {vdd} 30.45n 0.1n 0.1n 23.9n 50n)
vp2b sp2b 0 pulse({vdd} 0 30.45n 0.1n 0.1n 23.9n 50n)
rp1 sp1 p1 100
rp1b sp1b p1b 100
rp1e sp1e p1e 100
rp2 sp2 p2 100
rp2b sp2b p2b 100
xwp1 p1 0 cparasitic c=30f
xwp2 p2 0 cparasitic c=30f
xwp1b p1b 0 cparasitic c=30f
xwp2b p2b 0 cparasitic c=30f

* 0.5 V peak differential at 2 MHz through 100 ohm per side, ten samples a cycle
.param frequency=2meg phase=9
.csparam frequency={frequency}
.csparam phase={phase}
vinp sinp 0 sin(0.6 0.25 {frequency} 0 0 {phase})
vinn sinn 0 sin(0.6 -0.25 {frequency} 0 0 {phase})
rinp sinp vinp 100
rinn sinn vinn 100
xwip vinp 0 cparasitic c=20f
xwin vinn 0 cparasitic c=20f

* stage 1 samples on p1 and takes the middle reference on p2, trim at code 2
xmdac vinp vinn xp xn outp outn vrefp vrefn vcm vcmi p1 p1b p1e p2 p2b 0 vdd p2 p2b 0 vdd vdd 0 stage1_mdac
xtrim xp xn vrefp vrefn vcm vcmi 0 vdd p2 p2b 0 vdd p1 p1b p1e 0 vdd 0 0 vdd 0 stage1_trim

* the OTA's input pair, estimated, and its outputs on VCM through 10 kohm, because the sample is taken
* before the OTA acts on it
xotap xp vcmi cap_cmim w=5.7u l=5.7u
xotan xn vcmi cap_cmim w=5.7u l=5.7u
rop outp vcm 10k
ron outn vcm 10k

* stage-1 comparators on the input pins, held in reset as they are while the MDAC tracks
vck ck 0 0
vt5 t5 0 0.6625
vt3 t3 0 0.5375
xch vinp vinn t5 t3 ck qh qhb vdd 0 comparator
xcl vinp vinn t3 t5 ck ql qlb vdd 0 comparator

* samples from the second sampling phase on, after the input network has settled from its start;
* a maximum step of 0.2 ns in place of 1 ns changed the fitted figures by under 0.0001 LSB at tt
.save v(p1e) v(xp) v(xn) v(xmdac.bsp) v(xmdac.bsn) v(xmdac.bfp) v(xmdac.bfn)
.tran 0.1n 536n 0 1n
.control
run

* the held sample is the differential voltage across Cs and Cf as the top plates open on p1e
let acrossp = (v(xmdac.bsp) + v(xmdac.bfp))/2 - v(xp)
let acrossn = (v(xmdac.bsn) + v(xmdac.bfn))/2 - v(xn)
let across = acrossp - acrossn
set source = $curplot
let count = 10
let times = vector(count)
let held = vector(count)
let ideal = vector(count)
let k = 0
while k < count
  let edge = k + 2
  meas tran sample_time when v(p1e)=0.6 fall=$&edge
  meas tran held_v find across at=$&sample_time
  let times[k] = sample_time
  let held[k] = held_v
  let ideal[k] = 0.5 * sin(2 * pi * frequency * sample_time + phase * pi / 180)
  let k = k + 1
end

setplot new
let time = {$source}.times
let ideal = {$source}.ideal
let held = {$source}.held
setscale time
set wr_singlescale
wrdata tracking_samples.txt ideal held
.endc
.end
