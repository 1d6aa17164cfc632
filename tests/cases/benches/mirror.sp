* ----------------------------------------------------------------------------
* mirror.sp : ideal current mirror standing in for gc_mirror_nb
* ----------------------------------------------------------------------------
.subckt gc_mirror_nb IN OUT1 OUT2 VB RAIL BODY
Vsense IN    sense 0
Rin    sense RAIL  100k
F1     OUT1  RAIL  Vsense {gain1}
F2     OUT2  RAIL  Vsense {gain2}
Rbias  VB    RAIL  1meg
.ends
