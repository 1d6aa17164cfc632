==========================
gamutcells release 1 cells
==========================

1 Design
========

Release 1 holds the layout primitives from which the integrator and the
temperature sensor will be drawn. Every cell uses the thick-oxide
nfet_g5v0d10v5 and pfet_g5v0d10v5 at 3.3 V or cap_mim_m3_1, drawn by Magic's
sky130 generators and placed, wired, tapped and labelled by klayout.db. Each
size case in ``tests/cases/primitives.toml`` is one cell named
``gc_<primitive>_<case>``, and each cell is clean in DRC, matches its xschem
schematic in LVS and is extracted in the primitives sign-off.

Devices stand in rows. The gate contacts of a row face one way and the source
and drain stripes are led out the other way in met1, to horizontal met2 tracks
with one track a net. Nets that appear in more than one band are joined by met3
risers at the right of the cell, and multi-finger devices are strapped by the
same tracks. Tap strips run above and below the rows, so every primitive is
tied within the 15 µm latch-up distance. Only the guard generator draws closed
rings.

2 Cells
=======

2.1 Cascoded current mirror (gc_mirror)
---------------------------------------

The mirror is a low-voltage cascode. The bottom devices carry IN on their
gates and the cascodes carry VB. Bottom devices and cascodes stand in two
common-centroid rows, with a shorted dummy at each end of each row. With
``wide_swing`` set, a diode-connected bias device on VB is added, so VB is fed
with a bias current. Without it, VB is a voltage input. The cell has two
output branches, and a common-centroid row allows at most one group with an
odd unit count.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - port
     - direction
     - function
   * - IN
     - input
     - reference current, into the diode side
   * - OUT1, OUT2
     - output
     - mirrored currents
   * - VB
     - input
     - cascode gate bias (bias current with ``wide_swing``)
   * - RAIL
     - supply
     - source rail (VSS for type n, VDD for type p)
   * - BODY
     - supply
     - substrate tap (type n) or n-well tap (type p)

2.2 Interdigitated differential pair (gc_pair)
----------------------------------------------

The pair is one multi-finger device whose fingers follow the order ABBA. A
drain stripe is shared by two fingers of one side and the tail stripe lies
between the sides. Side A has gate INP and drain OUTP, side B gate INN and
drain OUTN. A shorted dummy stands at each end. The finger count of a side
must be even.

2.3 Analog switch (gc_switch)
-----------------------------

The switch is closed while CLK is high. The n device is driven by CLK and the
p device by CLKB. Each dummy is half the width of the main device at the same
length, has its source and drain on the side it stands on, and is driven by
the opposite clock, so it takes back the channel charge of the main device.
The dummies stand on side A, side B or both. The n and p types have ports A,
B, CLK, CLKB and BODY. The transmission gate has VDD and VSS in place of BODY.

2.4 Common-centroid MiM array (gc_mim)
--------------------------------------

The array holds two groups of cap_mim_m3_1 units. Groups are placed out from
the centre in point-symmetric pairs, the smaller group innermost, and a ring
of dummy units on BODY surrounds them. Cells left over in the inner grid are
also dummies. Both plates of every unit are led to met3 channels shared by two
rows of units. Top plates rise on the right and bottom plates on the left, so
no riser crosses the other plate of its own group. A met4 shield on BODY runs
in every column gap, so each unit sees the same wiring capacitance between its
own plates. The ports are TOP1, BOT1, TOP2, BOT2 and BODY.

2.5 Guard ring and deep n-well enclosure (gc_guard)
---------------------------------------------------

The guard generator wraps a cell in a closed tap ring, which is its own cell
``gc_guard_ring_<case>``. With a p+ ring around an n-type cell, the enclosed
cell's body is the ring (port RING). With deep n-well, the enclosed cell sits
in an isolated p-well (port BODY) inside a deep n-well with an n-well ring
(port NWRING), and a p+ ring (port RING) surrounds it.

3 Guard-ring check
==================

``python3 -m gamutcells.checks.ring GDS NET ...`` (or ``--cases`` with a case
file, or ``make rings``) traces each sensitive net from its label through the
layer stack. A net passes only if every source and drain region on it, every
channel under a gate on it and every tap on it lies in the hole of a closed
ring drawn by gc_guard, recognised by the cell name. A net's regions may lie
in different closed rings. A missing GDS, an unknown net, a net that reaches
no diffusion and a GDS with no diffusion layer each fail the check. The
``ring_open`` fault of the primitives sign-off cuts a 1 µm gap into every ring
that gc_guard draws, and the check must then fail.

4 Specification
===============

The rows below are measured on the extracted cells at the corners tt (tt,
3.3 V, 27 °C), slow (ss, 3.0 V, 85 °C, high R and C) and fast (ff, 3.6 V,
−40 °C, low R and C). The figures were made by the primitives sign-off in the
CI run of ``.ci/run`` on a fresh clone, whose verdict was SIGNOFF PASS.

.. list-table::
   :header-rows: 1
   :widths: 20 22 14 14 14 16

   * - row
     - bench case
     - tt
     - slow
     - fast
     - limit
   * - mirror_ratio (%)
     - gc_mirror_nb, outputs at VDD/2
     - 0.0174
     - 0.0154
     - 0.0207
     - at most 1
   * - mim_ratio (%)
     - gc_mim_2x200
     - 0.178
     - 0.155
     - 0.206
     - at most 0.5
   * - pair_offset (mV, 3σ, stretch)
     - gc_pair_nb, 40 samples
     - −3.01 to 2.96
     - not run
     - not run
     - at most 5
   * - switch_charge (fC, stretch)
     - gc_switch_nb into 100 fF
     - 0.253
     - 0.188
     - 0.366
     - at most 1

The sign-off runs the pair's Monte Carlo at tt only, as the row's sample count
implies. The kit's mismatch model varies only the threshold of this device, so
the spread does not change with the corner. Scratch runs of 40 samples on the
schematic gave −3.85 to 3.46 mV at slow and −3.84 to 3.45 mV at fast, which
are not part of the sign-off.

5 Size cases
============

The cases below are built by ``make`` and listed in the primitives sign-off.
Areas are the sign-off's figures from the same run.

.. list-table::
   :header-rows: 1
   :widths: 22 58 20

   * - cell
     - sizes
     - area (µm²)
   * - gc_mirror_n1
     - n, unit and cascode 0.42/0.5, units 1 : 2, 2
     - 310
   * - gc_mirror_nb
     - n, unit 2/2, cascode 4/2, units 2 : 2, 2, bias 1/8
     - 2,036
   * - gc_mirror_nl
     - n, 8/1 in 4 fingers, units 2 : 4, 4, bias 2/8
     - 9,272
   * - gc_mirror_p1
     - p, unit and cascode 0.42/0.5, units 1 : 2, 2
     - 356
   * - gc_mirror_pb
     - p, as gc_mirror_nb
     - 2,181
   * - gc_mirror_pl
     - p, as gc_mirror_nl
     - 9,879
   * - gc_pair_n1
     - n, fingers 0.42/0.5, 2 a side
     - 148
   * - gc_pair_nb
     - n, fingers 8/4, 4 a side
     - 1,858
   * - gc_pair_p4
     - p, fingers 2/1, 4 a side, side B first
     - 470
   * - gc_switch_nb
     - n, 2/0.5, dummies on both sides
     - 91
   * - gc_switch_pb
     - p, 2/0.5, dummies on both sides
     - 116
   * - gc_switch_tg
     - transmission gate, 2/0.5, dummies on both sides
     - 223
   * - gc_switch_na
     - n, 2/0.5, dummy on side A only
     - 75
   * - gc_switch_rst
     - n, 110/0.5 in 22 fingers, dummy on side B only
     - 523
   * - gc_mim_1x1
     - 2 : 2 units of 4.81 µm × 4.81 µm
     - 1,348
   * - gc_mim_1x8
     - 1 : 8 units
     - 1,944
   * - gc_mim_2x200
     - 2 : 200 units in a 14 × 15 grid, ring of dummies
     - 19,067
   * - gc_guard_pnb
     - p+ ring around gc_mirror_nb
     - 2,632
   * - gc_guard_dnb
     - gc_mirror_nb in deep n-well, n-well ring and p+ ring
     - 3,404

6 Limits of use
===============

The smallest mirrors (gc_mirror_n1, gc_mirror_p1) are drawn to prove the
smallest legal device in DRC and LVS. At 0.42/0.5 their ratio error was about
3 % in schematic runs, so they are not for bias use. The large mirrors keep
their ratio error under 0.2 % in schematic runs only with the 2/8 bias device
given in their cases. The kit's mismatch model gave a 1σ ratio spread of 9.3 %
for the 2/2 unit in a 40-sample schematic run, which the mirror row (a
systematic error) does not see. Wire resistance is not extracted in the
sign-off, so IR asymmetry in the pair's tail and drains is not seen.
