.subckt bias IBIAS PD VBP VBPC VBNC VBN VBF VDD VSS

* power-down inverter
xpdp pdb PD VDD VDD sg13_lv_pmos w=1u l=0.13u
xpdn pdb PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* nmos reference, 20 uA from the pin
* the resistor drop above the diode sets the cascode level, so sinks sit about 0.2 V above VSS at every corner
* units of 25 um (5 fingers) at l=4u, 0.8 uA/um, copied by every OTA sink
* VBF, the sink node of the unit, is the level at which the back-end boosters hold their folding nodes
* l=24u puts it 10 mV past the knee of the back-end sinks at ss; 22 um left them 11 mV inside it
xrn IBIAS VBN VSS rppd w=0.5u l=24u b=0
xn0c VBN IBIAS VBF VSS sg13_lv_nmos w=7.5u l=1u ng=2
xn0 VBF VBN VSS VSS sg13_lv_nmos w=25u l=4u ng=5

* pmos reference, 20 uA, cascoded like the OTA sources
* units of 20 um (4 fingers) at l=0.5u, 1 uA/um, copied by every OTA tail and source
* The cascode takes its gate from IBIAS and a switch under it opens in power-down, so VBP and VBPC
* start back as soon as PD falls and no longer wait for VBNC. 40 uA brings them back faster after
* power-down, but moves the start-up of the stage-1 CMFB from a rail at ff from 13 to 16 periods.
xn1 nsnk VBN VSS VSS sg13_lv_nmos w=25u l=4u ng=5
xn1s nsw pdb nsnk VSS sg13_lv_nmos w=10u l=0.13u ng=2
xn1c VBPC IBIAS nsw VSS sg13_lv_nmos w=7.5u l=1u ng=2
* l=19u keeps the PMOS cascodes saturated at the top of the residue at ss_cold, and moves the output common mode up by about 7 mV
xrp VBP VBPC VSS rppd w=0.5u l=19u b=0
xp1c VBP VBPC pref VDD sg13_lv_pmos w=20u l=1u ng=4
xp1 pref VBP VDD VDD sg13_lv_pmos w=20u l=0.5u ng=4

* cascode level, 40 uA through a copy of the nmos reference
* Its own branch charges the 6 pF of NMOS cascode gates after power-down. Fed from IBIAS through
* 2 kohm, they took 170 ns and the IBIAS current that the VBN diode needed.
xp2 pvc VBP VDD VDD sg13_lv_pmos w=40u l=0.5u ng=8
xp2c VBNC VBPC pvc VDD sg13_lv_pmos w=40u l=1u ng=8
xrnc VBNC nvc VSS rppd w=0.5u l=11u b=0
xn2 nvc nvc VSS VSS sg13_lv_nmos w=50u l=4u ng=10

* power-down clamps
* VBN stays biased, because IBIAS alone needs about 0.7 us to recharge the 40 pF of sink gates.
* The clamped cascode gates cut every sink off instead, and IBIAS keeps flowing through the diode.
* weak clamps, about 40 uA each, which take the biases off in under 100 ns, while a PD glitch of a
* fraction of a nanosecond moves them by a few millivolts only
xcbnc VBNC PD VSS VSS sg13_lv_nmos w=0.5u l=1u
xcbp VBP pdb VDD VDD sg13_lv_pmos w=0.5u l=1u
xcbpc VBPC pdb VDD VDD sg13_lv_pmos w=0.5u l=1u

.ends bias
