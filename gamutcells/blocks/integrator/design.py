# ----------------------------------------------------------------------------
# design.py : design values of gc_integrator and the specification's limits
# ----------------------------------------------------------------------------
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from gamutcells import cases

ROOT = Path(__file__).resolve().parents[3]
DESIGN = ROOT / "tests" / "cases" / "integrator.toml"
LIMITS = ROOT / "signoff" / "integrator.limits.toml"


@dataclass
class Design(cases.Case):
    name: str
    clock_hz: float
    reset_fraction: float
    phase_gap_ns: float
    alpha: float
    c2_units: int
    unit_ff: float
    c3_pf: float
    c1_pf: float
    sensor_pf: float
    vdd: float
    vdd_min: float
    vdd_max: float
    vcm: float
    vint: float
    swing: float
    iref_ua: float
    idac_ua: float
    band_hz: float
    tone_fa: float
    tone_hz: float

    kind = "integrator"

    @property
    def cell(self):
        return self.name

    # ------------------------------------------------------------ timing
    @property
    def period(self):
        return 1 / self.clock_hz

    @property
    def window(self):
        """The reset window, in which RST is on."""
        return self.reset_fraction * self.period

    @property
    def rste(self):
        """RSTE lies inside RST by one gap at each end."""
        return self.window - 2 * self.phase_gap_ns * 1e-9

    @property
    def integration(self):
        return self.period - self.window

    @property
    def osr(self):
        return self.clock_hz / (2 * self.band_hz)

    # ------------------------------------------------------------ values in SI
    @property
    def c2(self):
        return self.c2_units * self.unit_ff * 1e-15

    @property
    def idac(self):
        return self.idac_ua * 1e-6

    @property
    def full_scale(self):
        return self.idac / self.alpha

    def check(self):
        positive = ("clock_hz", "alpha", "unit_ff", "c3_pf", "c1_pf", "sensor_pf", "vdd", "vdd_min",
                    "vdd_max", "vcm", "swing", "iref_ua", "idac_ua", "band_hz", "tone_fa", "tone_hz")
        for key in positive:
            value = getattr(self, key)
            if not math.isfinite(value) or value <= 0:
                self.fail(key, f"must be a positive number, not {value}")
        if self.c2_units < 1:
            self.fail("c2_units", f"must be at least 1, not {self.c2_units}")
        if not 0 < self.reset_fraction < 0.5:
            self.fail("reset_fraction", f"must lie between 0 and 0.5 of the period, not {self.reset_fraction}")
        if not 0 <= self.phase_gap_ns * 1e-9 < self.window / 2:
            self.fail("phase_gap_ns", f"{self.phase_gap_ns} ns leaves no RSTE inside a "
                      f"{self.window * 1e9:.2f} ns reset window")
        if not self.vdd_min <= self.vdd <= self.vdd_max:
            self.fail("vdd", f"{self.vdd} V lies outside its range {self.vdd_min} to {self.vdd_max} V")
        if not 0 < self.vcm < self.vdd_min:
            self.fail("vcm", f"{self.vcm} V must lie between the rails at the least supply {self.vdd_min} V")
        if not self.swing < self.vint < self.vdd_min - self.swing:
            self.fail("vint", f"VINT {self.vint} V with a swing of {self.swing} V leaves the rails "
                      f"at the least supply {self.vdd_min} V")
        if self.band_hz * 2 >= self.clock_hz:
            self.fail("band_hz", f"{self.band_hz} Hz is not below half the clock")
        return self


def load(path=DESIGN):
    """The design of an integrator case file; every fault is a CaseError naming file, table and key."""
    data = cases.read(path)
    entry = data.pop("integrator", None)
    if not isinstance(entry, dict):
        raise cases.CaseError(f"case file {path}: no [integrator] table")
    if data:
        raise cases.CaseError(f"case file {path}: unknown tables {sorted(data)}; only [integrator] belongs here")
    try:
        return cases.make(Design, entry)
    except cases.CaseError as error:
        raise cases.CaseError(f"case file {path}, {error}") from error


# ------------------------------------------------------------------ limits
@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    low: float | None
    high: float | None
    unit: str
    stretch: bool


class LimitError(RuntimeError):
    """A limits file that cannot be read, or a row the sizing needs that it lacks."""


def limits(path=LIMITS):
    """The specification's rows by name, from the locked limits file."""
    path = Path(path)
    if not path.is_file():
        raise LimitError(f"limits file {path} does not exist")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise LimitError(f"limits file {path} cannot be read: {error}") from error
    rows = {}
    for entry in data.get("spec", []):
        try:
            rows[entry["name"]] = Row(entry["name"], entry["figure"], entry.get("min"), entry.get("max"),
                                      entry.get("unit", ""), bool(entry.get("stretch", False)))
        except (KeyError, TypeError) as error:
            raise LimitError(f"limits file {path}: a [[spec]] row lacks {error}") from error
    if not rows:
        raise LimitError(f"limits file {path} holds no [[spec]] row")
    return rows


def row(rows, name):
    if name not in rows:
        raise LimitError(f"the specification has no row {name}")
    return rows[name]
