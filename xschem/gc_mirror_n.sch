v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* gc_mirror_n.sch : n-type low-voltage cascode current mirror
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {RAIL is VSS, BODY the p-substrate tap} -560 210 0 0 0.3 0.3 {}
T {MB is the wide-swing bias device (bias_off = 1 drops it)} -560 240 0 0 0.3 0.3 {}
N 20 -30 20 10 {lab=XIN}
N 20 10 20 50 {lab=XIN}
N 20 -120 20 -90 {lab=IN}
N 20 -150 20 -120 {lab=IN}
N 20 110 20 150 {lab=RAIL}
N 20 -60 60 -60 {lab=BODY}
N 20 80 60 80 {lab=BODY}
N -60 -60 -20 -60 {lab=VB}
N 380 -30 380 10 {lab=X1}
N 380 10 380 50 {lab=X1}
N 380 -120 380 -90 {lab=OUT1}
N 380 -150 380 -120 {lab=OUT1}
N 380 110 380 150 {lab=RAIL}
N 380 -60 420 -60 {lab=BODY}
N 380 80 420 80 {lab=BODY}
N 300 -60 340 -60 {lab=VB}
N 300 80 340 80 {lab=IN}
N 740 -30 740 10 {lab=X2}
N 740 10 740 50 {lab=X2}
N 740 -120 740 -90 {lab=OUT2}
N 740 -150 740 -120 {lab=OUT2}
N 740 110 740 150 {lab=RAIL}
N 740 -60 780 -60 {lab=BODY}
N 740 80 780 80 {lab=BODY}
N 660 -60 700 -60 {lab=VB}
N 660 80 700 80 {lab=IN}
N -100 80 -20 80 {lab=IN}
N -100 -120 -100 80 {lab=IN}
N -100 -120 20 -120 {lab=IN}
N -280 20 -280 50 {lab=VB}
N -340 80 -320 80 {lab=VB}
N -340 20 -340 80 {lab=VB}
N -340 20 -280 20 {lab=VB}
N -280 -60 -280 20 {lab=VB}
N -280 110 -280 150 {lab=RAIL}
N -280 80 -240 80 {lab=BODY}
N -280 150 20 150 {lab=RAIL}
N 20 150 380 150 {lab=RAIL}
N 380 150 740 150 {lab=RAIL}
N -560 -20 -520 -20 {lab=VB}
N -560 20 -520 20 {lab=BODY}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -60 0 0 {name=MCI
L=cascode_l
W=cascode_w
nf=fingers
mult=input_units
model=nfet_g5v0d10v5
spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 80 0 0 {name=MIN
L=unit_l
W=unit_w
nf=fingers
mult=input_units
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 20 10 0 1 {name=l4 lab=XIN}
C {lab_pin.sym} 60 -60 0 1 {name=l9 lab=BODY}
C {lab_pin.sym} 60 80 0 1 {name=l11 lab=BODY}
C {lab_pin.sym} -60 -60 0 0 {name=l13 lab=VB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 -60 0 0 {name=MC1
L=cascode_l
W=cascode_w
nf=fingers
mult=out1_units
model=nfet_g5v0d10v5
spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 80 0 0 {name=MO1
L=unit_l
W=unit_w
nf=fingers
mult=out1_units
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 380 10 0 1 {name=l18 lab=X1}
C {lab_pin.sym} 420 -60 0 1 {name=l23 lab=BODY}
C {lab_pin.sym} 420 80 0 1 {name=l25 lab=BODY}
C {lab_pin.sym} 300 -60 0 0 {name=l27 lab=VB}
C {lab_pin.sym} 300 80 0 0 {name=l29 lab=IN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 -60 0 0 {name=MC2
L=cascode_l
W=cascode_w
nf=fingers
mult=out2_units
model=nfet_g5v0d10v5
spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 80 0 0 {name=MO2
L=unit_l
W=unit_w
nf=fingers
mult=out2_units
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 740 10 0 1 {name=l34 lab=X2}
C {lab_pin.sym} 780 -60 0 1 {name=l39 lab=BODY}
C {lab_pin.sym} 780 80 0 1 {name=l41 lab=BODY}
C {lab_pin.sym} 660 -60 0 0 {name=l43 lab=VB}
C {lab_pin.sym} 660 80 0 0 {name=l45 lab=IN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -300 80 0 0 {name=MB
L=bias_l
W=bias_w
nf=fingers
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
spice_ignore=bias_off}
C {lab_pin.sym} -280 -60 0 0 {name=l55 lab=VB}
C {lab_pin.sym} -240 80 0 1 {name=l58 lab=BODY}
C {ipin.sym} 20 -150 0 0 {name=p1 lab=IN}
C {opin.sym} 380 -150 0 0 {name=p2 lab=OUT1}
C {opin.sym} 740 -150 0 0 {name=p3 lab=OUT2}
C {ipin.sym} -560 -20 0 0 {name=p4 lab=VB}
C {lab_pin.sym} -520 -20 0 1 {name=l67 lab=VB}
C {iopin.sym} 740 150 0 0 {name=p5 lab=RAIL}
C {iopin.sym} -560 20 0 1 {name=p6 lab=BODY}
C {lab_pin.sym} -520 20 0 1 {name=l71 lab=BODY}
