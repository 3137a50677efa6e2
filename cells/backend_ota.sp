.subckt backend_ota INP INN OUTP OUTN VCM CMS CMC BOOSTP CASP PHS PHSB PHA PHAB VBP VBPC VBNC VBN VBF PD VDD VSS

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

* nmos cascodes, 40 uA each, gates driven by the boosters
* short, so that the booster load stays small; 12 um keeps 0.15 V across at the lowest output at ss
xcasnp OUTP CASP foldp VSS sg13_lv_nmos w=12u l=0.5u ng=2
xcasnn OUTN gn foldn VSS sg13_lv_nmos w=12u l=0.5u ng=2

* gain boosters, one a side, holding each folding node at VBF
* BOOSTP and CASP, the positive booster's output and its cascode gate, are joined at the stage level,
* so that a bench can break that loop
* pmos input for the 0.2 V folding node; the reference half drains to VSS, because a mirror
* load put a pole near 140 MHz into the booster loop
* 4 uA tail and a 1.9 uA output branch, unity gain 68 to 133 MHz, above the main loop's crossover
xbtp btp VBP VDD VDD sg13_lv_pmos w=4u l=0.5u
xbip bap foldp btp btp sg13_lv_pmos w=1.5u l=0.25u
xbrp VSS VBF btp btp sg13_lv_pmos w=1.5u l=0.25u
xbsap bap VBN VSS VSS sg13_lv_nmos w=5u l=4u
xbcap BOOSTP VBNC bap VSS sg13_lv_nmos w=1u l=0.5u
xblcp BOOSTP VBPC blp VDD sg13_lv_pmos w=1.7u l=0.5u
xblp blp VBP VDD VDD sg13_lv_pmos w=1.7u l=0.5u

xbtn btn VBP VDD VDD sg13_lv_pmos w=4u l=0.5u
xbin ban foldn btn btn sg13_lv_pmos w=1.5u l=0.25u
xbrn VSS VBF btn btn sg13_lv_pmos w=1.5u l=0.25u
xbsan ban VBN VSS VSS sg13_lv_nmos w=5u l=4u
xbcan gn VBNC ban VSS sg13_lv_nmos w=1u l=0.5u
xblcn gn VBPC bln VDD sg13_lv_pmos w=1.7u l=0.5u
xbln bln VBP VDD VDD sg13_lv_pmos w=1.7u l=0.5u

* pmos cascodes, 40 uA each
* l=1u takes the sources out of triode and halves the gate area on VBPC. The cascode enters triode at the
* highest output at ss, and with l=2u the charge it then put on VBPC took about 50 ns to return.
xcaspp OUTP VBPC topp VDD sg13_lv_pmos w=80u l=1u ng=16
xcaspn OUTN VBPC topn VDD sg13_lv_pmos w=80u l=1u ng=16

* pmos sources on the cmfb node, 1.75 bias units each
* Out of triode they copy VBP more fully, and two units left the output common mode 10 mV high.
xsrcp topp CMC VDD VDD sg13_lv_pmos w=35u l=0.5u ng=7
xsrcn topn CMC VDD VDD sg13_lv_pmos w=35u l=0.5u ng=7

* output load, 45 fF a side, which keeps the main loop's crossover below the boosters' unity gain
xcop OUTP VSS cap_cmim w=5.5u l=5.5u
xcon OUTN VSS cap_cmim w=5.5u l=5.5u

* cmfb sense capacitors, 30 fF each
* their plates and the refresh switches are on CMS, which the stage level joins to CMC, so that a bench
* can break the common-mode loop
xccp CMS OUTP cap_cmim w=4.4u l=4.4u
xccn CMS OUTN cap_cmim w=4.4u l=4.4u

* cmfb refresh capacitors, 30 fF each, as large as the sense capacitors so that each refresh halves the charge error
xcrp rcp rop cap_cmim w=4.4u l=4.4u
xcrn rcn ron cap_cmim w=4.4u l=4.4u

* refresh onto the sense capacitors while sampling
xs1pn rop PHS OUTP VSS sg13_lv_nmos w=0.5u l=0.3u
xs1pp rop PHSB OUTP VDD sg13_lv_pmos w=1u l=0.3u
xs1nn ron PHS OUTN VSS sg13_lv_nmos w=0.5u l=0.3u
xs1np ron PHSB OUTN VDD sg13_lv_pmos w=1u l=0.3u
xs2pn rcp PHS CMS VSS sg13_lv_nmos w=0.5u l=0.3u
xs2pp rcp PHSB CMS VDD sg13_lv_pmos w=1u l=0.3u
xs2nn rcn PHS CMS VSS sg13_lv_nmos w=0.5u l=0.3u
xs2np rcn PHSB CMS VDD sg13_lv_pmos w=1u l=0.3u

* half-size dummies on CMS, on the opposite phase
* Near 0.83 V at ff the PMOS halves of xs2 hold most of the channel charge, which lands on cmc as
* they open and left the output common mode 16 mV under VCM in the amplify phase.
xd2pp CMS PHS CMS VDD sg13_lv_pmos w=0.5u l=0.3u
xd2np CMS PHS CMS VDD sg13_lv_pmos w=0.5u l=0.3u
xd2pn CMS PHSB CMS VSS sg13_lv_nmos w=0.5u l=0.3u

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

* cascode gates clamped in power-down, which cuts off the sinks that VBN keeps biased
xpgp CASP PD VSS VSS sg13_lv_nmos w=0.5u l=0.3u
xpgn gn PD VSS VSS sg13_lv_nmos w=0.5u l=0.3u

.ends backend_ota
