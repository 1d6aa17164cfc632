====================
Design review record
====================

This record keeps every finding of the design reviews of the gamutcells plan,
with its failing case, its severity, the fix and the test that covers it. A
finding whose test belongs to a part not built yet names the pending row that
stands for that test. Severity is high when a binding row or the function of
the block fails, and medium otherwise.

1 First review
==============

The first review was held on the plan before any design work (Design review of
the architecture). Its nine findings are listed below, with the figures of
that review.

.. list-table::
   :header-rows: 1
   :widths: 14 24 8 28 26

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - R1 Auto-zero cannot settle in the reset window
     - ss, 3.0 V, 85 °C, M1 at L = 2 µm and 15 µA. The best time constant is
       4.2 ns, which leaves 10 % of the step at 9.77 ns.
     - high
     - M1 narrow, L = 1 to 2 µm, 20 to 25 µA. CAUX 0.2 to 0.5 pF. Time
       constants from simulated node capacitance. The settling row bounds each
       node's residual at 2 % of its step.
     - integrator:spec:settling, unbuilt:integrator:sizing,
       unbuilt:integrator:crossings
   * - R2 α is above 102 before layout
     - The reset switch and its dummy add 120 to 163 fF on RAMP, giving
       α = 102.2 at tt and 103.0 at the fast corner.
     - high
     - C3 sized against the extracted Cp (about 196 units). Dummy on the VCM
       side only. C3 bottom plate on VSS. Both sides of α over the same phase.
     - integrator:spec:alpha, unbuilt:integrator:sizing,
       primitives:spec:mim_ratio, unbuilt:integrator:fault_c2_units
   * - R3 The gain window put M1 in triode
     - Window centred on the reset level of OUT. gm/gds was 34.4 dB at ss,
       85 °C and 37.8 dB at ff, 3.0 V, 85 °C.
     - high
     - CLR clears C1 and sets VINT. Gain taken over VINT ± 0.5 V, with VINT
       chosen for VDS − VDSAT margin at ff, 3.0 V, 85 °C.
     - integrator:spec:gain, unbuilt:integrator:sizing,
       unbuilt:integrator:crossings
   * - R4 The noise reduction is 17.0 dB at best
     - With IREF = IDAC, each mirror device feeding an output 1:1 adds as much
       noise as the output. 17.0 dB for the sink, 14.0 dB for the source.
     - high
     - Gate lines filtered below 10 Hz. Reference is the same unit at the
       same density with a noiseless gate bias. S2 changes how the filter
       switch is held.
     - integrator:spec:noise, unbuilt:integrator:powerup_dac_filters
   * - R5 Sampled noise on IN is invisible to the static noise row
     - Noise sampled on CAUX gives about 2 pA rms in 4 kHz at IN, and alone
       limits SNR to 69.6 dB at full scale.
     - high
     - The sizing report states the sampled noise of CAUX and C2, the
       modulator model includes it, and the datasheet states that the static
       row excludes it. S4 adds it to the budget.
     - unbuilt:integrator:modulator, unbuilt:integrator:noise_budget
   * - R6 The ring check cannot catch its own fault
     - Every primitive carried a closed ring, and the empty selection of
       gates on IN passed.
     - high
     - Tap strips in primitives. Rings recognised by cell name. Every
       substrate region of a net is tested, and an empty selection fails.
     - unbuilt:primitives:ring_check, unbuilt:primitives:fault_ring_open,
       unbuilt:integrator:fault_ring_removed
   * - R7 The shortened-cascode fault cannot fail the gain row
     - Both load devices at L = 0.5 µm still give a load of 8.6 to 10.9 MΩ,
       and the gain stays above 40 dB.
     - high
     - Cascode bypassed and the source device cut to L = 0.5 µm (about
       37 dB). The failure is shown in simulation before the entry is added.
     - unbuilt:integrator:fault_cascode_short
   * - R8 Charge injection and RAMP residual can reach IN
     - A 110 µm switch injects about 110 fC onto RAMP, and 1.1 fC reaches IN
       each period if C2 is still on IN. The residual is 3 % at ss, −40 °C.
     - medium
     - Two reset phases, with RSTE released about 1 ns before RST. S1 adds
       the order in which they start.
     - integrator:spec:alpha, unbuilt:integrator:cds_bench,
       integrator:spec:settling, unbuilt:integrator:crossings,
       unbuilt:integrator:reset_order
   * - R9 The transistor-level tone bench neither fits nor resolves
     - 2,048 periods take 11 to 54 minutes, and the 600 fA tone changes no
       decision in 2,048 periods.
     - medium
     - Open-loop tone with D alternating over 512 periods. Model tone over at
       least 2^15 periods with noise. DAC drawn as few wide devices, and each
       bench logs its run time.
     - unbuilt:integrator:tone_bench, unbuilt:integrator:modulator, and
       the CI times on 2 cores in the CI budget (which hold no integrator
       bench yet)

2 Second review
===============

The cases of the second review were found by reading the plan and the
specification, and none was simulated when it was raised. Each was checked
here with the shortest run that shows it, either a hand calculation or an
ngspice 45 run of a few devices on the combined sky130A models, one thread per
run. The integrator is not built, so none of the cases could be run on the
block. Every case held for the plan. Its rule is now part of the integrator
description (gc_integrator design plan, sections 2 to 4), and its test stands
in the pending list. The scripts and decks are kept in ``doc/review/``, and
each figure below names the one that made it.

.. list-table::
   :header-rows: 1
   :widths: 11 17 7 21 16 8 20

   * - finding
     - failing case
     - severity
     - fix
     - covered by
     - status
     - figure
   * - S1 The reset phases start in no defined order
     - A driver that starts RSTE 1 ns before RST pulls RAMP back while C2 is
       on IN. The alpha row counts only the integration phase and still
       reads 100.
     - high
     - Order RST on, RSTE on, RSTE off, RST off, with D changing only while
       RSTE is on. RAMP and G settle within RSTE. Alpha over a whole period.
     - unbuilt:integrator:reset_order, integrator:spec:alpha,
       integrator:spec:settling
     - not built yet
     - 33 % of the period's DAC charge returns, effective α 149. RSTE of
       7.77 ns needs τ ≤ 1.99 ns (``s1_reset_order.py``).
   * - S2 The DAC gate filters cannot charge at power-up
     - The lines start near 0 V and charge only through a switch held off.
       Benches started from a DC point begin settled and pass.
     - high
     - Filter switches fully on while CLR is asserted, CLR held at least
       32 periods. Gate and body of each switch on the line outside CLR.
       Power-up transient from all nodes at 0 V.
     - unbuilt:integrator:powerup_dac_filters, integrator:spec:noise
     - not built yet
     - Off current 27.1 pA at 85 °C and 9.2 fA at −40 °C (NMOS). Line time
       constant 3.66 ms at 85 °C and 12.3 s at −40 °C on 1 pF
       (``s2_filter_leakage.py``, tt). Lines settle in 3.30 µs with CLR
       (``s2_clear.py``, slow).
   * - S3 The power-up clear leaves IN at 0 V
     - 20 pF at 0 V needs 33 pC, and C1 passes 3.3 pC before OUT reaches
       VDD. IN is left at 0.156 V with the state of C1 lost.
     - medium
     - CLR also connects IN to VCM through a minimum transmission gate,
       released before integration. Clear tested from IN at 0 V.
     - unbuilt:integrator:powerup_clear_in
     - not built yet
     - Without the switch, 1,540 periods to reach 1 mV with C2 alone
       (``s3_recovery.py``). With it, 4.97 µs at slow_cold
       (``s3_clear_in.py``).
   * - S4 Sampled noise keeps the sndr row below 70 dB at 10 nA full scale
     - CAUX at 0.5 pF and both samplings of C2 give 3.87 pA rms in 4 kHz at
       85 °C.
     - medium
     - IDAC raised to 3 µA (30 nA full scale). CAUX at least 0.25 pF. Budget
       with CAUX, both C2 samplings, the DAC path, M1 and quantisation. The
       sndr row taken at −3 dBFS.
     - unbuilt:integrator:noise_budget, unbuilt:integrator:modulator,
       integrator:spec:supply, integrator:spec:area
     - not built yet
     - 62.2 dB at −3 dBFS with 1 µA and 71.6 dB with 3 µA, at 85 °C
       (``s4_noise_budget.py``).

Two further faults of the plan were found while these cases were checked, and
their fixes belong to S1 and S2. The RAMP reset switch of 110 µm has a time
constant of 2.73 ns on 10 pF at ss, −40 °C, so it leaves 2.8 % of the step
even over the whole window and 5.8 % within RSTE. It is widened to about
151 µm (``s1_reset_order.py``). A filter switch with its gate and body at the
rail leaks more from its own diffusion than it conducts, and the NMOS line
rests at 0.26 V instead of 1.05 V at 85 °C with IDAC near zero
(``s2_filter_leakage.py``, tt). Its gate and body are therefore tied to the
line outside CLR.

3 Review of the changed plan
============================

The review of the plan as changed in section 2 is pending under
unbuilt:integrator:plan_review.
