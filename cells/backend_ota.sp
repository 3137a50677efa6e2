.subckt backend_ota INP INN OUTP OUTN VCM PHS PHSB PHA PHAB VBP VBPC VBNC VBN PD VDD VSS

* tail, 80 uA, four bias units
xtail tail VBP VDD VDD sg13_lv_pmos w=80u l=0.5u ng=16

* input pair, 40 uA each, well tied to the tail for headroom
* 14/0.18 um gave the lowest gain error of the sizes tried, because the pair's own capacitance lowers the feedback factor
xinp foldn INP tail tail sg13_lv_pmos w=14u l=0.18u ng=4
xinn foldp INN tail tail sg13_lv_pmos w=14u l=0.18u ng=4

* nmos sinks, 80 uA each, four bias units
* l=4u because the sink conductance sets most of the gain
* each sink carries the whole tail, so a full-scale step never cuts a cascode off
xsinkp foldp VBN VSS VSS sg13_lv_nmos w=100u l=4u ng=20
xsinkn foldn VBN VSS VSS sg13_lv_nmos w=100u l=4u ng=20

* nmos cascodes, 40 uA each
* l=2u lifts gm/gds from 22 to 27 at ss
xcasnp OUTP VBNC foldp VSS sg13_lv_nmos w=32u l=2u ng=8
xcasnn OUTN VBNC foldn VSS sg13_lv_nmos w=32u l=2u ng=8

* pmos cascodes, 40 uA each
* l=2u because their conductance sets the gain at the upper output level
xcaspp OUTP VBPC topp VDD sg13_lv_pmos w=80u l=2u ng=16
xcaspn OUTN VBPC topn VDD sg13_lv_pmos w=80u l=2u ng=16

* pmos sources on the cmfb node, two bias units each
xsrcp topp cmc VDD VDD sg13_lv_pmos w=40u l=0.5u ng=8
xsrcn topn cmc VDD VDD sg13_lv_pmos w=40u l=0.5u ng=8

* cmfb sense capacitors, 30 fF each
xccp cmc OUTP cap_cmim w=4.4u l=4.4u
xccn cmc OUTN cap_cmim w=4.4u l=4.4u

* cmfb refresh capacitors, 30 fF each, as large as the sense capacitors so that each refresh halves the charge error
xcrp rcp rop cap_cmim w=4.4u l=4.4u
xcrn rcn ron cap_cmim w=4.4u l=4.4u

* refresh onto the sense capacitors while sampling
xs1pn rop PHS OUTP VSS sg13_lv_nmos w=0.5u l=0.3u
xs1pp rop PHSB OUTP VDD sg13_lv_pmos w=1u l=0.3u
xs1nn ron PHS OUTN VSS sg13_lv_nmos w=0.5u l=0.3u
xs1np ron PHSB OUTN VDD sg13_lv_pmos w=1u l=0.3u
xs2pn rcp PHS cmc VSS sg13_lv_nmos w=0.5u l=0.3u
xs2pp rcp PHSB cmc VDD sg13_lv_pmos w=1u l=0.3u
xs2nn rcn PHS cmc VSS sg13_lv_nmos w=0.5u l=0.3u
xs2np rcn PHSB cmc VDD sg13_lv_pmos w=1u l=0.3u

* half-size dummies on cmc, on the opposite phase
* Near 0.83 V at ff the PMOS halves of xs2 hold most of the channel charge, which lands on cmc as
* they open and left the output common mode 16 mV under VCM in the amplify phase.
xd2pp cmc PHS cmc VDD sg13_lv_pmos w=0.5u l=0.3u
xd2np cmc PHS cmc VDD sg13_lv_pmos w=0.5u l=0.3u
xd2pn cmc PHSB cmc VSS sg13_lv_nmos w=0.5u l=0.3u

* recharge to VCM and VBP while amplifying
xs3pn rop PHA VCM VSS sg13_lv_nmos w=0.5u l=0.3u
xs3pp rop PHAB VCM VDD sg13_lv_pmos w=1u l=0.3u
xs3nn ron PHA VCM VSS sg13_lv_nmos w=0.5u l=0.3u
xs3np ron PHAB VCM VDD sg13_lv_pmos w=1u l=0.3u
xs4pn rcp PHA VBP VSS sg13_lv_nmos w=0.5u l=0.3u
xs4pp rcp PHAB VBP VDD sg13_lv_pmos w=1u l=0.3u
xs4nn rcn PHA VBP VSS sg13_lv_nmos w=0.5u l=0.3u
xs4np rcn PHAB VBP VDD sg13_lv_pmos w=1u l=0.3u

* outputs parked on VCM in power-down, which keeps the sense charge
xpdp OUTP PD VCM VSS sg13_lv_nmos w=0.5u l=0.3u
xpdn OUTN PD VCM VSS sg13_lv_nmos w=0.5u l=0.3u

.ends backend_ota
