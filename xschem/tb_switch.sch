v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* tb_switch.sch : charge injected by gc_switch_nb as it opens
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {B held at VDD/2, A holds 100 fF, CLK falls and CLKB rises at 10 ns in 2 ns} -440 -320 0 0 0.4 0.4 {}
T {charge_fc is the size of the step of V(A) across the edge, times 100 fF} -440 -290 0 0 0.4 0.4 {}
N -130 0 -90 0 {lab=A}
N 90 0 130 0 {lab=B}
N -20 -130 -20 -90 {lab=CLK}
N 20 -130 20 -90 {lab=CLKB}
N 0 90 0 130 {lab=GND}
C {gc_switch.sym} 0 0 0 0 {name=xdut
cell=gc_switch_nb}
C {lab_pin.sym} -130 0 0 0 {name=l1 lab=A}
C {lab_pin.sym} 130 0 0 1 {name=l2 lab=B}
C {lab_pin.sym} -20 -130 0 0 {name=l3 lab=CLK}
C {lab_pin.sym} 20 -130 0 1 {name=l4 lab=CLKB}
C {gnd.sym} 0 130 0 0 {name=l5 lab=GND}
C {ammeter.sym} -240 30 0 0 {name=Va savecurrent=false}
C {lab_pin.sym} -240 0 0 0 {name=l6 lab=A}
C {lab_pin.sym} -240 60 0 0 {name=l7 lab=HOLD}
C {capa.sym} -240 130 0 0 {name=Chold m=1 value=100f}
C {lab_pin.sym} -240 100 0 0 {name=l8 lab=HOLD}
C {gnd.sym} -240 160 0 0 {name=l9 lab=GND}
C {vsource.sym} 220 30 0 0 {name=Vb value=\{vdd/2\}}
C {lab_pin.sym} 220 0 0 1 {name=l10 lab=B}
C {gnd.sym} 220 60 0 0 {name=l11 lab=GND}
C {vsource.sym} -440 -100 0 0 {name=Vclk value="PULSE(\{vdd\} 0 10n 2n 2n 1u 2u)"}
C {lab_pin.sym} -440 -130 0 0 {name=l12 lab=CLK}
C {gnd.sym} -440 -70 0 0 {name=l13 lab=GND}
C {vsource.sym} -560 -100 0 0 {name=Vclkb value="PULSE(0 \{vdd\} 10n 2n 2n 1u 2u)"}
C {lab_pin.sym} -560 -130 0 0 {name=l14 lab=CLKB}
C {gnd.sym} -560 -70 0 0 {name=l15 lab=GND}
C {code_shown.sym} -440 280 0 0 {name=measure only_toplevel=false value=".control
tran 10p 50n
meas tran va_before find v(a) at=9n
meas tran va_after  find v(a) at=40n
meas tran va_late   find v(a) at=50n
let charge_signed_fc = (va_after - va_before) * 100e-15 * 1e15

* Cross-check from the current into the capacitor over the same window.
meas tran q_hold integ i(va) from=9n to=40n
let current_fc = q_hold * 1e15
let drift_fc   = (va_late - va_after) * 100e-15 * 1e15
print charge_signed_fc current_fc drift_fc
let charge_fc = abs(charge_signed_fc)
meas tran vb_before find v(b) at=9n

* A held node that did not follow B while the switch was closed saw no working switch.
if abs(va_before - vb_before) < 1e-3
  print charge_fc
else
  echo switch bench: A did not follow B before the clock edge, so no figure is printed
end
.endc"}
