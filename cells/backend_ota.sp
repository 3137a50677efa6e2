.subckt backend_ota INP INN OUTP OUTN VCM PHS PHSB PHA PHAB VBP VBPC VBNC VBN PD VDD VSS

* tail, 160 uA, eight bias units
xtail tail VBP VDD VDD sg13_lv_pmos w=160u l=0.5u ng=32

* input pair, 80 uA each, well tied to the tail for headroom
* l=0.25u for a third of the minimum-length drain conductance, input capacitance near 26 fF
* a wider pair raises gm but loses as much again in feedback factor
xinp foldn INP tail tail sg13_lv_pmos w=20u l=0.25u ng=4
xinn foldp INN tail tail sg13_lv_pmos w=20u l=0.25u ng=4

* nmos sinks, 100 uA each, five bias units
* l=4u because the sink conductance sets most of the gain
xsinkp foldp VBN VSS VSS sg13_lv_nmos w=125u l=4u ng=25
xsinkn foldn VBN VSS VSS sg13_lv_nmos w=125u l=4u ng=25

* nmos cascodes, 20 uA each
* l=2u lifts gm/gds from 22 to 27 at ss
xcasnp OUTP VBNC foldp VSS sg13_lv_nmos w=16u l=2u ng=4
xcasnn OUTN VBNC foldn VSS sg13_lv_nmos w=16u l=2u ng=4

* pmos cascodes, 20 uA each, at the density of the bias cascode
xcaspp OUTP VBPC topp VDD sg13_lv_pmos w=20u l=1u ng=4
xcaspn OUTN VBPC topn VDD sg13_lv_pmos w=20u l=1u ng=4

* pmos sources on the cmfb node, one bias unit each
* 20 uA in the output branch, because at 15 uA the output common mode drifts more than 20 mV over the corners
xsrcp topp cmc VDD VDD sg13_lv_pmos w=20u l=0.5u ng=4
xsrcn topn cmc VDD VDD sg13_lv_pmos w=20u l=0.5u ng=4

* cmfb sense capacitors, 30 fF each
xccp cmc OUTP cap_cmim w=4.4u l=4.4u
xccn cmc OUTN cap_cmim w=4.4u l=4.4u

* cmfb refresh capacitors, 12 fF each
xcrp rcp rop cap_cmim w=2.8u l=2.8u
xcrn rcn ron cap_cmim w=2.8u l=2.8u

* refresh onto the sense capacitors while sampling
xs1pn rop PHS OUTP VSS sg13_lv_nmos w=0.5u l=0.3u
xs1pp rop PHSB OUTP VDD sg13_lv_pmos w=1u l=0.3u
xs1nn ron PHS OUTN VSS sg13_lv_nmos w=0.5u l=0.3u
xs1np ron PHSB OUTN VDD sg13_lv_pmos w=1u l=0.3u
xs2pn rcp PHS cmc VSS sg13_lv_nmos w=0.5u l=0.3u
xs2pp rcp PHSB cmc VDD sg13_lv_pmos w=1u l=0.3u
xs2nn rcn PHS cmc VSS sg13_lv_nmos w=0.5u l=0.3u
xs2np rcn PHSB cmc VDD sg13_lv_pmos w=1u l=0.3u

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
