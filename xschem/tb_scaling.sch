v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* tb_scaling.sch : current scaling alpha of gc_integrator_dac
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {PDAC sinks 3 uA and NDAC is fed 3 uA, as the amplifier's bias does} -560 -360 0 0 0.4 0.4 {}
T {CLR clears the filters for two periods and falls inside RSTE; D is fixed in each run} -560 -330 0 0 0.4 0.4 {}
T {RSTE is on for the middle 7.77 ns of each 9.77 ns window; RST is outside the DAC} -560 -300 0 0 0.4 0.4 {}
T {Vin holds C2P at VCM, and its current while RST is off is the charge into IN} -560 -270 0 0 0.4 0.4 {}
C {gc_integrator_dac.sym} 0 0 0 0 {name=xdut
cell=gc_integrator_dac}
C {lab_pin.sym} -110 -100 0 0 {name=l1 lab=D}
C {lab_pin.sym} -110 -60 0 0 {name=l2 lab=DB}
C {lab_pin.sym} -110 -20 0 0 {name=l3 lab=CLR}
C {lab_pin.sym} -110 20 0 0 {name=l4 lab=CLRB}
C {lab_pin.sym} -110 60 0 0 {name=l5 lab=RSTE}
C {lab_pin.sym} -110 100 0 0 {name=l6 lab=RSTEB}
C {lab_pin.sym} 110 -100 0 1 {name=l7 lab=PDAC}
C {lab_pin.sym} 110 -60 0 1 {name=l8 lab=NDAC}
C {lab_pin.sym} 110 -20 0 1 {name=l9 lab=RAMP}
C {lab_pin.sym} 110 20 0 1 {name=l10 lab=VDUMP}
C {lab_pin.sym} 110 60 0 1 {name=l11 lab=VCM}
C {lab_pin.sym} 110 100 0 1 {name=l12 lab=C2P}
C {lab_pin.sym} -20 -150 0 1 {name=l13 lab=VDD}
C {gnd.sym} -20 150 0 0 {name=l14 lab=GND}
C {vsource.sym} -440 100 0 0 {name=Vdd value=\{vdd\}}
C {lab_pin.sym} -440 70 0 0 {name=l15 lab=VDD}
C {gnd.sym} -440 130 2 0 {name=l16 lab=GND}
C {vsource.sym} -340 100 0 0 {name=Vvcm value=1.65}
C {lab_pin.sym} -340 70 0 0 {name=l17 lab=VCM}
C {gnd.sym} -340 130 2 0 {name=l18 lab=GND}
C {vsource.sym} -240 100 0 0 {name=Vdump value=1.65}
C {lab_pin.sym} -240 70 0 0 {name=l19 lab=VDUMP}
C {gnd.sym} -240 130 2 0 {name=l20 lab=GND}
C {ammeter.sym} -140 100 0 0 {name=Vin savecurrent=false}
C {lab_pin.sym} -140 70 0 0 {name=l21 lab=C2P}
C {lab_pin.sym} -140 130 0 0 {name=l22 lab=VCM}
C {isource.sym} 220 100 0 0 {name=Ipdac value=3u}
C {lab_pin.sym} 220 70 0 0 {name=l23 lab=PDAC}
C {gnd.sym} 220 130 2 0 {name=l24 lab=GND}
C {isource.sym} 320 100 0 0 {name=Indac value=3u}
C {lab_pin.sym} 320 70 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 320 130 0 0 {name=l26 lab=NDAC}
C {vsource.sym} -440 300 0 0 {name=Vd value=\{vdd\}}
C {lab_pin.sym} -440 270 0 0 {name=l27 lab=D}
C {gnd.sym} -440 330 2 0 {name=l28 lab=GND}
C {vsource.sym} -340 300 0 0 {name=Vdb value=0}
C {lab_pin.sym} -340 270 0 0 {name=l29 lab=DB}
C {gnd.sym} -340 330 2 0 {name=l30 lab=GND}
C {vsource.sym} -240 300 0 0 {name=Vclr value="pwl(0 \{vdd\} 1.958u \{vdd\} 1.9581u 0)"}
C {lab_pin.sym} -240 270 0 0 {name=l31 lab=CLR}
C {gnd.sym} -240 330 2 0 {name=l32 lab=GND}
C {vsource.sym} -140 300 0 0 {name=Vclrb value="pwl(0 0 1.958u 0 1.9581u \{vdd\})"}
C {lab_pin.sym} -140 270 0 0 {name=l33 lab=CLRB}
C {gnd.sym} -140 330 2 0 {name=l34 lab=GND}
C {vsource.sym} 220 300 0 0 {name=Vrste value="pulse(0 \{vdd\} 0.95n 0.1n 0.1n 7.665625n 976.5625n)"}
C {lab_pin.sym} 220 270 0 0 {name=l35 lab=RSTE}
C {gnd.sym} 220 330 2 0 {name=l36 lab=GND}
C {vsource.sym} 320 300 0 0 {name=Vrsteb value="pulse(\{vdd\} 0 0.95n 0.1n 0.1n 7.665625n 976.5625n)"}
C {lab_pin.sym} 320 270 0 0 {name=l37 lab=RSTEB}
C {gnd.sym} 320 330 2 0 {name=l38 lab=GND}
C {code_shown.sym} -560 480 0 0 {name=measure only_toplevel=false value="* The charge is the integral of a capacitor current, which the trapezoidal
* method lets ring from step to step after the RSTE edge (alpha 93.7 against
* 99.6 on the extracted DAC at tt), so the Gear method is used.
.option method=gear
.control
let period   = 1 / 1.024e6
let window   = period / 100
let periods  = 6
let stop     = periods * period
let start    = stop - period
let released = start + window
let idac_low  = 2.4e-6
let idac_high = 3.6e-6
let rail      = 0.1

* Each state starts failed, so a state whose run did not finish cannot pass.
* Index 1 holds D high, index 0 D low.
let charges = vector(2) * 0
let dumps   = vector(2) * 0
let lows    = vector(2) * 0 - 1
let highs   = vector(2) * 0 + 1e3
let supply  = 0

let state = 1
while state >= 0
  if state = 0
    alter vd dc = 0
    alter vdb dc = $&supply
  end
  tran 0.1n $&stop 0 1n

* IN sees C2P only while RST is off, from the window's end to the next window
  meas tran charge integ i(vin) from=$&released to=$&stop
  meas tran dump avg i(vdump) from=$&start to=$&stop
  meas tran low min v(ramp) from=$&start to=$&stop
  meas tran high max v(ramp) from=$&start to=$&stop
  let const.charges[state] = charge
  let const.dumps[state]   = dump
  let const.lows[state]    = low
  let const.highs[state]   = high
  let const.supply         = vecmax(v(vdd))
  setplot const
  let state = state - 1
end
setplot const

let q_high_fc      = charges[1] * 1e15
let q_low_fc       = charges[0] * 1e15
let isource_ua     = dumps[0] * 1e6
let isink_ua       = -dumps[1] * 1e6
let idac_ua        = (isource_ua + isink_ua) / 2
let integration_ns = (period - window) * 1e9
let offset_fc      = (charges[1] + charges[0]) / 2 * 1e15
let offset_na      = offset_fc * 1e-15 / period * 1e9
let ramp_low_v     = vecmin(lows)
let ramp_high_v    = vecmax(highs)
print q_high_fc q_low_fc isource_ua isink_ua idac_ua integration_ns offset_fc offset_na ramp_low_v ramp_high_v

* No figure unless both lines carry about IDAC, RAMP stays off the rails
* and each bit state moves charge of its own sign into IN.
let working = 1
if (isource_ua < idac_low * 1e6) | (isource_ua > idac_high * 1e6) | (isink_ua < idac_low * 1e6) | (isink_ua > idac_high * 1e6)
  echo scaling bench: the current at VDUMP is far from IDAC in a bit state (no figure)
  let working = 0
end
if (ramp_low_v < rail) | (ramp_high_v > supply - rail)
  echo scaling bench: RAMP reaches a rail (no figure)
  let working = 0
end
if (charges[1] <= 0) | (charges[0] >= 0)
  echo scaling bench: a bit state moves charge of the wrong sign into IN (no figure)
  let working = 0
end
if working = 1
  let alpha = 2 * idac_ua * 1e-6 * (period - window) / (charges[1] - charges[0])
  print alpha
end
.endc"}
