# Design values of the first integrator, read by its sizing code
kit = "sky130A"

[integrator]
name           = "gc_integrator"
clock_hz       = 1.024e6
reset_fraction = 0.01
phase_gap_ns   = 1.0
alpha          = 100.0
c2_units       = 2
unit_ff        = 50.0
c3_pf          = 10.0
c1_pf          = 1.0
sensor_pf      = 20.0
vdd            = 3.3
vdd_min        = 3.0
vdd_max        = 3.6
vcm            = 1.65
vint           = 1.65
swing          = 0.5
iref_ua        = 1.0
idac_ua        = 3.0
band_hz        = 4000.0
tone_fa        = 600.0
tone_hz        = 2000.0
