"""Kit LVS reading of resistor bodies."""

import os
import re
import shutil
import signal
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from functools import lru_cache

from ebterm.charz import ngspice

KINDS = ("rppd", "rsil")
LEFF = "(b+1)*l+(2/kappa*weff+ps)*b"

COLUMNS = ("kitlvs_w_um", "kitlvs_l_um", "kitlvs_ps_um", "kitlvs_b", "kitlvs_squares")

# every note of this reading starts so, which keeps it apart from the tool's own notes
NOTE_PREFIX = "kit LVS"
NO_DEVICE = f"{NOTE_PREFIX} gives no device of its own"
ZERO_WIDTH = f"{NOTE_PREFIX} gives w = 0"
SHARED_PLACE = f"{NOTE_PREFIX} device place fits more than one body"

# A hung run is stopped after this many seconds and counts as a failure
GUARD_SECONDS = 300

# The kit sizes each body by 5 nm for its substrate terminal, and KLayout puts a
# device at the lower left corner of everything it extracted the device from. So a
# device sits 5 nm below and left of its body's bounding box, or further where
# PolyRes runs past the body (up to REACH_UM is accepted).
SUB_SIZING_UM = 0.005
REACH_UM = 1.0
SNAP_UM = 0.0005

MICRONS = 1e6


class KitLvsError(RuntimeError):
    pass


@dataclass
class KitModel:
    kind: str
    kappa: float
    ps_um: float
    width_offset_um: float
    xw_um: float


@dataclass
class Device:
    name: str
    kind: str
    w_um: float
    l_um: float
    ps_um: float
    b: int
    x_um: float
    y_um: float


@dataclass
class Reading:
    w_um: float = None
    l_um: float = None
    ps_um: float = None
    b: int = None
    squares: float = None
    note: str = ""

    def columns(self):
        return dict(zip(COLUMNS, (self.w_um, self.l_um, self.ps_um, self.b, self.squares)))


def kit_root():
    try:
        return ngspice.kit_root()
    except ngspice.SpiceError as error:
        raise KitLvsError(str(error)) from None


def model_library():
    return os.path.join(kit_root(), "libs.tech", "ngspice", "models", "resistors_mod.lib")


def run_lvs_script():
    return os.path.join(kit_root(), "libs.tech", "klayout", "tech", "lvs", "run_lvs.py")


def statements(text):
    """SPICE statements with continuation lines joined and comments dropped."""
    joined = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not joined:
                raise KitLvsError(f"continuation line {raw!r} follows no statement")
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    return joined


def assignments(statement):
    return {name.lower(): value for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", statement)}


def subcircuit(text, kind, where):
    """The .param values, the instance line and the .model values of one subcircuit."""
    params, instance, card = {}, None, None
    inside = False
    for statement in statements(text):
        words = statement.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == kind:
            inside = True
        elif not inside:
            continue
        elif keyword == ".ends":
            break
        elif keyword == ".param":
            params.update(assignments(statement))
        elif keyword == ".model":
            card = assignments(statement)
        elif keyword.startswith("n"):
            instance = statement
    if not inside:
        raise KitLvsError(f"{where}: no .subckt {kind}")
    if instance is None or card is None:
        raise KitLvsError(f"{where}: .subckt {kind} has no r3_cmc instance or no .model card")
    return params, instance, card


def number(values, name, where):
    if name not in values:
        raise KitLvsError(f"{where}: no {name}")
    try:
        return float(values[name])
    except ValueError:
        raise KitLvsError(f"{where}: {name} = {values[name]} is not a number") from None


def model(kind, library=None):
    """kappa, default ps and width offsets of the kit's model for rppd or rsil."""
    if kind not in KINDS:
        raise KitLvsError(f"unknown resistor kind {kind!r}, expected one of {', '.join(KINDS)}")
    library = library or model_library()
    if not os.path.isfile(library):
        raise KitLvsError(f"{library}: no such model library")
    stamp = os.stat(library)
    return read_model(kind, os.path.abspath(library), stamp.st_mtime_ns, stamp.st_size)


@lru_cache(maxsize=None)
def read_model(kind, library, mtime, size):
    with open(library) as handle:
        text = handle.read()
    where = f"{os.path.basename(library)} .subckt {kind}"
    params, instance, card = subcircuit(text, kind, where)

    # check the length formula and the instance wiring
    leff = params.get("leff", "").replace(" ", "")
    if leff != LEFF:
        raise KitLvsError(f"{where}: leff = {leff or 'nothing'}, expected {LEFF}")
    if not re.search(r"\bL\s*=\s*leff\b", instance, re.I) or not re.search(r"\bW\s*=\s*weff\b", instance, re.I):
        raise KitLvsError(f"{where}: the r3_cmc instance does not take L=leff W=weff")

    # read the width offset of weff
    weff = params.get("weff", "").replace(" ", "")
    offset = re.fullmatch(r"w([+-])([0-9.]+(?:e[+-]?\d+)?)", weff, re.I)
    if not offset:
        raise KitLvsError(f"{where}: cannot read weff = {weff or 'nothing'} as w plus an offset")
    sign = 1.0 if offset.group(1) == "+" else -1.0

    # r3_cmc adds its own xw to the width it is given. An ngspice run of rppd
    # w=1u l=3u b=0 at typical gives 840.75 ohm, which is 260 * 3 / 1.012 plus
    # the two 35 ohm ends, so xw counts in um and widens the body a second time.
    return KitModel(kind=kind,
                    kappa=number(params, "kappa", where),
                    ps_um=number(params, "ps", where) * MICRONS,
                    width_offset_um=sign * float(offset.group(2)) * MICRONS,
                    xw_um=number(card, "xw", where + " .model"))


def squares(kind, w_um, l_um, ps_um, b, kit_model=None):
    """Squares the kit model gives for one device, leff over the width r3_cmc uses."""
    if not w_um or w_um <= 0:
        raise KitLvsError(f"{kind} with w = {w_um} um has no squares in the kit model")
    kit_model = kit_model or model(kind)
    weff = w_um + kit_model.width_offset_um
    leff = (b + 1) * l_um + (2 / kit_model.kappa * weff + ps_um) * b
    return leff / (weff + kit_model.xw_um)


def parse_netlist(text, where):
    """rppd and rsil devices of an extracted netlist written with comments."""
    devices = []
    place = None
    circuits = 0

    # join continuation lines
    lines = []
    for line_number, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + raw[1:].strip())
        else:
            lines.append((line_number, raw.strip()))

    # read devices and their places
    for line_number, line in lines:
        spot = f"{where} line {line_number}"
        words = line.split()
        if not words:
            continue
        if line.startswith("*"):
            if words[1:3] == ["device", "instance"]:
                place = device_place(words, spot)
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            circuits += 1
            continue
        if keyword.startswith("."):
            continue
        first_value = next((index for index, word in enumerate(words) if "=" in word), None)
        if first_value is None or first_value < 2:
            raise KitLvsError(f"{spot}: cannot read {line!r}")
        kind = words[first_value - 1].lower()
        if kind not in KINDS:
            place = None
            continue
        if place is None or not words[0].endswith(place[0]):
            raise KitLvsError(f"{spot}: device {words[0]} has no place comment before it")
        if not all("=" in word for word in words[first_value:]):
            raise KitLvsError(f"{spot}: cannot read the parameters of {line!r}")
        values = dict(word.split("=", 1) for word in words[first_value:])
        if values.get("m", "1") != "1":
            raise KitLvsError(f"{spot}: device {words[0]} has m = {values['m']}, so the deck combined devices")
        devices.append(Device(name=words[0], kind=kind,
                              w_um=length_value(values, "w", spot), l_um=length_value(values, "l", spot),
                              ps_um=length_value(values, "ps", spot), b=whole_value(values, "b", spot),
                              x_um=place[1], y_um=place[2]))
        place = None

    # check shape
    if circuits != 1:
        raise KitLvsError(f"{where}: {circuits} circuits, expected the one flat top cell")
    if not re.search(r"^\.ends\b", text, re.I | re.M):
        raise KitLvsError(f"{where}: no .ENDS, so the netlist was cut short")
    return devices


def device_place(words, spot):
    """Name and position from a '* device instance $1 r0 *1 x,y class' comment."""
    if len(words) < 6:
        raise KitLvsError(f"{spot}: cannot read device comment {' '.join(words)!r}")
    point = words[-2].split(",")
    try:
        x, y = (float(value) for value in point)
    except ValueError:
        raise KitLvsError(f"{spot}: cannot read a position in {' '.join(words)!r}") from None
    return words[3], x, y


def length_value(values, name, spot):
    text = values.get(name)
    if text is None or not text.endswith("u"):
        raise KitLvsError(f"{spot}: {name} = {text} is not a length in um")
    try:
        return float(text[:-1])
    except ValueError:
        raise KitLvsError(f"{spot}: {name} = {text} is not a number") from None


def whole_value(values, name, spot):
    try:
        value = float(values.get(name, ""))
    except ValueError:
        raise KitLvsError(f"{spot}: {name} = {values.get(name)} is not a number") from None
    if value != int(value):
        raise KitLvsError(f"{spot}: {name} = {value} is not a whole number")
    return int(value)


def extract(gds, workdir, top=None):
    """Run the kit's LVS deck on one GDS (one named cell of it, if given) and return its rppd and rsil devices."""
    if not os.path.isfile(gds):
        raise KitLvsError(f"{gds}: no such GDS file")
    script = run_lvs_script()
    if not os.path.isfile(script):
        raise KitLvsError(f"{script}: the kit's LVS runner is missing")
    if shutil.which("klayout") is None:
        raise KitLvsError("klayout is not on PATH, so the kit's LVS deck cannot run")

    # The kit's runner hands paths to a shell unquoted, so a blank in the
    # folder name would split them.
    workdir = os.path.abspath(workdir)
    if re.search(r"\s", workdir):
        raise KitLvsError(f"{workdir!r}: the kit's LVS runner cannot use a folder whose name holds a blank")

    # copy the layout under a fixed name and drop stale results
    os.makedirs(workdir, exist_ok=True)
    layout = os.path.join(workdir, "layout.gds")
    netlist = os.path.join(workdir, "layout_extracted.cir")
    shutil.copyfile(gds, layout)
    if os.path.exists(netlist):
        os.remove(netlist)

    # run net-only without any merging of devices
    command = [sys.executable, script, "--layout=layout.gds", "--run_dir=.", "--net_only",
               "--no_simplify", "--no_series_res", "--no_parallel_res", "--spice_comments"]
    if top:
        command.append(f"--topcell={top}")
    output = run_guarded(command, workdir, gds)
    with open(os.path.join(workdir, "run.out"), "w") as handle:
        handle.write(output)

    # read the netlist
    if not os.path.isfile(netlist):
        raise KitLvsError(f"the kit's LVS deck wrote no netlist for {gds}")
    with open(netlist) as handle:
        return parse_netlist(handle.read(), os.path.basename(gds) + " kit netlist")


def run_guarded(command, folder, gds):
    # Start the run in its own session so that a timeout also stops the
    # klayout that the kit's runner starts through a shell.
    process = subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                               text=True, start_new_session=True)
    try:
        output, _ = process.communicate(timeout=GUARD_SECONDS)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        raise KitLvsError(f"the kit's LVS deck ran longer than {GUARD_SECONDS} s on {gds}") from None
    if process.returncode != 0:
        lines = output.strip().splitlines()
        tail = [line for line in lines if "Error" in line and "|" not in line] or lines[-4:]
        raise KitLvsError(f"the kit's LVS deck stopped with exit code {process.returncode} on {gds}: "
                          + " | ".join(line.strip() for line in tail))
    return output


def extract_each(runs, workers=2):
    """Extract (gds, workdir) pairs in parallel; a failed run gives its error in place of devices."""
    def one(run):
        try:
            return extract(*run)
        except KitLvsError as error:
            return error

    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        return list(pool.map(one, runs))


def corner_offset(body, device):
    xs = [x for x, _ in body.polygon]
    ys = [y for _, y in body.polygon]
    return min(xs) - device.x_um - SUB_SIZING_UM, min(ys) - device.y_um - SUB_SIZING_UM


def match(bodies, devices):
    """The kit's reading of every body, each device placed on its body by geometry."""
    for body in bodies:
        if body.kind not in KINDS:
            raise KitLvsError(f"body of kind {body.kind!r} cannot be matched, expected one of {', '.join(KINDS)}")
    claims = {index: [] for index in range(len(bodies))}
    shared = set()

    # list the bodies each device can sit on
    reach = {}
    for position, device in enumerate(devices):
        near = []
        for index, body in enumerate(bodies):
            if body.kind != device.kind:
                continue
            dx, dy = corner_offset(body, device)
            if -SNAP_UM <= dx <= REACH_UM and -SNAP_UM <= dy <= REACH_UM:
                near.append((index, abs(dx) <= SNAP_UM and abs(dy) <= SNAP_UM))
        if not near:
            raise KitLvsError(f"kit LVS device {device.name} ({device.kind}) at ({device.x_um:g}, {device.y_um:g}) "
                              "lies on none of the bodies")
        reach[position] = near

    # place devices that sit exactly at one body's corner
    loose = []
    for position, near in reach.items():
        exact = [index for index, on_corner in near if on_corner]
        if len(exact) == 1:
            claims[exact[0]].append(devices[position])
        elif exact:
            shared.update(exact)
        else:
            loose.append(position)

    # place the rest on bodies that hold no device yet
    for position in loose:
        free = [index for index, _ in reach[position] if not claims[index]]
        if len(free) == 1:
            claims[free[0]].append(devices[position])
        elif free:
            shared.update(free)
        else:
            for index, _ in reach[position]:
                claims[index].append(devices[position])

    # read each body
    readings = []
    models = {}
    for index, body in enumerate(bodies):
        own = claims[index]
        if len(own) != 1:
            note = SHARED_PLACE if index in shared else NO_DEVICE
            if len(own) > 1:
                note = f"{NOTE_PREFIX} gives {len(own)} devices on one body"
            readings.append(Reading(note=note))
            continue
        device, = own
        reading = Reading(w_um=device.w_um, l_um=device.l_um, ps_um=device.ps_um, b=device.b)
        if device.w_um <= 0:
            reading.note = ZERO_WIDTH
        else:
            if device.kind not in models:
                models[device.kind] = model(device.kind)
            reading.squares = squares(device.kind, device.w_um, device.l_um, device.ps_um, device.b,
                                      models[device.kind])
        readings.append(reading)
    return readings
