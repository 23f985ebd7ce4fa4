* vgswitch charge injection onto a 150 fF hold capacitor, with and without dummies
.lib cornerMOSlv.lib mos_tt
.include ../cells/vgswitch.spice
.param vdd=1.2 vin=0.6 chold=150f edge=200p

Vdd vdd 0 {vdd}
Vck ck 0 pwl(0 {vdd} 5n {vdd} {5n+edge} 0)
Vckb ckb 0 pwl(0 0 5n 0 {5n+edge} {vdd})
Vin a 0 {vin}

* switch under test
Xdut a hold ck ckb 0 vgswitch
Chold hold 0 {chold}

* the same switch without its dummies
XMN a bare ck 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
Cbare bare 0 {chold}

.ic v(hold)={vin} v(bare)={vin}
.control
tran 5p 25n
let held = (v(hold) - v(a)) * 1000
let plain = (v(bare) - v(a)) * 1000
meas tran inject_mv find held at=25n
meas tran inject_nodummy_mv find plain at=25n
.endc
.end
