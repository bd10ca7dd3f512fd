"""Running ngspice on the kit, one thread a run, one folder a run."""

import functools
import os
import re
import subprocess
import tomllib
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/osdi"
ROOT = Path(__file__).resolve().parent.parent

LIMITS = ROOT / "signoff/padtick.limits.toml"
CONFIG = ROOT / "signoff/padtick.toml"


def corners(path=LIMITS):
    """The sign-off corners by name, as the specification's limits give them."""
    with open(path, "rb") as file:
        table = tomllib.load(file)
    return {corner["name"]: dict(process=corner["process"], vdd=corner["vdd"], temp=corner["temp"],
                                 res=corner.get("res", "typ"), cap=corner.get("cap", "typ"))
            for corner in table["corner"]}


ERROR = re.compile(r"^\s*(error\b|fatal\b)|Timestep too small|simulation\(s\) aborted|source stepping failed|"
                   r"Unable to open input file|^Undefined parameter|Too (few|many) parameters", re.I | re.M)


class SimulationError(RuntimeError):
    pass


@functools.cache
def options(path=CONFIG):
    """The simulator options of the sign-off configuration, read once a process."""
    with open(path, "rb") as file:
        table = tomllib.load(file)
    try:
        return table["spice"]["options"]
    except KeyError:
        raise SimulationError(f"{path}: no [spice] options") from None


def header(process="tt", temp=27, vdd=1.2, res="typ", cap="typ", seed=None):
    """Model cards, temperature and supply for a design run. A seed draws one mismatch sample."""
    end = "_mismatch" if seed is not None else ""
    dio = process if process in ("ss", "ff") else "tt"
    lines = [
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}{end}",
        f".lib {MODELS}/cornerRES.lib res_{res}{end}",
        f".lib {MODELS}/cornerCAP.lib cap_{cap}{end}",
        f".lib {MODELS}/cornerDIO.lib dio_{dio}",
        f".option seed={seed or 1}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    return "\n".join(lines) + "\n"


def corner_header(name, **changes):
    settings = corners()[name]
    settings.update(changes)
    return header(**settings)


def spiceinit(folder):
    """A start-up file that loads the kit's compact models and keeps ngspice on one thread."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in sorted(OSDI.glob("*.osdi"))]
    lines += [f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return folder


def run(deck, folder, name="run", timeout=600):
    """Run a whole deck (title line to .end) in its own folder and return the log. Any error raises."""
    folder = spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=timeout)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    found = ERROR.search(log)
    if done.returncode != 0 or found:
        reason = found.group(0) if found else f"exit code {done.returncode}"
        raise SimulationError(f"ngspice failed in {path}: {reason}")
    return log


VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def values(log):
    """The 'name = number' lines that meas, print and echo write, last one wins."""
    return {match[1].lower(): float(match[2]) for match in VALUE.finditer(log)}
