# ----------------------------------------------------------------------------
# case_base.py : the size case, its keys and its file
# ----------------------------------------------------------------------------
import dataclasses
import sys
import tomllib
import typing
from pathlib import Path

from gamutcells import tech


class CaseError(ValueError):
    """A case file or case that cannot be built."""


class Case:
    """What every size case has: a name, a kind and the cell it becomes.

    Each primitive module subclasses this as a dataclass whose annotations
    give the type of every key a case may set.
    """

    kind = "case"

    @property
    def cell(self):
        return f"gc_{self.kind}_{self.name}"

    @property
    def module(self):
        """The primitive module whose Case this is, which builds and netlists it."""
        return sys.modules[type(self).__module__]

    def fail(self, key, message):
        raise CaseError(f"{self.kind} {self.name}, key {key}: {message}")

    def check(self):
        return self

    def link(self, by_cell):
        """Check what this case names in other cases of its file."""


# ------------------------------------------------------------------ key types
NAMES = {float: ("a number", "numbers"), int: ("a whole number", "whole numbers"),
         str: ("a string", "strings"), bool: ("true or false", "true or false values")}


def _type_name(kind):
    if typing.get_origin(kind) is list:
        (item,) = typing.get_args(kind)
        return f"a list of {NAMES[item][1]}"
    return NAMES[kind][0]


def _fits(value, kind):
    origin = typing.get_origin(kind)
    if origin is list:
        (item,) = typing.get_args(kind)
        return isinstance(value, list) and all(_fits(element, item) for element in value)
    if kind is float:
        return isinstance(value, (int, float)) and not isinstance(value, bool)
    if kind is int:
        return isinstance(value, int) and not isinstance(value, bool)
    return isinstance(value, kind)


def make(kind_class, entry):
    """One case from a case-file table; every fault is a CaseError naming the case and key."""
    name = entry.get("name")
    label = f"{kind_class.kind} {name if isinstance(name, str) else '(unnamed)'}"
    hints = typing.get_type_hints(kind_class)
    fields = {item.name: item for item in dataclasses.fields(kind_class)}

    for key in entry:
        if key not in fields:
            known = ", ".join(fields)
            raise CaseError(f"{label}, key {key}: unknown key; a {kind_class.kind} case takes {known}")
    for key, item in fields.items():
        required = item.default is dataclasses.MISSING and item.default_factory is dataclasses.MISSING
        if required and key not in entry:
            raise CaseError(f"{label}, key {key}: missing, and it has no default")
    for key, value in entry.items():
        if not _fits(value, hints[key]):
            raise CaseError(f"{label}, key {key}: must be {_type_name(hints[key])}, not {value!r}")

    values = {key: float(value) if hints[key] is float else value for key, value in entry.items()}
    return kind_class(**values).check()


def check_size(case, w_key, l_key, fingers_key="fingers"):
    """The length, fingers and finger width of one device of a case against the kit's minimums."""
    w, l = getattr(case, w_key), getattr(case, l_key)
    fingers = getattr(case, fingers_key) if fingers_key else 1
    if fingers < 1:
        case.fail(fingers_key, f"must be at least 1, not {fingers}")
    if l < tech.MIN_L - 1e-9:
        case.fail(l_key, f"L = {l} um is below the {tech.MIN_L} um minimum")
    if w / fingers < tech.MIN_W - 1e-9:
        case.fail(w_key, f"finger width {w / fingers:.3f} um is below the {tech.MIN_W} um minimum")


# ------------------------------------------------------------------ files
def read(path):
    """The tables of a case file after its kit is checked; a file that cannot be read is a CaseError."""
    path = Path(path)
    if not path.is_file():
        raise CaseError(f"case file {path} does not exist")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CaseError(f"case file {path} cannot be read: {error}") from error
    kit = data.pop("kit", None)
    if kit != tech.KIT:
        raise CaseError(f"case file {path}, key kit: names kit {kit!r}; only {tech.KIT} is on this machine")
    return data
