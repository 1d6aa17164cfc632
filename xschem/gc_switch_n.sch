v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* gc_switch_n.sch : n-type analog switch with half-size dummies
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {closed while CLK is high, main gate CLK, dummy gates the opposite clock} -560 260 0 0 0.3 0.3 {}
T {BODY is the p-substrate tap} -560 290 0 0 0.3 0.3 {}
T {a dummy has source and drain on its own side, and dummy_a_off or dummy_b_off drops it} -560 320 0 0 0.3 0.3 {}
N -280 -30 -280 -70 {lab=A}
N -280 30 -280 70 {lab=A}
N -360 0 -320 0 {lab=CLKB}
N -280 0 -240 0 {lab=BODY}
N 20 -30 20 -70 {lab=A}
N 20 30 20 70 {lab=B}
N -60 0 -20 0 {lab=CLK}
N 20 0 60 0 {lab=BODY}
N 320 -30 320 -70 {lab=B}
N 320 30 320 70 {lab=B}
N 240 0 280 0 {lab=CLKB}
N 320 0 360 0 {lab=BODY}
N -560 -120 -520 -120 {lab=A}
N -560 -80 -520 -80 {lab=B}
N -560 -40 -520 -40 {lab=CLK}
N -560 0 -520 0 {lab=CLKB}
N -560 40 -520 40 {lab=BODY}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -300 0 0 0 {name=MDA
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
C {lab_pin.sym} -240 0 0 1 {name=l4 lab=BODY}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MS
L=switch_l
W=switch_w
nf=fingers
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l5 lab=A}
C {lab_pin.sym} 20 70 0 1 {name=l6 lab=B}
C {lab_pin.sym} -60 0 0 0 {name=l7 lab=CLK}
C {lab_pin.sym} 60 0 0 1 {name=l8 lab=BODY}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 0 0 0 {name=MDB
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
C {lab_pin.sym} 360 0 0 1 {name=l12 lab=BODY}
C {iopin.sym} -560 -120 0 0 {name=p1 lab=A}
C {lab_pin.sym} -520 -120 0 1 {name=l13 lab=A}
C {iopin.sym} -560 -80 0 0 {name=p2 lab=B}
C {lab_pin.sym} -520 -80 0 1 {name=l14 lab=B}
C {ipin.sym} -560 -40 0 0 {name=p3 lab=CLK}
C {lab_pin.sym} -520 -40 0 1 {name=l15 lab=CLK}
C {ipin.sym} -560 0 0 0 {name=p4 lab=CLKB}
C {lab_pin.sym} -520 0 0 1 {name=l16 lab=CLKB}
C {iopin.sym} -560 40 0 0 {name=p5 lab=BODY}
C {lab_pin.sym} -520 40 0 1 {name=l17 lab=BODY}
