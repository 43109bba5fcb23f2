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
# inductance, so both are placed on a copy of the extracted netlist. Each
# finger has one poly contact, at one end.

NFET          = "sky130_fd_pr__nfet_01v8"
FINGER_WIDTH  = 1.5      # um
GATE_LENGTH   = 0.15     # um
FINGERS       = 320
POLY_SHEET    = {"typical": 48.2, "high": 55.8}     # ohm/sq
POLY_CONTACT  = {"typical": 152.0, "high": 252.0}   # ohm a contact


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


def resistance_level(corner):
    # Only the high corner's poly and contact values are given, so the low
    # resistance corners keep the typical ones.
    return "high" if corner.get("res") == "high" else "typical"


def gates_net(device):
    return f"{device.name.lower()}_gates"


def gate_resistance(level):
    return (POLY_SHEET[level] * FINGER_WIDTH / (3 * GATE_LENGTH) + POLY_CONTACT[level]) / FINGERS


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
    lines = re.sub(r"\n[ \t]*\+", " ", cells).split("\n")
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


def with_gate_series(cells, device, resistance, inductance=0.0, fingers=FINGERS):
    lines = re.sub(r"\n[ \t]*\+", " ", cells).split("\n")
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
