* ----------------------------------------------------------------------------
* pair_open_tail.sp : linear pair whose tail has no DC path
* ----------------------------------------------------------------------------
.subckt gc_pair_nb INP INN OUTP OUTN TAIL BODY
GA OUTP TAIL INP INN 50u
GB OUTN TAIL INN INP 50u
.ends
