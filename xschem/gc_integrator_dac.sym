v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* gc_integrator_dac.sym : charge-pump DAC of the integrator with C2 and C3
* ----------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -70 -130 70 -130 {}
L 4 70 -130 70 130 {}
L 4 70 130 -70 130 {}
L 4 -70 130 -70 -130 {}
L 4 -90 -100 -70 -100 {}
L 4 -90 -60 -70 -60 {}
L 4 -90 -20 -70 -20 {}
L 4 -90 20 -70 20 {}
L 4 -90 60 -70 60 {}
L 4 -90 100 -70 100 {}
L 4 70 -100 90 -100 {}
L 4 70 -60 90 -60 {}
L 4 70 -20 90 -20 {}
L 4 70 20 90 20 {}
L 4 70 60 90 60 {}
L 4 70 100 90 100 {}
L 4 0 -150 0 -130 {}
L 4 0 130 0 150 {}
B 5 87.5 -102.5 92.5 -97.5 {name=PDAC dir=inout}
B 5 87.5 -62.5 92.5 -57.5 {name=NDAC dir=inout}
B 5 -92.5 -102.5 -87.5 -97.5 {name=D dir=in}
B 5 -92.5 -62.5 -87.5 -57.5 {name=DB dir=in}
B 5 -92.5 -22.5 -87.5 -17.5 {name=CLR dir=in}
B 5 -92.5 17.5 -87.5 22.5 {name=CLRB dir=in}
B 5 -92.5 57.5 -87.5 62.5 {name=RSTE dir=in}
B 5 -92.5 97.5 -87.5 102.5 {name=RSTEB dir=in}
B 5 87.5 -22.5 92.5 -17.5 {name=RAMP dir=inout}
B 5 87.5 17.5 92.5 22.5 {name=VDUMP dir=inout}
B 5 87.5 57.5 92.5 62.5 {name=VCM dir=inout}
B 5 87.5 97.5 92.5 102.5 {name=C2P dir=inout}
B 5 -2.5 -152.5 2.5 -147.5 {name=VDD dir=inout}
B 5 -2.5 147.5 2.5 152.5 {name=VSS dir=inout}
T {PDAC} 65 -107.5 0 1 0.2 0.2 {}
T {NDAC} 65 -67.5 0 1 0.2 0.2 {}
T {D} -65 -107.5 0 0 0.2 0.2 {}
T {DB} -65 -67.5 0 0 0.2 0.2 {}
T {CLR} -65 -27.5 0 0 0.2 0.2 {}
T {CLRB} -65 12.5 0 0 0.2 0.2 {}
T {RSTE} -65 52.5 0 0 0.2 0.2 {}
T {RSTEB} -65 92.5 0 0 0.2 0.2 {}
T {RAMP} 65 -27.5 0 1 0.2 0.2 {}
T {VDUMP} 65 12.5 0 1 0.2 0.2 {}
T {VCM} 65 52.5 0 1 0.2 0.2 {}
T {C2P} 65 92.5 0 1 0.2 0.2 {}
T {VDD} 5 -127.5 0 0 0.2 0.2 {}
T {VSS} 5 112.5 0 0 0.2 0.2 {}
T {@name} -70 -170 0 0 0.25 0.25 {}
T {@symname} -65 135 0 0 0.2 0.2 {layer=13}
