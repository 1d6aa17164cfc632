* s2_clear.sp : DAC gate lines charged during CLR
* ----------------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param supply=3.3
.temp 27

VDD  vdd 0 {supply}
VCLR clr 0 pwl(0 1 20u 1 20.005u 0)

* nmos line
IRN  vdd ln 1u
XDN  ln ln 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 ad=1 as=1 pd=5 ps=5
BGN  gn 0 v = v(ln) + (v(vdd) - v(ln)) * v(clr)
XSN  ln gn fn ln sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
CFN  fn 0 1p
XON  dn fn 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 ad=1 as=1 pd=5 ps=5
VDN  dn 0 1.65

* pmos line, filter capacitor to VDD
IRP  lp 0 1u
XDP  lp lp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=8 ad=1 as=1 pd=5 ps=5
BGP  gp 0 v = v(lp) * (1 - v(clr))
XSP  lp gp fp lp sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
CFP  fp vdd 1p
XOP  dp fp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=8 ad=1 as=1 pd=5 ps=5
VDP  dp 0 1.65

.ic v(ln)=0 v(fn)=0 v(lp)=0 v(fp)=0 v(gn)=0 v(gp)=0
.control
set num_threads=1
* the default gmin of 1 pS would hide the fA leakage
option gmin=1e-21
tran 2n 25u uic
wrdata clear i(VDN) i(VDP)
quit
.endc
.end
