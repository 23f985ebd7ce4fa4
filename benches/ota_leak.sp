* ota current into a held INN asleep, INN at VCM - 0.25 V and at VCM + 0.25 V
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../cells/ota.spice
.param vdd=1.2 vcm=0.6 held=0.25
* The sleeping cell's floating inner nodes keep the operating point from converging at reltol
* 1e-4 at ss -20 C; the held node's current comes from node voltages that reltol 1e-3 settles.
.option gmin=1e-18 reltol=1e-3

Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Ven en 0 0

* Asleep, the held virtual ground sits at VCM minus the held output step, so both levels are
* sources here; the bias current stops with EN.
Vlow inn_low 0 {vcm-held}
Vhigh inn_high 0 {vcm+held}
Xlow vcm inn_low out_low ibias_low vcm en vdd 0 ota
Xhigh vcm inn_high out_high ibias_high vcm en vdd 0 ota
Rbias_low ibias_low 0 1e12
Rbias_high ibias_high 0 1e12

.control
op
* current drawn out of each held node, in pA
let leak_low_pa = -i(Vlow) * 1e12
let leak_high_pa = -i(Vhigh) * 1e12
print leak_low_pa leak_high_pa
.endc
.end
