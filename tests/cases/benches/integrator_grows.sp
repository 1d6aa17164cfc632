* ----------------------------------------------------------------------------
* integrator_grows.sp : ideal integrator with a negative resistor across C1
* ----------------------------------------------------------------------------
.subckt gc_integrator IN VCM IREF RST RSTB RSTE RSTEB CLR CLRB D DB VDUMP OUT RAMP VDD VSS
* amplifier and C1
Eamp   OUT  VCM  VCM  IN  1e6
C1     IN   OUT  1p

* The source pushes V(IN, OUT) / 125 Meg into IN, so the held state grows
* by about 0.8 % a period.
Bgrow  OUT  IN   I = V(IN, OUT) / 125meg

* CLR switch
Bclr   IN   OUT  I = V(IN, OUT) * (V(CLR, VSS) > 1.65 ? 1m : 0)

* loads
Riref  IREF VSS  1meg
Rramp  RAMP VCM  1meg
.ends

* ideal capacitor standing in for the kit MiM, equal to C1
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 W=1 L=1 m=1
C0     c0   c1   1p
.ends
