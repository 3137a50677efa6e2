comparator decision time, 10 mV past its threshold

.param period=50n

vdd vdd 0 {vdd}

* reference pair at +125 mV, the stage-1 upper threshold
vrefp refp_src 0 0.6625
rrefp refp_src refp 10
vrefn refn_src 0 0.5375
rrefn refn_src refn 10

* input 10 mV below, above and below the threshold in turn, changed while CK is low
vinp inp_src 0 pwl(0 0.6575 40n 0.6575 40.5n 0.6675 90n 0.6675 90.5n 0.6575)
vinn inn_src 0 pwl(0 0.5425 40n 0.5425 40.5n 0.5325 90n 0.5325 90.5n 0.5425)
rinp inp_src inp 100
rinn inn_src inn 100

vclk ck_src 0 pulse(0 {vdd} 10n 100p 100p {period/2-100p} {period})
rclk ck_src ck 100

xdut inp inn refp refn ck q qb vdd 0 comparator

* decision gates and wiring, estimated
xloadq q 0 cparasitic c=8f
xloadqb qb 0 cparasitic c=8f

.tran 5p 130n

.meas tran ck_up when v(ck)={vdd/2} rise=2
.meas tran q_up when v(q)={vdd/2} rise=1 td=55n
.meas tran ck_next when v(ck)={vdd/2} rise=3
.meas tran qb_up when v(qb)={vdd/2} rise=1 td=105n
.meas tran rise_ns param='(q_up - ck_up) * 1e9'
.meas tran fall_ns param='(qb_up - ck_next) * 1e9'
.meas tran delay_ns param='max(rise_ns, fall_ns)'

.end
