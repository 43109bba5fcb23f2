# ----------------------------------------------------------------------------
# gate_capacitance.py : extracted capacitance of the island nets by feature
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
PROBE   = ROOT / "runs" / "gate_capacitance.tcl"
RECORD  = ROOT / "runs" / "gate_capacitance.md"
OUT     = ROOT / "build" / "runs_work" / "gate_capacitance"
RCFILE  = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
ISLANDS = 20
DROPS   = 3
SECOND  = "e1caa78"     # last commit of the second drawing

# drawing, the commit that draws it (None for this worktree)
DRAWINGS = [("second", SECOND), ("third", None)]

# step, feature, copies in the core
STEPS = [(0, "generator islands: poly heads, necks, contact pads, rings", ISLANDS),
         (1, "gate bars, metal 1 (with their vias under the gate tracks)", ISLANDS),
         (2, "gate bars, metal 2 (with M2's vcas plate)", ISLANDS),
         (3, "source and drain columns, metal 2 straps", ISLANDS),
         (4, "metal 3 tracks", ISLANDS),
         (5, "deg and drain buses, metal 3", ISLANDS),
         (6, "gate bus, metal 4", ISLANDS),
         (7, "gate bus strap, metal 5", ISLANDS),
         (8, "one of Cc's metal 4 drops", DROPS)]

# net, neighbours in the order of the table
NETS = {"rfg": ["vss_in", "deg", "mid", "vcas", "drain"],
        "mid": ["vss_in", "deg", "rfg", "vcas", "drain"],
        "deg": ["vss_in", "rfg", "mid", "vcas", "drain"]}

CELL_NAMES = {"rfg": "rfg", "mid": "xcore_mid", "deg": "deg", "vss_in": "vss_in",
              "vcas": "vcas", "drain": "drain"}


def net_class(name):
    name = name.lower()
    for prefix in ("rfg", "vcas", "deg", "mid", "drain"):
        if name.startswith(prefix):
            return prefix
    return "vss_in" if name.startswith("vss_in") or name.startswith("vsubs") else "other"


def capacitances(netlist, classify):
    pairs = {}
    for line in netlist.read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("C") or len(fields) < 4:
            continue
        value = fields[3].lower()
        scale = 1e-15 if value.endswith("f") else 1.0
        farads = float(value.rstrip("f")) * scale
        a, b = classify(fields[1]), classify(fields[2])
        if a != b:
            key = tuple(sorted((a, b)))
            pairs[key] = pairs.get(key, 0.0) + farads * 1e15
    return pairs


def probe(drawing, step, variant="none"):
    folder = OUT / f"{drawing}_step{step}_{variant}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    env = dict(os.environ, PROBE_STEP=str(step), PROBE_VARIANT=variant, PROBE_DRAWING=drawing)
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(RCFILE), str(PROBE)],
                            cwd=folder, env=env, stdin=subprocess.DEVNULL,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "magic.log").write_text(result.stdout)
    netlist = folder / "probe.spice"
    if result.returncode != 0 or not netlist.exists():
        raise SystemExit(f"gate_capacitance: probe {drawing} step {step} ({variant}) failed, see {folder}/magic.log")
    return capacitances(netlist, net_class)


def between(pairs, a, b):
    return pairs.get(tuple(sorted((a, b))), 0.0)


# An earlier drawing is drawn and extracted in a copy of the project at its commit.
def cell_capacitances(commit):
    root = ROOT
    if commit:
        root = OUT / f"cell_{commit}"
        if root.exists():
            shutil.rmtree(root)
        root.mkdir(parents=True)
        archive = subprocess.run(["git", "archive", commit], cwd=ROOT, check=True, stdout=subprocess.PIPE)
        subprocess.run(["tar", "-x", "-C", str(root)], input=archive.stdout, check=True)
        subprocess.run(["make", "layout"], cwd=root, check=True, stdout=subprocess.DEVNULL)
    subprocess.run(["signoff", "extract", "signoff/lna_core.toml", "lna_core"], cwd=root, check=True,
                   stdout=subprocess.DEVNULL)
    names = {value: key for key, value in CELL_NAMES.items()}
    return capacitances(root / "build" / "extracted" / "lna_core.spice", lambda name: names.get(name, "other"))


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def femto(value):
    return f"{0.0 if abs(value) < 0.05 else value:.1f}"


def table(net, rows, totals, cell):
    neighbours = NETS[net]
    lines = ["| Feature | Copies | " + " | ".join(f"to {n}" for n in neighbours) + " | Total |",
             "|---|---|" + "---|" * (len(neighbours) + 1)]
    for feature, copies, increments in rows:
        values = [increments[n] for n in neighbours]
        lines.append(f"| {feature} | {copies} | " + " | ".join(femto(v) for v in values)
                     + f" | {femto(sum(values))} |")
    lines.append("| sum of the features | | " + " | ".join(femto(totals[n]) for n in neighbours)
                 + f" | {femto(sum(totals[n] for n in neighbours))} |")
    lines.append("| whole cell, extracted | | " + " | ".join(femto(cell[n]) for n in neighbours)
                 + f" | {femto(sum(cell[n] for n in neighbours))} |")
    return lines


def section(number, drawing, commit):
    steps = [probe(drawing, step) for step, _, _ in STEPS]
    bare = probe(drawing, len(STEPS) - 2, "no_ring_metal")
    pairs = cell_capacitances(commit)
    source = f"drawn at commit {commit}" if commit else "drawn by layout/lna_core.tcl as committed with this record"
    lines = [f"## {number}. {drawing.capitalize()} drawing", "",
             f"The whole cell of the {drawing} drawing is {source}.", ""]
    for part, net in enumerate(NETS, start=1):
        rows = []
        totals = {n: 0.0 for n in NETS[net]}
        cell = {n: between(pairs, net, n) for n in NETS[net]}
        for index, (step, feature, copies) in enumerate(STEPS):
            before = steps[index - 1] if index else {}
            increments = {n: copies * (between(steps[index], net, n) - between(before, net, n))
                          for n in NETS[net]}
            for n in totals:
                totals[n] += increments[n]
            rows.append((feature, copies, increments))
        lines += [f"### {number}.{part} {net}", "",
                  f"The table gives the capacitance from {net} to each neighbour that each feature adds.", ""]
        lines += table(net, rows, totals, cell)
        lines.append("")
    ring = {net: {n: ISLANDS * (between(bare, net, n) - between(steps[-2], net, n)) for n in NETS[net]}
            for net in NETS}
    lines += [f"### {number}.{len(NETS) + 1} Ring metal", "",
              "The table gives the change when the rings' metal 1 (top and bottom edges, joins and the "
              "strip between the rows) is taken out of the probe at step 7, leaving their tap and local "
              "interconnect, times 20.", "",
              "| Net | " + " | ".join(f"to {n}" for n in NETS["rfg"]) + " |",
              "|---|" + "---|" * len(NETS["rfg"])]
    for net in NETS:
        lines.append(f"| {net} | " + " | ".join(femto(ring[net].get(n, 0.0)) for n in NETS["rfg"]) + " |")
    return lines + [""]


def main():
    lines = [
        "# Gate capacitance by feature", "",
        "Generated by `python3 runs/gate_capacitance.py` (`make gate-capacitance`). Each probe runs "
        "`magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc "
        "runs/gate_capacitance.tcl` with PROBE_DRAWING and PROBE_STEP set, and extracts with Magic's "
        "`extract all` and `ext2spice cthresh 0`. The probe draws one M1 island under one M2 island "
        "with the procs of layout/island.tcl and the core's offsets, and adds one feature a step. "
        "Each row is the increase over the step before, times the copies of that feature in the "
        "core. The whole cell's figures are from `signoff extract signoff/lna_core.toml lna_core` "
        "(build/extracted/lna_core.spice).", "",
        "Capacitances are in fF. The substrate and the rings are vss_in, mid is the M1-M2 node "
        "(xcore_mid in the extracted core), and the probe's other nets are named as the core's.", ""]
    for number, (drawing, commit) in enumerate(DRAWINGS, start=1):
        lines += section(number, drawing, commit)
    RECORD.write_text("\n".join(lines))
    print(f"wrote {RECORD.relative_to(ROOT)}")


if __name__ == "__main__":
    sys.exit(main())
