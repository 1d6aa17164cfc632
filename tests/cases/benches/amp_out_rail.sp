* ----------------------------------------------------------------------------
* amp_out_rail.sp : transconductor with its gate open, so the load pulls OUT to VDD
* ----------------------------------------------------------------------------
.subckt gc_integrator_amp IREF G OUT PDAC NDAC VDD VSS
Riref  IREF VSS  1meg
Rgate  G    VSS  1meg
Rload  VDD  OUT  1k
Rout   OUT  VSS  10meg
Rpdac  PDAC VSS  1meg
Rndac  NDAC VDD  1meg
.ends
