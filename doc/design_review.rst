Design review
=============

The plan of quagen and its first section was reviewed before any design work. This page keeps each
finding with its fix and what covers it. Where a finding's part is not built yet, its open item
stands in ``signoff/pending``, which names the finding by its id.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A wake bench started from rest is still moving after 20 periods (time constant 45 periods).
     - high
     - Every bench starts from the z model's DC state, set with .ic on both OTA outputs and virtual
       grounds; IN is held at VCM ± 250 mV until the last four samples move by under 0.1 %.
     - ``ZModel.dc_state`` gives the .ic values (``tests/test_design.py::test_dc_state_and_response``,
       and the ideal run of ``test_network_matches_ideal_simulation`` starts from them; it printed a
       largest difference from the z model of 2.5 uV, against the test's bound of 0.1 mV). The wake
       decks hold that state at t = 0 within 0.018 mV at every locked corner (``start_error_mv``,
       ``doc/sc_biquad.rst``); they are not run by signoff (B10); pending as ``sc_biquad:spec:wake``.
   * - R2
     - A fit without an offset term reads a 5 mV output offset as +0.42 dB of DC gain.
     - high
     - The fit has a constant term and the initial state as unknowns; DC gain is the sum of b over
       1 + a1 + a2.
     - ``tests/test_measure.py::test_fit_ignores_an_output_offset`` (5 mV planted, DC gain within
       0.01 dB) and the noise test under R10.
   * - R3
     - No switch is closed only in sleep, so a sleep-switch fault can't fail the wake row.
     - high
     - A sleep switch ties each OTA output to VCM while EN is low; the fault leaves it closed.
     - The OTA's sleep switch (MON, MOP in ``cells/ota.spice``) is built: the row ``ota_asleep``
       holds OUT within 1 mV of VCM at the end of 40 periods asleep, at every corner on the
       extracted OTA (``doc/ota.rst``). The wake fault, the switch left closed after wake, needs the
       section's wake row to pass in signoff first, and is not entered (B10).
   * - R4
     - A noise record down to 0.5 Hz takes 60 to 101 minutes, over the run limit.
     - high
     - The noise row runs 200 periods at tt and carries the per-sample noise through the z model; the
       8000-period run is made once outside CI.
     - Not built yet: the noise bench.
   * - R5
     - With 31-unit integrators one removed unit moves f0 by 1.65 %, inside ±2 %.
     - high
     - No capacitor under 2 units, integrators of about 63 units; the fit returns figures for real
       poles.
     - The design script holds every capacitor at 2 units or more and fails below
       (``tests/test_design.py::test_capacitor_below_two_units_fails``); the integrators are 65 and
       111 units. ``tests/test_measure.py`` fits a record with real poles and an unstable one and gets
       figures. The f0 fault is not entered: the row f0_tt it fails is not run by
       signoff yet (B10).
   * - R6
     - A switched-off OTA output drifts to VSS and a PMOS switch on a virtual ground leaks through its
       N-well.
     - high
     - Sleep switches hold the outputs at VCM; virtual-ground switches are NMOS only, with NMOS
       dummies.
     - The NMOS-only switch ``vgswitch`` is built and passes signoff's drc, lvs and pex checks and its
       on-resistance and injection rows; the verdict of the configuration is SIGNOFF OPEN, because the
       section's rows are pending. The OTA's sleep state is built: the rows ``ota_wake_high``
       and ``ota_wake_low`` hold an integrator at VCM ± 250 mV through 40 periods asleep and find OUT
       within 0.1 % of its held value 500 us after wake, and ``ota_asleep`` finds OUT at VCM in
       sleep, at every corner on the extracted OTA. These benches have no switch on the virtual
       ground. The sleep droop benches ``sleep_a`` and ``sleep_b`` (``doc/sleep.rst``) add the real
       switches on every held node; scheme a, outputs on VCM, was chosen from them. The section's
       wake decks are written and not run by signoff (B10).
   * - R7
     - The wake figure was read late, and some EN phases give no sample before 500 us.
     - medium
     - The figure is the worst of the last sample at or before EN + 500 us and the three after it; a
       run with no sample there fails; EN to the first sample is under 400 us.
     - ``quagen.measure.wake_error`` and its tests (no sample in the window fails, too few samples
       after it fail, unequal values in both orders). The clock generator is not built yet.
   * - R8
     - A deleted guard ring escapes LU.b when a neighbour's tie is within 20 um.
     - medium
     - guard.py records each ring with the devices it encloses, and a geometry test checks that each
       ring is present, closed and around its devices.
     - ``tests/test_rings.py`` on every built layout and on cases just past the limit (a 5 nm gap,
       a recorded ring not drawn, a gate outside every ring); the fault ``guard_ring_deleted`` in
       ``signoff/sc_biquad.toml`` fails that test.
   * - R9
     - 45 response runs and 45 more for the f0 fault take 41 to 68 minutes on 2 cores.
     - high
     - The f0 fault aims at a project row at tt only; the section's per-period cost is measured as soon
       as its schematic runs.
     - The cost of a running and of an asleep period is measured at every locked corner (B10,
       ``doc/runs/timing.rst``): 14.4 to 15.2 and 4.0 to 4.7 CPU-seconds. The six wake runs a corner
       ran outside signoff; with the response runs they do not fit CI, and none is run by signoff.
   * - R10
     - 120 periods leave the step 3.4 % from its final value, worth up to 0.48 dB at 20 uV noise.
     - high
     - Start from .ic, step at period 20, run 160 periods, reltol = 1e-4.
     - reltol = 1e-4 is set in ``signoff/sc_biquad.toml``.
       ``tests/test_measure.py::test_fit_holds_the_dc_gain_under_noise`` runs 200 fixed-seed draws of
       20 uV: the 160-period record stepped at period 20 reaches 0.042 dB and fails (listed as
       ``misses:fit_noise_160``); 240 periods stepped at 80 hold 0.002 dB. The revised plan caps a
       response run at 120 periods: the bench now takes the DC gain from two 20-period held runs and
       the poles from an 80-period step record, which reach 0.06 dB and 2 % in Q under the same noise
       (``test_split_holds_every_figure_under_noise``, listed as ``misses:fit_noise_120``).
   * - R11
     - 1-unit loop capacitors give 74 uV of kT/C noise against the 100 uV stretch limit.
     - low
     - 2-unit loop capacitors bring it to about 53 uV.
     - The design script gives 49.0 uV for the switched capacitors with a 74.62 fF unit;
       ``tests/test_design.py::test_kt_c_noise_against_hand_calculation`` compares C1's share with the
       hand formula (within 5 %). The noise bench is not built yet.
   * - R12
     - Rounding a 0.57-unit feed-forward capacitor moves the notch from 152 to 114.5 Hz.
     - low
     - Every ratio within 0.5 % with one non-unit rectangle, and the zero within 1 %.
     - The design script realises the zero within +0.004 % and fails beyond 1 %
       (``tests/test_design.py::test_zero_just_past_its_limit_fails``,
       ``test_ratio_just_past_its_limit_fails``).

Found while building
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - id
     - failing case
     - fix and cover
   * - B1
     - The OTA's input gate leaks. With the pair's drains pulled to VDD in sleep, a 16 um2 input pair
       lost 0.85 % (tt) to 3.4 % (ff_cold) of a 250 mV held value in 40 periods asleep, in schematic
       runs of a first version.
     - In sleep the tail and the pair's drain are tied to VCM and the supply of the PMOS devices is
       opened, and the pair was 0.15 um2 a finger. Covered by ``ota_wake_high`` and ``ota_wake_low``
       (``doc/ota.rst``). The pair is now 0.30 um2 a finger, sized against the sleep budget (S1), and
       its offset and noise have the rows ``ota_offset`` and ``ota_noise``, both unmet and pending.
   * - B2
     - A 1 F coupling capacitor in the gain bench left the extracted netlist's AC solution
       ill-conditioned above 10 kHz, which read phase margins of 43 to 99 degrees in a sign-off run of
       an earlier version of the bench (not kept).
     - The bench couples its AC source through 100 uF and closes the DC loop through a 1 TH choke,
       which gives a smooth response on the extracted netlist.
   * - B3
     - The OTA settling bench put CN and the next section's 2 units on the output (4.50 units), but V1
       carries C2 and CQ in phase 1 (5.97 units). Its test re-typed the generator's formulas, so it
       agreed with the mistake.
     - ``benches/make_ota_benches.py`` searches the switch table of ``design/sc_biquad.toml`` for the
       largest loads, and ``tests/test_ota.py::test_bench_loads_are_the_section_worst`` compares them
       with a table of the capacitors on each node in each phase written from the network of
       ``doc/design.rst``. The settling rows hold at every corner with the larger load
       (``doc/ota.rst``).
   * - B4
     - The kit's cap_cmim has 55 mohm in series with each unit, and in a 10 ms transient a floating node
       of 111 units drifted 6 mV with no device on it, which would read as 2.4 % of wake error.
     - The sleep decks raise that resistor to 1 kohm in every unit of the array by ``alter`` (8 ns with
       CB). ``tests/test_sleep.py`` shows the drift with 55 mohm (6.1 mV) and without (0.0002 mV). The
       section's wake bench will need the same.
   * - B5
     - ngspice evaluated devices on two threads whatever OMP_NUM_THREADS said, and two runs pinned to
       two cores ran about 10 times slower.
     - The sleep decks and ``quagen/spice.py`` set ``num_threads=1``.
   * - B6
     - ngspice found no operating point for sleeping OTAs at some corners, and its fallback gave
       currents of nA that a transient did not show.
     - The leakage bench starts from zero and averages the currents over a settled window instead of
       using ``op`` (``doc/sleep.rst``).
   * - B7
     - A sleeping OTA draws about 18 nA from VCM at ff 85 C (tail, N3 and output sink). The
       sleep-current row counts VDD alone and does not see it.
     - Not mended. It is a load on the chip's VCM reference in sleep and stays a weakness of the OTA.
   * - B8
     - With the clock generator beside the bias cell and two OTAs, all from schematics, ngspice ended
       every full run of the clocks bench in "Timestep too small" at the first CLK edges or as READY
       rose, whatever the method, step or tolerance; each part alone runs. The cause was the clock
       generator itself: its slow delay-line nodes with keepers, and the NMOS stacks whose middle node
       only leakage held.
     - The clock generator is redrawn (``doc/clkgen.rst``): one ramp node sets the gap, both phases
       come from two thresholds on it with no loop, every logic node is driven, and there is no stack.
       Its benches run at the trapezoidal rule and reltol 1e-4 with ``chgtol=1e-15``, ``trtol=1``, a
       1 us step limit and a breakpoint each microsecond for 12 us after every CLK edge; without these
       the solver misplaced phase edges by up to 0.2 us or flipped a latch that nothing drove. The full
       run takes READY from the bias cell with both OTAs on RUN. In ``signoff run`` of the redraw every
       run of the three benches reached its end at every corner, and every clock generator row passed.
       The section's decks carry the same settings, and every one ran to its end at every locked
       corner on the extracted cells (``doc/sc_biquad.rst``). Closed.
   * - B9
     - In the kit's models an NMOS of the least width that is off with VDD across it leaks more the
       longer it is (0.53 nA at 0.13 um, 5.5 nA at 0.5 um, ff, 85 C, 1.32 V), so a longer channel does
       not cut the clock generator's leakage asleep.
     - The earlier cell used stacks of two of the least size (0.16 nA) and drew 14.1 nA asleep at
       ff, 85 C, 1.32 V. The redraw has no stacks (B8) and draws 18.3 nA there, and 0.7 to 1.9 nA at
       the locked corners. The row ``clk_sleep_supply_ff_hot`` stays pending (``doc/clkgen.rst``).
   * - B10
     - A running period of the section costs about 29 CPU-seconds at tt (gear, reltol 1e-5, extracted
       cells) and an asleep one about 7, against the plan's 0.30 s for a stand-in with ideal clocks
       and bias. The clock generator's edges take most of the time points (about 370 in the first
       10 us after each CLK edge), and each point evaluates every PSP device of the section. The
       response row alone, 45 runs of 160 periods, would take about 58 CPU-hours; CI has 2.
     - With the redrawn clock generator and the settings of B8, a running period costs 14.4 to 15.2
       CPU-seconds and an asleep one 4.0 to 4.7 at the five locked corners (``doc/runs/timing.rst``,
       "The section at every corner"), about 1,800 and 550 accepted points. With ideal sources on the
       clock lines the same deck costs 2.3 to 2.5 s a period, so the clock generator takes about 84 %.
       The section's rows and faults would take about 104,000 CPU-seconds, 23 times their share of CI;
       they stay pending. Open.
   * - B11
     - The section's benches start from the z model's DC state with .ic, and the runs at tt do not
       hold it. With EN low at the operating point the OTAs tie their outputs to VCM; with EN high
       ngspice's gmin and source stepping fail, and the pseudo-transient operating point that it
       falls back to does not keep the .ic values (OUT at 0.79 V for an .ic of 0.85 V, settling to
       0.645 V). The wake runs then take v_held while the section still settles.
     - The decks start in phase 2 with EN high, the clock generator's latches, ramp and the bias's
       timer set by .ic and the bias's reference by .nodeset, and the next section's branch in its own
       phase 2; ``start_error_mv`` fails a record over 1 mV. Every run at the five locked corners
       started within 0.018 mV (``doc/sc_biquad.rst``, "Start and solver"). The operating point still
       needs ngspice's dynamic gmin stepping, and at reltol 1e-6 it lost the start at tt until the
       OTAs' nodes were given by .nodeset as well. Closed at reltol 1e-4.
   * - B12
     - The section's wake error is 1.40 to 1.77 % with IN at VCM + 250 mV at tt, ff_cold, sf and fs,
       and 0.73 % at ss_hot; with IN at VCM - 250 mV it is 0.36 to 0.87 %. It is largest where the
       leakage is least, so the sleep study's leakage budget is not its main cause. Across the sleep
       OUT moves by 3.80 mV (held at 0.35 V) and 1.81 mV (held at 0.85 V) at tt, that is 2.8 mV in
       common and 1.0 mV toward VCM; the two parts keep a ratio of about 0.35 at every corner, and
       both change sign at ss_hot (-1.29 and -0.46 mV), so one charge, linear in the held level,
       causes both. Asleep X2 floats at 0.822 V and falls by 2.9 mV in 8.9 ms at tt, about 3.0 pA
       on its 9.3 pF, against the sleep study's allowance of 0.69 pA; at reltol 1e-6 the same run
       gives 1.628 % and the same fall, so it is the models' current, not the solver's. Copies of
       ``ota_leak.sp`` and ``vgswitch_leak.sp`` at tt (2026-12-25) with the node at 0.822 V draw 0.011 pA into
       the sleeping OTA and 0.095 pA into the switch (dummy gates at VCM), 30 times less; OUT stays
       within 6 uV of VCM, so the current's path is not found.
     - Not mended. Found by the wake decks' runs at every corner (``doc/sc_biquad.rst``, "Results");
       row ``sc_biquad:spec:wake`` stays pending with the figure.
   * - B13
     - The mid-step figure compares each sample after wake with the z model from the deck's .ic
       state, which has no output offset; at tt the section was 2.8 mV off the model when EN fell,
       and the figure (3.05 %) is mostly that offset, not the wake (about 1 mV).
     - Not mended: the row keeps its definition and stays pending with the figure. Found by the run
       of ``wake_midstep.sp`` at tt (``doc/sc_biquad.rst``).
   * - B14
     - ``model_dev_db`` takes the largest deviation over a grid with a point 0.2 % above the notch,
       where a notch shift of a few hundredths of a percent reads as a dB or more; the row fails at
       every corner (0.18 to 1.32 dB) while the notch is within 0.07 % of the design.
     - Not mended: the stretch row ``model`` is not in signoff's run of the section. Found by the
       noise study of the response records (``tests/test_measure.py``) and the corner runs.
   * - B15
     - The ff 85 C 1.32 V sleep split kept the earlier clock generator's 14.1 nA, and the
       vgswitch's 3.77 Mohm read as at VCM.
     - Reworded to about 22 nA (``doc/clkgen.rst``) and B 10 mV below VCM. No test covers this.

Third review: the clock generator's redraw
------------------------------------------

Findings T1 to T5 of the third review, against the redraw of the clock generator. Each names the run
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 47 47

   * - id
     - finding
     - status
   * - T1
     - The running-period target left the rest of the section at the old stand-in's cost.
     - The clock generator's own benches run in about 350 accepted points a period; in the section it
       takes about 12.3 of 14.4 to 15.2 CPU-seconds a running period at the five locked corners, and
       the rest 2.3 to 2.5 s with its settings (B10, ``doc/runs/timing.rst``). Neither target is met,
       and the section's rows stay pending. Open.
   * - T2
     - The response record was already too short for the DC-gain row.
     - The response bench is an 80-period step record and two 20-period held runs for the DC gain,
       120 periods in all. Under 20 uV of noise no split of 120 periods holds every figure under a
       tenth of its limit (``misses:fit_noise_120``), and the comparison with reltol 1e-6 was made at
       tt only (``doc/runs/timing.rst``). Open.
   * - T3
     - One clean period at tt does not show that 45 runs will end.
     - For the clock generator's benches: every run at the five locked corners and three crossings
       reached its end, outside signoff and in ``signoff run`` (``doc/clkgen.rst``, "Bench"). For the
       section: all 51 runs of its decks at the five locked corners reached their end, and the 42
       runs of mismatch samples 1 to 14 of the response at tt. Open for samples 15 to 40.
   * - T4
     - The proposed start was the start that had failed.
     - The clock generator's benches start asleep with Q, QB, SF and S set by ``.ic``. The section's
       decks set the clock generator's latches, ramp and the bias's timer by ``.ic`` and its reference
       by ``.nodeset``, and print ``start_error_mv``: at most 0.018 mV at VCM ± 250 mV at every locked
       corner (B11). Closed at reltol 1e-4.
   * - T5
     - The plan's sleep level for virtual-ground dummies contradicted the sleep study.
     - G1EB and G2EB are switched to VCM asleep, and ``clk_sleep_levels`` holds them there within
       6.3 mV at every locked corner in ``signoff run`` of the redraw.

Cases of the second review
--------------------------

These cases were raised against the plan after the first table was written. Each is kept open in
``signoff/pending`` with a row of its own that names the case by its id until the section's benches
exist; the clock generator's part of P1 is built.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - id
     - failing case
     - what the design will do
   * - P1
     - EN stops the OTAs and bias at once while the clock generator still switches for up to two
       periods, so each reset capacitor takes charge from an integrator whose OTA is off.
     - The clock generator stops both phases first and only then switches off the bias and OTAs and
       closes the sleep switches. The row ``sleep_order`` measures that gap on the clock generator:
       2.7 to 8.6 us at every corner and crossing, and the fault ``run_before_gating`` fails it
       (``doc/clkgen.rst``, runs of ``benches/clocks.py`` on the extracted netlist). The wake bench,
       which drops EN in each phase and takes v_held before EN falls, is the section's and is not
       built yet.
   * - P2
     - A feed-forward path of the wrong sign leaves f0, Q and DC gain unchanged and passes LVS, but puts
       40 Hz 1.2 dB high.
     - Binding project rows ``notch``, ``gain_40hz`` and ``gain_50hz`` on the extracted netlist, over
       the same corners and samples as f0.
   * - P3
     - The wake bench can't see a fault in the integrator that does not drive OUT, and equal loop
       capacitors drive the other output to 1.4 times OUT.
     - A second wake bench sleeps midway through a step with both integrators away from VCM and
       compares the samples after wake with the z model (row ``wake_midstep``); the design script
       scales both OTA outputs to stay inside 300 mV.

Figures that started the sleep study
------------------------------------

Runs of the landed cells on their extracted netlists, at the corners and crossings named, showed
that gate leakage and the OTA's small input pair broke the wake row and two aims. The table keeps
those first figures beside the ones of the redesigned cells. The new figures are from
``signoff run signoff/sc_biquad.toml`` at commit ``Integrate the sleep study, the new OTA input stage
and the narrower switches``. The wake error from leakage was first taken on CA alone with two
vgswitch cells, and is now taken on the section's held nodes with every switch (bench ``sleep_a``),
so the two are not the same measurement.

.. list-table::
   :header-rows: 1
   :widths: 30 20 18 18 14

   * - figure
     - corner
     - first
     - now
     - bound
   * - OTA wake_low
     - ff, 85 C, 1.08 V
     - 0.361 %
     - 0.302 %
     - 0.1 % (pending)
   * - OTA wake_low
     - ff, 85 C, 1.32 V
     - 0.354 %
     - 0.295 %
     - 0.1 % (pending)
   * - OTA wake_low
     - ff with cap wcs, 27 C, 1.2 V
     - 0.114 %
     - not run (capacitor crossing)
     - 0.1 %
   * - OTA sleep supply
     - ff, 85 C, 1.32 V
     - 2.66 nA
     - 0.64 nA
     - 2 nA
   * - OTA gain at VCM + 0.3 V
     - ff, 85 C, 1.08 V
     - 72.7 dB
     - 84.4 dB
     - 70 dB
   * - OTA input offset, 40 samples
     - tt
     - sigma 11.4 mV
     - 3 sigma 20.6 mV
     - 10 mV aim (pending)
   * - OTA input-referred noise, 0.5 to 100 Hz
     - tt
     - 66 uV rms
     - 45.8 uV rms
     - 20 uV aim (pending)
   * - vgswitch leakage from a held node at 0.35 / 0.85 V, dummy gates low
     - ff, 85 C, 1.32 V
     - +0.3 to +2.9 pA (1 um)
     - +0.19 to +1.57 pA (0.5 um); +0.12 to +0.89 pA with dummy gates at VCM
     - budget of ``doc/sleep.rst``
   * - the same, dummy gates high
     - ff, 85 C, 1.32 V
     - down to -14.9 pA
     - down to -4.05 pA
     - never used
   * - wake error from leakage, 40 periods asleep
     - ff_cold; fs; tt
     - 1.6 %, 1.3 %, 0.66 %
     - 0.25 %, 0.19 %, 0.09 %
     - 0.5 %
   * - droop over 100 ms
     - ff, 85 C, 1.32 V
     - 11 to 222 mV
     - 20.9 mV
     - 1 mV (stretch, unmet)
   * - vgswitch / tgate on-resistance
     - ss_hot
     - 142 kohm / 25 kohm
     - 373 kohm / 114 kohm
     - 4.5 Mohm

Repairs after the first review of the landed work
-------------------------------------------------

The landed cells were tried from a clean clone with an empty HOME, their tests and checks were read,
and layout and schematic mutants were built and signed off. Each finding below has a case that
failed before its repair and passes after it. None is left as a miss.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - id
     - failing case
     - repair and cover
   * - F1
     - The kit's PCell loader writes and deletes ``<tempdir>/<module>_pre.py`` under a fixed name, so
       builds side by side broke each other (``make -j4 layout``, signoff's fault builds).
     - ``quagen.kit.load_pcells`` imports the library with a temporary folder of its own.
       ``tests/test_kit.py::test_processes_load_the_pcells_at_once`` starts six processes together,
       five times; before the repair three or four of five attempts failed.
   * - F2
     - The README gave PDK_ROOT a default that nothing set, and three committed files named a folder of
       the build machine.
     - ``.ci/run`` stops with a message when PDK_ROOT is unset, and no committed file names such a
       folder (``tests/test_setup.py``).
   * - F3
     - ``make`` and ``make test`` rewrote every generated file before pytest, so a stale committed copy
       was silently replaced and the committed-equals-fresh tests compared a fresh run with itself.
     - ``make generated`` writes the chain afresh into ``build/generated`` and fails, naming the file,
       on any difference; ``make design`` copies the fresh files into place.
       ``tests/test_generated.py`` runs it on copies with a stale design (CA at 67 units), a stale
       bench generator and a missing file.
   * - F4
     - The array check took each plate's capacitor, slot and nets from the generator's record. Two
       units whose wiring was swapped put the centroids of CA at (884, 1428) dbu and CB at
       (-518, -836) dbu and passed pytest, LVS and sign-off.
     - ``quagen.geometry.check_array`` traces every plate to its nets through the drawn conductors and
       takes slots from the drawn grid (``doc/caparray.rst``). ``tests/test_caparray.py`` has the swap,
       the top dummy row moved 1 um outward and a VSS shield wire left floating by a missing Via4.
   * - F5
     - The fault ``array_units_swapped`` was judged by the word "centroid", which the test's progress
       line prints on any failure.
     - It is judged by "dbu is off the centre by more than", which only the centroid rule prints.
   * - F6
     - ``quagen.capnet`` skipped a unit with reversed or mis-netted plates, read a missing coupling as
       zero, and exited 0 whatever the ratios were.
     - Every cap_cmim is a capacitor's or a dummy's or an error, unit counts and rectangles are held to
       the design, a missing own-plate coupling is an error, and every ratio is held to the design's
       0.5 %. ``tests/test_capnet_built.py`` runs it on signoff's extraction of the built array.
   * - F7
     - The response fit printed f0, Q and DC gain for 50 mV of white noise and exited 0.
     - The measure prints ``fit_residual_uv``, and the project row ``fit_residual`` fails above
       200 uV; the white-noise record gives about 43,000 uV (``tests/test_measure.py``). The row is
       pending until the response bench exists.
   * - F8
     - Mutations of ``worst``, the wake error, ``model_dev_db``, ``spice.figures``, the centroid limit,
       the mirror rule, the ring check and the OTA bench loads passed every test.
     - Cases with unequal values in both orders, a deviation that varies with frequency, figure lines
       holding nan or no number, centroids 1 dbu and just past it in x and y, odd and even mirror
       counts, a gap in Metal1 alone, both directions of the ring's device count, and garbled inputs
       of every reader. The OTA loads case found B3.
   * - F9
     - Docs said a figure was made by hand, dated a generated file to a wrong day, called a cell signed
       off under a SIGNOFF OPEN verdict, and cited plan steps and issue numbers; waveform files were
       committed under renamed extensions.
     - The docs name the run or test behind each figure and cite design-review rows by id; the
       measure tests write their RC waveforms with ngspice at test time from
       ``tests/cases/measure/rc_step.sp``.

Review of the sleep state
-------------------------

The first simulations of the landed cells (OTA offset and noise, switch leakage, corner crossings)
changed the plan's sleep state, OTA aims and wake benches, and the changed plan was reviewed against
the locked specification and those leakage figures. S1 and S3 are covered by the sleep study
(``doc/sleep.rst``), the OTA's new input stage (``doc/ota.rst``) and the narrower switches
(``doc/switches.rst``); the others wait for the clock generator and the section, and stand in
``signoff/pending`` under the rows they guard.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 26

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - S1
     - high
     - A 3-sigma offset of 10 mV needs about 12 times the input pair's area, which takes its gate
       leakage from 0.5 pA to about 6 pA and loses 2.9 % of 250 mV from OTA2's 8.28 pF in a 40-period
       sleep.
     - A leakage budget in numbers for every held node ranks above the offset and noise aims, which
       are approached only by means that add no gate leakage on a held node.
     - The budget of ``doc/sleep.rst`` (0.62 to 0.76 pA on X2 and 1.54 to 1.89 pA on X1 for 40
       periods). The pair is 2 x 0.8/0.37 um a side, which leaks 0.44 pA at ff 85 C against 0.52 pA
       for the old one (row ``ota_leak_high_ff_hot``); a PMOS pair leaked as much at equal area and 4
       to 5 times more at tt. The aims stay unmet and pending: ``ota_offset`` 20.6 mV at 3 sigma,
       ``ota_noise`` 45.8 uV. The sleep rows ``sleep_wake`` pass at every locked corner (0.025 to
       0.133 %), and ``sleep_wake_ff_hot`` fails at 0.537 % against 0.5 % and is pending, each from
       ``signoff run signoff/sc_biquad.toml`` of the clock generator's redraw (``doc/sleep.rst``). The
       0.90 % that this row gave before came from the sleep branch before its merge, with the 1 um
       switches and the OTA's earlier input pair.
   * - S2
     - high
     - A bias that starts on wake leaves the first sample about 472 to 497 us after EN for some EN
       phases, and a few microseconds more at ss leaves no sample in 500 us.
     - Row ``wake_delay``, at most 450 us over EN swept across one CLK period in steps of 5 us or
       less at every corner; the bias is ready within about 75 us or its core stays alive in sleep.
     - Row ``wake_delay`` holds at 433.6 to 443.0 us at the locked corners in ``signoff run`` of the
       redrawn clock generator, and at 433.6 to 442.2 us at the crossings in the same run with the
       crossing rows in, worst at EN 188 us after a CLK rising edge, with READY's stand-in at 62 us, the
       bias's longest delay (``doc/clkgen.rst``). The bias is
       gated and not kept alive asleep. Open: ``sc_biquad:spec:wake``, the section's wake bench.
   * - S3
     - high
     - With every switch open in sleep, C2 and CQ float and dump about 10 fC into their virtual
       ground at the first phase, 0.5 % of 250 mV for each.
     - In sleep every switched capacitor has both plates on VCM through its normal VCM switches.
     - The droop benches ``sleep_a`` and ``sleep_b`` close exactly those switches, with the real
       tgate and vgswitch cells and the extracted array, and ``tests/test_sleep.py`` checks that every
       switched plate is tied or held in both schemes. The section's wake decks are written and not
       run by signoff (B10); row ``sc_biquad:spec:wake``.
   * - S4
     - medium
     - A mid-step wake reference continued from v_held misses the one or two periods that run after
       EN falls, 10 to 20 % of a 30 mV distance from VCM.
     - The z model runs on the bench's own input and freezes in each period without a phi2, counted
       from the simulated edges; EN falls with both integrators at least 100 mV from VCM.
     - The reference is built (``benches/section.py``, ``midstep_figures``) and checked on records
       made from the z model, with and without a phi2 taken away (``tests/test_section.py``); the
       deck ``benches/wake_midstep.sp`` is not run by signoff (B10): row
       ``sc_biquad:spec:wake_midstep``. It ran at tt outside signoff: 3.05 %, mostly the section's
       offset from the model (B13).
   * - S5
     - medium
     - The CI estimate left out the wake runs and their fault, about 30 CPU-minutes.
     - Six wake runs a corner from .ic with 4 running periods; every bench and fault repeat in the
       budget; the cost of an asleep period measured with the first wake bench.
     - The cost of a running and of an asleep period is measured at every locked corner (B10,
       ``doc/runs/timing.rst``): 14.4 to 15.2 and 4.0 to 4.7 CPU-seconds. The six wake runs a corner ran
       outside signoff; with the response runs they do not fit CI, and none is run by signoff.
