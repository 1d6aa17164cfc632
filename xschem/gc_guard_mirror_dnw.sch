v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* gc_guard_mirror_dnw.sch : mirror in deep n-well with its rings
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {NWRING (n-well ring over the deep n-well edge) and RING (outer p+ ring)} -160 280 0 0 0.3 0.3 {}
T {hold no device, so they are open here} -160 305 0 0 0.3 0.3 {}
N -160 -40 -90 -40 {lab=IN}
N -160 20 -90 20 {lab=VB}
N 90 -40 160 -40 {lab=OUT1}
N 90 0 160 0 {lab=OUT2}
N -20 90 -20 140 {lab=RAIL}
N 20 90 20 140 {lab=BODY}
N -160 200 -120 200 {lab=NWRING}
N -160 240 -120 240 {lab=RING}
C {gc_mirror.sym} 0 0 0 0 {name=x1
cell=enclose}
C {ipin.sym} -160 -40 0 0 {name=p1 lab=IN}
C {opin.sym} 160 -40 0 0 {name=p2 lab=OUT1}
C {opin.sym} 160 0 0 0 {name=p3 lab=OUT2}
C {ipin.sym} -160 20 0 0 {name=p4 lab=VB}
C {iopin.sym} -20 140 1 0 {name=p5 lab=RAIL}
C {iopin.sym} 20 140 1 0 {name=p6 lab=BODY}
C {iopin.sym} -120 200 0 0 {name=p7 lab=NWRING}
C {iopin.sym} -120 240 0 0 {name=p8 lab=RING}
