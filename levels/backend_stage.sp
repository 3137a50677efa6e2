.subckt backend_stage VINP VINN OUTP OUTN VREFP VREFN VCM VCMI TH TL PS PSB PSE PA PAB CK VBP VBPC VBNC VBN VBF PD DH DL VDD VSS
xmdac VINP VINN XP XN OUTP OUTN VREFP VREFN VCM VCMI PS PSB PSE PA PAB UP UPB MID MIDB DN DNB VDD VSS backend_mdac
xota XN XP OUTP OUTN VCM CMC CMC GP GP PS PSB PA PAB VBP VBPC VBNC VBN VBF PD VDD VSS backend_ota
xch VINP VINN TH TL CK CH CHB VDD VSS comparator
xcl VINP VINN TL TH CK CL CLB VDD VSS comparator
xdec CH CL PA UP UPB MID MIDB DN DNB DH DL VDD VSS decision

* wire loads
xwxp XP VSS cparasitic c=3f
xwxn XN VSS cparasitic c=3f
xwop OUTP VSS cparasitic c=10f
xwon OUTN VSS cparasitic c=10f
xwup UP VSS cparasitic c=3f
xwmid MID VSS cparasitic c=3f
xwdn DN VSS cparasitic c=3f
.ends backend_stage
