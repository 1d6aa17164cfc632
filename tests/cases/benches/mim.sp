* ----------------------------------------------------------------------------
* mim.sp : ideal capacitor groups standing in for gc_mim_2x200
* ----------------------------------------------------------------------------
* Bottom plates carry 10 % to BODY, which the bench must not count.
.subckt gc_mim_2x200 TOP1 BOT1 TOP2 BOT2 BODY
C1    TOP1 BOT1 {c1}
C2    TOP2 BOT2 {c2}
Cbot1 BOT1 BODY {c1/10}
Cbot2 BOT2 BODY {c2/10}
.ends
