* ----------------------------------------------------------------------------
* dac_open_lines.sp : DAC with both output devices missing, so no line reaches RAMP
* ----------------------------------------------------------------------------
.subckt gc_integrator_dac PDAC NDAC D DB CLR CLRB RSTE RSTEB RAMP VDUMP VCM C2P VDD VSS
Rpline VDD   PDAC 333k
Rnline NDAC  VSS  333k
Cnfilt nfilt NDAC 5p
Rnfilt nfilt NDAC 1e13
Cpfilt pfilt PDAC 5p
Rpfilt pfilt PDAC 1e13
Rramp  RAMP  VCM  1meg
C2     C2P   RAMP {c2}
C3     RAMP  VSS  {c3}
.ends

.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b L=1 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
Gchannel d s g s 3u
Rnoise   d s 1meg
.ends

.subckt sky130_fd_pr__pfet_g5v0d10v5 d g s b L=1 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
Gchannel s d s g 3u
Rnoise   s d 1meg
.ends
