v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* tb_openloop.sch : DC gain of gc_integrator_amp over the OUT window
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {IREF 1 uA from VDD, PDAC and NDAC held at VCM 1.65 V} -440 -320 0 0 0.4 0.4 {}
T {Eservo and Lservo hold OUT at each level in DC, Cdrive drives G in AC} -440 -290 0 0 0.4 0.4 {}
T {Itest finds the OUT resistance with G held} -440 -260 0 0 0.4 0.4 {}
C {gc_integrator_amp.sym} 0 0 0 0 {name=xdut
cell=gc_integrator_amp}
C {lab_pin.sym} -90 -40 0 0 {name=l1 lab=IREF}
C {lab_pin.sym} -90 0 0 0 {name=l2 lab=G}
C {lab_pin.sym} 90 -40 0 1 {name=l3 lab=OUT}
C {lab_pin.sym} 90 0 0 1 {name=l4 lab=PDAC}
C {lab_pin.sym} 90 40 0 1 {name=l5 lab=NDAC}
C {lab_pin.sym} -20 -110 0 0 {name=l6 lab=VDDA}
C {gnd.sym} -20 110 0 0 {name=l7 lab=GND}
C {vsource.sym} -440 100 0 0 {name=Vdd value=\{vdd\}}
C {lab_pin.sym} -440 70 0 0 {name=l8 lab=VDD}
C {gnd.sym} -440 130 0 0 {name=l9 lab=GND}
C {ammeter.sym} -340 100 0 0 {name=Vidd savecurrent=false}
C {lab_pin.sym} -340 70 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} -340 130 0 0 {name=l11 lab=VDDA}
C {isource.sym} -240 100 0 0 {name=Iref value=1u}
C {lab_pin.sym} -240 70 0 0 {name=l12 lab=VDD}
C {lab_pin.sym} -240 130 0 0 {name=l13 lab=IREF}
C {vsource.sym} 220 100 0 0 {name=Vpdac value=1.65}
C {lab_pin.sym} 220 70 0 1 {name=l14 lab=PDAC}
C {gnd.sym} 220 130 0 0 {name=l15 lab=GND}
C {vsource.sym} 320 100 0 0 {name=Vndac value=1.65}
C {lab_pin.sym} 320 70 0 1 {name=l16 lab=NDAC}
C {gnd.sym} 320 130 0 0 {name=l17 lab=GND}
C {vsource.sym} -440 300 0 0 {name=Vtarget value=1.65}
C {lab_pin.sym} -440 270 0 0 {name=l18 lab=TARGET}
C {gnd.sym} -440 330 0 0 {name=l19 lab=GND}
C {vcvs.sym} -240 300 0 0 {name=Eservo value=1e5}
C {lab_pin.sym} -240 270 0 1 {name=l20 lab=SERVO}
C {gnd.sym} -240 330 0 0 {name=l21 lab=GND}
C {lab_pin.sym} -280 280 0 0 {name=l22 lab=OUT}
C {lab_pin.sym} -280 320 0 0 {name=l23 lab=TARGET}
C {ind.sym} -100 300 0 0 {name=Lservo value=1e12}
C {lab_pin.sym} -100 270 0 1 {name=l24 lab=SERVO}
C {lab_pin.sym} -100 330 0 1 {name=l25 lab=G}
C {capa.sym} 0 300 0 0 {name=Cdrive value=1e3}
C {lab_pin.sym} 0 270 0 1 {name=l26 lab=G}
C {lab_pin.sym} 0 330 0 1 {name=l27 lab=DRIVE}
C {vsource.sym} 100 300 0 0 {name=Vdrive value="dc 0 ac 1"}
C {lab_pin.sym} 100 270 0 1 {name=l28 lab=DRIVE}
C {gnd.sym} 100 330 0 0 {name=l29 lab=GND}
C {isource.sym} 220 300 0 0 {name=Itest value="dc 0 ac 0"}
C {gnd.sym} 220 270 2 0 {name=l30 lab=GND}
C {lab_pin.sym} 220 330 0 1 {name=l31 lab=OUT}
C {code_shown.sym} -440 420 0 0 {name=measure only_toplevel=false value=".control
let vint     = 1.65
let swing    = 0.5
let points   = 11
let floor_db = 20
let middle   = 5
let levels   = vint - swing + vector(points) * 2 * swing / (points - 1)

* Every point starts failed, so a point whose analysis did not run cannot pass.
let gains  = vector(points) * 0
let routs  = vector(points) * 0 + 1
let gates  = vector(points) * 0 - 1
let errors = vector(points) * 0 + 1
let supply = 0
let iref_v = -1
let idd_ua = 0
let ipdac_ua = 0
let indac_ua = 0

let index = 0
while index < points
  alter vtarget dc = levels[index]
  op
  let const.gates[index]  = v(g)
  let const.errors[index] = abs(v(out) - levels[index])
  if index = middle
    let const.supply   = v(vdd)
    let const.iref_v   = v(iref)
    let const.idd_ua   = i(vidd) * 1e6
    let const.ipdac_ua = -i(vpdac) * 1e6
    let const.indac_ua = i(vndac) * 1e6
  end

* dOUT/dG with G driven, then the OUT resistance with G held
  alter vdrive acmag = 1
  alter itest acmag = 0
  ac lin 1 1 1
  let const.gains[index] = -real(v(out) / v(g))
  alter vdrive acmag = 0
  alter itest acmag = 1
  ac lin 1 1 1
  let const.routs[index] = real(v(out))
  setplot const
  let index = index + 1
end
setplot const

let least = 0
let index = 1
while index < points
  if gains[index] < gains[least]
    let least = index
  end
  let index = index + 1
end
let out_least_v = levels[least]
let gm_us       = gains[least] / routs[least] * 1e6
let rout_mohm   = routs[least] * 1e-6
let gain_mid_db = db(abs(gains[middle]) + 1e-12)
let g_mid_v     = gates[middle]
let g_low_v     = vecmin(gates)
let g_high_v    = vecmax(gates)
let out_error_mv = vecmax(errors) * 1e3
print levels gates gains routs
print out_least_v gm_us rout_mohm gain_mid_db g_mid_v g_low_v g_high_v out_error_mv iref_v idd_ua ipdac_ua indac_ua

* No figure unless OUT was held at every level by a G inside the rails, the
* stage inverts with gain everywhere, and the bias left IREF off the rails.
let working = 1
if (vecmax(errors) > 1e-3) | (g_low_v <= 0) | (g_high_v >= supply)
  echo openloop bench: G cannot hold OUT at every level of the window (no figure)
  let working = 0
end
if vecmin(gains) <= 0
  echo openloop bench: OUT does not fall as G rises at every level (no figure)
  let working = 0
end
if (iref_v < 0.1) | (iref_v > supply - 0.1)
  echo openloop bench: IREF sits at a rail (no figure)
  let working = 0
end
if gain_mid_db < floor_db
  echo openloop bench: the gain at mid-window is below the floor (no figure)
  let working = 0
end
if working = 1
  let gain_db = db(gains[least])
  print gain_db
end
.endc"}
