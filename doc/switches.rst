Switches
========

Every switch of the section is one of two cells. ``vgswitch`` is an NMOS switch with a half-size
NMOS dummy on each side, and sits on the virtual grounds (T1 to X1, TQ to X1 and T2 to X2). While
the section sleeps, whatever it leaks drains the charge that the integrators hold. ``tgate`` is a
transmission gate with half-size NMOS and PMOS dummies, and takes every other switch. Both cells are
drawn by ``quagen/primitives/tgate.py`` from ``layout/vgswitch.py`` and ``layout/tgate.py``, and
their schematics are ``cells/vgswitch.spice`` and ``cells/tgate.spice``.

Ports
-----

The ports and their layers did not change when the switches were narrowed.

======  ========  ======  ============================================================
port    vgswitch  tgate   function
======  ========  ======  ============================================================
A, B    Metal2    Metal2  switch terminals
CK      Metal3    Metal3  main NMOS gate, and in the tgate the PMOS dummies' gates
CKB     Metal3    Metal3  NMOS dummies' gates, and in the tgate the main PMOS gate
VDD     none      Metal1  N-well and its ntap ring
VSS     Metal1    Metal1  ptap ring and NMOS bulk
======  ========  ======  ============================================================

Each dummy has its source and drain on the terminal it sits beside, so that it takes back the
channel charge the switch releases to that side when it opens.

Sizes
-----

========  ====================  ===================  ===============  ===============
cell      main device, W / L    each dummy, W / L    cell, now        cell at 1 um
========  ====================  ===================  ===============  ===============
vgswitch  NMOS, 0.5 / 0.13 um   NMOS, 0.25 / 0.13    10.73 x 4.68 um  10.55 x 5.18 um
tgate     NMOS and PMOS, each   NMOS and PMOS, each  11.72 x 8.31 um  11.66 x 9.71 um
          0.3 / 0.13 um         0.15 / 0.13
========  ====================  ===================  ===============  ===============

The gate leakage that drains a held node grows with the width of every gate on it, so both switches
are as narrow as their on-resistance row allows. The kit's least device width is the Activ width
rule Act_a, 0.15 um, and its least gate length is Gat_a, 0.13 um (both from ``quagen.kit.rules()``;
the MOS models have the same wmin of 0.15 um). The dummies are half the main width, so the
narrowest switch is 0.30 um. ``quagen.primitives.tgate.dummy_width()`` refuses a width whose
dummies would be under Act_a, or off the 5 nm grid, because the PCell rounds such a width down.

The on-resistance rows allow 4.5 Mohm. A 2-unit capacitor (149 fF) is charged through a switch on
each plate, and the switches get a tenth of a 125 us phase to settle to 1e-4, which is 9.2 time
constants of 2 Ron C. The highest on-resistance is at the crossing ss, -20 C, 1.08 V, where the
NMOS at VCM has 0.48 V of gate drive and sits near its threshold. There the 1 um vgswitch measured
1.30 Mohm. The resistance grows faster than 1/W in narrow devices. A schematic sweep of the width at
this crossing, which was not kept, gave 7.96 Mohm at 0.30 um, 4.43 Mohm at 0.45 um and 3.77 Mohm at
0.50 um. 0.45 um would leave under 2 %, so the vgswitch is 0.5 um wide.

The extracted vgswitch measures 3.77 Mohm at this crossing with B 10 mV below VCM. The 0.73 Mohm
(16 %) left under the bound holds for that drop only. Extraction does not use any of that margin
today: signoff extracts only capacitance for these cells, and the extracted and schematic figures
agree to four digits (3.772 Mohm). The margin is meant for the section's wiring once it is
extracted with resistance, and a few hundred ohms of metal would use under 0.1 % of it.

The tgate conducts through both devices in mid-range and reaches only 0.68 Mohm at the least width,
so it is drawn at 0.30 um.

Note that the rows are nominal. Over 40 mismatch samples at the same crossing (stretch rows
``tgate_ron_cold_mismatch`` and ``vgswitch_ron_cold_mismatch``) the tgate stays at or under
1.45 Mohm, but the 0.5 um vgswitch spreads from 0.96 to 14.4 Mohm on the extracted cell, and 18 of
its 40 samples are above 4.5 Mohm. On the schematic, with its own draws, the worst of 40 samples was
9.26 Mohm at 0.5 um, 6.51 Mohm at 0.6 um, 3.76 Mohm at 0.8 um and 2.48 Mohm at 1 um. A vgswitch that
meets the bound in every sample therefore needs about 0.8 um, which raises its gate leakage by
about 1.6 times. The worst sample, 14.4 Mohm, settles a 2-unit capacitor to 1e-4 in about 40 us of
the 125 us phase.

Layout
------

A device narrower than its contacts (0.30 um) is drawn by the PCell with 0.3 x 0.3 um diffusion
under each contact, so that its diffusion is longer than that of a wider device (0.87 against
0.81 um), and its Metal1 strips stop 20 nm above its lower edge. To draw such dummies, the
primitive now does the following:

- it takes the device pitch from the widest device of both rows;
- it centres every gate on the pitch, so that the gate stubs of the NMOS and PMOS rows stay evenly
  interleaved;
- it runs each bridge stub up over the whole Metal1 strip of the device it joins.

``tests/test_cell_layout.py`` builds both variants at 0.3, 0.5 and 1 um and checks the spacing of
Activ, Metal1, Metal2 and Metal3 against Act_b, M1_b and Mn_b, and that every device terminal is on
one of the two bridges of its row. The same test failed on the previous primitive at 0.3 and
0.5 um. Built with that primitive, the narrow cells had Act.b, M1.b, M1.d and M2.b errors in the
kit's deck, and LVS found their dummies open.

On-resistance
-------------

The vgswitch is measured with A at VCM and B 10 mV below it. Its resistance rises steeply with the
lower terminal's level, so it is higher with B at or above VCM. The tgate is the worst over 0.1 to
1.1 V. Figures are in kohm (k) and Mohm (M), and the bound is 4.5 Mohm everywhere.

==================  ===============  =============  ============  ==========
corner or crossing  vgswitch 0.5 um  vgswitch 1 um  tgate 0.3 um  tgate 1 um
==================  ===============  =============  ============  ==========
tt                  24.2 k           10.5 k         29.7 k        7.9 k
ss_hot              373.2 k          142.3 k        113.6 k       24.8 k
ff_cold             6.1 k            2.8 k          11.4 k        3.5 k
sf                  35.7 k           14.8 k         28.8 k        7.7 k
fs                  17.1 k           7.6 k          30.3 k        8.2 k
ss, -20 C, 1.08 V   3.77 M           1.30 M         677.9 k       117.6 k
ff, 85 C, 1.08 V    35.0 k           16.0 k         18.3 k        5.5 k
ff, 85 C, 1.32 V    5.5 k            2.5 k          9.4 k         2.9 k
==================  ===============  =============  ============  ==========

Charge injection
----------------

The step on 150 fF when the switch opens at VCM with a 200 ps edge, in mV. The bound is ±0.5 mV for
the cell. "Bare" is the same main device with no dummies. Narrower switches release less charge,
and with their dummies both cells stay under a third of the bound.

vgswitch:

==================  =========  =========  ==========  ==========
corner or crossing  cell, new  bare, new  cell, 1 um  bare, 1 um
==================  =========  =========  ==========  ==========
tt                  +0.115     -2.53      +0.324      -5.02
ss_hot              +0.100     -2.21      +0.291      -4.39
ff_cold             +0.136     -2.88      +0.368      -5.72
sf                  +0.112     -2.47      +0.322      -4.92
fs                  +0.118     -2.59      +0.327      -5.14
ss, -20 C, 1.08 V   +0.100     -2.20      +0.292      -4.38
ff, 85 C, 1.08 V    +0.107     -2.43      +0.296      -4.82
ff, 85 C, 1.32 V    +0.138     -2.89      +0.371      -5.73
==================  =========  =========  ==========  ==========

tgate:

==================  =========  =========  ==========  ==========
corner or crossing  cell, new  bare, new  cell, 1 um  bare, 1 um
==================  =========  =========  ==========  ==========
tt                  -0.155     -0.32      -0.162      -0.91
ss_hot              -0.142     -0.34      -0.146      -1.04
ff_cold             -0.166     -0.26      -0.170      -0.69
sf                  -0.160     -0.25      -0.164      -0.68
fs                  -0.151     -0.39      -0.160      -1.14
ss, -20 C, 1.08 V   -0.143     -0.34      -0.147      -1.04
ff, 85 C, 1.08 V    -0.138     -0.37      -0.141      -1.08
ff, 85 C, 1.32 V    -0.163     -0.25      -0.167      -0.64
==================  =========  =========  ==========  ==========

Leakage in sleep
----------------

``benches/vgswitch_leak.sp`` and ``benches/tgate_leak.sp`` hold terminal A on a node driven by a
voltage source at 0.35, 0.6 or 0.85 V, which is VCM and VCM ± 0.25 V, with B on VCM as in sleep,
where the switched plate is tied to VCM. A second instance holds both A and B on the node. The
operating point is solved with gmin = 1e-18, and each bench prints the current drawn out of the
held node in pA. A positive figure is charge leaving the node. In every run the main gate is off.
The vgswitch's dummy gates (CKB) are low, at VDD or at VCM. The tgate has CK low and CKB at VDD, so
its NMOS dummies are high and its PMOS dummies low, because its dummies share the main gates' ports.

Each table gives the new figure and, in parentheses, the figure of the 1 um cells. With the dummy
gates low or at VCM, no vgswitch device connects to VDD, so its two ff 85 C rows are equal. For
scale, 1 pA for 10 ms moves CA (4.85 pF) by 2.06 mV, 0.82 % of a 250 mV held value.

vgswitch, A held and B on VCM, dummy gates low:

==================  ==============  ==============  ==============
corner or crossing  0.35 V          0.6 V           0.85 V
==================  ==============  ==============  ==============
tt                  +0.016 (+0.03)  +0.067 (+0.13)  +0.209 (+0.40)
ss_hot              +0.092 (+0.12)  +0.151 (+0.21)  +0.243 (+0.38)
ff_cold             +0.043 (+0.08)  +0.172 (+0.33)  +0.517 (+1.00)
sf                  +0.008 (+0.02)  +0.033 (+0.06)  +0.105 (+0.20)
fs                  +0.033 (+0.06)  +0.137 (+0.26)  +0.419 (+0.81)
ff, 85 C, 1.08 V    +0.186 (+0.29)  +0.609 (+1.09)  +1.570 (+2.94)
ff, 85 C, 1.32 V    +0.186 (+0.29)  +0.609 (+1.09)  +1.570 (+2.94)
==================  ==============  ==============  ==============

vgswitch, A held and B on VCM, dummy gates at VCM:

==================  ==============  ==============  ==============
corner or crossing  0.35 V          0.6 V           0.85 V
==================  ==============  ==============  ==============
tt                  +0.007 (+0.01)  +0.033 (+0.06)  +0.107 (+0.21)
ss_hot              +0.088 (+0.12)  +0.138 (+0.19)  +0.202 (+0.30)
ff_cold             +0.016 (+0.03)  +0.084 (+0.17)  +0.264 (+0.52)
sf                  +0.003 (+0.01)  +0.017 (+0.03)  +0.054 (+0.10)
fs                  +0.013 (+0.03)  +0.068 (+0.13)  +0.214 (+0.42)
ff, 85 C, 1.08 V    +0.115 (+0.16)  +0.373 (+0.64)  +0.893 (+1.63)
ff, 85 C, 1.32 V    +0.115 (+0.16)  +0.373 (+0.64)  +0.893 (+1.63)
==================  ==============  ==============  ==============

vgswitch, A held and B on VCM, dummy gates at VDD:

==================  ===============  ==============  ==============
corner or crossing  0.35 V           0.6 V           0.85 V
==================  ===============  ==============  ==============
tt                  -0.312 (-1.17)   +0.003 (-0.04)  +0.100 (+0.20)
ss_hot              +0.052 (-0.01)   +0.135 (+0.18)  +0.200 (+0.29)
ff_cold             -1.943 (-8.18)   -0.193 (-1.06)  +0.231 (+0.44)
sf                  -0.155 (-0.57)   +0.003 (-0.01)  +0.051 (+0.10)
fs                  -0.609 (-2.38)   +0.000 (-0.11)  +0.200 (+0.39)
ff, 85 C, 1.08 V    -0.594 (-2.42)   +0.294 (+0.42)  +0.854 (+1.56)
ff, 85 C, 1.32 V    -4.047 (-14.94)  -0.274 (-1.67)  +0.796 (+1.41)
==================  ===============  ==============  ==============

vgswitch, A and B held, dummy gates low:

==================  ==============  ==============  ==============
corner or crossing  0.35 V          0.6 V           0.85 V
==================  ==============  ==============  ==============
tt                  +0.033 (+0.06)  +0.133 (+0.26)  +0.417 (+0.81)
ss_hot              +0.184 (+0.25)  +0.301 (+0.43)  +0.486 (+0.75)
ff_cold             +0.086 (+0.17)  +0.344 (+0.67)  +1.033 (+2.01)
sf                  +0.016 (+0.03)  +0.066 (+0.13)  +0.209 (+0.40)
fs                  +0.068 (+0.13)  +0.273 (+0.53)  +0.837 (+1.63)
ff, 85 C, 1.08 V    +0.435 (+0.72)  +1.218 (+2.18)  +3.140 (+5.88)
ff, 85 C, 1.32 V    +0.435 (+0.72)  +1.218 (+2.18)  +3.140 (+5.88)
==================  ==============  ==============  ==============

vgswitch, A and B held, dummy gates at VCM:

==================  ==============  ==============  ==============
corner or crossing  0.35 V          0.6 V           0.85 V
==================  ==============  ==============  ==============
tt                  +0.014 (+0.03)  +0.067 (+0.13)  +0.214 (+0.42)
ss_hot              +0.178 (+0.23)  +0.276 (+0.38)  +0.403 (+0.59)
ff_cold             +0.033 (+0.07)  +0.169 (+0.33)  +0.527 (+1.03)
sf                  +0.007 (+0.01)  +0.034 (+0.06)  +0.108 (+0.21)
fs                  +0.028 (+0.05)  +0.135 (+0.26)  +0.428 (+0.84)
ff, 85 C, 1.08 V    +0.292 (+0.44)  +0.746 (+1.28)  +1.785 (+3.27)
ff, 85 C, 1.32 V    +0.292 (+0.44)  +0.746 (+1.28)  +1.785 (+3.27)
==================  ==============  ==============  ==============

vgswitch, A and B held, dummy gates at VDD:

==================  ===============  ==============  ==============
corner or crossing  0.35 V           0.6 V           0.85 V
==================  ===============  ==============  ==============
tt                  -0.624 (-2.35)   +0.005 (-0.08)  +0.200 (+0.39)
ss_hot              +0.104 (-0.02)   +0.270 (+0.37)  +0.400 (+0.58)
ff_cold             -3.886 (-16.36)  -0.386 (-2.11)  +0.461 (+0.88)
sf                  -0.309 (-1.14)   +0.007 (-0.03)  +0.101 (+0.20)
fs                  -1.217 (-4.75)   +0.001 (-0.21)  +0.399 (+0.78)
ff, 85 C, 1.08 V    -1.126 (-4.70)   +0.588 (+0.85)  +1.708 (+3.12)
ff, 85 C, 1.32 V    -8.032 (-29.75)  -0.547 (-3.35)  +1.592 (+2.81)
==================  ===============  ==============  ==============

tgate, A held and B on VCM, CK low and CKB at VDD:

==================  ===============  ==============  ===============
corner or crossing  0.35 V           0.6 V           0.85 V
==================  ===============  ==============  ===============
tt                  -0.142 (-1.38)   +0.038 (+0.21)  +0.243 (+1.76)
ss_hot              -1.782 (-7.09)   -1.047 (-4.36)  -0.271 (-1.31)
ff_cold             -0.583 (-8.77)   +0.032 (-0.47)  +0.554 (+4.16)
sf                  -0.144 (-0.92)   +0.068 (+0.51)  +0.369 (+2.95)
fs                  -0.194 (-2.50)   +0.028 (+0.01)  +0.220 (+1.25)
ff, 85 C, 1.08 V    -2.457 (-11.20)  -0.901 (-3.25)  +3.744 (+11.56)
ff, 85 C, 1.32 V    -4.304 (-27.14)  -1.929 (-8.57)  +0.099 (+2.92)
==================  ===============  ==============  ===============

tgate, A and B held, CK low and CKB at VDD:

==================  ===============  ===============  ===============
corner or crossing  0.35 V           0.6 V            0.85 V
==================  ===============  ===============  ===============
tt                  -0.284 (-2.75)   +0.073 (+0.42)   +0.483 (+3.52)
ss_hot              -3.693 (-14.33)  -2.271 (-8.92)   -0.782 (-2.94)
ff_cold             -1.166 (-17.55)  +0.063 (-0.94)   +1.107 (+8.31)
sf                  -0.289 (-1.84)   +0.134 (+1.01)   +0.733 (+5.89)
fs                  -0.387 (-5.00)   +0.053 (+0.01)   +0.438 (+2.50)
ff, 85 C, 1.08 V    -5.013 (-22.42)  -2.007 (-6.73)   +1.588 (+12.00)
ff, 85 C, 1.32 V    -8.722 (-54.32)  -4.065 (-17.38)  -0.070 (+5.54)
==================  ===============  ===============  ===============

With its dummy gates low or at VCM, the narrower vgswitch leaks 1.3 to 1.9 times less than the
1 um one. It falls short of the width ratio of two at 85 C, because there the junction part, which
Magic overstates (see below), is not smaller in the narrow cell. With its dummies high, its largest
figure falls about four times, from -14.9 to -4.0 pA. The tgate's largest figures fall from -27.1 to
-4.3 pA (ff 85 C, 1.32 V) and from -8.8 to -0.6 pA (ff_cold), mostly because its PMOS junctions in
the N-well, which dominate at 85 C, are smaller.

Gate levels in sleep
--------------------

These levels are a requirement on the clock generator.

- vgswitch: CK low, and CKB at VCM. VCM leaks less than CKB low at every corner, crossing and node
  voltage, and has the smallest worst case: 0.89 pA at ff 85 C and 0.85 V, against 1.57 pA with CKB
  low. CKB low is the second choice. CKB high must be avoided. It is smaller at a few points near
  0.6 V, where the currents of the main gate and the inverted dummy cancel, but the inverted dummy
  on the held node draws up to 4.0 pA into a node at 0.35 V (ff 85 C, 1.32 V) and 1.9 pA at
  ff_cold.
- tgate: CK low and CKB at VDD, its only off state.

Note that the vgswitch's CKB in sleep differs from the tgates' CKB, which must stay high to keep
their PMOS off, so the clock generator must drive the vgswitch's CKB as a line of its own. The
tgate's dummies follow its main gates through the same ports. Separate dummy ports for the tgate
would change little: in a schematic comparison at ff 85 C, 1.32 V, which was not kept, holding its
dummies off or at VCM moved the figures by at most 1.3 pA, because its PMOS junctions set them.

Extraction and the leakage figures
----------------------------------

Magic gives each shorted dummy a guard ring's diffusion as its source area: as=2.12p ps=14.8u on a
0.25 um vgswitch dummy whose drain is 0.11p, and as=4.48p ps=30.4u on one 0.15 um dummy of each
tgate terminal. The area lands on the dummy's own terminal, so the extracted held node carries too
much junction. This matters only where junction leakage counts, at 85 C. The extracted decks were
run again with each device's source area and perimeter set to those of its drain, once and not
kept. At ss_hot and at ff 85 C the vgswitch figures then fell by 0.05 to 0.11 pA with A held
(0.11 to 0.22 pA with both held), which is up to 60 % of the figure at ss_hot with the dummies low
(0.092 pA becomes 0.037 pA at 0.35 V). The tgate figures moved by -0.10 to -0.24 pA, since the
inflated NMOS junction to VSS hides part of the PMOS junction current into the node. At 27 C and
-20 C the change was under 0.002 pA.

The schematic overstates gate tunnelling instead. The models lengthen the gate overlap by 9 nm when
pre_layout = 1 (29.4 against 20.4 nm), and with the gate low the current flows through that
overlap, so the schematic figures at 0.85 V are 1.3 to 1.4 times the extracted ones (for example
2.07 against 1.57 pA at ff 85 C with the dummies low, from ``signoff sim`` with ``--schematic``).

Hand check
----------

``tests/test_injection_hand.py`` checks one leakage figure against gate area times the model's
tunnelling density. The schematic vgswitch holds both terminals at 0.85 V with every gate low, at
ff, 85 C, 1.32 V. With the gate low the channel is off, so the current tunnels where the gate
overlaps source and drain, and the area is each device's width times the model's overlap length on
both edges (0.0588 um2). The density, 64.3 A/m2 of overlap, comes from the gate current of a single
10 um x 1 um NMOS in its own operating point at the same bias. The hand figure is 3.78 pA against
4.14 pA simulated, and the test allows 25 %, so a factor of two fails.

Runs
----

- New figures of the table rows, the ss -20 C and ff 85 C rows and both mismatch rows:
  ``signoff run signoff/sc_biquad.toml --only drc,lvs,pex,spec`` at commit ``Print the switches'
  on-resistance over 40 mismatch samples at ss -20 C 1.08 V`` (DRC, LVS and PEX passed).
- Figures of the 1 um cells: the same command at commit ``Measure the leakage of both switch cells
  from a held node, and their on-resistance at ss -20 C``.
- Crossings without a row (on-resistance at ff 85 C, charge injection at all three crossings), at
  both commits: ``signoff sim signoff/sc_biquad.toml BENCH --corner ss_hot --at temp=-20`` and
  ``signoff sim signoff/sc_biquad.toml BENCH --corner ff_cold --at temp=85 --at vdd=1.08,1.32``.
- Schematic mismatch spread for other widths: ``signoff sim signoff/sc_biquad.toml vgswitch_ron
  --samples 40 --schematic`` with the widths of ``cells/vgswitch.spice`` changed in a scratch copy.
