=======================
gc_integrator datasheet
=======================

1 Design
========

gc_integrator is the first integrator of the slope-scaling current ADC, with
its 1-bit charge-pump DAC. Its design is given in the gc_integrator design
plan and its sizes in the sizing report (gc_integrator sizing). The amplifier
and the DAC are drawn and signed off as cells, and the whole block is drawn
flat from the same parts (section 5). Each figure names the sign-off run that
made it.

2 Amplifier (gc_integrator_amp)
===============================

2.1 Circuit
-----------

M1 is a common-source NMOS whose drain is cascoded by a second NMOS, with the
cascoded output branch of the PMOS bias mirror as its load. The bias network
starts from IREF alone. IREF enters the diode of the NMOS mirror nbias, whose
cascode gate is tied to its input. nbias sinks the PMOS DAC diode current, the
input of the PMOS mirror pbias and the wide-swing bias of pbias. pbias feeds
the NMOS DAC diode, M1 and the diode that sets the cascode gate VCASN. M1 and
its gate G lie inside a closed p+ ring drawn by gc_guard. Each cascode gate
line carries 1 pF of MiM capacitance, VCASN to VSS and PVB to VDD, so the step
of OUT at each reset does not kick the lines through the cascodes' Cgd.

The ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - port
     - direction
     - function
   * - IREF
     - input
     - reference current, 1 µA sunk into the block
   * - G
     - input
     - gate of M1
   * - OUT
     - output
     - drain of the cascode and of its load
   * - PDAC
     - output
     - sinks 3 µA from the PMOS DAC diode
   * - NDAC
     - output
     - sources 3 µA into the NMOS DAC diode
   * - VDD, VSS
     - supply
     - 3.3 V supply and ground

2.2 Parts
---------

Every part is a release-1 primitive at the size the sizing code chose. The
table below gives each part as its case.

.. list-table::
   :header-rows: 1
   :widths: 24 52 24

   * - cell
     - sizes (µm)
     - function
   * - gc_mirror_nbias
     - n, unit 0.795/2, cascode 0.765/1, units 1 : 3, 2, 2, cascode gate on IN
     - IREF diode and its sinks
   * - gc_mirror_pbias
     - p, unit 2.01/2, cascode 1.91/1, units 2 : 3, 20, 2, wide-swing bias
       0.42/2.51
     - load of M1, NMOS DAC diode current, VCASN diode current
   * - gc_pair_m1, in gc_guard_m1
     - n, one finger a side of 40.85/1, drawn as 10 fingers of 4.085; side B
       held off
     - M1 and its matched dummy, in a p+ ring
   * - gc_switch_m1_cascode
     - n, 15.335/1, dummies held off
     - NMOS cascode on the drain of M1
   * - gc_switch_vcasn
     - n, 2.61/16, dummies held off
     - diode that sets VCASN near 1.3 V
   * - gc_mim_line_caps
     - two units of 22.17 by 22.17, no dummy ring
     - 1 pF from VCASN to VSS and from PVB to VDD

The drawn cell is 244.23 µm by 47.64 µm (11,635 µm² in the sign-off run of
section 2.3), against 8,237 µm² of parts. The MiM array of the gate lines
stands at the end of the mirror row and makes that row 85 µm longer than the
row of M1, which is the cell's main waste of area. Its tracks run in met3 over the parts and meet the parts' ports through
via stacks and met4 verticals.

2.3 Specification
-----------------

The rows below were measured on the extracted cell at the lock's corners: tt
(tt, 3.3 V, 27 °C), slow (ss, 3.0 V, 85 °C, high R and C) and fast (ff, 3.6 V,
−40 °C, low R and C). The figures were made by the integrator sign-off run on
commit 21bbeef, in which DRC, LVS and extraction passed on all 31 cells of the
amplifier, the DAC and the block's other parts and both planted faults were
caught. The gain and supply rejection are those of the cell before its line
capacitors were added (sign-off run on commit 6dcc4f9) to the second decimal,
except the supply rejection at fast, 64.18 dB against 64.19 dB. The gain is the least over OUT from 1.15 V
to 2.15 V (VINT ± 0.5 V), and it was least at OUT = 1.15 V at every corner.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 14 16 20

   * - row
     - tt
     - slow
     - fast
     - limit
     - sizing estimate at worst
   * - gain (dB)
     - 80.26
     - 70.46
     - 82.21
     - at least 40
     - 65.8 (slow)
   * - psrr at 10 kHz (dB)
     - 60.76
     - 57.61
     - 64.18
     - at least 30
     - none

The sizing code's estimate of the least gain, from the device table at
\|VDS\| of 1.2 V for M1 and 0.3 V or 0.6 V for the cascodes, is 69.0 dB at tt,
65.8 dB at slow and 72.2 dB at fast (sizing report, section 5). It reads 5 to
11 dB below the extracted figures because the table's cascode gds is taken at
a lower drain voltage than the cell sees.

The openloop bench finds, at each of 11 levels of OUT, the gate voltage that
holds OUT there and the small-signal gain at 1 Hz. The psrr bench holds OUT at
VINT and compares the gain from G with the gain from VDD at 10 kHz. Each bench
prints no figure when the cell does not work: OUT held more than 1 mV off its
level, G or IREF at a rail, a stage that does not invert, or a gain under
20 dB.

2.4 Faults
----------

The planted fault cascode_short cuts the unit of the PMOS load to
L = 0.5 µm and weakens the wide-swing bias device of pbias, so the load's
cascode sits in triode. It changes the sizing code, so the schematic and the
layout change together and LVS still passes. In a patched copy the gain was
31.8 dB at tt, 31.3 dB at slow and 33.4 dB at fast, and the sign-off's faults
check requires it to fail the gain row.

3 DAC (gc_integrator_dac)
=========================

3.1 Circuit
-----------

The DAC is a charge pump. Its PMOS source and NMOS sink each carry IDAC
(3 µA) from an output device that stands in one ``gc_pair`` with its own diode,
interdigitated ABBA. The amplifier's bias network sinks 3 µA from the PMOS
diode (PDAC) and sources 3 µA into the NMOS diode (NDAC). Each output's gate
line is filtered by a switch and a MiM capacitor (3 pF on the sink line,
1.5 pF on the source line). Each filter switch takes CLR and CLRB directly, so it is
fully on during CLR and held off outside it with its gate on the rail, while
its body stays on the line and its half-size dummies switch on the opposite
phase. D steers the source into RAMP and the sink into VDUMP, and DB the
other way. C3 turns the current on RAMP into a ramp and C2 couples the ramp
to C2P, which the block joins to IN. RSTE joins RAMP to VCM through a
transmission gate with its dummies on the RAMP side. Every part that reaches a
filter node stands in a closed guard ring: the sink filter switch in a deep
n-well guard (its body is on NDAC), and the two pairs, whose gates are the
filter nodes, the source filter switch and the filter capacitors each in a p+
ring on VSS. The ring around the filter capacitors stands 1.5 µm off, so the
via stack on it keeps the plates' clearance.

The ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - port
     - direction
     - function
   * - PDAC, NDAC
     - input
     - the diodes of the source and the sink, fed by the amplifier's bias
   * - D, DB
     - input
     - DAC bit and its complement
   * - CLR, CLRB
     - input
     - power-up clear: the filter switches are fully on while CLR is high.
       CLR must fall first and CLRB rise within 1 ns after it, both edges
       within 10 ns.
   * - RSTE, RSTEB
     - input
     - early reset phase: RAMP is joined to VCM while RSTE is high
   * - RAMP
     - output
     - ramp node (C3 to VSS and the bottom plate of C2)
   * - VDUMP
     - input
     - dump node of the DAC, tied to VCM
   * - VCM
     - input
     - common-mode reference, 1.65 V
   * - C2P
     - output
     - top plate of C2, joined to IN by the block
   * - VDD, VSS
     - supply
     - 3.3 V supply and ground

The DAC's benches drive VCM and VDUMP from an ideal 1.65 V source, hold C2P on
VCM and drive RSTE and CLR from ideal sources with edges of 0.1 ns (CLR falls
in 10 ns in the power-up bench), and the DAC's figures are not known for other
sources, loads or edges.

3.2 C2, C3 and alpha
--------------------

C2 is 2 units and C3 204 units of 50 fF (4.81 µm square) in one
common-centroid ``gc_mim`` array of 30 columns by 7 rows, with 4 filler
dummies and no ring of dummies. The array is 200.38 µm by 65.55 µm (13,135
µm²), as wide as the DAC, and holds 10.14 pF of extracted MiM capacitance,
0.772 fF/µm². It misses the aim of 13,000 µm² by 1 %. The automatic shape of
the same units is 15 rows of 14, which would stand far taller than the device
rows are wide, so it was not drawn. The sizing takes the fewest columns that
the array generator accepts for at most 7 rows, and refuses a design that needs
more than 60. The count of C3 is set by ``make c3``
against the capacitance extracted on RAMP, rounded to an even count so the
units stay in side-by-side pairs. The count file also holds the design values
that set the count (alpha, C2, the unit and C3, and the values that size the
DAC pairs, their filters and the RAMP switch), the extracted C2, C3 unit and
Cp, and a digest of the DAC's parts, guards and placement with C3's count left
out. The sizing refuses a count file whose design values or digest differ from
the design's, or whose extracted figures put alpha outside its row. ``make c3``
starts from the nominal count where the file is refused. With no count file,
C3 is c3_pf less C2 in whole units, and (C2 + C3) / C2 must lie in the alpha
row. From the extracted DAC with its guard rings at tt, C2 is 116.10 fF (the
two units and their wiring between C2P and RAMP), C3 is 10,037.5 fF and every
other capacitance on RAMP is 1,487.30 fF, so alpha computed by hand is 100.265
(``make c3`` on the DAC of commit 171e9cf, second round). The scaling bench on the
same extracted DAC gives 99.55 at tt, 0.71 % lower. A missing C2 unit would
move either figure by a factor near two, and the planted fault that draws C2
from one unit gives alpha 172 to 177.

3.3 Specification
-----------------

The rows below were measured on the extracted DAC by the integrator sign-off
run on commit 8f1d523, in which DRC, LVS and extraction passed on all 38
cells of the design (section 5.3).

.. list-table::
   :header-rows: 1
   :widths: 26 14 14 14 16 16

   * - row
     - tt
     - slow
     - fast
     - limit
     - result
   * - alpha
     - 99.55
     - 99.30
     - 99.45
     - 98 to 102
     - met
   * - noise (dB)
     - 20.02
     - 18.33
     - 19.92
     - at least 17
     - met

The scaling bench holds C2P at VCM, runs whole periods with D fixed in each
state, and takes alpha as 2·IDAC·T_off over the difference of the charges into
C2P in the two states, T_off being the time RST is off and IDAC read at VDUMP
in the other state. The charge is integrated with the Gear method, because
the trapezoidal method lets the current into C2P ring after the RSTE edge and
read alpha 93.7 at tt on the same DAC.

The noise bench holds RAMP at VCM, as each reset does, and takes the noise of
the DAC current into RAMP from 10 Hz to 4 kHz. That current reaches IN divided
by alpha, which the bench reads as the capacitance on RAMP over C2 from the
susceptances at 1 kHz (100.30 at tt). The reference is the DAC's output device
at the DAC's density with a noiseless gate bias, whose noise power is divided
by alpha. Each filter node is given the thermal noise of its own conductance,
read from the real part of its admittance at 1 µHz (17.1 fS on the sink and
0.88 fS on the source at tt, 17.4 pS and 0.67 pS at slow). At fast (−40 °C)
both read below the bench's resolution of 1e-20 S and are taken at that
bound. The slow corner limits the row, through the source line, whose 1.5 pF
filter passes the noise of 0.67 pS of zero-biased junction (19.13 dB on the
sink line, 18.32 dB on the source line).

3.4 Power-up
------------

The power-up bench starts every node at 0 V, ramps VDD and IREF over 10 µs,
holds CLR for the least CLR time and reads IDAC at RAMP and VDUMP against its
final value at an operating point with gmin at 1e-21 S. On the DAC netlists
with the amplifier's bias, IDAC is within 0.38 % of its final value when CLR
falls and after it at all seven corners of the device table (fast is the
worst) and settles 1.66 µs to 7.73 µs after the VDD ramp. The filter rest
bench leaves IDAC 2.6e-4 % off at slow and 7.4e-4 % off at fast_hot (85 °C).
The step at CLR release depends on the order of the clear lines (plan,
section 2.2). All these figures are from the power-up tests of the DAC
netlists (test_powerup_dac), which run in CI.

3.5 Limits of use
-----------------

The DAC is 201.13 µm by 164.96 µm (33,177 µm²). With the amplifier's
11,635 µm² it takes more than the block's 40,000 µm² row before C1, CAUX, the
reset and plate switches and the block's wiring are placed, so the block's area
row can be met only if MiM plates are stacked over the devices or the parts are
redrawn smaller. The noise row is met at slow with a margin of 1.33 dB. The filter
junctions are forward biased for a short time during power-up, and the
latch-up of the isolated p-well on NDAC and the n-well on PDAC has not been
reviewed (Design review record, section 5, finding F3). The power-up and
filter rest figures are from schematic netlists, which carry no diffusion
geometry, so their filter time constants are shorter than in the drawn DAC.

4 Block (gc_integrator)
=======================

4.1 Circuit
-----------

The block joins the amplifier and the DAC with C1, CAUX and the switches of the
reset and the clear. C1 (1 pF, 4 units) and CAUX (0.5 pF, 2 units) stand in one
MiM array, gc_mim_c1aux. C1 lies between its plates C1A and C1B, which RST
opens from IN and from OUT. CAUX lies between G and its IN plate AUXP, and C2
of the DAC has its IN plate C2P. RST sets both plates on VCM, and outside RST
they are on IN. RSTE shorts G to OUT and RAMP to VCM. In the two gaps between
RST and RSTE, a transmission gate on RST in series with a PMOS whose gate is
RSTE presets OUT to VCM. RSTB and RSTEB must lag RST and RSTE (plan, section
2.1). CLR joins IN to VCM and shorts C1, with RST and RSTE held on. The six
switches on IN and on the plates that join it have their p-well and n-well on
VCM in the schematic, and in the layout each stands in a deep n-well guard
(gc_guard_in_c1_switch, gc_guard_in_clr_switch, gc_guard_in_c2_plate and
gc_guard_in_caux_plate) whose isolated p-well and n-well ring are on VCM and
whose outer p+ ring is on VSS. The switch from G to OUT and the MiM array of
C1 and CAUX stand in p+ rings, so G reaches the substrate only inside rings.

The ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - port
     - direction
     - function
   * - IN
     - input
     - sensor current input, which the loop holds below VCM by the reset
       error of the extracted block (section 5.5)
   * - OUT
     - output
     - integrator output
   * - VCM, VDUMP
     - input
     - 1.65 V reference and the DAC's dump node
   * - IREF
     - input
     - reference current, 1 µA sunk into the block
   * - RST, RSTB, RSTE, RSTEB
     - input
     - reset phases and their complements, in the order of the plan,
       section 2.1
   * - CLR, CLRB
     - input
     - power-up clear and its complement
   * - D, DB
     - input
     - DAC bit and its complement, changed only while RSTE is on
   * - RAMP
     - output
     - charge-pump ramp node
   * - VDD, VSS
     - supply
     - 3.3 V supply and ground

The block's benches drive VCM and VDUMP from an ideal 1.65 V source, leave OUT
with no load of its own and drive the phases from ideal sources with edges of
0.1 to 0.2 ns, and the block's figures are not known for other sources, loads
or edges.

4.2 Leak of the closed integrator
---------------------------------

The loop bench closes the block on a 20 pF sensor with its own bias network
and drives D with a bit that alternates every period. After a clear of two
periods it runs twice, once with 15 nA into IN for 16 periods and nothing for
24 more, and once with no input. The difference of OUT − IN between the two
runs at the end of each integration is the charge that the input left on C1.
The leak is the least-squares decay a period of that charge over the
input-free periods, the first skipped, and dc_gain is one over it. loss_pct is
the share of each period's input charge that does not reach C1 while the input
is on, with C1 read from a MiM of C1's drawn units in the testbench, and
in_step_mv is IN's move per volt of OUT. The bench prints no figure when OUT
leaves VINT ± 0.5 V, a run ends early, the input leaves less than half its
charge on C1, or the held charge grows.

The bench was run on stand-ins of known leak and gain (tests/test_loop_bench.py).
An ideal integrator with 1 GΩ across 1 pF gives a DC gain of 1024.37 against
1024.50 by hand, and one with 125 MΩ gives 128.51 against 128.50. A
finite gain of 500 gives −2.002 mV per V and a loss of 3.839 % against
−2 mV per V and 3.839 % by hand.

The figures below are from the integrator sign-off run on commit 21bbeef, on
the block's schematic netlists, before the block was laid out. The same bench
on the schematic at commit 2d045de, where it solves with KLU, gives a DC gain of
5,875 and a loss of 1.71 % at tt (``signoff sim signoff/integrator.toml loop
--corner tt --schematic``). Nothing but the solver changed between the two
runs, and the same deck and netlists run in ngspice outside the sign-off give
5,050 and 1.21 %, so the DC gain on the schematic is known only to within that
spread.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 30

   * - figure
     - tt
     - slow
     - fast
     - limit or aim
   * - dc_gain
     - 3661
     - 5595
     - 3695
     - at least 128 (leak row), aim 2,000
   * - loss_pct (%)
     - 1.87
     - 1.47
     - 1.46
     - aim at most 2
   * - in_step_mv (mV/V)
     - −0.89
     - −0.74
     - −0.68
     - none
   * - supply current in the bench (µA)
     - 36.67
     - 36.52
     - 36.78
     - at most 40 (supply row, not yet measured by its bench)

Before the preset of OUT and the line capacitors were added, the same bench
gave a DC gain of 755, 583 and 948 and a loss of 8.92 %, 11.83 % and 6.27 % at
tt, slow and fast (``doc/review/b1_attempts.py`` on commit 21bbeef, Design
review record, section 6). The leak row is judged only on the extracted block,
where the bench gives no figure (section 5.4).

5 Layout of the block
=====================

5.1 Floorplan
-------------

gc_integrator is drawn flat from the parts of the amplifier and the DAC
(named amp_* and dac_*) and its own switches, C1 and CAUX, in seven rows that
are placed bottom first by ``make blocks``. The DAC's pairs and steering
switches form the two lowest rows, the amplifier with the switch from G to OUT
and the preset of OUT the next two, and the guarded switches on IN with the
RAMP reset and the three switches of C1 the fifth. Every MiM stands above them:
the filter capacitors, the gate line capacitors and C1 with CAUX in the sixth
row and the C2/C3 array on top, so no met4 wire has to cross a plate. The nets
run on met3 tracks with met4 verticals to the ports. VSS, VDD, RAMP and the
cascode gate line VCASN reach several rows, so each takes a track in each row,
joined by a met4 spine left of the parts. C2P leaves C2's short riser on the
array's edge sideways, to a spine right of the parts. The tracks of IN, G, C1A,
C1B, C2P, AUXP and the filter nodes keep 2.5 µm from the tracks of the reset,
clear and DAC bit lines, because an earlier floorplan ran RSTB beside C1A for
168 µm and coupled 16.1 fF onto C1, which floats in every reset (Design review
record, section 9, finding W2). The picture below is rendered from the built
GDS by ``make pictures``.

.. image:: img/gc_integrator.png
   :width: 100%

The ports of the block are those of section 4.1. The layout also labels G,
AUXP and the DAC's filter nodes (dac_NFILT, dac_PFILT) on their tracks, for the
ring check.

5.2 Area
--------

The block is 234.50 µm by 243.49 µm, 57,097 µm² against the 40,000 µm² row,
which it misses by 43 %. The split below is read from the built GDS by ``make
area`` (the part boxes, the row bands across the parts' width and the rest).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - share
     - µm²
     - of the block
   * - parts (29 cells, their bounding boxes)
     - 40,455
     - 70.9 %
   * - MiM plates stacked over devices
     - 0
     - 0 %
   * - empty within the rows
     - 11,282
     - 19.8 %
   * - row gaps, spines and track margins
     - 5,360
     - 9.4 %

The parts alone take more than the row, so no placement of these parts meets
it without stacking. Stacking a plate over a device group needs every device
shape wholly inside or outside the plate (capm.10), no met3 of the devices
under the plate's bottom plate, and ports led out on met2 below the plate. The
primitives put their switch and pair ports on met3 pads and the assembly
reaches every port through a via stack to met4, so neither is possible with
today's parts and wiring, and no plate is stacked. The empty space within the
rows comes from parts of unequal height sharing a row (C1 and CAUX in their
ring are 51.8 µm tall beside the 38.6 µm filter array) and from rows shorter
than the widest one. Three floorplans were drawn: the signed-off amplifier and
DAC placed whole beside the block's parts, which cannot be wired (the
amplifier's G track has no point clear for a via stack) and whose two cells
alone take 42,767 µm²; the flat floorplan before the filter-node rings, 57,658
µm² with 6 µm row gaps; and this one, 57,097 µm² with the rings and the least
row gaps.

5.3 Sign-off
------------

In the integrator sign-off run on commit 8f1d523, DRC (the kit's KLayout deck
and Magic's full rules), LVS (pins and device sizes, the layout flattened, no
cell left as a black box) and extraction passed on gc_integrator and on all 37
other cells of the design, and the three planted faults of the specification
were caught (the cascode short on the gain row, C2 of one unit on the alpha
row, and the switch from IN to C1A without its guard on the ring check). The block is simulated on its own netlist: Magic's extraction with
wire resistance (``parasitics = "rc"``, through ``signoff extract``) without
the 15,636 resistors above 10 kΩ between pieces of VSS or VDD (``make
extracted``). Magic puts resistors of up to 1e14 Ω beside the supply wires,
and with them one loop run took about 30 minutes a corner. Every supply piece
still reaches its supply through the 4,654 supply resistors kept, which the
reduction checks, and every device and capacitance is kept. On an 8-period
loop transient at tt the reduced netlist gives OUT within 1.2 mV of the full
one at every sample, in 66 s against 167 s. A first reduction that joined the
supply pieces whole, and so left out the supplies' wire resistance, ran in 25 s
but moved OUT by up to 14.4 mV (Design review record, section 9, finding W5).

The ring check (``make rings``) traces each sensitive net of the block on the
built GDS and finds every junction, gate and plate of IN (24 regions), G (15),
AUXP (14), dac_NFILT (7) and dac_PFILT (6) inside closed rings. It does not
trace C1A, whose clear switch stays outside the guards by design, or C2P, whose
plates in the C2/C3 array the check would count although they lie over RAMP's
bottom plate (finding W3). A planted fault that draws the switch from IN to
C1A without its guard makes the check fail on IN. The kit's antenna rules,
run by Magic's antennacheck after extraction (``make antennas``), find no
violation on the block's 241 transistors.

5.4 Specification on the extracted block
----------------------------------------

The rows of the amplifier and the DAC are judged on the extracted cells
(sections 2.3 and 3.3), and the block's own rows on the extracted block. The
table gives the integrator sign-off run on commit 8f1d523, but for the result
of the settling row, which no bench of the project has measured (below).

.. list-table::
   :header-rows: 1
   :widths: 24 14 14 14 18 16

   * - row
     - tt
     - slow
     - fast
     - limit
     - result
   * - gain (dB), amplifier
     - 80.26
     - 70.46
     - 82.21
     - at least 40
     - met
   * - psrr (dB), amplifier
     - 60.76
     - 57.61
     - 64.18
     - at least 30
     - met
   * - alpha, DAC
     - 99.55
     - 99.30
     - 99.45
     - 98 to 102
     - met
   * - noise (dB), DAC
     - 20.02
     - 18.33
     - 19.92
     - at least 17
     - met
   * - area (µm²), block
     - 57,097
     - 57,097
     - 57,097
     - at most 40,000
     - missed
   * - leak (dc_gain), block
     - no figure
     - no figure
     - no figure
     - at least 128
     - not measured
   * - supply (µA), block
     - no bench
     - no bench
     - no bench
     - at most 40
     - not measured
   * - settling (%), block
     - no bench
     - no bench
     - no bench
     - at most 2
     - failing, bench not written

The settling row fails on the extracted block although its bench is not
written yet, because RAMP is not restored to VCM within RSTE at slow. The
stretch row of offset fails there too. With no mismatch the loop holds IN below
VCM by the block's reset error (section 5.5), and the offset bench is not
written yet either.

The loop bench runs on the extracted block but prints no DC gain at any
corner, because OUT leaves VINT ± 0.5 V. Its other figures are given below,
from the same run. The fitted leak would give a DC gain of 135, 132 and 144,
but 29 % to 32 % of the input charge does not reach C1 and OUT falls with no
input, so the bench's own bounds refuse the figure.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 24

   * - figure
     - tt
     - slow
     - fast
     - on the schematic (tt)
   * - charge left on C1 a period (fC, 14.65 ideal)
     - 10.37
     - 10.32
     - 10.04
     - 14.40
   * - fitted leak a period
     - 7.43e-3
     - 7.56e-3
     - 6.93e-3
     - 1.70e-4
   * - lowest OUT (V, at least 1.15)
     - 0.953
     - 0.803
     - 1.051
     - 1.329
   * - supply current in the bench (µA)
     - 36.72
     - 36.56
     - 36.84
     - 36.67

5.5 The block against its parts
-------------------------------

The parts alone meet their rows, and the block on its schematic meets the leak
row, but the extracted block does not. The loss was traced at tt by putting
extracted cells (c extraction of commit 2d045de's layouts) into the schematic
of the block and running the loop bench's deck with KLU in ngspice, outside
the sign-off. With the extracted DAC the DC gain is 4,820 and the loss 1.06 %,
against 5,050 and 1.21 % on the schematic in the same kind of run. With the extracted amplifier it falls to 634 and
the loss rises to 11.8 %. Taking the wiring and junction capacitance of OUT
out of the extracted amplifier brings it back to 5,263 and 1.36 %, and taking
out that of the bias lines PIN, PVB and VCASN to 2,096, while that of G or XD
changes little. A reset window four times longer gives 1,970 with the extracted
amplifier. The amplifier therefore does not restore OUT within the reset window
once OUT carries its drawn capacitance, which the sizing's schematic
time constants leave out, and the block's wiring adds to it (a DC gain near 130
on the whole extracted block, with the same reset window). The settling row
(section 5.4) is the row that bounds this. Note that the figures of this
section are single runs at tt that were not repeated with tighter solver
tolerances.
