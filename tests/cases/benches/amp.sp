* ----------------------------------------------------------------------------
* amp.sp : ideal transconductor standing in for gc_integrator_amp
* ----------------------------------------------------------------------------
.subckt gc_integrator_amp IREF G OUT PDAC NDAC VDD VSS
Riref  IREF VSS  {riref}
Vth    th   VSS  {vth}
G1     OUT  VSS  G th {gm}
Gdd    VDD  OUT  VDD VSS {gdd}
Iload  VDD  OUT  20u
Rout   OUT  VSS  {rout}
Bslope OUT  VSS  I = {slope} * (V(OUT) - 1.65) * (V(OUT) - 1.65)
Cout   OUT  VSS  {cout}
Rpdac  PDAC VSS  1meg
Rndac  NDAC VDD  1meg
.ends
