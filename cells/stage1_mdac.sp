.subckt stage1_mdac VINP VINN XP XN OUTP OUTN VREFP VREFN VCM VCMI PS PSB PSE PA PAB UP UPB MID MIDB DN DNB VDD VSS

* capacitors, four 50 fF units each, top plate on the summing node
xcfp1 XP bfp cap_cmim w=5.75u l=5.75u
xcfp2 XP bfp cap_cmim w=5.75u l=5.75u
xcfp3 XP bfp cap_cmim w=5.75u l=5.75u
xcfp4 XP bfp cap_cmim w=5.75u l=5.75u
xcsp1 XP bsp cap_cmim w=5.75u l=5.75u
xcsp2 XP bsp cap_cmim w=5.75u l=5.75u
xcsp3 XP bsp cap_cmim w=5.75u l=5.75u
xcsp4 XP bsp cap_cmim w=5.75u l=5.75u
xcfn1 XN bfn cap_cmim w=5.75u l=5.75u
xcfn2 XN bfn cap_cmim w=5.75u l=5.75u
xcfn3 XN bfn cap_cmim w=5.75u l=5.75u
xcfn4 XN bfn cap_cmim w=5.75u l=5.75u
xcsn1 XN bsn cap_cmim w=5.75u l=5.75u
xcsn2 XN bsn cap_cmim w=5.75u l=5.75u
xcsn3 XN bsn cap_cmim w=5.75u l=5.75u
xcsn4 XN bsn cap_cmim w=5.75u l=5.75u

* dummy ring, both plates on VSS
xd1 VSS VSS cap_cmim w=5.75u l=5.75u
xd2 VSS VSS cap_cmim w=5.75u l=5.75u
xd3 VSS VSS cap_cmim w=5.75u l=5.75u
xd4 VSS VSS cap_cmim w=5.75u l=5.75u
xd5 VSS VSS cap_cmim w=5.75u l=5.75u
xd6 VSS VSS cap_cmim w=5.75u l=5.75u
xd7 VSS VSS cap_cmim w=5.75u l=5.75u
xd8 VSS VSS cap_cmim w=5.75u l=5.75u
xd9 VSS VSS cap_cmim w=5.75u l=5.75u
xd10 VSS VSS cap_cmim w=5.75u l=5.75u
xd11 VSS VSS cap_cmim w=5.75u l=5.75u
xd12 VSS VSS cap_cmim w=5.75u l=5.75u
xd13 VSS VSS cap_cmim w=5.75u l=5.75u
xd14 VSS VSS cap_cmim w=5.75u l=5.75u
xd15 VSS VSS cap_cmim w=5.75u l=5.75u
xd16 VSS VSS cap_cmim w=5.75u l=5.75u
xd17 VSS VSS cap_cmim w=5.75u l=5.75u
xd18 VSS VSS cap_cmim w=5.75u l=5.75u
xd19 VSS VSS cap_cmim w=5.75u l=5.75u
xd20 VSS VSS cap_cmim w=5.75u l=5.75u

* input sampling gates
* l=0.3u has the lowest mid-rail resistance; twice the first width (1.7 kohm each at ss_cold) for the tracking
* of a 2 MHz full-scale input, whose third harmonic follows the gate resistance
xsfpn VINP PS bfp VSS sg13_lv_nmos w=10u l=0.3u ng=4
xsfpp VINP PSB bfp VDD sg13_lv_pmos w=20u l=0.3u ng=8
xsspn VINP PS bsp VSS sg13_lv_nmos w=10u l=0.3u ng=4
xsspp VINP PSB bsp VDD sg13_lv_pmos w=20u l=0.3u ng=8
xsfnn VINN PS bfn VSS sg13_lv_nmos w=10u l=0.3u ng=4
xsfnp VINN PSB bfn VDD sg13_lv_pmos w=20u l=0.3u ng=8
xssnn VINN PS bsn VSS sg13_lv_nmos w=10u l=0.3u ng=4
xssnp VINN PSB bsn VDD sg13_lv_pmos w=20u l=0.3u ng=8

* top plates, opened first on the early phase
* NMOS only, because at 0.35 V a PMOS never conducts
xtp XP PSE VCMI VSS sg13_lv_nmos w=4u l=0.13u ng=2
xtn XN PSE VCMI VSS sg13_lv_nmos w=4u l=0.13u ng=2

* flip-around feedback
xffpn OUTP PA bfp VSS sg13_lv_nmos w=4u l=0.3u ng=2
xffpp OUTP PAB bfp VDD sg13_lv_pmos w=8u l=0.3u ng=4
xffnn OUTN PA bfn VSS sg13_lv_nmos w=4u l=0.3u ng=2
xffnp OUTN PAB bfn VDD sg13_lv_pmos w=8u l=0.3u ng=4

* reference selection, p side
* the PMOS carries VREFP and the NMOS carries VREFN, the other half is small
xrpun VREFP UP bsp VSS sg13_lv_nmos w=1u l=0.3u
xrpup VREFP UPB bsp VDD sg13_lv_pmos w=6u l=0.3u ng=2
xrpmn VCM MID bsp VSS sg13_lv_nmos w=3u l=0.3u ng=2
xrpmp VCM MIDB bsp VDD sg13_lv_pmos w=6u l=0.3u ng=2
xrpdn VREFN DN bsp VSS sg13_lv_nmos w=3u l=0.3u ng=2
xrpdp VREFN DNB bsp VDD sg13_lv_pmos w=1u l=0.3u

* reference selection, n side
xrnun VREFN UP bsn VSS sg13_lv_nmos w=3u l=0.3u ng=2
xrnup VREFN UPB bsn VDD sg13_lv_pmos w=1u l=0.3u
xrnmn VCM MID bsn VSS sg13_lv_nmos w=3u l=0.3u ng=2
xrnmp VCM MIDB bsn VDD sg13_lv_pmos w=6u l=0.3u ng=2
xrndn VREFP DN bsn VSS sg13_lv_nmos w=1u l=0.3u
xrndp VREFP DNB bsn VDD sg13_lv_pmos w=6u l=0.3u ng=2

* output reset while sampling
xorn OUTP PS OUTN VSS sg13_lv_nmos w=2u l=0.3u
xorp OUTP PSB OUTN VDD sg13_lv_pmos w=4u l=0.3u ng=2

.ends stage1_mdac
