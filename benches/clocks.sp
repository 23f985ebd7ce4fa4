* clock generator: one run of EN against CLK, the run's times in params.spice
.include HEADER
.include NETLIST
.include params.spice
.param vcm={vdd/2}

Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Vclk clk 0 pulse(0 {vdd} {tclk} 10n 10n 124.99u 250u)
Ven en 0 pwl(EN_POINTS)

* READY stands in for the bias cell: a pwl of time alone that rises 62 us after each EN rise that
* wakes the cell (RUN low before it) and falls when RUN does (ready_falls in benches/clocks.py). The
* bench checks that RUN was low at each waking EN rise and high at the others, and low at each of
* READY's falls. READY once followed RUN through a behavioural source, and ngspice ended some runs
* in "Timestep too small" at RUN; with the bias cell itself beside the clock generator it ended
* every run so (doc/clkgen.rst, "Bench").
Vready ready 0 pwl(READY_POINTS)

Xdut clk en ready vcm p1 p1b p2s p2sb p2es p2esb t1v t1vb g1e g1eb g2e g2eb run vdd 0 clkgen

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
option METHOD
STOP_WHEN
tran 1u {tstop} 0 20u
wrdata waves.txt v(clk) v(en) v(ready) v(run) v(p1) v(p1b) v(p2s) v(p2sb) v(p2es) v(p2esb) v(t1v) v(t1vb) v(g1e) v(g1eb) v(g2e) v(g2eb) i(Vdd) v(vcm)
.endc
.end
