* ----------------------------------------------------------------------------
* switch_open.sp : switch that never closes, A left floating
* ----------------------------------------------------------------------------
.subckt gc_switch_nb A B CLK CLKB BODY
Cclk  A CLK  0.1f
Cclkb A CLKB 0.1f
.ends
