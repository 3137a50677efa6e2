clockgen timing and power-down

vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 24.9n 50n)
rclk clk_src clk 100
vpd pd_src 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 210n 0 210.1n {vdd})
rpd pd_src pd 100

xdut clk pd p1 p1b p1e p2 p2b p2e ck1 ck2 vdd 0 clockgen

* switch gates of six stages
* p1 and p1b carry the stage-1 input gates, about 0.1 and 0.19 pF more since they were made twice as wide
xl1 p1 0 cap_cmim w=16.2u l=16.2u
xl1b p1b 0 cap_cmim w=18u l=18u
xl2 p2 0 cap_cmim w=14u l=14u
xl2b p2b 0 cap_cmim w=14u l=14u
xl1e p1e 0 cap_cmim w=8u l=8u
xl2e p2e 0 cap_cmim w=8u l=8u

* ten comparators on each clock
xlck1 ck1 0 cap_cmim w=11.5u l=11.5u
xlck2 ck2 0 cap_cmim w=11.5u l=11.5u

* a 10 Gohm shunt on every node lets the operating point converge at ss_cold
.option rshunt=1e10
.tran 1n 260n 0 20p
.save v(vdd) v(p1) v(p1b) v(p2) v(p2b) v(p1e) v(p2e) v(ck1) v(ck2)

.control
run
let half = v(vdd)[0] / 2

* third period, 105 to 155 ns
* a phase turns off at the later of its own and its complement's edge and turns on at the earlier, because
* each transmission gate conducts while either half does
meas tran p1_fall when v(p1)=$&half fall=1 td=100n
meas tran p1b_rise when v(p1b)=$&half rise=1 td=100n
meas tran p1_rise when v(p1)=$&half rise=1 td=100n
meas tran p1b_fall when v(p1b)=$&half fall=1 td=100n
meas tran p2_fall when v(p2)=$&half fall=1 td=100n
meas tran p2b_rise when v(p2b)=$&half rise=1 td=100n
meas tran p2_rise when v(p2)=$&half rise=1 td=100n
meas tran p2b_fall when v(p2b)=$&half fall=1 td=100n
meas tran p1e_fall when v(p1e)=$&half fall=1 td=100n
meas tran p1e_rise when v(p1e)=$&half rise=1 td=100n
meas tran p2e_fall when v(p2e)=$&half fall=1 td=100n
meas tran p2e_rise when v(p2e)=$&half rise=1 td=100n
meas tran ck1_rise when v(ck1)=$&half rise=1 td=100n
meas tran ck2_rise when v(ck2)=$&half rise=1 td=100n
let p1_off = max(p1_fall, p1b_rise)
let p2_off = max(p2_fall, p2b_rise)
let p1_on = min(p1_rise, p1b_fall)
let p2_on = min(p2_rise, p2b_fall)
let gap21 = p1_on - p2_off
let gap12 = p2_on - p1_off
let lead1 = min(p1_fall, p1b_rise) - p1e_fall
let lead2 = min(p2_fall, p2b_rise) - p2e_fall
let ckd1 = ck1_rise - p1_fall
let ckd2 = ck2_rise - p2_fall

* early phases must not overlap the opposite main phase
let gap2e1 = p1e_rise - p2_off
let gap1e2 = p2e_rise - p1_off

* each phase and its complement, and the gaps one by one
let skew1 = abs(p1_fall - p1b_rise)
let skew2 = abs(p2_fall - p2b_rise)
let complement_skew = 1e9 * max(skew1, skew2)
echo "complement_skew_ns = $&complement_skew"
let gap_p2_p1 = 1e9 * gap21
let gap_p1_p2 = 1e9 * gap12
let gap_p2_p1e = 1e9 * gap2e1
let gap_p1_p2e = 1e9 * gap1e2
echo "gap_p2_p1_ns = $&gap_p2_p1"
echo "gap_p1_p2_ns = $&gap_p1_p2"
echo "gap_p2_p1e_ns = $&gap_p2_p1e"
echo "gap_p1_p2e_ns = $&gap_p1_p2e"
let lead_p1 = 1e9 * lead1
let lead_p2 = 1e9 * lead2
echo "lead_p1_ns = $&lead_p1"
echo "lead_p2_ns = $&lead_p2"

* everything held low under power-down
meas tran pd1 max v(p1) from=220n to=260n
meas tran pd2 max v(p2) from=220n to=260n
meas tran pd1e max v(p1e) from=220n to=260n
meas tran pd2e max v(p2e) from=220n to=260n
meas tran pdck1 max v(ck1) from=220n to=260n
meas tran pdck2 max v(ck2) from=220n to=260n

* every gap bounds the overlap, while the main phases alone set the time taken from the amplify phase
compose gap values $&gap21 $&gap12 $&gap2e1 $&gap1e2
compose main_gap values $&gap21 $&gap12
compose lead values $&lead1 $&lead2
compose ckd values $&ckd1 $&ckd2
compose pd values $&pd1 $&pd2 $&pd1e $&pd2e $&pdck1 $&pdck2
let gap_min = 1e9 * vecmin(gap)
let gap_max = 1e9 * vecmax(main_gap)
let early_min = 1e9 * vecmin(lead)
let early_max = 1e9 * vecmax(lead)
let ck_delay = 1e9 * vecmax(ckd)
let pd_level = vecmax(pd)
echo "gap_min_ns = $&gap_min"
echo "gap_max_ns = $&gap_max"
echo "early_min_ns = $&early_min"
echo "early_max_ns = $&early_max"
echo "ck_delay_ns = $&ck_delay"
echo "pd_level_v = $&pd_level"
.endc

.end
