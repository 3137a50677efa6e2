sub-adc comparator thresholds of stage 1, a back-end stage and the flash, each driven as in the converter

.param tstart=10n period=50n stage=1

* bisection steps, the first of 64 mV; fewer steps leave a coarser threshold
.param steps=7
.csparam steps={steps}
* periods that the back-end and flash cases wait before the search, while the common mode of their OTA settles
* without them the first decision of a search, taken at the nominal level, could go the wrong way, and the threshold
* then read 1 mV past nominal: at ss_cold every sample read the upper back-end threshold as 126 or 128 mV
.param warmup=3
.csparam warmup={warmup}

vdd vdd 0 {vdd}

* references, common modes and bias
vrefp vrefp_src 0 0.85
rrefp vrefp_src vrefp 10
vrefn vrefn_src 0 0.35
rrefn vrefn_src vrefn 10
vcm vcm_src 0 0.6
rcm vcm_src vcm 10
vcmi vcmi_src 0 0.35
rcmi vcmi_src vcmi 10
xdcm vcm 0 cap_cmim w=30u l=30u
xdci vcmi 0 cap_cmim w=30u l=30u

* on-chip decoupling of the references, 21 pF each as in the converter
xdrp1 vrefp 0 cap_cmim w=60u l=60u
xdrp2 vrefp 0 cap_cmim w=60u l=60u
xdrp3 vrefp 0 cap_cmim w=60u l=60u
xdrp4 vrefp 0 cap_cmim w=60u l=60u
xdrn1 vrefn 0 cap_cmim w=60u l=60u
xdrn2 vrefn 0 cap_cmim w=60u l=60u
xdrn3 vrefn 0 cap_cmim w=60u l=60u
xdrn4 vrefn 0 cap_cmim w=60u l=60u
vib ibias_src 0 {vdd}
iib ibias_src ibias 20u
vpd pd_src 0 0
rpd pd_src pd 100
xbias ibias pd vbp vbpc vbnc vbn vbf vdd 0 bias

* clock phases from the bench in place of the clock generator, timed like it at tt
* gap 1.0 ns, early phases fall 0.43 ns ahead, CK1 rises 0.05 ns after P1 falls and falls as P1 rises
vp1 p1_src 0 pulse(0 {vdd} {tstart} 100p 100p 23.9n {period})
vp1b p1b_src 0 pulse({vdd} 0 {tstart} 100p 100p 23.9n {period})
vp1e p1e_src 0 pulse(0 {vdd} {tstart} 100p 100p 23.47n {period})
vp2 p2_src 0 pulse(0 {vdd} {tstart + 25n} 100p 100p 23.9n {period})
vp2b p2b_src 0 pulse({vdd} 0 {tstart + 25n} 100p 100p 23.9n {period})
vp2e p2e_src 0 pulse(0 {vdd} {tstart + 25n} 100p 100p 23.47n {period})
vck1 ck1_src 0 pulse(0 {vdd} {tstart + 24.05n} 100p 100p 25.9n {period})
rp1 p1_src p1 100
rp1b p1b_src p1b 100
rp1e p1e_src p1e 100
rp2 p2_src p2 100
rp2b p2b_src p2b 100
rp2e p2e_src p2e 100
rck1 ck1_src ck1 100

* input level, held by the search and ramped over 0.5 ns when it changes
vold level_old 0 0.125
vnew level_new 0 0.125
vswitch switch_ns 0 0
blevel vd 0 v = v(level_old) + (v(level_new) - v(level_old)) * min(max((time * 1e9 - v(switch_ns)) / 0.5, 0), 1)

xladder vrefp vrefn pd t1 t2 t3 t4 t5 t6 t7 vdd 0 ladder

* a stage pair at zero residue, 125 mV from both its thresholds
.subckt pair_at_rest TH TL CK VCM VDD VSS
rinp VCM inp 100
rinn VCM inn 100
xhigh inp inn TH TL CK qh qhb VDD VSS comparator
xlow inp inn TL TH CK ql qlb VDD VSS comparator
.ends pair_at_rest

* reference-gate load of one comparator on its tap, with its wiring
.param gate=20f

* the three cases are simulated one after the other, because together they took
* half as long again as the three apart
.if (stage == 1)

* input through 100 ohm
binp vinp_src 0 v = 0.6 + v(vd) / 2
binn vinn_src 0 v = 0.6 - v(vd) / 2
rinp vinp_src vinp 100
rinn vinn_src vinn 100

* stage-1 comparators at +-Vref/4 behind the force multiplexer and decision cell
xhigh vinp vinn t5 t3 ck1 q0 q0b vdd 0 comparator
xlow vinp vinn t3 t5 ck1 q1 q1b vdd 0 comparator
xforce q0 q1 0 0 0 forced_high forced_low vdd 0 stage1_force
xdecision forced_high forced_low p2 up upb mid midb dn dnb dh dl vdd 0 decision
xwup up 0 cparasitic c=5f
xwmid mid 0 cparasitic c=5f
xwdn dn 0 cparasitic c=5f

* stage-1 mdac as the input load, amplify side tied off
xmdac vinp vinn xp xn vcm vcm vrefp vrefn vcm vcmi p1 p1b p1e 0 vdd 0 vdd 0 vdd 0 vdd vdd 0 stage1_mdac
xotap xp vcmi cap_cmim w=5.7u l=5.7u
xotan xn vcmi cap_cmim w=5.7u l=5.7u
xwip vinp 0 cparasitic c=20f
xwin vinn 0 cparasitic c=20f

* the stage-3 and stage-5 pairs latch on the same edge on the same taps
xrest3 t5 t3 ck1 vcm vdd 0 pair_at_rest
xrest5 t5 t3 ck1 vcm vdd 0 pair_at_rest

* reference gates of the flash and of the stage-2, stage-4 and stage-6 pairs, estimated
xtap2 t2 0 cparasitic c={2 * gate}
xtap3 t3 0 cparasitic c={6 * gate}
xtap4 t4 0 cparasitic c={2 * gate}
xtap5 t5 0 cparasitic c={6 * gate}
xtap6 t6 0 cparasitic c={2 * gate}

.else

* half the level through 100 ohm, because the stage ahead doubles it
binp vinp_src 0 v = 0.6 + v(vd) / 4
binn vinn_src 0 v = 0.6 - v(vd) / 4
rinp vinp_src vinp 100
rinn vinn_src vinn 100

* back-end stage amplifying on p1 with the middle reference
xmdac vinp vinn xp xn outp outn vrefp vrefn vcm vcmi p2 p2b p2e p1 p1b 0 vdd p1 p1b 0 vdd vdd 0 backend_mdac
xota xn xp outp outn vcm cmc cmc gp gp p2 p2b p1 p1b vbp vbpc vbnc vbn vbf pd vdd 0 backend_ota
xwxp xp 0 cparasitic c=3f
xwxn xn 0 cparasitic c=3f
xwop outp 0 cparasitic c=10f
xwon outn 0 cparasitic c=10f

* cmfb charge at the start
* the op leaves the cmfb capacitors without a dc path, and the output common mode then settles by about
* a quarter a period, so each cmfb node is held at op to VBP plus 20 mV through 1 MH, which carries no
* current in the transient. The flash case then starts its output common mode 7 mV (ff), 20 mV (tt) and
* 48 mV (ss_cold) from the steady state, and the warm-up periods let it settle.
vhold cmfb_start vbp 0.02
lholdcmc cmc cmfb_start 1e6
lholdrcp xota.rcp vbp 1e6
lholdrcn xota.rcn vbp 1e6
.ic v(outp)=0.6 v(outn)=0.6 v(xota.rop)=0.6 v(xota.ron)=0.6

.endif

.if (stage == 2)

* next back-end stage sampling on p1, its comparators at +-Vref/4 and decision cell
* the mdac's outputs go to VCM through 10 kohm in place of its own OTA, which does not load the sample
xnext outp outn next_xp next_xn next_outp next_outn vrefp vrefn vcm vcmi p1 p1b p1e p2 p2b up upb mid midb dn dnb vdd 0 backend_mdac
rnextp next_outp vcm 10k
rnextn next_outn vcm 10k
xhigh outp outn t5 t3 ck1 q0 q0b vdd 0 comparator
xlow outp outn t3 t5 ck1 q1 q1b vdd 0 comparator
xdecision q0 q1 p2 up upb mid midb dn dnb dh dl vdd 0 decision
xwnxp next_xp 0 cparasitic c=3f
xwnxn next_xn 0 cparasitic c=3f
xwup up 0 cparasitic c=3f
xwmid mid 0 cparasitic c=3f
xwdn dn 0 cparasitic c=3f

* two more stage pairs latch on the same edge on the same taps (stages 1 and 5 beside stage 3)
xrest1 t5 t3 ck1 vcm vdd 0 pair_at_rest
xrest2 t5 t3 ck1 vcm vdd 0 pair_at_rest

* reference gates of the flash and of the other three stage pairs, estimated
xtap2 t2 0 cparasitic c={2 * gate}
xtap3 t3 0 cparasitic c={6 * gate}
xtap4 t4 0 cparasitic c={2 * gate}
xtap5 t5 0 cparasitic c={6 * gate}
xtap6 t6 0 cparasitic c={2 * gate}

.endif

.if (stage == 3)

* stage-6 load the size of a back-end MDAC, as in the converter
xdlp outp 0 cap_cmim w=11.5u l=11.5u
xdln outn 0 cap_cmim w=11.5u l=11.5u

* flash at +Vref/2, 0 and -Vref/2 on stage 6, outputs loaded by the logic inputs, estimated
xhigh outp outn t6 t2 ck1 q0 q0b vdd 0 comparator
xmid outp outn t4 t4 ck1 q1 q1b vdd 0 comparator
xlow outp outn t2 t6 ck1 q2 q2b vdd 0 comparator
xwq0 q0 0 cparasitic c=5f
xwq1 q1 0 cparasitic c=5f
xwq2 q2 0 cparasitic c=5f
.save v(q2)

* reference gates of the twelve stage comparators, estimated
xtap3 t3 0 cparasitic c={12 * gate}
xtap5 t5 0 cparasitic c={12 * gate}

.endif

* a 10 Gohm shunt on every node lets the operating point converge at ss_cold
.option rshunt=1e10

* gear integration for this bench: with trap, Newton diverged at some comparator decisions (in the rppd of
* the degeneration first, then the ladder) and the run stopped with a time step too small, reported at
* vrefp or vrefn, in 5 of 80 runs; gear ran all of them, at about 14 % more Newton iterations
.option method=gear
* trtol 10, which the other benches use, moved a stage-1 threshold at tt by 4 mV through one bisection step.
* Newton stopped with a time step too small in 2 of 80 runs as a latch resolved (tt sample 20, ss_cold sample 2);
* abstol 1e-10 and vntol 1e-5 ran both and left every threshold of the other 19 tt samples unchanged
.option trtol=7 abstol=1e-10 vntol=1e-5

.nodeset v(vbn)=0.33 v(vbnc)=0.59 v(vbp)=0.74 v(vbpc)=0.49
.save v(vdd) v(q0) v(q1)

.control
let period = 50n
let t0 = 10n

* results of the three cases, in the order stage-1 high and low, back-end high and low, flash high, middle and low
let nominal_all = vector(7) * 0
let nominal_all[0] = 0.125
let nominal_all[1] = -0.125
let nominal_all[2] = 0.125
let nominal_all[3] = -0.125
let nominal_all[4] = 0.25
let nominal_all[6] = -0.25
let level_all = nominal_all
let stuck_all = vector(7) * 0

let stage = 1
while stage le 3
  if stage gt 1
    alterparam stage = $&stage
    reset
    * the operating points with the back-end OTA fail Newton and gmin stepping at every corner and end in
    * source stepping, so they go there at once: 230 Newton iterations in place of about 3,000, same solution
    option noopiter gminsteps=0
  end
  let count = 2
  let first = 2 * stage - 2
  if stage eq 3
    let count = 3
  end
  let level = vector(count) * 0
  let n = 0
  while n lt count
    let index = first + n
    let level[$&n] = nominal_all[index]
    let n = n + 1
  end
  let nominal = level
  let step = 0.064 + 0 * level
  let above = 0 * level
  let below = 0 * level
  let decision = 0 * level

  * the comparators take turns, seven bisection steps each (64 mV down to 1 mV, so each threshold is found within
  * 1 mV, against the row's 70 mV; an eighth step halved that for an eighth more periods), after period 0 has
  * settled the ladder and the cmfb
  * the level changes 32 ns into each period, after the latch and well ahead of the next sampling edge
  let periods = steps * count
  let old = level[0]
  alter vold dc = $&old
  alter vnew dc = $&old
  alter vswitch dc = 0
  let warm = 0
  if stage gt 1
    let warm = warmup
  end
  let stop_time = (periods + 1 + warm) * period + t0
  let k = 0
  delete all
  let tstop = t0 + warm * period + 32n
  stop when time > $&tstop
  tran 5n $&stop_time
  while k le periods
    let last = length(time) - 1
    let half = v(vdd)[last] / 2
    let decision[0] = v(q0)[last] gt half
    let decision[1] = v(q1)[last] gt half
    if count gt 2
      let decision[2] = v(q2)[last] gt half
    end

    * the comparator whose level was applied one period ago
    if k ge 1
      let n = (k - 1) - count * floor((k - 1) / count)
      if decision[n] gt 0.5
        let level[$&n] = level[n] - step[n]
        let above[$&n] = 1
      else
        let level[$&n] = level[n] + step[n]
        let below[$&n] = 1
      end
      let step[$&n] = step[n] / 2
    end

    * level for the next period
    let n = k - count * floor(k / count)
    let new = level[n]
    let switch = time[last] * 1e9
    alter vold dc = $&old
    alter vnew dc = $&new
    alter vswitch dc = $&switch
    let old = new
    let k = k + 1
    if k le periods
      delete all
      let tstop = t0 + (k + warm) * period + 32n
      stop when time > $&tstop
      resume
    end
  end

  let n = 0
  while n lt count
    let index = first + n
    let level_all[$&index] = level[n]
    let stuck_all[$&index] = (above[n] lt 0.5) + (below[n] lt 0.5)
    let n = n + 1
  end
  let stage = stage + 1
end

* thresholds
* a comparator that never changed its decision has its threshold beyond 127 mV from nominal, so its case
* and the worst figure are left out
let threshold = level_all * 1000
let error = abs(level_all - nominal_all) * 1000
let stage1_high = threshold[0]
let stage1_low = threshold[1]
let backend_high = threshold[2]
let backend_low = threshold[3]
let flash_high = threshold[4]
let flash_mid = threshold[5]
let flash_low = threshold[6]
echo "threshold_stage1_high_mv = $&stage1_high"
echo "threshold_stage1_low_mv = $&stage1_low"
echo "threshold_backend_high_mv = $&backend_high"
echo "threshold_backend_low_mv = $&backend_low"
echo "threshold_flash_high_mv = $&flash_high"
echo "threshold_flash_mid_mv = $&flash_mid"
echo "threshold_flash_low_mv = $&flash_low"
let stage1_stuck = vecmax(stuck_all[0,1])
let backend_stuck = vecmax(stuck_all[2,3])
let flash_stuck = vecmax(stuck_all[4,6])
let stage1_error = vecmax(error[0,1])
let backend_error = vecmax(error[2,3])
let flash_error = vecmax(error[4,6])
let worst = vecmax(error)
if stage1_stuck gt 0.5
  echo "error: a stage-1 comparator kept one decision over its whole search"
else
  echo "stage1_error_mv = $&stage1_error"
end
if backend_stuck gt 0.5
  echo "error: a back-end comparator kept one decision over its whole search"
else
  echo "backend_error_mv = $&backend_error"
end
if flash_stuck gt 0.5
  echo "error: a flash comparator kept one decision over its whole search"
else
  echo "flash_error_mv = $&flash_error"
end
if vecmax(stuck_all) lt 0.5
  echo "error_mv = $&worst"
end
.endc

.end
