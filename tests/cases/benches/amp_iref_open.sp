* ----------------------------------------------------------------------------
* amp_iref_open.sp : transconductor whose IREF input has no DC path
* ----------------------------------------------------------------------------
.subckt gc_integrator_amp IREF G OUT PDAC NDAC VDD VSS
Ciref  IREF VSS  1p
Vth    th   VSS  0.8
G1     OUT  VSS  G th 300u
Iload  VDD  OUT  20u
Rout   OUT  VSS  10meg
Rpdac  PDAC VSS  1meg
Rndac  NDAC VDD  1meg
.ends
