* clock generator: one run of EN against CLK, the run's times in params.spice
.include HEADER
.include NETLIST
BIAS_CELLS
.include params.spice
.param vcm={vdd/2}

Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}

* CLK has 20 ns edges, as in the section's decks, and a breakpoint each microsecond for 12 us after
* every edge, where the ramp's thresholds are crossed: at the trapezoidal rule and reltol 1e-4 the
* solver otherwise steps over the phases' edges and misplaces them by up to 0.2 us
Vclk clk 0 pwl(CLK_POINTS)
Ven en 0 pwl(EN_POINTS)

READY_SOURCE

Xdut clk en ready vcm p1 p1b p2s p2sb p2es p2esb t1v t1vb g1e g1eb g2e g2eb run vdd 0 clkgen

* the run starts asleep: Q low, the sleep flag set
.ic v(xdut.q)=0 v(xdut.qb)={vdd} v(xdut.sf)={vdd} v(xdut.s)=0

* each output drives the gates and wiring of the section's switches, taken as 100 fF
Cp1 p1 0 100f
Cp1b p1b 0 100f
Cp2s p2s 0 100f
Cp2sb p2sb 0 100f
Cp2es p2es 0 100f
Cp2esb p2esb 0 100f
Ct1v t1v 0 100f
Ct1vb t1vb 0 100f
Cg1e g1e 0 100f
Cg1eb g1eb 0 100f
Cg2e g2e 0 100f
Cg2eb g2eb 0 100f
Crun run 0 100f

.control
set num_threads=1
option method=trap chgtol=1e-15 trtol=1
STOP_WHEN
tran 0.1u {tstop} 0 TMAX
wrdata waves.txt v(clk) v(en) v(ready) v(run) v(p1) v(p1b) v(p2s) v(p2sb) v(p2es) v(p2esb) v(t1v) v(t1vb) v(g1e) v(g1eb) v(g2e) v(g2eb) i(Vdd) v(vcm)
.endc
.end
