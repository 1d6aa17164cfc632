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
T {objects tagged branch=N are dropped from cases with fewer than N output branches} -560 270 0 0 0.3 0.3 {}
N 20 -30 20 10 {lab=XIN}
N 20 10 20 50 {lab=XIN}
N 20 -120 20 -90 {lab=IN}
N 20 -150 20 -120 {lab=IN}
N 20 110 20 150 {lab=RAIL}
N 20 -60 60 -60 {lab=BODY}
N 20 80 60 80 {lab=BODY}
N -60 -60 -20 -60 {lab=VB}
N 380 -30 380 10 {lab=X1 branch=1}
N 380 10 380 50 {lab=X1 branch=1}
N 380 -120 380 -90 {lab=OUT1 branch=1}
N 380 -150 380 -120 {lab=OUT1 branch=1}
N 380 110 380 150 {lab=RAIL branch=1}
N 380 -60 420 -60 {lab=BODY branch=1}
N 380 80 420 80 {lab=BODY branch=1}
N 300 -60 340 -60 {lab=VB branch=1}
N 300 80 340 80 {lab=IN branch=1}
N 740 -30 740 10 {lab=X2 branch=2}
N 740 10 740 50 {lab=X2 branch=2}
N 740 -120 740 -90 {lab=OUT2 branch=2}
N 740 -150 740 -120 {lab=OUT2 branch=2}
N 740 110 740 150 {lab=RAIL branch=2}
N 740 -60 780 -60 {lab=BODY branch=2}
N 740 80 780 80 {lab=BODY branch=2}
N 660 -60 700 -60 {lab=VB branch=2}
N 660 80 700 80 {lab=IN branch=2}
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
N 380 150 740 150 {lab=RAIL branch=2}
N -560 -20 -520 -20 {lab=VB}
N -560 20 -520 20 {lab=BODY}
N -560 60 -520 60 {lab=RAIL}
N 1100 -30 1100 10 {lab=X3 branch=3}
N 1100 10 1100 50 {lab=X3 branch=3}
N 1100 -120 1100 -90 {lab=OUT3 branch=3}
N 1100 -150 1100 -120 {lab=OUT3 branch=3}
N 1100 110 1100 150 {lab=RAIL branch=3}
N 1100 -60 1140 -60 {lab=BODY branch=3}
N 1100 80 1140 80 {lab=BODY branch=3}
N 1020 -60 1060 -60 {lab=VB branch=3}
N 1020 80 1060 80 {lab=IN branch=3}
N 740 150 1100 150 {lab=RAIL branch=3}
N 1460 -30 1460 10 {lab=X4 branch=4}
N 1460 10 1460 50 {lab=X4 branch=4}
N 1460 -120 1460 -90 {lab=OUT4 branch=4}
N 1460 -150 1460 -120 {lab=OUT4 branch=4}
N 1460 110 1460 150 {lab=RAIL branch=4}
N 1460 -60 1500 -60 {lab=BODY branch=4}
N 1460 80 1500 80 {lab=BODY branch=4}
N 1380 -60 1420 -60 {lab=VB branch=4}
N 1380 80 1420 80 {lab=IN branch=4}
N 1100 150 1460 150 {lab=RAIL branch=4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -60 0 0 {name=MCI
L=cascode_l
W=cascode_w
nf=cascode_fingers
mult=input_units
model=nfet_g5v0d10v5
spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 80 0 0 {name=MIN
L=unit_l
W=unit_w
nf=unit_fingers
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
nf=cascode_fingers
mult=out1_units
model=nfet_g5v0d10v5
spiceprefix=X
branch=1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 80 0 0 {name=MO1
L=unit_l
W=unit_w
nf=unit_fingers
mult=out1_units
model=nfet_g5v0d10v5
spiceprefix=X
branch=1}
C {lab_pin.sym} 380 10 0 1 {name=l18 lab=X1 branch=1}
C {lab_pin.sym} 420 -60 0 1 {name=l23 lab=BODY branch=1}
C {lab_pin.sym} 420 80 0 1 {name=l25 lab=BODY branch=1}
C {lab_pin.sym} 300 -60 0 0 {name=l27 lab=VB branch=1}
C {lab_pin.sym} 300 80 0 0 {name=l29 lab=IN branch=1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 -60 0 0 {name=MC2
L=cascode_l
W=cascode_w
nf=cascode_fingers
mult=out2_units
model=nfet_g5v0d10v5
spiceprefix=X
branch=2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 80 0 0 {name=MO2
L=unit_l
W=unit_w
nf=unit_fingers
mult=out2_units
model=nfet_g5v0d10v5
spiceprefix=X
branch=2}
C {lab_pin.sym} 740 10 0 1 {name=l34 lab=X2 branch=2}
C {lab_pin.sym} 780 -60 0 1 {name=l39 lab=BODY branch=2}
C {lab_pin.sym} 780 80 0 1 {name=l41 lab=BODY branch=2}
C {lab_pin.sym} 660 -60 0 0 {name=l43 lab=VB branch=2}
C {lab_pin.sym} 660 80 0 0 {name=l45 lab=IN branch=2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 -60 0 0 {name=MC3
L=cascode_l
W=cascode_w
nf=cascode_fingers
mult=out3_units
model=nfet_g5v0d10v5
spiceprefix=X
branch=3}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 80 0 0 {name=MO3
L=unit_l
W=unit_w
nf=unit_fingers
mult=out3_units
model=nfet_g5v0d10v5
spiceprefix=X
branch=3}
C {lab_pin.sym} 1100 10 0 1 {name=l134 lab=X3 branch=3}
C {lab_pin.sym} 1140 -60 0 1 {name=l139 lab=BODY branch=3}
C {lab_pin.sym} 1140 80 0 1 {name=l141 lab=BODY branch=3}
C {lab_pin.sym} 1020 -60 0 0 {name=l143 lab=VB branch=3}
C {lab_pin.sym} 1020 80 0 0 {name=l145 lab=IN branch=3}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1440 -60 0 0 {name=MC4
L=cascode_l
W=cascode_w
nf=cascode_fingers
mult=out4_units
model=nfet_g5v0d10v5
spiceprefix=X
branch=4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1440 80 0 0 {name=MO4
L=unit_l
W=unit_w
nf=unit_fingers
mult=out4_units
model=nfet_g5v0d10v5
spiceprefix=X
branch=4}
C {lab_pin.sym} 1460 10 0 1 {name=l234 lab=X4 branch=4}
C {lab_pin.sym} 1500 -60 0 1 {name=l239 lab=BODY branch=4}
C {lab_pin.sym} 1500 80 0 1 {name=l241 lab=BODY branch=4}
C {lab_pin.sym} 1380 -60 0 0 {name=l243 lab=VB branch=4}
C {lab_pin.sym} 1380 80 0 0 {name=l245 lab=IN branch=4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -300 80 0 0 {name=MB
L=bias_l
W=bias_w
nf=bias_fingers
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
spice_ignore=bias_off}
C {lab_pin.sym} -280 -60 0 0 {name=l55 lab=VB}
C {lab_pin.sym} -240 80 0 1 {name=l58 lab=BODY}
C {ipin.sym} 20 -150 0 0 {name=p1 lab=IN}
C {opin.sym} 380 -150 0 0 {name=p2 lab=OUT1 branch=1}
C {opin.sym} 740 -150 0 0 {name=p3 lab=OUT2 branch=2}
C {opin.sym} 1100 -150 0 0 {name=p7 lab=OUT3 branch=3}
C {opin.sym} 1460 -150 0 0 {name=p8 lab=OUT4 branch=4}
C {ipin.sym} -560 -20 0 0 {name=p4 lab=VB}
C {lab_pin.sym} -520 -20 0 1 {name=l67 lab=VB}
C {iopin.sym} -560 60 0 1 {name=p5 lab=RAIL}
C {lab_pin.sym} -520 60 0 1 {name=l72 lab=RAIL}
C {lab_pin.sym} -280 150 0 0 {name=l73 lab=RAIL}
C {iopin.sym} -560 20 0 1 {name=p6 lab=BODY}
C {lab_pin.sym} -520 20 0 1 {name=l71 lab=BODY}
