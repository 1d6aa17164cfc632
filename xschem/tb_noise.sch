v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* tb_noise.sch : static output current noise of gc_integrator_dac
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {PDAC sinks 3 uA and NDAC is fed 3 uA; CLR is low from the operating point on} -560 -360 0 0 0.4 0.4 {}
T {Vramp holds RAMP at VCM, as each reset does, and Hramp reads the DAC current into it; Vin holds C2P at VCM} -560 -330 0 0 0.4 0.4 {}
T {each reference is the full-width output device of its pair with a noiseless gate bias} -560 -300 0 0 0.4 0.4 {}
T {Fsinknoise and Fsourcenoise add the thermal noise of each filter node's own conductance} -560 -270 0 0 0.4 0.4 {}
C {gc_integrator_dac.sym} 0 0 0 0 {name=xdut
cell=gc_integrator_dac}
C {lab_pin.sym} -110 -100 0 0 {name=l1 lab=D}
C {lab_pin.sym} -110 -60 0 0 {name=l2 lab=DB}
C {lab_pin.sym} -110 -20 0 0 {name=l3 lab=CLR}
C {lab_pin.sym} -110 20 0 0 {name=l4 lab=CLRB}
C {lab_pin.sym} -110 60 0 0 {name=l5 lab=RSTE}
C {lab_pin.sym} -110 100 0 0 {name=l6 lab=RSTEB}
C {lab_pin.sym} 110 -100 0 1 {name=l7 lab=PDAC}
C {lab_pin.sym} 110 -60 0 1 {name=l8 lab=NDAC}
C {lab_pin.sym} 110 -20 0 1 {name=l9 lab=RAMP}
C {lab_pin.sym} 110 20 0 1 {name=l10 lab=VDUMP}
C {lab_pin.sym} 110 60 0 1 {name=l11 lab=VCM}
C {lab_pin.sym} 110 100 0 1 {name=l12 lab=C2P}
C {lab_pin.sym} -20 -150 0 1 {name=l13 lab=VDD}
C {gnd.sym} -20 150 0 0 {name=l14 lab=GND}
C {vsource.sym} -440 100 0 0 {name=Vdd value=\{vdd\}}
C {lab_pin.sym} -440 70 0 0 {name=l15 lab=VDD}
C {gnd.sym} -440 130 2 0 {name=l16 lab=GND}
C {vsource.sym} -340 100 0 0 {name=Vvcm value=1.65}
C {lab_pin.sym} -340 70 0 0 {name=l17 lab=VCM}
C {gnd.sym} -340 130 2 0 {name=l18 lab=GND}
C {vsource.sym} -240 100 0 0 {name=Vdump value=1.65}
C {lab_pin.sym} -240 70 0 0 {name=l19 lab=VDUMP}
C {gnd.sym} -240 130 2 0 {name=l20 lab=GND}
C {ammeter.sym} -140 100 0 0 {name=Vin savecurrent=false}
C {lab_pin.sym} -140 70 0 0 {name=l21 lab=C2P}
C {lab_pin.sym} -140 130 0 0 {name=l22 lab=VCM}
C {isource.sym} 220 100 0 0 {name=Ipdac value=3u}
C {lab_pin.sym} 220 70 0 0 {name=l25 lab=PDAC}
C {gnd.sym} 220 130 2 0 {name=l26 lab=GND}
C {isource.sym} 320 100 0 0 {name=Indac value=3u}
C {lab_pin.sym} 320 70 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 320 130 0 0 {name=l28 lab=NDAC}
C {vsource.sym} -440 300 0 0 {name=Vd value=0}
C {lab_pin.sym} -440 270 0 0 {name=l29 lab=D}
C {gnd.sym} -440 330 2 0 {name=l30 lab=GND}
C {vsource.sym} -340 300 0 0 {name=Vdb value=\{vdd\}}
C {lab_pin.sym} -340 270 0 0 {name=l31 lab=DB}
C {gnd.sym} -340 330 2 0 {name=l32 lab=GND}
C {vsource.sym} -240 300 0 0 {name=Vclr value=0}
C {lab_pin.sym} -240 270 0 0 {name=l33 lab=CLR}
C {gnd.sym} -240 330 2 0 {name=l34 lab=GND}
C {vsource.sym} -140 300 0 0 {name=Vclrb value=\{vdd\}}
C {lab_pin.sym} -140 270 0 0 {name=l35 lab=CLRB}
C {gnd.sym} -140 330 2 0 {name=l36 lab=GND}
C {vsource.sym} -40 300 0 0 {name=Vrste value=0}
C {lab_pin.sym} -40 270 0 0 {name=l37 lab=RSTE}
C {gnd.sym} -40 330 2 0 {name=l38 lab=GND}
C {vsource.sym} 60 300 0 0 {name=Vrsteb value=\{vdd\}}
C {lab_pin.sym} 60 270 0 0 {name=l39 lab=RSTEB}
C {gnd.sym} 60 330 2 0 {name=l40 lab=GND}
C {vsource.sym} 220 300 0 0 {name=Vramp value="dc 0 ac 0"}
C {lab_pin.sym} 220 270 0 0 {name=l41 lab=RAMP}
C {lab_pin.sym} 220 330 0 0 {name=l42 lab=VCM}
C {ccvs.sym} 320 300 0 0 {name=Hramp vnam=Vramp value=1}
C {lab_pin.sym} 320 270 0 0 {name=l43 lab=RAMPSENSE}
C {gnd.sym} 320 330 2 0 {name=l44 lab=GND}
C {isource.sym} 420 100 0 0 {name=Isinkprobe value="dc 0 ac 0"}
C {gnd.sym} 420 70 0 0 {name=l45 lab=GND}
C {lab_pin.sym} 420 130 0 0 {name=l46 lab=xdut.nfilt}
C {isource.sym} 520 100 0 0 {name=Isourceprobe value="dc 0 ac 0"}
C {gnd.sym} 520 70 0 0 {name=l47 lab=GND}
C {lab_pin.sym} 520 130 0 0 {name=l48 lab=xdut.pfilt}
C {ind.sym} 620 100 0 0 {name=Lsinkhold value=1e21}
C {lab_pin.sym} 620 70 0 0 {name=l49 lab=xdut.nfilt}
C {lab_pin.sym} 620 130 0 0 {name=l50 lab=NDAC}
C {ind.sym} 720 100 0 0 {name=Lsourcehold value=1e21}
C {lab_pin.sym} 720 70 0 0 {name=l51 lab=xdut.pfilt}
C {lab_pin.sym} 720 130 0 0 {name=l52 lab=PDAC}
C {res.sym} 420 300 0 0 {name=Rsinknoise value=1e15}
C {lab_pin.sym} 420 270 0 0 {name=l53 lab=SINKNOISE}
C {gnd.sym} 420 330 2 0 {name=l54 lab=GND}
C {vsource.sym} 520 300 0 0 {name=Vsinknoise value=0}
C {lab_pin.sym} 520 270 0 0 {name=l55 lab=SINKNOISE}
C {gnd.sym} 520 330 2 0 {name=l56 lab=GND}
C {cccs.sym} 620 300 0 0 {name=Fsinknoise vnam=Vsinknoise value=1}
C {lab_pin.sym} 620 270 0 0 {name=l57 lab=NDAC}
C {lab_pin.sym} 620 330 0 0 {name=l58 lab=xdut.nfilt}
C {res.sym} 420 500 0 0 {name=Rsourcenoise value=1e15}
C {lab_pin.sym} 420 470 0 0 {name=l59 lab=SOURCENOISE}
C {gnd.sym} 420 530 2 0 {name=l60 lab=GND}
C {vsource.sym} 520 500 0 0 {name=Vsourcenoise value=0}
C {lab_pin.sym} 520 470 0 0 {name=l61 lab=SOURCENOISE}
C {gnd.sym} 520 530 2 0 {name=l62 lab=GND}
C {cccs.sym} 620 500 0 0 {name=Fsourcenoise vnam=Vsourcenoise value=1}
C {lab_pin.sym} 620 470 0 0 {name=l63 lab=PDAC}
C {lab_pin.sym} 620 530 0 0 {name=l64 lab=xdut.pfilt}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 100 0 0 {name=Msinkref
L=8
W=3.48
nf=2
mult=1
ad=0.5046
pd=4.06
as=1.0092
ps=8.12
nrd=0.083333
nrs=0.083333
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l65 lab=SINKDRAIN}
C {lab_pin.sym} 880 100 0 0 {name=l66 lab=SINKGATE}
C {gnd.sym} 920 130 0 0 {name=l67 lab=GND}
C {gnd.sym} 920 100 0 0 {name=l68 lab=GND}
C {vsource.sym} 820 200 0 0 {name=Vsinkgate value=0}
C {lab_pin.sym} 820 170 0 0 {name=l69 lab=SINKGATE}
C {gnd.sym} 820 230 2 0 {name=l70 lab=GND}
C {ammeter.sym} 1000 0 0 0 {name=Vsinkref savecurrent=false}
C {lab_pin.sym} 1000 -30 0 0 {name=l71 lab=VCM}
C {lab_pin.sym} 1000 30 0 0 {name=l72 lab=SINKDRAIN}
C {ccvs.sym} 1100 0 0 0 {name=Hsinkref vnam=Vsinkref value=1}
C {lab_pin.sym} 1100 -30 0 0 {name=l73 lab=SINKSENSE}
C {gnd.sym} 1100 30 2 0 {name=l74 lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 400 0 0 {name=Msourceref
L=8
W=9.58
nf=2
mult=1
ad=1.3891
pd=10.16
as=2.7782
ps=20.32
nrd=0.030271
nrs=0.030271
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 920 430 0 1 {name=l75 lab=SOURCEDRAIN}
C {lab_pin.sym} 880 400 0 0 {name=l76 lab=SOURCEGATE}
C {lab_pin.sym} 920 370 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 920 400 0 1 {name=l78 lab=VDD}
C {vsource.sym} 820 500 0 0 {name=Vsourcegate value=0}
C {lab_pin.sym} 820 470 0 0 {name=l79 lab=SOURCEGATE}
C {lab_pin.sym} 820 530 0 0 {name=l80 lab=VDD}
C {ammeter.sym} 1000 500 0 0 {name=Vsourceref savecurrent=false}
C {lab_pin.sym} 1000 470 0 0 {name=l81 lab=SOURCEDRAIN}
C {lab_pin.sym} 1000 530 0 0 {name=l82 lab=VCM}
C {ccvs.sym} 1100 500 0 0 {name=Hsourceref vnam=Vsourceref value=1}
C {lab_pin.sym} 1100 470 0 0 {name=l83 lab=SOURCESENSE}
C {gnd.sym} 1100 530 2 0 {name=l84 lab=GND}
C {code_shown.sym} -560 480 0 0 {name=measure only_toplevel=false value=".option gmin=1e-21 abstol=1e-18
.control
let idac_low  = 2.4e-6
let idac_high = 3.6e-6
let least_g   = 1e-20

* Each line starts failed, so a line whose runs did not finish cannot pass.
* Index 0 is the sink line (D low), index 1 the source line (D high).
let dac_rms       = vector(2) * 0
let reference_rms = vector(2) * 0
let reference_ua  = vector(2) * 0
let ramp_ua       = vector(2) * 0
let dump_ua       = vector(2) * 0
let alphas        = vector(2) * 0
let sink_g        = vector(2) * 0 - 1
let source_g      = vector(2) * 0 - 1
let flawed        = vector(2) + 1
let supply        = 0

let line = 0
while line < 2
  if line = 1
    alter vd dc = $&supply
    alter vdb dc = 0
  end

* reference gates at the line voltages, so both run at the DAC's own density
  op
  let const.supply = v(vdd)
  let sink_bias    = v(ndac)
  let source_bias  = v(pdac) - v(vdd)
  alter vsinkgate dc = $&sink_bias
  alter vsourcegate dc = $&source_bias
  op
  if line = 0
    let const.reference_ua[line] = i(vsinkref) * 1e6
  else
    let const.reference_ua[line] = i(vsourceref) * 1e6
  end
  let const.ramp_ua[line] = abs(i(vramp)) * 1e6
  let const.dump_ua[line] = abs(i(vdump)) * 1e6

* Conductance of each filter node from its real admittance at 1 uHz, where the
* filter capacitor's susceptance is far below a femtosiemens
  alter vramp acmag = 0
  alter isinkprobe acmag = 1
  ac lin 1 1u 1u
  let const.sink_g[line] = real(1 / v(xdut.nfilt))
  alter isinkprobe acmag = 0
  alter isourceprobe acmag = 1
  ac lin 1 1u 1u
  let const.source_g[line] = real(1 / v(xdut.pfilt))
  alter isourceprobe acmag = 0

* alpha as the capacitance on RAMP over C2, from the susceptances at 1 kHz
  alter vramp acmag = 1
  ac lin 1 1k 1k
  let const.alphas[line] = abs(imag(i(vramp)) / imag(i(vin)))
  alter vramp acmag = 0
  setplot const

* The kit's model understates the noise of an off filter switch, so each filter
* node gets the thermal noise of its own conductance from a noise-only source.
* A conductance within the probe's resolution of zero (cold corners) is taken
* at that resolution, which bounds its noise from above.
  if abs(sink_g[line]) le least_g
    let const.sink_g[line] = least_g
    echo noise bench: the sink filter node conducts less than $&least_g S, taken at that bound
  end
  if abs(source_g[line]) le least_g
    let const.source_g[line] = least_g
    echo noise bench: the source filter node conducts less than $&least_g S, taken at that bound
  end
  if (sink_g[line] > 0) & (source_g[line] > 0)
    let sink_r   = 1 / sink_g[line]
    let source_r = 1 / source_g[line]
    alter rsinknoise = $&sink_r
    alter rsourcenoise = $&source_r
  end

  echo noise contributions into RAMP, line $&line
  noise v(rampsense) vramp dec 50 10 4k 1
  print all
  print all > dac_noise.txt
  let const.dac_rms[line] = onoise_total
  set dac_seen = `grep -c onoise_total dac_noise.txt`
  set dac_good = `grep -cx 'onoise_total[^[:space:]=]*[[:space:]]=[[:space:]][[:digit:]][.][[:digit:]]*e[-+][[:digit:]]*' dac_noise.txt`

  echo noise contributions of the reference, line $&line
  if line = 0
    noise v(sinksense) vramp dec 50 10 4k 1
  else
    noise v(sourcesense) vramp dec 50 10 4k 1
  end
  print all
  print all > reference_noise.txt
  let const.reference_rms[line] = onoise_total
  set reference_seen = `grep -c onoise_total reference_noise.txt`
  set reference_good = `grep -cx 'onoise_total[^[:space:]=]*[[:space:]]=[[:space:]][[:digit:]][.][[:digit:]]*e[-+][[:digit:]]*' reference_noise.txt`
  setplot const
  if ($dac_seen > 0) & ($dac_seen = $dac_good) & ($reference_seen > 0) & ($reference_seen = $reference_good)
    let const.flawed[line] = 0
  end
  let line = line + 1
end
setplot const

let alpha_cap        = alphas[0]
let sink_switch_fs   = sink_g[0] * 1e15
let source_switch_fs = source_g[0] * 1e15
let sink_ramp_pa     = dac_rms[0] * 1e12
let source_ramp_pa   = dac_rms[1] * 1e12
let sink_ref_pa      = reference_rms[0] * 1e12
let source_ref_pa    = reference_rms[1] * 1e12
let sink_ref_ua      = reference_ua[0]
let source_ref_ua    = reference_ua[1]
print alpha_cap sink_switch_fs source_switch_fs sink_ramp_pa source_ramp_pa sink_ref_pa source_ref_pa sink_ref_ua source_ref_ua
print ramp_ua dump_ua flawed

* No figure unless every line and reference carries about IDAC, both filter
* nodes conduct more than gmin would, and every noise contribution is a finite
* positive number.
let working = 1
if (vecmin(reference_ua) < idac_low * 1e6) | (vecmax(reference_ua) > idac_high * 1e6)
  echo noise bench: a reference does not carry IDAC at its line's density (no figure)
  let working = 0
end
if (vecmin(ramp_ua) < idac_low * 1e6) | (vecmax(ramp_ua) > idac_high * 1e6) | (vecmin(dump_ua) < idac_low * 1e6) | (vecmax(dump_ua) > idac_high * 1e6)
  echo noise bench: a DAC line does not carry IDAC into RAMP or VDUMP (no figure)
  let working = 0
end
if (vecmin(sink_g) < least_g) | (vecmin(source_g) < least_g) | (vecmax(sink_g) > 1e-6) | (vecmax(source_g) > 1e-6)
  echo noise bench: a filter node conducts negatively or above 1 uS to its line (no figure)
  let working = 0
end
if (alpha_cap < 2) | (alpha_cap > 1e4)
  echo noise bench: RAMP does not reach IN through C2 (no figure)
  let working = 0
end
if vecmax(flawed) > 0
  echo noise bench: a noise contribution is negative, not finite or missing (no figure)
  let working = 0
end
if (vecmin(dac_rms) <= 0) | (vecmin(reference_rms) <= 0)
  echo noise bench: a noise total is not positive (no figure)
  let working = 0
end
if working = 1
* The DAC path reaches IN as its RAMP current over alpha, the reference at
* IDAC over alpha has 1/alpha of the full-width reference's noise power.
  let reduction_sink_db   = 10 * log10(reference_rms[0] ^ 2 * alpha_cap / dac_rms[0] ^ 2)
  let reduction_source_db = 10 * log10(reference_rms[1] ^ 2 * alpha_cap / dac_rms[1] ^ 2)
  let reduction_db        = min(reduction_sink_db, reduction_source_db)
  print reduction_sink_db reduction_source_db
  print reduction_db
end
.endc"}
