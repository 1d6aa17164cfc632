# ----------------------------------------------------------------------------
# cases.py : size case files, read and checked
# ----------------------------------------------------------------------------
from gamutcells import primitives
from gamutcells.case_base import Case, CaseError, check_size, make, read

__all__ = ["Case", "CaseError", "check_size", "load", "make", "read"]


def load(path):
    """Read a case file; every fault in it is a CaseError naming the file, the case and the key."""
    data = read(path)
    found = []
    for kind, entries in data.items():
        if kind not in primitives.KINDS:
            raise CaseError(f"case file {path}: unknown primitive {kind!r}; "
                            f"the primitives are {', '.join(primitives.KINDS)}")
        if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
            raise CaseError(f"case file {path}: {kind} must be a list of [[{kind}]] tables")
        for entry in entries:
            try:
                found.append(make(primitives.KINDS[kind].Case, entry))
            except CaseError as error:
                raise CaseError(f"case file {path}, {error}") from error

    names = [case.cell for case in found]
    duplicates = sorted({name for name in names if names.count(name) > 1})
    if duplicates:
        raise CaseError(f"case file {path}: cells named twice: {duplicates}")
    by_cell = {case.cell: case for case in found}
    for case in found:
        try:
            case.link(by_cell)
        except CaseError as error:
            raise CaseError(f"case file {path}, {error}") from error
    return found
