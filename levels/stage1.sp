.subckt stage1 VINP VINN OUTP OUTN VREFP VREFN VCM VCMI TH TL P1 P1B P1E P2 P2B CK1 TEST F1 F0 TRIM0 TRIM1 TRIM2 TRIM3 VBP VBPC VBNC VBN PD DH DL VDD VSS
xmdac VINP VINN XP XN OUTP OUTN VREFP VREFN VCM VCMI P1 P1B P1E P2 P2B UP UPB MID MIDB DN DNB VDD VSS stage1_mdac
xtrim XP XN VREFP VREFN VCM VCMI UP UPB MID MIDB DN DNB P1 P1B P1E TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS stage1_trim
xota XN XP OUTP OUTN VCM CMC CMC P1 P1B P2 P2B VBP VBPC VBNC VBN PD VDD VSS stage1_ota
xch VINP VINN TH TL CK1 CH CHB VDD VSS comparator
xcl VINP VINN TL TH CK1 CL CLB VDD VSS comparator
xforce CH CL TEST F1 F0 FH FL VDD VSS stage1_force
xdec FH FL P2 UP UPB MID MIDB DN DNB DH DL VDD VSS decision

* wire loads
xwxp XP VSS cparasitic c=4f
xwxn XN VSS cparasitic c=4f
xwop OUTP VSS cparasitic c=15f
xwon OUTN VSS cparasitic c=15f
xwip VINP VSS cparasitic c=20f
xwin VINN VSS cparasitic c=20f
xwup UP VSS cparasitic c=5f
xwmid MID VSS cparasitic c=5f
xwdn DN VSS cparasitic c=5f
.ends stage1
