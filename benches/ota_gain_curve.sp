back-end OTA open-loop gain against differential output level

* supplies and bias from the bench
vdd vdd 0 {vdd}
vcm scm 0 0.6
rcm scm vcm 10
xdcm vcm 0 cap_cmim w=30u l=30u
vib sib 0 {vdd}
iib sib ibias 20u
vpd spd 0 0
rpd spd pd 100
xbias ibias pd vbp vbpc vbnc vbn vbf vdd 0 bias

* amplify phase held
vphs phs 0 0
vphsb phsb 0 {vdd}
vpha pha 0 {vdd}
vphab phab 0 0

xota inp inn outp outn vcm cmc cmc gp gp phs phsb pha phab vbp vbpc vbnc vbn vbf pd vdd 0 backend_ota
xlp outp 0 cap_cmim w=11u l=11u
xln outn 0 cap_cmim w=11u l=11u

* dc feedback sets the output level and 0.35 V at the inputs, open at 1 kHz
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

setplot const
let levels = vector(21)*0.05 - 0.5
let gains = vector(21)
let cms = vector(21)
let index = 0
while index < 21
  alter vfp dc = 0.25 - levels[index]/2
  alter vfn dc = 0.25 + levels[index]/2
  op
  let const.cms[index] = (v(outp) + v(outn))/2
  ac lin 1 1k 1k
  let const.gains[index] = db(abs(v(outp) - v(outn)))
  let const.index = index + 1
end

setplot const
print col levels gains cms > backend_ota_gain.txt
let g0 = gains[10]
let pair = vector(2)
let pair[0] = gains[3]
let pair[1] = gains[17]
let g175 = vecmin(pair)
let pair[0] = gains[0]
let pair[1] = gains[20]
let g250 = vecmin(pair)
let cmdev = 1000*vecmax(abs(cms - 0.6))
echo "a0_db = $&g0"
echo "a0_175_db = $&g175"
echo "a0_250_db = $&g250"
echo "out_cm_error_mv = $&cmdev"
.endc
.end
