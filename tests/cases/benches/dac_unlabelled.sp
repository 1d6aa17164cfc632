* ----------------------------------------------------------------------------
* dac_unlabelled.sp : ideal DAC whose filter nodes have other names
* ----------------------------------------------------------------------------
.subckt gc_integrator_dac PDAC NDAC D DB CLR CLRB RSTE RSTEB RAMP VDUMP VCM C2P VDD VSS
* diodes of the two lines
Rpdac     VDD   PDAC  {rline}
Rndac     NDAC  VSS   {rline}

* filter switches, fully on while CLRB is low
Bpswitch  PDAC  n2 I = V(PDAC, n2) * (V(CLRB, VSS) < 1 ? {gsource} : {goff})
Bnswitch  NDAC  n1 I = V(NDAC, n1) * (V(CLRB, VSS) < 1 ? {gsink} : {goff})
Cn2    n2 VDD   {cfilter}
Cn1    n1 VSS   {cfilter}
Cpinject  CLR   n2 {cinject_source}
Cninject  CLR   n1 {cinject_sink}
Ipleak    n2 VSS   {leak_source}
Inleak    n1 VSS   {leak_sink}

* reverse junctions that carry only gmin
Dn2    n2 VDD   djunction
Dn1    VSS   n1 djunction
.model djunction d is=1e-30

* output devices steered by D
Bpramp    VDD   RAMP  I = (V(D, DB) > 0 ? 1 : 0) * {gain_source} * V(VDD, n2) / {rline}
Bpdump    VDD   VDUMP I = (V(D, DB) > 0 ? 0 : 1) * {gain_source} * V(VDD, n2) / {rline}
Bndump    VDUMP VSS   I = (V(D, DB) > 0 ? 1 : 0) * {gain_sink} * V(n1, VSS) / {rline}
Bnramp    RAMP  VSS   I = (V(D, DB) > 0 ? 0 : 1) * {gain_sink} * V(n1, VSS) / {rline}
.ends
