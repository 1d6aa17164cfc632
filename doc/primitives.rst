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
same tracks. Tap strips run above and below the rows. A device wider than its row's tap
reach allows is split into more fingers of equal width, in the layout and the
schematic alike, so every diffusion lies within 15 µm of a tap contact at any
width a case asks for. Only the guard generator draws closed rings.

Each case's netlist in ``netlist/`` carries a line ``* drawn:`` that says how
the generator placed it, for example whether its units were split for a common
centroid.

2 Cells
=======

2.1 Cascoded current mirror (gc_mirror)
---------------------------------------

The mirror is a low-voltage cascode. The bottom devices carry IN on their
gates and the cascodes carry VB. Bottom devices and cascodes stand in two
common-centroid rows, with a shorted dummy at each end of each row. With
``wide_swing`` set, a diode-connected bias device on VB is added, so VB is fed
with a bias current. Without it, VB is a voltage input.

The cell has one to four output branches (``output_units``), each of any
number of units, and any number of input units. The rows are placed in one of
three ways, which the netlist's ``drawn`` line names.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - unit counts
     - placement
   * - at most one odd count
     - one row in which each group puts half its units on each side of the
       centre and the odd group takes the middle, so every centroid is exact
   * - two or more odd counts, half finger at least 0.42 µm
     - every unit and cascode is drawn as two devices of half width, so every
       count is even and every centroid is exact
   * - two or more odd counts, narrower units
     - the even part of each group is placed as above and the odd units stand
       nearest the middle, the smallest group innermost, so a centroid lies at
       most one unit pitch off the centre while no more than three single
       units are left over

The finger limit of each row is 15 µm less the tap gap, the row's track band
and 0.5 µm of margin, which gives 6.0 µm to 11.4 µm depending on the number of
branches.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - port
     - direction
     - function
   * - IN
     - input
     - reference current, into the diode side
   * - OUT1 to OUT4
     - output
     - mirrored currents, one port a branch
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
drain OUTN. A shorted dummy stands at each end.

Any finger count a side is accepted. An even count is placed ABBA. An odd count
is drawn as twice as many fingers of half the width where that half is at
least 0.42 µm and on the 5 nm grid, and is then placed ABBA. Otherwise an odd
AB half ends the pattern (A B for one finger a side), and the two centroids lie
1/n finger pitch apart. A finger wider than 20 µm is split into equal
sub-fingers on the 5 nm grid; a finger width with no such split is refused.

2.3 Analog switch (gc_switch)
-----------------------------

The switch is closed while CLK is high. The n device is driven by CLK and the
p device by CLKB. Each dummy is half the width of the main device at the same
length, has its source and drain on the side it stands on, and is driven by
the opposite clock, so it takes back the channel charge of the main device.
The dummies stand on side A, side B or both. The n and p types have ports A,
B, CLK, CLKB and BODY. The transmission gate has VDD and VSS in place of BODY.

Each row of a transmission gate has its tap on one side only, and its
diffusion reaches about W + 2.6 µm from it. A main device wider than 10 µm a
finger is therefore drawn with the least even finger count that keeps each
finger at 10 µm or less, and its dummies keep the same finger width.

2.4 Common-centroid MiM array (gc_mim)
--------------------------------------

The array holds two groups of cap_mim_m3_1 units, each of any count. Groups
are placed out from the centre in point-symmetric pairs, the smaller group
innermost, and a ring of dummy units on BODY surrounds them. An odd group takes
the centre cell. A second odd group of at least three units takes three cells
whose offsets from the centre sum to zero, for example (1, 0), (−1, 1) and
(0, −1), so both centroids stay exact on the cell grid. Two single units have
no common centroid, so the second stands beside the centre, one column pitch
off. With ``dummy_rings = 0`` the ring is left out, for capacitors that set no
ratio (gc_mim_f0), and the BODY shields and tracks stay. Cells left over in the
inner grid are also dummies. When both counts are even, units stand in
side-by-side pairs of one group that face their bottom contacts across one
shared met3 plate, so the pair gap needs only the met4 spacing of 0.4 µm
instead of the 1.34 µm that keeps a capacitor from another unit's plate. Both
plates of every unit are led to met3 channels shared by two rows of units, and
the gaps between rows are mirrored about the centre row, so each group's
centroid is exact in place and not only in cells. Top plates rise on the right
and bottom plates on the left, so no riser crosses the other plate of its own
group. A met4 shield on BODY runs in every gap between plates that are not
shared, so each unit sees the same wiring capacitance between its own plates.
The inner grid is near square unless ``columns`` sets the number of units
across it, in which case it takes the fewest rows that hold every unit with
exact centroids (a paired array needs an even count, and some counts are
refused where the centroid needs the other parity). A wide, low array fits a
floorplan row, as the integrator's C2/C3 array does. The ports are TOP1, BOT1,
TOP2, BOT2 and BODY.

2.5 Guard ring and deep n-well enclosure (gc_guard)
---------------------------------------------------

The guard generator wraps any primitive case in a closed tap ring, which is
its own cell ``gc_guard_ring_<case>``. Its schematic is written per case from
the enclosed cell's own LVS netlist, so it follows any port list. Each
primitive names the port that taps the substrate and the port that taps an
n-well, and the guard joins them as the table below gives.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - guard
     - substrate tap port
     - n-well tap port
     - rings
   * - p+ ring
     - joined to RING
     - kept
     - RING
   * - n+ ring in its own n-well
     - kept
     - kept
     - RING
   * - deep n-well
     - kept, the isolated p-well
     - joined to NWRING
     - NWRING, and RING outside it

A guard that sets no ``spacing`` takes the least that the kit's rules between
its innermost ring and the enclosed cell allow, and at least 0.5 µm. An enclosed
n-well must stay 2 µm from the n-well of a ring (nwell.8), so the least is
1.4 µm for a p cell in deep n-well and 1.73 µm for one in an n+ ring. It is
0.5 µm for every other cell of release 1. A ``spacing`` set in the case that
brings a ring nearer the enclosed cell than a rule allows is refused when it is
built, with the rule named. The guard cases of release 1 that were signed off
at 1 µm keep that spacing in the case file, and the cases ``d_pair_p4`` and
``p_pair_p4_least`` give none, so they are drawn at 1.4 µm and 0.5 µm.

3 Guard-ring check
==================

``python3 -m gamutcells.checks.ring GDS NET ...`` (or ``--cases`` with a case
file, ``--blocks`` for the sensitive nets of every drawn block record, or
``make rings``) traces each sensitive net from its label through the
layer stack. A net passes only if every source and drain region on it, every
channel under a gate on it and every tap on it lies in the hole of a closed
ring drawn by gc_guard, recognised by the cell name. A net's regions may lie
in different closed rings. MiM plates on the net count as regions too. Every ring
of a guard must be closed, even where another closed ring still encloses the
net, and with ``--cases`` a ring cell that is missing fails. A missing GDS, an
unknown net, a net that reaches no diffusion and a GDS with no diffusion layer
each fail the check. The ``ring_open`` fault of the primitives sign-off cuts a
1 µm gap into every ring that gc_guard draws, and ``ring_outer_open`` cuts only
the outer p+ ring of each deep n-well guard. The check must fail with either.

4 Specification
===============

The rows below are measured on the extracted cells at the corners tt (tt,
3.3 V, 27 °C), slow (ss, 3.0 V, 85 °C, high R and C) and fast (ff, 3.6 V,
−40 °C, low R and C). The figures were made by the primitives sign-off run on
commit 7b97c71, whose verdict was SIGNOFF PASS.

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
     - 0.073
     - 0.063
     - 0.084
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
Areas are from the primitives sign-off run on commit 7b97c71, whose verdict was
SIGNOFF PASS with all 51 cells clean in DRC, LVS and extraction.

.. list-table::
   :header-rows: 1
   :widths: 24 58 18

   * - cell
     - sizes
     - area (µm²)
   * - gc_mirror_n1
     - n, unit 0.42/0.5, cascode 0.42/0.5, units 1 : 2, 2
     - 310
   * - gc_mirror_nb
     - n, unit 2/2, cascode 4/2, units 2 : 2, 2, bias 1/8
     - 2,036
   * - gc_mirror_nl
     - n, unit 8/1, cascode 8/1 in 4 fingers, units 2 : 4, 4, bias 2/8
     - 9,272
   * - gc_mirror_p1
     - p, unit 0.42/0.5, cascode 0.42/0.5, units 1 : 2, 2
     - 356
   * - gc_mirror_pb
     - p, unit 2/2, cascode 4/2, units 2 : 2, 2, bias 1/8
     - 2,181
   * - gc_mirror_pl
     - p, unit 8/1, cascode 8/1 in 4 fingers, units 2 : 4, 4, bias 2/8
     - 9,879
   * - gc_mirror_n11
     - n, unit 2/1, cascode 2/0.5, units 1 : 1
     - 307
   * - gc_mirror_n13
     - n, unit 1/2, cascode 1/1, units 1 : 3, 1
     - 762
   * - gc_mirror_p13
     - p, unit 0.42/1, cascode 0.42/0.5, units 1 : 3, 1
     - 419
   * - gc_mirror_n41
     - n, unit 2/1, cascode 2/0.5, units 4 : 1
     - 384
   * - gc_mirror_p4
     - p, unit 2/1, cascode 4/0.5, units 2 : 1, 2, 3, 4, bias 2/4
     - 3,676
   * - gc_mirror_n4
     - n, unit 0.42/0.5, cascode 0.42/0.5, units 1 : 1, 2, 2, 1
     - 478
   * - gc_mirror_nw
     - n, unit 40/1, cascode 40/0.5, units 2 : 2, 2, bias 40/4
     - 7,215
   * - gc_mirror_pw
     - p, unit 48/1, cascode 48/0.5, units 1 : 1
     - 1,122
   * - gc_pair_n1
     - n, fingers 0.42/0.5, 2 a side
     - 148
   * - gc_pair_nb
     - n, fingers 8/4, 4 a side
     - 1,858
   * - gc_pair_p4
     - p, fingers 2/1, 4 a side, side B first
     - 470
   * - gc_pair_n1a
     - n, fingers 0.42/0.5, 1 a side
     - 103
   * - gc_pair_n1s
     - n, fingers 2/0.5, 1 a side
     - 157
   * - gc_pair_n3
     - n, fingers 2/1, 3 a side
     - 527
   * - gc_pair_p3
     - p, fingers 0.6/0.5, 3 a side, side B first
     - 234
   * - gc_pair_nw
     - n, fingers 50/1, 1 a side
     - 799
   * - gc_pair_pw
     - p, fingers 30/0.5, 2 a side
     - 664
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
     - n, 2/0.5, dummy on side A
     - 75
   * - gc_switch_rst
     - n, 110/0.5 in 22 fingers, dummy on side B
     - 523
   * - gc_switch_tgw
     - transmission gate, 50/0.5, dummies on both sides
     - 745
   * - gc_switch_pw
     - p, 31/1, dummy on side A
     - 295
   * - gc_mim_1x1
     - 2 : 2 units of 4.81 µm × 4.81 µm
     - 1,226
   * - gc_mim_1x8
     - 1 : 8 units of 4.81 µm × 4.81 µm
     - 2,057
   * - gc_mim_2x200
     - 2 : 200 units of 4.81 µm × 4.81 µm
     - 15,899
   * - gc_mim_s1x1
     - 1 : 1 units of 4.81 µm × 4.81 µm
     - 1,206
   * - gc_mim_3x11
     - 3 : 11 units of 4.81 µm × 4.81 µm
     - 2,949
   * - gc_mim_11x3
     - 11 : 3 units of 4.81 µm × 4.81 µm
     - 2,949
   * - gc_mim_1x11
     - 1 : 11 units of 4.81 µm × 4.81 µm
     - 2,781
   * - gc_mim_2x200r0
     - 2 : 200 units of 4.81 µm × 4.81 µm, no dummy ring
     - 12,457
   * - gc_mim_f0
     - 6 : 2 units of 15 µm × 15 µm, no dummy ring
     - 2,936
   * - gc_mim_2x196w
     - 2 : 196 units of 4.81 µm × 4.81 µm, 30 columns, no dummy ring
     - 13,135
   * - gc_mim_3x40w
     - 3 : 40 units of 4.81 µm × 4.81 µm, 15 columns
     - 6,789
   * - gc_mim_3x11w
     - 3 : 11 units of 4.81 µm × 4.81 µm, 7 columns
     - 3,717
   * - gc_guard_pnb
     - p+ ring around gc_mirror_nb, 1 µm
     - 2,632
   * - gc_guard_dnb
     - deep n-well, n-well ring and p+ ring around gc_mirror_nb, 1 µm
     - 3,404
   * - gc_guard_p_pair_nb
     - p+ ring around gc_pair_nb, 1 µm
     - 2,522
   * - gc_guard_p_pair_p4
     - p+ ring around gc_pair_p4, 1 µm
     - 751
   * - gc_guard_n_pair_p4
     - n+ ring around gc_pair_p4, 2 µm
     - 877
   * - gc_guard_d_pair_nb
     - deep n-well, n-well ring and p+ ring around gc_pair_nb, 1 µm
     - 3,375
   * - gc_guard_p_switch_nb
     - p+ ring around gc_switch_nb, 1 µm
     - 214
   * - gc_guard_n_switch_nb
     - n+ ring around gc_switch_nb, 1 µm
     - 214
   * - gc_guard_p_switch_tg
     - p+ ring around gc_switch_tg, 1 µm
     - 403
   * - gc_guard_d_switch_tg
     - deep n-well, n-well ring and p+ ring around gc_switch_tg, 1.5 µm
     - 793
   * - gc_guard_p_mim_1x8
     - p+ ring around gc_mim_1x8, 1 µm
     - 2,541
   * - gc_guard_n_mirror_p4
     - n+ ring around gc_mirror_p4, 2 µm
     - 4,959

6 Systematic ratios
===================

The table below holds the systematic ratio error of every mirror and MiM case
at tt (3.3 V, 27 °C) on its extracted netlist, from one ``make characterise``
run outside CI, on commit 7b97c71. Each mirror takes 0.5 µA for each input
unit, every output is held at 1.65 V, and VB is fed 1 µA through the bias
device (``wide_swing``) or set 0.3 V beyond IN. Each MiM group is measured at
1 MHz with the other plates at AC ground. The errors are signed (output above
the drawn ratio is positive) and the worst is the one of greatest magnitude.
The gc_mirror_nb and gc_mim_2x200 figures equal those of the sign-off benches
at tt (section 4).

.. generated by make characterise at commit 7b97c71, do not edit

.. list-table::
   :header-rows: 1
   :widths: 24 20 40 16

   * - cell
     - drawn ratio
     - error of each branch (%)
     - worst (%)
   * - gc_mirror_n1
     - 1 : 2, 2
     - +2.613, +2.613
     - +2.613
   * - gc_mirror_nb
     - 2 : 2, 2
     - +0.017, +0.017
     - +0.017
   * - gc_mirror_nl
     - 2 : 4, 4
     - +0.130, +0.130
     - +0.130
   * - gc_mirror_p1
     - 1 : 2, 2
     - +0.610, +0.610
     - +0.610
   * - gc_mirror_pb
     - 2 : 2, 2
     - +0.023, +0.023
     - +0.023
   * - gc_mirror_pl
     - 2 : 4, 4
     - +0.075, +0.075
     - +0.075
   * - gc_mirror_n11
     - 1 : 1
     - +0.730
     - +0.730
   * - gc_mirror_n13
     - 1 : 3, 1
     - +0.094, +0.094
     - +0.094
   * - gc_mirror_p13
     - 1 : 3, 1
     - +0.194, +0.194
     - +0.194
   * - gc_mirror_n41
     - 4 : 1
     - +0.698
     - +0.698
   * - gc_mirror_p4
     - 2 : 1, 2, 3, 4
     - +0.396, +0.396, +0.396, +0.396
     - +0.396
   * - gc_mirror_n4
     - 1 : 1, 2, 2, 1
     - +2.613, +2.613, +2.613, +2.613
     - +2.613
   * - gc_mirror_nw
     - 2 : 2, 2
     - +2.063, +2.063
     - +2.063
   * - gc_mirror_pw
     - 1 : 1
     - +0.379
     - +0.379
   * - gc_mim_1x1
     - 2 : 2
     - -0.058
     - -0.058
   * - gc_mim_1x8
     - 1 : 8
     - -0.166
     - -0.166
   * - gc_mim_2x200
     - 2 : 200
     - -0.073
     - -0.073
   * - gc_mim_s1x1
     - 1 : 1
     - -0.459
     - -0.459
   * - gc_mim_3x11
     - 3 : 11
     - -0.194
     - -0.194
   * - gc_mim_11x3
     - 11 : 3
     - -0.349
     - -0.349
   * - gc_mim_1x11
     - 1 : 11
     - -0.143
     - -0.143
   * - gc_mim_2x200r0
     - 2 : 200
     - -0.046
     - -0.046
   * - gc_mim_f0
     - 6 : 2
     - -0.083
     - -0.083

7 Limits of use
===============

The smallest n mirrors (gc_mirror_n1, gc_mirror_n4) are drawn to prove the
smallest legal device in DRC and LVS. At 0.42/0.5 their ratio error is 2.6 %
(section 6), so they are not for bias use. gc_mirror_nw, with 40 µm units run
at 0.5 µA each, shows 2.1 % in the same run, and the cause has not been
studied. The large mirrors keep their ratio error under 0.2 % only with the
2/8 bias device given in their cases. The kit's mismatch model gave a 1σ ratio spread of 9.3 %
for the 2/2 unit in a 40-sample schematic run, which the mirror row (a
systematic error) does not see. Wire resistance is not extracted in the
sign-off, so IR asymmetry in the pair's tail and drains is not seen.
