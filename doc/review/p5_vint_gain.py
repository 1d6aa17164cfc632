# ======================================================================
# p5_vint_gain.py   M1 gain at VINT +/- 0.5 V for two VINT, slow
# ======================================================================
import math
import re
import subprocess
import tempfile

LIB = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
IBIAS = 20e-6
VCM = 1.65


def run(deck):
    with tempfile.TemporaryDirectory() as folder:
        with open(f"{folder}/.spiceinit", "w") as handle:
            handle.write("set num_threads=1\n")
        with open(f"{folder}/deck.sp", "w") as handle:
            handle.write(f"* m1\n.lib {LIB} ss\n.temp 85\n" + deck)
        out = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True).stdout
    return {key: float(value) for key, value in re.findall(r"^(\w+)\s+=\s+(\S+)", out, re.M)}


def diode_voltage(width, length):
    return run(f"""
ibias 0 g {IBIAS}
xdiode g g 0 0 {NFET} W={width} L={length}
.control
op
let vgate = v(g)
print vgate
.endc
.end
""")["vgate"]


def intrinsic_gain(width, length, vout):
    return run(f"""
vout out 0 {vout}
vg g 0 1
xm1 out g 0 0 {NFET} W={width} L={length}
.control
dc vg 0.5 2.5 0.5m
meas dc vgate when i(vout)={-IBIAS}
alter vg dc = vgate
op
let gain = 20*log10(@m.xm1.m{NFET}[gm]/@m.xm1.m{NFET}[gds])
print gain
.endc
.end
""")["gain"]


print("ss, 3.0 V, 85 C, M1 at 20 uA, gm/gds with an ideal load")
for width, length in ((10, 1), (40, 1), (20, 2)):
    diode = diode_voltage(width, length)
    for name, vint in (("auto-zero level", diode), ("VCM", VCM)):
        low, high = (intrinsic_gain(width, length, vint + shift) for shift in (-0.5, 0.5))
        print(f"W/L {width}/{length}  VINT {name:<15} {vint:.3f} V  "
              f"gain {low:.1f} dB at {vint-0.5:.3f} V, {high:.1f} dB at {vint+0.5:.3f} V")
