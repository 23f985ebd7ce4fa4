OTA
===

The section's two integrators each use one ``ota`` cell: a two-stage Miller OTA that draws under
0.21 uA and has a sleep state that keeps the integrating capacitor's charge. Its input pair is
sized for the least offset and flicker noise that the sleep state's leakage budget allows. The
schematic is ``cells/ota.spice`` and the layout generator ``layout/ota.py``, which draws every
device as a row of single-finger PCells from ``quagen/primitives/matched.py``.

Circuit
-------

.. code-block:: text

                 VDD ──┬──────────────────────────────┐
                       │ MSH (on while EN is high)    │
                 SP ───┼────────────┬─────────────────┤
                       │            │                 │
                  M3 ◄─┤      M4 ◄──┤          M6 x6 ◄┤ (gate N1)
           N3 ─┬───────┘      N1 ───┴───┬──────┐      │
               │                        │      ╪ CC   │
          M1C ─┤ (gate N3)        M2C ──┤      └──────┼──── OUT ── MON/MOP to VCM in sleep
               │ D1                  D2 │             │
          INN ─┤ M1              M2 ├─ INP        MC7 x6 (gate IBIAS)
               └────── TAIL ─────┘                    │
                        │                         M7 x6 (gate VBN)
                    M5 x2 (gate VBN)                  │
                 VSS ───┴─────────────────────────────┘

The first stage is an NMOS pair (M1, M2) on a tail of two fingers (M5), cascoded by M1C and M2C,
with a PMOS mirror load (M3, M4). The cascodes' gates sit on N3, so M1C is a diode and D1 settles
one gate-source voltage below N3, which leaves the pair about 0.3 V of drain-source voltage at tt
and 0.15 V at ss, -20 C, 1.08 V. No bias branch is needed for them. The second stage is six PMOS
fingers (M6) into a cascoded sink of six fingers (MC7 over M7). IBIAS flows into a stack of two
diodes, MB2 over MB1: MB1 gives VBN for the tail and the sink, and the top of the stack biases the
sink's cascode gates. CC is a 33 x 33 um cap_cmim with its top plate on N1 and its bottom plate on
OUT.

At tt the first stage gives 42 dB and the second 59 dB. The first stage's output is so high in
impedance that gate tunnelling of the output fingers, about 3.6 pS from N1 to OUT, feeds OUT back
onto N1 and sets the first stage's gain; without it the cascoded stage would give 49 dB
(``tests/test_ota.py``).

Input stage
-----------

Asleep, the inverting input sits on a held virtual ground, so every picoampere through the pair's
gates on INN moves the integrator's charge. The pair is therefore sized by its gate leakage. In
the kit's PSP models the gate current of an NMOS whose drain and source sit on VCM, with its gate
0.25 V away, has two parts: a channel part that grows faster than L and dominates when the gate is
above VCM, and an overlap part at the drain and source edges that grows with W and dominates when
the gate is below VCM. A short, wide finger has the most gate area for its leakage. The channel part
at a gate of 0.85 V limits L at ff, 85 C, and the overlap part at a gate of 0.35 V limits W at
ff_cold and fs, where it is 0.03 to 0.04 pA per um of W.

The table gives the current drawn from the held gate of one side of each candidate pair, per um2
of its gate, from ``python3 -m pytest -q tests/test_ota.py -k pair_leakage -s`` (operating point,
gmin 1e-18, drawn devices with ``pre_layout=0``, drain and source on VCM). Positive is charge drawn
out of the node. The results at 1.08 V and 1.32 V differ only for a PMOS with its n-well on VDD.

.. list-table::
   :header-rows: 1

   * - one side of the pair
     - ff, 85 C: gate 0.35 / 0.6 / 0.85 V (pA/um2)
     - tt, 27 C: gate 0.35 / 0.6 / 0.85 V (pA/um2)
     - worst at ff, 85 C (pA)
   * - NMOS 2 x 0.3/0.5 um, the old pair
     - -0.225 / 0 / +1.744
     - -0.028 / 0 / +0.054
     - 0.52
   * - NMOS 2 x 0.9/2 um, 12 times its area
     - -0.057 / 0 / +1.581
     - -0.007 / 0 / +0.069
     - 5.69
   * - NMOS 2 x 0.8/0.37 um, the pair
     - -0.288 / 0 / +0.745
     - -0.037 / 0 / +0.029
     - 0.44
   * - PMOS 2 x 0.3/0.5 um, n-well on the tail
     - -1.725 / 0 / +1.171
     - -0.256 / 0 / +0.196
     - 0.52
   * - PMOS 2 x 0.3/0.5 um, n-well on VDD
     - -1.510 (1.32 V), -1.544 (1.08 V) / 0 / +1.170
     - -0.250 / 0 / +0.195
     - 0.46
   * - PMOS 2 x 0.9/2 um, n-well on the tail
     - -0.780 / 0 / +0.316
     - -0.080 / 0 / +0.053
     - 2.81
   * - PMOS 2 x 0.9/2 um, n-well on VDD
     - -0.445 (1.32 V), -0.497 (1.08 V) / 0 / +0.314
     - -0.068 / 0 / +0.053
     - 1.79

A PMOS pair of the old pair's area leaks about as much as the NMOS pair at ff, 85 C and four to
five times as much at tt and ff_cold, because its overlap current is about seven times that of an
NMOS of the same width. At 12 times the area it leaks a third to a half as much as the NMOS at
ff, 85 C, which is still three to five times the budget. An n-well on VDD leaks less than one on
the tail. Two further figures, from single-device ngspice runs made while the pair was chosen and
not kept, ruled the PMOS pair out. Its flicker noise at 20 nA and tt was 2.5 to 6.5 times that of an
NMOS of the same gate area (5.5 to 7.2e-10 against 1.1 to 2.2e-10 V2 um2 at 1 Hz), which outweighs
its lower Pelgrom coefficient (2.2 against 3.9 mV um). With its input at VCM it needed 0.39 to
0.51 V of source-gate voltage at ss, -20 C, which leaves its tail 0.08 V or less at 1.08 V. The pair is thus an NMOS pair of 2 x 0.8/0.37 um a side, 0.59 um2 against the old 0.30 um2.
It leaks at most 0.44 pA at ff, 85 C against the old pair's 0.52 pA, and at ff_cold and fs, where
the overlap part dominates, it stays within the wake rows' 0.1 %.

The aims of 10 mV of 3-sigma offset and 20 uV of noise are not met inside this budget. The offset
aim needs about 2.5 um2 a side and the noise aim at least 2.9 um2 a side, even with a noiseless
mirror, four to five times the area that the leakage allows.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - function
   * - INP, INN
     - non-inverting and inverting input; the section puts INP on VCM and INN on a virtual ground
   * - OUT
     - output, VCM ± 0.3 V
   * - IBIAS
     - bias current of 20 nA into the cell; a bench source until the bias block exists
   * - VCM
     - 0.6 V, where OUT, the tail and the pair's drains are held in sleep
   * - EN
     - high runs the OTA, low puts it to sleep
   * - VDD, VSS
     - 1.2 V and ground

Sleep
-----

When EN is low, an inverter makes ENB and the cell does the following:

- MSB and MSC pull VBN and the cascode bias to VSS, so the tail, the sink and the bias stack stop;
- MSH opens the supply of the PMOS devices (SP), so no path is left from VDD;
- MST, MSD1 and MSD2 tie the tail and the pair's drains D1 and D2 to VCM;
- MON and MOP, the sleep switch, tie OUT to VCM.

The asleep levels are given in the table below. Every terminal of M1 but its gate then sits on VCM
and its bulk on VSS, so its gate sees at most 0.25 V. No switch or junction is on INN.

.. list-table::
   :header-rows: 1

   * - net
     - asleep
   * - INN (held virtual ground)
     - VCM - (v_held - VCM), 0.35 to 0.85 V for a held OUT of VCM ± 0.25 V
   * - INP
     - VCM (in the section)
   * - TAIL, D1, D2
     - VCM, through MST, MSD1, MSD2
   * - OUT
     - VCM, through MON and MOP
   * - VBN, IBIAS
     - VSS, through MSB and MSC
   * - ENB
     - VDD
   * - SP, N3, N1
     - open; about 0.7 V for SP, VCM to 0.7 V for N3 and N1
   * - N7, NI
     - open

The charge on the integrating capacitor is conserved, so while OUT sits at VCM the virtual ground
moves to about VCM - (v_held - VCM), and on wake the OTA drives OUT back to v_held. The inverter's
NMOS is a stack of two, and the bias and drain switches are 0.3/0.13 um, because at ff, 85 C,
1.32 V the gate tunnelling of the switches on ENB and the inverter's off current made 2.3 nA of the
old cell's 2.66 nA asleep.

Devices
-------

.. list-table::
   :header-rows: 1

   * - devices
     - type
     - W / L (um)
     - fingers
     - row
   * - M1, M2 (input pair)
     - sg13_lv_nmos
     - 0.8 / 0.37
     - 2 each, ABBA
     - pair
   * - M1C, M2C (cascodes of the pair)
     - sg13_lv_nmos
     - 2 / 1
     - 2 each, ABBA
     - pair_cascode
   * - M5 (tail), M7 (sink), MB1 (diode)
     - sg13_lv_nmos
     - 1 / 4
     - 2, 6, 1
     - mirror
   * - MC7 (cascode), MB2 (diode)
     - sg13_lv_nmos
     - 1 / 4
     - 6, 1
     - cascode
   * - M3, M4 (load)
     - sg13_lv_pmos
     - 4 / 8
     - 1 each
     - load
   * - M6 (output)
     - sg13_lv_pmos
     - 2 / 4
     - 6
     - load
   * - MINA, MINB, MST, MSD1, MSD2, MON, MSB, MSC
     - sg13_lv_nmos
     - 0.3 to 0.5 / 0.13
     - 1 each
     - nswitch
   * - MIP, MSH, MOP
     - sg13_lv_pmos
     - 0.3 to 1 / 0.13 to 1
     - 1 each
     - pswitch
   * - CC
     - cap_cmim
     - 33 / 33
     - 1
     -

Each matched row has a dummy at both ends, the same size as its neighbour, with its gate on the rail
that keeps it off and both terminals on the net of the diffusion it shares. Neighbours of equal size
share diffusion where their facing terminals are on one net. The mirrors are whole numbers of
fingers, and each mirror is placed symmetrically about its diode. Each row has its own guard ring: a
ptap ring for NMOS rows and an ntap ring in an N-well for PMOS rows. Every net runs on a Metal2 or
Metal3 track out of its rows to its own Metal4 column at the right, and the column order keeps N1 and
OUT away from N3 and INN, because neighbouring columns couple tens of fF. The cell is about
119 x 64 um.

Figures
-------

These are the figures of ``signoff run signoff/sc_biquad.toml`` at commit ``Hold every OTA row at
the crossings of the locked corners as well``, on the extracted netlist. The last three columns are
the crossings of the locked corners: ff devices at 85 C with cap bcs, and ss devices at -20 C with
cap wcs. The benches feed IBIAS with an ideal 20 nA source.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss_hot
     - ff_cold
     - sf
     - fs
     - ff, 85 C, 1.08 V
     - ff, 85 C, 1.32 V
     - ss, -20 C, 1.08 V
   * - DC gain, OUT at VCM (dB)
     - ≥ 70
     - 102.8
     - 101.4
     - 98.2
     - 99.2
     - 105.3
     - 88.9
     - 87.5
     - 107.4
   * - DC gain, OUT at VCM - 0.3 V (dB)
     - ≥ 70
     - 99.5
     - 99.9
     - 94.0
     - 94.9
     - 103.1
     - 84.7
     - 83.2
     - 100.3
   * - DC gain, OUT at VCM + 0.3 V (dB)
     - ≥ 70
     - 100.1
     - 92.9
     - 100.2
     - 96.5
     - 102.2
     - 84.4
     - 91.5
     - 101.4
   * - unity-gain frequency into 1 pF (kHz)
     - ≥ 40
     - 65.2
     - 51.0
     - 84.9
     - 64.2
     - 66.6
     - 70.0
     - 71.8
     - 62.6
   * - phase margin into 1 pF (deg)
     - ≥ 45
     - 58.3
     - 60.1
     - 54.9
     - 58.3
     - 58.2
     - 52.2
     - 51.4
     - 63.0
   * - settling to 0.01 %, rising 300 mV step (us)
     - ≤ 60
     - 25.2
     - 29.8
     - 24.1
     - 25.7
     - 24.6
     - 26.7
     - 26.4
     - 27.5
   * - settling to 0.01 %, falling 300 mV step (us)
     - ≤ 60
     - 29.1
     - 31.6
     - 29.6
     - 29.7
     - 28.5
     - 29.0
     - 32.5
     - 27.7
   * - wake error, held VCM + 250 mV (%)
     - ≤ 0.1
     - 0.016
     - 0.006
     - 0.047
     - 0.007
     - 0.035
     - 0.130
     - 0.137
     - 0.002
   * - wake error, held VCM - 250 mV (%)
     - ≤ 0.1
     - 0.013
     - 0.005
     - 0.034
     - 0.005
     - 0.034
     - 0.302
     - 0.295
     - 0.001
   * - OUT against VCM asleep (mV)
     - ± 1
     - -0.006
     - -0.052
     - -0.001
     - -0.003
     - -0.009
     - -0.116
     - -0.045
     - -0.001
   * - supply running, IBIAS included (uA)
     - ≤ 0.5
     - 0.188
     - 0.188
     - 0.188
     - 0.186
     - 0.189
     - 0.200
     - 0.201
     - 0.182
   * - supply asleep (nA)
     - ≤ 2
     - 0.020
     - 0.126
     - 0.070
     - 0.020
     - 0.028
     - 0.477
     - 0.637
     - 0.001
   * - current from INN at 0.35 V asleep (pA)
     - ± 0.5 at ff, 85 C
     - -0.022
     - -0.008
     - -0.062
     - -0.010
     - -0.047
     - -0.170
     - -0.170
     - -0.003
   * - current from INN at 0.85 V asleep (pA)
     - ± 0.5 at ff, 85 C
     - 0.017
     - 0.007
     - 0.048
     - 0.006
     - 0.047
     - 0.443
     - 0.441
     - 0.001

The INN currents at the locked corners and at ss, -20 C come from ``signoff sim
signoff/sc_biquad.toml ota_leak`` at each corner (with ``--at temp=-20 --at vdd=1.08`` for the
last), as no row holds them there. The wake rows fail with ff devices at 85 C. The held node's own
gate leakage (0.17 and 0.44 pA) takes 0.13 % and 0.30 % of the held value in 40 periods, and the
rows stay open until the sleep budget of the section sets what may leak there.

The offset and noise rows are at tt:

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - figure
   * - input offset, 40 mismatch samples (mV)
     - 3 sigma ≤ 10
     - 3 sigma 20.6 (sigma 6.87, mean 0.03, samples -17.4 to +20.2)
   * - input-referred noise, 0.5 to 100 Hz (uV rms)
     - ≤ 20
     - 45.8, 93 % of it the pair's flicker noise (in the schematic); 8.9 uV/rtHz at 5 Hz

Both miss their aims, as the section above explains. The 70 dB gain, the VCM ± 0.3 V swing and the
0.5 uA supply are the OTA's specification. The other limits are the project's. The unity-gain
frequency and the settling time follow from a 125 us phase: settling must end well inside it. The
wake limit of 0.1 % is a tenth of the section's wake row, and the sleep supply of 2 nA is a tenth of
the section's 20 nA sleep row. The offset bound keeps the section's 3-sigma output offset near
35 mV, because OTA1's offset reaches OUT about 3.2 times larger, and the noise bound keeps the
section's output noise under its 100 uV stretch row together with the 49 uV of kT/C noise.

The old cell, with an NMOS pair of 2 x 0.3/0.5 um a side, no cascodes and a 30 x 30 um CC, had the
figures below (worst over the locked corners). Those of rows that held before the change are from
the run that the earlier version of this page named (``signoff run`` at commit ``OTA with its sleep
state``, and for settling at commit ``Take the OTA bench loads from the section's switch table``).
The offset, noise and INN current of the old cell come from ``signoff sim`` of the new benches on an
export of commit ``Add the CI times after the repairs of the first review``, whose layout was built
for the run.

.. list-table::
   :header-rows: 1

   * - row
     - old
     - new
   * - DC gain, OUT at VCM (dB)
     - 84.3 (ss_hot)
     - 98.2 (ff_cold)
   * - DC gain, OUT at VCM - 0.3 V (dB)
     - 83.7 (ss_hot)
     - 94.0 (ff_cold)
   * - DC gain, OUT at VCM + 0.3 V (dB)
     - 75.3 (ss_hot)
     - 92.9 (ss_hot)
   * - unity-gain frequency into 1 pF (kHz)
     - 62.6 (ss_hot)
     - 51.0 (ss_hot)
   * - phase margin into 1 pF (deg)
     - 56.7 (ff_cold)
     - 54.9 (ff_cold)
   * - settling, rising step (us)
     - 20.5 (ss_hot)
     - 29.8 (ss_hot)
   * - settling, falling step (us)
     - 27.0 (ss_hot)
     - 31.6 (ss_hot)
   * - wake error, held VCM + 250 mV (%)
     - 0.020 (ff_cold)
     - 0.047 (ff_cold)
   * - wake error, held VCM - 250 mV (%)
     - 0.035 (fs)
     - 0.034 (ff_cold)
   * - OUT against VCM asleep (mV)
     - -0.052 (ss_hot)
     - -0.052 (ss_hot)
   * - supply running (uA)
     - 0.188 (ff_cold)
     - 0.189 (fs)
   * - supply asleep (nA)
     - 0.84 (ff_cold)
     - 0.13 (ss_hot)
   * - input offset, 3 sigma of 40 samples at tt (mV)
     - 28.5 (sigma 9.5)
     - 20.6 (sigma 6.87)
   * - input-referred noise at tt (uV rms)
     - 66.2
     - 45.8
   * - current from INN at 0.85 V asleep, ff, 85 C (pA)
     - 0.53
     - 0.44
   * - current from INN at 0.35 V asleep, ff, 85 C (pA)
     - -0.067
     - -0.170

The new pair leaks more than the old one with its gate below VCM, so the wake error holding
VCM + 250 mV rose at ff_cold and, with ff devices at 85 C, from 0.058 % to 0.137 %, while the worst
wake error there fell from 0.361 % to 0.302 %. The larger CC lowers the unity-gain frequency and
slows settling, which buys phase margin on the extracted netlist.

Benches
-------

``benches/ota_gain.sp`` closes the loop at DC through a choke and reads v(out)/v(inn) in an AC sweep,
at OUT = VCM and at VCM ± 0.3 V. ``benches/ota_settle.sp`` builds OTA1's integrator in phase 2 from
``design/sc_biquad.toml``. The generator searches every phase of the section's switch table for the
largest capacitance on a virtual ground and the largest on an OTA output, and the bench puts both
around OTA1: CA in feedback, C1 and CN driven by a step that moves the output by 300 mV, CK1 on the
virtual ground (X1 in phase 2), and C2 with CQ on the output (V1 in phase 1). A test compares these
loads with a table of the capacitors on each node in each phase, written from the network of
``doc/design.rst``.
``benches/ota_wake.sp`` holds two integrators at VCM ± 250 mV, sleeps 40 periods and reads OUT
500 us after EN rises. ``benches/ota_supply.sp`` averages the VDD current over 10 periods running and
10 periods asleep. These three decks are generated by ``benches/make_ota_benches.py``.

``benches/ota_offset.sp`` ties OUT to INN with INP on VCM and reads v(out) - VCM at the operating
point; signoff draws its 40 mismatch samples. ``benches/ota_noise.sp`` runs .noise on the same
follower and integrates the input-referred noise from 0.5 to 100 Hz. ``benches/ota_leak.sp`` puts
two sleeping cells with INN held at VCM ± 0.25 V and reads the current drawn from each source. Its
operating point runs at reltol 1e-3, because at reltol 1e-4 the sleeping cell's open nets keep it
from converging at ss, -20 C.

Hand checks
-----------

``tests/test_ota.py`` compares five figures with a hand formula, each at tt on the schematic:

.. list-table::
   :header-rows: 1

   * - figure
     - hand formula
     - hand
     - simulated
   * - DC gain of the gain bench
     - nodal solve of the first stage's small-signal model with the output fingers' gate tunnelling,
       times gm / (gds + gds_c gds_7 / (gm_c + gmb_c)) of the second
     - 100.9 dB
     - 100.8 dB
   * - settling of the settling bench around an ideal one-pole transconductor
     - tau ln(e0 / band)
     - 11.14 us
     - 11.14 us
   * - offset sigma over 40 mismatch samples
     - the Pelgrom sum of the pair and the mirror, from the coefficients of the kit's mismatch
       library, within 0.7 to 1.4
     - 7.19 mV
     - 5.91 mV
   * - input-referred noise of the noise bench
     - 1/f lines fitted to one pair finger and one mirror device, each alone at its bias, integrated
       from 0.5 to 100 Hz, within 20 %
     - 45.5 uV
     - 45.8 uV
   * - gate leakage of the pair asleep
     - at most the old pair's at ff, 85 C
     - 0.44 pA
     - 0.52 pA (old)

The offset samples of the test are drawn with the seeds 1 to 40 on the schematic; signoff draws
its own on the extracted netlist, so the two sigmas differ by the spread of 40 samples (about 11 %).

The fault ``ota_tail_quarter`` (``tests/faults/ota_tail_quarter.patch``) draws the tail fingers at a
quarter of their width in the layout generator, and LVS of the OTA fails on it.
