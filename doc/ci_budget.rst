=========
CI budget
=========

1 Measured times
================

CI must end within 60 minutes on a machine with 2 cores. The times below were
measured from one run of ``.ci/run`` on a fresh clone of main, with an empty
HOME and the run held to 2 of the machine's 8 cores by ``taskset -c 0,1``
(``nproc`` reads 2 under it). Each time is read from the step marks that
``.ci/run`` prints.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15

   * - step
     - time (s)
     - budget (s)
   * - install (pip, editable package and pytest)
     - 10
     - 480 with make and pytest
   * - ``make`` (Magic devices, 19 cells, LVS netlists, 4 bench decks)
     - 7
     -
   * - pytest (148 tests)
     - 17
     -
   * - primitives sign-off (19 cells, 4 benches, 1 fault)
     - 40
     - 720
   * - integrator sign-off (no cell drawn yet)
     - 1
     - 1800
   * - temperature sensor sign-off (no cell drawn yet)
     - 1
     - 300
   * - whole run
     - 76
     - 3600

2 Notes
=======

The integrator and the temperature sensor have no layout or bench yet, so
their sign-off times say nothing about the budget that their benches will
need. The times are measured again whenever a design gains a bench or a
fault.
