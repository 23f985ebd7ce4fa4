OTA
===

The section's two integrators each use one ``ota`` cell: a two-stage Miller OTA that draws under
0.2 uA and has a sleep state that keeps the integrating capacitor's charge. The schematic is
``cells/ota.spice`` and the layout generator ``layout/ota.py``, which draws every device as a row of
single-finger PCells from ``quagen/primitives/matched.py``.

Circuit
-------

.. code-block:: text

                 VDD ──┬──────────────────────────┐
                       │ MSH (on while EN is high)│
                 SP ───┼──────────┬───────────────┤
                       │          │               │
                  M3 ◄─┤    M4 ◄──┤        M6 x6 ◄┤ (gate N1)
           N3 ─┬───────┘    N1 ───┴──┬─────┐      │
               │                     │     ╪ CC   │
               │                     │     └──────┼──── OUT ── MON/MOP to VCM in sleep
          INN ─┤ M1           M2 ├─ INP           │
               └──── TAIL ───┘                MC7 x6 (gate IBIAS)
                      │                           │
                  M5 x2 (gate VBN)            M7 x6 (gate VBN)
                      │                           │
                 VSS ─┴───────────────────────────┘

The first stage is an NMOS pair (M1, M2) on a tail of two fingers (M5) with a PMOS mirror load (M3,
M4). The second stage is six PMOS fingers (M6) into a cascoded sink of six fingers (MC7 over M7).
IBIAS flows into a stack of two diodes, MB2 over MB1: MB1 gives VBN for the tail and the sink, and
the top of the stack biases the cascode gates, which sets the sink's drain about one gate-source
voltage above VSS. CC is a 30 x 30 um cap_cmim with its top plate on N1 and its bottom plate on OUT.

In single-device ngspice sweeps (W = 2 um, L = 1 to 8 um, 10 and 80 nA, tt), which were not kept, the NMOS devices reached a gm/gds of only 25 to 60 and the PMOS devices several hundred
to 2000. The cascode is therefore placed on the NMOS sink, where it lifts the second stage to about
59 dB, and the first stage gives about 30 dB (``tests/test_ota.py``, at tt). No PMOS needs one.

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
     - 0.6 V, where OUT, the pair's drains and the tail are held in sleep
   * - EN
     - high runs the OTA, low puts it to sleep
   * - VDD, VSS
     - 1.2 V and ground

Sleep
-----

When EN is low, an inverter makes ENB and the cell does the following:

- MSB and MSC pull VBN and the cascode bias to VSS, so the tail, the sink and the bias stack stop;
- MSH opens the supply of the PMOS devices (SP), so no path is left from VDD;
- MST and MSM tie the tail and the pair's N3 drain to VCM;
- MON and MOP, the sleep switch, tie OUT to VCM.

The charge on the integrating capacitor is conserved, so while OUT sits at VCM the virtual ground
moves to about VCM - (v_held - VCM), and on wake the OTA drives OUT back to v_held.

The virtual ground holds its charge only as well as the gate of the input device does. This
process's thin-oxide devices leak through the gate. In schematic runs of a first version, made while
the cell was designed and not kept, the pair's drains were pulled to VDD in sleep, and 16 um2 of
input gate lost 0.85 % of a 250 mV held value in 40 periods at tt and 3.4 % at ff_cold. Tying the tail and N3 to VCM keeps every gate voltage of the pair within about
0.25 V, and the pair's gate area was cut to 0.15 um2 a finger. The wake rows below show the result.
The small pair raises the OTA's offset and flicker noise. The noise stretch row of the section
counts only the kT/C noise of the switched capacitors, so the OTA's own noise is not covered by any
row yet.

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
     - 0.3 / 0.5
     - 2 each, ABBA
     - pair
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
   * - M3, M4 (load), M6 (output)
     - sg13_lv_pmos
     - 2 / 4
     - 1, 1, 6
     - load
   * - MIN, MST, MSM, MON, MSB, MSC
     - sg13_lv_nmos
     - 0.3 to 0.5 / 0.13 to 0.5
     - 1 each
     - nswitch
   * - MIP, MSH, MOP
     - sg13_lv_pmos
     - 0.3 to 1 / 0.13 to 1
     - 1 each
     - pswitch
   * - CC
     - cap_cmim
     - 30 / 30
     - 1
     -

Each matched row has a dummy at both ends, the same size as its neighbour, with its gate on the rail
that keeps it off and both terminals on the net of the diffusion it shares. Neighbours of equal size
share diffusion where their facing terminals are on one net. The mirrors are whole numbers of
fingers, and each mirror is placed symmetrically about its diode. Each row has its own guard ring: a
ptap ring for NMOS rows and an ntap ring in an N-well for PMOS rows. Every net runs on a Metal2 or
Metal3 track out of its rows to its own Metal4 column at the right, and the column order keeps N1 and
OUT away from N3 and INN, because neighbouring columns couple tens of fF. The cell is about
109 x 51 um.

Figures
-------

These are the figures of ``signoff run signoff/sc_biquad.toml`` at commit ``OTA with its sleep
state``, on the extracted netlist. The two settling rows are from a run at commit ``Take the OTA
bench loads from the section's switch table``, which raised the bench's output load from 335.8 fF
to 445.3 fF (C2 and CQ on V1 in phase 1, the largest output load, where the bench had CN and the
next section on OUT). The benches feed IBIAS with an ideal 20 nA source.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss_hot
     - ff_cold
     - sf
     - fs
   * - DC gain, OUT at VCM (dB)
     - ≥ 70
     - 88.8
     - 84.3
     - 90.6
     - 88.3
     - 89.0
   * - DC gain, OUT at VCM - 0.3 V (dB)
     - ≥ 70
     - 88.1
     - 83.7
     - 88.8
     - 86.2
     - 88.7
   * - DC gain, OUT at VCM + 0.3 V (dB)
     - ≥ 70
     - 85.7
     - 75.3
     - 89.8
     - 85.3
     - 85.6
   * - unity-gain frequency into 1 pF (kHz)
     - ≥ 40
     - 81.2
     - 62.6
     - 106.5
     - 79.5
     - 82.7
   * - phase margin into 1 pF (deg)
     - ≥ 45
     - 59.4
     - 61.0
     - 56.7
     - 60.0
     - 58.8
   * - settling to 0.01 %, rising 300 mV step (us)
     - ≤ 60
     - 19.9
     - 20.5
     - 16.6
     - 20.1
     - 19.6
   * - settling to 0.01 %, falling 300 mV step (us)
     - ≤ 60
     - 25.5
     - 27.0
     - 25.6
     - 26.1
     - 25.3
   * - wake error, held VCM + 250 mV (%)
     - ≤ 0.1
     - 0.006
     - 0.002
     - 0.020
     - 0.003
     - 0.014
   * - wake error, held VCM - 250 mV (%)
     - ≤ 0.1
     - 0.011
     - 0.004
     - 0.034
     - 0.003
     - 0.035
   * - OUT against VCM asleep (mV)
     - ± 1
     - -0.006
     - -0.052
     - -0.001
     - -0.003
     - -0.009
   * - supply running, IBIAS included (uA)
     - ≤ 0.5
     - 0.187
     - 0.186
     - 0.188
     - 0.186
     - 0.187
   * - supply asleep (nA)
     - ≤ 2
     - 0.20
     - 0.15
     - 0.84
     - 0.11
     - 0.39

The 70 dB gain, the VCM ± 0.3 V swing and the 0.5 uA supply are the OTA's specification. The other
limits are the project's. The unity-gain frequency and the settling time follow from a 125 us phase:
settling must end well inside it. The wake limit of 0.1 % is a tenth of the section's wake row, and
the sleep supply of 2 nA is a tenth of the section's 20 nA sleep row. Mismatch was not simulated.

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
10 periods asleep. The last three decks are generated by ``benches/make_ota_benches.py``.

Two figures are compared with a hand formula in ``tests/test_ota.py``, which computes both. The DC
gain of the gain bench at tt is within 3 dB of gm ro of both stages taken from the operating point
(89.2 dB from the formula and 88.4 dB simulated, on the schematic). The settling measure, run on an
ideal one-pole transconductor in place of the OTA, is within 3 % of tau ln(e0 / band) (11.14 us from
the formula and 11.14 us simulated, with the loads of the committed bench).

The fault ``ota_tail_quarter`` (``tests/faults/ota_tail_quarter.patch``) draws the tail fingers at a
quarter of their width in the layout generator, and LVS of the OTA fails on it.
