* ======================================================================
* p2_ramp_reset_switch.sp   RAMP reset residual at slow_cold
* ======================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
.temp -40
.param step=0.25 wp=0.42

* RSTE held for 7.77 ns from the gate midpoint
vdd      vdd   0     3.0
vcm      vcm   0     1.65
vrste    rste  0     pwl(0 0 0.2n 3.0)
vrsteb   rsteb 0     pwl(0 3.0 0.2n 0)
xnswitch ramp  rste  vcm 0   sky130_fd_pr__nfet_g5v0d10v5 W=151  L=0.5
xpswitch ramp  rsteb vcm vdd sky130_fd_pr__pfet_g5v0d10v5 W={wp} L=0.5

* C2 and C3, 198 units of 50 fF
xramp    ramp  0     sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=198

* ramp swing of 3 uA over 966.8 ns with the capacitors high
.ic v(ramp)={1.65+step}

.control
set num_threads=1
reset

foreach wp 0.42 151
foreach s 0.25 -0.25
alterparam wp=$wp
alterparam step=$s
reset
tran 5p 8n uic
meas tran vend find v(ramp) at=7.87n
let residual = 100*(vend-1.65)/$s
echo "PMOS W $wp um, step $s V: residual $&residual %"
end
end
op
print @c.xramp.c1[capacitance] @c.xramp.c1[m]
.endc
.end
