"""ngspice runs at the library's corners."""

import math
import os
import re
import shutil
import subprocess
import tomllib

KIT = "ihp-sg13g2"

# corner names of the kit's model libraries
MOS_SECTIONS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}
PASSIVE_SECTIONS = {"typ": "typ", "wcs": "wcs", "bcs": "bcs"}

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b|could not find|no such vector|is not available or has zero length"
                   r"|simulation\(s\) aborted", re.I)

# guard only: a run that hangs this long fails, it never passes
GUARD_SECONDS = 600


class SpiceError(RuntimeError):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    kit = os.path.join(root, KIT)
    if not os.path.isdir(kit):
        raise SpiceError(f"{kit}: no such kit folder")
    return kit


def read_corners(limits_path):
    """Corners of the library, as the locked limits file gives them."""
    with open(limits_path, "rb") as handle:
        data = tomllib.load(handle)
    corners = data.get("corner")
    if not corners:
        raise SpiceError(f"{limits_path}: no [[corner]]")
    if data.get("kit") != KIT:
        raise SpiceError(f"{limits_path}: kit {data.get('kit')!r}, not {KIT}")
    return {corner["name"]: corner for corner in corners}


def corner_header(corner, seed=None):
    """Model sections, temperature and supply of one corner; a seed draws one mismatch sample."""
    models = os.path.join(kit_root(), "libs.tech", "ngspice", "models")
    process = corner.get("process", "tt")
    if process not in MOS_SECTIONS:
        raise SpiceError(f"corner {corner.get('name')}: unknown process {process!r}")
    res = PASSIVE_SECTIONS.get(corner.get("res", "typ"))
    cap = PASSIVE_SECTIONS.get(corner.get("cap", "typ"))
    hbt = PASSIVE_SECTIONS.get(corner.get("hbt", "typ"))
    if res is None or cap is None or hbt is None:
        raise SpiceError(f"corner {corner.get('name')}: unknown res, cap or hbt corner")
    for key in ("vdd", "temp"):
        if not isinstance(corner.get(key), (int, float)):
            raise SpiceError(f"corner {corner.get('name')}: no {key}")
    if seed is not None and (not isinstance(seed, int) or isinstance(seed, bool) or seed < 1):
        raise SpiceError(f"seed {seed!r} is not a whole number of 1 or more")
    end = "" if seed is None else "_mismatch"
    lines = [
        f"* corner {corner['name']}: {process}, {corner['vdd']} V, {corner['temp']} C, res {res}, cap {cap}, hbt {hbt}"
        + ("" if seed is None else f", mismatch seed {seed}"),
        f".lib {models}/cornerMOSlv.lib {MOS_SECTIONS[process]}{end}",
        f".lib {models}/cornerRES.lib res_{res}{end}",
        f".lib {models}/cornerCAP.lib cap_{cap}{end}",
        f".lib {models}/cornerHBT.lib hbt_{hbt}{end}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    if seed is not None:
        lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


def spiceinit():
    osdi = os.path.join(kit_root(), "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        lines.append(f"osdi {osdi}/{name}")
    return "\n".join(lines) + "\n"


def parse_figures(text):
    """Figures printed as 'name = number'; any ngspice error or a garbled figure fails."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if ERROR.search(line):
            raise SpiceError(f"ngspice line {number}: {line.strip()}")
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            figures[name] = float(value)
        except ValueError:
            raise SpiceError(f"ngspice line {number}: {name} = {value} is not a number") from None
        if not math.isfinite(figures[name]):
            raise SpiceError(f"ngspice line {number}: {name} = {value} is not finite")
    return figures


def run(deck, folder, corner, include=(), seed=None):
    """Run one deck at one corner in its own folder and return its printed figures."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(spiceinit())
    title, _, body = deck.partition("\n")
    parts = [title, corner_header(corner, seed)]
    parts += [f".include {os.path.abspath(path)}" for path in include]
    parts.append(body)
    path = os.path.join(folder, "run.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(parts))
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                              text=True, timeout=GUARD_SECONDS)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{path}: ngspice still running after {GUARD_SECONDS} s") from None
    output = done.stdout + done.stderr
    with open(os.path.join(folder, "run.out"), "w") as handle:
        handle.write(output)
    if done.returncode != 0:
        raise SpiceError(f"{path}: ngspice exited {done.returncode}")
    return parse_figures(output)
