=========
CI budget
=========

1 Measured times
================

CI must end within 60 minutes on a machine with 2 cores. The times below were
measured from one run of ``.ci/run`` on a fresh clone of main at commit
963236a, with an empty HOME, on all 8 cores of this machine. They were not
measured on 2 cores. Each time is read from the step marks that ``.ci/run``
prints.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15

   * - step
     - time (s)
     - budget (s)
   * - install (pip, editable package and pytest)
     - 10
     - 480 with make and pytest
   * - ``make`` (Magic devices, 51 primitive cells, the integrator's parts,
       amplifier and DAC, LVS netlists, bench decks)
     - 39
     -
   * - pytest (893 tests, two of them listed misses)
     - 344
     -
   * - primitives sign-off (54 cells, 4 benches, 2 faults)
     - 50
     - 720
   * - integrator sign-off (18 cells, 4 benches, 2 faults)
     - 93
     - 1800
   * - temperature sensor sign-off (no cell drawn yet)
     - 1
     - 300
   * - whole run
     - 537
     - 3600

2 Notes
=======

pytest now exceeds its share of the first budget line on its own: the
transient run tests of the integrator (about 3 minutes), the power-up tests of
the DAC netlists (about 2 minutes) and the layout tests take most of it. The whole run stays within the 60 minutes, with a margin
that a 2-core machine, about twice as slow on the parallel steps, would
still leave. The temperature sensor has no layout or bench yet, so its time
says nothing about the budget its benches will need.
