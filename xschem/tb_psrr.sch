v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* tb_psrr.sch : supply rejection of gc_integrator_amp at 10 kHz
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {IREF 1 uA from VDD, PDAC and NDAC held at VCM 1.65 V} -440 -320 0 0 0.4 0.4 {}
T {Eservo and Lservo hold OUT at VINT in DC, Cdrive drives G in AC} -440 -290 0 0 0.4 0.4 {}
T {AC on Vdrive, then on Vdd, one source at a time} -440 -260 0 0 0.4 0.4 {}
C {gc_integrator_amp.sym} 0 0 0 0 {name=xdut
cell=gc_integrator_amp}
C {lab_pin.sym} -90 -40 0 0 {name=l1 lab=IREF}
C {lab_pin.sym} -90 0 0 0 {name=l2 lab=G}
C {lab_pin.sym} 90 -40 0 1 {name=l3 lab=OUT}
C {lab_pin.sym} 90 0 0 1 {name=l4 lab=PDAC}
C {lab_pin.sym} 90 40 0 1 {name=l5 lab=NDAC}
C {lab_pin.sym} -20 -110 0 0 {name=l6 lab=VDDA}
C {gnd.sym} -20 110 0 0 {name=l7 lab=GND}
C {vsource.sym} -440 100 0 0 {name=Vdd value="dc \{vdd\} ac 0"}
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
C {code_shown.sym} -440 420 0 0 {name=measure only_toplevel=false value=".control
let vint     = 1.65
let floor_db = 20

* Every figure starts failed, so an analysis that did not run cannot pass.
let out_error_mv = 1e3
let g_v      = -1
let iref_v   = -1
let supply   = 0
let idd_ua   = 0
let a_g_re   = 0
let a_g_mag  = 0
let a_vdd_mag = 0

alter vtarget dc = vint
op
let const.out_error_mv = abs(v(out) - vint) * 1e3
let const.g_v    = v(g)
let const.iref_v = v(iref)
let const.supply = v(vdd)
let const.idd_ua = i(vidd) * 1e6
setplot const

* G to OUT, then VDD to OUT, one AC source at a time
alter vdrive acmag = 1
alter vdd acmag = 0
ac lin 1 10k 10k
let const.a_g_re  = real(v(out) / v(g))
let const.a_g_mag = mag(v(out) / v(g))
alter vdrive acmag = 0
alter vdd acmag = 1
ac lin 1 10k 10k
let const.a_vdd_mag = mag(v(out) / v(vdd))
setplot const

let gain_g_db   = db(a_g_mag + 1e-12)
print out_error_mv g_v iref_v idd_ua gain_g_db a_vdd_mag

* No figure unless G holds OUT at VINT from inside the rails, the stage
* inverts with gain, IREF is off the rails and the supply reaches OUT.
let working = 1
if (out_error_mv > 1) | (g_v <= 0) | (g_v >= supply)
  echo psrr bench: G cannot hold OUT at VINT (no figure)
  let working = 0
end
if (a_g_re >= 0) | (gain_g_db < floor_db)
  echo psrr bench: the stage does not invert with gain at 10 kHz (no figure)
  let working = 0
end
if (iref_v < 0.1) | (iref_v > supply - 0.1)
  echo psrr bench: IREF sits at a rail (no figure)
  let working = 0
end
if a_vdd_mag <= 0
  echo psrr bench: VDD does not reach OUT (no figure)
  let working = 0
end
if working = 1
  let gain_vdd_db = db(a_vdd_mag)
  let psrr_db     = gain_g_db - gain_vdd_db
  print gain_vdd_db psrr_db
end
.endc"}
