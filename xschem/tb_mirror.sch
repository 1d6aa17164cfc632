v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* tb_mirror.sch : output over input current error of gc_mirror_nb
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {ratio1 and ratio2 are written into the deck from the case of the cell under test} -440 -320 0 0 0.4 0.4 {}
T {outputs held at VDD/2, VB fed by 1 uA into the wide-swing device MB} -440 -290 0 0 0.4 0.4 {}
N -440 40 -440 70 {lab=VDD}
N -200 -80 -200 -40 {lab=IN}
N -200 -40 -130 -40 {lab=IN}
N -130 -40 -90 -40 {lab=IN}
N -300 20 -130 20 {lab=VB}
N -130 20 -90 20 {lab=VB}
N 90 -40 130 -40 {lab=OUT1}
N 130 -40 220 -40 {lab=OUT1}
N 220 -40 220 70 {lab=OUT1}
N 90 0 130 0 {lab=OUT2}
N 130 0 320 0 {lab=OUT2}
N 320 0 320 70 {lab=OUT2}
N -20 90 -20 130 {lab=GND}
N 20 90 20 130 {lab=GND}
N -20 130 20 130 {lab=GND}
C {gc_mirror.sym} 0 0 0 0 {name=xdut
cell=gc_mirror_nb}
C {vsource.sym} -440 100 0 0 {name=Vdd value=\{vdd\}}
C {vdd.sym} -440 40 0 0 {name=l1 lab=VDD}
C {gnd.sym} -440 130 0 0 {name=l2 lab=GND}
C {isource.sym} -200 -170 0 0 {name=Iin value=1u}
C {vdd.sym} -200 -200 0 0 {name=l3 lab=VDD}
C {ammeter.sym} -200 -110 0 0 {name=Vin savecurrent=false}
C {lab_pin.sym} -130 -40 0 0 {name=l11 lab=IN}
C {isource.sym} -300 -10 0 0 {name=Ib value=1u}
C {vdd.sym} -300 -40 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} -130 20 0 0 {name=l16 lab=VB}
C {lab_pin.sym} 130 -40 0 1 {name=l19 lab=OUT1}
C {vsource.sym} 220 100 0 0 {name=Vout1 value=\{vdd/2\}}
C {gnd.sym} 220 130 0 0 {name=l5 lab=GND}
C {lab_pin.sym} 130 0 0 1 {name=l25 lab=OUT2}
C {vsource.sym} 320 100 0 0 {name=Vout2 value=\{vdd/2\}}
C {gnd.sym} 320 130 0 0 {name=l6 lab=GND}
C {gnd.sym} 0 130 0 0 {name=l7 lab=GND}
C {code_shown.sym} -440 220 0 0 {name=measure only_toplevel=false value=".control
op
let iin_ua   = i(vin) * 1e6
let iout1_ua = -i(vout1) * 1e6
let iout2_ua = -i(vout2) * 1e6
let error1   = abs(iout1_ua / (iin_ua * ratio1) - 1) * 100
let error2   = abs(iout2_ua / (iin_ua * ratio2) - 1) * 100
let ratio_error_pct = error1
if error2 > error1
  let ratio_error_pct = error2
end
let in_v  = v(in)
let vb_v  = v(vb)
let vdd_v = v(vdd)
print iin_ua iout1_ua iout2_ua in_v vb_v

* A node outside the rails means the operating point found no working mirror.
if (in_v > 0) & (in_v < vdd_v) & (vb_v > 0) & (vb_v < vdd_v)
  print ratio_error_pct
else
  echo mirror bench: IN or VB lies outside the rails, so no figure is printed
end
.endc"}
