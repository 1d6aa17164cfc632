* ----------------------------------------------------------------------------
* dac.sp : ideal charge-pump DAC standing in for gc_integrator_dac
* ----------------------------------------------------------------------------
.subckt gc_integrator_dac PDAC NDAC D DB CLR CLRB RSTE RSTEB RAMP VDUMP VCM C2P VDD VSS

* diodes of both lines
Vpline VDD   pline 0
Rpline pline PDAC  100k
Vnline nline VSS   0
Rnline NDAC  nline 333k

* output devices, copies of each line
Fsource VDD  PSRC Vpline {source_gain}
Fsink   NSNK VSS  Vnline {sink_gain}

* steering and RAMP reset
Ssource_ramp PSRC RAMP  D    VSS steer
Ssource_dump PSRC VDUMP DB   VSS steer
Ssink_ramp   NSNK RAMP  DB   VSS steer
Ssink_dump   NSNK VDUMP D    VSS steer
Sreset       RAMP VCM   RSTE VSS steer

* C2, C3 and the rest of RAMP
C2 C2P  RAMP {c2}
C3 RAMP VSS  {c3}
Cp RAMP VSS  {cp}

* offset current into IN
Ioffset VDD C2P {ioffset}

.model steer sw vt=1.65 vh=0 ron=10 roff=1e15
.ends
