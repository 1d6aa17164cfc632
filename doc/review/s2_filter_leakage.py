# ----------------------------------------------------------------------------
# s2_filter_leakage.py : gate-filter rest point and settling from leakage
# ----------------------------------------------------------------------------
import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
DECK = HERE / "s2_filter_leakage.sp"
C_FILTER = 1e-12
BAND = 0.01
# node currents are resolved to about 4e-19 A, so smaller sums are not used
FLOOR = 2e-17
TEMPS = (-40, 27, 85)
VARIANTS = {
    "na": "nmos, gate at VSS",
    "nb": "nmos, gate on the line",
    "nc": "nmos, gate and body on the line",
    "pa": "pmos, gate at VDD",
    "pb": "pmos, gate on the line",
    "pc": "pmos, gate and body on the line",
}


# ------------------------------------------------------------------ run
def run(workdir):
    workdir.mkdir(parents=True, exist_ok=True)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    (workdir / "deck.sp").write_text(DECK.read_text().replace("/opt/pdk", pdk))
    (workdir / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=workdir, env=env, check=True,
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)


def load(path):
    data = np.loadtxt(path)
    v, line = data[:, 0], data[:, 5]
    k = int(np.argmin(np.abs(line - v)))
    return v, data[:, 1], np.abs(data[:, 3]), line[k]


# ------------------------------------------------------------------ figures
def settle_time(v, current, ok, start):
    """Seconds for C dV/dt = I(V) to carry the node from start into the band."""
    i = int(np.argmin(np.abs(v - start)))
    step = 1 if current[i] > 0 else -1
    t = 0.0
    while 0 <= i + step < len(v):
        if ok[i]:
            return t
        if current[i] * step <= 0:
            return math.inf
        t += C_FILTER * abs(v[i + step] - v[i]) / abs(current[i])
        i += step
    return math.inf


def rest_point(v, current):
    """Stable zero of the node current, with the conductance there."""
    crossing = np.where((current[:-1] > 0) & (current[1:] <= 0))[0]
    if not len(crossing):
        return math.nan, math.nan
    k = crossing[0]
    rest = v[k] + current[k] * (v[k + 1] - v[k]) / (current[k] - current[k + 1])
    near = np.abs(v - rest) <= 0.01
    if np.max(np.abs(current[near])) < FLOOR:
        return math.nan, math.nan
    return rest, -(current[k + 1] - current[k]) / (v[k + 1] - v[k])


def main():
    workdir = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(tempfile.mkdtemp(prefix="s2_"))
    run(workdir)
    print(f"tt, 3.3 V, {C_FILTER * 1e12:.0f} pF on the filter node, band {BAND:.0%} of IDAC, "
          f"nan where the node current is below {FLOOR:.0e} A")
    print(f"{'switch':32} {'T':>4} {'line V':>7} {'rest V':>7} {'IDAC err':>9} {'tau s':>9} "
          f"{'pole Hz':>9} {'off A':>9} {'from 0 V s':>11} {'from VDD s':>11}")
    for kind, label in VARIANTS.items():
        for temp in TEMPS:
            v, current, idac, line = load(workdir / f"{kind}_{temp}")
            reference = np.interp(line, v, idac)
            ok = np.abs(idac / reference - 1) <= BAND
            rest, conductance = rest_point(v, current)
            error = np.interp(rest, v, idac) / reference - 1 if rest == rest else math.nan
            tau = C_FILTER / conductance
            pole = 1 / (2 * math.pi * tau)
            # gate at the rail: VGS = 0 with the filter side at the rail is the usual off current
            off = abs(np.interp(0.0 if kind[0] == "n" else 3.3, v, current)) if kind[1] == "a" else math.nan
            off = off if off >= FLOOR else math.nan
            times = [settle_time(v, current, ok, start) for start in (0.0, 3.3)]
            print(f"{label:32} {temp:4d} {line:7.3f} {rest:7.3f} {error:9.2%} {tau:9.3g} "
                  f"{pole:9.3g} {off:9.3g} {times[0]:11.3g} {times[1]:11.3g}")


if __name__ == "__main__":
    main()
