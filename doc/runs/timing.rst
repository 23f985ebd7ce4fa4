Run times
=========

The times below are wall-clock times of a clean clone of main at commit
``Align the pending list`` on 2026-12-23, on the build machine (8 cores,
24 GiB, Debian 13). The two-core figures were taken by pinning the run to
cores 0 and 1 with ``taskset``, which is the size of the CI machine.

.. list-table::
   :header-rows: 1

   * - Command
     - Cores
     - Wall time
   * - ``HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run``
     - 2
     - 33 s
   * - the same, at commit ``Tidy imports of the design command``
     - 2
     - 47 s
   * - the same, at commit ``Draw both sets of array collectors with one helper``
     - 2
     - 100 s
   * - the same, at commit ``Rows F1 to F9 of the design review for the repairs after the first review of the landed work``
     - 2
     - 147 s
   * - the same, at commit ``Integrate the sleep study, the new OTA input stage and the narrower switches``
     - 2
     - 566 s
   * - the same, at commit ``Run the clock generator's EN sweep in a bench of its own, so that the fault runs need none``
     - 2
     - over 54 min (stopped)
   * - ``HOME=$(mktemp -d) bash .ci/run``
     - 8
     - 22 s
   * - the same, at commit ``Rows F1 to F9 of the design review for the repairs after the first review of the landed work``
     - 8
     - 93 s
   * - the same, at commit ``Keep the figures that started the sleep study beside those of the redesigned cells``
     - 8
     - 248 s
   * - ``taskset -c 0,1 signoff run signoff/sc_biquad.toml``
     - 2
     - 17 s
   * - ``signoff run signoff/sc_biquad.toml``
     - 8
     - 12 s

At this commit the configuration holds two cells (``tgate`` and ``vgswitch``)
and four switch benches over every corner, and the verdict of each run was
SIGNOFF OPEN. The second two-core ``.ci/run`` line was taken at a later
commit, which adds ``make design`` (about 8 s) and the design and measure
tests; its verdict was SIGNOFF OPEN as well. The third adds the OTA and the capacitor array with
their benches and two faults; in that run the spec group took 61 s of the sign-off, and the verdict
was SIGNOFF OPEN. The fourth two-core line and the second eight-core line were taken on clean clones of main at that
commit, after the repairs of the first review. pytest took 54 s on two cores and 52 s on eight, because
it runs in one process; its slowest cases are the five generated-file checks (about 3.5 s each, each a
fresh run of the design chain on a copy of the project) and the capacitor check on signoff's
extraction of the built array (2.8 s). The sign-off's spec group took 66 s on two cores and 18 s on
eight. Both verdicts were SIGNOFF OPEN. On the two-core clone, ``make -j4 layout`` then passed three
times in a row, each from an empty build folder. The ``.ci/run`` figure includes the package install, the layout build, pytest and the sign-off run. Expect these times to grow with
every cell and bench. The limit for ``.ci/run`` is 60 minutes on two cores.

The fifth two-core line and the third eight-core line (248 s, two commits later, which changed
only doc/design_review.rst) add the sleep study's benches, the
OTA's offset, noise and leakage benches with their crossing rows, and the switches' leakage and
mismatch benches. On two cores the spec group took 449 s of the 566 s and pytest 90 s; on eight, 132 s
and 87 s. A second two-core run of the spec group alone with OMP_WAIT_POLICY=PASSIVE took 470 s, so
that setting was left out. Both verdicts were SIGNOFF OPEN.

The two-core run at commit ``Run the clock generator's EN sweep in a bench of its own, so that the fault
runs need none`` was stopped after 54 minutes, still in the sign-off's spec group, with the EN sweep of
``clocks_wake`` done at seven of its eight corners and crossings: the clock generator's benches
(``clocks``, ``clocks_wake``, ``clocks_pulse``) had taken its spec group from about 7 to about 50
minutes, and pytest took 150 s of it. The next commit takes the sweep's three crossings out of CI
(about 10 minutes on two cores by the per-corner times of that run); the two-core time of that commit
was not measured, so it is not known to be under the 60-minute limit. A run of ``signoff run`` at
that commit on six cores (cores 2 to 7) took 1597 s in the spec group and 255 s in faults, with the
crossing sweeps still in.

The section's benches
---------------------

The deck ``benches/supply.sp`` ran once at tt outside signoff, with ``benches/section_run.py`` on the
extracted cells and the section's schematic (gear, reltol 1e-5, one thread, pinned to one core of
the build machine), on 2026-12-24 at commit ``Draw the section's schematic from the design, and type
out its response, supply and wake benches with their post script``, in the version that raised EN at
30 us. Its 56 periods (31 running, 25 asleep) took 1088 s of wall time. Shared out by the solver's
time points (48,888 in the running part, 9,735 asleep), a running period cost about 29 s and an
asleep one about 7 s. The clock generator's edges take most points: about 370 in the first 10 us
after each CLK edge, and about 10 in the rest of the half period.

.. list-table:: The section's rows at that cost (not run)
   :header-rows: 1

   * - bench or fault
     - runs
     - periods a run
     - CPU-hours
   * - response (f0, q, dc_gain, notch, gains, fit_residual)
     - 45
     - 160
     - 58
   * - f0 fault (f0_tt)
     - 1
     - 160
     - 1.3
   * - wake (6 a corner, 5 corners), and its fault again
     - 60
     - 5 running, 40 asleep, 7 after
     - 10.5
   * - wake_midstep
     - 5
     - about 66 running, 20 asleep
     - 2.9
   * - supply
     - 5
     - 31 running, 25 asleep
     - 1.5

The sum is about 74 CPU-hours against CI's 2 (60 minutes on 2 cores), so signoff does not run the
section's benches yet (design review B10).

The clock generator's redraw
----------------------------

``signoff run signoff/sc_biquad.toml`` of the working tree of the redraw (the clock generator of
``doc/clkgen.rst``, with the EN sweep also at the three crossings) took 1255 s of wall time on the
build machine's eight cores, shared with other runs: 934 s in the spec group and 321 s in faults, and
95.5 minutes of CPU in all. Verdict SIGNOFF OPEN; every row of the clock generator passed and both of
its faults were caught. Outside signoff, one full run of the clocks bench (bias and OTAs beside it)
took 45 to 60 s at a corner, a pulse run about 60 s and the full run with its 50 sweep runs about
270 s. The sweep at the three crossings is therefore about 810 CPU-seconds, or 7 minutes on two
cores, and with it in, CI would need about 53 of its 60 minutes there; it stays outside CI (row
``crossings:clkgen_wake_delay`` in ``signoff/pending``).

``HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`` on a clean clone of main took 2520 s at commit
``Redraw the clock generator: one ramp and two thresholds for the gap, driven nodes only, benches at
the trapezoidal rule with the bias cell's own READY``, and the same on cores 2 and 3, at commit ``List
the clock generator's nodes slower than 50 ns at ss_hot and its device count and area against the
aims`` (documents only), took 2505 s. The two ran side by side on the build machine. In the second,
pytest took 173 s, the spec group 1993 s and faults 300 s; both ended SIGNOFF OPEN with every failing
row pending.

The section with the redrawn clock generator ran once outside signoff: its response deck cut to 20
periods (IN stepped at period 5), at tt on the extracted cells of the redraw, with the clock
generator's settings (trapezoidal rule, reltol 1e-4, ``chgtol=1e-15``, ``trtol=1``, 1 us step limit,
a breakpoint each microsecond for 12 us after every CLK edge) and ``.ic`` on the clock generator's
running phase-2 state. It reached its end with every phase in place. ngspice's ``rusage`` gave:

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - CPU (user)
     - 312 s, 15.6 s a running period
   * - accepted time points (rejected)
     - 36,350 (10,820), 1,818 a period
   * - iterations
     - 137,164
   * - matrix load time
     - 296 s of 352 s analysis time

Four 8-period copies of the same deck, run side by side with other jobs, show where the points come
from: plain trapezoidal rule with a 20 us step limit, 4,644 accepted points; with the 1 us step limit,
6,247; with ``chgtol=1e-15`` as well, 8,804; with ``trtol=1`` as well (the clock generator's
settings), 14,617. The breakpoints after each CLK edge were in all four. A running period at 0.6 s,
the plan's target, would allow about 80 points at this cost a point. Nothing in this change brings the
section near it, and its rows stay pending (design review B10).

``HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`` on a clean clone at commit ``Read the ramp PMOS from
the schematic in the gap hand check, drop the unused CLK delay parameter, and date the slow-node run``
took 2578 s and ended SIGNOFF OPEN with exit code 0.

The section at every corner
---------------------------

With the start state and the clock generator's settings in its decks (``doc/sc_biquad.rst``, "Start
and solver"), every deck of the section ran at the five locked corners on 2026-12-25, with
``benches/section_run.py`` on the extracted cells, seven ngspice runs side by side on the build
machine's eight cores, one thread each, with one or two more runs beside them at times (the reltol
1e-6 runs, and the solver copies below at a lower priority). All 51 runs (5 step records, 10 held runs, 5 supply runs, 30 wake runs and one mid-step run) reached their end. The CPU of a period below is
ngspice's analysis time shared out by the accepted time points of the running and the asleep part of
each record (the supply deck) or taken over the whole record (the response deck, which never
sleeps). A last column gives the same response deck with the clock generator replaced by ideal
sources on its thirteen lines, at the edges of a settled run at tt, a measurement and not a bench.

.. list-table::
   :header-rows: 1

   * - corner
     - running period, response deck (points)
     - running period, supply deck
     - asleep period, supply deck (points)
     - running period, ideal clocks (points)
     - the clock generator's share
   * - tt
     - 14.9 s (1,827)
     - 15.0 s
     - 4.6 s (555)
     - 2.39 s (648)
     - 12.5 s, 84 %
   * - ss_hot
     - 14.5 s (1,795)
     - 13.0 s
     - 4.0 s (544)
     - 2.48 s (644)
     - 12.0 s, 83 %
   * - ff_cold
     - 14.8 s (1,829)
     - 15.1 s
     - 4.6 s (561)
     - 2.52 s (663)
     - 12.3 s, 83 %
   * - sf
     - 14.4 s (1,828)
     - 14.7 s
     - 4.5 s (551)
     - 2.31 s (648)
     - 12.1 s, 84 %
   * - fs
     - 14.7 s (1,813)
     - 15.2 s
     - 4.7 s (553)
     - 2.38 s (654)
     - 12.3 s, 84 %

A time point cost about 8 ms with the clock generator and 3.7 ms without it. Asleep, the 1 us step
limit alone sets 250 points a period, and the CLK edges and their breakpoints most of the rest. The
targets were 0.6 s a running period with the clock generator at most 0.1 s of it, and 0.12 s asleep;
neither is met at any corner. With the clock generator's settings the rest of the section costs 2.4 s
a period, three to four times what it cost with ideal clocks at the kit's settings (0.66 to 0.73 s).

Mismatch samples 1 to 14 of the response at tt took 1,176 to 1,371 s for the step record and 301 to
361 s for each held run, 42 runs in all, four to six side by side; every run reached its end. The 40
samples would be about 78,000 CPU-seconds.

Each deck's own CPU at tt: ``response.sp`` (80 periods) 1,192 s, each held run (20 periods) about
330 s, ``supply.sp`` 597 s, each wake deck 389 to 414 s, ``wake_midstep.sp`` 1,160 s. The other corners
are within 10 % of these.

Levers
~~~~~~

In the plan's order, with each one's figure:

1. A clock generator of few devices whose one slow node is the gap's ramp: the redraw (123 devices),
   from 34.7 s to about 15 s a running period, and the first to run at the trapezoidal rule.
2. Fewer distinct edge times in a period: not tried in this change. The points cluster after each
   CLK edge (about 340 in the first 0.5 us) and around each gap (about 420 from 3 to 8 us and 450
   from 127 to 135 us of a period, in the 20-period run at tt).
3. A start with every loop closed and every bistable node set: done (``doc/sc_biquad.rst``). It
   makes every run start right, and it costs nothing per period.
4. Fewer devices: not tried beyond the redraw.

The solver settings, tried on a 13-period copy of the supply deck at tt (6 running, 7 asleep), six
copies at a lower priority beside the corner runs, so their analysis times are not comparable and
only the points are given. OUT is compared at every phi1 sample with the copy at the decks' settings:

.. list-table::
   :header-rows: 1

   * - settings
     - accepted points
     - largest OUT difference
   * - the decks' (``chgtol=1e-15``, ``trtol=1``, 1 us step limit)
     - 17,069
     - 0
   * - 5 us step limit
     - 14,818
     - 437 uV
   * - 20 us step limit
     - 14,357
     - 447 uV
   * - ``trtol=7`` (ngspice's default)
     - 10,914
     - 9.7 uV
   * - without ``chgtol=1e-15``
     - 11,868
     - 3.5 uV
   * - ``trtol=7`` and a 20 us step limit
     - 8,258
     - 483 uV

A longer step limit moves the samples by far more than the fit's 20 uV, and the clock generator's
own benches needed ``chgtol`` and ``trtol`` (``doc/clkgen.rst``, "Bench"); the best setting that keeps
the samples within a few microvolts saves about a third of the points, a factor of 1.4 against the
25 needed. No setting was changed.

The estimate of the plan's table at the measured costs (a = 15 s running, b = 4.6 s asleep, tt):
response and its fault 46 x 120 x a = 82,800 CPU-seconds, wake and its fault 432 a + 1,440 b =
13,100, mid-step 330 a + 100 b = 5,400, supply 155 a + 125 b = 2,900; about 104,000 CPU-seconds
against the share of 4,500, or 14.5 hours on CI's two cores. The section's rows stay out of CI. The EN
sweep of the clock generator at the three crossings was not put back either: its cost did not change
in this change, and with it CI would take about 53 of its 60 minutes (above).

Against reltol 1e-6
~~~~~~~~~~~~~~~~~~~

The same decks at tt, with ``reltol=1e-6`` added to the ``option`` line, on 2026-12-25. At that
tolerance the operating point of ``response.sp`` and ``response_dc_low.sp`` fell back to ngspice's
pseudo-transient start and lost READY (``start_error_mv`` 1200, the record void); with ``.nodeset``
on the OTAs' internal nodes from the settled run the start held (0.010 mV), and those copies are the
ones compared. ``response_dc_high.sp`` held its start without them. Each ran beside six to eight
other runs on the eight cores, so its CPU is approximate.

.. list-table::
   :header-rows: 1

   * - deck
     - CPU at reltol 1e-6 (points)
     - at reltol 1e-4
     - difference
   * - ``response.sp``
     - 3,636 s (493,009)
     - 1,192 s (146,384)
     - OUT samples apart by 3.1 uV at the first and 109 uV at the last; f0_error_pct -0.089 against
       -0.076, q_error_pct -0.20 against +0.01, notch_error_pct +0.010 against +0.022, gain40_error_db
       -0.0046 against -0.0062, gain50_error_db -0.0022 against -0.0067, model_dev_db 0.18 against
       0.91
   * - ``response_dc_high.sp``
     - 865 s (125,105)
     - 329 s (37,086)
     - OUT samples apart by 1.7 uV at the first and 33 uV at the 20th, growing about 1.6 uV a period
   * - ``response_dc_low.sp``
     - 957 s (125,365)
     - 333 s (37,164)
     - 3.1 uV at the first and 29 uV at the 20th, in the same direction
   * - both held runs, DC gain with the step record's poles at reltol 1e-4
     -
     -
     - +0.0036 dB at 1e-4, -0.0001 dB at 1e-6: 0.0037 dB, under the tenth of the row (0.02 dB)
   * - ``wake_high_p1.sp`` (with the OTAs' ``.nodeset``)
     - 1,143 s (146,214)
     - 389 s (52,531)
     - wake_error_pct 1.6281 against 1.6285; X2 asleep 0.818641 V against 0.818636 V at the end

Every figure of the response moved by less than a tenth of its limit between the two tolerances
(f0 0.013 %, Q 0.21 %, DC gain 0.0037 dB, notch 0.013 %, 0.0017 and 0.0045 dB at 40 and 50 Hz), except
the model deviation (0.73 dB against a tenth of 0.01 dB), whose worst point is beside the notch
(design review B14). The samples drift apart by about 1.4 uV a period, so over a record longer than
about 15 periods reltol 1e-4 leaves more than the 20 uV of the fit's noise test.

Clean clones at the end of this change
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`` on a clean clone at commit ``Record the section's
runs at reltol 1e-6 and mismatch samples 1 to 10 of its response at tt, and the X2 current asleep
behind the wake error`` took 2589 s, and the same on cores 2 and 3 at the next commit, ``Say which
cells were ruled out as the path of X2's current asleep`` (documents only), took 2567 s; the two ran
side by side. In each, pytest passed 406 cases with 3 expected failures in about 180 s, the spec group
took about 2050 s with 90 of its 110 items passing and the rest pending, and faults passed 5 of 5 in
about 320 s. Both ended SIGNOFF OPEN with exit code 0. The section's decks are not in either run.

The same on cores 0 and 1, alone on the machine, at commit ``Print the held runs' DC gain with its
sign, so that a swapped phase shows`` took 2273 s: pytest 406 passed with 3 expected failures, spec
90 of 110 items in 1767 s, faults 5 of 5 in 291 s, SIGNOFF OPEN with exit code 0.
