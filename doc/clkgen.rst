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

CLK is buffered in three inverter pairs (CKB1 and CK1, CKB2 and CK2, CKB3 and CK3). A master latch L
takes D = EN and READY while CLK is low, and a slave latch Q takes L while it is high, so Q is what D
was at the last rising edge of CLK. The slave closes on the first pair and the master opens on the
third, so that a new D can never run through both at the falling edge. The gated clock CKI is CK1 and
L. L only changes while CLK is low, so CKI starts and ends with CLK and never cuts a phase short.

The gap between the phases comes from one ramp node S, the one slow node of the cell. While CKI is
high a PMOS of 0.15 um x 28 um charges S and the 30 um x 30 um MIM on it; while CKI is low an NMOS of
0.15 um x 100 um, switched by a short NMOS, discharges it. Two inverters read S: one with a weak PMOS
switches near the NMOS threshold (the low level), and one with a weak NMOS switches near VDD less the
PMOS threshold (the high level). Phase 1 (P1) is S above the high level and phase 2 (P2S) is S below
the low one, so the two can never be high together, whatever the corner: the gap is the time that S
takes to cross from one level to the other, in either direction. There is no loop in this path and
no node is snapped by positive feedback.

The early phases end with CKI and rise after the complement of their main phase has switched: G1E is
CKI and P1, P2ES is not CKI and P2S, and G2E is CLK low and P2S and Q. They end as S starts to move,
the ramp's time to the first level (``lead_us``) before their main phase.

Sleep is a latch SF that takes not Q at each falling edge of CLK, and SL = SF and not Q. SL rises at the
falling edge after the rising edge that found D low, so the last phase 2 has run for a whole half
period, G2E has fallen at that rising edge, and the OTAs and bias stop half a period after it
(``sleep_order_us``). SL falls at the rising edge that finds D high again, and the first phase after it
is phi1 with the ordinary gap. RUN is EN or not SL, so it rises as soon as EN does and the bias and
OTAs start while every switch is still in its sleep state. Asleep, CKI is low, so S is held low by a
short NMOS and P2S and P2ES stay high; T1V is forced high, G1EB and G2EB are switched to VCM by
transmission gates, and the long NMOS has its gate low so that it draws no gate current. The three
inverter pairs stop with CLK low while RUN is low, so that their wiring (about 0.3 pF each) is not
charged at 4 kHz.

Every gate is an inverter, a transmission gate or a pass-gate AND or OR with a pull to one rail, so
every node of the logic is driven. The earlier cell had stacked NMOS in its gates against leakage at
ff, 85 C; the node between two off devices is held only by leakage, and ngspice failed on such nodes at
the trapezoidal rule, so this cell has none (see "Sleep supply"). The cell has 123 transistors and one
MIM capacitor, and its layout is 17,563 um2, drawn by ``quagen/primitives/logic.py`` from the
schematic. Both miss the aims of 100 devices and 8,000 um2: the 100 um NMOS sets the width of its row
stack, and the gate rows leave long tracks to the channel.

Waveforms
---------

.. image:: clkgen_waves.png

The plot is made by ``python3 doc/plot_clkgen.py WAVES`` from the full run of the clocks bench at
tt on the extracted netlist (``benches/clocks.py``, the ``cycle`` folder of its run). The upper panel
is the whole run: EN rises 8 us after a CLK rising edge, RUN rises with it, the bias cell's READY
about 20 us later, three phi1 follow, EN falls in the third, the next rising edge stops the phases
and the falling edge after it sets the sleep flag, and the cell sleeps for more than a CLK period
with CLK running. The lower panel is 12 us around the first fall of phi1: the early phases fall with
CLK, P1 about 3 us later as S falls through the high level, and P2S, P2ES and G2E rise as S passes
the low one.

Bench
-----

``benches/clocks.py`` runs the extracted cell with 100 fF on every output for the gates and wiring of
the section's switches, once for each corner. The ``clocks`` bench makes one full run (wake, three
phi1, sleep, 1.45 ms) with the bias cell and two OTAs beside the cell, from their schematics (a
command bench gets only its own cell's extracted netlist): READY is the bias's own, both OTAs start and
stop on RUN as followers of VCM, and they have a supply of their own, so the supply figures are the
clock generator's. ``clocks_wake`` makes the same run and sweeps EN across one CLK period in 50 steps
of 5 us; each sweep run stops as the first phase starts, and the rest of the first phi1 is taken from
the full run. The sweep runs have READY's stand-in, a source of time alone that rises 62 us after each
EN rise that finds RUN low, the bias cell's longest READY delay (``doc/bias.rst``), and falls 150 us
after the CLK rising edge that ends a run, by when RUN has fallen. ``clocks_pulse`` gives EN pulses
shorter than a CLK period: one of 40 us that no CLK edge samples, one of 100 us that one edge samples,
and, with EN high for good, low pulses of 50 us between edges and of 100 us over a rising edge, then
three more running periods, so that the nominal width (the median of the complete phases) is a
running phase's and not a first phase after a wake, which is up to 0.25 us longer (next section).

Every run is at the trapezoidal rule and the header's reltol of 1e-4, with ``chgtol=1e-15`` and
``trtol=1``, a step of at most 1 us, CLK edges of 20 ns as in the section's decks, and a breakpoint
each microsecond for 12 us after every CLK edge, where S crosses its two levels. Each of these was
needed, and none loosens a tolerance:

- At the default step control ngspice steps over the phase edges, which fall between breakpoints,
  and placed them up to 0.2 us away from where a gear run at reltol 1e-6 put them, so that the
  shortest-phase figures failed with a correct circuit. The breakpoints after each CLK edge keep the
  steps short where the edges fall.
- With steps of several microseconds the trapezoidal rule flipped a latch that nothing drove: at tt
  the master latch changed state in the middle of a CLK phase with a 5 us step limit and did not with
  1 us. With the bias cell beside the cell, the sleep flag flipped at ss, 85 C as READY rose, and the
  tighter charge tolerance and ``trtol=1`` kept it; gear at reltol 1e-6 showed neither flip.
- A run that ngspice ends early fails its bench. No bench retries a run with another method or
  tolerance.

Run on the extracted netlist outside signoff at the five locked corners and the three crossings
(ff 85 C at 1.08 and 1.32 V, ss -20 C at 1.08 V), with the settings above: every full run, pulse run and
sweep run reached its end.

Figures
-------

From ``benches/clocks.py`` on the extracted netlist of the layout of the commit that adds this cell,
run outside signoff with ``local_corner`` at each corner on 2026-12-24 (runs in /tmp, not committed).
The last three columns are the crossings; signoff runs the same benches at the corners and crossings
that the rows name, and its own figures are in its report.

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
     - 3.75
     - 5.29
     - 3.03
     - 3.66
     - 3.88
     - 6.67
     - 6.10
     - 1.95
   * - last phase's fall to RUN falling (us)
     - ≥ 1
     - 125.2
     - 125.4
     - 125.1
     - 125.2
     - 125.2
     - 125.2
     - 125.1
     - 125.3
   * - shortest phase against nominal (us)
     - ≥ -0.1
     - -0.020
     - -0.033
     - -0.013
     - -0.022
     - -0.019
     - -0.158
     - -0.392
     - -0.115
   * - early phase's end before its main phase, least (us)
     - ≥ 0.1
     - 2.96
     - 5.40
     - 1.72
     - 2.95
     - 2.96
     - 2.48
     - 1.68
     - 4.66
   * - main phase's rise to its early phase's rise, least (us)
     - ≥ 0
     - 0.011
     - 0.001
     - 0.006
     - 0.000
     - 0.010
     - 0.011
     - 0.008
     - 0.001
   * - READY to the first phi1 (us)
     - ≥ 0
     - 231.4
     - 234.0
     - 230.4
     - 230.1
     - 232.7
     - 235.5
     - 234.5
     - 248.4
   * - EN to the end of the first phi1, worst of 50 EN phases (us)
     - ≤ 450
     - 440.0
     - 442.5
     - 433.8
     - 440.0
     - 440.0
     - 439.6
     - 433.7
     - 441.8
   * - EN phase after a CLK rising edge that gave it (us)
     - 
     - 188
     - 188
     - 193
     - 188
     - 188
     - 188
     - 193
     - 188
   * - EN falling to RUN falling (CLK periods)
     - ≤ 2
     - 1.23
     - 1.23
     - 1.23
     - 1.23
     - 1.23
     - 1.23
     - 1.23
     - 1.23
   * - outputs against their sleep levels, worst (mV)
     - ≤ 10
     - 5.03
     - 6.28
     - 4.82
     - 5.25
     - 4.96
     - 5.47
     - 5.75
     - 5.30
   * - supply running (uA)
     - ≤ 1
     - 0.070
     - 0.050
     - 0.128
     - 0.066
     - 0.085
     - 0.131
     - 0.239
     - 0.041
   * - supply asleep, CLK running (nA)
     - ≤ 6
     - 1.34
     - 1.04
     - 1.94
     - 1.03
     - 1.34
     - 15.91
     - 18.33
     - 0.66
   * - short EN pulses: shortest phase against nominal (us)
     - ≥ -0.1
     - -0.020
     - -0.034
     - -0.013
     - -0.020
     - -0.019
     - -0.250
     - -0.469
     - -0.023
   * - short EN pulses: least gap (us)
     - ≥ 1
     - 3.75
     - 5.29
     - 3.03
     - 3.66
     - 3.88
     - 6.67
     - 6.10
     - 1.95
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

The shortest-phase figure is not a row at the crossings. At ff 85 C the first phase after a wake is
0.16 to 0.47 us shorter than a running one: the sleep state holds S at VSS through a short NMOS, while
in a running period S starts from where the long NMOS left it, and the two starts differ by a few
millivolts of a slow ramp. At the locked corners the first phase is longer than a running one, by up
to 0.6 us at tt in a schematic run, and never shorter. No phase is cut short by EN.

Sleep supply
------------

Asleep, CLK keeps running, but the three inverter pairs stop with RUN low, so only CLK's input
inverter switches; the rest is leakage. On the extracted netlist the cell draws 0.7 to 1.9 nA asleep
at the locked corners. The first version of this cell left the pairs running and drew 10 to 14 nA
there, nearly all of it the wiring of the six clock lines charged at 4 kHz (about 1.7 pF together).

At ff, 85 C the leakage sets it: 18.3 nA at 1.32 V and 15.9 nA at 1.08 V against the 6 nA share, so the
row ``clk_sleep_supply_ff_hot`` stays in ``signoff/pending``. An NMOS of the least size that is off
with VDD across leaks about 0.53 nA there and a stack of two about 0.16 nA (the single-device figures
of the earlier cell, measured with the kit's models). About 28 gates of this cell have an output high
asleep with a single NMOS off. The earlier cell used stacks and reached 14.1 nA with 237 devices;
stacks leave a node between two off devices, and this cell has none (see "Circuit").

Power
-----

The section allows 3 uA running (aim 1 uA) and 20 nA asleep with CLK running. The clock generator now
draws 0.04 to 0.13 uA running and 0.7 to 1.9 nA asleep at the locked corners (the table above). With
the bias (0.15 to 0.20 uA running, 0.04 to 0.48 nA asleep, ``doc/bias.rst``) and two OTAs (0.42 to
0.45 uA running with their IB1 taken out, at most 0.29 nA asleep, ``doc/ota.rst``), the sum is about
0.7 uA running and at most 2.7 nA asleep at the locked corners. At ff 85 C 1.32 V the sum asleep is
about 22 nA (18.3 + 2.36 + 1.27), over the section's 20 nA. These sums are of separate benches, not of
one run, and leave out the switches' gate leakage.

Faults
------

``tests/faults/clock_overlap.patch`` takes P2S from the ramp's high level instead of the low one, so
phase 2 is the complement of phase 1 within a driver's delay: the interlock is gone, not a delay
shortened. ``tests/faults/run_before_gating.patch`` takes RUN from Q in place of the sleep flag, so
RUN falls at the CLK edge that stops the phases. Both change only the schematic, from which the
layout is drawn, so LVS stays clean on the faulty copy. Run outside signoff at tt and ff_cold on the
patched schematic: clock_overlap gave a gap of -121.7 and -122.4 us (the phases overlap for most of a
phase), and run_before_gating a sleep order of -0.001 us at both.

Hand check
----------

``tests/test_clkgen.py::test_gap_matches_c_dv_over_i`` takes the gap after phase 2 at tt on the
schematic: the MIM's capacitance from the kit's area and edge figures, charged from the low level to
the high one (each read from a DC sweep of its inverter) by the long PMOS's own current read at both
levels and between them, C times the integral of dV / I by Simpson's rule, against the gaps of a
schematic run, within 20 %. In the run of this commit the hand figure was 3.12 us against 3.25 us.

Misses against the aims
-----------------------

The redraw was to have at most 100 devices and 8,000 um2; it has 123 transistors and a MIM, on
17,563 um2 (see "Circuit"). Its one slow node was to be the ramp, with every other node crossing from
20 % to 80 % of VDD in at most 50 ns at ss_hot with its real load. A full run of the extracted cell of the
redraw's commit at ss_hot (900 us, every node saved, crossings interpolated between time points, run
outside signoff on 2026-12-24) gives these nodes over
50 ns besides S:

.. list-table::
   :header-rows: 1

   * - node
     - slowest crossing at ss_hot (ns)
     - why
   * - YLB, YHB
     - 2549, 1150
     - the threshold inverters' outputs follow the ramp's slope through their gain
   * - YL, YH
     - 409, 310
     - the inverters after them, one gain stage later
   * - Q's latch node, CKI, CKB1
     - 250, 216, 128
     - driven through a transmission gate onto long wiring (about 0.2 to 0.35 pF each)
   * - D
     - 237
     - follows the bias cell's READY through a transmission gate
   * - the latch node of L, ENB, P1B
     - 105, 79, 78
     - gates of the least size onto long wiring

What was not run
----------------

- The clock generator inside the section, with the section's switches on its lines, has been run only
  once at tt (``doc/runs/timing.rst``); the section's rows are not measured.
- The settings of the Bench section were found by trying them on the clock generator's own benches.
  They are not shown to keep every run of the section's decks, at every corner and sample, from
  ending early.
