* ----------------------------------------------------------------------------
* dac_bias.sp : ideal bias standing in for gc_integrator_amp at the DAC
* ----------------------------------------------------------------------------
.subckt gc_integrator_amp IREF G OUT PDAC NDAC VDD VSS
Riref  IREF VSS  1meg
Gpdac  PDAC VSS  IREF VSS 3u
Gndac  VDD  NDAC IREF VSS 3u
Rout   OUT  VSS  1meg
.ends
