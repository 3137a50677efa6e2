stage-1 trim array, charge per code into a held summing node against four cf units
xcode0 xp0 xn0 vrefp vrefn vcm vcmi vdd 0 0 vdd 0 vdd 0 vdd 0 0 0 0 0 vdd 0 stage1_trim
xcode2 xp2 xn2 vrefp vrefn vcm vcmi vdd 0 0 vdd 0 vdd 0 vdd 0 0 vdd 0 0 vdd 0 stage1_trim
xcode15 xp15 xn15 vrefp vrefn vcm vcmi vdd 0 0 vdd 0 vdd 0 vdd 0 vdd vdd vdd vdd vdd 0 stage1_trim
xcf1 xpf vrefp cap_cmim w=5.75u l=5.75u
xcf2 xpf vrefp cap_cmim w=5.75u l=5.75u
xcf3 xpf vrefp cap_cmim w=5.75u l=5.75u
xcf4 xpf vrefp cap_cmim w=5.75u l=5.75u

vdd vdd 0 {vdd}
vcm vcm 0 0.6
vcmi vcmi 0 0.35

* up reference on both buses, driven in opposite phase
vrefp vrefp 0 dc 0.85 ac 1
vrefn vrefn 0 dc 0.35 ac 1 180

* summing nodes held where the amplifier holds them
vxp0 xp0 0 0.35
vxn0 xn0 0 0.35
vxp2 xp2 0 0.35
vxn2 xn2 0 0.35
vxp15 xp15 0 0.35
vxn15 xn15 0 0.35
vxpf xpf 0 0.35

* a code is set 4.5 % above 0.25 % of cf here, which the trim bench on the extracted stage 1 reads as 0.25 %,
* because the wiring of cs and the amplifier's compression at the larger residues take the difference
.control
ac lin 1 1meg 1meg
let target = 0.0025 * 1.045
let scale = 1 / (2 * pi * 1e6)
let cf = abs(imag(i(vxpf))) * scale
let unit_p = abs(imag(i(vxp15)) - imag(i(vxp0))) * scale / 15
let unit_n = abs(imag(i(vxn15)) - imag(i(vxn0))) * scale / 15
let error_p = abs(unit_p / cf / target - 1) * 100
let error_n = abs(unit_n / cf / target - 1) * 100
let error = max(error_p, error_n)
let offset = max(abs(imag(i(vxp2))), abs(imag(i(vxn2)))) * scale / cf * 100
let unit_ff = unit_p * 1e15
echo "unit_error_pct = $&error"
echo "unit_error_p_pct = $&error_p"
echo "unit_error_n_pct = $&error_n"
echo "unit_ff = $&unit_ff"
echo "code2_offset_pct = $&offset"
let code0_p = imag(i(vxp0)) * scale / cf * 100
let code15_p = imag(i(vxp15)) * scale / cf * 100
let code0_n = imag(i(vxn0)) * scale / cf * 100
let code15_n = imag(i(vxn15)) * scale / cf * 100
echo "code0_p_pct = $&code0_p"
echo "code15_p_pct = $&code15_p"
echo "code0_n_pct = $&code0_n"
echo "code15_n_pct = $&code15_n"
.endc
.end
