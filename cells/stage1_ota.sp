.subckt stage1_ota INP INN OUTP OUTN VCM CMS CMC PHS PHSB PHA PHAB VBP VBPC VBNC VBN PD VDD VSS

* tail, 240 uA, twelve bias units
xtail tail VBP VDD VDD sg13_lv_pmos w=240u l=0.5u ng=48

* input pair, 120 uA each, well tied to the tail for headroom
* l=0.18u halves the drain conductance of minimum length at 40 fF input capacitance
xinp foldn INP tail tail sg13_lv_pmos w=20u l=0.18u ng=8
xinn foldp INN tail tail sg13_lv_pmos w=20u l=0.18u ng=8

* nmos sinks, 240 uA each, twelve bias units
* l=4u because the sink conductance sets most of the gain
* each sink carries the whole tail, so a full-scale step never cuts a cascode off
xsinkp foldp VBN VSS VSS sg13_lv_nmos w=300u l=4u ng=60
xsinkn foldn VBN VSS VSS sg13_lv_nmos w=300u l=4u ng=60

* nmos cascodes, 120 uA each, at half the current density of the bias cascode
* The lower gate-source voltage gives the sinks about 40 mV more where VBNC is lowest (ss with bcs resistors).
* At 45u the sinks and the cmfb sources fell into triode there and the residue shortfall reached 3.3 %.
xcasnp OUTP VBNC foldp VSS sg13_lv_nmos w=90u l=1u ng=24
xcasnn OUTN VBNC foldn VSS sg13_lv_nmos w=90u l=1u ng=24

* pmos cascodes, 120 uA each, also at half the density, for 40 mV more across the cmfb sources
xcaspp OUTP VBPC topp VDD sg13_lv_pmos w=240u l=1u ng=48
xcaspn OUTN VBPC topn VDD sg13_lv_pmos w=240u l=1u ng=48

* pmos sources on the cmfb control node, six bias units each
xsrcp topp CMC VDD VDD sg13_lv_pmos w=120u l=0.5u ng=24
xsrcn topn CMC VDD VDD sg13_lv_pmos w=120u l=0.5u ng=24

* cmfb sense capacitors, 60 fF each
* their plates and the refresh switches are on CMS, joined to CMC one level up, so that a bench can open the
* common-mode loop on a net of its own
xccp CMS OUTP cap_cmim w=6.3u l=6.3u
xccn CMS OUTN cap_cmim w=6.3u l=6.3u

* cmfb refresh capacitors, 120 fF each, twice the sense capacitors, so that each refresh leaves a third of the charge error
* They load the outputs only while sampling. At 60 fF the control node climbed so slowly from 0 V, with the outputs
* at the supply, that the start-up took 15 periods at ff.
xcrp rcp rop cap_cmim w=8.9u l=8.9u
xcrn rcn ron cap_cmim w=8.9u l=8.9u

* refresh onto the sense capacitors while sampling
xs1pn rop PHS OUTP VSS sg13_lv_nmos w=0.5u l=0.3u
xs1pp rop PHSB OUTP VDD sg13_lv_pmos w=1u l=0.3u
xs1nn ron PHS OUTN VSS sg13_lv_nmos w=0.5u l=0.3u
xs1np ron PHSB OUTN VDD sg13_lv_pmos w=1u l=0.3u
xs2pn rcp PHS CMS VSS sg13_lv_nmos w=0.5u l=0.3u
xs2pp rcp PHSB CMS VDD sg13_lv_pmos w=1u l=0.3u
xs2nn rcn PHS CMS VSS sg13_lv_nmos w=0.5u l=0.3u
xs2np rcn PHSB CMS VDD sg13_lv_pmos w=1u l=0.3u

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

.ends stage1_ota
