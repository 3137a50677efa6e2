Design failures
===============

Each entry is a failure met while the first transistor cut was brought up, with its cause and its fix.

Blocks
------

IBIAS not connected
   The first bias netlist had the NMOS diode on VBN with no path from the IBIAS pin, so every bias rail collapsed. IBIAS now enters an rppd above a cascoded NMOS diode.

Back-end OTA gain of 41 dB
   With L = 0.5 um the NMOS sinks had gm/gds near 17. The sinks went to L = 4 um, the NMOS cascodes to 1 um and the input pairs to 0.18 and 0.25 um, which gave 49.7 dB (stage 1) and 50.7 dB (back end). The back-end figure is still short of the planned 55 dB and the gain row stays open.

Output common mode 110 mV low
   Half of the top current was on the CMFB node, the mirrors were plain diodes and finger widths differed. With a switched-capacitor CMFB the output error equals the control voltage minus VBP. All of the top current now sits on the CMFB node, the cascode biases are set by resistors and finger widths match, which leaves 5 to 11 mV.

Slow folding node
   NMOS cascodes of L = 2 um put about 300 fF on the folding node and the open-loop phase at unity gain was -144 degrees. L = 1 um at the density of the bias cascode gives -122 degrees.

Back-end gain short at the slow hot corner
   The gain row misses at ss (1.14 V, 85 C) after three attempts, recorded in doc/attempts/gain_1.txt to gain_3.txt. At the ends of a +/-0.25 V residue the NMOS or the PMOS cascode of the output branch leaves saturation. The row stays open with its best figure.

Slow wake from power-down
   The power-down clamp pulled VBN to VSS, and the 20 uA of IBIAS alone needed about 0.7 us to recharge the 40 pF of sink gates of six OTAs. The converter read 191 for a 0.45 V input for ten periods after PD fell. VBN now stays biased under PD, the clamped cascode gates cut the sinks off, and IBIAS flows through its diode as it did into the clamp.

Bias cascode body
   The bias cascode had its body on IBIAS. It is on VSS now, like the OTA cascodes.

Net names equal but for case
   Internal nets clk, dh and dl of the clock generator and the decision cell were the ports CLK, DH and DL, because SPICE ignores case. The clock buffer drove the CLK pin and the decision outputs were shorted to the multiplexers. The internal nets were renamed.

SR latch hysteresis
   With the NAND latch straight on the StrongARM outputs, its input capacitance depended on the stored state, and at ss_cold a 120 mV input kept Q high. buf_1 cells now sit between them.

Metastable latch start
   The symmetric SR latch started at Q = 0.575 V. The QB side uses nand2_2, so the latch always starts on one side.

Ladder switches too small
   Power-down switches of 40/20 um dropped 6 mV and moved T5 - T3 by 2.6 mV. At 160/100 um the tap error is 0.6 mV.

Early phases rising first
   P1E and P2E rose 30 to 50 ps before P1 and P2, which widened the spread of the gap to 2.17 times against a window of 2.14. Driving them with buf_2 makes them rise with the main phases.

Comparator kickback
   Input pairs of 8/0.5 um moved the systematic threshold to +/-134.5 mV at tt. The pairs are back at 4/0.5 um, which leaves 1.5 mV.

VBN still lost in power-down
   The VBNC clamp pulled the IBIAS node to about 60 mV through the 2 kohm resistor that feeds VBNC, so IBIAS flowed into the clamp and not through the NMOS diode, and VBN fell to 0.06 V under PD after all. On wake the stage-1 output common mode sat near 0 V for eight periods. VBNC is now fed through a switch that opens under PD, and VBN holds 0.334 V at tt.

Power-down clamps too strong for a short PD pulse
   The VBP, VBPC and VBNC clamps sank or sourced about 1 mA each, so a 1.5 ns PD pulse at the start of a run moved VBPC by 0.34 V, and the 20 uA of the bias branch needed about two periods to bring it back. The outputs collapsed meanwhile, the CMFB refresh wrote the wrong level onto the sense capacitors, and the common mode took eight periods to return. The clamps are now about 40 uA each, which still takes the biases off within 100 ns.

Force multiplexer shorted to its output
   When the force multiplexer moved from the decision cell into a cell of its own, its internal net fh became the same net as the port FH, because SPICE ignores case, and stage 1 decided 0 for every input (residue 0.92 V in the settling bench). The internal nets are now forced_high and forced_any.

CMFB start-up from a rail
   With the control node started at 0 V, the output common mode of both OTAs took 22 periods at ss_cold to come within 20 mV of VCM, because each refresh moves only Cr / (Cc + Cr) = 0.29 of the sense capacitors' charge error. The cmfb_startup row (15 periods) is missed and listed in signoff/pending.

Comparator decided one way after extraction
   The first comparator layout had 4 fF more wiring on outr than on outl and 5 fF more on right than on left, from the order of the tracks above each row and the side on which each trunk ran, and it read every input 10 mV past its threshold as positive. Every row is now mirror-symmetric, with mirrored devices, flipped standard cells, paired nets on neighbouring tracks in an order that alternates between the rows, and the trunks of paired nets on mirrored sides. The halves now differ by 0.3 fF.

OTA common mode moved by clock coupling
   The CMFB node had 0.5 fF more wiring capacitance to PHS than to PHSB, which moved the extracted output common mode by about 30 mV. The clock tracks are now kept three tracks from cmc, which leaves 0.04 fF between the two.

Latch-up and buried-layer rules on wide rows
   The first OTA layout broke LU.a and LU.b (taps more than 20 um from devices) and NBL.a (an ntap1's nBuLay next to the nBuLay that the deck generates under a wide well). Every row now has a tap between each two units, and each PMOS well reaches 1.3 um past its taps.

Metal 1 area of short gate bars
   Gate bars over one minimum-length finger were 0.078 um2 against the 0.09 um2 rule. Every bar is now at least 0.5 um long.

Trim unit under the least MIM area
   The 1.14 um square cap_cmim has 1.2996 um2 of MIM and the kit's deck asks for 1.30 um2 (MIM.f), so every trim unit failed DRC. The unit is 1.15 um square.

PCells placed at the origin
   KLayout's CellInstArray takes database units, so devices placed at micrometre coordinates landed a few nanometres from the origin. The layout scripts place cells with DCellInstArray.

Summing node loaded by TopMetal2
   A TopMetal2 strip along each row of MDAC units put 25 to 30 fF on each summing node, mostly TopMetal2 edge capacitance (31 aF/um). A TopMetal1 band over each row, joined beside the array, gives 20 to 23 fF.

Clock coupled into the summing nodes
   The Metal4 drops of XP and XN ran over the feeds of the sampling gates and the XN track crossed about forty feeds, which gave 3.2 mV of residue offset on the extracted MDAC. The drops have keep-out spans in the switch row and the top-plate switches sit beside them, which leaves 0.1 mV.

Other side's reference on the top plate
   TopMetal1 between two rows of one side covered the other side's bottom-plate drops, which gave 0.1 % of Cs/Cf error and a 10 % low n-side trim step. Both arrays hold the sides in p, n, n, p rows with a band over each row only, which leaves 0.005 %.

Bridge node heavier than estimated
   The extracted bridge nodes carry 20 to 25 fF of wiring and switch against the 1.5 fF estimate, so a trim code gave about 0.2 % instead of 0.25 %. The bridges were resized on the extracted stage 1, to 15.9 fF (p side) and 15.1 fF (n side). The extracted wiring does not follow the capacitor corner as cap_cmim does, so trim_step spreads from about 0.05 % at tt to about 0.1 % at ss_cold and ff.

Reset feed under the bridge drop
   The p-side bridge-node drop ran 0.12 um beside its reset switch's gate feed, which put 1.4 fF of P1E on bxp against 0.8 fF on bxn and 1.4 mV of residue offset. Each drop now lands on its reset switch's drain feed.

Slow trim bus after drawing
   The drawn wiring put about 100 fF on each reference bus and up to 80 fF on each bit net, and at 20 MHz the p side delivered 18 % less charge than at 1 MHz, because VREFP passes through the PMOS alone. The switches that pass the references and the bus-side code switches are wider, and the tracks are at a 0.9 um pitch.

Flash thresholds lost to kickback
   The flash comparators latch as P1 falls, when the stage-6 output is held only by its OTA and the CMFB capacitors. Their kickback pulled R6P and R6N down by 130 to 240 mV during the decision while the ladder held T2 and T6, so with only the flash on stage 6 the comparators at +/-Vref/2 never changed their decision within 127.5 mV of nominal. With the MDAC-sized load that stage 6 now drives they read +314.5 and -295.5 mV at tt, 64.5 mV from nominal, and the threshold row stays open until the comparator kicks back less.

Flash thresholds spread by the common-mode difference
   The flash thresholds at +/-Vref/2 read up to 118.5 mV from nominal (comparator bench, ff, 20 samples), spread outward by 30 to 40 %, and the back-end thresholds up to 64.5 mV. In the flash case at ff without mismatch, the extracted comparator read +352.5 and -335.5 mV on the real stage 6, +256.5 and -241.5 mV driven through 100 ohm at VCM, and +301.5 and -285.5 mV driven 38 mV below VCM, where the stage-6 output common mode ends its amplify phase at ff. During the decision the kickback pulls that output down by about 60 mV more, and the ladder taps by about 20 mV. A 4-input StrongARM compares f(INP) + f(REFN) with f(INN) + f(REFP); with 250 mV across each pair the low devices nearly cut off, so the threshold moves by up to twice the common-mode difference between the input and the reference pair. Each input device now has 1 kohm of rppd between its source and the tail, which keeps the pairs linear over that range: the real-stage flash case reads +286.5 and -285.5 mV (schematic, ff, no mismatch) against +341.5 and -341.5 mV without it. 2 kohm read +271.5 and -270.5 mV but gave stage 1 an rms threshold error of 13 mV over 8 samples at tt against 8 mV at 1 kohm. Input devices in the triode region (a Lewis-Gray latch) read +250.5 and -245.5 mV but up to 127 mV of offset over 6 samples at tt, because the latch's own mismatch is amplified by about 2 Vov / Vds of the input devices. Over 20 samples on the extracted comparator the flash now reads at most 67.5 mV at tt, 64.5 mV at ss, 71.5 mV at ss_cold and 80.5 mV at ff, the back end at most 24.5 mV and stage 1 at most 33.5 mV (ss), so the threshold row is still missed at ss_cold and ff; the drawn comparator carries about +8 mV of systematic offset that the schematic does not, and 1 of 20 runs at tt and ff and 2 at ss_cold stopped with a time step too small.

Stage 6 ringing on a light load
   Stage 6 drove only the three flash comparators and overshot by about 35 % with a 6 ns ring at tt. It now drives a pair of cap_cmim the size of a back-end MDAC's input.

Slower wake after the slewing repair
   The staircase bench at tt read a wake of 510 ns with the former back-end OTA and 910 ns after its tail went to 80 uA, with the codes held at 191 for six periods and then creeping to 242 over ten more. At ss_cold the codes settle only at the end of the 20-period window, so the wake row is missed there and listed. Refresh capacitors of 0.4 or 1.0 of the sense capacitors gave 960 and 910 ns at tt. The cause and its fix are in the entry on the bias lines below.

Back-end common mode under VCM at ff
   The cmfb_startup row read 17 periods at ff from 0 V, because the back-end output common mode settled 16 mV under VCM and entered the 20 mV window late. The refresh switch on the control node (xs2) opens as the amplify phase begins. Near 0.83 V at ff its PMOS half holds most of the channel charge while its NMOS half is almost off, so the two don't cancel, and about 1.2 fC lands on cmc at every opening. The loop holds cmc where the sources carry their current, so that charge appears across the 30 fF sense capacitors and moved the outputs 20 mV down at the phase edge (stage 1 has twice the sense capacitance). Half-size dummies on cmc, driven by the opposite phase, now take the charge back. The back-end common mode at the end of the amplify phase reads 607 mV at ff (startup bench, schematic), and the row reads 14 periods at ff from 0 V.

Bias lines slow after power-down
   The slow wake above came from the bias lines. Power-down pulls VBP and VBPC toward VDD, and with the back-end PMOS cascodes at 80/2 um VBPC carries about 17 pF of gates. The 20 uA branch that brings them back had VBNC on its cascode gate, and VBNC was recharged from IBIAS through 2 kohm, so the branch waited for 6 pF of NMOS cascode gates while the VBN diode went short of current. VBP and VBPC took about 700 ns to return at tt, the PMOS cascodes stayed off, every OTA output sat near VSS for eight periods, and the refresh wrote the wrong VBP onto the sense capacitors. The branch's cascode now takes its gate from IBIAS and a switch under it opens in power-down, so VBP and VBPC start back as soon as PD falls, and VBNC has a 40 uA branch of its own through a copy of the NMOS reference. The staircase bench (extracted stage 1) reads a wake of 660 ns at tt and 610 ns at ff. The common-mode phase margin of the back-end OTA in loop2 fell from 93.0 to 89.8 degrees (worst of tt, ss_cold and ff, schematic) with the new VBNC branch. A 40 uA VBP branch gave 460 to 510 ns, but it moved the stage-1 CMFB start from a rail at ff from 13 to 16 periods, because the stage-1 refresh capacitors halve the remaining error only once a period.

Misses at the crossings of the ranges
   The block benches at the crossings (doc/crossings.rst) miss three rows, each for a cause that already misses at a corner of the lock. The back-end gain row reads 1.54 % at ff, 1.14 V, 85 C and 1.79 % at ss, 1.14 V, 85 C with bcs passives (10 samples), where the back-end OTA has 46.6 and 44.4 dB. The flash threshold reads 107.5 mV at sf, 1.26 V, -20 C without mismatch. From a control node at 0 V the back-end common mode needs 16 to 18 periods at ff, 1.14 V, 85 C, at ff, 1.26 V, -20 C with wcs passives and at sf, 1.26 V, -20 C. None of the cells concerned was changed, and the rows stay open.

Stage-1 residue short at ss with bcs resistors
   At ss (1.14 V, 85 C) with bcs resistors the stage-1 residue shortfall before trim read 3.27 % against the trim range's 3.25 %, and 1.86 % with wcs resistors. The bias cell sets the cascode gates by resistor drops, so with bcs resistors VBNC was 44 mV lower and VBPC 34 mV higher than with wcs. The NMOS sinks were left 0.155 to 0.172 V against a saturation voltage of 0.199 V, and the CMFB sources 0.12 V against 0.17 V, at a residue of 0.47 V. Both cascodes now run at half the current density of the bias cascodes (NMOS 90/1 um, PMOS 240/1 um), whose lower gate-source voltages return about 40 mV to the sinks and the sources. The residue shortfall reads 0.82 to 1.55 % at the corners of the lock and the crossings, and the OTA's open-loop gain 46.3 dB at ss against 43.6 dB.

Stage-1 CMFB start-up slower with the wider cascodes
   With the wider cascodes, the cmfb_startup row read 17 periods at ff from 0 V (stage 1 15, back end 17), against 14. While the outputs sit at the supply, each refresh moves the control node only by about Cr / (Cr + Cc + Cgate) of its distance, about a tenth with 60 fF refresh capacitors against about 0.4 pF of source gate on each side, and the stage-1 common mode then undershot VCM by 34 mV as it left the rail. The refresh capacitors load the outputs only while sampling, so they were doubled to 120 fF, which leaves a third of the charge error after each refresh. The row reads 13 periods at ff and 11 at ss_cold from 0 V, 7 and 8 from VDD.

Testbenches
-----------

No operating point with the CMFB
   A switched-capacitor CMFB node, a summing node and a bridge node have no DC path, so gmin stepping failed. Every bench runs with a 1 Gohm shunt on each node (ngspice rshunt), which holds no charge that matters within a clock period.

Outputs railed after the operating point
   The shunt starts each CMFB control node at 0 V, the PMOS sources are then fully on and the outputs sit at the upper rail. Six periods were not enough for the refresh to pull them back, and the stage-1 residue was 0.17 V where 0.47 V was due. The benches start every CMFB control node at vdd - 0.47 V (.ic), which is within 55 mV of the steady state at every corner.

Phase-margin benches without an operating point
   The summing nodes, the CMFB node and the trim bridge nodes float in the amplify phase. The loop benches hold them at their clocked steady state through DC-only paths (1 ohm and 1 MH from a source set by the transient).

Whole-converter runs without device models
   libngspice does not read the .spiceinit start-up file, so the OSDI models of the MOS devices were never loaded. The converter testbench now runs the file's commands itself before it loads the deck.

Transient step capped by the print step
   ngspice caps the time step at the print step of .tran when no maximum is given, so .tran 0.1n took over 600 time points a period. The benches use a print step of 1 ns and the default relative tolerance, which halved the run time and moved the measured residues by less than 10 uV.

Phase margin read 360 degrees high
   The loop benches unwrap the phase from the first frequency point, and at ss_cold the common-mode margin of loop1 came out as 461 degrees. The margin is now brought into (-180, 180] degrees before it is printed.

Gain read after the next stage had sampled
   The gain bench read the residue 24.2 ns into each period, after the early phase of the load stage had opened its top plates at 24.0 ns. It now reads at 23.6 ns.

Trim thrown off by the first forced sample
   The first forced pair after power-up read a back-end change of 58 codes against 63 to 64 for the others, because the CMFB loops were still settling, and the procedure picked code 10 where about 6 was due. The converter benches now allow sixteen periods of refresh before the trim.

Confirmation words lost
   RAWOUT is zero while TEST is low, and the confirmation's last words came out after the next section had lowered TEST, so the residual read 24 %. TEST now stays high for the latency of the last test-mode sample, which leaves DOUT unchanged because no decision is forced then.

DNL sweep moved the wrong way
   The offset sources that centre the DNL sweep on the transition found by the coarse search were written with their nodes swapped, so the sweep moved away from the transition and the measure failed as designed. The sources now add the offset.

Planted tail fault not caught by settling
   With one tail finger of four the stage-1 OTA still settles within 0.2 to 0.7 mV, because 22 ns is about ten time constants even at a quarter of the current. The first check of the fault read 10.4 mV only because its common mode had not settled after six periods. The fault is caught by the project's row stage1_residue instead: the full-scale residue error before trim grows from 1.0 to 1.8 % to 5.3 to 9.6 %, out of the -0.5 to +3.25 % that the trim can correct.

Operating point lost in two mismatch samples
   Two trim runs at ss_cold (samples 5 and 7) stopped after gmin and source stepping failed. The trim bench now holds PD high over the operating point and releases it before the third clock edge, as the whole-converter benches do.

Comparator threshold bench too slow
   A 66-period input staircase took about 4 minutes a run. A bisection that halts the transient, reads Q, and sets the next input needs 17 periods.

Power-up dominated the converter transient
   The whole-converter benches solved the operating point under PD, released it and let the converter run 16 periods. Those periods cost as many Newton iterations as about 45 later ones, because the stage-1 output common mode fell to a few millivolts and came back over 15 periods, and the trim began with it still 12 mV off. The benches now take the bias levels from a first operating point with PD low, start the transient from them with the CMFB control nodes at VBP and the outputs at VCM, hold PD high for the first 0.1 ns to clear the logic, and let six periods pass before the trim. The common mode is then within 3 mV of its final value.

Operating point singular with a very large node shunt
   A node shunt of 1e13 ohm, tried because 1e9 ohm on each finger of the extracted stage-1 OTA moved its output common mode by about 40 mV, left floating nodes of the trim array and the comparators singular, and the converter's operating point failed. 1e11 ohm converges and leaves the leakage a hundred times smaller than 1e9 ohm.

Common-mode probe inside the OTA
   loop1 broke the common-mode loop at a node inside each sense capacitor (xota.xccp.1) and opened the capacitors' series resistors by an alter of their inner devices. On the extraction the merged netlist gave those capacitors their schematic names, so the alter found them and cut the sense capacitors off the control node, while signoff renamed the probe's node to a new floating node: the runs measured a circuit with its common-mode loop open. stage1_ota now brings its sense-capacitor plates and the refresh switches out on a port of their own, CMS, which levels/stage1.sp joins to CMC. loop1 breaks the loop between CMS and CMC, two nets that the extraction keeps, and reaches inside no kit device, and both margins are measured on the extraction at every corner.

Comparator bench with every sub-ADC too slow
   With the stage-1, back-end and flash cases in one transient the bench took 46 to 51 CPU seconds a run, because every device is evaluated at every time point of every case. Apart they took 8.5, 11.3 and 9.6 s. The cases now run one after the other in one deck (a stage parameter with .if, alterparam and reset).

Negative numbers in compose
   ngspice's compose read "0.125 -0.125" as one subtraction, so the threshold vector came out short and the search ran on wrong nominals. The bench sets each entry with let.

Every finger a device on the extraction
   Magic lists each finger of a multi-finger device as a device of its own, 350 MOS in the extracted stage-1 OTA against 29 in its schematic, which made every bench that holds the OTA about a third slower. The converter rows simulate Magic's extraction with the parallel fingers merged back (scripts/merge_fingers.py, make extracted), which keeps the wiring capacitances.

Trim zero not settled
   The trim bench measures the D1 = 0 residue once for each four codes. After four warm-up periods the first of these read 0.15 mV high while the common mode settled, which moved the step of codes 0 to 3 by 0.03 %. Eight warm-up periods leave 0.04 mV between the four zeros.

Converter operating point lost at ff
   The first operating point of the converter benches, which only gives the bias levels, failed at ff with the 1e11 ohm node shunt, because every OTA output sits at a rail while its CMFB node floats, and the staircase at ff gave no figure in the first CI run. That operating point now runs with a 1 Gohm shunt and converges at ff.


One trim zero for every code
   A trim bench with one D1 = 0 residue before the sixteen codes and one after them, interpolated in time, read 0.103 % at ss_cold against 0.089 % for the bench with a zero before each four codes (nominal runs), because the D1 = 0 residue after code 15 sat 0.13 mV above the one after code 0: the zero depends on the code at that level, so it is not drift. The bench keeps a zero for each four codes and runs six warm-up periods in place of eight, which moved step_error_pct by under 0.003 % at tt and ss_cold.

Looser solver tolerances stop the converter at ss
   reltol = 2e-3 took 14 % fewer Newton iterations on 22 periods of the whole converter at tt, with equal codes, stage-1 residues within 0.06 mV and trim residues within 0.01 mV, and trtol = 14 took 12 % fewer. Both stopped the dnl bench at ss (transition +1) with a time step too small at a node of the clock generator (p1e_n at 3.03 us, clk_inv at 2.13 us), where reltol = 1e-3 runs through; itl4 = 30 beside reltol = 2e-3 stopped at the same point, and chgtol = 1e-13 stopped the tt staircase at clk_inv. trtol = 10 took 5.5 % fewer iterations on the tt staircase with equal codes and ran the dnl bench at ss, so the benches run reltol = 1e-3 and trtol = 10. The comparator bench keeps trtol = 7, because 10 moved a stage-1 threshold at tt by one 4 mV bisection step.

Trim load with its middle reference always on
   The first trim bench with only the sampling side of stage 2 as load held the back-end MDAC's middle-reference switches on in both phases. In stage 2's sampling phase they tied its sampling capacitors to VCM beside stage 1's output, and the D1 = 0 residue read 0.135 V where 0.197 V is right. The middle reference is now selected by stage 2's amplify phase, as the decision cell does it, and the residues are within 0.05 mV of the bench with the whole stage 2.

Trim bench stopped at a crossing on trap
   With the lighter load, 2 of 10 mismatch runs of the trim bench at ff with wcs passives (1.26 V, -20 C) stopped with a time step too small as the stage-1 comparators latched at 579.8 ns. method=gear ran every sample there, at about 6 % more Newton iterations at tt and with the residues within 0.01 mV of trap's, and the bench now runs gear.


Tracking of the stage-1 input at ss_cold
   The tracking bench (2 MHz full-scale sine through 100 ohm into the extracted stage-1 MDAC) reads 0.233 LSB peak at ss_cold against the 0.14 LSB of the error budget, almost all third harmonic, with a time constant of 0.83 ns against 0.48 ns at tt. The resistance of the stage-1 input transmission gates varies with the signal at 1.14 V and -20 C. The input gates were then made twice as wide (see below).

Slow operating points in the characterisation at ss_cold
   Newton failed on the bias cell from a cold start, so every operating point after an alter ended in gmin and then source stepping, and the stage-1 AC deck took 68 s. The characterisation now solves a bias-only operating point first and gives its node voltages to every later one as .nodeset, and that deck takes 6 to 13 s.

Stage-1 gain from a Tian probe
   The differential Tian probe read a stage-1 loop gain of 157, while the AC gains imply about 80 (38 dB), which agrees with the OTA's own gain row, and a gain built on the probe read 0.3 % high. The cause was not found. The characterisation takes the stage gains from a short transient and derives the loop gain from them.

Residues read after the load opened
   Reading the characterisation's residues 0.05 ns after the next stage's top plates open put the back-end gain 0.2 % high (-0.57 % against the gain bench's -0.77 %). They are read 0.05 ns before.

Best trim code of the model against the wrong step
   The trim spread first took the best code from the stage-1 gain over two times its step, which counted false misses, because the trim matches the stage-1 jump to the stage-2 step and the stage-2 gain does not enter. The best code is now the one nearest the stage-1 step whose noise-free change over 64 inputs is 64 codes.

Tracking error of held inputs
   The model first applied the tracking error as a signal-dependent time constant, so a held input had none, and a negative hd3 was clamped away. It now adds hd3 v^3 in phase, as the parameter set defines it.

Negative settling at ff
   At ff the characterisation gave a stage-1 settling of -1.4e-5, an overshoot at the sampling instant, which the model's runner refused. It accepts -0.5 to 0.5.

Characterisation stopped by an unequal sampling capacitor
   The planted fault backend_cs_unit (a third unit in one back-end Cs) stopped the characterisation, because the loop gain that it reported assumes equal sampling and feedback capacitors, and then the spectrum bench, whose search for the matched stage-1 step covered only a 10 % back-end gain error. A run that gives no figure catches nothing. The loop gain is now reported only where the formula holds, and the search covers 25 %.

Comparator runs stopped as a latch resolved
   In a clean-clone CI run, 2 of the 80 comparator runs (tt sample 20 at 234 ns, ss_cold sample 2 at 1035 ns, each within 1.4 ns of a comparator clock edge) stopped with a time step too small on gear, which left the threshold row without a figure. gmin 1e-10 and itl4 30 each still stopped one of them. abstol 1e-10 with vntol 1e-5 ran both, left every threshold of the other 19 samples at tt unchanged, and then ran all 80 runs at the four corners; the comparator bench now uses them.

Clock rows missed after the stage-1 input gates grew
   Input gates twice as wide brought the tracking of a 2 MHz full-scale input at ss_cold from 0.233 to 0.128 LSB, and added about 0.1 pF to p1 and 0.19 pF to p1b, so the clock generator's gap reached 1.510 ns and its early lead 0.629 ns at ss (limits 1.5 and 0.6). A stronger p1b inverter alone made both worse, because its larger input slowed the common node p1_i. buf_16 on p1 and inv_16 on p1b together gave 1.463 and 0.584 ns.

Settling bench stopped at ff after the clock drivers grew
   With buf_16 and inv_16 on p1, the settling bench at ff stopped at 55.7 ns with a time step too small at clk_inv in the clock generator, on trap with trtol 10, in a clean-clone CI run; every other bench that holds the clock generator ran. gear ran it but moved the tt figure from 0.183 to 0.065 mV, beyond the 0.1 mV that a solver setting may move it, and abstol 1e-10 with vntol 1e-5 still stopped. trtol 7 ran it (0.119 mV at ff) and moved the tt figure to 0.194 mV, so the settling deck sets trtol 7 for itself.

Settling bench stopped at sf_cold_hv after the cascodes were widened
   With the wider stage-1 cascodes the settling bench stopped at sf_cold_hv at 531 ns, on the clock edge that opens the long amplify phase, with a time step too small at p1e_n in the clock generator (trap, trtol 7). trtol 5 and 8 and gear each ran it (0.141, 0.131 and 0.018 mV). gear would damp the ringing that the row measures. trtol 8 and trtol 5 each ran the four corners and the eight crossings with figures within 0.04 mV and 0.01 % of each other, and trtol 8 at the CPU time of 7 (39 s a run against 49 s), so the deck now sets trtol 8.

Comparator thresholds without the comparators that latch with them
   The comparator bench loaded the ladder taps with an estimate of the gate capacitance of the comparators outside its case, but the stage-3 and stage-5 pairs latch on the same edge as stage 1 on the same taps, and their kickback moves the taps while stage 1 decides. With both pairs simulated at zero residue, the stage-1 thresholds at tt without mismatch moved from +130 and -112 mV to +122 and -104 mV, and the back-end ones from +126 and -108 mV to +126 and -100 mV. The stage-1 and back-end cases now simulate the two other stage pairs that latch with them. The flash, which latches on the same edge on T2, T4 and T6, moved a stage-1 threshold by 2 mV, and the three other stage pairs moved the flash thresholds by at most 2 mV, one step of the search, while either doubled the CPU time of a run, so they stay estimated loads.

Comparator offset set by its latch
   Over 20 samples the stage-1 thresholds spread by 10 to 12 mV (sigma) at every corner against the planned 7 mV. A lone schematic comparator, with a 10 mV shift on the threshold of each device in turn and a 2 nm change of its length, showed why. The degenerated pairs gain only about 1 before the latch fires, so the latch NMOS of 2/0.13 um gave 8 of the 10.5 mV at ss_cold, the pairs about 4 mV and the 1 um wide degeneration resistors, whose width the kit spreads by 10 nm, 2 mV. Pairs of twice the area took about 1 mV off and kicked the taps and the stage outputs harder: 8/0.5 um pairs moved the flash thresholds out by 6 to 10 mV at tt and 4/1 um pairs by about 30 mV at every corner. The latch NMOS are now 4/0.26 um and the resistors 2 um wide at the same 1 kohm, which gives 7.2 mV at ss_cold, 8.1 mV at tt and 8.5 mV at ff in the same estimate and decides a 10 mV input in 0.89 ns at ss_cold.

Offset of the drawn comparator
   The extracted comparator alone read +135.1 and -115.5 mV at tt without mismatch, where the schematic reads +127.4 and -127.4 mV, and that offset of 10 mV was the largest systematic part of the stage-1 and back-end errors. Averaging the wiring capacitance of each mirrored pair of nets in the extracted netlist removed most of it, and the capacitances of outl and outr to VDD (0.42 fF apart) and to CK (0.09 fF) moved it most: 0.5 fF more on outl alone moves the threshold by 13 mV and on left by 16 mV. Both latch bands now put the tracks of outl and outr lowest, each pair of tracks in the opposite order to the other band, which leaves the extracted comparator within 1.1 mV of the schematic at tt and ss_cold.

Back-end thresholds read as nominal
   At ss_cold all 20 samples read the upper back-end threshold as +126 or +128 mV, and at the other corners some of them did, which hid the spread. The first decision of each search tests the nominal level while the output common mode of the back-end OTA is still settling from its start (48 mV off at ss_cold), and when that decision goes the wrong way every later one goes the other way and the search ends 1 mV past nominal. The back-end and flash cases now wait three periods before their search: two already gave +116 and -116 mV in place of +126 and -126 mV for sample 2 at ss_cold, and four gave the same within one 2 mV step. With three, the upper back-end threshold spreads over +98 to +128 mV at ss_cold (sigma 8 mV), and sample 11, whose upper flash threshold had read +251 mV at tt, ss and ff, reads +241 to +245 mV.

Booster mirror pole
   A PMOS mirror load in the back-end booster put a pole near 140 MHz into its loop, which left 8 deg of margin at ss and pushed the main loop's crossover to 140 MHz. The reference half of the booster's input pair now drains to VSS, and the output branch has a cascoded current-source load.

Booster loop read in common mode
   Exciting VBF drove both boosters alike and read 10 deg more margin than a break at one cascode gate, because the main differential loop stays out of a common-mode response. The positive booster output and its cascode gate are ports of backend_ota (BOOSTP, CASP), joined at the stage level, and the booster bench breaks the loop there with a Tian probe.

Slow tail through VBPC
   With 80/2 um PMOS cascodes the back-end settling part reached 0.24 % at ss. At the top output the cascode was in triode, its 1.2 pF of gate moved VBPC by 10 mV for about 50 ns, and the CMFB sources, also in triode, followed. Cascodes of 80/1 um take the sources out of triode and leave at most 0.076 %.

Booster offset
   PMOS loads of 2 um gave 2.17 uA against sinks of 4.05 uA, and the boosters held the folding nodes 23 mV above VBF. Loads of 1.7 um leave 2 mV at ss and 12 mV at ff.

Back-end output common mode 10 mV high
   Out of triode, CMFB sources of two bias units copied VBP more fully and raised the back-end output common mode by 10 mV (20.4 mV at ff_hot_lv). The sources are now 1.75 units.

Back-end sinks at the knee
   The boosted folding node sat at VBF, 0.186 V at ss, 11 mV inside the sinks' knee. A bias resistor xrn of 24 um in place of 22 um lifts VBF by 17 mV.

Trim runs stopped on the power-down pin
   In the clean-clone CI run of 2da22af, trim samples 2, 4 and 8 at ss_cold stopped on gear with a time step too small at pd or at pdb in the bias cell (1.13, 0.93 and 0.18 us), nodes that hold still through the whole run and see only a few gates behind the bench's 100 ohm. The trim bench now gives each control pin 0.5 pF of pad capacitance. All eight first samples at ss_cold then ran, and the five that ran before moved by less than 0.0001 % (``signoff sim`` of the trim bench at ss_cold with eight samples, with and without the pads).

Dnl run stopped at a clock edge
   In the clean-clone CI run of 2da22af the dnl run at ss for the +Vref/4 transition stopped at 4.43 us, on a falling CLK edge, with a time step too small at the clock generator's input inverter. The converter benches now give every pin that they drive 0.5 pF of pad capacitance. The same run then finished at both transitions with the same trim code, transitions and DNL as the run at -Vref/4 had given, at 981 to 988 Newton iterations a period (``signoff sim`` of the dnl bench at ss). A deck-local trtol of 7 also ran both, at 991 to 997.
