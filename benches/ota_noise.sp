* ota input-referred noise from 0.5 to 100 Hz in a unity-gain follower
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../cells/ota.spice
.param vdd=1.2 vcm=0.6 ibias=20n

Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Ven en 0 {vdd}
* The ideal 20 nA source is noiseless, so the figure is the OTA's own input-referred noise; the bias
* cell's noise reaches OUT through the tail as a common-mode current and is not measured here.
Ibias vdd ibias {ibias}
Vin in 0 dc {vcm} ac 1

Xdut in out out ibias vcm en vdd 0 ota
Cload out 0 1p

.control
noise v(out) Vin dec 50 0.5 100
* 50 points a decade from 0.5 Hz put point 50 at 5 Hz
setplot noise1
let density_5hz_nv = inoise_spectrum[50] * 1e9
print density_5hz_nv
setplot noise2
let noise_uvrms = inoise_total * 1e6
print noise_uvrms
.endc
.end
