* vgswitch leakage from a held node in sleep, main gate low, three dummy gate levels
.lib cornerMOSlv.lib mos_tt
.include ../cells/vgswitch.spice
.param vdd=1.2 vcm=0.6 vnode=0.6
.option gmin=1e-18

* gate levels
Vck ck 0 0
Vlow low 0 0
Vhigh high 0 {vdd}
Vcm cm 0 {vcm}

* one terminal on the held node, the far one on VCM
Vone_low one_low 0 {vnode}
Xone_low one_low cm ck low 0 vgswitch
Vone_high one_high 0 {vnode}
Xone_high one_high cm ck high 0 vgswitch
Vone_vcm one_vcm 0 {vnode}
Xone_vcm one_vcm cm ck cm 0 vgswitch

* both terminals on the held node
Vboth_low both_low 0 {vnode}
Xboth_low both_low both_low ck low 0 vgswitch
Vboth_high both_high 0 {vnode}
Xboth_high both_high both_high ck high 0 vgswitch
Vboth_vcm both_vcm 0 {vnode}
Xboth_vcm both_vcm both_vcm ck cm 0 vgswitch

* print the current drawn out of each held node in pA
.control
op
let one_low = -i(Vone_low) * 1e12
let one_high = -i(Vone_high) * 1e12
let one_vcm = -i(Vone_vcm) * 1e12
let both_low = -i(Vboth_low) * 1e12
let both_high = -i(Vboth_high) * 1e12
let both_vcm = -i(Vboth_vcm) * 1e12
echo "one_low_pa = $&one_low"
echo "one_high_pa = $&one_high"
echo "one_vcm_pa = $&one_vcm"
echo "both_low_pa = $&both_low"
echo "both_high_pa = $&both_high"
echo "both_vcm_pa = $&both_vcm"
.endc
.end
