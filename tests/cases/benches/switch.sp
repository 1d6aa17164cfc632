* ----------------------------------------------------------------------------
* switch.sp : clock coupling capacitors standing in for gc_switch_nb
* ----------------------------------------------------------------------------
* Roff only sets the DC level of A, and leaks far less than 1 aC in 50 ns.
.subckt gc_switch_nb A B CLK CLKB BODY
Roff  A B    1e12
Cclk  A CLK  {c_clk}
Cclkb A CLKB {c_clkb}
.ends
