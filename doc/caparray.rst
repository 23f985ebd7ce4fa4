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

``quagen.geometry.check_array`` reads the built GDS and ``design/sc_biquad.toml``, and nothing else.
The record ``build/gds/sc_biquad_caps.array.json`` is what the generator meant to draw, and the check
never takes a capacitor, a slot or a net from it. The check traces the drawn shapes with klayout.db's
connectivity through MIM, Vmim, TopMetal1, TopVia1, Metal5, Via4, Metal4, Via3 and Metal3, and names
the nets by the port labels on the metals' text layers. A plate's top net is the one its MIM reaches
through Vmim, and its bottom net is the one of the Metal5 under it. The pair names the capacitor in
the design, and a plate with both nets on VSS is a dummy. The check then requires the following.

- Every net reaches a labelled port, and no port label sits on two nets that are not joined.
- Every MIM plate is a rectangle over exactly one Metal5 plate, and its pair of nets is a dummy's or
  that of exactly one capacitor of the design.
- Every unit sits on the grid. The column and row pitches are the most common steps between the
  drawn units, and the grid is centred on the cell's origin. Only the units of the capacitors with a
  rectangle may sit off the rows, and only in column 0.
- Each capacitor's area-weighted centroid lies within 1 dbu of the origin in x and in y.
- The grid slots of each capacitor are point-symmetric, but for one three-slot shape when its count
  is odd.
- Every slot of the outermost rows and columns holds a dummy.
- The unit counts and rectangles equal the design's.

``tests/test_caparray.py`` runs the check on the built array and on its own cases, which are drawn by
``caparray.draw`` with an edited placement (small arrays for the mirror rule) or made by editing the
built GDS, with the record left as planned. The cases are these:

- Two units of CA and CB with their wiring swapped fail on both centroids, for two pairs of slots.
- A CA plate moved by 65 dbu (1 dbu on the centroid) passes the centroid rule, and one moved by
  66 dbu fails, in x and y and both directions. Both are off the grid.
- Units without mirrors fail with an even count (two or four without a mirror) and with an odd count
  past one three-slot shape, while a three-slot shape alone passes.
- One missing ring dummy fails, and so does the top dummy row moved 1 um outward with its wiring.
- A VSS shield wire without its Via4, the rail without the via that joins its collectors, a second
  port label of VSS, an unwired extra plate and a plate that is no rectangle all fail.
- Plates whose nets are no capacitor of the design fail, and so do two capacitors of the design on
  the same nets, a count other than the design's and a rectangle 20 nm too wide or too narrow.
- A missing or garbled GDS or design fails, and a missing or garbled record changes nothing.
- The placement of a small set of counts equals slots written out in the test, and the placement does
  not change with the hash seed.

The fault ``array_units_swapped`` (``tests/faults/array_units_swapped.patch``) swaps the first CA
and CB units in the placement. LVS still passes on it. Sign-off requires the built-array test to fail
with "dbu is off the centre by more than", which only the centroid rule prints.

``doc/runs/caparray_extraction.rst`` compares the capacitors in Magic's extraction with the design:
every ratio to CA is within 0.09 % of its designed value.
