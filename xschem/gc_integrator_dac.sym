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
L 4 -90 -130 90 -130 {}
L 4 90 -130 90 130 {}
L 4 90 130 -90 130 {}
L 4 -90 130 -90 -130 {}
L 4 -110 -100 -90 -100 {}
L 4 -110 -60 -90 -60 {}
L 4 -110 -20 -90 -20 {}
L 4 -110 20 -90 20 {}
L 4 -110 60 -90 60 {}
L 4 -110 100 -90 100 {}
L 4 90 -100 110 -100 {}
L 4 90 -60 110 -60 {}
L 4 90 -20 110 -20 {}
L 4 90 20 110 20 {}
L 4 90 60 110 60 {}
L 4 90 100 110 100 {}
L 4 -20 -150 -20 -130 {}
L 4 -20 130 -20 150 {}
B 5 107.5 -102.5 112.5 -97.5 {name=PDAC dir=inout}
B 5 107.5 -62.5 112.5 -57.5 {name=NDAC dir=inout}
B 5 -112.5 -102.5 -107.5 -97.5 {name=D dir=in}
B 5 -112.5 -62.5 -107.5 -57.5 {name=DB dir=in}
B 5 -112.5 -22.5 -107.5 -17.5 {name=CLR dir=in}
B 5 -112.5 17.5 -107.5 22.5 {name=CLRB dir=in}
B 5 -112.5 57.5 -107.5 62.5 {name=RSTE dir=in}
B 5 -112.5 97.5 -107.5 102.5 {name=RSTEB dir=in}
B 5 107.5 -22.5 112.5 -17.5 {name=RAMP dir=inout}
B 5 107.5 17.5 112.5 22.5 {name=VDUMP dir=inout}
B 5 107.5 57.5 112.5 62.5 {name=VCM dir=inout}
B 5 107.5 97.5 112.5 102.5 {name=C2P dir=inout}
B 5 -22.5 -152.5 -17.5 -147.5 {name=VDD dir=inout}
B 5 -22.5 147.5 -17.5 152.5 {name=VSS dir=inout}
T {PDAC} 85 -107.5 0 1 0.2 0.2 {}
T {NDAC} 85 -67.5 0 1 0.2 0.2 {}
T {D} -85 -107.5 0 0 0.2 0.2 {}
T {DB} -85 -67.5 0 0 0.2 0.2 {}
T {CLR} -85 -27.5 0 0 0.2 0.2 {}
T {CLRB} -85 12.5 0 0 0.2 0.2 {}
T {RSTE} -85 52.5 0 0 0.2 0.2 {}
T {RSTEB} -85 92.5 0 0 0.2 0.2 {}
T {RAMP} 85 -27.5 0 1 0.2 0.2 {}
T {VDUMP} 85 12.5 0 1 0.2 0.2 {}
T {VCM} 85 52.5 0 1 0.2 0.2 {}
T {C2P} 85 92.5 0 1 0.2 0.2 {}
T {VDD} -15 -127.5 0 0 0.2 0.2 {}
T {VSS} -15 112.5 0 0 0.2 0.2 {}
T {@name} -90 -170 0 0 0.25 0.25 {}
T {@symname} 10 -127.5 0 0 0.2 0.2 {layer=13}
