v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* gc_mim.sch : two-group common-centroid MiM array
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {C1 and C2 each stand for all the units of one group, top plate on c0} -560 200 0 0 0.3 0.3 {}
T {the dummy ring has both plates on BODY, so LVS drops it and it is not drawn here} -560 230 0 0 0.3 0.3 {}
N 0 -70 0 -30 {lab=TOP1}
N 0 30 0 70 {lab=BOT1}
N 300 -70 300 -30 {lab=TOP2}
N 300 30 300 70 {lab=BOT2}
N -560 -120 -520 -120 {lab=TOP1}
N -560 -80 -520 -80 {lab=BOT1}
N -560 -40 -520 -40 {lab=TOP2}
N -560 0 -520 0 {lab=BOT2}
N -560 40 -520 40 {lab=BODY}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1
W=unit_w
L=unit_l
MF=units1
model=cap_mim_m3_1
spiceprefix=X}
C {lab_pin.sym} 0 -70 0 1 {name=l1 lab=TOP1}
C {lab_pin.sym} 0 70 0 1 {name=l2 lab=BOT1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C2
W=unit_w
L=unit_l
MF=units2
model=cap_mim_m3_1
spiceprefix=X}
C {lab_pin.sym} 300 -70 0 1 {name=l3 lab=TOP2}
C {lab_pin.sym} 300 70 0 1 {name=l4 lab=BOT2}
C {iopin.sym} -560 -120 0 0 {name=p1 lab=TOP1}
C {lab_pin.sym} -520 -120 0 1 {name=l5 lab=TOP1}
C {iopin.sym} -560 -80 0 0 {name=p2 lab=BOT1}
C {lab_pin.sym} -520 -80 0 1 {name=l6 lab=BOT1}
C {iopin.sym} -560 -40 0 0 {name=p3 lab=TOP2}
C {lab_pin.sym} -520 -40 0 1 {name=l7 lab=TOP2}
C {iopin.sym} -560 0 0 0 {name=p4 lab=BOT2}
C {lab_pin.sym} -520 0 0 1 {name=l8 lab=BOT2}
C {iopin.sym} -560 40 0 0 {name=p5 lab=BODY}
C {lab_pin.sym} -520 40 0 1 {name=l9 lab=BODY}
