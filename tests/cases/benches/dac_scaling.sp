* ----------------------------------------------------------------------------
* dac_scaling.sp : ideal charge-pump DAC standing in for gc_integrator_dac
* ----------------------------------------------------------------------------
.subckt gc_integrator_dac PDAC NDAC D DB CLR CLRB RSTE RSTEB RAMP VDUMP VCM C2P VDD VSS

* noiseless diodes of both lines, 1 V at 3 uA
Vpline VDD   pline 0
Gpline pline PDAC  pline PDAC 3u
Vnline nline VSS   0
Gnline NDAC  nline NDAC  nline 3u

* output devices, copies of each line with a white current noise
Fsource VDD  PSRC Vpline {source_gain}
Fsink   NSNK VSS  Vnline {sink_gain}
Rsource_noise psn VSS {source_noise_r}
Vsource_noise psn VSS 0
Fsource_noise VDD PSRC Vsource_noise 1
Rsink_noise   nsn VSS {sink_noise_r}
Vsink_noise   nsn VSS 0
Fsink_noise   NSNK VSS Vsink_noise 1

* filter nodes, each with a noiseless conductance to its line and a gate of gm
Gsink_switch   nfilt NDAC nfilt NDAC {switch_g}
Csink_filter   nfilt VSS  {filter_c}
Gsink_gate     NSNK  VSS  nfilt NDAC {filter_gm}
Gsource_switch pfilt PDAC pfilt PDAC {switch_g}
Csource_filter pfilt VDD  {filter_c}
Gsource_gate   PSRC  VDD  pfilt PDAC {filter_gm}

* Steering conductances of 0.1 S follow D; ngspice's switch model reads as open in AC and noise.
Bsource_ramp PSRC RAMP  I = V(PSRC, RAMP)  * V(D, VSS)  * 0.1 / 3.3
Bsource_dump PSRC VDUMP I = V(PSRC, VDUMP) * V(DB, VSS) * 0.1 / 3.3
Bsink_ramp   NSNK RAMP  I = V(NSNK, RAMP)  * V(DB, VSS) * 0.1 / 3.3
Bsink_dump   NSNK VDUMP I = V(NSNK, VDUMP) * V(D, VSS)  * 0.1 / 3.3
Gsource_out PSRC VSS PSRC VSS {out_g}
Gsink_out   NSNK VSS NSNK VSS {out_g}

* RAMP reset, and clamps that give RAMP an operating point while RSTE is off
Sreset RAMP VCM RSTE VSS steer
Dhigh  RAMP VDD  clamp
Dlow   VSS  RAMP clamp

* C2, C3 and the rest of RAMP
C2 C2P  RAMP {c2}
C3 RAMP VSS  {c3}
Cp RAMP VSS  {cp}

* offset current into IN
Ioffset VDD C2P {ioffset}

.model steer sw vt=1.65 vh=0 ron=10 roff=1e15
.model clamp d is=1e-15
.ends

* ----------------------------------------------------------------------------
* reference devices: a transconductance with a white current noise
* ----------------------------------------------------------------------------
.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b L=1 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
Gchannel d s g s {reference_gm}
Rnoise   rn 0 {reference_noise_r}
Vnoise   rn 0 0
Fnoise   d s Vnoise 1
.ends

.subckt sky130_fd_pr__pfet_g5v0d10v5 d g s b L=1 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
Gchannel s d s g {reference_gm}
Rnoise   rn 0 {reference_noise_r}
Vnoise   rn 0 0
Fnoise   s d Vnoise 1
.ends
