# ----------------------------------------------------------------------------
# rerun.py : signoff run folders simulated again with an edit
# ----------------------------------------------------------------------------
# signoff sim leaves each corner's deck and cells in its run folder. A copy of
# that folder is edited and run in plain ngspice with signoff's compatibility
# mode, then measured by the bench's own post.

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT       = Path(__file__).resolve().parent.parent
CONFIG     = "signoff/lna.toml"
TIME_LIMIT = 600


class RunError(Exception):
    pass


def signoff_runs(bench, corners, out, outputs, jobs=None):
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "--samples", "0"]
    if jobs:
        command += ["-j", str(jobs)]
    command += ["--out", str(out.relative_to(ROOT))]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)

    # signoff sim also judges rows at corners that the configuration leaves out,
    # so its exit status is not used and each corner's own line is read instead
    folders = {}
    for corner in corners:
        folder = out / "spec" / bench / corner
        ran = re.search(rf"^{bench} {corner}: \w+=", run.stdout, re.M)
        if not ran or not all((folder / name).is_file() for name in outputs):
            raise RunError(f"signoff sim gave no {bench} run at {corner}\n"
                           f"{run.stdout[-2000:]}{run.stderr[-2000:]}")
        folders[corner] = folder
    return folders, " ".join(command)


def rerun(folder, target, edits, post):
    shutil.rmtree(target, ignore_errors=True)

    # Signoff's own results are left behind, so a run that writes nothing
    # cannot be read as signoff's.
    shutil.copytree(folder, target, ignore=shutil.ignore_patterns("*.s2p", "*.log", "*.cmd"))
    for name, edit in edits.items():
        path = target / name
        path.write_text(edit(path.read_text()))
    (target / ".spiceinit").write_text("set ngbehavior=hsa\n")

    # The post's numerical libraries start a thread for each core, so they are
    # held to one, as ngspice is.
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(target), SIGNOFF_DIR=str(target),
                       OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1", MKL_NUM_THREADS="1")
    steps = [(["ngspice", "-b", "run.sp"], target),
             ([sys.executable, "-m", "rfmeasure.post", *post], ROOT)]
    for command, place in steps:
        try:
            run = subprocess.run(command, cwd=place, env=environment, capture_output=True,
                                 text=True, timeout=TIME_LIMIT)
        except subprocess.TimeoutExpired:
            raise RunError(f"{' '.join(command)} timed out in {target}") from None
        if run.returncode != 0:
            raise RunError(f"{' '.join(command)} failed in {target}\n{run.stdout[-1500:]}{run.stderr[-1500:]}")
    return run.stdout
