Capacitor array
===============

All eight capacitors of the section sit in one array, ``sc_biquad_caps``, drawn by
``layout/sc_biquad_caps.py`` with ``quagen/primitives/caparray.py``. The unit counts and rectangles
come from ``design/sc_biquad.toml``, and ``cells/make_sc_biquad_caps.py`` types out the schematic
``cells/sc_biquad_caps.spice`` from the same file. Both are rebuilt by ``make``. The array is about
180 x 218 um (``make layout`` at commit ``Draw both sets of array collectors with one helper``; sign-off
reports 39,222 um2).

Placement
---------

The unit is a 7 x 7 um cap_cmim. The grid has 23 rows and four columns on each side of a centre
column, inside a complete ring of dummy units. Every capacitor's area-weighted centroid lies on the
array centre to within one database unit (1 nm).

- CA (65 units), CB (111) and C2 (3) fill the grid. Units go in pairs at (c, r) and (-c, -r), handed
  out from the centre outwards to whichever capacitor is furthest behind its share, so each is spread
  over the whole grid. An odd count takes one three-unit shape whose slots sum to zero, (a, b),
  (a, -b) and (-2a, 0). The shapes of the first two odd capacitors are mirror images, so only the
  third leaves three slots to dummies.
- C1, CN, CQ, CK and CK1 are each one unit and one rectangle of 1 to 2 units. They sit in the centre
  column, each unit on the other side of the centre from its rectangle, at heights chosen so that
  area_unit x y_unit + area_rectangle x y_rectangle = 0.
- The 73 dummies (68 in the ring, 5 spare grid slots) have both plates on VSS.

The same counts always give the same GDS, and GDS files are written without time stamps.

Wiring
------

.. list-table::
   :header-rows: 1

   * - net kind
     - route
   * - top plate (X1, X2, T1, TQ, T2)
     - TopMetal1 stub out of the MIM into the channel beside its column, TopVia1 onto a Metal5 wire of
       its net, up to a Metal4 collector above the array
   * - bottom plate (V1, OUT, B1, BN, BQ, B2, IN)
     - Via4 in the plate's margin onto a Metal4 wire under its own column, down to a Metal3
       collector below the array
   * - VSS
     - a Metal5 wire at each side of every channel, the dummies, and both collectors

Channels hold no bottom plate and no bottom-plate wire, so no top-plate wire crosses a bottom
plate. The VSS wires at the channel sides keep the top-plate wires from coupling sideways into the
bottom plates of the next column. Top-plate ports are on Metal4 and the others on Metal3.

Checks
------

``quagen.geometry.check_array`` reads the built GDS, its record ``build/gds/sc_biquad_caps.array.json``
and ``design/sc_biquad.toml``. It checks that every recorded plate is a MIM shape of the layout and
the reverse, that each centroid is within 1 dbu of the centre, that the grid slots of each capacitor
are point-symmetric but for one three-slot shape, that the dummy ring is complete, and that the unit
counts and rectangles equal the design's. ``tests/test_caparray.py`` runs it on the built array and
on its own cases: a centroid 1 dbu off passes and 2 dbu off fails, two swapped units fail in either
order, units without mirrors fail while their centroid holds, one missing ring dummy fails, a count
other than the design's fails, an unrecorded plate fails, and a missing or garbled record fails.

The fault ``array_units_swapped`` (``tests/faults/array_units_swapped.patch``) swaps the first CA
and CB units in the placement. LVS still passes on it, and the centroid test fails.

``doc/runs/caparray_extraction.rst`` compares the capacitors in Magic's extraction with the design:
every ratio to CA is within 0.09 % of its designed value.
