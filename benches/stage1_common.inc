* stage 1 with stage 2 as its load
xclk clk pd p1 p1b p1e p2 p2b p2e ck1 ck2 vdd 0 clockgen
xbias ibias pd vbp vbpc vbnc vbn vbf vdd 0 bias
xlad vrefp vrefn pd t1 t2 t3 t4 t5 t6 t7 vdd 0 ladder
xs1 vinp vinn r1p r1n vrefp vrefn vcm vcmi t5 t3 p1 p1b p1e p2 p2b ck1 test f1 f0 trim0 trim1 trim2 trim3 vbp vbpc vbnc vbn pd d1h d1l vdd 0 stage1
xs2 r1p r1n r2p r2n vrefp vrefn vcm vcmi t5 t3 p2 p2b p2e p1 p1b ck2 vbp vbpc vbnc vbn vbf pd d2h d2l vdd 0 backend_stage
xl3p r2p 0 cap_cmim w=8.1u l=8.1u
xl3n r2n 0 cap_cmim w=8.1u l=8.1u
xwp1 p1 0 cparasitic c=30f
xwp2 p2 0 cparasitic c=30f
xwp1b p1b 0 cparasitic c=30f
xwp2b p2b 0 cparasitic c=30f

* references and bias from the bench, decoupled on chip
vdd vdd 0 {vdd}
vrp srp 0 0.85
rrp srp vrefp 10
vrn srn 0 0.35
rrn srn vrefn 10
vcm scm 0 0.6
rcm scm vcm 10
vci sci 0 0.35
rci sci vcmi 10
xdrp vrefp 0 cap_cmim w=60u l=60u
xdrn vrefn 0 cap_cmim w=60u l=60u
xdcm vcm 0 cap_cmim w=60u l=60u
xdci vcmi 0 cap_cmim w=60u l=60u
vib sib 0 {vdd}
iib sib ibias 20u
