# ----------------------------------------------------------------------------
# s2_clear.py : least CLR time for the DAC gate lines
# ----------------------------------------------------------------------------
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
DECK = HERE / "s2_clear.sp"
CORNERS = {"tt": ("tt", 3.3, 27), "slow": ("ss", 3.0, 85), "fast": ("ff", 3.6, -40)}
RELEASE = 20e-6
BAND = 0.01


def run(corner, workdir):
    process, supply, temp = CORNERS[corner]
    workdir.mkdir(parents=True, exist_ok=True)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    text = (DECK.read_text().replace("/opt/pdk", pdk)
            .replace("sky130.lib.spice tt", f"sky130.lib.spice {process}")
            .replace(".param supply=3.3", f".param supply={supply}")
            .replace(".temp 27", f".temp {temp}"))
    (workdir / "deck.sp").write_text(text)
    (workdir / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=workdir, env=env, check=True,
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    data = np.loadtxt(workdir / "clear")
    return data[:, 0], np.abs(data[:, 1]), np.abs(data[:, 3])


def settled(t, current):
    """Last time before the release at which IDAC is outside the band."""
    before = t < RELEASE
    final = current[before][-1]
    outside = np.where(before & (np.abs(current / final - 1) > BAND))[0]
    return t[outside[-1]] if len(outside) else 0.0, final


def main():
    root = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(tempfile.mkdtemp(prefix="s_"))
    print(f"filter 1 pF, all nodes from 0 V, CLR released at {RELEASE * 1e6:.0f} us, band {BAND:.0%}")
    print(f"{'corner':8} {'line':5} {'IDAC uA':>8} {'in band after us':>17} {'step at release':>16}")
    for corner in CORNERS:
        t, sink, source = run(corner, root / corner)
        for name, current in (("nmos", sink), ("pmos", source)):
            when, final = settled(t, current)
            after = current[-1] / final - 1
            print(f"{corner:8} {name:5} {final * 1e6:8.3f} {when * 1e6:17.2f} {after:16.3%}")


if __name__ == "__main__":
    main()
