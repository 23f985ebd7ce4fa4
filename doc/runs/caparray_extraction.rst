Capacitor array against Magic's extraction
==========================================

This run compares the capacitors of the section's array, as Magic extracts them from the built
layout, with the values of ``design/sc_biquad.toml``. It was made on 2026-12-24 at commit ``Run the
capacitor check on Magic's extraction of the built array``, with these commands:

.. code-block:: text

   make layout
   signoff extract signoff/sc_biquad.toml sc_biquad_caps
   python3 -m quagen.capnet build/extracted/sc_biquad_caps.spice design/sc_biquad.toml

``quagen.capnet`` gives every cap_cmim of the netlist to the capacitor whose (top, bottom) pair of
nets it has, or to the dummies when both plates are on VSS. Any other device fails with its line
and nets, for example a unit with its plates reversed or with one plate on VSS. The units and
rectangles of each capacitor must equal the design's ``whole`` and ``rectangle_um``, with the unit
side from ``unit_side_um``. Two capacitors that the design puts on the same pair are counted
together, while capacitors that share only one net (CK and CK1 on IN, C1 and CN on T1) are kept
apart.

The check sums each capacitor's devices with the kit's area and edge coefficients (1.5 fF/um2 and
0.04 fF/um at the typical corner) and adds the wiring capacitance that Magic finds directly between
the capacitor's two plate nets. Magic finds such a parallel parasitic for every capacitor of the
array, so a missing one, or one that is not above zero, fails because the netlist has lost its
parasitics. Each sum is divided by CA's and compared with the designed ratio of ``units``. A ratio
more than 0.5 % off (``RATIO_LIMIT_PCT`` of ``quagen.filter.realise``) fails and is named. The
command prints its table in every case and exits 1 on any problem. Its output:

.. code-block:: text

   cap   top  bottom  designed fF  device fF  parallel fF  to CA designed  to CA extracted  error %
   CA    X1   V1          4850.30    4850.30        35.96         1.00000          1.00000    0.000
   CB    X2   OUT         8282.82    8282.82        64.75         1.70769          1.70838    0.040
   C2    T2   B2           223.86     223.86         1.50         0.04615          0.04612   -0.070
   C1    T1   B1           186.51     186.52         1.49         0.03845          0.03848    0.064
   CK    X2   IN           151.15     151.15         1.09         0.03116          0.03116   -0.024
   CK1   X1   IN           149.57     149.56         1.24         0.03084          0.03086    0.082
   CN    T1   BN           186.51     186.52         1.36         0.03845          0.03845   -0.006
   CQ    TQ   BQ           221.52     221.39         1.59         0.04567          0.04563   -0.082
   dummies with both plates on VSS: 73
   plate nets: coupling to every other node, the parallel parasitics above included
     B1      89.13 fF
     B2     141.23 fF
     BN     122.52 fF
     BQ     118.78 fF
     IN     139.70 fF
     OUT    954.94 fF
     T1     124.20 fF
     T2     177.41 fF
     TQ     135.63 fF
     V1     906.62 fF
     X1     890.94 fF
     X2     950.75 fF
   couplings from a top plate to another capacitor's bottom plate, 0.5 fF and above:
     OUT-X1 4.40 fF
     V1-X2 4.14 fF
   worst ratio: CK1 +0.082 % off its designed ratio, bound 0.5 %
   capnet: PASS, every cap_cmim accounted for (189 in 8 capacitors, dummies 73) and every ratio within 0.5 %

All 262 devices are accounted for: 189 in the capacitors, with the unit counts and rectangles of
the design, and 73 dummies. No unit is lost, added or reversed in the layout. The designed column
is ``units`` times the unit, the value that the response needs, so it differs from the devices by
the rounding of each rectangle (CQ's is 0.058 % low).

The wiring between each capacitor's own plates adds 0.67 % to 0.83 % to every capacitor. Where it
sits was not traced; the TopMetal1 stub that crosses the margin of its own bottom plate is the
likely place. Because that share is nearly the same for all of them, the largest ratio error
against CA is 0.082 % (CK1 high and CQ low), well inside the 0.5 % that the design allows each
ratio. Note that the kit's cap_cmim model already has an edge term, so part of this wiring
capacitance may be counted twice.

``tests/test_capnet_built.py`` runs the same extraction into a temporary folder and the check on its
netlist, after ``make layout``, in about 3 s. It fails when the layout or signoff is missing.

Two couplings join a top plate to another capacitor's bottom plate: OUT to X1 (4.4 fF) and V1 to X2
(4.1 fF). They are 0.09 % of CA and 0.05 % of CB. Both are unswitched, so each adds a term in
(1 - 1/z) to the loop, which is small at 20 Hz. The z model does not include them yet and no bench
has measured their effect.

The top-plate nets carry 0.12 to 0.95 pF to other nodes, mostly to the VSS channel shields, the
dummies and the other virtual ground. This lowers the feedback factor of each integrator. The OTA's
settling bench (``doc/ota.rst``) does not include these parasitics yet, so its settling times are
optimistic by an amount that has not been measured.

A first layout of this array, without the VSS wires at the sides of each channel, was extracted the
same way and not kept. It gave 3.8 fF between T1 and B1 (2 % of C1) and 1.8 fF from B1 into TQ,
because each top-plate wire ran at minimum spacing beside the bottom plates of the next column.
