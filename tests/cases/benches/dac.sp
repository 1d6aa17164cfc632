* ----------------------------------------------------------------------------
* dac.sp : ideal DAC lines and RC filters for gc_integrator_dac
* ----------------------------------------------------------------------------
.subckt gc_integrator_dac PDAC NDAC D DB CLR CLRB RSTE RSTEB RAMP VDUMP VCM C2P VDD VSS
* diodes of the two lines
Rpdac     VDD   PDAC  {rline}
Rndac     NDAC  VSS   {rline}

* filter switches, fully on while CLRB is low
Bpswitch  PDAC  pfilt I = V(PDAC, pfilt) * (V(CLRB, VSS) < 1 ? {gsource} : {goff})
Bnswitch  NDAC  nfilt I = V(NDAC, nfilt) * (V(CLRB, VSS) < 1 ? {gsink} : {goff})
Cpfilt    pfilt VDD   {cfilter}
Cnfilt    nfilt VSS   {cfilter}
Cpinject  CLR   pfilt {cinject_source}
Cninject  CLR   nfilt {cinject_sink}
Ipleak    pfilt VSS   {leak_source}
Inleak    nfilt VSS   {leak_sink}

* reverse junctions that carry only gmin
Dpfilt    pfilt VDD   djunction
Dnfilt    VSS   nfilt djunction
.model djunction d is=1e-30

* output devices steered by D
Bpramp    VDD   RAMP  I = (V(D, DB) > 0 ? 1 : 0) * {gain_source} * V(VDD, pfilt) / {rline}
Bpdump    VDD   VDUMP I = (V(D, DB) > 0 ? 0 : 1) * {gain_source} * V(VDD, pfilt) / {rline}
Bndump    VDUMP VSS   I = (V(D, DB) > 0 ? 1 : 0) * {gain_sink} * V(nfilt, VSS) / {rline}
Bnramp    RAMP  VSS   I = (V(D, DB) > 0 ? 0 : 1) * {gain_sink} * V(nfilt, VSS) / {rline}
.ends
