* s3_clear_in.sp : sensor node brought to VCM through the CLR switch
* ----------------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param supply=3.3
.param wsw=2
.temp 27

VDD  vdd 0 {supply}
VCM  vcm 0 1.65

* transmission gate held on by CLR, 20 pF sensor from 0 V
XSN  vcm vdd in 0 sky130_fd_pr__nfet_g5v0d10v5 W={wsw} L=0.5 ad={wsw*0.5} as={wsw*0.5} pd={2*wsw+1} ps={2*wsw+1}
XSP  vcm 0 in vdd sky130_fd_pr__pfet_g5v0d10v5 W={wsw} L=0.5 ad={wsw*0.5} as={wsw*0.5} pd={2*wsw+1} ps={2*wsw+1}
CS   in 0 20p

* the same gate held off, IN forced to VCM, for its leakage into IN
XLN  vcm 0 inl 0 sky130_fd_pr__nfet_g5v0d10v5 W={wsw} L=0.5 ad={wsw*0.5} as={wsw*0.5} pd={2*wsw+1} ps={2*wsw+1}
XLP  vcm vdd inl vdd sky130_fd_pr__pfet_g5v0d10v5 W={wsw} L=0.5 ad={wsw*0.5} as={wsw*0.5} pd={2*wsw+1} ps={2*wsw+1}
VINL inl 0 1.65

.ic v(in)=0
.control
set num_threads=1
* the default gmin of 1 pS would hide the fA leakage
option gmin=1e-21
tran 2n 12u uic
wrdata clear_in v(in)
op
print i(VINL)
quit
.endc
.end
