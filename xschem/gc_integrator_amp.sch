v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* gc_integrator_amp.sch : integrator amplifier, cascoded M1 and its bias
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {nbias has its cascode gate on IREF, so IREF alone starts the bias network} -560 220 0 0 0.3 0.3 {}
T {pbias is wide-swing, its input and bias device fed from nbias; OUT2 is the load of M1, OUT3 feeds the VCASN diode} -560 250 0 0 0.3 0.3 {}
T {M1 is side A of the pair, side B its held-off dummy with every terminal on VSS} -560 280 0 0 0.3 0.3 {}
T {the M1 cascode and the VCASN diode are switch cells, their dummies' gate CLKB on VSS} -560 310 0 0 0.3 0.3 {}
T {xlines holds VCASN against VSS and PVB against VDD, so the cascodes' Cgd cannot kick them at each reset} -560 340 0 0 0.3 0.3 {}
N -130 -40 -90 -40 {lab=IREF}
N -130 20 -90 20 {lab=IREF}
N 90 -40 130 -40 {lab=PDAC}
N 90 0 130 0 {lab=PIN}
N 90 40 130 40 {lab=PVB}
N -20 90 -20 130 {lab=VSS}
N 20 90 20 130 {lab=VSS}
N 270 -40 310 -40 {lab=PIN}
N 270 20 310 20 {lab=PVB}
N 490 -40 530 -40 {lab=NDAC}
N 490 0 530 0 {lab=OUT}
N 490 40 530 40 {lab=VCASN}
N 380 90 380 130 {lab=VDD}
N 420 90 420 130 {lab=VDD}
N 670 -40 710 -40 {lab=G}
N 670 0 710 0 {lab=VSS}
N 890 -40 930 -40 {lab=XD}
N 890 0 930 0 {lab=VSS}
N 780 90 780 130 {lab=VSS}
N 820 90 820 130 {lab=VSS}
N 1070 0 1110 0 {lab=OUT}
N 1290 0 1330 0 {lab=XD}
N 1180 -90 1180 -130 {lab=VCASN}
N 1220 -90 1220 -130 {lab=VSS}
N 1200 90 1200 130 {lab=VSS}
N 1470 0 1510 0 {lab=VCASN}
N 1690 0 1730 0 {lab=VSS}
N 1580 -90 1580 -130 {lab=VCASN}
N 1620 -90 1620 -130 {lab=VSS}
N 1600 90 1600 130 {lab=VSS}
N -560 -240 -520 -240 {lab=IREF}
N -560 -200 -520 -200 {lab=G}
N -560 -160 -520 -160 {lab=OUT}
N -560 -120 -520 -120 {lab=PDAC}
N -560 -80 -520 -80 {lab=NDAC}
N -560 -40 -520 -40 {lab=VDD}
N -560 0 -520 0 {lab=VSS}
C {ipin.sym} -560 -240 0 0 {name=p1 lab=IREF}
C {lab_pin.sym} -520 -240 0 1 {name=l20 lab=IREF}
C {ipin.sym} -560 -200 0 0 {name=p2 lab=G}
C {lab_pin.sym} -520 -200 0 1 {name=l21 lab=G}
C {opin.sym} -560 -160 0 0 {name=p3 lab=OUT}
C {lab_pin.sym} -520 -160 0 1 {name=l22 lab=OUT}
C {opin.sym} -560 -120 0 0 {name=p4 lab=PDAC}
C {lab_pin.sym} -520 -120 0 1 {name=l23 lab=PDAC}
C {opin.sym} -560 -80 0 0 {name=p5 lab=NDAC}
C {lab_pin.sym} -520 -80 0 1 {name=l24 lab=NDAC}
C {iopin.sym} -560 -40 0 0 {name=p6 lab=VDD}
C {lab_pin.sym} -520 -40 0 1 {name=l25 lab=VDD}
C {iopin.sym} -560 0 0 0 {name=p7 lab=VSS}
C {lab_pin.sym} -520 0 0 1 {name=l26 lab=VSS}
C {gc_mirror3.sym} 0 0 0 0 {name=xnbias
cell=gc_mirror_nbias}
C {gc_mirror3.sym} 400 0 0 0 {name=xpbias
cell=gc_mirror_pbias}
C {gc_pair.sym} 800 0 0 0 {name=xm1
cell=gc_pair_m1}
C {lab_pin.sym} -130 -40 0 0 {name=l1 lab=IREF}
C {lab_pin.sym} -130 20 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} 130 -40 0 1 {name=l3 lab=PDAC}
C {lab_pin.sym} 130 0 0 1 {name=l4 lab=PIN}
C {lab_pin.sym} 130 40 0 1 {name=l5 lab=PVB}
C {lab_pin.sym} -20 130 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 270 -40 0 0 {name=l8 lab=PIN}
C {lab_pin.sym} 270 20 0 0 {name=l9 lab=PVB}
C {lab_pin.sym} 530 -40 0 1 {name=l10 lab=NDAC}
C {lab_pin.sym} 530 0 0 1 {name=l11 lab=OUT}
C {lab_pin.sym} 380 130 0 0 {name=l12 lab=VDD}
C {lab_pin.sym} 420 130 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 670 -40 0 0 {name=l14 lab=G}
C {lab_pin.sym} 670 0 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 930 -40 0 1 {name=l16 lab=XD}
C {lab_pin.sym} 930 0 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 780 130 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 820 130 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 530 40 0 1 {name=l27 lab=VCASN}
C {gc_switch.sym} 1200 0 0 0 {name=xcascode
cell=gc_switch_m1_cascode}
C {lab_pin.sym} 1070 0 0 0 {name=l28 lab=OUT}
C {lab_pin.sym} 1330 0 0 1 {name=l29 lab=XD}
C {lab_pin.sym} 1180 -130 0 0 {name=l30 lab=VCASN}
C {lab_pin.sym} 1220 -130 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1200 130 0 0 {name=l32 lab=VSS}
C {gc_switch.sym} 1600 0 0 0 {name=xvcasn
cell=gc_switch_vcasn}
C {lab_pin.sym} 1470 0 0 0 {name=l33 lab=VCASN}
C {lab_pin.sym} 1730 0 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 1580 -130 0 0 {name=l35 lab=VCASN}
C {lab_pin.sym} 1620 -130 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 1600 130 0 0 {name=l37 lab=VSS}
N 1870 -40 1910 -40 {lab=VCASN}
N 1870 0 1910 0 {lab=VSS}
N 2090 -40 2130 -40 {lab=PVB}
N 2090 0 2130 0 {lab=VDD}
N 2000 90 2000 130 {lab=VSS}
C {gc_mim.sym} 2000 0 0 0 {name=xlines
cell=gc_mim_line_caps}
C {lab_pin.sym} 1870 -40 0 0 {name=l38 lab=VCASN}
C {lab_pin.sym} 1870 0 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 2130 -40 0 1 {name=l40 lab=PVB}
C {lab_pin.sym} 2130 0 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 2000 130 0 0 {name=l42 lab=VSS}
