v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* gc_mirror3.sym : cascoded current mirror with three outputs, one case cell
* ----------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @cell"
template="name=x1 cell=gc_mirror_nbias"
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
L 4 -90 20 -70 20 {}
L 4 70 -40 90 -40 {}
L 4 70 0 90 0 {}
L 4 70 40 90 40 {}
L 4 -20 70 -20 90 {}
L 4 20 70 20 90 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=IN dir=in}
B 5 87.5 -42.5 92.5 -37.5 {name=OUT1 dir=out}
B 5 87.5 -2.5 92.5 2.5 {name=OUT2 dir=out}
B 5 87.5 37.5 92.5 42.5 {name=OUT3 dir=out}
B 5 -92.5 17.5 -87.5 22.5 {name=VB dir=in}
B 5 -22.5 87.5 -17.5 92.5 {name=RAIL dir=inout}
B 5 17.5 87.5 22.5 92.5 {name=BODY dir=inout}
T {IN} -65 -47.5 0 0 0.2 0.2 {}
T {VB} -65 12.5 0 0 0.2 0.2 {}
T {OUT1} 65 -47.5 0 1 0.2 0.2 {}
T {OUT2} 65 -7.5 0 1 0.2 0.2 {}
T {OUT3} 65 32.5 0 1 0.2 0.2 {}
T {RAIL} -15 67.5 3 0 0.2 0.2 {}
T {BODY} 25 67.5 3 0 0.2 0.2 {}
T {@name} -70 -90 0 0 0.25 0.25 {}
T {@cell} -70 -65 0 0 0.2 0.2 {layer=13}
