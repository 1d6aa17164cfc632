* ======================================================================
* p1_gate_filter_noise.sp   DAC gate filter noise against the noise row
* ======================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 85

* sink line at the slow corner
vdd     vdd    0      3.0
vcm     vcm    0      1.65
iref    vdd    line   dc 1u ac 1
xdiode  line   line   0     0     sky130_fd_pr__nfet_g5v0d10v5 W=2    L=8
xfilter filt   line   line  line  sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
cfilter filt   0      1p
vsense  vcm    drain  0
xsink   drain  filt   0     0     sky130_fd_pr__nfet_g5v0d10v5 W=6    L=8
hsense  isink  0      vsense 1

* same sink with a noiseless gate bias
vbias   gate   0      1
vsenseb vcm    drainb 0
xsinkb  drainb gate   0     0     sky130_fd_pr__nfet_g5v0d10v5 W=6    L=8
hsenseb isinkb 0      vsenseb 1

.control
set num_threads=1
reset

op
set vline = "$&v(line)"
alter vbias dc = $vline

* size the filter capacitor for a 10 Hz pole, twice
ac dec 100 0.01 1k
let h = db(v(filt)/v(line))
meas ac pole when h=-3.0103
set ratio = "$&pole"
alter cfilter = {1e-12*$ratio/10}
ac dec 100 0.01 1k
let h = db(v(filt)/v(line))
meas ac pole when h=-3.0103
set ratio = "$&pole"
set cnow = "$&@cfilter[capacitance]"
alter cfilter = {$cnow*$ratio/10}
ac dec 100 0.01 1k
let h = db(v(filt)/v(line))
meas ac pole when h=-3.0103
set pole = "$&pole"

op
set gm = "$&@m.xsink.msky130_fd_pr__nfet_g5v0d10v5[gm]"
set cfinal = "$&@cfilter[capacitance]"
set gsw = "$&@m.xfilter.msky130_fd_pr__nfet_g5v0d10v5[gds]"

* output noise 10 Hz to 4 kHz
noise v(isink) iref dec 50 10 4k
set total = "$&onoise_total"
noise v(isinkb) iref dec 50 10 4k
set alone = "$&onoise_total"
noise v(filt) iref dec 50 10 4k
set vband = "$&onoise_total"
noise v(filt) iref dec 20 1m 100meg
set vall = "$&onoise_total"

* reduction against a direct unit at IDAC/100
let reduction = 20 - 10*log10(($total/$alone)^2)
let ktc = sqrt(1.380649e-23*358.15/$cfinal)
let vphys = ktc*sqrt(1 - 2/pi*atan(10/$pole))
let reduction_phys = 20 - 10*log10(1 + ($gm*vphys/$alone)^2)
echo "filter C $cfinal F, pole $pole Hz, sink gm $gm S"
echo "sink noise 10 Hz-4 kHz: filtered line $total A, noiseless gate $alone A"
print reduction
echo "filter node noise: all frequencies $vall V, in band $vband V"
print ktc vphys reduction_phys

* capacitor for 18 dB with kT/C noise at this switch
let vmax = sqrt(10^0.2 - 1)*$alone/$gm
let cneed = sqrt(1.380649e-23*358.15*$gsw/(pi^2*10*vmax^2))
let rswitch = 1/$gsw
print rswitch vmax cneed
.endc
.end
