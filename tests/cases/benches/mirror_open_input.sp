* ----------------------------------------------------------------------------
* mirror_open_input.sp : ideal mirror whose input has no DC path
* ----------------------------------------------------------------------------
.subckt gc_mirror_nb IN OUT1 OUT2 VB RAIL BODY
Vsense IN    sense 0
Cin    sense RAIL  1p
F1     OUT1  RAIL  Vsense 1
F2     OUT2  RAIL  Vsense 1
Rbias  VB    RAIL  1meg
.ends
