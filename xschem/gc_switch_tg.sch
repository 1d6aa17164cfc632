v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* gc_switch_tg.sch : transmission-gate switch with half-size dummies
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {closed while CLK is high, n gate CLK, p gate CLKB, dummy gates the opposite clock} -560 260 0 0 0.3 0.3 {}
T {n devices sit on VSS, p devices in the n-well on VDD} -560 290 0 0 0.3 0.3 {}
T {a dummy has source and drain on its own side, and dummy_a_off or dummy_b_off drops it} -560 320 0 0 0.3 0.3 {}
N -280 -30 -280 -70 {lab=A}
N -280 30 -280 70 {lab=A}
N -360 0 -320 0 {lab=CLKB}
N -280 0 -240 0 {lab=VSS}
N 20 -30 20 -70 {lab=A}
N 20 30 20 70 {lab=B}
N -60 0 -20 0 {lab=CLK}
N 20 0 60 0 {lab=VSS}
N 320 -30 320 -70 {lab=B}
N 320 30 320 70 {lab=B}
N 240 0 280 0 {lab=CLKB}
N 320 0 360 0 {lab=VSS}
N -280 270 -280 230 {lab=A}
N -280 330 -280 370 {lab=A}
N -360 300 -320 300 {lab=CLK}
N -280 300 -240 300 {lab=VDD}
N 20 270 20 230 {lab=B}
N 20 330 20 370 {lab=A}
N -60 300 -20 300 {lab=CLKB}
N 20 300 60 300 {lab=VDD}
N 320 270 320 230 {lab=B}
N 320 330 320 370 {lab=B}
N 240 300 280 300 {lab=CLK}
N 320 300 360 300 {lab=VDD}
N -560 -120 -520 -120 {lab=A}
N -560 -80 -520 -80 {lab=B}
N -560 -40 -520 -40 {lab=CLK}
N -560 0 -520 0 {lab=CLKB}
N -560 40 -520 40 {lab=VDD}
N -560 80 -520 80 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -300 0 0 0 {name=MNDA
L=switch_l
W=dummy_w
nf=dummy_fingers
mult=1
spice_ignore=dummy_a_off
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} -280 -70 0 1 {name=l1 lab=A}
C {lab_pin.sym} -280 70 0 1 {name=l2 lab=A}
C {lab_pin.sym} -360 0 0 0 {name=l3 lab=CLKB}
C {lab_pin.sym} -240 0 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MN
L=switch_l
W=switch_w
nf=fingers
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l5 lab=A}
C {lab_pin.sym} 20 70 0 1 {name=l6 lab=B}
C {lab_pin.sym} -60 0 0 0 {name=l7 lab=CLK}
C {lab_pin.sym} 60 0 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 0 0 0 {name=MNDB
L=switch_l
W=dummy_w
nf=dummy_fingers
mult=1
spice_ignore=dummy_b_off
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 320 -70 0 1 {name=l9 lab=B}
C {lab_pin.sym} 320 70 0 1 {name=l10 lab=B}
C {lab_pin.sym} 240 0 0 0 {name=l11 lab=CLKB}
C {lab_pin.sym} 360 0 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -300 300 0 0 {name=MPDA
L=switch_l
W=dummy_w
nf=dummy_fingers
mult=1
spice_ignore=dummy_a_off
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} -280 230 0 1 {name=l13 lab=A}
C {lab_pin.sym} -280 370 0 1 {name=l14 lab=A}
C {lab_pin.sym} -360 300 0 0 {name=l15 lab=CLK}
C {lab_pin.sym} -240 300 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 300 0 0 {name=MP
L=switch_l
W=switch_w
nf=fingers
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l17 lab=B}
C {lab_pin.sym} 20 370 0 1 {name=l18 lab=A}
C {lab_pin.sym} -60 300 0 0 {name=l19 lab=CLKB}
C {lab_pin.sym} 60 300 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 300 0 0 {name=MPDB
L=switch_l
W=dummy_w
nf=dummy_fingers
mult=1
spice_ignore=dummy_b_off
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 320 230 0 1 {name=l21 lab=B}
C {lab_pin.sym} 320 370 0 1 {name=l22 lab=B}
C {lab_pin.sym} 240 300 0 0 {name=l23 lab=CLK}
C {lab_pin.sym} 360 300 0 1 {name=l24 lab=VDD}
C {iopin.sym} -560 -120 0 0 {name=p1 lab=A}
C {lab_pin.sym} -520 -120 0 1 {name=l25 lab=A}
C {iopin.sym} -560 -80 0 0 {name=p2 lab=B}
C {lab_pin.sym} -520 -80 0 1 {name=l26 lab=B}
C {ipin.sym} -560 -40 0 0 {name=p3 lab=CLK}
C {lab_pin.sym} -520 -40 0 1 {name=l27 lab=CLK}
C {ipin.sym} -560 0 0 0 {name=p4 lab=CLKB}
C {lab_pin.sym} -520 0 0 1 {name=l28 lab=CLKB}
C {iopin.sym} -560 40 0 0 {name=p5 lab=VDD}
C {lab_pin.sym} -520 40 0 1 {name=l29 lab=VDD}
C {iopin.sym} -560 80 0 0 {name=p6 lab=VSS}
C {lab_pin.sym} -520 80 0 1 {name=l30 lab=VSS}
