.subckt flash VINP VINN T2 T4 T6 CK FH FM FL VDD VSS
xch VINP VINN T6 T2 CK FH FHB VDD VSS comparator
xcm VINP VINN T4 T4 CK FM FMB VDD VSS comparator
xcl VINP VINN T2 T6 CK FL FLB VDD VSS comparator
.ends flash
