# ----------------------------------------------------------------------------
# sizing.py : every size of gc_integrator, from its design values and the kit
# ----------------------------------------------------------------------------
import hashlib
import json
import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from gamutcells import spice, tech
from gamutcells.blocks.integrator import dac
from gamutcells.blocks.integrator.design import row
from gamutcells.blocks.integrator.devices import DeviceTableError
from gamutcells.primitives import mim

CORNER_TEMPS = {name: corner.celsius for name, corner in spice.CORNERS.items()}

K = 1.380649e-23
Q = 1.602177e-19
GAMMA = 2 / 3

# ------------------------------------------------------------------ choices
# Currents are whole multiples of IREF, so every mirror is a unit ratio.
M1_UNITS      = 20
LOAD_BIAS     = 2          # units of IREF into the PMOS bias mirror
CASCODE_BIAS  = 2          # units of IREF into the PMOS wide-swing bias device, even so no mirror row splits
M1_L          = 1.0
CASN_L        = 1.0        # NMOS cascode on the drain of M1
CASN_GM_ID    = 12
CASN_BIAS     = 2          # units of IREF into the diode that sets the cascode gate
VCASN         = 1.3        # cascode gate, so M1 keeps about 0.3 V with OUT at its reset level
VCASN_L       = 16.0
M1_GM_ID      = (8, 10, 12, 14, 16, 18)
MIRROR_L      = 2.0
MIRROR_GM_ID  = 8
CASCODE_L     = 1.0
CASCODE_GM_ID = 12
BIAS_RATIO    = 6          # unit W/L over the wide-swing bias device's W/L
DAC_L         = 8.0
DAC_GM_ID     = 5
FILTER_W      = 0.84
FILTER_L      = 16.0
SWITCH_L      = 0.5
PLATE_W       = 2.0        # least plate switch that clears the RAMP kick in the gap
SMALL_W       = 0.84       # least switch whose half-size dummies are legal
STEER_W       = 2.0

# ------------------------------------------------------------------ margins
GAIN_MARGIN_DB   = 6
TAU_MARGIN       = 1.2
BODY_DERATING    = 2.3     # the table has no body bias; 2.3 matches the RAMP transient at slow_cold
FILTER_SHARE     = 0.4     # filter noise power against the output device's own, in band
CAUX_NOISE_SNDR  = 70.5    # dB at -3 dBFS at the worst corner that CAUX is sized for
CAUX_LEAST_PF    = 0.25
MIM_HIGH         = spice.MIM_SCALES["high"]
RAMP_PARASITIC   = 0.2e-12
OUT_PARASITIC    = 30e-15
MIRROR_ALLOWANCE = 0.03    # mirror ratio error allowed in the supply sum
BAND_LOW         = 10.0
C1_UNITS         = 4       # C1 in units that CAUX shares, in one array without dummies
FILTER_UNIT      = 1.5e-12 # large units for the filter capacitors, which need no matching
# The table holds no junction conductance, and the filter node's zero-biased
# junctions conduct far more than its channel when hot (0.67 pS on the source
# line at slow in the noise bench on the extracted DAC), so no filter is smaller.
FILTER_LEAST     = 1.5e-12
C23_RINGS        = 0
C23_ROWS         = 7       # C2/C3 takes the fewest columns that fit 7 rows, 30 for 206 units
C23_MOST_COLUMNS = 60      # twice the DAC's device rows, past which C2/C3 is refused on area
# Each reset steps OUT to M1's diode level, and the Cgd of the two cascodes on OUT kicks
# their gate lines, which only 2 uA diodes hold. 1 pF on each line (VCASN to VSS, PVB to
# VDD) keeps the kick from setting G off in proportion to the last OUT (finding B1).
LINE_CAP         = 1.0e-12
PRESET_W         = 4.0     # the gate on RST that presets OUT to VCM in the phase gaps
PRESET_VCM_W     = 16.0    # the PMOS on RSTE in series with it, on the VCM side


# C3's unit count set against the extracted Cp (make c3)
C3_FILE = Path(__file__).with_name("c3_units.toml")

# Design values that move C3's count: alpha and C2 set its aim, and the rest size
# the DAC parts whose parasitics make up Cp on RAMP (the pairs, filters and RAMP switch).
COUNT_KEYS = ("alpha", "c2_units", "unit_ff", "c3_pf", "idac_ua", "band_hz", "clock_hz", "reset_fraction",
              "phase_gap_ns", "vdd_min", "vcm")


# Junctions on IN leak pA at 85 C against a 600 fA tone unless their wells follow IN.
IN_GUARD = "in the deep n-well guard of IN, whose isolated p-well and n-well ring are tied to VCM"


class SizingError(RuntimeError):
    """A design value that takes a row of the specification past its limit."""

    def __init__(self, row, message):
        super().__init__(f"{row}: {message}")
        self.row = row


# ------------------------------------------------------------------ records
@dataclass
class Part:
    """One primitive cell of the block, as the case that draws it."""
    name: str
    kind: str
    keys: dict
    reason: str = ""
    count: int = 1

    def case(self):
        from gamutcells import cases, primitives

        return cases.make(primitives.KINDS[self.kind].Case, {"name": self.name, **self.keys})


@dataclass
class Capacitor:
    name: str
    farads: float
    reason: str = ""


@dataclass
class Budget:
    name: str
    row: str
    value: float
    unit: str
    limit: str
    corner: str
    passed: bool
    how: str = ""


@dataclass
class Sizing:
    design: object
    parts: dict = field(default_factory=dict)
    capacitors: dict = field(default_factory=dict)
    currents: dict = field(default_factory=dict)
    budgets: list = field(default_factory=list)
    noise: dict = field(default_factory=dict)
    notes: dict = field(default_factory=dict)

    def add(self, part):
        self.parts[part.name] = part
        return part

    def cap(self, name, farads, reason):
        self.capacitors[name] = Capacitor(name, farads, reason)
        return farads

    def budget(self, *args, **kwargs):
        self.budgets.append(Budget(*args, **kwargs))


# ------------------------------------------------------------------ helpers
def kelvin(celsius):
    return celsius + 273.15


def worst(values, sense):
    """(corner, value) of the greatest value for sense max, the least for sense min."""
    if not values:
        raise ValueError("no value to judge")
    pick = max if sense == "max" else min
    corner = pick(values, key=lambda name: values[name])
    return corner, values[corner]


def snap_um(w):
    return round(round(w / 0.005) * 0.005, 3)


def large_signal_r(table, kind, corner, w, drive, vds=0.3):
    """Resistance of a switch of width w as it moves vds, taken from the saturation table at that vds."""
    point = table.at(kind, corner, SWITCH_L, vds, vgs=drive)
    return vds / (point.id_per_um * w)


def mim_side(unit_ff):
    """Side in um of a square MiM unit of unit_ff, on the 10 nm grid."""
    a, b = tech.MIM_AREA_FF, 4 * tech.MIM_PERIMETER_FF
    return round((-b + math.sqrt(b * b + 4 * a * unit_ff)) / (2 * a), 2)


def tau_needed(window, share):
    return window / math.log(1 / share)


# ------------------------------------------------------------------ C3 count file
def nominal_c3_units(design):
    """C3's unit count before extraction, from c3_pf less C2."""
    return round(design.c3_pf * 1e3 / design.unit_ff) - design.c2_units


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def dac_digest(parts):
    """A digest of what sets Cp on RAMP: the DAC's sized parts (C3's count aside), its guards and placement."""
    cells = set(dac.BLOCK.part_cells())
    keys = {part.name: {key: value for key, value in part.keys.items()
                        if not (part.name == "c23" and key in ("units", "columns"))}
            for part in parts.values() if f"gc_{part.kind}_{part.name}" in cells}
    drawn = {"parts": keys, "guards": dac.BLOCK.guards, "placed": dac.BLOCK.parts, "rows": dac.BLOCK.rows,
             "row_gaps": dac.BLOCK.row_gaps, "nets": dac.BLOCK.nets}
    return hashlib.sha256(json.dumps(drawn, sort_keys=True).encode()).hexdigest()[:16]


@dataclass(frozen=True)
class Count:
    """A count file: C3's units, the extracted capacitances they were set against, and what set those."""
    units: int
    cp_ff: float
    c2_ff: float
    unit_ff: float
    dac: str
    design: dict


def count_text(count, design, command):
    """The text of a count file for this design; count.design is not written, the design's values are."""
    lines = [f"# generated by {command}, do not edit", f"units = {count.units}", f"cp_ff = {count.cp_ff:.1f}",
             "", "[extracted]", f"c2_ff   = {count.c2_ff:.2f}", f"unit_ff = {count.unit_ff:.3f}",
             f'dac     = "{count.dac}"', "", "[design]"]
    lines += [f"{key:14} = {_toml(getattr(design, key))}" for key in COUNT_KEYS]
    return "\n".join(lines) + "\n"


def read_count(path):
    """The Count of a count file, every fault a SizingError naming the file."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SizingError("alpha", f"{path} is no TOML file: {error}") from error
    if sorted(data) != ["cp_ff", "design", "extracted", "units"]:
        raise SizingError("alpha", f"{path} must hold exactly units, cp_ff, [extracted] and [design], "
                          f"not {sorted(data)}")
    units, cp_ff, extracted, values = data["units"], data["cp_ff"], data["extracted"], data["design"]
    if not isinstance(units, int) or isinstance(units, bool) or units < 1:
        raise SizingError("alpha", f"{path}: units must be a whole count of at least 1, not {units!r}")
    if not _number(cp_ff) or cp_ff < 0:
        raise SizingError("alpha", f"{path}: cp_ff must be a capacitance in fF, not {cp_ff!r}")
    if not isinstance(extracted, dict) or sorted(extracted) != ["c2_ff", "dac", "unit_ff"]:
        found = sorted(extracted) if isinstance(extracted, dict) else repr(extracted)
        raise SizingError("alpha", f"{path}: [extracted] must hold exactly c2_ff, unit_ff and dac, not {found}")
    for key in ("c2_ff", "unit_ff"):
        if not _number(extracted[key]) or extracted[key] <= 0:
            raise SizingError("alpha", f"{path}: {key} in [extracted] must be a capacitance in fF, "
                              f"not {extracted[key]!r}")
    if not isinstance(extracted["dac"], str) or not extracted["dac"]:
        raise SizingError("alpha", f"{path}: dac in [extracted] must be the DAC's digest, not {extracted['dac']!r}")
    if not isinstance(values, dict) or sorted(values) != sorted(COUNT_KEYS):
        found = sorted(values) if isinstance(values, dict) else repr(values)
        raise SizingError("alpha", f"{path}: [design] must hold exactly {', '.join(COUNT_KEYS)}, not {found}")
    for key in COUNT_KEYS:
        if not _number(values[key]):
            raise SizingError("alpha", f"{path}: {key} in [design] must be a number, not {values[key]!r}")
    return Count(units, float(cp_ff), float(extracted["c2_ff"]), float(extracted["unit_ff"]), extracted["dac"],
                 values)


def c3_count(design, path=C3_FILE):
    """C3's units and the Cp they were set against, from this design's count file; nominal with none.

    path None, or a path with no file, gives the nominal count.
    """
    if path is None or not Path(path).is_file():
        return nominal_c3_units(design), None
    count = read_count(path)
    for key in COUNT_KEYS:
        if count.design[key] != getattr(design, key):
            raise SizingError("alpha", f"{path} was set for {key} = {count.design[key]}, not for this design's "
                              f"{key} = {getattr(design, key)}; make c3 sets the count for this design")
    return count.units, count.cp_ff


def check_count(sizing, given, path):
    """The count file must have been set on this DAC, and its extracted figures must give alpha in its row."""
    if path is None or not Path(path).is_file():
        return
    count = read_count(path)
    digest = dac_digest(sizing.parts)
    if count.dac != digest:
        raise SizingError("alpha", f"{path} was set for the DAC drawn as {count.dac}, not for this design's DAC "
                          f"{digest}: its parts, guards or placement differ; make c3 sets the count for this design")
    alpha = (count.c2_ff + count.units * count.unit_ff + count.cp_ff) / count.c2_ff
    limits = row(given.rows, "alpha")
    low = -math.inf if limits.low is None else limits.low
    high = math.inf if limits.high is None else limits.high
    if not low <= alpha <= high:
        raise SizingError("alpha", f"{path}: {count.units} units of {count.unit_ff:g} fF beside C2 of {count.c2_ff:g} fF "
                          f"and Cp of {count.cp_ff:g} fF give alpha {alpha:.4g}, outside the row's {low:g} to {high:g}")
    sizing.notes["count_alpha"] = alpha


def c23_columns(counts):
    """The fewest unit columns the MiM generator takes that hold counts in C23_ROWS rows or fewer."""
    for columns in range(1, C23_MOST_COLUMNS + 1):
        if mim.columns_fault(counts, columns) is None and len(mim.unit_grid(counts, columns=columns)) <= C23_ROWS:
            return columns
    raise SizingError("area", f"no C2/C3 array of units {counts} fits in {C23_ROWS} rows of at most "
                      f"{C23_MOST_COLUMNS} columns")


def _toml(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, list):
        return "[" + ", ".join(_toml(item) for item in value) + "]"
    return repr(value)


# ------------------------------------------------------------------ noise
def shaped(charge_rms, design):
    """First-order shaped charge q[k] = C (v[k] - v[k-1]) as rms current in band."""
    period, band = design.period, design.band_hz
    integral = 2 * band - math.sin(2 * math.pi * band * period) / (math.pi * period)
    return charge_rms * math.sqrt(2 * integral / period)


def white(charge_rms, design):
    """White charge per period as rms current in band."""
    return charge_rms * math.sqrt(2 * design.band_hz / design.period)


def quantisation(design):
    """In-band quantisation current of an ideal second-order 1-bit loop."""
    sqnr = 6.02 + 1.76 - 12.9 + 50 * math.log10(design.osr)
    return design.full_scale / math.sqrt(2) / 10 ** (sqnr / 20)


def sndr_db(design, total, dbfs=-3.0):
    return 20 * math.log10(design.full_scale / math.sqrt(2) * 10 ** (dbfs / 20) / total)


def filter_noise(resistance, capacitance, celsius, low=BAND_LOW):
    """In-band voltage noise power of a pseudo-resistor RC filter whose pole lies far below low."""
    return K * kelvin(celsius) / (math.pi ** 2 * resistance * capacitance ** 2 * low)


def device_noise(gm, celsius, design):
    """In-band thermal gate noise power of a device of transconductance gm."""
    return 4 * K * kelvin(celsius) * GAMMA / gm * (design.band_hz - BAND_LOW)


def noise_lines(design, caux, gm1, gm_load, divider, dac, celsius):
    kt = K * kelvin(celsius)
    sensor = design.sensor_pf * 1e-12
    lines = {}
    lines["CAUX sampled in each reset, shaped"] = shaped(sensor * math.sqrt(kt / caux), design)
    lines["C2 sampled as RST starts, white"] = white(math.sqrt(kt * design.c2), design)
    lines["C2 sampled as RST ends, white"] = white(math.sqrt(kt * design.c2), design)
    lines["DAC path with its filter, white"] = dac
    density = 4 * kt * GAMMA * (1 + gm_load / gm1) / gm1 / divider ** 2
    lines["M1 and its load on the sensor, rising"] = (2 * math.pi * sensor * math.sqrt(density)
                                                      * math.sqrt(design.band_hz ** 3 / 3))
    lines["quantisation of the ideal loop"] = quantisation(design)
    total = math.sqrt(sum(value ** 2 for value in lines.values()))
    return lines, total


# ------------------------------------------------------------------ sizing
@dataclass
class Inputs:
    """What every step of the sizing reads."""
    design: object
    table: object
    rows: dict
    corners: list

    @property
    def iref(self):
        return self.design.iref_ua * 1e-6

    @property
    def m1_current(self):
        return M1_UNITS * self.iref

    @property
    def rste_tau(self):
        return tau_needed(self.design.rste, row(self.rows, "settling").high / 100)

    @property
    def rst_tau(self):
        return tau_needed(self.design.window, row(self.rows, "settling").high / 100)

    @property
    def cold(self):
        if "slow_cold" in self.corners:
            return "slow_cold"
        return worst({name: CORNER_TEMPS.get(name, 27) for name in self.corners}, "min")[0]


@dataclass
class M1Choice:
    gm_id: int
    width: float
    tau: float
    tau_corner: str


def size(design, table, rows, count_file=C3_FILE):
    """Every size of the block, and the budget of each binding row at its worst corner."""
    given = Inputs(design, table, rows, table_corners(table))
    sizing = Sizing(design)

    dac_units = size_currents(sizing, given)
    size_bias(sizing, given, dac_units)
    dac_parts = size_dac(sizing, given)
    sizing.cap("C1", design.c1_pf * 1e-12, "OUT step per period at full scale within the swing")
    filters, dac_noise = size_filters(sizing, given, dac_parts)

    caux, m1 = size_caux(sizing, given, dac_noise)
    gm1 = size_m1(sizing, given, m1)
    gains, couplings = size_cascode(sizing, given, m1.width)
    leak_budget(sizing, given, m1.width, gains, couplings)

    size_ramp_switch(sizing, given)
    size_g_switch(sizing, given, m1, gm1)
    size_plate_switches(sizing, given, caux)
    add_switches(sizing)

    size_c23(sizing, given, count_file)
    size_arrays(sizing, design, caux, filters)
    check_count(sizing, given, count_file)
    out_step_budget(sizing, design)
    return sizing


def table_corners(table):
    corners = list(table.corners)
    missing = [name for name in corners if name not in CORNER_TEMPS]
    if missing:
        raise SizingError("corners", f"the device table has corners {missing} of no known temperature")
    return corners


# ------------------------------------------------------------------ currents
def size_currents(sizing, given):
    """Every branch current and the supply budget; returns IDAC in units of IREF."""
    design, iref = given.design, given.iref
    ratio = design.idac_ua / design.iref_ua
    if abs(ratio - round(ratio)) > 1e-9 or round(ratio) < 1:
        raise SizingError("alpha", f"IDAC {design.idac_ua} uA is no whole multiple of IREF {design.iref_ua} uA")
    dac_units = round(ratio)
    currents = {
        "IREF into the NMOS bias diode": iref,
        "PMOS DAC diode": dac_units * iref,
        "PMOS bias mirror input": LOAD_BIAS * iref,
        "PMOS cascode bias": CASCODE_BIAS * iref,
        "NMOS DAC diode": dac_units * iref,
        "M1 and its load": M1_UNITS * iref,
        "NMOS cascode gate diode": CASN_BIAS * iref,
        "DAC source": dac_units * iref,
    }
    sizing.currents = currents

    supply = sum(currents.values()) * (1 + MIRROR_ALLOWANCE)
    supply_row = row(given.rows, "supply")
    if supply * 1e6 > supply_row.high:
        raise SizingError("supply", f"{supply * 1e6:.1f} uA of branch currents with a "
                          f"{MIRROR_ALLOWANCE:.0%} mirror allowance exceeds {supply_row.high} uA")
    sizing.budget("supply current", "supply", supply * 1e6, "uA", f"at most {supply_row.high:g}", "every",
                  True, f"sum of the branch currents, all whole multiples of IREF, "
                  f"with {MIRROR_ALLOWANCE:.0%} for mirror ratio error")
    return dac_units


# ------------------------------------------------------------------ bias mirrors
def size_bias(sizing, given, dac_units):
    table, design, iref = given.table, given.design, given.iref
    # nbias takes its cascode gate on IN, so IREF alone starts the network; pbias is
    # wide-swing with its bias current from nbias, which a pair of wide-swing mirrors
    # feeding each other's bias could not do from all currents at zero
    for kind, name, inputs, outputs, swing, what in (
            ("n", "nbias", 1, [dac_units, LOAD_BIAS, CASCODE_BIAS], False,
             "IREF diode, its cascode gate on IN; sinks the PMOS DAC diode, the PMOS bias mirror input and the "
             "PMOS cascode bias"),
            ("p", "pbias", LOAD_BIAS, [dac_units, M1_UNITS, CASN_BIAS], True,
             "feeds the NMOS DAC diode, M1 (whose load is its cascoded output) and the diode of the M1 cascode "
             "gate; wide-swing bias from nbias")):
        unit = snap_um(table.at(kind, "tt", MIRROR_L, 0.3, gm_id=MIRROR_GM_ID).width(iref))
        cascode = snap_um(table.at(kind, "tt", CASCODE_L, 0.6, gm_id=CASCODE_GM_ID).width(iref))
        keys = {"type": kind, "unit_w": max(tech.MIN_W, unit), "unit_l": MIRROR_L,
                "cascode_w": max(tech.MIN_W, cascode), "cascode_l": CASCODE_L, "input_units": inputs,
                "output_units": outputs, "wide_swing": swing}
        if swing:
            # the narrowest bias device keeps its length, and so the row pitch, least
            keys["bias_w"] = tech.MIN_W
            keys["bias_l"] = round(MIRROR_L * BIAS_RATIO * tech.MIN_W / max(tech.MIN_W, unit), 2)
        sizing.add(Part(name, "mirror", keys,
                        f"{what}; units of {design.iref_ua:g} uA at gm/ID {MIRROR_GM_ID}, L = {MIRROR_L:g} um, "
                        f"cascodes at gm/ID {CASCODE_GM_ID}"
                        + (f", bias device W/L {BIAS_RATIO} times below the unit's" if swing else "")))


# ------------------------------------------------------------------ DAC
def size_dac(sizing, given):
    """The sink and source pairs, by device kind."""
    dac_parts = {}
    for kind, name in (("n", "sink"), ("p", "source")):
        point = given.table.at(kind, "tt", DAC_L, 0.6, gm_id=DAC_GM_ID)
        width = snap_um(point.width(given.design.idac))
        dac_parts[kind] = sizing.add(Part(
            f"dac_{name}", "pair", {"type": kind, "finger_w": width, "l": DAC_L, "fingers": 1},
            f"side A the {name} output, side B its diode; gm/ID {DAC_GM_ID} at L = {DAC_L:g} um, "
            f"strong inversion for low noise and matching"))
    return dac_parts


def size_filters(sizing, given, dac_parts):
    """The filter switch and capacitor of each DAC side; returns the filters and the DAC path's noise."""
    table, design = given.table, given.design
    filters = {}
    dac_noise = 0.0
    for kind, part in dac_parts.items():
        name = "sink" if kind == "n" else "source"
        # the filter is sized where its switch conducts most, the output device where it is quietest;
        # the switch is held off with its gate at the rail, but the table stops at VGS = 0, so its
        # channel there is taken as the most it conducts; the node's junctions are not counted
        resistances = {corner: K * kelvin(CORNER_TEMPS[corner]) / Q
                       / (table.at(kind, corner, FILTER_L, 0.3, vgs=0.0).id_per_um * FILTER_W)
                       for corner in given.corners}
        leaky, resistance = worst(resistances, "min")
        point = table.at(kind, leaky, DAC_L, 0.6, id_per_um=design.idac / part.keys["finger_w"])
        gm_out = point.gm(design.idac)
        own = device_noise(gm_out, CORNER_TEMPS[leaky], design)
        capacitance = math.sqrt(K * kelvin(CORNER_TEMPS[leaky])
                                / (math.pi ** 2 * resistance * BAND_LOW * FILTER_SHARE * own))
        capacitance = max(math.ceil(capacitance / FILTER_UNIT - 1e-9) * FILTER_UNIT, FILTER_LEAST)
        share = filter_noise(resistance, capacitance, CORNER_TEMPS[leaky]) / own
        filters[kind] = (resistance, capacitance, own, leaky)
        dac_noise = max(dac_noise, gm_out * math.sqrt(own * (1 + share)) / design.alpha)
        sizing.add(Part(f"filter_{name}", "switch", {"type": kind, "w": FILTER_W, "l": FILTER_L},
                        f"gate on CLR (CLRB for the PMOS), so fully on during CLR and held off at its rail "
                        f"outside it, body on the line; its channel {resistance / 1e9:.0f} GOhm at VGS = 0 "
                        f"at {leaky}, where it conducts most (the node's junctions are not counted)"))
        sizing.cap(f"{name} filter", capacitance,
                   f"in-band filter noise {share:.0%} of the output device's own at {leaky}, "
                   f"pole {1 / (2 * math.pi * resistance * capacitance):.3g} Hz")
    sizing.notes["filters"] = filters

    noise_row = row(given.rows, "noise")
    reductions = {kind: 10 * math.log10(design.alpha / (1 + filter_noise(r, c, CORNER_TEMPS[where]) / own))
                  for kind, (r, c, own, where) in filters.items()}
    least_kind, least = worst(reductions, "min")
    sizing.budget("DAC path noise below a direct DAC", "noise", least, "dB", f"at least {noise_row.low:g}",
                  f"{filters[least_kind][3]}, {'sink' if least_kind == 'n' else 'source'}", least >= noise_row.low,
                  "alpha over one plus the filter's in-band noise against the output device's thermal noise")
    return filters, dac_noise


# ------------------------------------------------------------------ M1 and CAUX
def choose_m1(given, caux):
    """The M1 of least auto-zero time constant at its worst corner that keeps the gain margin."""
    table, current = given.table, given.m1_current
    gain_row = row(given.rows, "gain")
    rste_tau = given.rste_tau
    load = table.at("p", "tt", CASCODE_L, 0.3, gm_id=CASCODE_GM_ID)
    best = None
    for gm_id in M1_GM_ID:
        try:
            nominal = table.at("n", "tt", M1_L, 1.2, gm_id=gm_id)
        except DeviceTableError:
            continue
        width = snap_um(nominal.width(current))
        density = current / width
        gains, taus = {}, {}
        for corner in given.corners:
            point = table.at("n", corner, M1_L, 1.2, id_per_um=density)
            cascode = table.at("p", corner, CASCODE_L, 0.3, id_per_um=load.id_per_um)
            unit = table.at("p", corner, MIRROR_L, 0.3, gm_id=MIRROR_GM_ID)
            g_load = cascode.gds_id * unit.gds_id / cascode.gm_id * current
            gm = point.gm(current)
            gains[corner] = 20 * math.log10(gm / (point.gds(current) + g_load))
            node = caux + point.cgs_per_um * width + point.cdb_per_um * width + OUT_PARASITIC
            taus[corner] = node / gm
        least_gain = worst(gains, "min")[1]
        tau_corner, slowest = worst(taus, "max")
        if least_gain < gain_row.low + GAIN_MARGIN_DB or slowest > rste_tau / TAU_MARGIN:
            continue
        if best is None or slowest < best.tau:
            best = M1Choice(gm_id, width, slowest, tau_corner)
    if best is None:
        raise SizingError("settling", f"no gm/ID of {M1_GM_ID} at L = {M1_L} um keeps "
                          f"{gain_row.low + GAIN_MARGIN_DB:g} dB and an auto-zero time constant under "
                          f"{rste_tau / TAU_MARGIN * 1e9:.2f} ns with CAUX {caux * 1e12:.2f} pF")
    return best


def noise_at(given, caux, m1_width, dac_noise):
    """(corner, SNDR, noise lines, total) at the corner of least SNDR."""
    table, design, current = given.table, given.design, given.m1_current
    found = {}
    for corner in given.corners:
        point = table.at("n", corner, M1_L, 1.2, id_per_um=current / m1_width)
        gm1 = point.gm(current)
        gm_load = table.at("p", corner, MIRROR_L, 0.3, gm_id=MIRROR_GM_ID).gm(current)
        divider = caux / (caux + point.cgs_per_um * m1_width)
        lines, total = noise_lines(design, caux, gm1, gm_load, divider, dac_noise, CORNER_TEMPS[corner])
        found[corner] = (sndr_db(design, total), lines, total)
    corner = worst({name: value[0] for name, value in found.items()}, "min")[0]
    return (corner, *found[corner])


def size_caux(sizing, given, dac_noise):
    """The least CAUX whose sampled noise keeps CAUX_NOISE_SNDR, and the M1 chosen for it."""
    sndr_row = row(given.rows, "sndr")
    caux = CAUX_LEAST_PF * 1e-12
    for _ in range(400):
        m1 = choose_m1(given, caux)
        corner, sndr, lines, total = noise_at(given, caux, m1.width, dac_noise)
        if sndr >= CAUX_NOISE_SNDR:
            break
        caux += 0.01e-12
    else:
        raise SizingError("sndr", f"no CAUX up to 4 pF brings the noise budget to {CAUX_NOISE_SNDR} dB at -3 dBFS")
    sizing.cap("CAUX", caux, f"least value, in steps of 10 fF from {CAUX_LEAST_PF:g} pF, whose sampled noise keeps "
               f"{CAUX_NOISE_SNDR:g} dB at -3 dBFS at {corner}, the corner of least SNDR")
    sizing.noise = {"lines": lines, "total": total, "sndr_db": sndr, "corner": corner, "row": sndr_row}
    return caux, m1


def size_m1(sizing, given, m1):
    """The M1 pair; returns gm of M1 at the corner of its slowest auto-zero."""
    gain_row = row(given.rows, "gain")
    sizing.add(Part("m1", "pair", {"type": "n", "finger_w": m1.width, "l": M1_L, "fingers": 1},
                    f"M1 is side A, side B held off as its matched dummy; gm/ID {m1.gm_id} at L = {M1_L:g} um "
                    f"gives the least auto-zero time constant that keeps {gain_row.low + GAIN_MARGIN_DB:g} dB"))
    sizing.notes["m1_w"] = m1.width
    sizing.notes["m1_gm_id"] = m1.gm_id
    current = given.m1_current
    return given.table.at("n", m1.tau_corner, M1_L, 1.2, id_per_um=current / m1.width).gm(current)


# ------------------------------------------------------------------ NMOS cascode on M1
def size_cascode(sizing, given, m1_width):
    """The cascode and its gate diode, with the gain and drain budgets; returns gains and Cgd couplings."""
    table, iref, current = given.table, given.iref, given.m1_current
    # Without it the drain of M1 follows OUT from its reset level to VINT, and Cgd of M1
    # against CAUX moves IN with OUT every period (review of the sized plan, finding 1).
    casn_w = snap_um(table.at("n", "tt", CASN_L, 0.6, gm_id=CASN_GM_ID).width(current))
    diode = table.at("n", "tt", VCASN_L, 1.2, vgs=VCASN)
    diode_w = max(tech.MIN_W * 2, snap_um(CASN_BIAS * iref / diode.id_per_um))
    sizing.add(Part("m1_cascode", "switch", {"type": "n", "w": casn_w, "l": CASN_L},
                    f"NMOS cascode on the drain of M1, gate on VCASN, its dummies held off; gm/ID {CASN_GM_ID} "
                    f"at L = {CASN_L:g} um (review of the sized plan, finding 1)"))
    sizing.add(Part("vcasn", "switch", {"type": "n", "w": diode_w, "l": VCASN_L},
                    f"diode that sets VCASN near {VCASN:g} V from {CASN_BIAS * given.design.iref_ua:g} uA of pbias, "
                    f"its dummies held off"))

    load = table.at("p", "tt", CASCODE_L, 0.3, gm_id=CASCODE_GM_ID)
    gains, couplings, drains = {}, {}, {}
    for corner in given.corners:
        point = table.at("n", corner, M1_L, 1.2, id_per_um=current / m1_width)
        casn = table.at("n", corner, CASN_L, 0.6, id_per_um=current / casn_w)
        cascode = table.at("p", corner, CASCODE_L, 0.3, id_per_um=load.id_per_um)
        unit = table.at("p", corner, MIRROR_L, 0.3, gm_id=MIRROR_GM_ID)
        g_load = cascode.gds_id * unit.gds_id / cascode.gm_id * current
        g_n = point.gds_id * casn.gds_id / casn.gm_id * current
        gains[corner] = 20 * math.log10(point.gm(current) / (g_load + g_n))
        # the drain of M1 moves by OUT over the cascode's own gain
        couplings[corner] = point.cgd_per_um * m1_width / (casn.gm_id / casn.gds_id)
        vgs_diode = table.at("n", corner, VCASN_L, 1.2, id_per_um=CASN_BIAS * iref / diode_w).vgs
        vgs_casn = table.at("n", corner, CASN_L, 0.6, id_per_um=current / casn_w).vgs
        drains[corner] = vgs_diode - vgs_casn

    gain_row = row(given.rows, "gain")
    gain_corner, least_gain = worst(gains, "min")
    sizing.notes["cascode_gains"] = gains
    sizing.budget("least gain over VINT +- swing", "gain", least_gain, "dB", f"at least {gain_row.low:g}",
                  gain_corner, least_gain >= gain_row.low,
                  "gm of M1 over the cascoded load and the NMOS cascode's output conductance")
    drain_corner, least_drain = worst(drains, "min")
    sizing.budget("drain of M1 under its cascode", "gain", least_drain, "V", "at least 0.2", drain_corner,
                  least_drain >= 0.2, "VCASN less the cascode's VGS, both from the table without body bias")
    return gains, couplings


def leak_budget(sizing, given, m1_width, gains, couplings):
    design, current = given.design, given.m1_current
    # each reset sets the IN plates of CAUX and C2 back on VCM while IN sits OUT/A off it, so
    # the first integrator leaks (CAUX + C2) / (A C1) of its state a period, and Cgd of M1 under
    # its cascode adds the same kind of loss (review of the sized plan, finding 1)
    leaks = {}
    for corner in given.corners:
        point = given.table.at("n", corner, M1_L, 1.2, id_per_um=current / m1_width)
        caux_low = CAUX_LEAST_PF * 1e-12
        divider = caux_low / (caux_low + point.cgs_per_um * m1_width)
        seen = 10 ** (gains[corner] / 20) * divider
        leaks[corner] = ((caux_low + design.c2) / (seen * design.c1_pf * 1e-12)
                         + couplings[corner] / caux_low * (caux_low + design.c2) / (design.c1_pf * 1e-12))
    leak_corner, leak = worst(leaks, "max")
    sizing.notes["leak"] = leaks
    sizing.budget("first integrator DC gain, one over its leak a period", "sndr", 1 / leak, "",
                  f"at least the OSR, {design.osr:g}", leak_corner, 1 / leak >= design.osr,
                  "(CAUX + C2) over C1 and the gain seen from IN, and Cgd of M1 under its cascode")


# ------------------------------------------------------------------ switches
def size_ramp_switch(sizing, given):
    """The transmission gate that resets RAMP on RSTE, against C2 and the nominal C3."""
    table, design, cold = given.table, given.design, given.cold
    rste_tau = given.rste_tau
    c3 = nominal_c3_units(design) * design.unit_ff * 1e-15
    ramp = (c3 + design.c2) * MIM_HIGH + RAMP_PARASITIC
    width = 10.0
    while True:
        r_n = large_signal_r(table, "n", cold, width, design.vdd_min - design.vcm)
        r_p = large_signal_r(table, "p", cold, width, design.vcm)
        tau_ramp = BODY_DERATING * (r_n * r_p / (r_n + r_p)) * ramp
        if tau_ramp <= rste_tau / TAU_MARGIN:
            break
        width += 5.0
        if width > 500:
            raise SizingError("settling", "no RAMP switch up to 500 um settles RAMP within RSTE")
    sizing.add(Part("ramp_reset", "switch", {"type": "tg", "w": width, "l": SWITCH_L, "dummy": "A"},
                    f"transmission gate on RSTE, dummies on the RAMP side (A); large-signal step on "
                    f"{ramp * 1e12:.2f} pF at {cold} with capacitors high, derated {BODY_DERATING:g} times for "
                    f"the body bias (review P2, P4)"))
    sizing.budget("RAMP time constant against RSTE", "settling", tau_ramp * 1e9, "ns",
                  f"at most {rste_tau * 1e9:.2f}", cold, tau_ramp <= rste_tau,
                  "large-signal resistance of the transmission gate on RAMP with the capacitors high")


def size_g_switch(sizing, given, m1, gm1):
    cold, rste_tau = given.cold, given.rste_tau
    r_g = large_signal_r(given.table, "n", cold, STEER_W, given.design.vdd_min - 1.0)
    sizing.add(Part("g_out", "switch", {"type": "n", "w": STEER_W, "l": SWITCH_L},
                    f"shorts G to OUT on RSTE; {r_g:.0f} Ohm at {cold} against 1/gm of M1 of "
                    f"{1 / gm1:.0f} Ohm (review P3)"))
    sizing.budget("G auto-zero time constant against RSTE", "settling", m1.tau * 1e9, "ns",
                  f"at most {rste_tau * 1e9:.2f}", m1.tau_corner, m1.tau <= rste_tau,
                  "(CAUX + Cgs + Cdb of M1 + OUT wiring) / gm of M1")


def plate_tau(given, width, farads):
    """Time constant of a plate switch of this width on farads, at the cold corner with the body derating."""
    table, design, cold = given.table, given.design, given.cold
    r_plate = 1 / (1 / large_signal_r(table, "n", cold, width, design.vdd_min - design.vcm)
                   + 1 / large_signal_r(table, "p", cold, width, design.vcm))
    return BODY_DERATING * r_plate * (farads + OUT_PARASITIC)


def size_plate_switches(sizing, given, caux):
    rst_tau = given.rst_tau
    for name, farads in (("C2", given.design.c2 * MIM_HIGH), ("CAUX", caux * MIM_HIGH)):
        width = PLATE_W
        while plate_tau(given, width, farads) > rst_tau / TAU_MARGIN:
            width += 1.0
        tau = plate_tau(given, width, farads)
        sizing.add(Part(f"{name.lower()}_plate", "switch", {"type": "tg", "w": width, "l": SWITCH_L},
                        f"joins the IN plate of {name} to VCM on RST and to IN outside it; at least {PLATE_W:g} um "
                        f"to clear the RAMP kick within the 1 ns gap (review P4); {IN_GUARD}", count=2))
        sizing.budget(f"IN plate of {name} against RST", "settling", tau * 1e9, "ns",
                      f"at most {rst_tau * 1e9:.2f}", given.cold, tau <= rst_tau,
                      "transmission gate to VCM on the plate and its wiring, capacitors high")


def add_switches(sizing):
    """The switches of fixed size."""
    sizing.add(Part("c1_switch", "switch", {"type": "tg", "w": PLATE_W, "l": SWITCH_L},
                    f"opens C1 at its IN and OUT plates on RST; {IN_GUARD}", count=2))
    sizing.add(Part("clr_switch", "switch", {"type": "tg", "w": SMALL_W, "l": SWITCH_L},
                    "on CLR: joins IN to VCM (review S3) and clears C1 so that VINT = VCM (review P5); "
                    f"the one on IN {IN_GUARD}", count=2))
    # Without the preset, the G-OUT short charges G from the last OUT at the start of RSTE,
    # and the part of that kick left at the end of RSTE follows OUT (finding B1).
    sizing.add(Part("preset", "switch", {"type": "tg", "w": PRESET_W, "l": SWITCH_L},
                    "on RST, in series with preset_vcm, presets OUT to VCM in the gaps between the phases, so "
                    "G is shorted to OUT from the same level in every reset (finding B1)"))
    # A PMOS alone on the VCM side, its gate on RSTE, opens before the G-OUT short closes and
    # closes after it opens for any skew of RSTEB, which a gate with an NMOS on RSTEB would not.
    sizing.add(Part("preset_vcm", "switch", {"type": "p", "w": PRESET_VCM_W, "l": SWITCH_L},
                    "PMOS from the preset gate to VCM, closed while RSTE is low, body on VDD (review of the "
                    "changed plan, finding L1)"))
    sizing.add(Part("steer_source", "switch", {"type": "p", "w": STEER_W, "l": SWITCH_L},
                    "steers the DAC source into RAMP on D and into VDUMP on DB", count=2))
    sizing.add(Part("steer_sink", "switch", {"type": "n", "w": STEER_W, "l": SWITCH_L},
                    "steers the DAC sink from RAMP on DB and from VDUMP on D", count=2))


# ------------------------------------------------------------------ MiM arrays
def size_c23(sizing, given, count_file):
    """The C2/C3 array, C3's count from the count file of this design or nominal without one."""
    design = given.design
    unit_ff = design.unit_ff
    side = mim_side(unit_ff)
    if not tech.MIM_MIN_SIDE - 1e-9 <= side <= tech.MIM_MAX_SIDE + 1e-9:
        raise SizingError("alpha", f"a C2/C3 unit of {unit_ff:g} fF is {side:g} um square, outside the MiM unit's "
                          f"{tech.MIM_MIN_SIDE:g} to {tech.MIM_MAX_SIDE:g} um")
    c3_units, cp_ff = c3_count(design, count_file)
    if cp_ff is None:
        nominal_ratio_check(design, row(given.rows, "alpha"), c3_units)
    sizing.cap("C2", design.c2, f"{design.c2_units} units of {unit_ff:g} fF")
    sizing.cap("C3", c3_units * unit_ff * 1e-15,
               f"{c3_units} units before extraction; the count is set against the extracted Cp" if cp_ff is None
               else f"{c3_units} units, set against the extracted Cp of {cp_ff:.1f} fF on RAMP")
    sizing.notes["c3_units"] = c3_units
    sizing.notes["unit_side"] = side

    counts = [design.c2_units, c3_units]
    sizing.add(Part("c23", "mim", {"unit_w": side, "unit_l": side, "units": counts,
                                  "dummy_rings": C23_RINGS, "columns": c23_columns(counts)},
                    f"C2 (RAMP to IN) and C3 (RAMP to VSS) in one common-centroid array, units of "
                    f"{unit_ff:g} fF, {side:g} um square, with no dummy ring: the ring would take 23 % of the "
                    f"array, and the alpha row's 2 % window is four times the primitives' ratio limit"))


def nominal_ratio_check(design, alpha_row, c3_units):
    """Before extraction there is no Cp, so (C2 + C3) / C2 alone must lie in the alpha row."""
    ratio = (design.c2_units + c3_units) / design.c2_units
    low = -math.inf if alpha_row.low is None else alpha_row.low
    high = math.inf if alpha_row.high is None else alpha_row.high
    if c3_units < 1 or not low <= ratio <= high:
        raise SizingError("alpha", f"C3 of {design.c3_pf:g} pF in units of {design.unit_ff:g} fF is {c3_units} units "
                          f"beside C2 of {design.c2_units}, a ratio of {ratio:.4g} outside the alpha row's {low:g} to {high:g}")


def size_arrays(sizing, design, caux, filters):
    """The C1/CAUX, filter and cascode gate line arrays."""
    c1_unit = design.c1_pf * 1e3 / C1_UNITS
    c1_side = mim_side(c1_unit)
    sizing.add(Part("c1aux", "mim", {"unit_w": c1_side, "unit_l": c1_side, "dummy_rings": 0,
                                    "units": [C1_UNITS, math.ceil(caux * 1e15 / c1_unit - 1e-9)]},
                    f"C1 and CAUX in units of {c1_unit:g} fF, {c1_side:g} um square, with no dummy ring since "
                    f"neither sets a ratio; CAUX is rounded up to whole units"))
    filter_side = mim_side(FILTER_UNIT * 1e15)
    sizing.add(Part("filters", "mim", {"unit_w": filter_side, "unit_l": filter_side, "dummy_rings": 0,
                                      "units": [round(filters["n"][1] / FILTER_UNIT),
                                                round(filters["p"][1] / FILTER_UNIT)]},
                    f"the sink and source filter capacitors in units of {FILTER_UNIT * 1e12:g} pF, "
                    f"{filter_side:g} um square, with no dummy ring"))

    line_side = mim_side(LINE_CAP * 1e15)
    sizing.add(Part("line_caps", "mim", {"unit_w": line_side, "unit_l": line_side, "dummy_rings": 0,
                                        "units": [1, 1]},
                    f"{LINE_CAP * 1e12:g} pF from VCASN to VSS and from PVB to VDD, {line_side:g} um square, "
                    f"which hold the cascode gate lines against the kick of OUT's step at each reset "
                    f"(finding B1)"))
    sizing.cap("line", LINE_CAP, "on each cascode gate line, VCASN and PVB")


# ------------------------------------------------------------------ OUT step
def out_step_budget(sizing, design):
    step = design.full_scale * design.integration / (design.c1_pf * 1e-12)
    sizing.budget("OUT step per period at full scale", "gain", step * 1e3, "mV",
                  f"inside VINT +- {design.swing * 1e3:.0f}", "every", step < design.swing,
                  "full-scale charge IDAC/alpha over the integration phase on C1")
    sizing.notes["out_step"] = step
