* s2_filter_leakage.sp : DAC gate-filter switch leakage at tt
* ----------------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

VDD  vdd 0 3.3

* nmos line, switch gate at VSS
IRNA vdd lna 1u
XDNA lna lna 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 ad=1 as=1 pd=5 ps=5
XSNA lna 0 fna 0 sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XONA dna fna 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 ad=1 as=1 pd=5 ps=5
VDNA dna 0 1.65
VFNA fna 0 1.0

* nmos line, switch gate tied to the mirror side
IRNB vdd lnb 1u
XDNB lnb lnb 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 ad=1 as=1 pd=5 ps=5
XSNB lnb lnb fnb 0 sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XONB dnb fnb 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 ad=1 as=1 pd=5 ps=5
VDNB dnb 0 1.65
VFNB fnb 0 1.0

* pmos line, switch gate at VDD
IRPA lpa 0 1u
XDPA lpa lpa vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=8 ad=1 as=1 pd=5 ps=5
XSPA lpa vdd fpa vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XOPA dpa fpa vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=8 ad=1 as=1 pd=5 ps=5
VDPA dpa 0 1.65
VFPA fpa 0 1.8

* pmos line, switch gate tied to the mirror side
IRPB lpb 0 1u
XDPB lpb lpb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=8 ad=1 as=1 pd=5 ps=5
XSPB lpb lpb fpb vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XOPB dpb fpb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=8 ad=1 as=1 pd=5 ps=5
VDPB dpb 0 1.65
VFPB fpb 0 1.8

* nmos line, switch gate and body on the line (isolated p-well)
IRNC vdd lnc 1u
XDNC lnc lnc 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 ad=1 as=1 pd=5 ps=5
XSNC lnc lnc fnc lnc sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XONC dnc fnc 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 ad=1 as=1 pd=5 ps=5
VDNC dnc 0 1.65
VFNC fnc 0 1.0

* pmos line, switch gate and body on the line (own n-well)
IRPC lpc 0 1u
XDPC lpc lpc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=8 ad=1 as=1 pd=5 ps=5
XSPC lpc lpc fpc lpc sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XOPC dpc fpc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=8 ad=1 as=1 pd=5 ps=5
VDPC dpc 0 1.65
VFPC fpc 0 1.8

.control
set num_threads=1
* the default gmin of 1 pS hides the fA currents of interest
option gmin=1e-21
foreach t -40 27 85
  option temp=$t
  dc VFNA 0 3.3 0.001
  wrdata na_$t i(VFNA) i(VDNA) v(lna)
  dc VFNB 0 3.3 0.001
  wrdata nb_$t i(VFNB) i(VDNB) v(lnb)
  dc VFPA 0 3.3 0.001
  wrdata pa_$t i(VFPA) i(VDPA) v(lpa)
  dc VFPB 0 3.3 0.001
  wrdata pb_$t i(VFPB) i(VDPB) v(lpb)
  dc VFNC 0 3.3 0.001
  wrdata nc_$t i(VFNC) i(VDNC) v(lnc)
  dc VFPC 0 3.3 0.001
  wrdata pc_$t i(VFPC) i(VDPC) v(lpc)
end
quit
.endc
.end
