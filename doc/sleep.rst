Sleep state
===========

While EN is low the section draws no branch current and each integrating capacitor must keep its
charge, so that the output is back within 1 % of its held value 500 us after EN rises (the locked
wake row, after 40 periods asleep with VCM ± 250 mV held). Gate tunnelling of the thin-oxide
devices, not junction leakage, drains the held nodes. This page gives the sleep state that was
chosen by simulation, what it asks of the clock generator and the OTA, the leakage budget it is
held to, and the figures of both schemes that were compared.

The sleep state
---------------

The OTA outputs V1 and OUT are tied to VCM by the OTA's own sleep switch (MON and MOP in
``cells/ota.spice``), and the virtual grounds X1 and X2 float with their charge (scheme a). Every
switched capacitor has both plates on VCM, through exactly the switches that tie them to VCM in the
normal sequence: the phase-2 switches and T1's phase-1 switch. No plate floats, so the first phi1
after wake is an ordinary one.

.. list-table::
   :header-rows: 1

   * - switch
     - cell
     - normal phase
     - asleep
     - CK asleep
     - CKB asleep
   * - B1-VCM, BN-VCM, BQ-VCM, B2-VCM, TQ-VCM, T2-VCM
     - tgate
     - phi2
     - closed
     - VDD
     - VSS
   * - T1-VCM
     - tgate
     - phi1
     - closed
     - VDD
     - VSS
   * - B1-IN, BN-OUT, BQ-V1, B2-V1, and the next section's input switch on OUT
     - tgate
     - phi1
     - open
     - VSS
     - VDD
   * - T1-X1
     - vgswitch
     - phi2
     - open
     - VSS
     - VCM
   * - TQ-X1, T2-X2
     - vgswitch
     - phi1
     - open
     - VSS
     - VCM

A vgswitch's CKB drives only its two dummies, so its sleep level is free. VCM is the level to use:
the dummy beside a held node then has 14 mV across its oxide at X1 and 0.22 V at X2. VSS is
acceptable at every locked corner but nearly doubles the leakage. VDD is not allowed, because an
inverted dummy at 0.35 V puts up to 4.0 pA into the node (ff, 85 C, 1.32 V) and 0.3 to 1.9 pA at tt,
fs and ff_cold (``vgswitch_leak``). A tgate's dummies share CK and CKB with its main devices, so an
open tgate always has them on, which is one reason why no tgate may touch a held node.

The OTAs are asleep (EN low): the tail and the pair's drain N3 are tied to VCM, the bias is off and
the output is on VCM. Each ground then moves with its integrator's output. X2 sits at VCM minus the
held distance of OUT times CB over X2's whole capacitance, 0.822 V and 0.378 V on the extracted array
for IN at VCM + 250 mV and VCM - 250 mV (0.846 V and 0.354 V without plate parasitics). X1 stays
near VCM because V1 has no DC gain, but the array couples the two grounds by 0.37 pF, so X1 follows X2
by 14 mV (0.614 V and 0.586 V).

What the clock generator must do
--------------------------------

- Give the three vgswitches on virtual grounds (T1-X1, TQ-X1, T2-X2) their own CKB lines, which are
  the complements of their phases while running and sit at VCM asleep (VSS is the fallback).
- Drive T1-VCM from phi1 or sleep, and T1-X1 from phi2 and not sleep, so that T1 sits on VCM and
  not on X1 while asleep; every other phase-2 switch is closed asleep and every other phase-1 switch
  open.
- Enter sleep after a complete phi2 with both phases low, then close the sleep VCM switches, then turn
  the OTAs and the bias off (row ``sleep_order``).
- On wake, start the bias and OTAs with every switch still in its sleep state, let them bring X1 and
  X2 back to VCM, then open the VCM switches of phase 2 and give the first phi1.

What the OTA must do
--------------------

- Tie OUT to VCM asleep, as MON and MOP do today, and keep the tail and the pair's drains on VCM.
- Leak no more than its share below from INN at 0.35 to 0.85 V, with the tail and drains as asleep.
  A sleeping output must never be left floating: today's output stage sinks 0.12 nA (ff_cold) to
  1.2 nA (ss_hot) at the locked corners and 10.8 nA at ff, 85 C through MC7 and M7 with their gates
  at VSS (leakage bench, ``leak_output_*``).

Leakage budget
--------------

Half of each row is given to leakage, the rest to the OTA's own wake error and to charge injection:
1.25 mV at OUT (0.5 % of 250 mV) after 40 periods, and 0.5 mV (half of the 1 mV droop stretch row)
after 400 periods. A charge q drawn out of a virtual ground while asleep is still there when the OTA
wakes and brings that ground back to VCM, so the OTA's output takes it. For X2 that moves OUT by q/CB
at once. For X1 it moves V1 by q/CA, which reaches OUT through C2 a period at a time. The z model's
charge input of each ground (``ZModel.transfers["q_X1"]`` and ``["q_X2"]``) gives OUT at every sample
after wake. The wake row reads the last sample at or before EN + 500 us and the three after it, and
the first phi1 sample comes at most 450 us after EN, so samples 0 to 4 after wake count:

.. list-table::
   :header-rows: 1

   * - charge lost from
     - OUT at sample 0
     - OUT at sample 4
     - worst, per fC (cap typ)
   * - X2
     - q/CB
     - 0.990 q/CB
     - 0.1207 mV
   * - X1
     - q C2 / (CB (CA + CQ))
     - 4.6 times sample 0
     - 0.0243 mV

X2, beside OUT, gets two thirds of the allowance and X1 one third. X2 has half the devices of X1 but
five times its effect on OUT for each femtocoulomb, so the two shares leave about the same margin for
the same devices. The sum over both nodes then meets half the row. In scheme b the same charges
apply to OUT and V1 (a drift of OUT shows one to one, one of V1 by 0.118 at sample 4). Neither
scheme leaves a capacitor plate floating, so no other node has a share. The capacitor corner scales
every allowance (cap wcs 1.1, cap bcs 0.9). Both signs of the held value get the same current, at the
node voltages given above.

.. list-table:: Allowed current, pA, drawn out of the node or into it
   :header-rows: 1

   * - node
     - sleep
     - tt
     - ss_hot
     - ff_cold
     - sf
     - fs
     - ff, 85 C, 1.08 V
     - ff, 85 C, 1.32 V
   * - X2 (a), OUT (b): 0.822 or 0.378 V (a), 0.350 or 0.850 V (b)
     - 40 periods
     - 0.690
     - 0.759
     - 0.621
     - 0.690
     - 0.690
     - 0.621
     - 0.621
   * - X1 (a), V1 (b): 0.614 or 0.586 V (a), 0.600 V (b)
     - 40 periods
     - 1.713
     - 1.885
     - 1.542
     - 1.713
     - 1.713
     - 1.542
     - 1.542
   * - X2 (a), OUT (b)
     - 400 periods
     - 0.0276
     - 0.0304
     - 0.0248
     - 0.0276
     - 0.0276
     - 0.0248
     - 0.0248
   * - X1 (a), V1 (b)
     - 400 periods
     - 0.0685
     - 0.0754
     - 0.0617
     - 0.0685
     - 0.0685
     - 0.0617
     - 0.0617

These are charges of 6.90 fC on X2 and 17.13 fC on X1 in 40 periods, and 2.76 fC and 6.85 fC in 400
periods, at cap typ. For OUT and V1 in scheme b the current is taken on CB and CA alone, which errs
low. ``benches/sleep_wake.py`` computes the table (``budget()``).

Each node's share is split between its devices. On X2, OTA2's input pair takes a third and the one
vgswitch (T2-X2) two thirds. On X1, OTA1's pair and each of the two vgswitches take a third. Both
OTAs are one cell and the three switches one cell, so each cell must meet the tighter of its places.
Any held state inside the swing puts the grounds between about 0.3 and 0.9 V, so these figures should
hold over that range.

.. list-table:: What each device may leak at most, pA (40 periods)
   :header-rows: 1

   * - device
     - node voltage
     - tt, sf, fs
     - ss_hot
     - ff_cold and ff at 85 C
   * - OTA input pair (INN), asleep
     - 0.35 to 0.85 V (X2)
     - 0.230
     - 0.253
     - 0.207
   * - OTA input pair (INN), asleep
     - about 0.6 V (X1)
     - 0.571
     - 0.628
     - 0.514
   * - vgswitch, the side on the held node, dummies at VCM
     - 0.35 to 0.85 V (X2)
     - 0.460
     - 0.506
     - 0.414
   * - vgswitch, the side on the held node, dummies at VCM
     - about 0.6 V (X1)
     - 0.571
     - 0.628
     - 0.514

The schemes compared
--------------------

Both droop benches are built from the extracted cells: the ``sc_biquad_caps`` array with all eight
capacitors and their plate parasitics, two ``ota`` cells asleep, a ``tgate`` on every switch of a
signal node and a ``vgswitch`` on every switch of a virtual ground, as ``design/sc_biquad.toml``
lists them, and the next section's input switch on OUT. IN is held at VCM ± 250 mV and the bench
starts from the z model's DC state. The figures are those of ``signoff run signoff/sc_biquad.toml``
on 2026-12-24 (the commit that redraws the clock generator, which leaves the sleep benches as they
were), with the 0.5 um vgswitch, the 0.3 um tgate and the OTA's cascoded input stage. The rows for
the other dummy levels are from ``signoff sim signoff/sc_biquad.toml sleep_a`` on the same tree with
``--at dummy=0`` and ``--at dummy=2``, and the figures at ss, -20 C, 1.08 V from the same command with
``--corner ss_hot --at temp=-20 --at vdd=1.08``. A few figures below are marked as from the earlier
run, which was ``signoff run signoff/sc_biquad.toml --only spec`` on the sleep branch before its
merge, with the 1 um vgswitch and tgate and the OTA's earlier input pair. No command of today's tree
reproduces them.

.. list-table:: Scheme a, wake error from leakage after 40 periods (%), bound 0.5
   :header-rows: 1

   * - dummy gates asleep
     - tt
     - ss_hot
     - ff_cold
     - sf
     - fs
     - ff, 85 C, 1.08 V
     - ff, 85 C, 1.32 V
   * - VCM (chosen)
     - 0.050
     - 0.083
     - 0.133
     - 0.025
     - 0.102
     - 0.537
     - 0.533
   * - VSS
     - 0.093
     - 0.098
     - 0.249
     - 0.046
     - 0.188
     - 0.845
     - 0.844
   * - VDD
     - 0.125
     - 0.082
     - 0.840
     - 0.061
     - 0.247
     - 0.521
     - 1.746

.. list-table:: Scheme a, dummies at VCM: parts and droop
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
     - sf
     - fs
     - ff, 85 C, 1.08 V
     - ff, 85 C, 1.32 V
   * - wake error through OUT, from X2 (%)
     - 0.052
     - 0.088
     - 0.137
     - 0.025
     - 0.106
     - 0.556
     - 0.552
   * - wake error through V1, from X1 (%)
     - 0.007
     - 0.025
     - 0.021
     - 0.004
     - 0.014
     - 0.086
     - 0.086
   * - X2 droop in 40 periods, IN at VCM + 250 mV (mV)
     - -0.09
     - -0.13
     - -0.31
     - -0.03
     - -0.22
     - -1.23
     - -1.25
   * - X1 droop in 40 periods, IN at VCM + 250 mV (mV)
     - -0.12
     - -0.43
     - -0.35
     - -0.06
     - -0.26
     - -1.50
     - -1.51
   * - change of OUT after 400 periods (mV), bound 0.5 (stretch)
     - 1.23
     - 2.03
     - 3.33
     - 0.61
     - 2.52
     - 12.7
     - 12.7

At ss, -20 C, 1.08 V the wake error is 0.0065 % and the 400-period change 0.17 mV.

Scheme b ties the virtual grounds to VCM through their own switches (T1-X1, TQ-X1 and T2-X2 closed
with the top-plate VCM switches) and leaves the OTA outputs floating. In today's OTA the output's
sleep switch is part of the cell, so the bench drives the cell's VCM pin from a copy of its output,
which leaves the output floating and lets the copy feed the tail and N3. The floating outputs fall
towards VSS through the output stage's sink and the open tgates' n-wells: V1 drops by 320 to 580 mV
and OUT by 190 to 840 mV in 40 periods.

.. list-table:: Scheme b, wake error after 40 periods (%) and change of OUT after 400 periods (mV)
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
     - sf
     - fs
     - ff, 85 C, 1.08 V
     - ff, 85 C, 1.32 V
   * - wake error
     - 156
     - 331
     - 97
     - 108
     - 278
     - 332
     - 332
   * - change of OUT, 400 periods
     - 833
     - 828
     - 822
     - 832
     - 833
     - 830
     - 830

Scheme b would spare the OTA's input pair any leakage budget, but its held nodes carry the output
stage (0.12 to 10.8 nA) and tgates (up to -4.3 pA at ff, 85 C, 1.32 V) instead. It misses by a factor
of 190 to 660 and is kept as stretch rows only.

Where the budget is missed
--------------------------

Scheme a with its dummies at VCM meets the 0.5 % bound at every locked corner, the closest being
ff_cold at 0.133 % (a margin of nearly four). It misses at ff, 85 C, 1.08 V and 1.32 V with 0.537 %
and 0.533 %, 1.07 times the bound and well inside the 1 % row. The row ``sleep_wake_ff_hot`` stays
in and is pending. The 400-period change misses its 0.5 mV everywhere (0.61 mV at sf to 12.7 mV at
ff, 85 C).

The leakage bench shows where the charge goes at ff, 85 C, dummies at VCM, extracted cells:

.. list-table:: Leakage of each device at its node, pA (positive drawn out of the node)
   :header-rows: 1

   * - device and node
     - tt
     - ss_hot
     - ff_cold
     - sf
     - fs
     - ff, 85 C
     - share at cap bcs
   * - vgswitch, X2 at 0.846 V
     - 0.105
     - 0.200
     - 0.259
     - 0.053
     - 0.210
     - 0.879
     - 0.414
   * - vgswitch, X2 at 0.354 V
     - 0.007
     - 0.089
     - 0.017
     - 0.004
     - 0.014
     - 0.121
     - 0.414
   * - vgswitch, X1 at 0.600 V
     - 0.033
     - 0.138
     - 0.084
     - 0.017
     - 0.068
     - 0.373
     - 0.514
   * - OTA pair, INN at 0.846 V
     - 0.016
     - 0.006
     - 0.044
     - 0.006
     - 0.043
     - 0.404
     - 0.207
   * - OTA pair, INN at 0.354 V
     - -0.021
     - -0.007
     - -0.059
     - -0.010
     - -0.045
     - -0.164
     - 0.207

At its high level X2 loses about 1.3 pA (leakage bench at 0.846 V) against 0.62 pA. These are the
means that close the gap, with figures:

- Narrower vgswitches. The main device's overlap on the held node gives almost all of a vgswitch's
  leakage (1.94 of 2.08 pA at 0.845 V in a device-level run of the 1 um switch at the time of the
  earlier run, dummy gates at VCM), and it scales with width. In the earlier run, the droop bench on
  the schematic cells at ff, 85 C, 1.32 V, with the vgswitch redrawn in a scratch copy (not kept),
  gave 1.34 % with the 1 um switch, 0.61 % with 0.3 um and 0.15 um dummies and 0.46 % with 0.15 um
  throughout, about 1.5 times the extracted figure. The vgswitch is now 0.5 um, as narrow as its
  on-resistance row allows (``doc/switches.rst``), and together with the OTA's new input stage that
  took the extracted figure at 1.32 V from 0.90 % to 0.53 %.
- A smaller leak from the input pair. The pair takes 0.40 pA against 0.21 pA at X2's high level. A
  PMOS pair does not help by itself: device-level runs of two 0.3 / 0.5 um devices at ff, 85 C, made
  at the time of the earlier run and not kept, gave 0.29 pA (NMOS, source and drain at VCM) against
  0.49 pA (PMOS, source, drain and n-well at VCM) at 0.82 V, and -0.07 against -0.63 pA at 0.38 V.
  With source, drain and well all on the node the PMOS pair gave no current in the model, which has
  no n-well diode, and the NMOS pair 0.05 to 0.09 pA. A pair whose tail, drains and well follow INN
  asleep therefore leaks least, but the other half of the pair then leaks from its gate on VCM into
  the shared tail.
- Larger integrating capacitors. Scaling CB, C2 and CK together by k keeps the response and divides
  the X2 part by k. Today's leakage needs k = 1.34 (CB 149 units, about 40 units more in the array).

The 400-period change needs 1.2 (sf) to 25 times (ff, 85 C) less leakage than today, so the droop
stretch row stays out of reach with these devices.

Benches
-------

``benches/make_sleep_benches.py`` types out the three decks from ``design/sc_biquad.toml`` and the
array's schematic, and says so in their first line. Run it after a change of either, and commit the
decks with it.

``benches/sleep_a.sp`` and ``benches/sleep_b.sp`` hold four copies of the section (both signs, 40
and 400 periods asleep). The OTAs run for 4 periods holding the .ic state, sleep, and wake with every
switch left as it was asleep, so V1 and OUT one period after wake show the charge the grounds lost.
Each copy prints the held distance, the droop of its held nodes and their level asleep, and the
change of V1 and OUT at wake. The post script ``benches/sleep_wake.py`` carries those changes
through the z model to samples 0 to 4 and prints ``wake_pct`` (40 periods), ``droop_mv`` (400
periods) and each one's parts through V1 and OUT. ``benches/sleep_leak.sp`` holds every device of a
held node at its sleep voltage with a source and prints its current (``leak_*_pa``). All three take
the dummy level as ``dummy`` (0 VSS, 1 VCM, 2 VDD), for example::

   signoff sim signoff/sc_biquad.toml sleep_a --corner ff_cold --at temp=85 --at vdd=1.08 --at dummy=0

Three workarounds in these decks are unusual:

- The kit's cap_cmim has 55 mohm in series with each unit. At time steps of tens of us that
  resistor's current is the difference of two node voltages equal to within rounding, and a
  floating node of 111 units drifts by 6 mV in 10 ms with no device on it. The droop decks raise it to
  1 kohm in every unit of the array with ``alter`` (names x0 up, as Magic numbers the array's units;
  8 ns with CB and nothing at DC). A deck run with ``--schematic`` needs the schematic's names instead.
- ngspice finds no operating point for several sleeping OTAs at some corners and falls back on
  currents of nA, so the leakage bench starts from zero (``uic``) and averages each current from 1
  to 2 ms.
- The current tolerance is 1 fA (abstol) instead of 1 pA.
- ngspice evaluates devices on two threads unless its control block says ``set num_threads=1``,
  whatever OMP_NUM_THREADS says, so every deck does.

Magic gives each shorted dummy of the extracted vgswitch the guard ring's diffusion as its source
(as = 2.12 pm2, ps = 14.8 um, against 0.11 pm2 drawn). In device-level runs of the 0.5 um dummy of
the 1 um switch at the time of the earlier run (as = 2.24 pm2, not kept), at ff, 85 C with the gate
at VCM, that area added 0.07 pA to a dummy at 0.38 V, 0.10 pA at 0.6 V and 0.12 pA at 0.82 V. That
was 6 % of X2's leakage at its high level and about 40 % of the small figure at its low level in the
earlier run, and about 9 % and 60 % of today's (1.3 and 0.12 pA), so the extracted figures err high,
most where the gate part is smallest.

Rows
----

The rows are in ``signoff/sc_biquad.toml`` under "Sleep state". ``sleep_wake`` (at most 0.5 % at every
corner) and ``sleep_wake_ff_hot`` (the same at ff, 85 C, 1.08 and 1.32 V through ``corners = ["ff_cold"]``
and ``at``) are project rows of scheme a. The 400-period change of scheme a, both figures of scheme b
and each device's share of the leakage bench are stretch rows, the first because the droop row it is
taken from is a stretch row. A signoff run of the sleep rows costs about 14 CPU-minutes (sleep_a and
sleep_b about 60 s a run each in ``signoff sim`` on 2026-12-24, seven runs each).

What the tests cover
--------------------

``tests/test_sleep.py`` checks that the committed decks equal a fresh run of the generator, that
every switched plate is tied to VCM or held in both schemes, and the z model's charge responses
against q/CB and q C2 / (CB (CA + CQ)). It checks the budget against the plan's example (0.69 pA on
X2 at tt) and its capacitor-corner scaling, that leakage at the allowance takes exactly its share of
the row and 1 % more exceeds it, the worse sign in both orders, the five-sample window, and missing,
garbled and zero inputs. The droop bench on the schematic at ff, 85 C, 1.32 V is compared with I t / C
from the leakage bench at one point: X2 drooped 1.93 mV against 1.98 mV by hand, X1 1.66 mV against
1.70 mV, and OUT and V1 moved at wake by 2.01 and 1.77 mV against 2.02 and 1.75 mV. With the kit's
55 mohm left in the units the same test read 7.99 mV on X2 in the earlier run and failed, and a
floating node of 111 units with no device drifts 6.1 mV in 10 ms with 55 mohm and 0.0002 mV with
1 kohm.
