.subckt clockgen CLK PD P1 P1B P1E P2 P2B P2E CK1 CK2 VDD VSS

* clock input
xinclk clk_inv CLK VDD VSS sg13g2_inv_2
xbufclk clk_buf clk_inv VDD VSS sg13g2_inv_2

* early lead
* the main phases fall one delay cell after the early ones and rise with them
* about 4 fF on the p1 side evens out the two leads, because p1 drives the heavier load
xleadp clk_buf_delayed clk_buf VDD VSS sg13g2_dlygate4sd3_1
xleadn clk_inv_delayed clk_inv VDD VSS sg13g2_dlygate4sd3_1
xleadl clk_inv_delayed VSS cap_cmim w=1.6u l=1.6u
xhold1 hold1 clk_inv clk_inv_delayed VDD VSS sg13g2_and2_1
xhold2 hold2 clk_buf clk_buf_delayed VDD VSS sg13g2_and2_1

* non-overlap gates
xg1e p1e_n clk_inv p2fb PD VDD VSS sg13g2_nor3_2
xg1 p1_n hold1 p2fb PD VDD VSS sg13g2_nor3_2
xg2e p2e_n clk_buf p1fb PD VDD VSS sg13g2_nor3_2
xg2 p2_n hold2 p1fb PD VDD VSS sg13g2_nor3_2

* gap delay, sensed at the driven phases
* about 8 fF after the second delay cell centres the gap: 0.73 ns at ff and 1.44 ns at ss at the gates
xgap1a p1d P1 VDD VSS sg13g2_dlygate4sd3_1
xgap1b p1dd p1d VDD VSS sg13g2_dlygate4sd2_1
xgap1l p1dd VSS cap_cmim w=2.2u l=2.2u
xgap1c p1fb p1dd VDD VSS sg13g2_buf_2
xgap2a p2d P2 VDD VSS sg13g2_dlygate4sd3_1
xgap2b p2dd p2d VDD VSS sg13g2_dlygate4sd2_1
xgap2l p2dd VSS cap_cmim w=2.2u l=2.2u
xgap2c p2fb p2dd VDD VSS sg13g2_buf_2

* main phase drivers, 0.3 pF of switch gates on each phase and 0.1 pF (p1) and 0.19 pF (p1b) more of
* the stage-1 input gates; buf_16 and inv_16 on p1 hold the gap and the lead at ss
xpre1 p1_i p1_n VDD VSS sg13g2_buf_4
xdrv1 P1 p1_i VDD VSS sg13g2_buf_16
xpre2 p2_i p2_n VDD VSS sg13g2_buf_4
xdrv2 P2 p2_i VDD VSS sg13g2_buf_8

* complement drivers
* Three inverters from the gate against the four of the main phase, tapered so that each complement
* crosses within 10 ps of its phase. A single inverter from p1_i led by 20 to 30 ps and ate into the gap.
xpre1ba p1b_n p1_n VDD VSS sg13g2_inv_2
xpre1b p1b_i p1b_n VDD VSS sg13g2_inv_4
xdrv1b P1B p1b_i VDD VSS sg13g2_inv_16
xpre2ba p2b_n p2_n VDD VSS sg13g2_inv_1
xpre2b p2b_i p2b_n VDD VSS sg13g2_inv_4
xdrv2b P2B p2b_i VDD VSS sg13g2_inv_8

* early phase drivers, 0.1 pF of top-plate switches, which are NMOS only and need no complement
* about 11 fF on each inner node keeps the lead under 0.6 ns at ss
xpre1e p1e_i p1e_n VDD VSS sg13g2_buf_2
xdel1e p1e_i VSS cap_cmim w=2.6u l=2.6u
xdrv1e P1E p1e_i VDD VSS sg13g2_buf_2
xpre2e p2e_i p2e_n VDD VSS sg13g2_buf_2
xdel2e p2e_i VSS cap_cmim w=2.6u l=2.6u
xdrv2e P2E p2e_i VDD VSS sg13g2_buf_2

* comparator clocks, rising as the sampling phase falls
xck1 ck1_n p1_i PD VDD VSS sg13g2_nor2_2
xdrvck1 CK1 ck1_n VDD VSS sg13g2_buf_8
xck2 ck2_n p2_i PD VDD VSS sg13g2_nor2_2
xdrvck2 CK2 ck2_n VDD VSS sg13g2_buf_8

.ends clockgen
