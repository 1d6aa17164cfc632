# ----------------------------------------------------------------------------
# cases.py : size cases of the primitives, read and checked
# ----------------------------------------------------------------------------
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from gamutcells import tech


class CaseError(ValueError):
    """A case file or case that cannot be built."""


class Case:
    """What every size case has: a name, a kind and the cell it becomes."""

    @property
    def cell(self):
        return f"gc_{self.kind}_{self.name}"


# ------------------------------------------------------------------ mirror
@dataclass
class MirrorCase(Case):
    name: str
    type: str
    unit_w: float
    unit_l: float
    cascode_w: float
    cascode_l: float
    fingers: int = 1
    input_units: int = 1
    output_units: list = field(default_factory=lambda: [1, 1])
    dummies: int = 1
    wide_swing: bool = False
    bias_w: float = 0.0
    bias_l: float = 0.0

    kind = "mirror"


    def check(self):
        if self.type not in ("n", "p"):
            raise CaseError(f"mirror {self.name}: type must be n or p, not {self.type!r}")
        if len(self.output_units) != 2:
            raise CaseError(f"mirror {self.name}: the mirror has two output branches, "
                            f"so output_units needs two counts, not {self.output_units}")
        for count in [self.input_units, *self.output_units]:
            if not isinstance(count, int) or count < 1:
                raise CaseError(f"mirror {self.name}: unit counts must be whole numbers of at least 1")
        if not isinstance(self.dummies, int) or self.dummies < 1:
            raise CaseError(f"mirror {self.name}: at least one dummy is needed at each end")
        if self.wide_swing and (self.bias_w <= 0 or self.bias_l <= 0):
            self.bias_w = self.unit_w
            self.bias_l = 4 * self.unit_l
        _size(self.name, self.unit_w, self.unit_l, self.fingers)
        _size(self.name, self.cascode_w, self.cascode_l, self.fingers)
        if self.wide_swing:
            _size(self.name, self.bias_w, self.bias_l, self.fingers)
        return self


# ------------------------------------------------------------------ pair
@dataclass
class PairCase(Case):
    name: str
    type: str
    finger_w: float
    l: float
    fingers: int = 2
    dummies: int = 1
    first: str = "A"

    kind = "pair"


    def check(self):
        if self.type not in ("n", "p"):
            raise CaseError(f"pair {self.name}: type must be n or p, not {self.type!r}")
        if not isinstance(self.fingers, int) or self.fingers < 2 or self.fingers % 2:
            raise CaseError(f"pair {self.name}: the ABBA pattern needs an even finger count a side "
                            f"of at least 2, not {self.fingers}")
        if self.first not in ("A", "B"):
            raise CaseError(f"pair {self.name}: first side must be A or B, not {self.first!r}")
        if not isinstance(self.dummies, int) or self.dummies < 1:
            raise CaseError(f"pair {self.name}: at least one dummy is needed at each end")
        _size(self.name, self.finger_w, self.l, 1)
        return self


# ------------------------------------------------------------------ switch
@dataclass
class SwitchCase(Case):
    name: str
    type: str
    w: float
    l: float
    fingers: int = 1
    dummy: str = "both"

    kind = "switch"


    def check(self):
        if self.type not in ("n", "p", "tg"):
            raise CaseError(f"switch {self.name}: type must be n, p or tg, not {self.type!r}")
        if self.dummy not in ("A", "B", "both"):
            raise CaseError(f"switch {self.name}: dummy side must be A, B or both, not {self.dummy!r}")
        _size(self.name, self.w, self.l, self.fingers)
        dummy_fingers = self.fingers // 2 if self.fingers % 2 == 0 else self.fingers
        if self.w / 2 / dummy_fingers < tech.MIN_W - 1e-9:
            raise CaseError(f"switch {self.name}: the half-size dummy finger of {self.w / 2 / dummy_fingers:.3f} um "
                            f"is below the {tech.MIN_W} um minimum")
        return self


# ------------------------------------------------------------------ MiM array
@dataclass
class MimCase(Case):
    name: str
    unit_w: float
    unit_l: float
    units: list = field(default_factory=lambda: [1, 8])
    dummy_rings: int = 1

    kind = "mim"


    def check(self):
        for side in (self.unit_w, self.unit_l):
            if not tech.MIM_MIN_SIDE - 1e-9 <= side <= tech.MIM_MAX_SIDE + 1e-9:
                raise CaseError(f"mim {self.name}: unit side {side} um is outside "
                                f"{tech.MIM_MIN_SIDE} to {tech.MIM_MAX_SIDE} um")
        if not isinstance(self.units, list) or len(self.units) != 2:
            raise CaseError(f"mim {self.name}: the array has two groups, so units needs two counts, not {self.units}")
        for count in self.units:
            if not isinstance(count, int) or count < 1:
                raise CaseError(f"mim {self.name}: unit counts must be whole numbers of at least 1, not {count}")
        if sum(count % 2 for count in self.units) > 1:
            raise CaseError(f"mim {self.name}: at most one group may have an odd unit count, "
                            f"or no common centroid exists ({self.units})")
        if not isinstance(self.dummy_rings, int) or self.dummy_rings < 1:
            raise CaseError(f"mim {self.name}: at least one ring of dummy units is needed")
        return self


# ------------------------------------------------------------------ guard
@dataclass
class GuardCase(Case):
    name: str
    enclose: str
    ring: str = "p"
    deep_nwell: bool = False
    spacing: float = 1.0
    sensitive: list = field(default_factory=list)

    kind = "guard"


    @property
    def ring_cell(self):
        return f"gc_guard_ring_{self.name}"

    def check(self):
        if self.ring not in ("p", "n"):
            raise CaseError(f"guard {self.name}: ring must be p (p+ tap) or n (n+ tap in n-well), not {self.ring!r}")
        if self.spacing < 0.5:
            raise CaseError(f"guard {self.name}: spacing {self.spacing} um is below the 0.5 um least")
        if self.deep_nwell and self.ring != "p":
            raise CaseError(f"guard {self.name}: a deep n-well enclosure takes a p+ outer ring")
        return self


def _size(name, w, l, fingers):
    if not isinstance(fingers, int) or fingers < 1:
        raise CaseError(f"{name}: fingers must be a whole number of at least 1, not {fingers}")
    if l < tech.MIN_L - 1e-9:
        raise CaseError(f"{name}: L = {l} um is below the {tech.MIN_L} um minimum")
    if w / fingers < tech.MIN_W - 1e-9:
        raise CaseError(f"{name}: finger width {w / fingers:.3f} um is below the {tech.MIN_W} um minimum")


KINDS = {"mirror": MirrorCase, "pair": PairCase, "switch": SwitchCase, "mim": MimCase, "guard": GuardCase}


def load(path):
    """Read a case file; every fault in it is a CaseError naming the file."""
    path = Path(path)
    if not path.is_file():
        raise CaseError(f"case file {path} does not exist")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CaseError(f"case file {path} cannot be read: {error}") from error
    kit = data.pop("kit", None)
    if kit != tech.KIT:
        raise CaseError(f"case file {path} names kit {kit!r}; only {tech.KIT} is on this machine")

    cases = []
    for kind, entries in data.items():
        if kind not in KINDS:
            raise CaseError(f"case file {path}: unknown primitive {kind!r}")
        if not isinstance(entries, list):
            raise CaseError(f"case file {path}: {kind} must be a list of [[{kind}]] tables")
        for entry in entries:
            try:
                case = KINDS[kind](**entry)
            except TypeError as error:
                raise CaseError(f"case file {path}: {kind} {entry.get('name', '?')}: {error}") from error
            cases.append(case.check())

    names = [case.cell for case in cases]
    duplicates = sorted({name for name in names if names.count(name) > 1})
    if duplicates:
        raise CaseError(f"case file {path}: cells named twice: {duplicates}")
    by_cell = {case.cell: case for case in cases}
    for case in cases:
        if case.kind == "guard" and case.enclose not in by_cell:
            raise CaseError(f"guard {case.name} encloses {case.enclose}, which no case builds")
    return cases
