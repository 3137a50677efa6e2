clockgen timing and power-down

vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 24.9n 50n)
rclk clk_src clk 100
vpd pd_src 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 210n 0 210.1n {vdd})
rpd pd_src pd 100

xdut clk pd p1 p1b p1e p1eb p2 p2b p2e p2eb ck1 ck2 vdd 0 clockgen

* switch gates of six stages
* p1 and p1b carry the stage-1 input gates, about 0.1 and 0.19 pF more since they were made twice as wide
xl1 p1 0 cap_cmim w=16.2u l=16.2u
xl1b p1b 0 cap_cmim w=18u l=18u
xl2 p2 0 cap_cmim w=14u l=14u
xl2b p2b 0 cap_cmim w=14u l=14u
xl1e p1e 0 cap_cmim w=8u l=8u
xl2e p2e 0 cap_cmim w=8u l=8u
xl1eb p1eb 0 cap_cmim w=5.7u l=5.7u
xl2eb p2eb 0 cap_cmim w=5.7u l=5.7u

* ten comparators on each clock
xlck1 ck1 0 cap_cmim w=11.5u l=11.5u
xlck2 ck2 0 cap_cmim w=11.5u l=11.5u

* a 10 Gohm shunt on every node lets the operating point converge at ss_cold
.option rshunt=1e10
.tran 1n 260n 0 20p
.save v(vdd) v(p1) v(p2) v(p1e) v(p2e) v(ck1) v(ck2)

.control
run
let half = v(vdd)[0] / 2

* third period, 105 to 155 ns
meas tran gap21 trig v(p2) val=$&half fall=1 td=100n targ v(p1) val=$&half rise=1 td=100n
meas tran gap12 trig v(p1) val=$&half fall=1 td=100n targ v(p2) val=$&half rise=1 td=100n
meas tran lead1 trig v(p1e) val=$&half fall=1 td=100n targ v(p1) val=$&half fall=1 td=100n
meas tran lead2 trig v(p2e) val=$&half fall=1 td=100n targ v(p2) val=$&half fall=1 td=100n
meas tran ckd1 trig v(p1) val=$&half fall=1 td=100n targ v(ck1) val=$&half rise=1 td=100n
meas tran ckd2 trig v(p2) val=$&half fall=1 td=100n targ v(ck2) val=$&half rise=1 td=100n

* early phases must not overlap the opposite main phase
meas tran gap2e1 trig v(p2) val=$&half fall=1 td=100n targ v(p1e) val=$&half rise=1 td=100n
meas tran gap1e2 trig v(p1) val=$&half fall=1 td=100n targ v(p2e) val=$&half rise=1 td=100n

* everything held low under power-down
meas tran pd1 max v(p1) from=220n to=260n
meas tran pd2 max v(p2) from=220n to=260n
meas tran pd1e max v(p1e) from=220n to=260n
meas tran pd2e max v(p2e) from=220n to=260n
meas tran pdck1 max v(ck1) from=220n to=260n
meas tran pdck2 max v(ck2) from=220n to=260n

compose gap values $&gap21 $&gap12 $&gap2e1 $&gap1e2
compose lead values $&lead1 $&lead2
compose ckd values $&ckd1 $&ckd2
compose pd values $&pd1 $&pd2 $&pd1e $&pd2e $&pdck1 $&pdck2
let gap_min = 1e9 * vecmin(gap)
let gap_max = 1e9 * vecmax(gap)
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
