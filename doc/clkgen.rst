Clock generator
===============

The ``clkgen`` cell makes the section's clock phases from CLK (4 kHz, 50 %) and EN. It gives phi1
and phi2 with at least 1 us between them, the early phases that open the top-plate switches first,
the complements that the transmission gates need, the gate lines of the vgswitches and their dummies
at the levels that the sleep study chose (``doc/sleep.rst``), and RUN, which switches both OTAs and
the bias. EN is synchronised to CLK, sleep is entered only after a complete phi2, and on wake the
first phase is phi1, given only once the bias's READY is high. Every device is an sg13_lv_nmos,
sg13_lv_pmos or cap_cmim PCell of the kit; every gate and flip-flop is drawn by quagen from the
schematic, none is copied from a kit cell, and every storage node is static. The schematic is
``cells/clkgen.spice`` and the layout generator ``layout/clkgen.py``, which draws rows of gates from
the schematic's own devices with ``quagen/primitives/logic.py``.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 14 37 37

   * - port
     - drives
     - running
     - asleep
   * - CLK, EN
     - inputs
     - CLK 4 kHz, 50 %; EN high
     - CLK keeps running; EN low
   * - READY
     - input
     - the bias's READY: high once its outputs have settled
     - low
   * - VCM, VDD, VSS
     - supplies
     -
     -
   * - P1, P1B
     - phase-1 tgates on bottom plates
     - phi1 and its complement
     - P1 low, P1B high
   * - P2S, P2SB
     - phase-2 tgates on bottom plates to VCM
     - phi2 and its complement
     - P2S high, P2SB low
   * - P2ES, P2ESB
     - phase-2 tgates on top plates to VCM
     - phi2e and its complement
     - high, low
   * - T1V, T1VB
     - tgate T1-VCM
     - phi1e and its complement
     - high, low
   * - G1E, G1EB
     - vgswitches TQ-X1, T2-X2, and their dummies
     - phi1e and its complement
     - G1E low, G1EB at VCM
   * - G2E, G2EB
     - vgswitch T1-X1 and its dummies
     - phi2e and its complement
     - G2E low, G2EB at VCM
   * - RUN
     - both OTAs' EN and the bias's RUN
     - high
     - low

Circuit
-------

CLK is buffered twice (CLKB, CLKP). A static master-slave flip-flop of two transmission gates and
two inverters samples D = EN and READY at each rising edge of CLK into Q; a cap_cmim of 11 um x
11 um on the master node keeps a short EN pulse that ends just before the edge from leaving the
master half-way. The gated clock CKG is CLK while Q is high and low otherwise.

The two phases come from a cross-coupled pair of delay lines. N1 = CKG and not P2L starts phi1's
line, and N2 = not CKG and not P1L starts phi2's; each phase waits for the other's line to have
fallen. A delay element pulls its node X low at once through an NMOS stack when its input rises, and
lets it rise through a PMOS of 0.15 um x 20 um into a cap_cmim when the input falls; the inverter
after X switches at about half of VDD, and a keeper PMOS then snaps X high. Each line has two
elements, so both of its edges are slow, and the gap between the phases is the sum of the slow edge
of one line and the fast edge of the other. The early phases phi1e and phi2e rise with their main
phase and fall with the line's input, N1 or N2, so they end a fall delay before the main phase does
(``lead_us``).

Sleep is a state latch SA and two delays behind it. SA is set at a rising edge of CLK that finds Q
low, that is after the last phi1 has been given and while phi2 is high, and cleared by phi1e on wake.
SB follows SA one delay element later on entry and at once on wake, and SC follows SB in the same way.
RUN is EN or Q or not SC, so it stays high through the rest of the last phi2 and two delays more
(``sleep_order_us``), and it rises as soon as EN does: the bias and OTAs start while every switch is
still in its sleep state. Asleep CKG is low, so N2 and phi2 stay high: sleep is an extended phi2,
and the step from sleep to the first phi1 has the ordinary gap. SB switches T1V to VDD and the two
dummy-gate lines G1EB and G2EB to VCM through transmission gates. The delay elements whose input is
low asleep have the gate of their long PMOS held at VDD while RUN is low, so that its channel is off
and draws no gate current, and a short PMOS holds X high instead.

Every inverter and delay element has its NMOS as a stack of two of the least size, and every PMOS of
the logic is 0.15 um x 1 um. The pass gates keep a single NMOS (see "Sleep supply").

Waveforms
---------

.. image:: clkgen_waves.png

The plot is made by ``python3 doc/plot_clkgen.py WAVES`` from the full run of the clocks bench at
tt on the extracted netlist (``benches/clocks.py``, the ``cycle`` folder of its run). The upper panel
is the whole run: EN rises 8 us after a CLK rising edge, RUN rises with it, READY's stand-in 62 us
later, three phi1 follow, EN falls in the third, and the cell sleeps for a CLK period with CLK
running. The lower panel is 12 us around the first fall of phi1.

Bench
-----

``benches/clocks.py`` runs the extracted cell alone, once for each corner, with 100 fF on every output
for the gates and wiring of the section's switches. The ``clocks`` bench makes one full run (wake,
three phi1, sleep, 1.3 ms). ``clocks_wake`` makes the same run and sweeps EN across one CLK period in
50 steps of 5 us; each sweep run stops as the first phase starts, and the rest of the first phi1 is
taken from the full run. It checks that the sweep's run at the full run's own EN phase gives the full
run's delay. The two are apart so that the fault runs of the rows nonoverlap and sleep_order, which
read the full run alone, need no sweep. ``clocks_pulse`` gives EN
pulses shorter than a CLK period: one of 40 us that no CLK edge samples, one of 100 us that one edge
samples, and, with EN high for good, low pulses of 50 us between edges and of 100 us over a rising
edge.

READY is a stand-in in this bench: a source of time alone that rises 62 us after each EN rise that
finds RUN low and falls when RUN does (``ready_falls``: with EN if no CLK edge has sampled EN and READY
since the wake, else 25 us after the CLK edge that ends the run, by when RUN has fallen). The bench
checks RUN against it at every EN rise and every fall of READY. 62 us is the bias cell's longest READY
delay, 59.9 us after a sleep and 61.6 us after the power-up ramp, both at ss, -20 C, 1.08 V
(``doc/bias.rst``). READY must not fall before RUN: while EN and READY are both low the sleep latch is
held set, and a stand-in that fell with EN at the end of a run made phi2 and T1V overlap by 0.74 us.

The bias cell and two OTAs were run beside the clock generator in this bench, from their schematics
since a command bench gets only its own cell's extracted netlist, and with the clock generator's
schematic while the cause was sought. ngspice then ended every full run in "Timestep too small", near
the bias's RUN inverter, RUN or an OTA's IBIAS node, at the first CLK edges or as READY rose. It did so
with gear and trap, with KLU, with a maximum step down to 20 ns, with looser and tighter tolerances
(reltol 1e-3, abstol 1e-10, vntol 1e-4, chgtol 1e-12 to 1e-18, trtol 1 and 20), with pivtol and
pivrel, and with 1 Tohm from every node to ground; 10 fF from every node to ground carried one run at
tt to 300 us and failed the next at 502 us. The clock generator alone runs. The section's own benches
will hold all of them on extracted netlists; until then the clock generator has not been run with the
real READY, and that is a weakness of this bench.

The clock generator alone, at the kit's reltol of 1e-4, still ended runs in "Timestep too small" a
few microseconds after a CLK edge: 2 of 8 full runs with READY taken from RUN through a behavioural
source, and in ``signoff run`` 2 of 5 full runs and 4 of 5 pulse runs, which signoff voids even when a
second method then runs. Of three failing decks, reltol 1e-5 ran two and not the third, which ran
with reltol 1e-6 and with reltol 1e-5 and READY as a source of time alone; 1 Tohm to ground, trap, a
0.2 us maximum step and 1 pF on RUN ran some and not others; newtrunc, itl4 100 and gmin 1e-15 ran
none. The bench now
uses gear with reltol 1e-5 and READY as a source of time alone; with them all 8 full runs, all 400
sweep runs and all 8 pulse runs of the figures below ran at the first try. A run that fails fails the
bench.

Figures
-------

From ``benches/clocks.py`` (benches ``clocks`` and ``pulse``) of the commit ``Run the clock
generator's benches at reltol 1e-5 with READY as a source of time alone``, on the extracted netlist of
the layout of ``Add the clock generator with its benches, faults and docs``, run outside signoff at
each corner with ``local_corner`` and the netlist of ``signoff run signoff/sc_biquad.toml --only
lvs,pex``. The last
three columns are the crossings; signoff runs the same benches at the corners and crossings that the
rows name. The EN sweep (``clocks_wake``) runs in signoff at the locked corners only: at the three
crossings it would add about 10 minutes on two cores to CI, which then took more than its 60, so its
crossing figures here are from these runs alone (listed in ``signoff/pending`` as
``crossings:clkgen_wake_delay``).

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - figure
     - limit
     - tt
     - ss_hot
     - ff_cold
     - sf
     - fs
     - ff 85 C 1.08 V
     - ff 85 C 1.32 V
     - ss -20 C 1.08 V
   * - gap between the phases, least (us)
     - ≥ 1
     - 3.98
     - 7.42
     - 2.38
     - 3.96
     - 4.02
     - 4.14
     - 2.94
     - 5.89
   * - last phase's fall to RUN falling (us)
     - ≥ 1
     - 4.60
     - 8.61
     - 2.75
     - 4.58
     - 4.64
     - 4.77
     - 3.38
     - 6.87
   * - shortest phase against nominal (us)
     - ≥ -0.1
     - -0.010
     - -0.005
     - -0.006
     - -0.007
     - -0.011
     - -0.014
     - -0.009
     - -0.004
   * - early phase's end before its main phase, least (us)
     - ≥ 0.1
     - 0.75
     - 1.39
     - 0.46
     - 0.75
     - 0.76
     - 0.78
     - 0.56
     - 1.13
   * - main phase's rise to its early phase's rise, least (us)
     - ≥ 0
     - 0.024
     - 0.052
     - 0.012
     - 0.026
     - 0.022
     - 0.021
     - 0.012
     - 0.051
   * - READY to the first phi1 (us)
     - ≥ 0
     - 186.0
     - 191.4
     - 183.5
     - 186.0
     - 186.1
     - 186.2
     - 184.3
     - 189.2
   * - EN to the end of the first phi1, worst of 50 EN phases (us)
     - ≤ 450
     - 435.3
     - 438.0
     - 434.0
     - 435.3
     - 435.3
     - 435.4
     - 434.4
     - 436.8
   * - EN phase after a CLK rising edge that gave it (us)
     - 
     - 193
     - 193
     - 193
     - 193
     - 193
     - 193
     - 193
     - 193
   * - EN falling to RUN falling (CLK periods)
     - ≤ 2
     - 0.75
     - 0.76
     - 0.74
     - 0.75
     - 0.75
     - 0.75
     - 0.74
     - 0.76
   * - outputs against their sleep levels, worst (mV)
     - ≤ 10
     - 1.83
     - 1.64
     - 1.68
     - 1.74
     - 1.91
     - 1.89
     - 1.90
     - 1.45
   * - supply running (uA)
     - ≤ 1
     - 0.137
     - 0.120
     - 0.155
     - 0.139
     - 0.134
     - 0.140
     - 0.171
     - 0.118
   * - supply asleep, CLK running (nA)
     - ≤ 6
     - 3.3
     - 2.9
     - 4.2
     - 3.4
     - 3.4
     - 11.8
     - 14.1
     - 2.8
   * - short EN pulses: shortest phase against nominal (us)
     - ≥ -0.1
     - -0.002
     - -0.005
     - -0.001
     - -0.002
     - -0.001
     - -0.001
     - -0.001
     - -0.002
   * - short EN pulses: least gap (us)
     - ≥ 1
     - 3.98
     - 7.42
     - 2.38
     - 3.96
     - 4.02
     - 4.14
     - 2.94
     - 5.89
   * - short EN pulses: phi1 started by a pulse READY never follows
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0

Sleep supply
------------

Asleep, CLK keeps running, so the input buffers, the flip-flop's clock and the sleep latch's set
path switch at 4 kHz; the rest is leakage. At tt the cell draws 3.3 nA asleep and at ff, -20 C,
1.32 V 4.2 nA, against 14.1 nA at ff, 85 C, 1.32 V. A schematic run at ff, 85 C, 1.32 V, with a 0 V
source in the supply of every instance of the cell, showed where the current goes: an inverter whose
output is high draws 0.57 nA, all of it through its off NMOS, and a delay element 1.2 nA. Single
devices at that corner (VDD across, gate at the source):

.. list-table::
   :header-rows: 1

   * - device, off with VDD across
     - current (nA)
   * - NMOS 0.15 um x 0.13 um
     - 0.53
   * - two such NMOS in series
     - 0.16
   * - NMOS 0.15 um x 0.2 um
     - 1.6
   * - NMOS 0.15 um x 0.5 um
     - 5.5
   * - NMOS 0.15 um x 1 um
     - 6.0
   * - PMOS 0.15 um x 1 um
     - 0.056
   * - PMOS 0.15 um x 0.13 um
     - 0.71

A longer NMOS leaks more in the kit's models, not less, so the NMOS of every inverter and delay
element became a stack of two of the least size. On the schematic this took the cell from 20.0 nA to
12.5 nA (inverters only) and 9.0 nA (every NMOS, pass gates included). The stacks in the pass gates
leave a node between two off devices that only leakage holds; with them the first method failed the
full run on the extracted netlist at 6 of the 7 corners that reached it, against 2 of 8 without them
(both at the kit's reltol of 1e-4, with READY taken from RUN), so the pass gates keep a single NMOS.
Running, the cell draws 0.12 to 0.17 uA.

Power
-----

The section allows 3 uA running (aim 1 uA) and 20 nA asleep with CLK running. The table adds the clock
generator (the runs of the figures above), the bias with both outputs into the OTAs (the ``bias``
bench, ``doc/bias.rst``) and two OTAs (``ota_supply_biased`` at the locked corners and, asleep at the
crossings, ``ota_supply`` with the ideal 20 nA source; ``doc/bias.rst`` and ``doc/ota.rst``). Each
figure is from the extracted netlist. The OTA's running figure holds its IB1, which the bias's also
counts, so IB1 is taken out of each OTA's (25.2 to 26.5 nA). Asleep, the bias's figure and the OTAs'
both count the bias outputs' leakage into the OTAs' IBIAS pins, so the sum is a little high. The
OTAs from the bias have not been run at the crossings, so the running sum is left out there. The
sum is of separate benches, not of one run, and the switches' gates, which the clock generator
drives in the section, are 100 fF capacitors in its bench: their gate leakage is not in it.

.. list-table::
   :header-rows: 1

   * - supply
     - limit
     - tt
     - ss_hot
     - ff_cold
     - sf
     - fs
     - ff, 85 C, 1.08 V
     - ff, 85 C, 1.32 V
     - ss, −20 C, 1.08 V
   * - clock generator, running (uA)
     -
     - 0.137
     - 0.120
     - 0.155
     - 0.139
     - 0.135
     - 0.140
     - 0.171
     - 0.118
   * - bias, both outputs included, running (uA)
     -
     - 0.177
     - 0.169
     - 0.201
     - 0.174
     - 0.181
     - 0.206
     - 0.234
     - 0.146
   * - two OTAs, their IB1 taken out, running (uA)
     -
     - 0.436
     - 0.434
     - 0.422
     - 0.425
     - 0.445
     - not run
     - not run
     - not run
   * - together, running (uA)
     - ≤ 3 (aim 1)
     - 0.75
     - 0.72
     - 0.78
     - 0.74
     - 0.76
     - not run
     - not run
     - not run
   * - clock generator, asleep (nA)
     -
     - 3.32
     - 2.92
     - 4.25
     - 3.45
     - 3.39
     - 11.81
     - 14.07
     - 2.78
   * - bias, asleep (nA)
     -
     - 0.17
     - 0.17
     - 0.48
     - 0.23
     - 0.17
     - 1.77
     - 2.36
     - 0.04
   * - two OTAs, asleep (nA)
     -
     - 0.05
     - 0.29
     - 0.15
     - 0.05
     - 0.06
     - 0.95
     - 1.27
     - 0.00
   * - together, asleep (nA)
     - ≤ 20
     - 3.5
     - 3.4
     - 4.9
     - 3.7
     - 3.6
     - 14.5
     - 17.7
     - 2.8

Faults
------

``tests/faults/clock_overlap.patch`` takes the input of phi2's line from N1, the input of phi1's
line, instead of P1L, so phi2 starts as soon as phi1's line starts to fall; the nonoverlap row must
fail. ``tests/faults/run_before_gating.patch`` takes RUN from Q alone, so RUN falls at the CLK edge
that stops the phases; the sleep_order row must fail. Both change only the schematic, from which the
layout is drawn, so LVS stays clean on the faulty copy. In ``signoff run signoff/sc_biquad.toml`` at
the commit ``Run the clock generator's EN sweep in a bench of its own, so that the fault runs need
none`` both were caught: run_before_gating gave sleep_order of −0.05 to −0.16 us at every locked
corner, and clock_overlap shrinks the gap to about half, 0.95 us at ff_cold, where the row fails, and
1.9 to 4.2 us at the other corners. It is a weak fault: a design with a little more gap would hide it.

Hand check
----------

``tests/test_clkgen.py::test_delay_element_matches_c_v_over_i`` takes the slow edge of the 35 um
element at tt: the MIM's capacitance from the kit's area and edge figures, charged from 0 to the
next inverter's switching level V by the long PMOS's own current read at 0, V/2 and V (C times the
integral of dV / I by Simpson's rule), against the simulated delay from the element's input to the
next inverter's output, within 20 %; the fast edge must be at least 50 times shorter.
