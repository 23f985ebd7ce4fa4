* bias start-up, sleep and wake, each output into an OTA's IBIAS pin
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../cells/bias.spice
.include ../cells/ota.spice
.param vdd=1.2 vcm=0.6

* The outputs are read through 0 V sources. The trapezoidal rule left these branch currents
* several nA off after the start from 0 V while every node voltage agreed, so the deck uses gear.
.option method=gear

Vcm vcm 0 {vcm}

* Copy a: every node at 0 V, VDD ramps up in 10 us with RUN tied to it; RUN falls at 300 us and
* rises again at 700 us. The times are those of benches/bias.py.
Vdda vdda 0 pwl(0 0 10u {vdd})
Vruna runa 0 pwl(0 0 10u {vdd} 300u {vdd} 300.1u 0 700u 0 700.1u {vdd})
Xbiasa vdda 0 runa ib1a ib2a readya bias
Vib1a ib1a pin1a 0
Vib2a ib2a pin2a 0
Vota1a vdda vdd1a 0
Vota2a vdda vdd2a 0
Xota1a vcm out1a out1a pin1a vcm runa vdd1a 0 ota
Xota2a vcm out2a out2a pin2a vcm runa vdd2a 0 ota

* Copy b: every node at 0 V, VDD ramps up in 10 us with RUN low; RUN rises at 20 us.
Vddb vddb 0 pwl(0 0 10u {vdd})
Vrunb runb 0 pwl(0 0 20u 0 20.1u {vdd})
Xbiasb vddb 0 runb ib1b ib2b readyb bias
Vib1b ib1b pin1b 0
Vib2b ib2b pin2b 0
Vota1b vddb vdd1b 0
Vota2b vddb vdd2b 0
Xota1b vcm out1b out1b pin1b vcm runb vdd1b 0 ota
Xota2b vcm out2b out2b pin2b vcm runb vdd2b 0 ota

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 0.2u 1000u uic
let ib1a = i(Vib1a)
let ib2a = i(Vib2a)
let ota1a = i(Vota1a)
let ota2a = i(Vota2a)
let idda = -i(Vdda) - ota1a - ota2a
let ib1b = i(Vib1b)
let ib2b = i(Vib2b)
let ota1b = i(Vota1b)
let ota2b = i(Vota2b)
let vdd = v(vdda)
let runa = v(runa)
let readya = v(readya)
let runb = v(runb)
let readyb = v(readyb)
wrdata bias.txt vdd runa readya ib1a ib2a ota1a ota2a idda runb readyb ib1b ib2b ota1b ota2b
.endc
.end
