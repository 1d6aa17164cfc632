=========
CI budget
=========

1 Measured times
================

CI must end within 60 minutes on a machine with 2 cores. The times below were
measured from two runs of ``.ci/run`` on fresh clones of main at commit
2bf5217, each with an empty HOME, one on all 8 cores of this machine and one
held to 2 cores with ``taskset -c 0,1``. Each time is read from the step marks
that ``.ci/run`` prints.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15

   * - step
     - 8 cores (s)
     - 2 cores (s)
     - budget (s)
   * - install (pip, editable package and pytest)
     - 11
     - 10
     - 480 with make and pytest
   * - ``make`` (Magic devices, 51 primitive cells, the integrator's parts,
       amplifier and DAC, LVS netlists of the parts and the block, bench
       decks)
     - 40
     - 36
     -
   * - pytest (915 tests, three of them listed misses)
     - 471
     - 424
     -
   * - primitives sign-off (54 cells, 4 benches, 2 faults)
     - 59
     - 100
     - 720
   * - integrator sign-off (31 cells, 5 benches, the loop bench on the
       block's schematic, 2 faults)
     - 140
     - 269
     - 1800
   * - temperature sensor sign-off (no cell drawn yet)
     - 1
     - 2
     - 300
   * - whole run
     - 722
     - 841
     - 3600

2 Notes
=======

pytest exceeds its share of the first budget line on its own: the transient
run tests of the integrator, the power-up tests of the DAC netlists and the
layout tests take most of it. The 8-core run shared the machine with other
simulations, so its pytest time is longer than the 2-core one. The whole run
on 2 cores stays within the 60 minutes with a wide margin. The temperature
sensor has no layout or bench yet, so its time says nothing about the budget
its benches will need.
