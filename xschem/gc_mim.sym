v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* gc_mim.sym : common-centroid MiM array, one case cell
* ----------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @cell"
template="name=x1 cell=gc_mim_1x8"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -70 -70 70 -70 {}
L 4 70 -70 70 70 {}
L 4 70 70 -70 70 {}
L 4 -70 70 -70 -70 {}
L 4 -90 -40 -70 -40 {}
L 4 -90 0 -70 0 {}
L 4 70 -40 90 -40 {}
L 4 70 0 90 0 {}
L 4 0 70 0 90 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=TOP1 dir=inout}
B 5 -92.5 -2.5 -87.5 2.5 {name=BOT1 dir=inout}
B 5 87.5 -42.5 92.5 -37.5 {name=TOP2 dir=inout}
B 5 87.5 -2.5 92.5 2.5 {name=BOT2 dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=BODY dir=inout}
T {TOP1} -65 -47.5 0 0 0.2 0.2 {}
T {BOT1} -65 -7.5 0 0 0.2 0.2 {}
T {TOP2} 65 -47.5 0 1 0.2 0.2 {}
T {BOT2} 65 -7.5 0 1 0.2 0.2 {}
T {BODY} 5 67.5 3 0 0.2 0.2 {}
T {@name} -70 -90 0 0 0.25 0.25 {}
T {@cell} -70 -65 0 0 0.2 0.2 {layer=13}
