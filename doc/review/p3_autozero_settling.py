# ======================================================================
# p3_autozero_settling.py   G residual at the end of RSTE, slow corner
# ======================================================================
import math
import re
import subprocess
import tempfile

LIB = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
RSTE = 7.77e-9
IBIAS = 20e-6
COUT = 30e-15
VINT = 1.65


def run(deck):
    with tempfile.TemporaryDirectory() as folder:
        with open(f"{folder}/.spiceinit", "w") as handle:
            handle.write("set num_threads=1\n")
        with open(f"{folder}/deck.sp", "w") as handle:
            handle.write(deck)
        out = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True).stdout
    return {key: float(value) for key, value in re.findall(r"^(\w+)\s+=\s+(\S+)", out, re.M)}


def header():
    return f"* m1\n.lib {LIB} ss\n.temp 85\n"


def diode_voltage(width, length):
    deck = header() + f"""
ibias 0 g {IBIAS}
xdiode g g 0 0 {NFET} W={width} L={length}
.control
op
let vgate = v(g)
print vgate
.endc
.end
"""
    return run(deck)["vgate"]


def gate_for_current(width, length, vout):
    deck = header() + f"""
vout out 0 {vout}
vg g 0 1
xm1 out g 0 0 {NFET} W={width} L={length}
.control
dc vg 0.5 2.5 0.5m
meas dc vgate when i(vout)={-IBIAS}
.endc
.end
"""
    return run(deck)["vgate"]


def small_signal(width, length, vout, vgate):
    deck = header() + f"""
vout out 0 {vout}
vg g 0 {vgate}
xm1 out g 0 0 {NFET} W={width} L={length}
.control
op
let gm = @m.xm1.m{NFET}[gm]
let gds = @m.xm1.m{NFET}[gds]
let cgg = @m.xm1.m{NFET}[cgg]
print gm gds cgg
.endc
.end
"""
    return run(deck)


def autozero(width, length, caux, vout, vgate_before, vgate_final):
    deck = header() + f"""
vdd vdd 0 3.0
vcm vcm 0 1.65
vrste rste 0 pwl(0 0 0.2n 3.0)
iload vdd out {IBIAS}
cout out 0 {COUT}
caux g vcm {caux}
xshort g rste out 0 {NFET} W=4 L=0.5
xm1 out g 0 0 {NFET} W={width} L={length}
.ic v(out)={vout} v(g)={vgate_before}
.control
tran 5p 8n uic
meas tran gend find v(g) at={RSTE + 0.1e-9}
.endc
.end
"""
    result = run(deck)
    return result["gend"]


print(f"ss, 3.0 V, 85 C, M1 at {IBIAS*1e6:.0f} uA, COUT {COUT*1e15:.0f} fF assumed, OUT = VINT + 0.5 V, VINT = VCM")
print(f"{'M1 W/L':>8} {'CAUX':>6} {'gm':>7} {'gain':>6} {'tau':>7} {'joined':>8} {'own step':>9} {'CAUX max':>9}")
for width, length in ((10, 1), (40, 1), (20, 2)):
    vout = VINT + 0.5
    diode = diode_voltage(width, length)
    before = gate_for_current(width, length, vout)
    small = small_signal(width, length, vout, before)
    gain = 20 * math.log10(small["gm"] / small["gds"])
    for caux in (0.25e-12, 0.5e-12):
        tau = (caux + small["cgg"] + COUT) / small["gm"]
        gend = autozero(width, length, caux, vout, before, diode)
        joined = abs(gend - diode) / abs(vout - diode)
        own = abs(gend - diode) / abs(diode - before)
        caux_max = 1.99e-9 * small["gm"] - small["cgg"] - COUT
        print(f"{width:>4}/{length:<3} {caux*1e12:>5.2f}p {small['gm']*1e6:>5.0f}uS {gain:>5.1f}dB "
              f"{tau*1e9:>5.2f}ns {100*joined:>7.2f}% {100*own:>8.1f}% {caux_max*1e12:>8.2f}p")
