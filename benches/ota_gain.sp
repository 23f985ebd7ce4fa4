* ota open-loop gain and unity-gain frequency in a closed DC loop
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../cells/ota.spice
.param vdd=1.2 vcm=0.6 ibias=20n vt=0.6 cload=1p

Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Ven en 0 {vdd}
* The ideal 20 nA source measures the OTA alone at its design current; ota_gain_biased.sp runs the
* same deck from the bias cell.
Ibias vdd ibias {ibias}
Vt vt 0 {vt}

* The loop sets OUT to vt, less the input offset, at DC through the choke. At AC the choke is open
* and INN follows the AC source, so v(out)/v(inn) is the open-loop gain. A 1 F coupling capacitor
* left the extracted netlist's AC solution too ill-conditioned above 10 kHz, hence 100 uF.
Efb fb 0 vol = 'v(vcm) + v(out) - v(vt)'
Lfb fb inn 1e12
Cac inn ac 100u
Vac ac 0 dc 0 ac 1
Cload out 0 {cload}
Xdut vcm inn out ibias vcm en vdd 0 ota

.control
ac dec 20 0.01 10meg
let gain = db(v(out)/v(inn))
let phase = 180/pi*cph(v(out)/v(inn))
meas ac gain_db find gain at=0.01
meas ac ugf_hz when gain=0
meas ac phase_dc find phase at=0.01
meas ac phase_ugf find phase when gain=0
let phase_margin_deg = 180 - (phase_dc - phase_ugf)
print phase_margin_deg
op
let out_mid_v = v(out)
print out_mid_v

alterparam vt={vcm-0.3}
reset
ac dec 20 0.01 10
let gain = db(v(out)/v(inn))
meas ac gain_low_db find gain at=0.01
op
let out_low_v = v(out)
print out_low_v

alterparam vt={vcm+0.3}
reset
ac dec 20 0.01 10
let gain = db(v(out)/v(inn))
meas ac gain_high_db find gain at=0.01
op
let out_high_v = v(out)
print out_high_v
.endc
.end
