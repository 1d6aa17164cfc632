v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* gc_integrator_dac.sch : charge-pump DAC of the integrator with C2 and C3
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {side B of each DAC pair is its diode, side A the output behind its gate filter} -560 420 0 0 0.3 0.3 {}
T {each filter switch is on during CLR and held off at its rail outside it, its dummies on the opposite phase} -560 390 0 0 0.3 0.3 {}
T {the sink filter switch stands in a deep n-well guard, its isolated p-well on NDAC; the rings are taps on VDD and VSS} -560 450 0 0 0.3 0.3 {}
T {C2 is group 1 of c23 (C2P to RAMP), C3 group 2 (RAMP to VSS)} -560 480 0 0 0.3 0.3 {}
N -560 -240 -520 -240 {lab=PDAC}
N -560 -200 -520 -200 {lab=NDAC}
N -560 -160 -520 -160 {lab=D}
N -560 -120 -520 -120 {lab=DB}
N -560 -80 -520 -80 {lab=CLR}
N -560 -40 -520 -40 {lab=CLRB}
N -560 0 -520 0 {lab=RSTE}
N -560 40 -520 40 {lab=RSTEB}
N -560 80 -520 80 {lab=RAMP}
N -560 120 -520 120 {lab=VDUMP}
N -560 160 -520 160 {lab=VCM}
N -560 200 -520 200 {lab=C2P}
N -560 240 -520 240 {lab=VDD}
N -560 280 -520 280 {lab=VSS}
N -130 -40 -90 -40 {lab=NFILT}
N -130 0 -90 0 {lab=NDAC}
N 90 -40 130 -40 {lab=NSNK}
N 90 0 130 0 {lab=NDAC}
N -20 90 -20 130 {lab=VSS}
N 20 90 20 130 {lab=VSS}
N 270 -40 310 -40 {lab=PFILT}
N 270 0 310 0 {lab=PDAC}
N 490 -40 530 -40 {lab=PSRC}
N 490 0 530 0 {lab=PDAC}
N 380 90 380 130 {lab=VDD}
N 420 90 420 130 {lab=VDD}
N 670 0 710 0 {lab=NDAC}
N 890 0 930 0 {lab=NFILT}
N 780 -130 780 -90 {lab=CLR}
N 820 -130 820 -90 {lab=CLRB}
N 800 90 800 130 {lab=NDAC}
N 1070 0 1110 0 {lab=PDAC}
N 1290 0 1330 0 {lab=PFILT}
N 1180 -130 1180 -90 {lab=CLR}
N 1220 -130 1220 -90 {lab=CLRB}
N 1200 90 1200 130 {lab=PDAC}
N 1070 360 1110 360 {lab=NFILT}
N 1070 400 1110 400 {lab=VSS}
N 1290 360 1330 360 {lab=PFILT}
N 1290 400 1330 400 {lab=VDD}
N 1200 490 1200 530 {lab=VSS}
N 1470 400 1510 400 {lab=PSRC}
N 1690 400 1730 400 {lab=RAMP}
N 1580 270 1580 310 {lab=D}
N 1620 270 1620 310 {lab=DB}
N 1600 490 1600 530 {lab=VDD}
N -130 800 -90 800 {lab=PSRC}
N 90 800 130 800 {lab=VDUMP}
N -20 670 -20 710 {lab=DB}
N 20 670 20 710 {lab=D}
N 0 890 0 930 {lab=VDD}
N 270 800 310 800 {lab=NSNK}
N 490 800 530 800 {lab=RAMP}
N 380 670 380 710 {lab=DB}
N 420 670 420 710 {lab=D}
N 400 890 400 930 {lab=VSS}
N 670 800 710 800 {lab=NSNK}
N 890 800 930 800 {lab=VDUMP}
N 780 670 780 710 {lab=D}
N 820 670 820 710 {lab=DB}
N 800 890 800 930 {lab=VSS}
N 1070 800 1110 800 {lab=RAMP}
N 1290 800 1330 800 {lab=VCM}
N 1180 670 1180 710 {lab=RSTE}
N 1220 670 1220 710 {lab=RSTEB}
N 1180 890 1180 930 {lab=VDD}
N 1220 890 1220 930 {lab=VSS}
N 1470 760 1510 760 {lab=C2P}
N 1470 800 1510 800 {lab=RAMP}
N 1690 760 1730 760 {lab=RAMP}
N 1690 800 1730 800 {lab=VSS}
N 1600 890 1600 930 {lab=VSS}
C {iopin.sym} -560 -240 0 0 {name=p1 lab=PDAC}
C {lab_pin.sym} -520 -240 0 1 {name=l1 lab=PDAC}
C {iopin.sym} -560 -200 0 0 {name=p2 lab=NDAC}
C {lab_pin.sym} -520 -200 0 1 {name=l2 lab=NDAC}
C {ipin.sym} -560 -160 0 0 {name=p3 lab=D}
C {lab_pin.sym} -520 -160 0 1 {name=l3 lab=D}
C {ipin.sym} -560 -120 0 0 {name=p4 lab=DB}
C {lab_pin.sym} -520 -120 0 1 {name=l4 lab=DB}
C {ipin.sym} -560 -80 0 0 {name=p5 lab=CLR}
C {lab_pin.sym} -520 -80 0 1 {name=l5 lab=CLR}
C {ipin.sym} -560 -40 0 0 {name=p6 lab=CLRB}
C {lab_pin.sym} -520 -40 0 1 {name=l6 lab=CLRB}
C {ipin.sym} -560 0 0 0 {name=p7 lab=RSTE}
C {lab_pin.sym} -520 0 0 1 {name=l7 lab=RSTE}
C {ipin.sym} -560 40 0 0 {name=p8 lab=RSTEB}
C {lab_pin.sym} -520 40 0 1 {name=l8 lab=RSTEB}
C {iopin.sym} -560 80 0 0 {name=p9 lab=RAMP}
C {lab_pin.sym} -520 80 0 1 {name=l9 lab=RAMP}
C {iopin.sym} -560 120 0 0 {name=p10 lab=VDUMP}
C {lab_pin.sym} -520 120 0 1 {name=l10 lab=VDUMP}
C {iopin.sym} -560 160 0 0 {name=p11 lab=VCM}
C {lab_pin.sym} -520 160 0 1 {name=l11 lab=VCM}
C {iopin.sym} -560 200 0 0 {name=p12 lab=C2P}
C {lab_pin.sym} -520 200 0 1 {name=l12 lab=C2P}
C {iopin.sym} -560 240 0 0 {name=p13 lab=VDD}
C {lab_pin.sym} -520 240 0 1 {name=l13 lab=VDD}
C {iopin.sym} -560 280 0 0 {name=p14 lab=VSS}
C {lab_pin.sym} -520 280 0 1 {name=l14 lab=VSS}
C {gc_pair.sym} 0 0 0 0 {name=xsink
cell=gc_pair_dac_sink}
C {lab_pin.sym} -130 -40 0 0 {name=l15 lab=NFILT}
C {lab_pin.sym} -130 0 0 0 {name=l16 lab=NDAC}
C {lab_pin.sym} 130 -40 0 1 {name=l17 lab=NSNK}
C {lab_pin.sym} 130 0 0 1 {name=l18 lab=NDAC}
C {lab_pin.sym} -20 130 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 20 130 0 1 {name=l20 lab=VSS}
C {gc_pair.sym} 400 0 0 0 {name=xsource
cell=gc_pair_dac_source}
C {lab_pin.sym} 270 -40 0 0 {name=l21 lab=PFILT}
C {lab_pin.sym} 270 0 0 0 {name=l22 lab=PDAC}
C {lab_pin.sym} 530 -40 0 1 {name=l23 lab=PSRC}
C {lab_pin.sym} 530 0 0 1 {name=l24 lab=PDAC}
C {lab_pin.sym} 380 130 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 420 130 0 1 {name=l26 lab=VDD}
C {gc_switch.sym} 800 0 0 0 {name=xfilter_sink
cell=gc_switch_filter_sink}
C {lab_pin.sym} 670 0 0 0 {name=l27 lab=NDAC}
C {lab_pin.sym} 930 0 0 1 {name=l28 lab=NFILT}
C {lab_pin.sym} 780 -130 0 0 {name=l29 lab=CLR}
C {lab_pin.sym} 820 -130 0 1 {name=l30 lab=CLRB}
C {lab_pin.sym} 800 130 0 0 {name=l31 lab=NDAC}
C {gc_switch.sym} 1200 0 0 0 {name=xfilter_source
cell=gc_switch_filter_source}
C {lab_pin.sym} 1070 0 0 0 {name=l32 lab=PDAC}
C {lab_pin.sym} 1330 0 0 1 {name=l33 lab=PFILT}
C {lab_pin.sym} 1180 -130 0 0 {name=l34 lab=CLR}
C {lab_pin.sym} 1220 -130 0 1 {name=l35 lab=CLRB}
C {lab_pin.sym} 1200 130 0 0 {name=l36 lab=PDAC}
C {gc_mim.sym} 1200 400 0 0 {name=xfilters
cell=gc_mim_filters}
C {lab_pin.sym} 1070 360 0 0 {name=l61 lab=NFILT}
C {lab_pin.sym} 1070 400 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 1330 360 0 1 {name=l63 lab=PFILT}
C {lab_pin.sym} 1330 400 0 1 {name=l64 lab=VDD}
C {lab_pin.sym} 1200 530 0 0 {name=l65 lab=VSS}
C {gc_switch.sym} 1600 400 0 0 {name=xsource_ramp
cell=gc_switch_steer_source}
C {lab_pin.sym} 1470 400 0 0 {name=l66 lab=PSRC}
C {lab_pin.sym} 1730 400 0 1 {name=l67 lab=RAMP}
C {lab_pin.sym} 1580 270 0 0 {name=l68 lab=D}
C {lab_pin.sym} 1620 270 0 1 {name=l69 lab=DB}
C {lab_pin.sym} 1600 530 0 0 {name=l70 lab=VDD}
C {gc_switch.sym} 0 800 0 0 {name=xsource_dump
cell=gc_switch_steer_source}
C {lab_pin.sym} -130 800 0 0 {name=l71 lab=PSRC}
C {lab_pin.sym} 130 800 0 1 {name=l72 lab=VDUMP}
C {lab_pin.sym} -20 670 0 0 {name=l73 lab=DB}
C {lab_pin.sym} 20 670 0 1 {name=l74 lab=D}
C {lab_pin.sym} 0 930 0 0 {name=l75 lab=VDD}
C {gc_switch.sym} 400 800 0 0 {name=xsink_ramp
cell=gc_switch_steer_sink}
C {lab_pin.sym} 270 800 0 0 {name=l76 lab=NSNK}
C {lab_pin.sym} 530 800 0 1 {name=l77 lab=RAMP}
C {lab_pin.sym} 380 670 0 0 {name=l78 lab=DB}
C {lab_pin.sym} 420 670 0 1 {name=l79 lab=D}
C {lab_pin.sym} 400 930 0 0 {name=l80 lab=VSS}
C {gc_switch.sym} 800 800 0 0 {name=xsink_dump
cell=gc_switch_steer_sink}
C {lab_pin.sym} 670 800 0 0 {name=l81 lab=NSNK}
C {lab_pin.sym} 930 800 0 1 {name=l82 lab=VDUMP}
C {lab_pin.sym} 780 670 0 0 {name=l83 lab=D}
C {lab_pin.sym} 820 670 0 1 {name=l84 lab=DB}
C {lab_pin.sym} 800 930 0 0 {name=l85 lab=VSS}
C {gc_switch_tg.sym} 1200 800 0 0 {name=xramp_reset
cell=gc_switch_ramp_reset}
C {lab_pin.sym} 1070 800 0 0 {name=l86 lab=RAMP}
C {lab_pin.sym} 1330 800 0 1 {name=l87 lab=VCM}
C {lab_pin.sym} 1180 670 0 0 {name=l88 lab=RSTE}
C {lab_pin.sym} 1220 670 0 1 {name=l89 lab=RSTEB}
C {lab_pin.sym} 1180 930 0 0 {name=l90 lab=VDD}
C {lab_pin.sym} 1220 930 0 1 {name=l91 lab=VSS}
C {gc_mim.sym} 1600 800 0 0 {name=xc23
cell=gc_mim_c23}
C {lab_pin.sym} 1470 760 0 0 {name=l92 lab=C2P}
C {lab_pin.sym} 1470 800 0 0 {name=l93 lab=RAMP}
C {lab_pin.sym} 1730 760 0 1 {name=l94 lab=RAMP}
C {lab_pin.sym} 1730 800 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1600 930 0 0 {name=l96 lab=VSS}
