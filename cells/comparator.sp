.subckt comparator INP INN REFP REFN CK Q QB VDD VSS

* clocked tail
* 4u decides a 1 mV input in 0.8 ns at ss_cold
xtail tail CK VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2

* input and reference pairs
* l=0.5u lowers vth, so a gate at 0.35 V still conducts at ss_cold
* 2 um2 each; the pairs give about 6 mV of the threshold sigma
* a larger gate kicks the taps and the stage outputs harder: l=1u moved the flash thresholds out by about 30 mV
xinp left INP sinp VSS sg13_lv_nmos w=4u l=0.5u ng=2
xrefn left REFN srefn VSS sg13_lv_nmos w=4u l=0.5u ng=2
xinn right INN sinn VSS sg13_lv_nmos w=4u l=0.5u ng=2
xrefp right REFP srefp VSS sg13_lv_nmos w=4u l=0.5u ng=2

* source degeneration, about 1 kohm each
* a pair without it is steered almost fully by the 250 mV of a flash threshold, so its threshold followed
* the common-mode difference between the input and reference pairs twice over; the stage output sits up to
* 40 mV below the taps at ff and the decision kicks it down by as much again
* 1 kohm cut that flash shift from 92 to 36 mV (ff, nominal); 2 kohm gave 21 mV but a third more offset
* 2 um wide, because the kit's width spread of 10 nm made 1 um resistors 1.3 % apart (sigma), 2 mV at the input
xdinp sinp tail VSS rppd w=2u l=7.3u b=0
xdrefn srefn tail VSS rppd w=2u l=7.3u b=0
xdinn sinn tail VSS rppd w=2u l=7.3u b=0
xdrefp srefp tail VSS rppd w=2u l=7.3u b=0

* regenerative latch
* the degenerated pairs gain only about 1 before the latch fires, so the offset of the latch nmos reaches
* the input almost whole: at 2u/0.13u they gave 8 of the 10.5 mV of threshold sigma (ss_cold)
* 4u/0.26u halves that and still decides 10 mV in 0.89 ns at ss_cold
xnl outl outr left VSS sg13_lv_nmos w=4u l=0.26u ng=2
xnr outr outl right VSS sg13_lv_nmos w=4u l=0.26u ng=2
* minimum length for speed; 1.4 mV of sigma at ss_cold, 3.4 mV at tt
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
