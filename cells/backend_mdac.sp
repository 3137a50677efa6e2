.subckt backend_mdac VINP VINN XP XN OUTP OUTN VREFP VREFN VCM VCMI PS PSB PSE PA PAB UP UPB MID MIDB DN DNB VDD VSS

* capacitors, two 50 fF units each, top plate on the summing node
* the four units of a side are placed common-centroid (cs cf cf cs)
xcfp1 XP bfp cap_cmim w=5.75u l=5.75u
xcfp2 XP bfp cap_cmim w=5.75u l=5.75u
xcsp1 XP bsp cap_cmim w=5.75u l=5.75u
xcsp2 XP bsp cap_cmim w=5.75u l=5.75u
xcfn1 XN bfn cap_cmim w=5.75u l=5.75u
xcfn2 XN bfn cap_cmim w=5.75u l=5.75u
xcsn1 XN bsn cap_cmim w=5.75u l=5.75u
xcsn2 XN bsn cap_cmim w=5.75u l=5.75u

* input sampling gates
* l=0.3u for the lowest threshold, 3.4 kohm each at mid-rail at ss_cold, tau 0.35 ns on 100 fF
xsfpn VINP PS bfp VSS sg13_lv_nmos w=2.5u l=0.3u
xsfpp VINP PSB bfp VDD sg13_lv_pmos w=5u l=0.3u ng=2
xsspn VINP PS bsp VSS sg13_lv_nmos w=2.5u l=0.3u
xsspp VINP PSB bsp VDD sg13_lv_pmos w=5u l=0.3u ng=2
xsfnn VINN PS bfn VSS sg13_lv_nmos w=2.5u l=0.3u
xsfnp VINN PSB bfn VDD sg13_lv_pmos w=5u l=0.3u ng=2
xssnn VINN PS bsn VSS sg13_lv_nmos w=2.5u l=0.3u
xssnp VINN PSB bsn VDD sg13_lv_pmos w=5u l=0.3u ng=2

* top plates, opened first on the early phase
* NMOS only, because at 0.35 V a PMOS never conducts
xtp XP PSE VCMI VSS sg13_lv_nmos w=2u l=0.13u
xtn XN PSE VCMI VSS sg13_lv_nmos w=2u l=0.13u

* flip-around feedback
xffpn OUTP PA bfp VSS sg13_lv_nmos w=2u l=0.3u
xffpp OUTP PAB bfp VDD sg13_lv_pmos w=4u l=0.3u ng=2
xffnn OUTN PA bfn VSS sg13_lv_nmos w=2u l=0.3u
xffnp OUTN PAB bfn VDD sg13_lv_pmos w=4u l=0.3u ng=2

* reference selection, p side
* the PMOS carries VREFP and the NMOS carries VREFN, the other half is small
xrpun VREFP UP bsp VSS sg13_lv_nmos w=0.5u l=0.3u
xrpup VREFP UPB bsp VDD sg13_lv_pmos w=3u l=0.3u
xrpmn VCM MID bsp VSS sg13_lv_nmos w=1.5u l=0.3u
xrpmp VCM MIDB bsp VDD sg13_lv_pmos w=3u l=0.3u
xrpdn VREFN DN bsp VSS sg13_lv_nmos w=1.5u l=0.3u
xrpdp VREFN DNB bsp VDD sg13_lv_pmos w=0.5u l=0.3u

* reference selection, n side
xrnun VREFN UP bsn VSS sg13_lv_nmos w=1.5u l=0.3u
xrnup VREFN UPB bsn VDD sg13_lv_pmos w=0.5u l=0.3u
xrnmn VCM MID bsn VSS sg13_lv_nmos w=1.5u l=0.3u
xrnmp VCM MIDB bsn VDD sg13_lv_pmos w=3u l=0.3u
xrndn VREFP DN bsn VSS sg13_lv_nmos w=0.5u l=0.3u
xrndp VREFP DNB bsn VDD sg13_lv_pmos w=3u l=0.3u

* output reset while sampling
xorn OUTP PS OUTN VSS sg13_lv_nmos w=1u l=0.3u
xorp OUTP PSB OUTN VDD sg13_lv_pmos w=2u l=0.3u

.ends backend_mdac
