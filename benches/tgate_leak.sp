* tgate leakage from a held node in sleep, CK low and CKB high
.lib cornerMOSlv.lib mos_tt
.include ../cells/tgate.spice
.param vdd=1.2 vcm=0.6 vnode=0.6
.option gmin=1e-18

* supplies and gate levels; the cell's dummies follow its main gates
Vdd vdd 0 {vdd}
Vck ck 0 0
Vckb ckb 0 {vdd}
Vcm cm 0 {vcm}

* one terminal on the held node, the far one on VCM
Vone one 0 {vnode}
Xone one cm ck ckb vdd 0 tgate

* both terminals on the held node
Vboth both 0 {vnode}
Xboth both both ck ckb vdd 0 tgate

* print the current drawn out of each held node in pA
.control
op
let one = -i(Vone) * 1e12
let both = -i(Vboth) * 1e12
echo "one_pa = $&one"
echo "both_pa = $&both"
.endc
.end
