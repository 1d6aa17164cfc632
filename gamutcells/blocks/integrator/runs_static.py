# ----------------------------------------------------------------------------
# runs_static.py : static, noise and mismatch runs of the integrator
# ----------------------------------------------------------------------------
import math
import re
import statistics
from pathlib import Path

from gamutcells import spice
from gamutcells.blocks.integrator import sizing as sizing_rules
from gamutcells.blocks.integrator.runs import Run
from gamutcells.spice import CORNERS, RunError, each, need

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"

TIMEOUT     = 600
GMIN        = 1e-21
ABSTOL      = 1e-18        # A; the filter node and IN carry femtoamperes
BAND        = (10.0, 4000.0)
NOISE_STEPS = 50           # points a decade
RAMP_CHOKE  = 1e9          # H, holds RAMP at VCM in DC only
FILTER_CHOKE = 1e15        # H, 6e16 Ohm at 10 Hz
SERVO_GAIN  = 1e5
M1_CURRENT_UNITS = sizing_rules.M1_UNITS
MC_SAMPLES  = 40
MC_SEED     = 7
GM_AGREEMENT = 0.10


def header(title, corner, process=None):
    return [f"* {title}, corner {corner.name}", spice.models(process or corner.process), f".temp {corner.celsius:g}"]


def fet(name, drain, gate, source, body, kind, w, l, m=1):
    """One kit device with the diffusion of a single finger, as the layout draws it."""
    model = NFET if kind == "n" else PFET
    area, perimeter = 0.29 * w, 2 * (w + 0.29)
    line = (f"x{name} {drain} {gate} {source} {body} {model} W={w:.6g} L={l:.6g} nf=1 "
            f"ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}")
    return line + (f" m={m}" if m != 1 else "")


def mos(name, kind):
    """Path of the inner model device of x<name>, for @...[gm] and noise names."""
    return f"m.x{name}.m{NFET if kind == 'n' else PFET}"


# ------------------------------------------------------------------ ngspice
def simulate(deck, folder, timeout=TIMEOUT):
    """Every printed figure of one deck, run in the kit's HSPICE mode."""
    return spice.simulate(deck, folder, hsa=True, timeout=timeout)


# ------------------------------------------------------------------ picks
def least(values):
    """(key, value) of the least value."""
    if not values:
        raise RunError("no value to judge")
    key = min(values, key=lambda name: values[name])
    return key, values[key]


def contributions(found, section):
    """Integrated rms noise of each device in one noise section; negative or missing fails."""
    prefix = f"{section}:onoise_total"
    devices = {}
    for key, value in found.items():
        if not key.startswith(prefix + ".") and not key.startswith(prefix + "_"):
            continue
        name = key[len(prefix) + 1:]
        if value < 0:
            raise RunError(f"{section}: {name} contributes a negative noise {value:g}")
        if re.fullmatch(r"m\.x\w+\.m\w+", name) or (not name.startswith("m.")
                                                      and not name.endswith(("_1overf", "_thermal"))):
            devices[name] = value
    if not devices:
        raise RunError(f"{section}: no device contribution was printed")
    return devices


def reduction_db(reference_rms, dac_rms, alpha):
    """Reference unit at IDAC/alpha and the same density against the DAC path scaled by alpha.

    The reference is simulated at full width; at one density its noise power scales with width.
    """
    if not reference_rms > 0 or not dac_rms > 0:
        raise RunError(f"noise of {reference_rms:g} and {dac_rms:g} A cannot be compared")
    return 10 * math.log10((reference_rms ** 2 / alpha) / (dac_rms ** 2 / alpha ** 2))


# ------------------------------------------------------------------ P1 filter noise
LINES = {"n": ("sink", "dac_sink", "filter_sink", "sink filter"),
         "p": ("source", "dac_source", "filter_source", "source filter")}


def noise_deck(result, design, corner, conductance=None, choke=False):
    """Both DAC lines and their references; conductance given replaces each off switch by a resistor.

    The output drain is held at VCM through its sense source, as the reference is, or with choke set
    goes to a RAMP node of C3 and C2 held at VCM only in DC through RAMP_CHOKE.
    """
    scale = spice.mim_scale(corner)
    lines = header("DAC gate filter noise", corner)
    lines += [f".option gmin={GMIN:g} abstol={ABSTOL:g}",
              f"* filter capacitors are ideal, {scale:.4f} times nominal for the corner's MiM",
              f"vdd vdd 0 {corner.vdd:g}", f"vcm vcm 0 {design.vcm:g}"]
    c3 = result.capacitors["C3"].farads * scale
    c2 = result.capacitors["C2"].farads * scale
    control = [".control", "op"]
    for kind, (name, pair, switch, capacitor) in LINES.items():
        t = f"{kind}d"
        rail = "0" if kind == "n" else "vdd"
        w, l = result.parts[pair].keys["finger_w"], result.parts[pair].keys["l"]
        sw = result.parts[switch].keys
        farads = result.capacitors[capacitor].farads * scale
        feed = (f"i{t} vdd {t}line dc {design.idac:g} ac 1" if kind == "n"
                else f"i{t} {t}line 0 dc {design.idac:g} ac 1")
        lines += [f"* {name} line", feed,
                  fet(f"{t}diode", f"{t}line", f"{t}line", rail, rail, kind, w, l)]
        if conductance is None:
            # held off with its gate on the rail (0 V or VDD), its body on the line
            lines.append(fet(f"{t}filter", f"{t}filt", rail, f"{t}line", f"{t}line", kind, sw["w"], sw["l"]))
        else:
            lines.append(f"r{t}filter {t}filt {t}line {1 / conductance[kind]:.6g}")
        # The choke fixes the filter node at the line in DC, the rest point of an off switch, because
        # Newton cannot settle a node of a few fS at 1e-21 S gmin; in band it is far above the switch.
        lines += [f"l{t}hold {t}filt {t}line {FILTER_CHOKE:g}",
                  f"c{t}filter {t}filt {rail} {farads:.6g}",
                  fet(f"{t}out", f"{t}drain", f"{t}filt", rail, rail, kind, w, l),
                  f"v{t}sense {t}drain {t}ramp dc 0", f"h{t}sense {t}isense 0 v{t}sense 1"]
        if choke:
            lines += [f"l{t}ramp {t}ramp vcm {RAMP_CHOKE:g}", f"c{t}c3 {t}ramp 0 {c3:.6g}",
                      f"c{t}c2 {t}ramp {t}in {c2:.6g}", f"v{t}in {t}in vcm dc 0"]
        else:
            lines.append(f"v{t}ramp {t}ramp vcm dc 0")
        lines += [
                  f"* {name} reference with a noiseless gate bias",
                  f"v{t}bias {t}bias {rail} dc 0",
                  fet(f"{t}ref", f"{t}rdrain", f"{t}bias", rail, rail, kind, w, l),
                  f"v{t}rsense {t}rdrain vcm dc 0", f"h{t}rsense {t}risense 0 v{t}rsense 1"]
        control += [f"let {t}vline = v({t}line)", f"let {t}vfilt = v({t}filt)", f"let {t}idrain = i(v{t}sense)",
                    f"print {t}vline {t}vfilt {t}idrain"]
    for kind in LINES:
        t = f"{kind}d"
        rail = "0" if kind == "n" else "vdd"
        bias = f"v({t}line)" if kind == "n" else f"v({t}line) - v(vdd)"
        control += [f"let {t}gate = {bias}", f"set {t}gate = \"$&{t}gate\"", f"alter v{t}bias dc = ${t}gate"]
        if conductance is None:
            control += [f"let {t}gds = @{mos(t + 'filter', kind)}[gds]",
                        f"let {t}gbd = @{mos(t + 'filter', kind)}[gbd]", f"print {t}gds {t}gbd"]
    control += ["op"]
    for kind in LINES:
        t = f"{kind}d"
        control += [f"let {t}rgate = v({t}bias)", f"let {t}ridrain = i(v{t}rsense)", f"print {t}rgate {t}ridrain"]
    low, high = BAND
    for kind in LINES:
        t = f"{kind}d"
        for output, section in ((f"{t}isense", f"{t}dac"), (f"{t}risense", f"{t}ref")):
            control += [f"noise v({output}) i{t} dec {NOISE_STEPS} {low:g} {high:g} 1",
                        f"echo section {section}", "print all",
                        "echo section none"]
    control += [".endc", ".end", ""]
    return "\n".join(lines + control)


def switch_conductance(channel, junction):
    """Filter node to line: the channel at VDS = 0 and the drain junction, whose body is the line."""
    if channel < 0 or junction < 0:
        raise RunError(f"the off switch has a negative conductance ({channel:g} S channel, "
                       f"{junction:g} S junction)")
    return channel + junction


def noise_figures(found, alpha, kinds=LINES):
    """Reduction of each line, and each device's contribution, from one noise deck."""
    figures = {}
    for kind in kinds:
        t = f"{kind}d"
        dac, = need(found, f"{t}dac:onoise_total")
        reference, = need(found, f"{t}ref:onoise_total")
        figures[kind] = {"reduction_db": reduction_db(reference, dac, alpha), "dac_rms": dac,
                         "reference_rms": reference,
                         "devices": contributions(found, f"{t}dac")}
    return figures


def run_p1_filter_noise(result, design, folder):
    folder = Path(folder) / "p1_filter_noise"
    # fast_hot is where the filter switches conduct most
    corners = [CORNERS["slow"], CORNERS["fast_hot"], CORNERS["tt"]]

    def model_run(corner):
        return corner, simulate(noise_deck(result, design, corner), folder / f"{corner.name}_model")

    models = each(model_run, corners)
    conductances = {}
    for corner, found in models:
        for kind in LINES:
            t = f"{kind}d"
            line, node = need(found, f"{t}vline", f"{t}vfilt")
            if abs(node - line) > 1e-3:
                raise RunError(f"{corner.name}: the {LINES[kind][0]} filter node rests at {node:.4f} V, "
                               f"the line at {line:.4f} V")
        conductances[corner.name] = {}
        for kind in LINES:
            t = f"{kind}d"
            channel, junction = need(found, f"{t}gds", f"{t}gbd")
            g = switch_conductance(channel, junction)
            if not g > 0:
                raise RunError(f"{corner.name}: the off {LINES[kind][0]} switch conducts {g:g} S")
            conductances[corner.name][kind] = g

    def resistor_run(job):
        corner, choke = job
        deck = noise_deck(result, design, corner, conductances[corner.name], choke)
        return simulate(deck, folder / f"{corner.name}_resistor{'_choke' if choke else ''}")

    resistors = each(resistor_run, [(corner, choke) for corner in corners for choke in (False, True)])
    values, judged = {}, {}
    for index, (corner, model) in enumerate(models):
        resistor, choked = resistors[2 * index], resistors[2 * index + 1]
        for variant, found in (("model", model), ("resistor", resistor), ("resistor, RAMP on its choke", choked)):
            for kind, figure in noise_figures(found, design.alpha).items():
                key = f"{corner.name} {LINES[kind][0]} {variant}"
                values[key] = {**figure, "switch_s": conductances[corner.name][kind]}
                if variant == "resistor":
                    judged[key] = figure["reduction_db"]
    where, figure = least(judged)
    budget = next(item for item in result.budgets if item.row == "noise")
    values["sizing_budget_db"] = budget.value
    values["sizing_budget_corner"] = budget.corner
    text = ", ".join(f"{key} {value['reduction_db']:.2f} dB" for key, value in values.items()
                     if isinstance(value, dict))
    return Run("p1_filter_noise", "P1", where.split()[0],
               f"{figure:.2f} dB ({where}); {text}; sizing budget {budget.value:.2f} dB at {budget.corner}",
               "at least 17 dB", figure >= 17.0, values)


# ------------------------------------------------------------------ P5 gain
def gain_points(design, steps=10):
    return [design.vint - design.swing + 2 * design.swing * index / steps for index in range(steps + 1)]


def gain_deck(result, design, corner):
    pbias = result.parts["pbias"].keys
    m1 = result.parts["m1"].keys
    cascode, diode = result.parts["m1_cascode"].keys, result.parts["vcasn"].keys
    iref = design.iref_ua * 1e-6
    lines = header("M1 open-loop gain under its NMOS cascode with its cascoded load", corner)
    lines += [f"vdd vdd 0 {corner.vdd:g}",
              "* PMOS bias mirror input, wide-swing bias device and the M1 branch",
              f"iload pin 0 dc {sizing_rules.LOAD_BIAS * iref:g}",
              fet("pinunit", "pxin", "pin", "vdd", "vdd", "p", pbias["unit_w"], pbias["unit_l"],
                  pbias["input_units"]),
              fet("pincas", "pin", "pvb", "pxin", "vdd", "p", pbias["cascode_w"], pbias["cascode_l"],
                  pbias["input_units"]),
              f"ibias pvb 0 dc {sizing_rules.CASCODE_BIAS * iref:g}",
              fet("pbias", "pvb", "pvb", "vdd", "vdd", "p", pbias["bias_w"], pbias["bias_l"]),
              fet("loadunit", "pxout", "pin", "vdd", "vdd", "p", pbias["unit_w"], pbias["unit_l"], M1_CURRENT_UNITS),
              fet("loadcas", "out", "pvb", "pxout", "vdd", "p", pbias["cascode_w"], pbias["cascode_l"],
                  M1_CURRENT_UNITS),
              fet("m1", "xd", "g", "0", "0", "n", m1["finger_w"], m1["l"]),
              "* NMOS cascode on the drain of M1, its gate on the VCASN diode fed by the third pbias output",
              fet("cascode", "out", "vcasn", "xd", "0", "n", cascode["w"], cascode["l"]),
              fet("vcasnunit", "pxvc", "pin", "vdd", "vdd", "p", pbias["unit_w"], pbias["unit_l"],
                  sizing_rules.CASN_BIAS),
              fet("vcasncas", "vcasn", "pvb", "pxvc", "vdd", "p", pbias["cascode_w"], pbias["cascode_l"],
                  sizing_rules.CASN_BIAS),
              fet("vcasn", "vcasn", "vcasn", "0", "0", "n", diode["w"], diode["l"]),
              "* servo holds OUT at the target in DC, the capacitor drives G in AC",
              *servo_lines(design, {name: f"@{mos('m1', 'n')}[{name}]" for name in ("id", "gm", "gds")},
                           [("vcasn", "v(vcasn)"), ("vxd", "v(xd)")])]
    return "\n".join(lines)


def servo_lines(design, probes, extra=()):
    """Servo OUT to each point, then the small-signal dOUT/dG at 1 Hz; probes name id, gm and gds.

    Each name of extra is printed at each point with its index, as vcasn3 for v(vcasn).
    """
    lines = [f"vtarget target 0 dc {design.vint:g}",
             f"eservo servo 0 out target {SERVO_GAIN:g}",
             "lservo servo g 1e12", "cdrive g drive 1e3", "vdrive drive 0 dc 0 ac 1",
             ".control"]
    for index, target in enumerate(gain_points(design)):
        lines += [f"alter vtarget dc = {target:.6g}", "op",
                  f"let out{index} = v(out)", f"let g{index} = v(g)",
                  *(f"let {name}{index} = {probe}" for name, probe in probes.items()),
                  *(f"let {name}{index} = {probe}" for name, probe in extra),
                  f"print out{index} g{index} id{index} gm{index} gds{index}",
                  *(f"print {name}{index}" for name, _ in extra),
                  "ac lin 1 1 1", f"let gain{index} = db(v(out) / v(g))", f"print gain{index}"]
    return lines + [".endc", ".end", ""]


def gain_figures(found, design, extra=()):
    points = gain_points(design)
    gains, table = {}, []
    for index, target in enumerate(points):
        out, gate, current, gm, gds, gain = need(found, *(f"{name}{index}" for name in
                                                          ("out", "g", "id", "gm", "gds", "gain")))
        if abs(out - target) > 1e-3:
            raise RunError(f"the servo left OUT at {out:.4f} V for a target of {target:.4f} V")
        gains[f"{out:.3f}"] = gain
        table.append({"out": out, "g": gate, "id": current, "gm": gm, "gds": gds, "gain_db": gain,
                      **dict(zip(extra, need(found, *(f"{name}{index}" for name in extra))))})
    return least(gains), table


def run_p5_gain(result, design, folder, corners=None):
    folder = Path(folder) / "p5_gain"
    chosen = [CORNERS[name] for name in (corners or CORNERS)]

    def job(corner):
        return corner, simulate(gain_deck(result, design, corner), folder / corner.name)

    budget = next(item for item in result.budgets if item.row == "gain" and item.unit == "dB")
    values = {"sizing_least_db": budget.value, "sizing_corner": budget.corner,
              "m1_w_um": result.parts["m1"].keys["finger_w"], "cascode_w_um": result.parts["m1_cascode"].keys["w"],
              "vcasn_w_um": result.parts["vcasn"].keys["w"], "vcasn_l_um": result.parts["vcasn"].keys["l"]}
    least_gains = {}
    for corner, found in each(job, chosen):
        (where, gain), table = gain_figures(found, design, ("vcasn", "vxd"))
        least_gains[corner.name] = gain
        values[corner.name] = {"least_db": gain, "at_out": float(where), "points": table}
    if "tt" in least_gains:
        middle = values["tt"]["points"][len(values["tt"]["points"]) // 2]
        values["tt_gm_ngspice"] = middle["gm"]
        values["tt_gm_sizing"] = result.notes["m1_gm_id"] * M1_CURRENT_UNITS * design.iref_ua * 1e-6
    corner, figure = least(least_gains)
    text = ", ".join(f"{name} {gain:.1f} dB" for name, gain in least_gains.items())
    return Run("p5_gain", "P5", corner,
               f"{figure:.1f} dB least over OUT {design.vint - design.swing:.2f} to "
               f"{design.vint + design.swing:.2f} V ({text}); sizing {budget.value:.1f} dB at {budget.corner}",
               "at least 40 dB", figure >= 40.0, values)


def gm_agrees(ngspice_gm, sizing_gm, share=GM_AGREEMENT):
    if not ngspice_gm > 0 or not sizing_gm > 0:
        raise RunError(f"gm of {ngspice_gm:g} and {sizing_gm:g} S cannot be compared")
    return abs(ngspice_gm / sizing_gm - 1) <= share


# ------------------------------------------------------------------ leakage on IN
# The switches on IN stand in a deep n-well guard whose isolated p-well and n-well
# ring are tied to VCM, so no junction on IN has a bias across it.
IN_WELLS = ("vcm", "vcm")
LEAKAGE_OFFSET = 1e-3


def leakage_switches(result):
    """(name, part, state, dummy on the IN side) of every switch with a diffusion on IN."""
    return [("c2_plate", result.parts["c2_plate"].keys, "off"),
            ("caux_plate", result.parts["caux_plate"].keys, "off"),
            ("clr_in", result.parts["clr_switch"].keys, "off"),
            ("c1_in", result.parts["c1_switch"].keys, "on")]


def tg_lines(name, keys, side, other, state, bodies=("0", "vdd")):
    """A transmission gate with its half-size dummies on side, the main gate on or off."""
    w, l = keys["w"], keys["l"]
    on = state == "on"
    clk, clkb = ("vdd", "0") if on else ("0", "vdd")
    well_n, well_p = bodies
    lines = [fet(f"{name}n", side, clk, other, well_n, "n", w, l),
             fet(f"{name}p", side, clkb, other, well_p, "p", w, l)]
    if keys.get("dummy", "both") in ("both", "A"):
        lines += [fet(f"{name}dn", side, clkb, side, well_n, "n", w / 2, l),
                  fet(f"{name}dp", side, clk, side, well_p, "p", w / 2, l)]
    return lines


def leakage_deck(result, design, corner, bodies=IN_WELLS, offset=0.0):
    """Every switch diffusion on IN, with its wells as drawn: at VCM inside a deep n-well guard."""
    lines = header("leakage into IN", corner)
    lines += [f".option gmin={GMIN:g} abstol={ABSTOL:g}",
              f"vdd vdd 0 {corner.vdd:g}", f"vcm vcm 0 {design.vcm:g}", f"vin in vcm dc {offset:g}"]
    names = []
    for name, keys, state in leakage_switches(result):
        side = f"{name}_in"
        other = side if state == "on" else "vcm"
        lines += [f"* {name}, {state}", f"v{name} {side} in dc 0",
                  *tg_lines(name, keys, side, other, state, bodies)]
        names.append(name)
    lines += [".control", "op"]
    lines += [f"let {name} = i(v{name})" for name in names]
    lines += [f"print {' '.join(names)}", ".endc", ".end", ""]
    return "\n".join(lines)


def run_leakage(result, design, folder, bodies=IN_WELLS, offset=LEAKAGE_OFFSET):
    """Leakage with IN held off VCM by the offset row's limit, which biases the junctions on IN."""
    folder = Path(folder) / "leakage"
    corners = [CORNERS["slow"], CORNERS["fast_hot"]]

    def job(corner):
        return corner, simulate(leakage_deck(result, design, corner, bodies, offset), folder / corner.name)

    values, nets = {}, {}
    names = [name for name, _, _ in leakage_switches(result)]
    for corner, found in each(job, corners):
        # i(vname) flows from the switch side into IN, so it is the switch's leakage into IN
        parts = dict(zip(names, (value * 1e15 for value in need(found, *names))))
        nets[corner.name] = sum(parts.values())
        values[corner.name] = {"net_fa": nets[corner.name], "switches_fa": parts}
    corner = max(nets, key=lambda name: abs(nets[name]))
    figure = nets[corner]
    text = ", ".join(f"{name} {net:+.1f} fA" for name, net in nets.items())
    return Run("leakage", "", corner, f"{figure:+.1f} fA net into IN at 85 C with IN {offset * 1e3:g} mV from VCM "
               f"({text}) against the {design.tone_fa:g} fA tone", "below the tone", abs(figure) < design.tone_fa,
               values)


# ------------------------------------------------------------------ DAC offset
def offset_deck(result, design, samples=MC_SAMPLES, seed=MC_SEED):
    """Every sample is its own copy of both pairs; the kit draws each instance's mismatch on its own."""
    corner = CORNERS["tt"]
    lines = header(f"DAC mismatch, {samples} samples, seed {seed}", corner, "tt_mm")
    lines += [f".option seed={seed}", f"vdd vdd 0 {corner.vdd:g}", f"vcm vcm 0 {design.vcm:g}"]
    sink, source = result.parts["dac_sink"].keys, result.parts["dac_source"].keys
    for index in range(samples):
        k = f"s{index}"
        lines += [f"ik{k} vdd kl{k} dc {design.idac:g}",
                  fet(f"kb{k}", f"kl{k}", f"kl{k}", "0", "0", "n", sink["finger_w"], sink["l"]),
                  fet(f"ka{k}", f"kd{k}", f"kl{k}", "0", "0", "n", sink["finger_w"], sink["l"]),
                  f"vk{k} vcm kd{k} dc 0",
                  f"io{k} ol{k} 0 dc {design.idac:g}",
                  fet(f"ob{k}", f"ol{k}", f"ol{k}", "vdd", "vdd", "p", source["finger_w"], source["l"]),
                  fet(f"oa{k}", f"od{k}", f"ol{k}", "vdd", "vdd", "p", source["finger_w"], source["l"]),
                  f"vo{k} od{k} vcm dc 0"]
    lines += [".control", "op"]
    for index in range(samples):
        k = f"s{index}"
        lines += [f"let sink{index} = i(vk{k})", f"let source{index} = i(vo{k})", f"print sink{index} source{index}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def offset_figures(found, design, samples):
    offsets = []
    for index in range(samples):
        sink, source = need(found, f"sink{index}", f"source{index}")
        offsets.append((source - sink) / (2 * design.alpha))
    if len(offsets) < 2:
        raise RunError("a spread needs at least two samples")
    mean = statistics.fmean(offsets)
    sigma = statistics.stdev(offsets)
    greatest = max(offsets, key=abs)
    return {"offsets_a": offsets, "mean_a": mean, "sigma_a": sigma, "three_sigma_a": 3 * sigma,
            "greatest_a": greatest}


def run_dac_offset(result, design, folder, samples=MC_SAMPLES, seed=MC_SEED):
    folder = Path(folder) / "dac_offset"
    found = simulate(offset_deck(result, design, samples, seed), folder)
    values = offset_figures(found, design, samples)
    values.update(samples=samples, seed=seed, full_scale_a=design.full_scale)
    share = 100 * values["three_sigma_a"] / design.full_scale
    figure = (f"3 sigma {values['three_sigma_a'] * 1e12:.1f} pA about a mean of {values['mean_a'] * 1e12:+.1f} pA, "
              f"greatest {values['greatest_a'] * 1e12:+.1f} pA ({share:.2f} % of the "
              f"{design.full_scale * 1e9:.0f} nA full scale), {samples} samples, seed {seed}, tt_mm")
    return Run("dac_offset", "", "tt", figure, "budget line, no row", True, values)


RUNS = [run_p1_filter_noise, run_p5_gain, run_leakage, run_dac_offset]
