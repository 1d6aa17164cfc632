v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* tb_mim.sch : group ratio error of gc_mim_2x200
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {ratio, the drawn C2 / C1, is written into the deck from the case of the cell under test} -440 -320 0 0 0.4 0.4 {}
T {each group is driven alone at 1 MHz, 1 V on its bottom plate, with every other port at AC ground} -440 -290 0 0 0.4 0.4 {}
T {C = |I| / (2 pi f) from the source that holds the top plate at AC ground} -440 -260 0 0 0.4 0.4 {}
T {plates sit at VDD/2 as at VCM in the integrator, BODY at 0 V} -440 -230 0 0 0.4 0.4 {}
N -130 -40 -90 -40 {lab=TOP1}
N -130 0 -90 0 {lab=BOT1}
N 90 -40 130 -40 {lab=TOP2}
N 90 0 130 0 {lab=BOT2}
N 0 90 0 130 {lab=BODY}
C {gc_mim.sym} 0 0 0 0 {name=xdut
cell=gc_mim_2x200}
C {lab_pin.sym} -130 -40 0 0 {name=l1 lab=TOP1}
C {lab_pin.sym} -130 0 0 0 {name=l2 lab=BOT1}
C {lab_pin.sym} 130 -40 0 1 {name=l3 lab=TOP2}
C {lab_pin.sym} 130 0 0 1 {name=l4 lab=BOT2}
C {lab_pin.sym} 0 130 0 0 {name=l5 lab=BODY}
C {vsource.sym} -440 -100 0 0 {name=Vtop1 value=\{vdd/2\}}
C {lab_pin.sym} -440 -130 0 0 {name=l6 lab=TOP1}
C {gnd.sym} -440 -70 0 0 {name=l7 lab=GND}
C {vsource.sym} -320 -100 0 0 {name=Vbot1 value="dc \{vdd/2\} ac 1"}
C {lab_pin.sym} -320 -130 0 0 {name=l8 lab=BOT1}
C {gnd.sym} -320 -70 0 0 {name=l9 lab=GND}
C {vsource.sym} 320 -100 0 0 {name=Vtop2 value=\{vdd/2\}}
C {lab_pin.sym} 320 -130 0 0 {name=l10 lab=TOP2}
C {gnd.sym} 320 -70 0 0 {name=l11 lab=GND}
C {vsource.sym} 440 -100 0 0 {name=Vbot2 value="dc \{vdd/2\} ac 0"}
C {lab_pin.sym} 440 -130 0 0 {name=l12 lab=BOT2}
C {gnd.sym} 440 -70 0 0 {name=l13 lab=GND}
C {vsource.sym} 0 200 0 0 {name=Vbody value=0}
C {lab_pin.sym} 0 170 0 0 {name=l14 lab=BODY}
C {gnd.sym} 0 230 0 0 {name=l15 lab=GND}
C {code_shown.sym} -440 320 0 0 {name=measure only_toplevel=false value=".control
* group 1 driven
ac lin 1 1meg 1meg
let c1_ff = abs(i(vtop1)) / (2 * pi * 1e6) * 1e15
set group1 = $curplot

* group 2 driven
* The second run opens a new plot, so C1 is read back from the first by
* name. Passing it through a variable would round it to six digits.
alter @vbot1[acmag] = 0
alter @vbot2[acmag] = 1
ac lin 1 1meg 1meg
let c1_ff = \{$group1\}.c1_ff
let c2_ff = abs(i(vtop2)) / (2 * pi * 1e6) * 1e15

let ratio_error_pct = abs((c2_ff / c1_ff) / ratio - 1) * 100
print c1_ff c2_ff
print ratio_error_pct
.endc"}
