"""Kit resistor PCells as resistor cases."""

import argparse
import os
import shutil
import sys
import tempfile
from dataclasses import dataclass

import klayout.db as db

from ebterm.res import kitlvs

KINDS = ("rppd", "rsil")

# the rsil PCell draws straight bodies only
BENDS = {"rppd": True, "rsil": False}


class PcellError(ValueError):
    pass


@dataclass(frozen=True)
class Pcell:
    kind: str
    w_um: float
    l_um: float
    b: int

    @property
    def name(self):
        return f"pcell_{self.kind}_w{tag(self.w_um)}_l{tag(self.l_um)}_b{self.b}"


def tag(value):
    return f"{value:g}".replace(".", "p")


def read_list(path):
    """PCell cases, one 'kind w_um l_um b' line each."""
    if not os.path.isfile(path):
        raise PcellError(f"{path}: no such PCell list")
    cases = []
    with open(path) as handle:
        for number, raw in enumerate(handle, 1):
            line = raw.split("#", 1)[0].strip()
            if not line:
                continue
            where = f"{path}:{number}"
            words = line.split()
            if len(words) != 4 or words[0] not in KINDS:
                raise PcellError(f"{where}: expected 'kind w_um l_um b' with kind rppd or rsil, got {line!r}")
            try:
                width, length, bends = float(words[1]), float(words[2]), int(words[3])
            except ValueError:
                raise PcellError(f"{where}: {line!r} has a value that is not a number") from None
            if width <= 0 or length <= 0 or bends < 0:
                raise PcellError(f"{where}: sizes must be positive and b at least 0")
            if bends and not BENDS[words[0]]:
                raise PcellError(f"{where}: the {words[0]} PCell has no bends")
            cases.append(Pcell(words[0], width, length, bends))
    if not cases:
        raise PcellError(f"{path}: no PCell cases")
    names = [case.name for case in cases]
    if len(names) != len(set(names)):
        raise PcellError(f"{path}: a case is listed twice")
    return cases


def load_library():
    """Register the kit's SG13_dev PCell library in this Python."""
    if db.Library.library_by_name("SG13_dev") is not None:
        return
    python = os.path.join(kitlvs.kit_root(), "libs.tech", "klayout", "python")
    for folder in (python, os.path.join(python, "pycell4klayout-api", "source", "python")):
        if not os.path.isdir(folder):
            raise PcellError(f"{folder}: the kit's PCell code is missing")
        if folder not in sys.path:
            sys.path.append(folder)

    # The kit's loader writes preprocessed modules under fixed names in the
    # temporary folder and deletes them after import, so parallel runs race.
    # Give this process a folder of its own for the import.
    saved = tempfile.tempdir
    tempfile.tempdir = tempfile.mkdtemp(prefix="sg13g2-pcells-")
    try:
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    finally:
        shutil.rmtree(tempfile.tempdir, ignore_errors=True)
        tempfile.tempdir = saved
    if db.Library.library_by_name("SG13_dev") is None:
        raise PcellError("the kit's PCell code loaded but SG13_dev is not registered")


def draw(case, path):
    """GDS with the case's PCell alone, flattened into top cell RES."""
    load_library()
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("RES")
    params = {"w": f"{case.w_um:g}u", "l": f"{case.l_um:g}u"}
    if BENDS[case.kind]:
        params["b"] = str(case.b)
    pcell = layout.create_cell(case.kind, "SG13_dev", params)
    if pcell is None:
        raise PcellError(f"SG13_dev has no {case.kind} PCell")
    top.insert(db.CellInstArray(pcell.cell_index(), db.Trans())).flatten()
    layout.cleanup()
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    layout.write(path)
    return path


def schematic_squares(case):
    """The PCell's own parameters through the kit model, at its default poly space."""
    model = kitlvs.model(case.kind)
    return kitlvs.squares(case.kind, case.w_um, case.l_um, model.ps_um if case.b else 0.0, case.b, model)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ebterm.res.pcells",
                                     description="Draw every PCell case of a list into GDS files.")
    parser.add_argument("list", help="tests/cases/pcells.txt")
    parser.add_argument("-o", "--output", default=os.path.join("build", "res", "pcells"))
    args = parser.parse_args(argv)
    try:
        cases = read_list(args.list)
        for case in cases:
            path = draw(case, os.path.join(args.output, case.name + ".gds"))
            print(f"pcells: {case.name}: {path}, schematic {schematic_squares(case):.4f} squares")
    except (PcellError, kitlvs.KitLvsError, OSError) as error:
        print(f"pcells: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
