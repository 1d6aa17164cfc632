v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* tb_pair.sch : input-referred offset of gc_pair_nb
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {10 uA tail, both drains held at VDD/2, inputs at VDD/2 +/- VD/2} -440 -320 0 0 0.4 0.4 {}
T {offset_mv is INP - INN where the two drain currents are equal} -440 -290 0 0 0.4 0.4 {}
N -130 -40 -90 -40 {lab=INP}
N -130 0 -90 0 {lab=INN}
N 90 -40 130 -40 {lab=OUTP}
N 90 0 130 0 {lab=OUTN}
N -20 90 -20 130 {lab=TAIL}
N 20 90 20 130 {lab=GND}
N -320 -170 -300 -170 {lab=D}
N -320 -130 -300 -130 {lab=GND}
N -320 30 -300 30 {lab=D}
N -320 70 -300 70 {lab=GND}
C {gc_pair.sym} 0 0 0 0 {name=xdut
cell=gc_pair_nb}
C {lab_pin.sym} -130 -40 0 0 {name=l1 lab=INP}
C {lab_pin.sym} -130 0 0 0 {name=l2 lab=INN}
C {lab_pin.sym} 130 -40 0 1 {name=l3 lab=OUTP}
C {lab_pin.sym} 130 0 0 1 {name=l4 lab=OUTN}
C {lab_pin.sym} -20 130 0 0 {name=l5 lab=TAIL}
C {gnd.sym} 20 130 0 0 {name=l6 lab=GND}
C {vsource.sym} -440 -100 0 0 {name=Vcm value=\{vdd/2\}}
C {lab_pin.sym} -440 -130 0 0 {name=l7 lab=CM}
C {gnd.sym} -440 -70 0 0 {name=l8 lab=GND}
C {vsource.sym} -560 -100 0 0 {name=Vd value=0}
C {lab_pin.sym} -560 -130 0 0 {name=l9 lab=D}
C {gnd.sym} -560 -70 0 0 {name=l10 lab=GND}
C {vcvs.sym} -260 -150 0 0 {name=Einp value=0.5}
C {lab_pin.sym} -260 -180 0 1 {name=l11 lab=INP}
C {lab_pin.sym} -260 -120 0 1 {name=l12 lab=CM}
C {lab_pin.sym} -320 -170 0 0 {name=l13 lab=D}
C {gnd.sym} -320 -130 0 0 {name=l14 lab=GND}
C {vcvs.sym} -260 50 0 0 {name=Einn value=-0.5}
C {lab_pin.sym} -260 20 0 1 {name=l15 lab=INN}
C {lab_pin.sym} -260 80 0 1 {name=l16 lab=CM}
C {lab_pin.sym} -320 30 0 0 {name=l17 lab=D}
C {gnd.sym} -320 70 0 0 {name=l18 lab=GND}
C {isource.sym} -20 200 0 0 {name=Itail value=10u}
C {lab_pin.sym} -20 170 0 0 {name=l19 lab=TAIL}
C {gnd.sym} -20 230 0 0 {name=l20 lab=GND}
C {vsource.sym} 220 30 0 0 {name=Voutp value=\{vdd/2\}}
C {lab_pin.sym} 220 0 0 1 {name=l21 lab=OUTP}
C {gnd.sym} 220 60 0 0 {name=l22 lab=GND}
C {vsource.sym} 320 30 0 0 {name=Voutn value=\{vdd/2\}}
C {lab_pin.sym} 320 0 0 1 {name=l23 lab=OUTN}
C {gnd.sym} 320 60 0 0 {name=l24 lab=GND}
C {code_shown.sym} -440 280 0 0 {name=measure only_toplevel=false value=".control
dc vd -0.05 0.05 0.001
let ia_ua   = -i(voutp) * 1e6
let ib_ua   = -i(voutn) * 1e6
let diff_ua = ia_ua - ib_ua
meas dc vos when diff_ua=0
let offset_mv = vos * 1000

* Cross-check from the current difference and its slope at VD = 0 (point 50).
let ia0_ua    = ia_ua[50]
let ib0_ua    = ib_ua[50]
let gm_us     = (diff_ua[51] - diff_ua[49]) / 2e-3
let linear_mv = -diff_ua[50] / gm_us * 1000
let tail_ua   = ia0_ua + ib0_ua
print ia0_ua ib0_ua gm_us linear_mv tail_ua

* Without the full tail current in the drains the sweep measured no working pair.
if abs(tail_ua - 10) < 0.1
  print offset_mv
else
  echo pair bench: the drains do not carry the 10 uA tail, so no figure is printed
end
.endc"}
