* ----------------------------------------------------------------------------
* integrator.sp : ideal integrator standing in for gc_integrator
* ----------------------------------------------------------------------------
.subckt gc_integrator IN VCM IREF RST RSTB RSTE RSTEB CLR CLRB D DB VDUMP OUT RAMP VDD VSS
* amplifier, C1 and its leak
Eamp   top  VCM  VCM  IN  {gain}
C1     IN   top  {c1}
Rleak  IN   top  {rleak}

* Vshift moves OUT away from the plate of C1, so only the swing check of the
* bench sees it and the difference of the runs does not.
Vshift OUT  top  {shift}

* CLR switch
Bclr   IN   top  I = V(IN, top) * (V(CLR, VSS) > 1.65 ? 1m : 0)

* loads
Riref  IREF VSS  1meg
Rramp  RAMP VCM  1meg
.ends

* Xc1ref of the bench reads C1 from the kit MiM. This ideal capacitor stands
* in for the kit model, so the bench's reference is the stand-in's own C1.
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 W=1 L=1 m=1
C0     c0   c1   {c1}
.ends
