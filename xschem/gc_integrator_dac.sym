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
L 4 -70 -140 70 -140 {}
L 4 70 -140 70 140 {}
L 4 70 140 -70 140 {}
L 4 -70 140 -70 -140 {}
L 4 70 -110 90 -110 {}
L 4 70 -70 90 -70 {}
L 4 -90 -110 -70 -110 {}
L 4 -90 -70 -70 -70 {}
L 4 -90 -30 -70 -30 {}
L 4 -90 10 -70 10 {}
L 4 -90 50 -70 50 {}
L 4 -90 90 -70 90 {}
L 4 70 -30 90 -30 {}
L 4 70 10 90 10 {}
L 4 70 50 90 50 {}
L 4 70 90 90 90 {}
L 4 -20 -160 -20 -140 {}
L 4 -20 140 -20 160 {}
B 5 87.5 -112.5 92.5 -107.5 {name=PDAC dir=inout}
B 5 87.5 -72.5 92.5 -67.5 {name=NDAC dir=inout}
B 5 -92.5 -112.5 -87.5 -107.5 {name=D dir=in}
B 5 -92.5 -72.5 -87.5 -67.5 {name=DB dir=in}
B 5 -92.5 -32.5 -87.5 -27.5 {name=CLR dir=in}
B 5 -92.5 7.5 -87.5 12.5 {name=CLRB dir=in}
B 5 -92.5 47.5 -87.5 52.5 {name=RSTE dir=in}
B 5 -92.5 87.5 -87.5 92.5 {name=RSTEB dir=in}
B 5 87.5 -32.5 92.5 -27.5 {name=RAMP dir=inout}
B 5 87.5 7.5 92.5 12.5 {name=VDUMP dir=inout}
B 5 87.5 47.5 92.5 52.5 {name=VCM dir=inout}
B 5 87.5 87.5 92.5 92.5 {name=C2P dir=inout}
B 5 -22.5 -162.5 -17.5 -157.5 {name=VDD dir=inout}
B 5 -22.5 157.5 -17.5 162.5 {name=VSS dir=inout}
T {PDAC} 65 -117.5 0 1 0.2 0.2 {}
T {NDAC} 65 -77.5 0 1 0.2 0.2 {}
T {D} -65 -117.5 0 0 0.2 0.2 {}
T {DB} -65 -77.5 0 0 0.2 0.2 {}
T {CLR} -65 -37.5 0 0 0.2 0.2 {}
T {CLRB} -65 2.5 0 0 0.2 0.2 {}
T {RSTE} -65 42.5 0 0 0.2 0.2 {}
T {RSTEB} -65 82.5 0 0 0.2 0.2 {}
T {RAMP} 65 -37.5 0 1 0.2 0.2 {}
T {VDUMP} 65 2.5 0 1 0.2 0.2 {}
T {VCM} 65 42.5 0 1 0.2 0.2 {}
T {C2P} 65 82.5 0 1 0.2 0.2 {}
T {VDD} -15 -137.5 0 0 0.2 0.2 {}
T {VSS} -15 122.5 0 0 0.2 0.2 {}
T {@name} -70 -180 0 0 0.25 0.25 {}
T {@symname} 10 -137.5 0 0 0.2 0.2 {layer=13}
