# ----------------------------------------------------------------------------
# magic.py : Magic Tcl writer and batch runner for device cells
# ----------------------------------------------------------------------------
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from gamutcells import tech


def _size(value):
    """A size in um as a cell-name part: 0.42 gives 0p42."""
    return f"{value:.3f}".rstrip("0").rstrip(".").replace(".", "p")


@dataclass(frozen=True)
class Device:
    kind: str            # n or p
    w: float             # total width, um
    l: float             # um
    nf: int = 1

    def __post_init__(self):
        if self.kind not in ("n", "p"):
            raise ValueError(f"device kind must be n or p, not {self.kind!r}")
        if self.nf < 1 or int(self.nf) != self.nf:
            raise ValueError(f"finger count must be a positive whole number, not {self.nf}")
        if self.l < tech.MIN_L - 1e-9:
            raise ValueError(f"L = {self.l} um is below the {tech.MIN_L} um minimum of {tech.MODELS[self.kind]}")
        if self.w / self.nf < tech.MIN_W - 1e-9:
            raise ValueError(f"finger width {self.w / self.nf:.3f} um is below the {tech.MIN_W} um minimum")

    @property
    def model(self):
        return tech.MODELS[self.kind]

    @property
    def name(self):
        return f"gc_{self.kind}fet_w{_size(self.w)}_l{_size(self.l)}_nf{self.nf}"


    def settings(self):
        # Gate contacts on the top side only, so the other side is free for the
        # source and drain stripes; no guard ring, since the cells draw their own taps.
        return [
            f"dict set p w {self.w / self.nf:.3f}",
            f"dict set p l {self.l:.3f}",
            f"dict set p nf {self.nf}",
            "dict set p m 1",
            "dict set p guard 0",
            "dict set p topc 1",
            "dict set p botc 0",
        ]


@dataclass(frozen=True)
class MimUnit:
    w: float             # um
    l: float             # um

    kind = "mim"

    def __post_init__(self):
        for side in (self.w, self.l):
            if not tech.MIM_MIN_SIDE - 1e-9 <= side <= tech.MIM_MAX_SIDE + 1e-9:
                raise ValueError(f"MiM side {side} um is outside {tech.MIM_MIN_SIDE} to {tech.MIM_MAX_SIDE} um")

    @property
    def model(self):
        return tech.MODELS["mim"]

    @property
    def name(self):
        return f"gc_mim_w{_size(self.w)}_l{_size(self.l)}"

    def capacitance_ff(self):
        return tech.MIM_AREA_FF * self.w * self.l + tech.MIM_PERIMETER_FF * 2 * (self.w + self.l)

    def settings(self):
        return [
            f"dict set p w {self.w:.3f}",
            f"dict set p l {self.l:.3f}",
            "dict set p nx 1",
            "dict set p ny 1",
        ]


def draw_script(devices):
    """Tcl that draws each device with the kit's generator and saves it as a .mag cell."""
    lines = ["# draw each device with the kit's generator and save it"]
    for device in sorted(set(devices), key=lambda d: d.name):
        generator = f"sky130::{device.model}"
        lines += ["", f"set p [{generator}_defaults]", *device.settings(),
                  f"load {device.name} -silent",
                  "box 0 0 0 0",
                  f"{generator}_draw $p",
                  f"save {device.name}"]
    lines += ["", "quit -noprompt", ""]
    return "\n".join(lines)


def write_script(devices):
    """Tcl that reads each saved device again and writes its GDS."""
    lines = ["# read each saved device again and write its GDS"]
    for device in sorted(set(devices), key=lambda d: d.name):
        lines += [
            "",
            f"load {device.name}",
            "select top cell",
            f"gds write {device.name}.gds",
        ]
    lines += ["", "quit -noprompt", ""]
    return "\n".join(lines)


def run(script, folder, name):
    """Run one Tcl script in batch Magic inside folder; any error stops the build."""
    if shutil.which("magic") is None:
        raise RuntimeError("magic is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.tcl"
    path.write_text(script)
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(tech.magicrc()), path.name],
        cwd=folder, capture_output=True, text=True, timeout=600, stdin=subprocess.DEVNULL)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    bad = [line for line in (result.stdout + result.stderr).splitlines()
           if line.startswith(("Error", "Tcl error")) or "invalid command" in line]
    if result.returncode != 0 or bad:
        raise RuntimeError(f"Magic failed on {path}: {bad[:3] or result.returncode}")


def draw_devices(devices, folder):
    """Draw, save, read again and write GDS for every device; returns {device: gds path}."""
    devices = sorted(set(devices), key=lambda d: d.name)
    folder = Path(folder)

    # A device drawn and extracted in one session lost its device lines, so the
    # cells are written out in a second session that loads them from disk.
    run(draw_script(devices), folder, "draw")
    for device in devices:
        if not (folder / f"{device.name}.mag").is_file():
            raise RuntimeError(f"Magic did not save {device.name}.mag")
    run(write_script(devices), folder, "write")

    paths = {}
    for device in devices:
        gds = folder / f"{device.name}.gds"
        if not gds.is_file() or gds.stat().st_size == 0:
            raise RuntimeError(f"Magic wrote no GDS for {device.name}")
        paths[device] = gds
    return paths
