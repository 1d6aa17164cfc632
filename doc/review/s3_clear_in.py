# ----------------------------------------------------------------------------
# s3_clear_in.py : least CLR time for the 20 pF sensor node
# ----------------------------------------------------------------------------
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
DECK = HERE / "s3_clear_in.sp"
CORNERS = {"tt": ("tt", 3.3, 27), "slow": ("ss", 3.0, 85), "slow_cold": ("ss", 3.0, -40),
           "leak_hot": ("tt", 3.3, 85)}
VCM = 1.65
C_SENSOR = 20e-12
# one period of DAC charge at 1 uA: 1 uA x 966.8 ns / 100
TOLERANCE = 1e-6 * 966.8e-9 / 100 / C_SENSOR


def run(corner, width, workdir):
    process, supply, temp = CORNERS[corner]
    workdir.mkdir(parents=True, exist_ok=True)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    text = (DECK.read_text().replace("/opt/pdk", pdk)
            .replace("sky130.lib.spice tt", f"sky130.lib.spice {process}")
            .replace(".param supply=3.3", f".param supply={supply}")
            .replace(".temp 27", f".temp {temp}")
            .replace(".param wsw=2", f".param wsw={width}"))
    (workdir / "deck.sp").write_text(text)
    (workdir / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=workdir, env=env, check=True,
                          capture_output=True, text=True)
    leak = float(re.search(r"i\(vinl\)\s*=\s*(\S+)", done.stdout).group(1))
    data = np.loadtxt(workdir / "clear_in")
    return data[:, 0], data[:, 1], leak


def main():
    root = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(tempfile.mkdtemp(prefix="s_"))
    print(f"20 pF from 0 V to within {TOLERANCE * 1e3:.2f} mV of VCM, L = 0.5 um")
    print(f"{'W um':>5} {'corner':10} {'in band after us':>17} {'off leakage into IN A':>22}")
    for width in (2, 0.42):
        for corner in CORNERS:
            t, v, leak = run(corner, width, root / f"{corner}_{width}")
            outside = np.where(np.abs(v - VCM) > TOLERANCE)[0]
            when = t[outside[-1]] if len(outside) and outside[-1] < len(t) - 1 else float("inf")
            print(f"{width:5} {corner:10} {when * 1e6:17.3f} {leak:22.3g}")


if __name__ == "__main__":
    main()
