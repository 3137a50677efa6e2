.subckt decision CH CL PA UP UPB MID MIDB DN DNB DH DL VDD VSS

* thermometer pair from the comparators
* a lone CH reads as 0, like the mid code
xhigh high CH CL VDD VSS sg13g2_and2_1
xlow low CH CL VDD VSS sg13g2_or2_1
xouth DH high VDD VSS sg13g2_buf_2
xoutl DL low VDD VSS sg13g2_buf_2

* reference select, gated by the amplify phase
xupn up_n PA high VDD VSS sg13g2_nand2_1
xmidn mid_n high low PA VDD VSS sg13g2_nand3b_1
xdnn dn_n low PA VDD VSS sg13g2_nand2b_1

* switch drivers, about 50 fF of gates each
xdrvup UP up_n VDD VSS sg13g2_inv_4
xdrvupb UPB up_n VDD VSS sg13g2_buf_4
xdrvmid MID mid_n VDD VSS sg13g2_inv_4
xdrvmidb MIDB mid_n VDD VSS sg13g2_buf_4
xdrvdn DN dn_n VDD VSS sg13g2_inv_4
xdrvdnb DNB dn_n VDD VSS sg13g2_buf_4

.ends decision
