.subckt stage1_trim XP XN VREFP VREFN VCM VCMI UP UPB MID MIDB DN DNB P1 P1B P1E TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS

* code complements
xi0 T0B TRIM0 VDD VSS sg13g2_inv_1
xi1 T1B TRIM1 VDD VSS sg13g2_inv_1
xi2 T2B TRIM2 VDD VSS sg13g2_inv_1
xi3 T3B TRIM3 VDD VSS sg13g2_inv_1

* bridge, p side
* 15.9 fF against 37 fF of array and 25 fF of extracted wiring and switch, for 0.25 % of cs a code
* in the trim bench on the extracted stage 1
xcbp XP bxp cap_cmim w=3.2u l=3.2u
xrbp bxp P1E VCMI VSS sg13_lv_nmos w=0.5u l=0.13u

* binary array, p side, unit just over the 1.3 um2 least MIM area
xa0p bxp a0p cap_cmim w=1.15u l=1.15u
xa1p1 bxp a1p cap_cmim w=1.15u l=1.15u
xa1p2 bxp a1p cap_cmim w=1.15u l=1.15u
xa2p1 bxp a2p cap_cmim w=1.15u l=1.15u
xa2p2 bxp a2p cap_cmim w=1.15u l=1.15u
xa2p3 bxp a2p cap_cmim w=1.15u l=1.15u
xa2p4 bxp a2p cap_cmim w=1.15u l=1.15u
xa3p1 bxp a3p cap_cmim w=1.15u l=1.15u
xa3p2 bxp a3p cap_cmim w=1.15u l=1.15u
xa3p3 bxp a3p cap_cmim w=1.15u l=1.15u
xa3p4 bxp a3p cap_cmim w=1.15u l=1.15u
xa3p5 bxp a3p cap_cmim w=1.15u l=1.15u
xa3p6 bxp a3p cap_cmim w=1.15u l=1.15u
xa3p7 bxp a3p cap_cmim w=1.15u l=1.15u
xa3p8 bxp a3p cap_cmim w=1.15u l=1.15u

* two units on the n-side bus take the opposite reference, so code 0 is -0.5 % and code 2 nominal
xap1 bxp rbn cap_cmim w=1.15u l=1.15u
xap2 bxp rbn cap_cmim w=1.15u l=1.15u

* bridge, n side
* 0.8 fF below the p side, whose bridge node carries the longer spine and faces the dummy ring
xcbn XN bxn cap_cmim w=3.12u l=3.12u
xrbn bxn P1E VCMI VSS sg13_lv_nmos w=0.5u l=0.13u

* binary array, n side
xa0n bxn a0n cap_cmim w=1.15u l=1.15u
xa1n1 bxn a1n cap_cmim w=1.15u l=1.15u
xa1n2 bxn a1n cap_cmim w=1.15u l=1.15u
xa2n1 bxn a2n cap_cmim w=1.15u l=1.15u
xa2n2 bxn a2n cap_cmim w=1.15u l=1.15u
xa2n3 bxn a2n cap_cmim w=1.15u l=1.15u
xa2n4 bxn a2n cap_cmim w=1.15u l=1.15u
xa3n1 bxn a3n cap_cmim w=1.15u l=1.15u
xa3n2 bxn a3n cap_cmim w=1.15u l=1.15u
xa3n3 bxn a3n cap_cmim w=1.15u l=1.15u
xa3n4 bxn a3n cap_cmim w=1.15u l=1.15u
xa3n5 bxn a3n cap_cmim w=1.15u l=1.15u
xa3n6 bxn a3n cap_cmim w=1.15u l=1.15u
xa3n7 bxn a3n cap_cmim w=1.15u l=1.15u
xa3n8 bxn a3n cap_cmim w=1.15u l=1.15u
xan1 bxn rbp cap_cmim w=1.15u l=1.15u
xan2 bxn rbp cap_cmim w=1.15u l=1.15u

* dummy ring and two dummies beside it, both plates on VSS
xd1 VSS VSS cap_cmim w=1.15u l=1.15u
xd2 VSS VSS cap_cmim w=1.15u l=1.15u
xd3 VSS VSS cap_cmim w=1.15u l=1.15u
xd4 VSS VSS cap_cmim w=1.15u l=1.15u
xd5 VSS VSS cap_cmim w=1.15u l=1.15u
xd6 VSS VSS cap_cmim w=1.15u l=1.15u
xd7 VSS VSS cap_cmim w=1.15u l=1.15u
xd8 VSS VSS cap_cmim w=1.15u l=1.15u
xd9 VSS VSS cap_cmim w=1.15u l=1.15u
xd10 VSS VSS cap_cmim w=1.15u l=1.15u
xd11 VSS VSS cap_cmim w=1.15u l=1.15u
xd12 VSS VSS cap_cmim w=1.15u l=1.15u
xd13 VSS VSS cap_cmim w=1.15u l=1.15u
xd14 VSS VSS cap_cmim w=1.15u l=1.15u
xd15 VSS VSS cap_cmim w=1.15u l=1.15u
xd16 VSS VSS cap_cmim w=1.15u l=1.15u
xd17 VSS VSS cap_cmim w=1.15u l=1.15u
xd18 VSS VSS cap_cmim w=1.15u l=1.15u
xd19 VSS VSS cap_cmim w=1.15u l=1.15u
xd20 VSS VSS cap_cmim w=1.15u l=1.15u
xd21 VSS VSS cap_cmim w=1.15u l=1.15u
xd22 VSS VSS cap_cmim w=1.15u l=1.15u
xd23 VSS VSS cap_cmim w=1.15u l=1.15u
xd24 VSS VSS cap_cmim w=1.15u l=1.15u
xd25 VSS VSS cap_cmim w=1.15u l=1.15u
xd26 VSS VSS cap_cmim w=1.15u l=1.15u
xd27 VSS VSS cap_cmim w=1.15u l=1.15u
xd28 VSS VSS cap_cmim w=1.15u l=1.15u
xd29 VSS VSS cap_cmim w=1.15u l=1.15u
xd30 VSS VSS cap_cmim w=1.15u l=1.15u
xd31 VSS VSS cap_cmim w=1.15u l=1.15u
xd32 VSS VSS cap_cmim w=1.15u l=1.15u

* reference bus, p side
* it follows the stage-1 Cs bottom plate, and sits on VCM while sampling
* the PMOS carries VREFP and the NMOS carries VREFN, into up to 300 fF of drawn wiring and units
xbpun VREFP UP rbp VSS sg13_lv_nmos w=0.5u l=0.3u
xbpup VREFP UPB rbp VDD sg13_lv_pmos w=4u l=0.3u ng=2
xbpmn VCM MID rbp VSS sg13_lv_nmos w=1u l=0.3u
xbpmp VCM MIDB rbp VDD sg13_lv_pmos w=2u l=0.3u
xbpsn VCM P1 rbp VSS sg13_lv_nmos w=1u l=0.3u
xbpsp VCM P1B rbp VDD sg13_lv_pmos w=2u l=0.3u
xbpdn VREFN DN rbp VSS sg13_lv_nmos w=2u l=0.3u ng=2
xbpdp VREFN DNB rbp VDD sg13_lv_pmos w=1u l=0.3u

* reference bus, n side
xbnun VREFN UP rbn VSS sg13_lv_nmos w=2u l=0.3u ng=2
xbnup VREFN UPB rbn VDD sg13_lv_pmos w=1u l=0.3u
xbnmn VCM MID rbn VSS sg13_lv_nmos w=1u l=0.3u
xbnmp VCM MIDB rbn VDD sg13_lv_pmos w=2u l=0.3u
xbnsn VCM P1 rbn VSS sg13_lv_nmos w=1u l=0.3u
xbnsp VCM P1B rbn VDD sg13_lv_pmos w=2u l=0.3u
xbndn VREFP DN rbn VSS sg13_lv_nmos w=0.5u l=0.3u
xbndp VREFP DNB rbn VDD sg13_lv_pmos w=4u l=0.3u ng=2

* code switches, bit k on the bus, else on VCM
* up to 100 fF of drawn wiring behind each, so the bus side is twice the least width
xs0pa rbp TRIM0 a0p VSS sg13_lv_nmos w=1u l=0.3u
xs0pb rbp T0B a0p VDD sg13_lv_pmos w=2u l=0.3u
xs0pc VCM T0B a0p VSS sg13_lv_nmos w=0.5u l=0.3u
xs0pd VCM TRIM0 a0p VDD sg13_lv_pmos w=1u l=0.3u
xs1pa rbp TRIM1 a1p VSS sg13_lv_nmos w=1u l=0.3u
xs1pb rbp T1B a1p VDD sg13_lv_pmos w=2u l=0.3u
xs1pc VCM T1B a1p VSS sg13_lv_nmos w=0.5u l=0.3u
xs1pd VCM TRIM1 a1p VDD sg13_lv_pmos w=1u l=0.3u
xs2pa rbp TRIM2 a2p VSS sg13_lv_nmos w=1u l=0.3u
xs2pb rbp T2B a2p VDD sg13_lv_pmos w=2u l=0.3u
xs2pc VCM T2B a2p VSS sg13_lv_nmos w=0.5u l=0.3u
xs2pd VCM TRIM2 a2p VDD sg13_lv_pmos w=1u l=0.3u
xs3pa rbp TRIM3 a3p VSS sg13_lv_nmos w=1u l=0.3u
xs3pb rbp T3B a3p VDD sg13_lv_pmos w=2u l=0.3u
xs3pc VCM T3B a3p VSS sg13_lv_nmos w=0.5u l=0.3u
xs3pd VCM TRIM3 a3p VDD sg13_lv_pmos w=1u l=0.3u

xs0na rbn TRIM0 a0n VSS sg13_lv_nmos w=1u l=0.3u
xs0nb rbn T0B a0n VDD sg13_lv_pmos w=2u l=0.3u
xs0nc VCM T0B a0n VSS sg13_lv_nmos w=0.5u l=0.3u
xs0nd VCM TRIM0 a0n VDD sg13_lv_pmos w=1u l=0.3u
xs1na rbn TRIM1 a1n VSS sg13_lv_nmos w=1u l=0.3u
xs1nb rbn T1B a1n VDD sg13_lv_pmos w=2u l=0.3u
xs1nc VCM T1B a1n VSS sg13_lv_nmos w=0.5u l=0.3u
xs1nd VCM TRIM1 a1n VDD sg13_lv_pmos w=1u l=0.3u
xs2na rbn TRIM2 a2n VSS sg13_lv_nmos w=1u l=0.3u
xs2nb rbn T2B a2n VDD sg13_lv_pmos w=2u l=0.3u
xs2nc VCM T2B a2n VSS sg13_lv_nmos w=0.5u l=0.3u
xs2nd VCM TRIM2 a2n VDD sg13_lv_pmos w=1u l=0.3u
xs3na rbn TRIM3 a3n VSS sg13_lv_nmos w=1u l=0.3u
xs3nb rbn T3B a3n VDD sg13_lv_pmos w=2u l=0.3u
xs3nc VCM T3B a3n VSS sg13_lv_nmos w=0.5u l=0.3u
xs3nd VCM TRIM3 a3n VDD sg13_lv_pmos w=1u l=0.3u

.ends stage1_trim
