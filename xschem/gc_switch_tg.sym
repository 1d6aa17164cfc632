v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* gc_switch_tg.sym : transmission-gate switch with dummies, one case cell
* ----------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @cell"
template="name=x1 cell=gc_switch_tg"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -70 -70 70 -70 {}
L 4 70 -70 70 70 {}
L 4 70 70 -70 70 {}
L 4 -70 70 -70 -70 {}
L 4 -90 0 -70 0 {}
L 4 70 0 90 0 {}
L 4 -20 -90 -20 -70 {}
L 4 20 -90 20 -70 {}
L 4 -20 70 -20 90 {}
L 4 20 70 20 90 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=A dir=inout}
B 5 87.5 -2.5 92.5 2.5 {name=B dir=inout}
B 5 -22.5 -92.5 -17.5 -87.5 {name=CLK dir=in}
B 5 17.5 -92.5 22.5 -87.5 {name=CLKB dir=in}
B 5 -22.5 87.5 -17.5 92.5 {name=VDD dir=inout}
B 5 17.5 87.5 22.5 92.5 {name=VSS dir=inout}
T {A} -65 -7.5 0 0 0.2 0.2 {}
T {B} 65 -7.5 0 1 0.2 0.2 {}
T {CLK} -15 -65 3 1 0.2 0.2 {}
T {CLKB} 25 -65 3 1 0.2 0.2 {}
T {VDD} -15 67.5 3 0 0.2 0.2 {}
T {VSS} 25 67.5 3 0 0.2 0.2 {}
T {@name} -70 -110 0 0 0.25 0.25 {}
T {@cell} -65 30 0 0 0.2 0.2 {layer=13}
