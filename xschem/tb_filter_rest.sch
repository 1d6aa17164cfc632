v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* tb_filter_rest.sch : rest of the DAC filter nodes with CLR low
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {DC supply, IREF 1 uA, VCM 1.65 V, D high, RAMP and VDUMP held at VCM} -440 -320 0 0 0.4 0.4 {}
T {CLR high for the lines, then low for the rest of each filter node} -440 -290 0 0 0.4 0.4 {}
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
C {vsource.sym} -440 300 0 0 {name=Vdd value=\{vdd\}}
C {lab_pin.sym} -440 270 0 0 {name=l22 lab=VDD}
C {gnd.sym} -440 330 0 0 {name=l23 lab=GND}
C {ammeter.sym} -340 300 0 0 {name=Vidd savecurrent=false}
C {lab_pin.sym} -340 270 0 0 {name=l24 lab=VDD}
C {lab_pin.sym} -340 330 0 0 {name=l25 lab=VDDA}
C {isource.sym} -240 300 0 0 {name=Iref value=1u}
C {lab_pin.sym} -240 270 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} -240 330 0 0 {name=l27 lab=IREF}
C {vsource.sym} -140 300 0 0 {name=Vcm value=1.65}
C {lab_pin.sym} -140 270 0 0 {name=l28 lab=VCM}
C {gnd.sym} -140 330 0 0 {name=l29 lab=GND}
C {ammeter.sym} -40 300 0 0 {name=Vramp savecurrent=false}
C {lab_pin.sym} -40 270 0 0 {name=l30 lab=RAMP}
C {lab_pin.sym} -40 330 0 0 {name=l31 lab=VCM}
C {ammeter.sym} 60 300 0 0 {name=Vdump savecurrent=false}
C {lab_pin.sym} 60 270 0 0 {name=l32 lab=VCM}
C {lab_pin.sym} 60 330 0 0 {name=l33 lab=VDUMP}
C {vsource.sym} 160 300 0 0 {name=Vclr value=\{vdd\}}
C {lab_pin.sym} 160 270 0 0 {name=l34 lab=CLR}
C {gnd.sym} 160 330 0 0 {name=l35 lab=GND}
C {vsource.sym} 260 300 0 0 {name=Vclrb value=0}
C {lab_pin.sym} 260 270 0 0 {name=l36 lab=CLRB}
C {gnd.sym} 260 330 0 0 {name=l37 lab=GND}
C {code_shown.sym} -440 420 0 0 {name=measure only_toplevel=false value=".control
let low_ua  = 1.5
let high_ua = 6

* Every figure starts failed, so an analysis that did not run cannot pass.
let supply      = 0
let source_line = 0
let sink_line   = 0
let source_ref  = 0
let sink_ref    = 0
let source_rest = 0
let sink_rest   = 0
let source_offset = 1e6
let sink_offset   = 1e6

* The default gmin of 1 pS is larger than an off filter switch near its rest.
option gmin=1e-21

* CLR high: each filter node sits on its line
op
let const.supply     = v(vdd)
let const.source_ref = i(vramp)
let const.sink_ref   = i(vdump)
setplot const
alter vclr dc = 0
alter vclrb dc = supply

* CLR low: each filter node at rest behind its switch
op
let const.source_line   = v(vdd) - v(pdac)
let const.sink_line     = v(ndac)
let const.source_offset = v(xdut.pfilt) - v(pdac)
let const.sink_offset   = v(xdut.nfilt) - v(ndac)
let const.source_rest   = i(vramp)
let const.sink_rest     = i(vdump)
setplot const

let source_ref_ua = source_ref * 1e6
let sink_ref_ua   = sink_ref * 1e6
print source_ref_ua sink_ref_ua source_line sink_line

* No figure unless both lines carry a working current
let working = 1
if (source_ref_ua lt low_ua) | (source_ref_ua gt high_ua)
  echo filter rest bench: the source line carries no working current (no figure)
  let working = 0
end
if (sink_ref_ua lt low_ua) | (sink_ref_ua gt high_ua)
  echo filter rest bench: the sink line carries no working current (no figure)
  let working = 0
end
if (abs(source_offset) gt supply) | (abs(sink_offset) gt supply)
  echo filter rest bench: the filter nodes xdut.pfilt and xdut.nfilt were not found (no figure)
  let working = 0
end
if working = 1
  let source_offset_mv     = source_offset * 1e3
  let sink_offset_mv       = sink_offset * 1e3
  let source_rest_error_pct = (source_rest / source_ref - 1) * 100
  let sink_rest_error_pct   = (sink_rest / sink_ref - 1) * 100
  let offset_pair = abs(source_offset_mv) + abs(sink_offset_mv)
  let filter_offset_mv = (offset_pair + abs(abs(source_offset_mv) - abs(sink_offset_mv))) / 2
  let error_pair = abs(source_rest_error_pct) + abs(sink_rest_error_pct)
  let rest_error_pct = (error_pair + abs(abs(source_rest_error_pct) - abs(sink_rest_error_pct))) / 2
  print source_offset_mv sink_offset_mv source_rest_error_pct sink_rest_error_pct
  print filter_offset_mv rest_error_pct
end
.endc"}
