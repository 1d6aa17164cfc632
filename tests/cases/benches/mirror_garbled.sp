* ----------------------------------------------------------------------------
* mirror_garbled.sp : ideal mirror with a resistor missing its value
* ----------------------------------------------------------------------------
.subckt gc_mirror_nb IN OUT1 OUT2 VB RAIL BODY
Vsense IN    sense 0
Rin    sense RAIL
F1     OUT1  RAIL  Vsense 1
F2     OUT2  RAIL  Vsense 1
Rbias  VB    RAIL  1meg
.ends
