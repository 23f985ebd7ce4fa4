* bias output currents into two OTAs, settled after a power-up with RUN high
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../cells/bias.spice
.include ../cells/ota.spice
.param vdd=1.2 vcm=0.6

* A short start of copy a of benches/bias.sp, for the mismatch samples. The outputs are read
* through 0 V sources with gear, as there.
.option method=gear

Vcm vcm 0 {vcm}
Vdd vdd 0 pwl(0 0 10u {vdd})
Xbias vdd 0 vdd ib1 ib2 ready bias
Vib1 ib1 pin1 0
Vib2 ib2 pin2 0
Xota1 vcm out1 out1 pin1 vcm vdd vdd 0 ota
Xota2 vcm out2 out2 pin2 vcm vdd vdd 0 ota

.control
set num_threads=1
tran 0.2u 200u uic
meas tran ib1 avg i(Vib1) from=180u to=200u
meas tran ib2 avg i(Vib2) from=180u to=200u
let ib_na = ib1 * 1e9
print ib_na
let ib_na = ib2 * 1e9
print ib_na
.endc
.end
