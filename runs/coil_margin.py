# ----------------------------------------------------------------------------
# coil_margin.py : extra capacitance each coil pin can take
# ----------------------------------------------------------------------------
# The coils sit off the drawn core, so the wiring to them loads the core's
# rfac, deg and drain pins. Writes runs/coil_margin.md (make coil-margin).

import ast
import math
import operator
import re
import resource
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT       = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from runs.rerun import CONFIG, RunError, rerun, rerun_all, signoff_runs  # noqa: E402

RECORD     = ROOT / "runs" / "coil_margin.md"
OUT        = ROOT / "build" / "coil_margin"
PINS       = {"rfac": ("Lg", "xlg"), "deg": ("Ls", "xls"), "drain": ("Ld", "xld")}
ROWS       = {"s11": ("s11_max_db", "max", "S11"), "s21": ("s21_db", "min", "S21")}
WATCHED    = ("k_factor", "k_min", "min")
GRIDS_FF   = {"rfac":  [0, 10, 20, 30, 50, 75, 100, 125, 150, 200, 300, 500, 1000],
              "deg":   [0, 50, 100, 200, 300, 500, 1000, 2000, 3000, 4000, 5000, 6000, 7500,
                        10000, 20000],
              "drain": [0, 10, 20, 30, 50, 75, 100, 150, 200, 300, 400, 500, 600, 750, 1000, 2000]}
BISECTIONS = 4
WORKERS    = 2
SAME_DB    = 1e-3
F_CENTRE   = 2.44e9

SCALES     = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
              "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
OPERATORS  = {ast.Add: operator.add, ast.Sub: operator.sub,
              ast.Mult: operator.mul, ast.Div: operator.truediv}


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

def read_config():
    config = tomllib.loads((ROOT / CONFIG).read_text())
    limits = tomllib.loads((ROOT / config["include"]).read_text())
    corners = [corner["name"] for corner in limits.get("corner", []) + config.get("corner", [])]
    specs = {spec["name"]: spec for spec in limits.get("spec", []) + config.get("spec", [])}

    rows = {}
    for row, (figure, kind, _) in ROWS.items():
        spec = specs.get(row, {})
        if spec.get("figure") != f"sparam.{figure}" or kind not in spec:
            raise RunError(f"{CONFIG} has no row {row} with a {kind} on sparam.{figure}")
        rows[row] = float(spec[kind])

    name, figure, kind = WATCHED
    spec = specs.get(name, {})
    if spec.get("figure") != f"sparam.{figure}" or kind not in spec:
        raise RunError(f"{CONFIG} has no row {name} with a {kind} on sparam.{figure}")
    if not corners:
        raise RunError(f"{CONFIG} names no corners")
    return corners, rows, float(spec[kind])


# ----------------------------------------------------------------------------
# Netlist reading and editing
# ----------------------------------------------------------------------------

def card_lines(text):
    # continuation lines joined, comments and blank lines dropped, white space folded
    text = re.sub(r"\n\+", " ", text)
    return [" ".join(line.split()) for line in text.splitlines()
            if line.strip() and not line.lstrip().startswith("*")]


def spice_number(text):
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.lower())
    if match is None:
        raise ValueError(f"not a SPICE number: {text}")
    return float(match[1]) * SCALES.get(match[2], 1.0)


def evaluate(expression, names):
    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id in names:
            return names[node.id]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -value(node.operand)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        raise ValueError(f"cannot evaluate the coil's loss {expression}")

    try:
        tree = ast.parse(expression, mode="eval")
    except SyntaxError:
        raise ValueError(f"cannot evaluate the coil's loss {expression}") from None
    return value(tree.body)


def top_cell(deck):
    blocks = re.findall(r"(?ims)^\.subckt[ \t]+lna[ \t][^\n]*\n.*?^\.ends[ \t]+lna[ \t]*$", deck)
    if len(blocks) != 1:
        raise ValueError(f"run.sp holds {len(blocks)} subcircuits lna, expected one")
    return blocks[0]


def with_capacitor(deck, pin, femtofarads):
    block = top_cell(deck)
    nets = {field.lower() for line in card_lines(block)[1:-1] for field in line.split()[1:]}
    for net in (pin, "vss"):
        if net.lower() not in nets:
            raise ValueError(f"no net {net} in the subcircuit lna of run.sp")
    lines = block.split("\n")
    lines.insert(-1, f"cextra_{pin} {pin} vss {femtofarads:g}f")
    return deck.replace(block, "\n".join(lines), 1)


def coil_table(deck):
    lines = card_lines(deck)
    start = next((index for index, line in enumerate(lines)
                  if re.match(r"\.subckt coil\s", line, re.I)), None)
    if start is None:
        raise ValueError("no subcircuit coil in run.sp")
    end = next((index for index in range(start, len(lines))
                if re.match(r"\.ends\b", lines[index], re.I)), None)
    losses = [line for line in lines[start + 1:end] if line[0] in "rR"]
    if end is None or len(losses) != 1:
        raise ValueError("the subcircuit coil in run.sp needs one loss resistor")
    expression = losses[0].split(None, 3)[3].strip().strip("{}'")
    defaults = dict(re.findall(r"(\w+)=(\S+)", lines[start]))

    table = []
    for pin, (coil, instance) in PINS.items():
        found = [line for line in lines if line.split()[0].lower() == instance]
        if len(found) != 1 or len(found[0].split()) < 4 or found[0].split()[3].lower() != "coil":
            raise ValueError(f"run.sp holds no single coil {instance} for {coil}")
        parameters = dict(defaults, **dict(re.findall(r"(\w+)=(\S+)", found[0])))
        names = {name: spice_number(value) for name, value in parameters.items()}
        resistance = evaluate(expression, names)
        wiring = [line.split() for line in lines
                  if line.split()[0].lower().startswith(("cwire", "lwire")) and pin in line.split()[1:3]]
        table.append({
            "pin":        pin,
            "coil":       coil,
            "henries":    names["l"],
            "resistance": resistance,
            "q":          2 * math.pi * F_CENTRE * names["l"] / resistance,
            "wire_c":     sum(spice_number(fields[3]) for fields in wiring if fields[0][0] in "cC"),
            "wire_l":     sum(spice_number(fields[3]) for fields in wiring if fields[0][0] in "lL"),
        })
    return table


# ----------------------------------------------------------------------------
# Judging and search
# ----------------------------------------------------------------------------

def failures(figures, rows):
    failed = []
    for row, bound in rows.items():
        figure, kind, _ = ROWS[row]
        value = figures[figure]
        if (kind == "max" and value > bound) or (kind == "min" and value < bound):
            failed.append((row, value))
    return failed


def boundary(verdicts):
    # the pass region is taken from zero up, and any pass above a failure is listed apart
    values = sorted(verdicts)
    last, first = None, None
    for value in values:
        if not verdicts[value]:
            first = value
            break
        last = value
    again = [value for value in values if first is not None and value > first and verdicts[value]]
    return last, first, again


def probes(verdicts_by_pin):
    chosen = {}
    for pin, verdicts in verdicts_by_pin.items():
        last, first, _ = boundary(verdicts)
        if last is not None and first is not None:
            middle = round((last + first) / 2, 1)
            if last < middle < first:
                chosen[pin] = middle
    return chosen


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def read_figures(text, where):
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M):
        try:
            figures[name] = float(value)
        except ValueError:
            raise RunError(f"unreadable {name} = {value} in {where}") from None
    for figure in [figure for figure, _, _ in ROWS.values()] + [WATCHED[1]]:
        if figure not in figures:
            raise RunError(f"no {figure} from the post in {where}")
        if not math.isfinite(figures[figure]):
            raise RunError(f"{figure} = {figures[figure]} in {where}")
    return figures


def base_runs(corners):
    folders, command = signoff_runs("sparam", corners, OUT / "base", ["lna.s2p", "post.log"], WORKERS)
    signed = {corner: read_figures((folder / "post.log").read_text(), folder / "post.log")
              for corner, folder in folders.items()}
    return folders, signed, command


def simulate(folder, pin, femtofarads):
    target = OUT / "runs" / (f"{folder.name}_{pin}_{femtofarads:g}fF" if pin else f"{folder.name}_plain")
    edits = {"run.sp": lambda deck: with_capacitor(deck, pin, femtofarads)} if pin else {}
    return read_figures(rerun(folder, target, edits, ["sparam"]), target)


def simulate_all(folders, jobs):
    return rerun_all({job: (folders[job[0]], job[1], job[2]) for job in jobs}, simulate, WORKERS)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def worst(by_corner, figure, pick):
    corner = pick(by_corner, key=lambda name: by_corner[name][figure])
    return by_corner[corner][figure], corner


def verdicts_of(values, rows):
    return {value: not any(failures(figures, rows) for figures in by_corner.values())
            for value, by_corner in values.items()}


def first_failures(by_corner, rows):
    found = []
    for corner, figures in by_corner.items():
        for row, value in failures(figures, rows):
            found.append((abs(value - rows[row]), f"{ROWS[row][2]} at {corner} ({value:.3f} dB)"))
    return ", ".join(text for _, text in sorted(found, reverse=True))


def first_unstable(values, k_bound):
    for value in sorted(values):
        k_min, corner = worst(values[value], WATCHED[1], min)
        if k_min < k_bound:
            return value, corner
    return None, None


def source_state():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--", "circuit", "layout", "benches/sparam.sp",
                              "signoff", "rfmeasure"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0 or changed.returncode != 0:
        raise RunError(f"git could not read the checkout\n{head.stderr}{changed.stderr}")
    files = sorted(line[3:] for line in changed.stdout.splitlines() if line.strip())
    if not files:
        return f"The sources were those of commit {head.stdout.strip()}."
    return (f"The sources were those of commit {head.stdout.strip()}, with local changes in "
            + ", ".join(files) + ".")


def write_record(corners, rows, k_bound, command, coils, signed, table, cost):
    wall, cpu, copies = cost
    lines = [
        "# Coil pin capacitance margin", "",
        "The coils of nahant-front sit off the drawn core, and the wiring that reaches them "
        "adds capacitance to vss at the core's rfac, deg and drain pins. This record gives the "
        "largest extra capacitance to vss that each pin can take while S11 and S21 still meet "
        f"their rows of {CONFIG} at every corner ({', '.join(corners)}), with lna_core extracted "
        "as the configuration gives it. It is written by `python3 runs/coil_margin.py`, which "
        "`make coil-margin` runs.", "",
        "## 1. Coils", "",
        "Each coil is the lumped model of circuit/coil.spice, whose series resistance is held at "
        "its 2.44 GHz value. The coils and the wiring estimates of circuit/lna.spice, as the bench "
        "wrote them into run.sp, are given below. The extra capacitance adds to those estimates.", "",
        "| Pin | Coil | L (nH) | Wiring in series (nH) | Q at 2.44 GHz | Series R (ohm) | Wiring to vss (fF) |",
        "|---|---|---|---|---|---|---|",
    ]
    for coil in coils:
        lines.append(f"| {coil['pin']} | {coil['coil']} | {coil['henries'] * 1e9:g} | "
                     f"{coil['wire_l'] * 1e9:g} | {coil['q']:.2f} | {coil['resistance']:.3f} | "
                     f"{coil['wire_c'] * 1e15:g} |")

    lines += ["", "## 2. Margin", "",
              "The margin of each pin is given below, with the rows that fail at the first failing "
              "value (largest excess first) and any larger value that passes again.", "",
              "| Pin | Coil | Largest passing (fF) | First failing (fF) | Fails first | Passes again at (fF) "
              f"| K below {k_bound:g} from (fF) |",
              "|---|---|---|---|---|---|---|"]
    notes = []
    for coil in coils:
        pin = coil["pin"]
        verdicts = verdicts_of(table[pin], rows)
        last, first, again = boundary(verdicts)
        unstable, unstable_corner = first_unstable(table[pin], k_bound)
        passing = "none" if last is None else f"{last:g}"
        failing = f"none up to {max(verdicts):g}" if first is None else f"{first:g}"
        cause = "" if first is None else first_failures(table[pin][first], rows)
        returns = ", ".join(f"{value:g}" for value in again) or "none"
        lines.append(f"| {pin} | {coil['coil']} | {passing} | {failing} | {cause} | {returns} | "
                     f"{'none' if unstable is None else f'{unstable:g} ({unstable_corner})'} |")
        if unstable is not None and last is not None and unstable <= last:
            stable = max((value for value in table[pin] if value < unstable), default=None)
            notes.append(f"At {pin}, Rollett K falls below {k_bound:g} (the k_factor row) from "
                         f"{unstable:g} fF at {unstable_corner}, inside the range that S11 and S21 "
                         "allow. The S-parameter margin there does not describe a stable amplifier, "
                         + ("and no value swept holds K." if stable is None else
                            f"and {stable:g} fF is the largest value swept below it."))
    if notes:
        lines += ["", "K is not one of the rows searched, but it is read from every run. " + " ".join(notes)]

    for number, coil in enumerate(coils, start=1):
        pin = coil["pin"]
        verdicts = verdicts_of(table[pin], rows)
        lines += ["", f"### 2.{number} {pin} ({coil['coil']})", "",
                  f"The worst figures over the {len(corners)} corners are given below for each extra "
                  f"capacitance at {pin}. Values off the grid come from the bisection.", "",
                  "| Extra C (fF) | Worst S11 (dB) | Corner | Worst S21 (dB) | Corner | Lowest K | Corner | Rows met |",
                  "|---|---|---|---|---|---|---|---|"]
        for value in sorted(table[pin]):
            s11, s11_corner = worst(table[pin][value], "s11_max_db", max)
            s21, s21_corner = worst(table[pin][value], "s21_db", min)
            k_min, k_corner = worst(table[pin][value], WATCHED[1], min)
            lines.append(f"| {value:g} | {s11:.3f} | {s11_corner} | {s21:.3f} | {s21_corner} | "
                         f"{k_min:.2f} | {k_corner} | {'yes' if verdicts[value] else 'no'} |")

    lines += ["", "## 3. Method", "",
              "The sparam bench is first run once at each corner:", "",
              f"    {command}", "",
              "Each corner's folder is then copied, one capacitor (for example "
              "`cextra_rfac rfac vss 100f`) is placed inside the subcircuit lna of the copy's "
              "run.sp, and the copy is run and measured as below, with a .spiceinit holding "
              "`set ngbehavior=hsa` in the copy and SIGNOFF_DIR set to it.", "",
              "    ngspice -b run.sp",
              "    python3 -m rfmeasure.post sparam", "",
              "A value passes when both rows below are met at every corner.", "",
              "| Row | Figure | Bound |", "|---|---|---|",
              f"| s11 | s11_max_db, highest over 2.400 to 2.484 GHz | at most {rows['s11']:g} dB |",
              f"| s21 | s21_db at 2.44 GHz | at least {rows['s21']:g} dB |", "",
              "Each pin is stepped over the fixed grid below. Then "
              f"{BISECTIONS} bisection steps, rounded to 0.1 fF, are taken between the last value "
              "that passes and the first that fails. The margin is the last value that passes below the first failure, "
              "because the wiring capacitance is known only roughly and every value under the margin "
              "must work. A value that passes again above a failure is listed but not counted.", "",
              "| Pin | Grid (fF) |", "|---|---|"]
    for pin, grid in GRIDS_FF.items():
        lines.append(f"| {pin} | {', '.join(f'{value:g}' for value in grid)} |")

    lines += ["", "The copies with no extra capacitor give the following figures against signoff's "
              f"own run of each corner, and the run stops if they differ by more than {SAME_DB:g} dB.", "",
              "| Corner | s21_db, signoff | s21_db, copy | s11_max_db, signoff | s11_max_db, copy |",
              "|---|---|---|---|---|"]
    for corner in corners:
        copy = table[next(iter(PINS))][0.0][corner]
        lines.append(f"| {corner} | {signed[corner]['s21_db']:g} | {copy['s21_db']:g} | "
                     f"{signed[corner]['s11_max_db']:g} | {copy['s11_max_db']:g} |")

    lines += ["", f"Beyond signoff's own run, the search made {copies} ngspice runs, at most {WORKERS} "
              f"at once. The whole run took {wall / 60:.1f} min of wall time and {cpu / 60:.1f} min "
              f"of CPU time. {source_state()}"]
    RECORD.write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    start, cpu_before = time.monotonic(), children_cpu()
    try:
        corners, rows, k_bound = read_config()
        folders, signed, command = base_runs(corners)
        coils = coil_table((folders[corners[0]] / "run.sp").read_text())

        # unloaded copies
        plain = simulate_all(folders, [(corner, None, 0.0) for corner in corners])
        for (corner, _, _), figures in plain.items():
            for figure in ("s21_db", "s11_max_db"):
                if abs(figures[figure] - signed[corner][figure]) > SAME_DB:
                    raise RunError(f"the unloaded copy at {corner} gives {figure} = {figures[figure]:g} "
                                   f"against signoff's {signed[corner][figure]:g}")
        table = {pin: {0.0: {corner: plain[(corner, None, 0.0)] for corner in corners}} for pin in PINS}
        copies = len(plain)

        # grid
        jobs = [(corner, pin, float(value)) for pin, grid in GRIDS_FF.items() for value in grid
                if value > 0 for corner in corners]
        for (corner, pin, value), figures in simulate_all(folders, jobs).items():
            table[pin].setdefault(value, {})[corner] = figures
        copies += len(jobs)

        # bisection
        for _ in range(BISECTIONS):
            chosen = probes({pin: verdicts_of(values, rows) for pin, values in table.items()})
            jobs = [(corner, pin, value) for pin, value in chosen.items() for corner in corners]
            for (corner, pin, value), figures in simulate_all(folders, jobs).items():
                table[pin].setdefault(value, {})[corner] = figures
            copies += len(jobs)

        cost = (time.monotonic() - start, children_cpu() - cpu_before, copies)
        write_record(corners, rows, k_bound, command, coils, signed, table, cost)
    except (RunError, ValueError, OSError, KeyError) as error:
        sys.exit(f"coil_margin: {error}")
    print(RECORD.read_text())


if __name__ == "__main__":
    main()
