.include stage1.sp
.include backend_stage.sp
.include flash.sp

.subckt birsta VINP VINN VREFP VREFN VCM VCMI IBIAS CLK PD TEST F1 F0 TRIM0 TRIM1 TRIM2 TRIM3 D1H D1L D2H D2L D3H D3L D4H D4L D5H D5L D6H D6L FH FM FL VDD VSS

* timing, bias and thresholds
xclk CLK PD P1 P1B P1E P2 P2B P2E CK1 CK2 VDD VSS clockgen
xbias IBIAS PD VBP VBPC VBNC VBN VBF VDD VSS bias
xlad VREFP VREFN PD T1 T2 T3 T4 T5 T6 T7 VDD VSS ladder

* pipeline
xs1 VINP VINN R1P R1N VREFP VREFN VCM VCMI T5 T3 P1 P1B P1E P2 P2B CK1 TEST F1 F0 TRIM0 TRIM1 TRIM2 TRIM3 VBP VBPC VBNC VBN PD D1H D1L VDD VSS stage1
xs2 R1P R1N R2P R2N VREFP VREFN VCM VCMI T5 T3 P2 P2B P2E P1 P1B CK2 VBP VBPC VBNC VBN VBF PD D2H D2L VDD VSS backend_stage
xs3 R2P R2N R3P R3N VREFP VREFN VCM VCMI T5 T3 P1 P1B P1E P2 P2B CK1 VBP VBPC VBNC VBN VBF PD D3H D3L VDD VSS backend_stage
xs4 R3P R3N R4P R4N VREFP VREFN VCM VCMI T5 T3 P2 P2B P2E P1 P1B CK2 VBP VBPC VBNC VBN VBF PD D4H D4L VDD VSS backend_stage
xs5 R4P R4N R5P R5N VREFP VREFN VCM VCMI T5 T3 P1 P1B P1E P2 P2B CK1 VBP VBPC VBNC VBN VBF PD D5H D5L VDD VSS backend_stage
xs6 R5P R5N R6P R6N VREFP VREFN VCM VCMI T5 T3 P2 P2B P2E P1 P1B CK2 VBP VBPC VBNC VBN VBF PD D6H D6L VDD VSS backend_stage
xfl R6P R6N T2 T4 T6 CK1 FH FM FL VDD VSS flash

* stage-6 load the size of a back-end MDAC, because the flash comparators alone leave its OTA ringing
xdlp R6P VSS cap_cmim w=11.5u l=11.5u
xdln R6N VSS cap_cmim w=11.5u l=11.5u

* on-chip decoupling of the bench references, 21 pF each
xdrp1 VREFP VSS cap_cmim w=60u l=60u
xdrp2 VREFP VSS cap_cmim w=60u l=60u
xdrp3 VREFP VSS cap_cmim w=60u l=60u
xdrp4 VREFP VSS cap_cmim w=60u l=60u
xdrn1 VREFN VSS cap_cmim w=60u l=60u
xdrn2 VREFN VSS cap_cmim w=60u l=60u
xdrn3 VREFN VSS cap_cmim w=60u l=60u
xdrn4 VREFN VSS cap_cmim w=60u l=60u
xdcm1 VCM VSS cap_cmim w=60u l=60u
xdcm2 VCM VSS cap_cmim w=60u l=60u
xdci1 VCMI VSS cap_cmim w=60u l=60u
xdci2 VCMI VSS cap_cmim w=60u l=60u

* wire loads of the long nets
xwp1 P1 VSS cparasitic c=60f
xwp1b P1B VSS cparasitic c=60f
xwp2 P2 VSS cparasitic c=60f
xwp2b P2B VSS cparasitic c=60f
xwp1e P1E VSS cparasitic c=40f
xwp2e P2E VSS cparasitic c=40f
xwck1 CK1 VSS cparasitic c=40f
xwck2 CK2 VSS cparasitic c=40f
xwrp VREFP VSS cparasitic c=50f
xwrn VREFN VSS cparasitic c=50f
.ends birsta
