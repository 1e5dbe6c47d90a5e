cin_match: capacitance of each input pin to vssa at 1 MHz, with the other pin held
vinpp inpp 0 dc {vdd / 2} ac 1
vinnp innp 0 dc {vdd / 2}
xp 0 inpp innp iwf_cin
vinpn inpn 0 dc {vdd / 2}
vinnn innn 0 dc {vdd / 2} ac 1
xn 0 inpn innn iwf_cin

.control
set num_threads=1
ac lin 1 1meg 1meg
let cp = -imag(i(vinpp)) / (2 * pi * 1e6)
let cn = -imag(i(vinnn)) / (2 * pi * 1e6)
let cinp_pf = cp * 1e12
let cinn_pf = cn * 1e12
let pin_mismatch_pct = 100 * abs(cp - cn) / ((cp + cn) / 2)
echo "cinp_pf = $&cinp_pf"
echo "cinn_pf = $&cinn_pf"
echo "pin_mismatch_pct = $&pin_mismatch_pct"
.endc
.end
