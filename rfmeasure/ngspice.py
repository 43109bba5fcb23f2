# ----------------------------------------------------------------------------
# ngspice.py : batch ngspice runs for the command benches
# ----------------------------------------------------------------------------

import os
import re
import subprocess

from rfmeasure.common import MeasureError

# signoff's own start-up lines for its decks, less its source path. Without
# the compatibility mode ngspice reads the kit's models differently.
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


def run(folder, deck, outputs, timeout):
    log = folder / f"{deck.stem}.log"
    settings = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    with open(log, "w") as stream:
        try:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream,
                                    stderr=subprocess.STDOUT, env=settings, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise MeasureError(f"{deck.stem}: ngspice ran past {timeout} s") from None

    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if re.match(r"\s*error\b", line, re.I)]
    if result.returncode != 0 or errors:
        raise MeasureError(f"{deck.stem}: ngspice failed (exit {result.returncode}) {'; '.join(errors[:3])}")
    for output in outputs:
        if not (folder / output).is_file():
            raise MeasureError(f"{deck.stem}: ngspice wrote no {output}")
    return text
