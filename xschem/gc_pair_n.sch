v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* gc_pair_n.sch : n-type interdigitated differential pair
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {TAIL is the shared source, BODY the p-substrate tap} -560 260 0 0 0.3 0.3 {}
T {MA and MB each stand for all the drawn fingers of one side, nf of them} -560 290 0 0 0.3 0.3 {}
T {the end dummies are shorted to TAIL, so LVS drops them and they are not drawn here} -560 320 0 0 0.3 0.3 {}
N 20 -30 20 -70 {lab=OUTP}
N 20 30 20 70 {lab=TAIL}
N -60 0 -20 0 {lab=INP}
N 20 0 60 0 {lab=BODY}
N 320 -30 320 -70 {lab=OUTN}
N 320 30 320 70 {lab=TAIL}
N 240 0 280 0 {lab=INN}
N 320 0 360 0 {lab=BODY}
N -560 -120 -520 -120 {lab=INP}
N -560 -80 -520 -80 {lab=INN}
N -560 -40 -520 -40 {lab=OUTP}
N -560 0 -520 0 {lab=OUTN}
N -560 40 -520 40 {lab=TAIL}
N -560 80 -520 80 {lab=BODY}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MA
L=pair_l
W=side_w
nf=fingers
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l1 lab=OUTP}
C {lab_pin.sym} 20 70 0 1 {name=l2 lab=TAIL}
C {lab_pin.sym} -60 0 0 0 {name=l3 lab=INP}
C {lab_pin.sym} 60 0 0 1 {name=l4 lab=BODY}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 0 0 0 {name=MB
L=pair_l
W=side_w
nf=fingers
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 320 -70 0 1 {name=l5 lab=OUTN}
C {lab_pin.sym} 320 70 0 1 {name=l6 lab=TAIL}
C {lab_pin.sym} 240 0 0 0 {name=l7 lab=INN}
C {lab_pin.sym} 360 0 0 1 {name=l8 lab=BODY}
C {ipin.sym} -560 -120 0 0 {name=p1 lab=INP}
C {lab_pin.sym} -520 -120 0 1 {name=l9 lab=INP}
C {ipin.sym} -560 -80 0 0 {name=p2 lab=INN}
C {lab_pin.sym} -520 -80 0 1 {name=l10 lab=INN}
C {opin.sym} -560 -40 0 0 {name=p3 lab=OUTP}
C {lab_pin.sym} -520 -40 0 1 {name=l11 lab=OUTP}
C {opin.sym} -560 0 0 0 {name=p4 lab=OUTN}
C {lab_pin.sym} -520 0 0 1 {name=l12 lab=OUTN}
C {iopin.sym} -560 40 0 0 {name=p5 lab=TAIL}
C {lab_pin.sym} -520 40 0 1 {name=l13 lab=TAIL}
C {iopin.sym} -560 80 0 0 {name=p6 lab=BODY}
C {lab_pin.sym} -520 80 0 1 {name=l14 lab=BODY}
