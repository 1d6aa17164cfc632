v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* gc_integrator.sym : first integrator of the current ADC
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
L 4 -90 -260 90 -260 {}
L 4 90 -260 90 260 {}
L 4 90 260 -90 260 {}
L 4 -90 260 -90 -260 {}
L 4 -110 -220 -90 -220 {}
B 5 -112.5 -222.5 -107.5 -217.5 {name=IN dir=in}
T {IN} -85 -227.5 0 0 0.2 0.2 {}
L 4 -110 -180 -90 -180 {}
B 5 -112.5 -182.5 -107.5 -177.5 {name=VCM dir=in}
T {VCM} -85 -187.5 0 0 0.2 0.2 {}
L 4 -110 -140 -90 -140 {}
B 5 -112.5 -142.5 -107.5 -137.5 {name=IREF dir=in}
T {IREF} -85 -147.5 0 0 0.2 0.2 {}
L 4 -110 -100 -90 -100 {}
B 5 -112.5 -102.5 -107.5 -97.5 {name=RST dir=in}
T {RST} -85 -107.5 0 0 0.2 0.2 {}
L 4 -110 -60 -90 -60 {}
B 5 -112.5 -62.5 -107.5 -57.5 {name=RSTB dir=in}
T {RSTB} -85 -67.5 0 0 0.2 0.2 {}
L 4 -110 -20 -90 -20 {}
B 5 -112.5 -22.5 -107.5 -17.5 {name=RSTE dir=in}
T {RSTE} -85 -27.5 0 0 0.2 0.2 {}
L 4 -110 20 -90 20 {}
B 5 -112.5 17.5 -107.5 22.5 {name=RSTEB dir=in}
T {RSTEB} -85 12.5 0 0 0.2 0.2 {}
L 4 -110 60 -90 60 {}
B 5 -112.5 57.5 -107.5 62.5 {name=CLR dir=in}
T {CLR} -85 52.5 0 0 0.2 0.2 {}
L 4 -110 100 -90 100 {}
B 5 -112.5 97.5 -107.5 102.5 {name=CLRB dir=in}
T {CLRB} -85 92.5 0 0 0.2 0.2 {}
L 4 -110 140 -90 140 {}
B 5 -112.5 137.5 -107.5 142.5 {name=D dir=in}
T {D} -85 132.5 0 0 0.2 0.2 {}
L 4 -110 180 -90 180 {}
B 5 -112.5 177.5 -107.5 182.5 {name=DB dir=in}
T {DB} -85 172.5 0 0 0.2 0.2 {}
L 4 -110 220 -90 220 {}
B 5 -112.5 217.5 -107.5 222.5 {name=VDUMP dir=in}
T {VDUMP} -85 212.5 0 0 0.2 0.2 {}
L 4 90 -220 110 -220 {}
B 5 107.5 -222.5 112.5 -217.5 {name=OUT dir=out}
T {OUT} 85 -227.5 0 1 0.2 0.2 {}
L 4 90 -180 110 -180 {}
B 5 107.5 -182.5 112.5 -177.5 {name=RAMP dir=out}
T {RAMP} 85 -187.5 0 1 0.2 0.2 {}
L 4 -20 -280 -20 -260 {}
B 5 -22.5 -282.5 -17.5 -277.5 {name=VDD dir=inout}
T {VDD} -15 -257.5 0 0 0.2 0.2 {}
L 4 -20 260 -20 280 {}
B 5 -22.5 277.5 -17.5 282.5 {name=VSS dir=inout}
T {VSS} -15 242.5 0 0 0.2 0.2 {}
T {@name} -90 -300 0 0 0.25 0.25 {}
T {@symname} 10 -257.5 0 0 0.2 0.2 {layer=13}
