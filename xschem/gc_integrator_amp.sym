v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* gc_integrator_amp.sym : amplifier of the integrator with its bias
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
L 4 -70 -90 70 -90 {}
L 4 70 -90 70 90 {}
L 4 70 90 -70 90 {}
L 4 -70 90 -70 -90 {}
L 4 -90 -40 -70 -40 {}
L 4 -90 0 -70 0 {}
L 4 70 -40 90 -40 {}
L 4 70 0 90 0 {}
L 4 70 40 90 40 {}
L 4 -20 -110 -20 -90 {}
L 4 -20 90 -20 110 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=IREF dir=in}
B 5 -92.5 -2.5 -87.5 2.5 {name=G dir=in}
B 5 87.5 -42.5 92.5 -37.5 {name=OUT dir=out}
B 5 87.5 -2.5 92.5 2.5 {name=PDAC dir=out}
B 5 87.5 37.5 92.5 42.5 {name=NDAC dir=out}
B 5 -22.5 -112.5 -17.5 -107.5 {name=VDD dir=inout}
B 5 -22.5 107.5 -17.5 112.5 {name=VSS dir=inout}
T {IREF} -65 -47.5 0 0 0.2 0.2 {}
T {G} -65 -7.5 0 0 0.2 0.2 {}
T {OUT} 65 -47.5 0 1 0.2 0.2 {}
T {PDAC} 65 -7.5 0 1 0.2 0.2 {}
T {NDAC} 65 32.5 0 1 0.2 0.2 {}
T {VDD} -15 -87.5 0 0 0.2 0.2 {}
T {VSS} -15 72.5 0 0 0.2 0.2 {}
T {@name} -70 -130 0 0 0.25 0.25 {}
T {@symname} 10 -87.5 0 0 0.2 0.2 {layer=13}
