Bias
====

The ``bias`` cell gives the section's two OTAs their bias current. It is a MOS-only self-cascode
current reference with a start-up path, two PMOS outputs that source about 26 nA each from VDD into
the OTAs' IBIAS pins, a RUN input that turns every branch off, and a READY output that rises once the
outputs have settled after RUN rises. It has no resistor and no ideal element, and every device is an
sg13_lv_nmos, sg13_lv_pmos or cap_cmim PCell of the kit. The schematic is ``cells/bias.spice`` and the
layout generator ``layout/bias.py``.

Circuit
-------

.. code-block:: text

     VDD ──┬───────────┬────────────────┬──────────────┬────────────┐
           │ M3 (diode) │ M4 (2 fingers) │ M5           │ MO1, MO2   │  PMOS, gates on VP
     VP ───┤            │                │              │            │
           │            VN               VH             IB1, IB2     │
      MC2 ─┤ (gate VH)  │                │
           │ D2         M1 (diode)       MH (diode)
    M2 x8 ─┤ (gate VN)  │                │ VG
           │            │                MG x6 in series (gates VG)
           X ───────────┼────────────────┘
           │            │
    MR x6 ─┤ (gates VG) │
     VSS ──┴────────────┘

The PMOS mirror copies the current of its diode M3 into every branch. M1 carries twice the current
of the eight fingers of M2, whose sources sit on X, so the pair sets X to VX = U_T ln 16 in weak
inversion (72 mV at 27 C). MR and MG form a self-cascode on one gate VG: MG is a diode from VG to X
that carries the current I of M5's branch, and MR, from X to VSS, carries I from MG and I from
M2. With MR and MG of equal size this puts them in moderate inversion at a level x that depends only
on the ratios. In the ACM model, with F(i) = sqrt(1 + i) − 2 + ln(sqrt(1 + i) − 1), the two
branches agree where

    F(2I / I_S1) − F(I / (8 I_S1)) = F(3x) − F(x),   x = I / I_SG

with I_S1 the specific current of one M1 finger and I_SG that of MG's six fingers in series. For a
pair in weak inversion x is 8.6, so I = 8.6 I_SG = 8.6 μ n C'ox U_T² (W / L)_G / 2. The threshold
voltage drops out, and the current grows with temperature only about as T to the half (U_T² against
the mobility), from 22.5 nA at ss, −20 C to 29.0 nA at ff, 85 C.

MC2 cascodes M2 from the diode MH, which sits over MG, so that M2's drain does not follow VDD. Without
it the current moved 10 % between 1.08 V and 1.32 V at ff, 85 C (a schematic run of an earlier core),
because the long NMOS in weak inversion still shows 30 % of current per volt of drain voltage there.
With it the output moves 1.1 % between the two supplies.

Output current and the OTA
--------------------------

The OTA's rows were tuned at 20 nA from an ideal source. The OTA benches were run again with the ideal
source at eight currents, at every corner and crossing on the extracted netlist (``signoff sim
signoff/sc_biquad.toml ota_gain ota_settle ota_wake ota_supply --corner tt,ss_hot,ff_cold,sf,fs --at
ibias=...`` at commit ``Name the commit of the eight-core CI run``). Every OTA row holds from 16 nA to
40 nA. At 14 nA the unity-gain frequency at ss_hot is 36.8 kHz against 40 kHz. The wake rows at ff,
85 C fail at every current, as they did at 20 nA, because the pair's own gate leakage drains the held
node. The table gives the worst figure over the locked corners and the crossings.

.. list-table::
   :header-rows: 1

   * - IBIAS (nA)
     - 14
     - 16
     - 17
     - 20
     - 24
     - 28
     - 34
     - 40
   * - DC gain, worst of the three rows (dB), ≥ 70
     - 80.6
     - 81.5
     - 82.0
     - 83.2
     - 84.5
     - 85.3
     - 85.5
     - 85.6
   * - unity-gain frequency (kHz), ≥ 40
     - 36.8
     - 41.6
     - 44.0
     - 51.0
     - 60.3
     - 69.3
     - 82.6
     - 95.6
   * - phase margin (deg), ≥ 45
     - 51.7
     - 51.7
     - 51.7
     - 51.4
     - 51.0
     - 50.5
     - 49.8
     - 49.1
   * - settling, worse step (us), ≤ 60
     - 44.1
     - 39.3
     - 37.4
     - 32.5
     - 30.2
     - 26.8
     - 22.9
     - 20.1
   * - supply running (uA), ≤ 0.5
     - 0.145
     - 0.164
     - 0.173
     - 0.201
     - 0.238
     - 0.275
     - 0.331
     - 0.386
   * - wake error without ff, 85 C (%), ≤ 0.1
     - 0.048
     - 0.048
     - 0.048
     - 0.047
     - 0.047
     - 0.047
     - 0.047
     - 0.047

The bias rows therefore hold each output between 16 nA and 40 nA at every corner and crossing and
over 40 mismatch samples at tt. The outputs sit near the geometric middle of that range, about
26 nA at tt, so that the corners (−14 % to +11 %) and the mismatch (σ of 9 %) have room on both
sides.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - function
   * - VDD, VSS
     - 1.2 V and ground
   * - RUN
     - high runs the bias, low turns every branch off (the clock generator's RUN)
   * - IB1, IB2
     - about 26 nA each, sourced from VDD into an OTA's IBIAS pin; off while RUN is low
   * - READY
     - rises when the outputs have settled after RUN rises, falls when RUN falls

All ports are Metal4 columns at the right of the cell.

Start-up
--------

A self-biased reference can rest with no current at all, and at low current it moves slowly, because
its gates of about a picofarad charge with nanoamperes. The start-up senses the core and kicks it:

- The chain MU, six PMOS fingers of 0.15 / 10 um in series with their gates on VH, pulls S up from
  the switched supply SU. VH is near VSS while no current flows.
- MD, three fingers of M1's size on VN, pulls S down once M1 carries current. Running, MD can sink
  about four times what MU passes at ff, 1.32 V, where MU is strongest, so S is a few millivolts.
- While S is high, MS1, a stack of two short NMOS devices, pulls VP to VSS. The PMOS mirror then
  passes up to about 0.2 uA for about a microsecond, which charges VN, VH and VG at once, until MD
  takes S down.

MS1 pulls VP to VSS and not towards VN or VH. Into VN the kick turned MD on at once and ended while VH
and VG were still low, and into VH it could not take VP below VH, while at ss, −20 C VP settles 0.1 V
below VH. Both left the core to climb from a few nanoamperes for 20 to 40 us on the extracted netlist.
MU runs continuously while the core runs, 7 nA at tt and up to 40 nA at ff, 1.32 V. The NMOS switches
are of the least length, and those with the whole supply across them asleep (MS1 and the NMOS of the RUN
inverter and of the first inverter) are stacked in pairs, because in this kit the short NMOS leaks least
(0.5 nA at 0.3 / 0.13 um against 5.6 nA at 0.3 / 1 um, ff, 85 C, 1.32 V); the PMOS off devices are long
for the same reason.

Sleep, wake and READY
---------------------

While RUN is low, MPG holds VP at VDD, so every PMOS branch is off, and MNN, MNG, MNS and MNT hold VN,
VG, S and CT at VSS. MUS opens MU's supply. The OTAs, whose EN is the same RUN, hold their IBIAS pins
at VSS. The cell then draws only leakage.

When RUN rises the switches let go, MU takes S high and the kick starts the core. The outputs settle to
1 % within 6 to 20 us. The READY timer runs from the core's own current: a stack of four M1 fingers on
VN (13 nA) feeds the diode MTD, and MTD's mirror, two fingers in series, charges CT (a 13 x 13 um
cap_cmim and 0.17 pF of wiring) at about 6 nA. The timer has its own diode because its ramp on
CT, coupled into VP, moved the outputs by 1.8 % for 100 us in the first layout. An inverter turns CT
into RB, and READY is the NOR of RB and S: READY stays low while S is high (the core not yet started,
or VDD still ramping), and CT is held at VSS then too, so the timer starts after the kick. READY rises
35 to 62 us after RUN, 24 to 51 us after the outputs have settled within 1 %, and falls within
0.1 us of RUN falling, when MNT discharges CT.

The clock generator may give the first phi1 only once READY is high, and its wake row leaves the bias
about 75 us. READY's delay at each corner is in the figures below.

Sleep current
-------------

The section's sleep row allows 20 nA with CLK running. It is split as follows, at ff, 85 C, 1.32 V,
where leakage is largest.

.. list-table::
   :header-rows: 1

   * - part
     - share (nA)
     - measured (nA)
     - row
   * - bias
     - 8
     - 2.36
     - ``bias_sleep_supply_ff_hot``
   * - two OTAs
     - 2 x 0.64
     - 2 x 0.637
     - ``ota_sleep_supply_ff_hot``
   * - clock generator
     - about 6
     - 18.3
     - ``clk_sleep_supply_ff_hot`` (pending; ``benches/clocks.py`` on the extracted netlist,
       ``doc/clkgen.rst``)
   * - switches, array and margin
     - about 4.7
     -
     -
   * - section
     - 20
     - about 22, over the 20 nA, summed from the benches (``doc/clkgen.rst``, "Power")
     - ``sleep_supply``

The bias draws under 0.5 nA asleep at the locked corners. Its figure counts the leakage of the PMOS
outputs into the OTAs' grounded IBIAS pins. At ff, 85 C, 1.32 V an operating point of the schematic
asleep gives 2.45 nA. MPG supplies 0.69 nA of it, most of which MC2 leaks from VP into D2 and on through
M2 and the self-cascode. The RUN inverter's PMOS gives 0.35 nA to the off NMOS stack and to the gates
that RUNB holds on, and MPT, which holds T1 at VDD, 0.25 nA. Before the timer was switched off asleep
its long fingers and MTP leaked another 1.5 nA.

Devices
-------

.. list-table::
   :header-rows: 1

   * - devices
     - type
     - W / L (um)
     - fingers
     - row
   * - M3, M4, M5, MO1, MO2
     - sg13_lv_pmos
     - 1 / 5
     - 1, 2, 1, 1, 1
     - pmirror
   * - M1, M2
     - sg13_lv_nmos
     - 1.5 / 6
     - 1, 8 (M1 at the centre)
     - pair
   * - MR, MG
     - sg13_lv_nmos
     - 0.4 / 6
     - 6 in series each, MG between the halves of MR
     - scm
   * - MC2, MH
     - sg13_lv_nmos
     - 1 / 2
     - 1 each
     - cascode
   * - MN3, MD
     - sg13_lv_nmos
     - 1.5 / 6
     - 4 in series, 3
     - sense
   * - MTD, MTP
     - sg13_lv_pmos
     - 1 / 5
     - 1, 2 in series
     - ptimer
   * - MU
     - sg13_lv_pmos
     - 0.15 / 10
     - 6 in series
     - mu
   * - MPG, MUS
     - sg13_lv_pmos
     - 0.3 / 1
     - 1 each
     - pswitch
   * - MNN, MNG, MNS, MS1
     - sg13_lv_nmos
     - 0.3 / 0.13
     - 1, 1, 1, 2 in series
     - nswitch
   * - RUN inverter, MNT, MNT2, MNF, MPT, READY's inverter and NOR
     - both
     - 0.3 / 0.13 to 0.3 / 2
     - 1 each, NMOS of the RUN inverter and the first inverter stacked
     - nlogic, plogic
   * - CT
     - cap_cmim
     - 13 / 13
     - 1
     -

The cell is drawn as eleven rows of single-finger PCells from ``quagen/primitives/matched.py``, each
in its own ring, a ptap ring for NMOS rows and an ntap ring for PMOS rows. The matched rows have a
dummy at each end. The PMOS mirror is centred on M3 and M5 with M4's fingers and the outputs placed
symmetrically, M1 sits at the centre of M2's fingers, and MR's fingers are split around MG's so that
both have one centroid and MG's last finger shares its diffusion X with MR's first. A net that stays
inside one row is joined along its track there; every other net runs to its own Metal4 column at the
right. The timer, the RUN inverter and READY's gates are in rows of their own at the bottom, away
from the core's tracks, and CT's column lies next to RB and T1 only. The cell is 136.0 x 102.6 um,
13,942 um2 (``bias.area_um2`` of ``signoff run signoff/sc_biquad.toml --only drc,lvs,pex``, which
passes with 79 devices and 6 ports).

Figures
-------

These are the figures of ``signoff sim signoff/sc_biquad.toml bias bias_dc`` at commit ``Switch the
READY timer's branches off asleep``, on the extracted netlist. The last three columns are the
crossings: ff devices at 85 C with cap bcs, and ss devices at −20 C with cap wcs.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss_hot
     - ff_cold
     - sf
     - fs
     - ff, 85 C, 1.08 V
     - ff, 85 C, 1.32 V
     - ss, −20 C, 1.08 V
   * - IB1 and IB2 (nA)
     - 16 to 40
     - 26.08
     - 25.94
     - 25.24
     - 25.60
     - 26.53
     - 28.69
     - 29.01
     - 22.53
   * - start-up, RUN high while VDD ramps in 10 us (us)
     - ≤ 100
     - 22.6
     - 30.3
     - 17.9
     - 23.6
     - 21.5
     - 18.0
     - 19.3
     - 58.2
   * - start-up, RUN rising after the ramp (us)
     - ≤ 100
     - 12.4
     - 20.3
     - 11.8
     - 12.8
     - 12.0
     - 6.2
     - 12.3
     - 11.5
   * - outputs within 1 % after a wake (us)
     -
     - 12.5
     - 19.5
     - 11.8
     - 12.8
     - 12.2
     - 10.0
     - 12.1
     - 9.2
   * - READY after RUN rises, wake (us)
     - ≤ 75
     - 43.7
     - 49.1
     - 42.1
     - 46.0
     - 41.7
     - 35.1
     - 36.6
     - 59.9
   * - READY after RUN rises, after the ramp (us)
     - ≤ 75
     - 44.1
     - 49.6
     - 42.5
     - 46.5
     - 42.0
     - 34.7
     - 36.3
     - 61.6
   * - outputs and OTA supplies against final at READY, worst (%)
     - ≤ 1
     - 0.016
     - 0.019
     - 0.016
     - 0.014
     - 0.016
     - 0.022
     - 0.024
     - 0.020
   * - READY after power-up with RUN high (us), stretch
     - ≤ 75
     - 32.7
     - 38.1
     - 27.9
     - 35.1
     - 30.5
     - 20.7
     - 19.0
     - 76.1
   * - error at that READY (%), stretch
     - ≤ 1
     - 0.050
     - 0.127
     - 0.006
     - 0.034
     - 0.073
     - 0.492
     - 1.227
     - 0.022
   * - supply running, both outputs included (uA)
     - ≤ 0.3
     - 0.177
     - 0.169
     - 0.201
     - 0.174
     - 0.181
     - 0.206
     - 0.234
     - 0.146
   * - supply asleep (nA)
     - ≤ 8
     - 0.172
     - 0.172
     - 0.479
     - 0.226
     - 0.174
     - 1.77
     - 2.36
     - 0.036

Over 40 mismatch samples at tt (``bias_dc``) the outputs lie between 21.18 nA and 32.51 nA, σ 2.38 nA
(9.2 %). The two outputs of a sample differ by up to 7 %, and the rest of the spread is the core's:
the pair's threshold mismatch moves VX and the current with it.

The OTA from the bias
---------------------

The OTA rows run again with the bias cell's IB1 in place of the ideal 20 nA source, at every locked
corner on the extracted netlists, as the rows ``ota_*_biased`` (``signoff sim signoff/sc_biquad.toml
ota_gain_biased ota_settle_biased ota_wake_biased ota_supply_biased`` at the same commit). IBIAS is
the current at the gain deck's operating point; the other decks read it within 0.3 %. The second
column is the worst figure of the same row with the ideal source at 20 nA (doc/ota.rst).

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - ideal 20 nA, worst
     - tt
     - ss_hot
     - ff_cold
     - sf
     - fs
   * - IBIAS from IB1 (nA)
     -
     -
     - 26.08
     - 25.94
     - 25.24
     - 25.60
     - 26.53
   * - DC gain, OUT at VCM (dB)
     - ≥ 70
     - 98.2
     - 103.2
     - 101.0
     - 99.6
     - 100.1
     - 105.2
   * - DC gain, OUT at VCM − 0.3 V (dB)
     - ≥ 70
     - 94.0
     - 100.4
     - 99.5
     - 95.6
     - 95.9
     - 103.6
   * - DC gain, OUT at VCM + 0.3 V (dB)
     - ≥ 70
     - 92.9
     - 100.1
     - 91.9
     - 100.7
     - 97.6
     - 101.7
   * - unity-gain frequency into 1 pF (kHz)
     - ≥ 40
     - 51.0
     - 83.2
     - 64.6
     - 105.2
     - 80.5
     - 86.3
   * - phase margin (deg)
     - ≥ 45
     - 54.9
     - 57.0
     - 58.9
     - 53.7
     - 57.1
     - 56.6
   * - settling, rising step (us)
     - ≤ 60
     - 29.8
     - 22.2
     - 23.7
     - 19.8
     - 22.4
     - 21.7
   * - settling, falling step (us)
     - ≤ 60
     - 31.6
     - 22.7
     - 25.0
     - 24.1
     - 23.6
     - 24.4
   * - wake error, held VCM + 250 mV (%)
     - ≤ 0.1
     - 0.047
     - 0.016
     - 0.006
     - 0.047
     - 0.007
     - 0.035
   * - wake error, held VCM − 250 mV (%)
     - ≤ 0.1
     - 0.034
     - 0.013
     - 0.005
     - 0.034
     - 0.005
     - 0.034
   * - OUT against VCM asleep (mV)
     - ± 1
     - −0.052
     - −0.006
     - −0.052
     - −0.001
     - −0.003
     - −0.009
   * - supply running, IB1 included (uA)
     - ≤ 0.5
     - 0.189
     - 0.244
     - 0.243
     - 0.236
     - 0.238
     - 0.249
   * - supply asleep, IB1 included (nA)
     - ≤ 2
     - 0.126
     - 0.023
     - 0.145
     - 0.075
     - 0.025
     - 0.030

The OTA gains bandwidth and settles faster at the bias's 25 to 27 nA, and draws about a third more.
In the wake bench the bias sleeps and wakes with EN and still gives the OTA its current well within
the 500 us the row allows.

Benches
-------

``benches/bias.sp`` starts two copies of the bias from every node at 0 V, each output into an OTA's
IBIAS pin with the OTA a follower on VCM and its supply on a source of its own. In copy a, VDD ramps
up in 10 us with RUN tied to it; RUN falls at 300 us and rises again at 700 us. In copy b, VDD ramps
up with RUN low and RUN rises at 20 us. The post script ``benches/bias.py`` reads the record and
prints the figures: ``ib_na`` for each output at the end, ``startup_us`` for both starts (the time
after which both outputs stay within 1 % of their final value, the mean of the last 20 us), ``ready_us``
and ``ready_error_pct`` for the two READY edges that follow RUN rising (READY must cross half of VDD
and stay above it), the same for the power-up with RUN high under their own names, ``idd_ua`` from
250 to 300 us and ``sleep_idd_na`` from 500 to 700 us, 200 us into the sleep. ``benches/bias_dc.sp``
is copy a's start alone, for the 40 mismatch samples.

Both decks read the outputs through 0 V sources with gear integration: with the trapezoidal rule those
branch currents stayed several nanoamperes off after the start from 0 V while every node voltage agreed
with a gear run. Both edges of RUN take 100 ns; with 10 ns edges ngspice stopped at a wake at ff_cold on
the schematic with a time step too small on IB1's node.

``benches/make_ota_benches.py`` types out ``ota_gain_biased.sp``, ``ota_settle_biased.sp``,
``ota_wake_biased.sp`` and ``ota_supply_biased.sp`` from the OTA's own decks, with the bias cell in
place of the ideal source, IB2 into a second OTA (or the wake bench's second integrator), one ngspice
thread, and ``ibias_na`` printed from an operating point. The supply deck gives the bias a supply of its
own and adds IB1 to the OTA's current. The gain deck sets ``pivrel=0.1``, because with the bias cell's
nodes the AC solution of the extracted netlist went wrong above 1 kHz and no unity-gain frequency was
found at four corners. The ideal decks keep their source and say why: it keeps their figures about the
OTA alone. Run the generator after a change of the OTA's decks or of ``design/sc_biquad.toml``, and
commit the decks with it.

The bias rows cost about 16 CPU-minutes in a signoff run (the bias bench 4.3 min for eight runs,
``bias_dc`` 2.6 min for 40 samples, and the four OTA decks 9.1 min, of which the settling deck takes
5.1 min), summed from the run folders' file times of a run on six cores.

Hand check
----------

``tests/test_bias.py`` compares the output at tt on the schematic (``bias_dc``) with the formula
above. The slope factor and the specific currents come from single-device operating points of
sg13_lv_nmos at tt, 27 C, with the drain at 0.3 V: n = 1.210 from gm / I_D at 0.1 nA, and from
gm / I_D = 2 / (n U_T (1 + sqrt(1 + i_f))) I_S = 12.60 nA for an MR or MG finger (at 100 nA) and
47.6 nA for an M1 finger (at 52 nA). The formula gives 21.7 nA against 26.1 nA simulated. It reads
17 % low because it leaves out DIBL: M2's drain sits about 0.14 V above M1's, which raises VX from the
formula's 76.6 mV to the simulated 85.4 mV. The test passes within a factor of 1.33 either way and a
second case checks that twice the self-cascode's I_S moves the formula by 2.4 times, so a factor of
two cannot pass. The test file also checks the post script (just inside and just past the 1 % band,
a READY that glitches, never rises or is stuck high, the worse of two outputs in either order, a
missing signal and a missing or garbled record), that the deck's times are the post script's, the
biased decks against a fresh run of their generator, a layout built twice, and the port labels.

Limitations
-----------

- With RUN high while VDD ramps, the core first comes up at a few nanoamperes at ss, −20 C and needs
  58 us to settle, because S reaches only 0.37 V there and MS1 barely conducts.
- READY is a timer from the kick, not a supply monitor. With RUN high during the 10 us ramp, READY
  rises 0.3 us before the outputs have settled at ff, 85 C, 1.32 V (1.2 % off, stretch row
  ``bias_ready_error_power_up_ff_hot``), because the kick's overshoot charges CT fast. During a ramp
  longer than about 30 us, READY can rise before VDD has reached its value (scratch runs on the
  extracted cells with 100 and 300 us ramps), and below about 0.6 V of VDD its level is undefined (up
  to 0.37 V). The clock generator must hold RUN low until VDD is up.
- MU draws 40 nA at ff, 1.32 V, most of the running current's rise there.
- MS1's leakage at ff, 85 C, 1.32 V raises the outputs by 1.2 % (29.03 nA against 28.68 nA with MS1
  removed, schematic operating points).
- Without MS1 the core still starts, from leakage and the edges of RUN, but a wake at tt then took
  64 us to settle and READY 79 us (a scratch run of the bias bench on the schematic without MS1), so
  the start-up is what keeps READY inside its row.
