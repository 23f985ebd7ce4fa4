* ota input offset in a unity-gain DC loop
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../cells/ota.spice
.param vdd=1.2 vcm=0.6 ibias=20n

Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Ven en 0 {vdd}
* The ideal 20 nA source measures the OTA's own offset at its design current; the bias cell's spread
* moves the pair's current, not its offset, and the _biased rows cover the rest.
Ibias vdd ibias {ibias}

* OUT drives INN, so OUT sits at VCM plus the input offset
Xdut vcm out out ibias vcm en vdd 0 ota
Cload out 0 1p

.control
op
let offset_mv = 1000 * (v(out) - v(vcm))
print offset_mv
.endc
.end
