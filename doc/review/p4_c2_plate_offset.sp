* ======================================================================
* p4_c2_plate_offset.sp   C2 plate left by the RAMP switch, tt
* ======================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param step=0.29 wplate=0.42

* RST 0 to 9.77 ns, RSTE 1 to 8.77 ns, midpoints
vdd      vdd    0     3.3
vcm      vcm    0     1.65
vrst     rst    0     pwl(0 0 0.2n 3.3 9.67n 3.3 9.87n 0)
vrstb    rstb   0     pwl(0 3.3 0.2n 0 9.67n 0 9.87n 3.3)
vrste    rste   0     pwl(0 0 0.9n 0 1.1n 3.3 8.67n 3.3 8.87n 0)
vrsteb   rsteb  0     pwl(0 3.3 0.9n 3.3 1.1n 0 8.67n 0 8.87n 3.3)

* RAMP reset switch with its dummy on the VCM side
xramp    ramp   rste  vcm   0   sky130_fd_pr__nfet_g5v0d10v5 W=151  L=0.5
xdummy   vcm    rsteb vcm   0   sky130_fd_pr__nfet_g5v0d10v5 W=75.5 L=0.5
xc3      ramp   0     sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=196
xc2      ramp   plate sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=2

* C2 plate held at VCM through RST
xnplate  plate  rst   vcm   0   sky130_fd_pr__nfet_g5v0d10v5 W={wplate} L=0.5
xpplate  plate  rstb  vcm   vdd sky130_fd_pr__pfet_g5v0d10v5 W={wplate} L=0.5

* minimum plate switch alone, for its resistance
vtest    ptest  0     1.651
xntest   ptest  vdd   vcm   0   sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
xptest   ptest  0     vcm   vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
.ic v(ramp)={1.65+step} v(plate)=1.65

.control
set num_threads=1
reset

op
let ron = 0.001/(-i(vtest))
print ron

foreach w 0.42 1 2
alterparam wplate=$w
alterparam step=0.29
reset
tran 2p 10n uic
meas tran up find v(plate) at=9.67n
meas tran rampend find v(ramp) at=9.67n
set up = "$&up"
set rampend = "$&rampend"
alterparam step=-0.29
reset
tran 2p 10n uic
meas tran down find v(plate) at=9.67n
let offset = ($up + down)/2 - 1.65
let charge = 100e-15*offset
let current = charge/976.6e-9
let scaling = (down - $up)/0.58
let alpha_error = 100*charge/(3e-6*966.8e-9/100)
echo "plate W $w um: RAMP after RSTE $rampend V"
print offset charge current scaling alpha_error
end
.endc
.end
