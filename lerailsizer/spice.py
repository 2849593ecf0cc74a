# ngspice runner

import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from lerailsizer.errors import SpiceError

INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]
INCLUDE = re.compile(r"^\s*(\.inc\w*|\.lib)\s+['\"]?([^'\"\s]+)['\"]?(\s+\w+)?\s*(?:[;$].*)?$", re.I)
LOADS = re.compile(r"^\s*\.(inc\w*|lib)\b", re.I)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def ngspice():
    path = shutil.which("ngspice")
    if not path:
        raise SpiceError("ngspice is not on PATH")
    return path


def run(deck, folder=None, timeout=600, name="run"):
    """Run a deck in batch mode in its own folder, with one thread; returns the output text."""
    program = ngspice()
    own = folder is None
    folder = Path(folder or tempfile.mkdtemp(prefix="lerail-"))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(INIT) + "\n")
    path = folder / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run([program, "-b", path.name], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"ngspice ran past {timeout} s on {path}") from error
    output = done.stdout + done.stderr
    (folder / f"{name}.out").write_text(output)
    failed = done.returncode != 0 or re.search(r"^\s*(Error|error:|.*fatal)", output, re.M)
    if failed:
        tail = "\n".join(output.strip().splitlines()[-15:])
        raise SpiceError(f"ngspice failed on {path} (exit {done.returncode}):\n{tail}")
    if own:
        shutil.rmtree(folder, ignore_errors=True)
    return output


def read_deck(path):
    """A deck's text with the files it includes by relative path named from its own folder, so it runs anywhere."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"deck {path} is missing")
    lines = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if LOADS.match(line):
            match = INCLUDE.match(line)
            if not match:
                raise SpiceError(f"{path}, line {number}: cannot read the file that '{line}' loads")
            if not Path(match[2]).is_absolute():
                included = (path.parent / match[2]).resolve()
                if not included.is_file():
                    raise SpiceError(f"{path} includes {match[2]}, which is missing")
                line = f"{match[1]} {included}{match[3] or ''}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def figures(output):
    """Every 'name = number' line, in order, as (name, value) pairs."""
    found = []
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            found.append((match[1], float(match[2])))
    return found
