Section design
==============

The design script turns the locked ECG specification, ``design/ecg.toml``, into the capacitors of
the section that is laid out and into the z model that every bench is compared with. It writes
``design/sc_biquad.toml``, which the schematic and the capacitor arrays take their unit counts from.
That file is generated, so never edit it. ``make`` and ``make test`` write a fresh copy into
``build/generated/`` and stop when the committed one differs, and ``make design`` rewrites the
committed copy after you change the script.

The figures on this page are those of ``design/sc_biquad.toml`` as committed in ``Common-centroid
unit capacitor array of the section, with its dummy ring, through DRC, LVS and extraction;
rectangles on a 10 nm grid``, the last commit that changed it.

From the specification to sections
----------------------------------

The band edges (40 Hz and 50 Hz) are prewarped for the bilinear transform at fs = 4 kHz, and scipy's
``ellip`` gives the analog Cauer response of the lowest order that meets 0.5 dB ripple and 50 dB
attenuation. That order is 6, so the filter is three biquads. The prototype is drawn 0.0001 dB
inside the ripple and 0.001 dB beyond the attenuation, because scipy lands about 1e-5 dB off its
nominal values. The highest-Q pole pair takes the nearest zero pair, and so on down, and the sections
are cascaded in order of rising Q.

.. list-table::
   :header-rows: 1

   * - section
     - f0 (Hz)
     - Q
     - notch zero (Hz)
     - built
   * - 1
     - 20.295
     - 0.7138
     - 153.02
     - laid out
   * - 2
     - 34.334
     - 2.471
     - 62.66
     - not yet
   * - 3
     - 40.351
     - 11.51
     - 50.67
     - not yet

Every section has a DC gain of 0 dB, so the cascade has 0 dB at DC and its passband lies between
-0.00001 dB and +0.4999 dB. The cascade's attenuation from 50 Hz to fs/2 is 50.001 dB below its passband peak.
The f0, Q and zero above are the z-plane poles and zeros mapped back to s with s = 2 fs (z - 1) /
(z + 1), the same function (``quagen.measure.f0_q``) that the benches use, so capacitor rounding
counts against the f0 and Q rows.

The network
-----------

The section is the two-OTA form of the Tow-Thomas biquad in which the inverting stage is replaced by
a capacitor switched in anti-phase (a negative resistor, see "Switched-capacitor filter design for
biomedical applications", the thesis, section 2.2.2 and figure 2.17 b). The network is written once,
as data, in ``quagen/filter/network.py``: each capacitor with its bottom and top node, each switch
with its node, the node it closes to, and its phase. The values are sampled at the end of phi1.

.. list-table::
   :header-rows: 1

   * - capacitor
     - bottom plate
     - top plate
     - function
   * - CA
     - V1
     - X1
     - integrating capacitor of OTA1
   * - CB
     - OUT
     - X2
     - integrating capacitor of OTA2, which drives OUT
   * - C1
     - IN in phi1, VCM in phi2
     - T1
     - input branch, switched in anti-phase
   * - CN
     - OUT in phi1, VCM in phi2
     - T1
     - negative-resistance branch from OUT to OTA1
   * - CQ
     - V1 in phi1, VCM in phi2
     - X1 in phi1, VCM in phi2
     - damping of OTA1
   * - C2
     - V1 in phi1, VCM in phi2
     - X2 in phi1, VCM in phi2
     - coupling from OTA1 to OTA2
   * - CK
     - IN
     - X2
     - feed-forward to OTA2, unswitched
   * - CK1
     - IN
     - X1
     - feed-forward to OTA1, unswitched

T1 goes to VCM in phi1 and to X1 in phi2, and C1 and CN share its two switches. Every bottom plate
sits on IN, VCM or an OTA output. ``network.transfer`` writes charge conservation at the end of each
phase for every node group that no source drives (the method of the thesis, equations 1.5 to 1.8)
and solves it with sympy. For this network it gives

.. code-block:: text

   D(w) = CB (1 - w) (CA (1 - w) + CQ) + C2 CN w
   N(w) = -C1 C2 w + (C2 CK1 - CK CQ) (1 - w) - CK CA (1 - w)^2,   w = z^-1

so the section inverts, its DC gain is -C1/CN, and CK1 = CK CQ / C2 removes the first-order term
that would pull the notch zeros off the unit circle.

Unit counts
-----------

The ratios are solved by matching N/D to the section's target with CA, CB and C2 chosen. The script
takes the smallest total of units in which CA, CB and C2 are whole, no capacitor is below 2 units,
and OTA1's peak gain is no higher than OTA2's, so that both outputs stay within VCM ± 0.3 V. Each
capacitor that is not whole is built from whole units and one rectangle of 1 to 2 units whose edge
grows with its area as the unit's does, so area and edge capacitance keep the ratio. The
rectangle's sides are whole multiples of 10 nm, so that the array can centre it on the 5 nm grid.

The unit is the smallest square from 4 um to 12 um for which the kT/C noise of the switched
capacitors takes at most a quarter of the noise power of the 100 uV stretch row, and capacitor
mismatch moves f0 by at most 0.5 % at 3 sigma. Capacitance and mismatch are read from the kit's
cap_cmim model (1.5 fF/um2, 0.04 fF/um of edge, 1 % over the root of the area in um2).

.. list-table::
   :header-rows: 1

   * - capacitor
     - units
     - built as
     - realised error (%)
     - kT/C noise at OUT (uV rms)
   * - CA
     - 65
     - 65 units
     - 0
     -
   * - CB
     - 111
     - 111 units
     - 0
     -
   * - C2
     - 3
     - 3 units
     - 0
     - 28.8
   * - C1
     - 2.4995
     - 1 unit and 16.55 x 4.44 um
     - +0.007
     - 22.2
   * - CN
     - 2.4995
     - 1 unit and 16.55 x 4.44 um
     - +0.007
     - 22.2
   * - CQ
     - 2.9687
     - 1 unit and 23.45 x 4.11 um
     - -0.058
     - 24.2
   * - CK
     - 2.0256
     - 1 unit and 8.32 x 6.04 um
     - -0.001
     -
   * - CK1
     - 2.0044
     - 1 unit and 7.49 x 6.57 um
     - -0.008
     -

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - bound
   * - unit
     - 7 x 7 um, 74.62 fF
     -
   * - total
     - 191 units
     -
   * - realised f0 against design
     - +0.0041 %
     - 0.3 %
   * - realised notch zero against design
     - 153.026 Hz, +0.004 %
     - 1 %
   * - kT/C noise at OUT, 0.5 to 100 Hz
     - 49.0 uV rms
     - 50 uV rms
   * - f0 from capacitor mismatch, 3 sigma
     - 0.19 %
     - 0.5 %

A 500 mV input step (VCM + 250 mV to VCM - 250 mV) takes OUT to 272 mV and V1 to 266 mV from VCM in
the z model, both inside the OTAs' 300 mV swing.

The z model
-----------

``quagen.filter.zmodel.ZModel`` holds the difference equations of the realised section from IN to
both OTA outputs, and from the charge on each virtual ground to OUT. It gives the DC state that the
benches set with .ic (both OTA outputs, and the virtual grounds at VCM), the sampled response to any
input sequence, the step response, the frequency response and the kT/C noise of each switched
capacitor over 0.5 to 100 Hz.

The sampled response
--------------------

``quagen/measure.py`` reads an ngspice raw file (binary or ASCII) or a wrdata file, takes one sample
a clock period in the last 2 % of phase 1, and fits the second-order difference equation with a
constant term and both initial states as unknowns (equation error, then output error). It gives f0
and Q through ``f0_q``, the DC gain as (b0 + b1 + b2) / (1 + a1 + a2), the largest deviation from the
z model over 1 to 200 Hz, and the wake error. It also prints the fit's rms output error as
``fit_residual_uv``. The fit gives figures for any record, so this residual is what tells a
second-order response from noise: the project row ``fit_residual`` fails a record above 200 uV, and
50 mV of white noise leaves about 43,000 uV (``tests/test_measure.py``). Real and unstable poles still
give every figure. A failed read, too short a record or a wake record with no sample in its window
stops with a ``MeasureError``. The bench post scripts call it as

.. code-block:: text

   python3 -m quagen.measure response out.raw --period 250e-6 --phase1 0 123e-6 --fs 4000

What the tests cover
--------------------

``tests/test_design.py`` checks the sections against a second calculation from Jacobi elliptic
functions (``tests/cases/elliptic.py``), the cascade against the mask, the realised bounds, the
network against an ngspice run with ideal switches and amplifiers (a swapped phase is seen as 40 mV
or more), and C1's kT/C noise against the hand formula 2kT/C1 a sample over a noise bandwidth of
pi f0 Q / 2. ``tests/test_measure.py`` checks the fit, the measure's limits and its bad inputs.

With 20 uV of noise a sample, a 160-period record stepped at period 20 gives DC-gain errors of up to
0.042 dB over 200 draws, against the 0.02 dB that the plan allows. Twenty settled periods do not pin
the start level while both initial states and the constant are free. A 240-period record stepped at
period 80 holds 0.002 dB. The failing case stays in the tests and is listed in ``signoff/pending``.
