.subckt comparator INP INN REFP REFN CK Q QB VDD VSS

* clocked tail
* 4u decides a 1 mV input in 0.8 ns at ss_cold
xtail tail CK VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2

* input and reference pairs
* l=0.5u lowers vth, so a gate at 0.35 V still conducts at ss_cold
* 2 um2 each, because 4 um2 pairs added more kickback error than they removed in offset
xinp left INP tail VSS sg13_lv_nmos w=4u l=0.5u ng=2
xrefn left REFN tail VSS sg13_lv_nmos w=4u l=0.5u ng=2
xinn right INN tail VSS sg13_lv_nmos w=4u l=0.5u ng=2
xrefp right REFP tail VSS sg13_lv_nmos w=4u l=0.5u ng=2

* regenerative latch, minimum length for speed
xnl outl outr left VSS sg13_lv_nmos w=2u l=0.13u
xnr outr outl right VSS sg13_lv_nmos w=2u l=0.13u
xpl outl outr VDD VDD sg13_lv_pmos w=2u l=0.13u
xpr outr outl VDD VDD sg13_lv_pmos w=2u l=0.13u

* reset to vdd while CK is low, small to keep the CK load down
xrsl outl CK VDD VDD sg13_lv_pmos w=1u l=0.13u
xrsr outr CK VDD VDD sg13_lv_pmos w=1u l=0.13u
xrdl left CK VDD VDD sg13_lv_pmos w=1u l=0.13u
xrdr right CK VDD VDD sg13_lv_pmos w=1u l=0.13u

* nand sr latch, set by outl falling
* the buffers keep the latch state off outl and outr, which otherwise gave several mV of hysteresis
* the stronger QB gate breaks the symmetry, so the operating point settles in a stored state instead of the metastable one
xbufl setb outl VDD VSS sg13g2_buf_1
xbufr resetb outr VDD VSS sg13g2_buf_1
xsetq Q setb QB VDD VSS sg13g2_nand2_1
xsetqb QB resetb Q VDD VSS sg13g2_nand2_2

.ends comparator
