sub-adc comparator thresholds of stage 1, a back-end stage and the flash, each driven as in the converter

.param tstart=10n period=50n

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
vib ibias_src 0 {vdd}
iib ibias_src ibias 20u
vpd pd_src 0 0
rpd pd_src pd 100
xbias ibias pd vbp vbpc vbnc vbn vdd 0 bias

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

* input levels, held by the search and ramped over 0.5 ns when they change
vswitch switch_ns 0 0
vold1 level1_old 0 0.125
vnew1 level1_new 0 0.125
vold2 level2_old 0 0.125
vnew2 level2_new 0 0.125
vold3 level3_old 0 0.25
vnew3 level3_new 0 0.25
bramp ramp 0 v = min(max((time * 1e9 - v(switch_ns)) / 0.5, 0), 1)
bd1 vd1 0 v = v(level1_old) + (v(level1_new) - v(level1_old)) * v(ramp)
bd2 vd2 0 v = v(level2_old) + (v(level2_new) - v(level2_old)) * v(ramp)
bd3 vd3 0 v = v(level3_old) + (v(level3_new) - v(level3_old)) * v(ramp)

* the back-end and flash inputs are half the level, because the stage ahead doubles them
binp vinp_src 0 v = 0.6 + v(vd1) / 2
binn vinn_src 0 v = 0.6 - v(vd1) / 2
bbackp back_src_p 0 v = 0.6 + v(vd2) / 4
bbackn back_src_n 0 v = 0.6 - v(vd2) / 4
bflashp flash_src_p 0 v = 0.6 + v(vd3) / 4
bflashn flash_src_n 0 v = 0.6 - v(vd3) / 4
rinp vinp_src vinp 100
rinn vinn_src vinn 100
rbackp back_src_p back_inp 100
rbackn back_src_n back_inn 100
rflashp flash_src_p flash_inp 100
rflashn flash_src_n flash_inn 100

xladder vrefp vrefn pd t1 t2 t3 t4 t5 t6 t7 vdd 0 ladder

* stage 1, comparators at +-Vref/4 behind the force multiplexer and decision cell
xhigh vinp vinn t5 t3 ck1 qh qhb vdd 0 comparator
xlow vinp vinn t3 t5 ck1 ql qlb vdd 0 comparator
xforce qh ql 0 0 0 forced_high forced_low vdd 0 stage1_force
xdecision forced_high forced_low p2 up1 up1b mid1 mid1b dn1 dn1b d1h d1l vdd 0 decision
xwup1 up1 0 cparasitic c=5f
xwmid1 mid1 0 cparasitic c=5f
xwdn1 dn1 0 cparasitic c=5f

* stage-1 mdac as the input load, amplify side tied off
xmdac vinp vinn xp xn vcm vcm vrefp vrefn vcm vcmi p1 p1b p1e 0 vdd 0 vdd 0 vdd 0 vdd vdd 0 stage1_mdac
xotap xp vcmi cap_cmim w=5.7u l=5.7u
xotan xn vcmi cap_cmim w=5.7u l=5.7u
xwip vinp 0 cparasitic c=20f
xwin vinn 0 cparasitic c=20f

* back-end stage amplifying on p1 with the middle reference
xbmdac back_inp back_inn back_xp back_xn back_outp back_outn vrefp vrefn vcm vcmi p2 p2b p2e p1 p1b 0 vdd p1 p1b 0 vdd vdd 0 backend_mdac
xbota back_xn back_xp back_outp back_outn vcm p2 p2b p1 p1b vbp vbpc vbnc vbn pd vdd 0 backend_ota
xwbxp back_xp 0 cparasitic c=3f
xwbxn back_xn 0 cparasitic c=3f
xwbop back_outp 0 cparasitic c=10f
xwbon back_outn 0 cparasitic c=10f

* next back-end stage sampling on p1, its comparators at +-Vref/4 and decision cell
* the mdac's outputs go to VCM through 10 kohm in place of its own OTA, which does not load the sample
xnmdac back_outp back_outn next_xp next_xn next_outp next_outn vrefp vrefn vcm vcmi p1 p1b p1e p2 p2b up2 up2b mid2 mid2b dn2 dn2b vdd 0 backend_mdac
rnop next_outp vcm 10k
rnon next_outn vcm 10k
xbhigh back_outp back_outn t5 t3 ck1 bh bhb vdd 0 comparator
xblow back_outp back_outn t3 t5 ck1 bl blb vdd 0 comparator
xbdecision bh bl p2 up2 up2b mid2 mid2b dn2 dn2b d2h d2l vdd 0 decision
xwnxp next_xp 0 cparasitic c=3f
xwnxn next_xn 0 cparasitic c=3f
xwup2 up2 0 cparasitic c=3f
xwmid2 mid2 0 cparasitic c=3f
xwdn2 dn2 0 cparasitic c=3f

* stage 6 amplifying on p1 with the middle reference, loaded by the flash only
xfmdac flash_inp flash_inn flash_xp flash_xn r6p r6n vrefp vrefn vcm vcmi p2 p2b p2e p1 p1b 0 vdd p1 p1b 0 vdd vdd 0 backend_mdac
xfota flash_xn flash_xp r6p r6n vcm p2 p2b p1 p1b vbp vbpc vbnc vbn pd vdd 0 backend_ota
xwfxp flash_xp 0 cparasitic c=3f
xwfxn flash_xn 0 cparasitic c=3f
xwfop r6p 0 cparasitic c=10f
xwfon r6n 0 cparasitic c=10f

* flash at -Vref/2, 0 and +Vref/2, outputs loaded by the logic inputs, estimated
xfhigh r6p r6n t6 t2 ck1 fh fhb vdd 0 comparator
xfmid r6p r6n t4 t4 ck1 fm fmb vdd 0 comparator
xflow r6p r6n t2 t6 ck1 fl flb vdd 0 comparator
xwfh fh 0 cparasitic c=5f
xwfm fm 0 cparasitic c=5f
xwfl fl 0 cparasitic c=5f

* reference gates of the eight back-end comparators not in this bench, estimated
xtap3 t3 0 cparasitic c=160f
xtap5 t5 0 cparasitic c=160f

* a 10 Gohm shunt on every node lets the operating point converge at ss_cold
.option rshunt=1e10

* cmfb charge at the start
* the op leaves the cmfb capacitors without a dc path, and the output common mode then settles by about
* a quarter a period, so each cmfb node is held at op to VBP plus 20 mV through 1 MH, which carries no
* current in the transient. VBP plus 20 mV is the steady sense level within 15 mV at tt, ss_cold and ff.
vhold cmfb_start vbp 0.02
lbackcmc xbota.cmc cmfb_start 1e6
lflashcmc xfota.cmc cmfb_start 1e6
lbackrcp xbota.rcp vbp 1e6
lbackrcn xbota.rcn vbp 1e6
lflashrcp xfota.rcp vbp 1e6
lflashrcn xfota.rcn vbp 1e6
.nodeset v(vbn)=0.33 v(vbnc)=0.59 v(vbp)=0.74 v(vbpc)=0.49
.ic v(back_outp)=0.6 v(back_outn)=0.6 v(xbota.rop)=0.6 v(xbota.ron)=0.6
.ic v(r6p)=0.6 v(r6n)=0.6 v(xfota.rop)=0.6 v(xfota.ron)=0.6

.save v(vdd) v(qh) v(ql) v(bh) v(bl) v(fh) v(fm) v(fl)

.control
let period = 50n
let t0 = 10n

* comparators: stage-1 high and low, back-end high and low, flash high, middle and low
* stage 1 and the back-end stage take turns within a pair, the flash in a triple, and the three cases run side by side
* period 0 settles the ladder and the cmfb, then eight bisection steps per comparator
* the levels change 32 ns into each period, after the latch and well ahead of the next sampling edge
let nominal = vector(7) * 0
let nominal[0] = 0.125
let nominal[1] = -0.125
let nominal[2] = 0.125
let nominal[3] = -0.125
let nominal[4] = 0.25
let nominal[6] = -0.25
let level = nominal
let step = 0.064 + 0 * nominal
let above = 0 * nominal
let below = 0 * nominal
let decision = 0 * nominal
let periods = 24
let old1 = level[0]
let old2 = level[2]
let old3 = level[4]
let k = 0
let tstop = t0 + 32n
stop when time > $&tstop
tran 5n 1.3u
while k le periods
  let last = length(time) - 1
  let half = v(vdd)[last] / 2
  let decision[0] = v(qh)[last] gt half
  let decision[1] = v(ql)[last] gt half
  let decision[2] = v(bh)[last] gt half
  let decision[3] = v(bl)[last] gt half
  let decision[4] = v(fh)[last] gt half
  let decision[5] = v(fm)[last] gt half
  let decision[6] = v(fl)[last] gt half

  * comparators whose level was applied one period ago
  let turn2 = (k - 1) - 2 * floor((k - 1) / 2)
  let turn3 = (k - 1) - 3 * floor((k - 1) / 3)
  let active = 0 * nominal
  if k ge 1
    if k le 16
      let index = turn2 + 2
      let active[$&turn2] = 1
      let active[$&index] = 1
    end
    let index = turn3 + 4
    let active[$&index] = 1
  end
  let n = 0
  while n lt 7
    if active[n] gt 0.5
      if decision[n] gt 0.5
        let level[$&n] = level[n] - step[n]
        let above[$&n] = 1
      else
        let level[$&n] = level[n] + step[n]
        let below[$&n] = 1
      end
      let step[$&n] = step[n] / 2
    end
    let n = n + 1
  end

  * levels for the next period
  let next2 = k - 2 * floor(k / 2)
  let next3 = k - 3 * floor(k / 3)
  if k ge 16
    let next2 = 1
  end
  let new1 = level[next2]
  let new2 = level[next2 + 2]
  let new3 = level[next3 + 4]
  let switch = time[last] * 1e9
  alter vold1 dc = $&old1
  alter vold2 dc = $&old2
  alter vold3 dc = $&old3
  alter vnew1 dc = $&new1
  alter vnew2 dc = $&new2
  alter vnew3 dc = $&new3
  alter vswitch dc = $&switch
  let old1 = new1
  let old2 = new2
  let old3 = new3
  let k = k + 1
  if k le periods
    delete all
    let tstop = t0 + k * period + 32n
    stop when time > $&tstop
    resume
  end
end

* thresholds
* a comparator that never changed its decision has its threshold beyond 127.5 mV from nominal, so its case
* and the worst figure are left out
let threshold = level * 1000
let error = abs(level - nominal) * 1000
let stuck = (above lt 0.5) + (below lt 0.5)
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
let stage1_stuck = vecmax(stuck[0,1])
let backend_stuck = vecmax(stuck[2,3])
let flash_stuck = vecmax(stuck[4,6])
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
if vecmax(stuck) lt 0.5
  echo "error_mv = $&worst"
end
.endc

.end
