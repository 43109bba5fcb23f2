# ----------------------------------------------------------------------------
# schematic_twotone.py : input IP3 of the LNA on the schematic core
# ----------------------------------------------------------------------------

import os
import re
import shlex
import sys
import tomllib
from pathlib import Path

from rfmeasure import ngspice, post
from rfmeasure.common import MeasureError, print_figures

ROOT          = Path(__file__).resolve().parent.parent
CONFIG        = ROOT / "signoff" / "lna.toml"
BENCH         = "twotone"
CIRCUIT       = ROOT / "circuit"
CORE          = ["lna_core", "cascode_core", "replica_bias", "cascode_bias"]
TOP           = ["lna", "coil"]
OUTPUT        = "twotone.txt"
SPICE_TIMEOUT = 900


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set, the schematic two-tone bench runs under signoff")
    return value


def subcircuits(path):
    return re.findall(r"^\s*\.subckt\s+(\S+)", Path(path).read_text(errors="replace"), re.I | re.M)


# ----------------------------------------------------------------------------
# The extracted core's two-tone bench
# ----------------------------------------------------------------------------

def extracted_bench(config=CONFIG, name=BENCH):
    benches = [bench for bench in tomllib.loads(Path(config).read_text()).get("bench", [])
               if bench.get("name") == name]
    if len(benches) != 1 or "deck" not in benches[0] or "post" not in benches[0]:
        raise MeasureError(f"{config} holds no single bench '{name}' with a deck and a post")
    return ROOT / benches[0]["deck"], benches[0]["post"]


def post_options(command):
    words = shlex.split(command)
    if words[1:4] != ["-m", "rfmeasure.post", "twotone"]:
        raise MeasureError(f"'{command}' is not the two-tone post")
    return post.parser().parse_args(words[3:])


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def write_deck(folder, source, header, netlist):
    # The netlist must bring the bias alone. An lna_core in it would be the
    # extraction, which the twotone bench already measures.
    cells = subcircuits(netlist)
    extracted = sorted(set(cells) & set(CORE))
    if extracted:
        raise MeasureError(f"{netlist} defines {', '.join(extracted)}, which must come from the schematic")
    if not re.search(r"^\s*\.param\s+vdd\s*=", Path(header).read_text(), re.I | re.M):
        raise MeasureError(f"{header} sets no supply parameter vdd")

    # The bench's own includes and supply give way to the corner's header,
    # the netlist and the schematic files.
    known = {f"{cell}.spice" for cell in CORE + TOP + cells}
    title, body = source.read_text().split("\n", 1)
    kept = []
    for line in body.splitlines():
        include = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if include:
            if Path(include[1]).name not in known:
                raise MeasureError(f"{source.name} includes {include[1]}, which is no cell of the LNA")
            continue
        if re.match(r"\s*\.param\s+vdd\s*=", line, re.I):
            continue
        kept.append(line)

    includes = [header, netlist, *(str(CIRCUIT / f"{cell}.spice") for cell in CORE + TOP)]
    deck = folder / "twotone_schematic.sp"
    deck.write_text(f"{title}, schematic core\n" + "".join(f".include {path}\n" for path in includes)
                    + "\n".join(kept) + "\n")
    return deck


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def bench():
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    source, command = extracted_bench()
    options = post_options(command)

    (folder / ".spiceinit").write_text(ngspice.SPICEINIT)
    (folder / OUTPUT).unlink(missing_ok=True)
    deck = write_deck(folder, source, header, netlist)
    ngspice.run(folder, deck, [OUTPUT], SPICE_TIMEOUT)
    return post.two_tone(options)


def main():
    return print_figures("schematic two-tone bench", bench)


if __name__ == "__main__":
    sys.exit(main())
