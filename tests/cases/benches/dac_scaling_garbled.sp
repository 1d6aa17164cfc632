* ----------------------------------------------------------------------------
* dac_scaling_garbled.sp : DAC with C3 missing its value
* ----------------------------------------------------------------------------
.subckt gc_integrator_dac PDAC NDAC D DB CLR CLRB RSTE RSTEB RAMP VDUMP VCM C2P VDD VSS
Vpline VDD   pline 0
Rpline pline PDAC  333k
Vnline nline VSS   0
Rnline NDAC  nline 333k
Fsource VDD  PSRC Vpline 1
Fsink   NSNK VSS  Vnline 1
Rsource_ramp PSRC RAMP  10
Rsink_dump   NSNK VDUMP 10
Cnfilt nfilt NDAC 5p
Rnfilt nfilt NDAC 1e13
Cpfilt pfilt PDAC 5p
Rpfilt pfilt PDAC 1e13
C2 C2P  RAMP 100f
C3 RAMP VSS
.ends
