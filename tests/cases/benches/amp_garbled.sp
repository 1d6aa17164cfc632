* ----------------------------------------------------------------------------
* amp_garbled.sp : transconductor with a resistor missing its value
* ----------------------------------------------------------------------------
.subckt gc_integrator_amp IREF G OUT PDAC NDAC VDD VSS
Riref  IREF VSS  1meg
Vth    th   VSS  0.8
G1     OUT  VSS  G th 300u
Iload  VDD  OUT  20u
Rout   OUT  VSS
Rpdac  PDAC VSS  1meg
Rndac  NDAC VDD  1meg
.ends
