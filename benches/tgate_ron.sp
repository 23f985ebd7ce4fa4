* tgate on-resistance over 0.1 to 1.1 V
.lib cornerMOSlv.lib mos_tt
.include ../cells/tgate.spice
.param vdd=1.2

Vdd vdd 0 {vdd}
Vck ck 0 {vdd}
Vckb ckb 0 0
Vin a 0 0.6
Vsense b bsense 0
Bdrop bsense 0 v = v(a) - 0.01
Xdut a b ck ckb vdd 0 tgate

.control
dc Vin 0.1 1.1 0.01
let ron = 0.01 / abs(i(Vsense))
let worst = vecmax(ron)
let best = vecmin(ron)
echo "ron_ohm = $&worst"
echo "ron_min_ohm = $&best"
.endc
.end
