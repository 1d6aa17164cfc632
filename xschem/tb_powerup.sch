v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* tb_powerup.sch : IDAC from power-up through the clear of gc_integrator_dac
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {VDD, IREF and VCM ramp from 0 over 10 us, CLR follows VDD and falls 31.25 us later} -440 -320 0 0 0.4 0.4 {}
T {D high: the source runs into RAMP (Vramp), the sink draws from VDUMP (Vdump)} -440 -290 0 0 0.4 0.4 {}
T {G of the amplifier on its OUT, as in reset} -440 -260 0 0 0.4 0.4 {}
C {gc_integrator_dac.sym} 0 0 0 0 {name=xdut
cell=gc_integrator_dac}
C {lab_pin.sym} -110 -100 0 0 {name=l1 lab=VDDA}
C {gnd.sym} -110 -60 0 0 {name=l2 lab=GND}
C {lab_pin.sym} -110 -20 0 0 {name=l3 lab=CLR}
C {lab_pin.sym} -110 20 0 0 {name=l4 lab=CLRB}
C {gnd.sym} -110 60 0 0 {name=l5 lab=GND}
C {lab_pin.sym} -110 100 0 0 {name=l6 lab=VDDA}
C {lab_pin.sym} 110 -100 0 1 {name=l7 lab=PDAC}
C {lab_pin.sym} 110 -60 0 1 {name=l8 lab=NDAC}
C {lab_pin.sym} 110 -20 0 1 {name=l9 lab=RAMP}
C {lab_pin.sym} 110 20 0 1 {name=l10 lab=VDUMP}
C {lab_pin.sym} 110 60 0 1 {name=l11 lab=VCM}
C {lab_pin.sym} 110 100 0 1 {name=l12 lab=VCM}
C {lab_pin.sym} -20 -150 0 0 {name=l13 lab=VDDA}
C {gnd.sym} -20 150 0 0 {name=l14 lab=GND}
C {gc_integrator_amp.sym} 500 0 0 0 {name=xamp
cell=gc_integrator_amp}
C {lab_pin.sym} 410 -40 0 0 {name=l15 lab=IREF}
C {lab_pin.sym} 410 0 0 0 {name=l16 lab=OUT}
C {lab_pin.sym} 590 -40 0 1 {name=l17 lab=OUT}
C {lab_pin.sym} 590 0 0 1 {name=l18 lab=PDAC}
C {lab_pin.sym} 590 40 0 1 {name=l19 lab=NDAC}
C {lab_pin.sym} 480 -110 0 0 {name=l20 lab=VDDA}
C {gnd.sym} 480 110 0 0 {name=l21 lab=GND}
C {vsource.sym} -440 300 0 0 {name=Vdd value="dc \{vdd\} pwl(0 0 10u \{vdd\})"}
C {lab_pin.sym} -440 270 0 0 {name=l22 lab=VDD}
C {gnd.sym} -440 330 0 0 {name=l23 lab=GND}
C {ammeter.sym} -340 300 0 0 {name=Vidd savecurrent=false}
C {lab_pin.sym} -340 270 0 0 {name=l24 lab=VDD}
C {lab_pin.sym} -340 330 0 0 {name=l25 lab=VDDA}
C {isource.sym} -240 300 0 0 {name=Iref value="dc 1u pwl(0 0 10u 1u)"}
C {lab_pin.sym} -240 270 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} -240 330 0 0 {name=l27 lab=IREF}
C {vsource.sym} -140 300 0 0 {name=Vcm value="dc 1.65 pwl(0 0 10u 1.65)"}
C {lab_pin.sym} -140 270 0 0 {name=l28 lab=VCM}
C {gnd.sym} -140 330 0 0 {name=l29 lab=GND}
C {ammeter.sym} -40 300 0 0 {name=Vramp savecurrent=false}
C {lab_pin.sym} -40 270 0 0 {name=l30 lab=RAMP}
C {lab_pin.sym} -40 330 0 0 {name=l31 lab=VCM}
C {ammeter.sym} 60 300 0 0 {name=Vdump savecurrent=false}
C {lab_pin.sym} 60 270 0 0 {name=l32 lab=VCM}
C {lab_pin.sym} 60 330 0 0 {name=l33 lab=VDUMP}
C {vsource.sym} 160 300 0 0 {name=Vclr value="dc 0 pwl(0 0 10u \{vdd\} 41.25u \{vdd\} 41.26u 0)"}
C {lab_pin.sym} 160 270 0 0 {name=l34 lab=CLR}
C {gnd.sym} 160 330 0 0 {name=l35 lab=GND}
C {vsource.sym} 260 300 0 0 {name=Vclrb value="dc \{vdd\} pwl(0 0 41.25u 0 41.26u \{vdd\})"}
C {lab_pin.sym} 260 270 0 0 {name=l36 lab=CLRB}
C {gnd.sym} 260 330 0 0 {name=l37 lab=GND}
C {code_shown.sym} -440 420 0 0 {name=measure only_toplevel=false value=".control
let tramp   = 10e-6
let release = 41.25e-6
let hold    = 1e-6
let band    = 1
let low_ua  = 1.5
let high_ua = 6

* Every figure starts failed, so an analysis that did not run cannot pass.
let supply       = 0
let source_final = 0
let sink_final   = 0

* Final currents with CLR low. The default gmin of 1 pS would set the filter
* nodes, so it is lowered for this point only.
option gmin=1e-21
op
let const.supply       = v(vdd)
let const.source_final = i(vramp)
let const.sink_final   = i(vdump)
option gmin=1e-12
setplot const
let source_final_ua = source_final * 1e6
let sink_final_ua   = sink_final * 1e6
print source_final_ua sink_final_ua

* No figure unless both lines carry a working current
let working = 1
if (source_final_ua lt low_ua) | (source_final_ua gt high_ua)
  echo powerup bench: the source line carries no working current (no figure)
  let working = 0
end
if (sink_final_ua lt low_ua) | (sink_final_ua gt high_ua)
  echo powerup bench: the sink line carries no working current (no figure)
  let working = 0
end
if supply le 0
  echo powerup bench: no supply at the operating point (no figure)
  let working = 0
end

* No operating point: every source starts at 0 V, so uic starts every node at 0 V.
tran 10n 61.25u 0 20n uic

* No figure unless VDD and CLR followed their ramps
let final = length(time) - 1
let at_release = vecmax(vector(length(time)) * (time le release))
if (v(vdd)[at_release] lt 0.99 * const.supply) | (v(vdd)[final] lt 0.99 * const.supply)
  echo powerup bench: VDD is not at its level during and after the clear (no figure)
  let working = 0
end
if (v(clr)[at_release] lt 0.99 * const.supply) | (v(clr)[final] gt 0.01 * const.supply)
  echo powerup bench: CLR is not high when it should fall or not low after it (no figure)
  let working = 0
end
if (v(clrb)[at_release] gt 0.01 * const.supply) | (v(clrb)[final] lt 0.99 * const.supply)
  echo powerup bench: CLRB is not the complement of CLR (no figure)
  let working = 0
end

if working = 1
  let index        = vector(length(time))
  let during       = (time ge tramp) * (time le release)
  let late         = time ge (release + hold)
  let at_hold      = vecmax(index * (time le (release + hold)))
  let source_error = (i(vramp) / const.source_final - 1) * 100
  let sink_error   = (i(vdump) / const.sink_final - 1) * 100
  let settled      = 1

* source line: last point outside the band before CLR falls
  let last = vecmax(index * during * (abs(source_error) gt band))
  let source_settle_us = 0
  if last ge at_release
    echo powerup bench: the source current is outside the band when CLR falls
    let settled = 0
  end
  if (last gt 0) & (last lt at_release)
    let over  = abs(source_error[last]) - band
    let under = band - abs(source_error[last + 1])
    let source_settle_us = (time[last] + (time[last + 1] - time[last]) * over / (over + under) - tramp) * 1e6
  end
  let source_clr_error_pct = source_error[at_release]
  let source_step_pct      = source_error[at_hold] - source_error[at_release]
  let source_end_error_pct = vecmax(abs(source_error) * late)

* sink line
  let last = vecmax(index * during * (abs(sink_error) gt band))
  let sink_settle_us = 0
  if last ge at_release
    echo powerup bench: the sink current is outside the band when CLR falls
    let settled = 0
  end
  if (last gt 0) & (last lt at_release)
    let over  = abs(sink_error[last]) - band
    let under = band - abs(sink_error[last + 1])
    let sink_settle_us = (time[last] + (time[last + 1] - time[last]) * over / (over + under) - tramp) * 1e6
  end
  let sink_clr_error_pct = sink_error[at_release]
  let sink_step_pct      = sink_error[at_hold] - sink_error[at_release]
  let sink_end_error_pct = vecmax(abs(sink_error) * late)

* worst of the two lines
  let clr_pair = abs(source_clr_error_pct) + abs(sink_clr_error_pct)
  let idac_clr_error_pct = (clr_pair + abs(abs(source_clr_error_pct) - abs(sink_clr_error_pct))) / 2
  let idac_end_error_pct = (source_end_error_pct + sink_end_error_pct + abs(source_end_error_pct - sink_end_error_pct)) / 2
  let idac_error_pct = (idac_clr_error_pct + idac_end_error_pct + abs(idac_clr_error_pct - idac_end_error_pct)) / 2
  let step_pair = abs(source_step_pct) + abs(sink_step_pct)
  let idac_step_pct = (step_pair + abs(abs(source_step_pct) - abs(sink_step_pct))) / 2
  print source_clr_error_pct sink_clr_error_pct source_step_pct sink_step_pct source_end_error_pct sink_end_error_pct
  print source_settle_us sink_settle_us
  print idac_clr_error_pct idac_end_error_pct idac_error_pct idac_step_pct
  if settled = 1
    let idac_settle_us = (source_settle_us + sink_settle_us + abs(source_settle_us - sink_settle_us)) / 2
    print idac_settle_us
  end
end
.endc"}
