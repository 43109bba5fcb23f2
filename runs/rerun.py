# ----------------------------------------------------------------------------
# rerun.py : signoff run folders simulated again with an edit
# ----------------------------------------------------------------------------
# signoff sim leaves each corner's deck and cells in its run folder. A copy of
# that folder is edited and run in plain ngspice with signoff's own
# .spiceinit, then measured by the bench's own post.

import argparse
import csv
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

ROOT       = Path(__file__).resolve().parent.parent
CONFIG     = "signoff/lna.toml"
TIME_LIMIT = 600
JOBS       = 3


class RunError(Exception):
    pass


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

def run_options(description, *flags):
    # the corners and netlist shared by every run script, plus its own switches
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--corner", help="these corners, with commas between them")
    parser.add_argument("--schematic", action="store_true", help="simulate the schematic of lna_core")
    for flag, help_text in flags:
        parser.add_argument(flag, action="store_true", help=help_text)
    options = parser.parse_args()
    corners = options.corner.split(",") if options.corner else None
    return options, corners, "".join(f" {argument}" for argument in sys.argv[1:])


def configuration():
    config = tomllib.loads((ROOT / CONFIG).read_text())
    limits = tomllib.loads((ROOT / config["include"]).read_text())
    return config, limits


def locked_corners():
    # The included limits file is the locked one, so its corners are the four
    # that every row holds; lna.toml's own crossing is left out.
    _, limits = configuration()
    corners = {corner["name"]: corner for corner in limits.get("corner", [])}
    if not corners:
        raise RunError(f"the limits included by {CONFIG} name no corners")
    return corners


def chosen_corners(names=None):
    # the locked corners by name, all of them unless some are named
    locked = locked_corners()
    names = names or list(locked)
    unknown = [name for name in names if name not in locked]
    if unknown:
        raise RunError(f"{', '.join(unknown)} is not a locked corner of {CONFIG}")
    return {name: locked[name] for name in names}


def bench_names():
    config, limits = configuration()
    return [bench["name"] for bench in limits.get("bench", []) + config.get("bench", [])]


def row_figures():
    config, limits = configuration()
    return {spec["name"]: spec["figure"] for spec in limits.get("spec", []) + config.get("spec", [])}


def post_command(bench):
    config, limits = configuration()
    found = [entry for entry in limits.get("bench", []) + config.get("bench", []) if entry["name"] == bench]
    if len(found) != 1 or "post" not in found[0]:
        raise RunError(f"{CONFIG} has no bench {bench} with a post")
    command = shlex.split(found[0]["post"])
    if command[:1] != ["python3"]:
        raise RunError(f"the post of {bench} is not a Python module: {found[0]['post']}")
    return [sys.executable, *command[1:]]


# ----------------------------------------------------------------------------
# signoff sim
# ----------------------------------------------------------------------------

def signoff_sim(benches, corners, out, at=None, schematic=False, jobs=JOBS):
    command = ["signoff", "sim", CONFIG, *benches, "--corner", ",".join(corners), "--samples", "0",
               "-j", str(jobs)]
    if schematic:
        command.append("--schematic")
    for name, values in (at or {}).items():
        command += ["--at", f"{name}={','.join(f'{value:g}' for value in values)}"]
    command += ["--out", str(out.relative_to(ROOT))]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)

    # signoff sim exits 1 whenever a row misses somewhere, and rows are not
    # judged here, so only the presence of its results is checked.
    if not (out / "spec" / "values.csv").is_file():
        raise RunError(f"{' '.join(command)} left no spec/values.csv\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return " ".join(command)


def signoff_values(out):
    # values.csv holds rows, so each is mapped back to the figure it reads
    figures = row_figures()
    path = out / "spec" / "values.csv"
    values = {}
    with path.open(newline="") as file:
        reader = csv.DictReader(file)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise RunError(f"{path} lacks the columns row, where, value and netlist")
        for record in reader:
            if record["row"] not in figures:
                raise RunError(f"{path} holds row {record['row']}, which {CONFIG} does not define")
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise RunError(f"{path}: {record['row']} at {record['where']} reads {record['value']!r}") from None
            if not math.isfinite(value):
                raise RunError(f"{path}: {record['row']} at {record['where']} is {value}")
            corner, *settings = record["where"].split()
            point = tuple(sorted((name, float(text)) for name, text in
                                 (setting.split("=", 1) for setting in settings)))
            values.setdefault((corner, point), {})[figures[record["row"]]] = value
    if not values:
        raise RunError(f"{path} holds no values")
    return values


def core_netlist(out):
    # values.csv calls every row schematic while cgm_bias is, so the cells of
    # each run folder tell which netlist of lna_core ran
    kinds = set()
    for cells in sorted(out.glob("spec/*/*/cells.spice")):
        text = cells.read_text()
        if re.search(r"(?m)^\* lna_core, extracted by Magic$", text):
            kinds.add("extracted")
        elif re.search(r"(?m)^\* lna_core$", text):
            kinds.add("schematic")
        else:
            raise RunError(f"{cells} does not say which netlist of lna_core it holds")
    if len(kinds) != 1:
        raise RunError(f"the run folders under {out} hold {' and '.join(sorted(kinds)) or 'no'} lna_core")
    return kinds.pop()


def run_folders(out, bench, corners):
    folders = {}
    for corner in corners:
        folder = out / "spec" / bench / corner
        for name in ("run.sp", "cells.spice"):
            if not (folder / name).is_file():
                raise RunError(f"signoff sim left no {name} for {bench} at {corner} in {folder}")
        folders[corner] = folder
    return folders


def signoff_runs(bench, corners, out, outputs, jobs=JOBS):
    command = signoff_sim([bench], corners, out, jobs=jobs)
    folders = run_folders(out, bench, corners)
    for corner, folder in folders.items():
        missing = [name for name in outputs if not (folder / name).is_file()]
        if missing:
            raise RunError(f"signoff sim left no {', '.join(missing)} for {bench} at {corner} in {folder}")
    return folders, command


# ----------------------------------------------------------------------------
# Reruns
# ----------------------------------------------------------------------------

def deck_inputs(folder):
    deck = (folder / "run.sp").read_text()
    names = ["run.sp"]
    for target in re.findall(r"(?im)^\s*\.include\s+['\"]?([^\s'\"]+)", deck):
        if not Path(target).is_absolute():
            names.append(target)
    return names


def spice_init(folder):
    # signoff keeps one .spiceinit for the whole call, beside spec/
    path = folder.parent.parent.parent / "spice" / ".spiceinit"
    if not path.is_file() or not re.search(r"(?m)^set ngbehavior=hsa\b", path.read_text()):
        raise RunError(f"no signoff .spiceinit with the simulator's compatibility mode at {path}")
    return path.read_text()


def run_copy(folder, target, edits, post):
    shutil.rmtree(target, ignore_errors=True)
    target.mkdir(parents=True)

    # Only the deck and the files it includes are copied, so a run that
    # writes nothing cannot be read as signoff's.
    for name in deck_inputs(folder):
        if not (folder / name).is_file():
            raise RunError(f"{folder} lacks {name}, which run.sp includes")
        (target / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(folder / name, target / name)
    for name, edit in edits.items():
        path = target / name
        path.write_text(edit(path.read_text()))
    (target / ".spiceinit").write_text(spice_init(folder))

    # The post's numerical libraries start a thread for each core, so they are
    # held to one, as ngspice is.
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(target), SIGNOFF_DIR=str(target),
                       OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1", MKL_NUM_THREADS="1")
    steps = [(["ngspice", "-b", "run.sp"], target), (post, ROOT)]
    for command, place in steps:
        try:
            run = subprocess.run(command, cwd=place, env=environment, capture_output=True,
                                 text=True, timeout=TIME_LIMIT)
        except subprocess.TimeoutExpired:
            raise RunError(f"{' '.join(command)} timed out in {target}") from None
        (target / ("post.log" if command is post else "run.log")).write_text(run.stdout + run.stderr)
        if run.returncode != 0:
            raise RunError(f"{' '.join(command)} failed in {target}\n{run.stdout[-1500:]}{run.stderr[-1500:]}")
    return run.stdout


def rerun(folder, target, edits, post):
    return run_copy(folder, target, edits, [sys.executable, "-m", "rfmeasure.post", *post])


def post_figures(text, where):
    figures = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match is None:
            raise RunError(f"unparsed line from the post in {where}: {line!r}")
        try:
            value = float(match[2])
        except ValueError:
            raise RunError(f"unreadable {match[1]} = {match[2]} in {where}") from None
        if not math.isfinite(value):
            raise RunError(f"{match[1]} = {value} in {where}")
        figures[match[1]] = value
    if not figures:
        raise RunError(f"the post printed no figures in {where}")
    return figures


def rerun_bench(folder, target, edits, bench):
    return post_figures(run_copy(folder, target, edits, post_command(bench)), target)


def rerun_all(jobs, simulate, workers=JOBS):
    # jobs maps a key to the arguments of simulate, run workers at a time
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(simulate, *arguments): key for key, arguments in jobs.items()}
        try:
            return {futures[future]: future.result() for future in as_completed(futures)}
        except BaseException:
            for future in futures:
                future.cancel()
            raise


# ----------------------------------------------------------------------------
# Gate estimates inside the drawn core
# ----------------------------------------------------------------------------
# The kit's nfet_01v8 has no gate resistance and Magic extracts no
# inductance, so both are placed on a copy of the extracted netlist.

NFET          = "sky130_fd_pr__nfet_01v8"
MIM           = "sky130_fd_pr__cap_mim_m3_1"
POLY_RESISTOR = "sky130_fd_pr__res_high_po"
FINGER_WIDTH  = 1.5      # um
GATE_LENGTH   = 0.15     # um
FINGERS       = 320


@dataclass(frozen=True)
class Device:
    name: str
    gate: str
    terminal: str


@dataclass(frozen=True)
class Finger:
    subckt: str
    index: int
    drain: str
    gate: str
    source: str
    count: float
    width: float
    length: float


M1 = Device("M1", "rfg", "deg")
M2 = Device("M2", "vcas", "drain")

# cascode bypass, two halves behind their damping resistors
BYPASS_FINGERS = 120
BYPASS_WIDTH   = 5.0     # um
BYPASS_LENGTH  = 1.0     # um
BYPASS_RETURN  = "vss_in"
BYPASS_DAMPING = 25.0    # ohm, both halves together


# ----------------------------------------------------------------------------
# Drawn gate path
# ----------------------------------------------------------------------------
# Third drawing, measured on build/layout/lna_core.gds by
# runs/gate_geometry.py. Measure again after a redraw. x runs along the
# rows, in um from the cell's origin, and offsets are from an island's gate
# track (gate 6).

ISLANDS        = 20
BAR_FINGERS    = 8
NECK_LENGTH    = 0.11     # um, poly from the diffusion edge to the contact head
NECK_WIDTH     = 0.15
HEAD_LENGTH    = 0.08     # um, head poly from the neck to the licon's edge
HEAD_WIDTH     = 0.33
BAR_WIDTH      = 0.26     # um, metal 1 gate bar
BAR_SPAN       = (-3.08, 4.52)
LOWER_CONTACTS = [0.96 * n - 2.88 for n in range(BAR_FINGERS)]   # even fingers
UPPER_CONTACTS = [0.96 * n - 2.40 for n in range(BAR_FINGERS)]   # odd fingers
FEED_VIA1      = 1        # cuts under the gate track, a bar
PLATE_VIA1     = 23       # M2's upper bar into the vcas plate
VIA2_CUTS      = 1        # a bar to its track, and M2's track to the plate
VIA3_CUTS      = 2        # an M1 track to the rfg bus
TRACK_WIDTH    = 0.4      # um, metal 3
TRACK_RUN      = {"M1": 0.625, "M2": 2.05}   # um of track in a bar's path
TRACKS         = ([16.305 + 9.35 * k for k in range(10)]
                  + [119.155 + 9.35 * k for k in range(10)])

# rfg: 0.9 um metal 4 bus, fed by Cc's three drops (3 um, then 1 um wide)
BUS            = [(12.85, 208.2, 0.9)]
DROPS          = [49.76, 81.82, 136.64]
DROP_SQUARES   = 0.595 / 3.0 + 8.15 / 1.0

# vcas: metal 2 plate over M2's row, wider under Cb and over Mr2's bridge,
# fed at its west lane and east riser by the bypass's two damped halves
PLATE          = [(1.2, 13.225, 0.725), (13.225, 17.295, 0.3), (17.295, 96.365, 1.125),
                  (96.365, 104.2, 0.3), (104.2, 104.975, 1.525), (104.975, 116.075, 1.085),
                  (116.075, 116.85, 1.525), (116.85, 124.685, 0.3), (124.685, 203.755, 1.125),
                  (203.755, 217.015, 0.3)]
PLATE_FEEDS    = [(1.2, 5.1 / 0.8), (217.015, 5.525 / 0.8)]   # x, squares of lane or riser

# Magic tech file, extraction style ngspice() and its high-end corner, in
# ohm/sq and ohm a cut
SHEET = {"typical": {"poly": 48.2, "metal1": 0.125, "metal2": 0.125, "metal3": 0.047, "metal4": 0.047},
         "high":    {"poly": 55.8, "metal1": 0.145, "metal2": 0.145, "metal3": 0.056, "metal4": 0.056}}
CUT   = {"typical": {"licon": 152.0, "mcon": 9.3,  "via1": 4.5,  "via2": 3.41, "via3": 3.41},
         "high":    {"licon": 252.0, "mcon": 23.0, "via1": 15.0, "via2": 8.0,  "via3": 8.0}}

assert ISLANDS * 2 * BAR_FINGERS == FINGERS and len(TRACKS) == ISLANDS


def resistance_level(corner):
    # Only the high corner's poly and contact values are given, so the low
    # resistance corners keep the typical ones.
    return "high" if corner.get("res") == "high" else "typical"


def gates_net(device):
    return f"{device.name.lower()}_gates"


def finger_terms(level):
    sheet, cut = SHEET[level]["poly"], CUT[level]
    return {"channel": sheet * FINGER_WIDTH / (3 * GATE_LENGTH),
            "neck":    sheet * NECK_LENGTH / NECK_WIDTH,
            "head":    sheet * HEAD_LENGTH / HEAD_WIDTH,
            "licon":   cut["licon"],
            "mcon":    cut["mcon"]}


def squares(pieces, start, end):
    # Overlapping pieces (x1, x2, width) add their widths.
    low, high = sorted((start, end))
    edges = sorted({low, high} | {x for piece in pieces for x in piece[:2] if low < x < high})
    total = 0.0
    for left, right in zip(edges, edges[1:]):
        middle = (left + right) / 2
        width = sum(piece[2] for piece in pieces if piece[0] <= middle <= piece[1])
        if width <= 0:
            raise ValueError(f"no metal between {left:g} and {right:g} um")
        total += (right - left) / width
    return total


def line_resistance(pieces, sheet, injections):
    # Resistance of a strip that takes and gives current at points along it,
    # by its dissipation: sum of R I^2 for a unit current in. Along a strip
    # the current between two points is the sum of all injections on one side.
    points = sorted(injections)
    fed = sum(current for _, current in points if current > 0)
    if not math.isclose(sum(current for _, current in points), 0.0, abs_tol=1e-9) or fed <= 0:
        raise ValueError("the currents into a strip must balance")
    power, flowing = 0.0, 0.0
    for (left, current), (right, _) in zip(points, points[1:]):
        flowing += current
        if right > left:
            power += sheet * squares(pieces, left, right) * flowing ** 2
    return power / fed ** 2


def bar_run(level, contacts):
    # a metal 1 bar fed at its gate track, each finger taking an equal share
    share = 1.0 / len(contacts)
    return line_resistance([(*BAR_SPAN, BAR_WIDTH)], SHEET[level]["metal1"],
                           [(0.0, 1.0)] + [(x, -share) for x in contacts])


def island_path(device, level):
    # named steps of one island's gate path, in ohm, and the island's total
    cut, sheet = CUT[level], SHEET[level]
    fingers = sum(finger_terms(level).values()) / BAR_FINGERS
    via1, via2 = cut["via1"] / FEED_VIA1, cut["via2"] / VIA2_CUTS
    track = sheet["metal3"] * TRACK_RUN[device.name] / TRACK_WIDTH
    if device == M1:
        steps = {"fingers": fingers, "lower bar run": bar_run(level, LOWER_CONTACTS),
                 "upper bar run": bar_run(level, UPPER_CONTACTS), "via 1": via1, "via 2": via2,
                 "track": track, "via 3": cut["via3"] / VIA3_CUTS}
        lower = fingers + steps["lower bar run"] + via1 + via2 + track
        upper = fingers + steps["upper bar run"] + via1 + via2 + track
        island = lower * upper / (lower + upper) + steps["via 3"]
    elif device == M2:
        # The upper bar lies under the vcas plate with a via 1 every 0.33 um,
        # so it has no run of its own; the lower bar climbs the track.
        steps = {"fingers": fingers, "lower bar run": bar_run(level, LOWER_CONTACTS), "via 1": via1,
                 "via 2": via2, "track": track, "upper bar via 1": cut["via1"] / PLATE_VIA1}
        lower = fingers + steps["lower bar run"] + via1 + 2 * via2 + track
        upper = fingers + steps["upper bar via 1"]
        island = lower * upper / (lower + upper)
    else:
        raise ValueError(f"no drawn gate path for {device.name}")
    return steps, island


def wiring_resistance(device, level):
    # the shared metal from the gate's feeds to the islands' gate tracks
    sinks = [(x, -1.0 / ISLANDS) for x in TRACKS]
    if device == M1:
        sheet = SHEET[level]["metal4"]
        feeds = [(x, 1.0 / len(DROPS)) for x in DROPS]
        leads = len(DROPS) * sheet * DROP_SQUARES / len(DROPS) ** 2
        return line_resistance(BUS, sheet, feeds + sinks) + leads
    if device == M2:
        sheet = SHEET[level]["metal2"]
        bars = [(x + BAR_SPAN[0], x + BAR_SPAN[1], BAR_WIDTH * SHEET[level]["metal2"] / SHEET[level]["metal1"])
                for x in TRACKS]
        feeds = [(x, 1.0 / len(PLATE_FEEDS)) for x, _ in PLATE_FEEDS]
        leads = sum(sheet * lead for _, lead in PLATE_FEEDS) / len(PLATE_FEEDS) ** 2
        return line_resistance(PLATE + bars, sheet, feeds + sinks) + leads
    raise ValueError(f"no drawn gate path for {device.name}")


def gate_resistance(device, level):
    return island_path(device, level)[1] / ISLANDS + wiring_resistance(device, level)


def joined_lines(cells):
    # continuation lines folded into the line they continue
    return re.sub(r"\n[ \t]*\+", " ", cells).split("\n")


def subcircuits(lines):
    blocks, start = [], None
    for index, line in enumerate(lines):
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            if start is not None or len(fields) < 2:
                raise ValueError(f"unexpected .subckt line: {line}")
            start, name = index, fields[1]
        elif fields and fields[0].lower() == ".ends":
            if start is None:
                raise ValueError("an .ends line without its .subckt")
            blocks.append((name, start, index))
            start = None
    if start is not None:
        raise ValueError(f"subcircuit {name} has no .ends")
    return blocks


def nfet_fingers(lines):
    # a device line is X, drain, gate, source, body, model, parameters
    for subckt, start, end in subcircuits(lines):
        for index in range(start + 1, end):
            fields = lines[index].split()
            if len(fields) < 6 or fields[0][0] not in "xX" or fields[5].lower() != NFET:
                continue
            parameters = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
            try:
                count = float(parameters.get("nf", 1)) * float(parameters.get("m", 1))
                width = float(parameters["w"]) / float(parameters.get("nf", 1))
                length = float(parameters["l"])
            except (KeyError, ValueError):
                raise ValueError(f"cannot read w, l and nf in: {lines[index]}") from None
            drain, gate, source = (net.lower() for net in fields[1:4])
            yield Finger(subckt, index, drain, gate, source, count, width, length)


def finger_lines(lines, device):
    return [finger for finger in nfet_fingers(lines)
            if finger.gate == device.gate and device.terminal in (finger.drain, finger.source)]


def bypass_fingers(cells, expected=BYPASS_FINGERS):
    # Every finger with drain and source on vss_in is taken for the bypass,
    # except the dummies, whose gates are on vss_in too. The bypass's gates
    # sit on nets of their own, so a finger on a device's gate net has moved.
    lines = joined_lines(cells)
    found = [finger for finger in nfet_fingers(lines)
             if finger.drain == finger.source == BYPASS_RETURN and finger.gate != BYPASS_RETURN]
    taken = {net for device in (M1, M2) for net in (device.gate, gates_net(device))}
    for finger in found:
        if finger.gate in taken:
            raise ValueError(f"a bypass finger has its gate on {finger.gate}, where the bypass has gate "
                             f"nets of its own: {lines[finger.index]}")
        if not (math.isclose(finger.width, BYPASS_WIDTH, rel_tol=1e-6)
                and math.isclose(finger.length, BYPASS_LENGTH, rel_tol=1e-6)):
            raise ValueError(f"a bypass finger is {finger.width:g} x {finger.length:g} um, where the "
                             f"bypass has {BYPASS_WIDTH:g} x {BYPASS_LENGTH:g} um: {lines[finger.index]}")

    count = sum(finger.count for finger in found)
    if round(count) != expected:
        raise ValueError(f"found {count:g} bypass fingers (drain and source on {BYPASS_RETURN}, gate on a "
                         f"net of their own), expected {expected}")
    gates = {}
    for finger in found:
        gates[finger.gate] = gates.get(finger.gate, 0) + finger.count
    return {gate: round(count) for gate, count in sorted(gates.items())}


def divider_bypass(cells, gate=M2.gate):
    # The divider's MIM units (one plate on vss_in) are found by structure:
    # each must reach the cascode gate through one poly resistor, Rdiv, or
    # sit on it directly, which the record must then say.
    lines = joined_lines(cells)
    units, resistors = [], []
    for subckt, start, end in subcircuits(lines):
        for index in range(start + 1, end):
            fields = lines[index].split()
            if len(fields) < 4 or fields[0][0] not in "xX":
                continue
            models = [field for field in fields[1:] if "=" not in field]
            nets, model = [net.lower() for net in models[:-1]], models[-1].lower()
            parameters = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
            if model == MIM and len(nets) == 2 and BYPASS_RETURN in nets and set(nets) != {BYPASS_RETURN}:
                other = nets[1] if nets[0] == BYPASS_RETURN else nets[0]
                units.append((subckt, other, parameters))
            elif model.startswith(POLY_RESISTOR) and len(nets) == 3 and gate in nets[:2]:
                resistors.append((subckt, nets[1] if nets[0] == gate else nets[0], model, parameters))
    if not units:
        raise ValueError(f"no {MIM} with a plate on {BYPASS_RETURN} was found")
    taps = {(subckt, net) for subckt, net, _ in units}
    if len(taps) != 1:
        raise ValueError(f"the {MIM} units on {BYPASS_RETURN} lie on several nets: "
                         f"{', '.join(net for _, net in sorted(taps))}")
    subckt, tap = taps.pop()
    series = [(model, parameters) for place, net, model, parameters in resistors if (place, net) == (subckt, tap)]
    if tap != gate and len(series) != 1:
        raise ValueError(f"the divider's tap {tap} reaches {gate} through {len(series)} poly resistors, "
                         "where one is drawn")
    return {"tap": tap, "units": [(float(parameters["w"]), float(parameters["l"])) for _, _, parameters in units],
            "series": series[0] if tap != gate else None}


def with_gate_series(cells, device, resistance, inductance=0.0, fingers=FINGERS):
    lines = joined_lines(cells)
    found = finger_lines(lines, device)
    count = sum(finger.count for finger in found)
    if round(count) != fingers:
        raise ValueError(f"found {count:g} fingers of {device.name} (gate {device.gate}, "
                         f"{device.terminal} on the drain or source), expected {fingers}")
    places = {finger.subckt for finger in found}
    if len(places) != 1:
        raise ValueError(f"{device.name}'s fingers lie in several subcircuits: {', '.join(sorted(places))}")
    for finger in found:
        if not (math.isclose(finger.width, FINGER_WIDTH, rel_tol=1e-6)
                and math.isclose(finger.length, GATE_LENGTH, rel_tol=1e-6)):
            raise ValueError(f"{device.name} has a finger of {finger.width:g} x {finger.length:g} um, where "
                             f"the estimate takes {FINGER_WIDTH:g} x {GATE_LENGTH:g} um: {lines[finger.index]}")

    subckt = places.pop()
    _, start, end = next(block for block in subcircuits(lines) if block[0] == subckt)
    label = device.name.lower()
    fingers_node, path_node = gates_net(device), f"{label}_path"
    nets = {net.lower() for line in lines[start:end] for net in line.split()}
    for name in (fingers_node, path_node):
        if name in nets:
            raise ValueError(f"net {name} already exists in {subckt}")

    for finger in found:
        fields = lines[finger.index].split()
        fields[2] = fingers_node
        lines[finger.index] = " ".join(fields)
    if inductance > 0:
        added = [f"lgate_{label} {device.gate} {path_node} {inductance:.6g}",
                 f"rgate_{label} {path_node} {fingers_node} {resistance:.6g}"]
    else:
        added = [f"rgate_{label} {device.gate} {fingers_node} {resistance:.6g}"]
    lines[end:end] = added
    placed = f"{len(found)} device line{'s' if len(found) > 1 else ''} in {subckt}"
    return "\n".join(lines), placed
