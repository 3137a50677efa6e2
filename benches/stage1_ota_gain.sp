stage-1 OTA open-loop gain at its operating point

* supplies and bias from the bench
vdd vdd 0 {vdd}
vcm scm 0 0.6
rcm scm vcm 10
xdcm vcm 0 cap_cmim w=30u l=30u
vpd spd 0 0
rpd spd pd 100

* the references of cells/bias.sp, built here so that the OTA is the only cell under test
vib sib 0 {vdd}
iibn sib ibias 20u
xrn ibias vbn 0 rppd w=0.5u l=22u b=0
xn0c vbn ibias nref 0 sg13_lv_nmos w=7.5u l=1u ng=2
xn0 nref vbn 0 0 sg13_lv_nmos w=25u l=4u ng=5
xrnc ibias vbnc 0 rppd w=0.5u l=4u b=0
xn1 nsnk vbn 0 0 sg13_lv_nmos w=25u l=4u ng=5
xn1c vbpc vbnc nsnk 0 sg13_lv_nmos w=7.5u l=1u ng=2
xrp vbp vbpc 0 rppd w=0.5u l=25u b=0
xp1c vbp vbpc pref vdd sg13_lv_pmos w=20u l=1u ng=4
xp1 pref vbp vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4

* amplify phase held
vphs phs 0 0
vphsb phsb 0 {vdd}
vpha pha 0 {vdd}
vphab phab 0 0

* stage 2 sampling capacitors as the load
xota inp inn outp outn vcm cmc cmc phs phsb pha phab vbp vbpc vbnc vbn pd vdd 0 stage1_ota
xlp outp 0 cap_cmim w=11u l=11u
xln outn 0 cap_cmim w=11u l=11u

* dc feedback holds the outputs at VCM and the inputs at 0.35 V, open at 1 kHz
vfp outn fbp dc 0.25
lfp fbp inp 1e6
vfn outp fbn dc 0.25
lfn fbn inn 1e6

* cmfb at dc: the sense capacitor holds VCM - VBP, as the refresh leaves it
* behavioural average, because rshunt on every node pulls a 100 Mohm average far from the outputs
bav ocm 0 v = (v(outp) + v(outn))/2
lcm ocm hcm 1e6
vhcm hcm cmc dc 0

* differential test signal through large capacitors
vac sac 0 dc 0 ac 1
eacp sacp 0 sac 0 0.5
eacn sacn 0 sac 0 -0.5
cip sacp inp 1u
cin sacn inn 1u

.nodeset v(vbn)=0.33 v(vbnc)=0.59 v(vbp)=0.74 v(vbpc)=0.49 v(cmc)=0.74 v(outp)=0.6 v(outn)=0.6 v(inp)=0.35 v(inn)=0.35

.control
save v(outp) v(outn) v(vbp) v(vcm)
op
let hold = v(vcm) - v(vbp)
alter vhcm dc = hold
op
let cm_error = 1000 * abs((v(outp) + v(outn)) / 2 - 0.6)
echo "out_cm_error_mv = $&cm_error"
ac lin 1 1k 1k
let gain = db(abs(v(outp) - v(outn)))
echo "a0_db = $&gain"
.endc
.end
