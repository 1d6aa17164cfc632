v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* gc_integrator.sch : first integrator with its charge-pump DAC
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {C1 is group 1 of c1aux (C1A to C1B), CAUX group 2 (AUXP to G), both top plates on the IN side of C1 and on G} -560 700 0 0 0.3 0.3 {}
T {RST opens C1 at both plates and sets the IN plates of C2 and CAUX on VCM; RSTE shorts G to OUT and RAMP to VCM} -560 730 0 0 0.3 0.3 {}
T {CLR joins IN to VCM and clears C1, with RST and RSTE held on, so OUT starts integration at VCM} -560 760 0 0 0.3 0.3 {}
T {xpre_rst and the PMOS xpre_vcm in series preset OUT to VCM while RST is on and RSTE off, in the gaps between the phases} -560 790 0 0 0.3 0.3 {}
T {the six switches on IN and on the plates that join it stand in IN's deep n-well guard, wells on VCM} -560 820 0 0 0.3 0.3 {}
N -760 -400 -720 -400 {lab=IN}
N -760 -360 -720 -360 {lab=VCM}
N -760 -320 -720 -320 {lab=IREF}
N -760 -280 -720 -280 {lab=RST}
N -760 -240 -720 -240 {lab=RSTB}
N -760 -200 -720 -200 {lab=RSTE}
N -760 -160 -720 -160 {lab=RSTEB}
N -760 -120 -720 -120 {lab=CLR}
N -760 -80 -720 -80 {lab=CLRB}
N -760 -40 -720 -40 {lab=D}
N -760 0 -720 0 {lab=DB}
N -760 40 -720 40 {lab=VDUMP}
N -760 80 -720 80 {lab=OUT}
N -760 120 -720 120 {lab=RAMP}
N -760 160 -720 160 {lab=VDD}
N -760 200 -720 200 {lab=VSS}
N -130 -40 -90 -40 {lab=IREF}
N -130 0 -90 0 {lab=G}
N 90 -40 130 -40 {lab=OUT}
N 90 0 130 0 {lab=PDAC}
N 90 40 130 40 {lab=NDAC}
N -20 -150 -20 -110 {lab=VDD}
N -20 110 -20 150 {lab=VSS}
N 610 -100 650 -100 {lab=PDAC}
N 610 -60 650 -60 {lab=NDAC}
N 350 -100 390 -100 {lab=D}
N 350 -60 390 -60 {lab=DB}
N 350 -20 390 -20 {lab=CLR}
N 350 20 390 20 {lab=CLRB}
N 350 60 390 60 {lab=RSTE}
N 350 100 390 100 {lab=RSTEB}
N 610 -20 650 -20 {lab=RAMP}
N 610 20 650 20 {lab=VDUMP}
N 610 60 650 60 {lab=VCM}
N 610 100 650 100 {lab=C2P}
N 480 -190 480 -150 {lab=VDD}
N 480 150 480 190 {lab=VSS}
N 870 -40 910 -40 {lab=C1A}
N 870 0 910 0 {lab=C1B}
N 1090 -40 1130 -40 {lab=G}
N 1090 0 1130 0 {lab=AUXP}
N 1000 90 1000 130 {lab=VSS}
N 1270 0 1310 0 {lab=G}
N 1490 0 1530 0 {lab=OUT}
N 1380 -130 1380 -90 {lab=RSTE}
N 1420 -130 1420 -90 {lab=RSTEB}
N 1400 90 1400 130 {lab=VSS}
N 1670 0 1710 0 {lab=OUT}
N 1890 0 1930 0 {lab=C1B}
N 1780 -130 1780 -90 {lab=RSTB}
N 1820 -130 1820 -90 {lab=RST}
N 1780 90 1780 130 {lab=VDD}
N 1820 90 1820 130 {lab=VSS}
N 2070 0 2110 0 {lab=C1A}
N 2290 0 2330 0 {lab=C1B}
N 2180 -130 2180 -90 {lab=CLR}
N 2220 -130 2220 -90 {lab=CLRB}
N 2180 90 2180 130 {lab=VDD}
N 2220 90 2220 130 {lab=VSS}
N -130 400 -90 400 {lab=IN}
N 90 400 130 400 {lab=C1A}
N -20 270 -20 310 {lab=RSTB}
N 20 270 20 310 {lab=RST}
N -20 490 -20 530 {lab=VCM}
N 20 490 20 530 {lab=VCM}
N 270 400 310 400 {lab=IN}
N 490 400 530 400 {lab=VCM}
N 380 270 380 310 {lab=CLR}
N 420 270 420 310 {lab=CLRB}
N 380 490 380 530 {lab=VCM}
N 420 490 420 530 {lab=VCM}
N 670 400 710 400 {lab=C2P}
N 890 400 930 400 {lab=IN}
N 780 270 780 310 {lab=RSTB}
N 820 270 820 310 {lab=RST}
N 780 490 780 530 {lab=VCM}
N 820 490 820 530 {lab=VCM}
N 1070 400 1110 400 {lab=C2P}
N 1290 400 1330 400 {lab=VCM}
N 1180 270 1180 310 {lab=RST}
N 1220 270 1220 310 {lab=RSTB}
N 1180 490 1180 530 {lab=VCM}
N 1220 490 1220 530 {lab=VCM}
N 1470 400 1510 400 {lab=AUXP}
N 1690 400 1730 400 {lab=IN}
N 1580 270 1580 310 {lab=RSTB}
N 1620 270 1620 310 {lab=RST}
N 1580 490 1580 530 {lab=VCM}
N 1620 490 1620 530 {lab=VCM}
N 1870 400 1910 400 {lab=AUXP}
N 2090 400 2130 400 {lab=VCM}
N 1980 270 1980 310 {lab=RST}
N 2020 270 2020 310 {lab=RSTB}
N 1980 490 1980 530 {lab=VCM}
N 2020 490 2020 530 {lab=VCM}
N 2470 0 2510 0 {lab=OUT}
N 2690 0 2730 0 {lab=PRE}
N 2580 -130 2580 -90 {lab=RST}
N 2620 -130 2620 -90 {lab=RSTB}
N 2580 90 2580 130 {lab=VDD}
N 2620 90 2620 130 {lab=VSS}
N 2870 0 2910 0 {lab=PRE}
N 3090 0 3130 0 {lab=VCM}
N 2980 -130 2980 -90 {lab=RSTEB}
N 3020 -130 3020 -90 {lab=RSTE}
N 3000 90 3000 130 {lab=VDD}
C {ipin.sym} -760 -400 0 0 {name=p1 lab=IN}
C {lab_pin.sym} -720 -400 0 1 {name=l1 lab=IN}
C {ipin.sym} -760 -360 0 0 {name=p2 lab=VCM}
C {lab_pin.sym} -720 -360 0 1 {name=l2 lab=VCM}
C {ipin.sym} -760 -320 0 0 {name=p3 lab=IREF}
C {lab_pin.sym} -720 -320 0 1 {name=l3 lab=IREF}
C {ipin.sym} -760 -280 0 0 {name=p4 lab=RST}
C {lab_pin.sym} -720 -280 0 1 {name=l4 lab=RST}
C {ipin.sym} -760 -240 0 0 {name=p5 lab=RSTB}
C {lab_pin.sym} -720 -240 0 1 {name=l5 lab=RSTB}
C {ipin.sym} -760 -200 0 0 {name=p6 lab=RSTE}
C {lab_pin.sym} -720 -200 0 1 {name=l6 lab=RSTE}
C {ipin.sym} -760 -160 0 0 {name=p7 lab=RSTEB}
C {lab_pin.sym} -720 -160 0 1 {name=l7 lab=RSTEB}
C {ipin.sym} -760 -120 0 0 {name=p8 lab=CLR}
C {lab_pin.sym} -720 -120 0 1 {name=l8 lab=CLR}
C {ipin.sym} -760 -80 0 0 {name=p9 lab=CLRB}
C {lab_pin.sym} -720 -80 0 1 {name=l9 lab=CLRB}
C {ipin.sym} -760 -40 0 0 {name=p10 lab=D}
C {lab_pin.sym} -720 -40 0 1 {name=l10 lab=D}
C {ipin.sym} -760 0 0 0 {name=p11 lab=DB}
C {lab_pin.sym} -720 0 0 1 {name=l11 lab=DB}
C {ipin.sym} -760 40 0 0 {name=p12 lab=VDUMP}
C {lab_pin.sym} -720 40 0 1 {name=l12 lab=VDUMP}
C {opin.sym} -760 80 0 0 {name=p13 lab=OUT}
C {lab_pin.sym} -720 80 0 1 {name=l13 lab=OUT}
C {opin.sym} -760 120 0 0 {name=p14 lab=RAMP}
C {lab_pin.sym} -720 120 0 1 {name=l14 lab=RAMP}
C {iopin.sym} -760 160 0 0 {name=p15 lab=VDD}
C {lab_pin.sym} -720 160 0 1 {name=l15 lab=VDD}
C {iopin.sym} -760 200 0 0 {name=p16 lab=VSS}
C {lab_pin.sym} -720 200 0 1 {name=l16 lab=VSS}
C {gc_integrator_amp.sym} 0 0 0 0 {name=xamp}
C {lab_pin.sym} -130 -40 0 0 {name=l17 lab=IREF}
C {lab_pin.sym} -130 0 0 0 {name=l18 lab=G}
C {lab_pin.sym} 130 -40 0 1 {name=l19 lab=OUT}
C {lab_pin.sym} 130 0 0 1 {name=l20 lab=PDAC}
C {lab_pin.sym} 130 40 0 1 {name=l21 lab=NDAC}
C {lab_pin.sym} -20 -150 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} -20 150 0 0 {name=l23 lab=VSS}
C {gc_integrator_dac.sym} 500 0 0 0 {name=xdac}
C {lab_pin.sym} 650 -100 0 1 {name=l24 lab=PDAC}
C {lab_pin.sym} 650 -60 0 1 {name=l25 lab=NDAC}
C {lab_pin.sym} 350 -100 0 0 {name=l26 lab=D}
C {lab_pin.sym} 350 -60 0 0 {name=l27 lab=DB}
C {lab_pin.sym} 350 -20 0 0 {name=l28 lab=CLR}
C {lab_pin.sym} 350 20 0 0 {name=l29 lab=CLRB}
C {lab_pin.sym} 350 60 0 0 {name=l30 lab=RSTE}
C {lab_pin.sym} 350 100 0 0 {name=l31 lab=RSTEB}
C {lab_pin.sym} 650 -20 0 1 {name=l32 lab=RAMP}
C {lab_pin.sym} 650 20 0 1 {name=l33 lab=VDUMP}
C {lab_pin.sym} 650 60 0 1 {name=l34 lab=VCM}
C {lab_pin.sym} 650 100 0 1 {name=l35 lab=C2P}
C {lab_pin.sym} 480 -190 0 0 {name=l36 lab=VDD}
C {lab_pin.sym} 480 190 0 0 {name=l37 lab=VSS}
C {gc_mim.sym} 1000 0 0 0 {name=xc1aux
cell=gc_mim_c1aux}
C {lab_pin.sym} 870 -40 0 0 {name=l38 lab=C1A}
C {lab_pin.sym} 870 0 0 0 {name=l39 lab=C1B}
C {lab_pin.sym} 1130 -40 0 1 {name=l40 lab=G}
C {lab_pin.sym} 1130 0 0 1 {name=l41 lab=AUXP}
C {lab_pin.sym} 1000 130 0 0 {name=l42 lab=VSS}
C {gc_switch.sym} 1400 0 0 0 {name=xg_out
cell=gc_switch_g_out}
C {lab_pin.sym} 1270 0 0 0 {name=l43 lab=G}
C {lab_pin.sym} 1530 0 0 1 {name=l44 lab=OUT}
C {lab_pin.sym} 1380 -130 0 0 {name=l45 lab=RSTE}
C {lab_pin.sym} 1420 -130 0 1 {name=l46 lab=RSTEB}
C {lab_pin.sym} 1400 130 0 0 {name=l47 lab=VSS}
C {gc_switch_tg.sym} 1800 0 0 0 {name=xc1_out
cell=gc_switch_c1_switch}
C {lab_pin.sym} 1670 0 0 0 {name=l48 lab=OUT}
C {lab_pin.sym} 1930 0 0 1 {name=l49 lab=C1B}
C {lab_pin.sym} 1780 -130 0 0 {name=l50 lab=RSTB}
C {lab_pin.sym} 1820 -130 0 1 {name=l51 lab=RST}
C {lab_pin.sym} 1780 130 0 0 {name=l52 lab=VDD}
C {lab_pin.sym} 1820 130 0 1 {name=l53 lab=VSS}
C {gc_switch_tg.sym} 2200 0 0 0 {name=xclr_c1
cell=gc_switch_clr_switch}
C {lab_pin.sym} 2070 0 0 0 {name=l54 lab=C1A}
C {lab_pin.sym} 2330 0 0 1 {name=l55 lab=C1B}
C {lab_pin.sym} 2180 -130 0 0 {name=l56 lab=CLR}
C {lab_pin.sym} 2220 -130 0 1 {name=l57 lab=CLRB}
C {lab_pin.sym} 2180 130 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 2220 130 0 1 {name=l59 lab=VSS}
C {gc_switch_tg.sym} 0 400 0 0 {name=xc1_in
cell=gc_switch_c1_switch}
C {lab_pin.sym} -130 400 0 0 {name=l60 lab=IN}
C {lab_pin.sym} 130 400 0 1 {name=l61 lab=C1A}
C {lab_pin.sym} -20 270 0 0 {name=l62 lab=RSTB}
C {lab_pin.sym} 20 270 0 1 {name=l63 lab=RST}
C {lab_pin.sym} -20 530 0 0 {name=l64 lab=VCM}
C {lab_pin.sym} 20 530 0 1 {name=l65 lab=VCM}
C {gc_switch_tg.sym} 400 400 0 0 {name=xclr_in
cell=gc_switch_clr_switch}
C {lab_pin.sym} 270 400 0 0 {name=l66 lab=IN}
C {lab_pin.sym} 530 400 0 1 {name=l67 lab=VCM}
C {lab_pin.sym} 380 270 0 0 {name=l68 lab=CLR}
C {lab_pin.sym} 420 270 0 1 {name=l69 lab=CLRB}
C {lab_pin.sym} 380 530 0 0 {name=l70 lab=VCM}
C {lab_pin.sym} 420 530 0 1 {name=l71 lab=VCM}
C {gc_switch_tg.sym} 800 400 0 0 {name=xc2_in
cell=gc_switch_c2_plate}
C {lab_pin.sym} 670 400 0 0 {name=l72 lab=C2P}
C {lab_pin.sym} 930 400 0 1 {name=l73 lab=IN}
C {lab_pin.sym} 780 270 0 0 {name=l74 lab=RSTB}
C {lab_pin.sym} 820 270 0 1 {name=l75 lab=RST}
C {lab_pin.sym} 780 530 0 0 {name=l76 lab=VCM}
C {lab_pin.sym} 820 530 0 1 {name=l77 lab=VCM}
C {gc_switch_tg.sym} 1200 400 0 0 {name=xc2_vcm
cell=gc_switch_c2_plate}
C {lab_pin.sym} 1070 400 0 0 {name=l78 lab=C2P}
C {lab_pin.sym} 1330 400 0 1 {name=l79 lab=VCM}
C {lab_pin.sym} 1180 270 0 0 {name=l80 lab=RST}
C {lab_pin.sym} 1220 270 0 1 {name=l81 lab=RSTB}
C {lab_pin.sym} 1180 530 0 0 {name=l82 lab=VCM}
C {lab_pin.sym} 1220 530 0 1 {name=l83 lab=VCM}
C {gc_switch_tg.sym} 1600 400 0 0 {name=xaux_in
cell=gc_switch_caux_plate}
C {lab_pin.sym} 1470 400 0 0 {name=l84 lab=AUXP}
C {lab_pin.sym} 1730 400 0 1 {name=l85 lab=IN}
C {lab_pin.sym} 1580 270 0 0 {name=l86 lab=RSTB}
C {lab_pin.sym} 1620 270 0 1 {name=l87 lab=RST}
C {lab_pin.sym} 1580 530 0 0 {name=l88 lab=VCM}
C {lab_pin.sym} 1620 530 0 1 {name=l89 lab=VCM}
C {gc_switch_tg.sym} 2000 400 0 0 {name=xaux_vcm
cell=gc_switch_caux_plate}
C {lab_pin.sym} 1870 400 0 0 {name=l90 lab=AUXP}
C {lab_pin.sym} 2130 400 0 1 {name=l91 lab=VCM}
C {lab_pin.sym} 1980 270 0 0 {name=l92 lab=RST}
C {lab_pin.sym} 2020 270 0 1 {name=l93 lab=RSTB}
C {lab_pin.sym} 1980 530 0 0 {name=l94 lab=VCM}
C {lab_pin.sym} 2020 530 0 1 {name=l95 lab=VCM}
C {gc_switch_tg.sym} 2600 0 0 0 {name=xpre_rst
cell=gc_switch_preset}
C {lab_pin.sym} 2470 0 0 0 {name=l96 lab=OUT}
C {lab_pin.sym} 2730 0 0 1 {name=l97 lab=PRE}
C {lab_pin.sym} 2580 -130 0 0 {name=l98 lab=RST}
C {lab_pin.sym} 2620 -130 0 1 {name=l99 lab=RSTB}
C {lab_pin.sym} 2580 130 0 0 {name=l100 lab=VDD}
C {lab_pin.sym} 2620 130 0 1 {name=l101 lab=VSS}
C {gc_switch.sym} 3000 0 0 0 {name=xpre_vcm
cell=gc_switch_preset_vcm}
C {lab_pin.sym} 2870 0 0 0 {name=l102 lab=PRE}
C {lab_pin.sym} 3130 0 0 1 {name=l103 lab=VCM}
C {lab_pin.sym} 2980 -130 0 0 {name=l104 lab=RSTEB}
C {lab_pin.sym} 3020 -130 0 1 {name=l105 lab=RSTE}
C {lab_pin.sym} 3000 130 0 0 {name=l106 lab=VDD}
