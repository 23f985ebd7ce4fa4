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
   * - ``HOME=$(mktemp -d) bash .ci/run``
     - 8
     - 22 s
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
was SIGNOFF OPEN. The ``.ci/run`` figure includes the package install, the layout build, pytest and the sign-off run. Expect these times to grow with
every cell and bench. The limit for ``.ci/run`` is 60 minutes on two cores.
