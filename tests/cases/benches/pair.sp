* ----------------------------------------------------------------------------
* pair.sp : linear transconductance pair standing in for gc_pair_nb
* ----------------------------------------------------------------------------
* The drain currents balance where INP - INN equals {offset}.
.subckt gc_pair_nb INP INN OUTP OUTN TAIL BODY
Voffset INP     shifted {offset}
GA      OUTP    TAIL    shifted INN     {gm/2}
GB      OUTN    TAIL    INN     shifted {gm/2}
IA      OUTP    TAIL    5u
IB      OUTN    TAIL    5u
Rtail   TAIL    BODY    1meg
.ends
