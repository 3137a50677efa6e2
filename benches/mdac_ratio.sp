stage-1 mdac sampling to feedback capacitance ratio, amplify phase with the up reference
xdut vinp vinn xp xn outp outn vrefp vrefn vcm vcmi ps psb pse pa pab up upb mid midb dn dnb vdd 0 stage1_mdac

vdd vdd 0 {vdd}
vinp vinp 0 0.6
vinn vinn 0 0.6
vcm vcm 0 0.6
vcmi vcmi 0 0.35

* amplify phase, sampling and top-plate gates off, reference at up
vps ps 0 0
vpsb psb 0 {vdd}
vpse pse 0 0
vpa pa 0 {vdd}
vpab pab 0 0
vup up 0 {vdd}
vupb upb 0 0
vmid mid 0 0
vmidb midb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}

* one drive at a time, each reaching its side's sampling or feedback plates
vrefp vrefp 0 dc 0.85 ac 1
vrefn vrefn 0 dc 0.35 ac 0
voutp outp 0 dc 0.6 ac 0
voutn outn 0 dc 0.6 ac 0

.control
* each analysis opens a new plot, so every figure is carried in a variable
ac lin 1 1meg 1meg
let drive = mag(v(xp))
set sampling_p = $&drive
alter vrefp ac = 0
alter vrefn ac = 1
ac lin 1 1meg 1meg
let drive = mag(v(xn))
set sampling_n = $&drive
alter vrefn ac = 0
alter voutp ac = 1
ac lin 1 1meg 1meg
let drive = mag(v(xp))
set feedback_p = $&drive
alter voutp ac = 0
alter voutn ac = 1
ac lin 1 1meg 1meg
let drive = mag(v(xn))
set feedback_n = $&drive
let error_p = abs($sampling_p / $feedback_p - 1) * 100
let error_n = abs($sampling_n / $feedback_n - 1) * 100
let ratio_error = max(error_p, error_n)
echo "ratio_error_pct = $&ratio_error"
echo "ratio_error_p_pct = $&error_p"
echo "ratio_error_n_pct = $&error_n"
.endc
.end
