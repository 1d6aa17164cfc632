* ----------------------------------------------------------------------------
* amp_open_out.sp : transconductor whose OUT is joined to nothing
* ----------------------------------------------------------------------------
.subckt gc_integrator_amp IREF G OUT PDAC NDAC VDD VSS
Riref  IREF VSS  1meg
Rgate  G    VSS  1meg
Rpdac  PDAC VSS  1meg
Rndac  NDAC VDD  1meg
.ends
