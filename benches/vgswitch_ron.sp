* vgswitch on-resistance at VCM
.lib cornerMOSlv.lib mos_tt
.include ../cells/vgswitch.spice
.param vdd=1.2 vcm=0.6

Vdd vdd 0 {vdd}
Vck ck 0 {vdd}
Vckb ckb 0 0
Vin a 0 {vcm}
Vsense b bsense 0
Bdrop bsense 0 v = v(a) - 0.01
Xdut a b ck ckb 0 vgswitch

.control
op
let ron = 0.01 / abs(i(Vsense))
echo "ron_ohm = $&ron"
.endc
.end
