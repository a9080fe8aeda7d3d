# =============================================================================
# spice.py   ngspice runs for the command benches
# =============================================================================

import os
import re
import resource
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
FATAL = re.compile(r"(?im)^\s*(error|fatal)\b(?!\s*=)|timestep too small|simulation\(s\) aborted|"
                   r"no such vector|singular matrix|unable to open|undefined parameter|could not find a valid modelname|"
                   r"is not a valid .* line, ignored|no such command|too (few|many) parameters for subcircuit|"
                   r"interrupted due to error")


class SimulationError(RuntimeError):
    pass


class Corner:
    """The corner signoff asked for, from its environment."""

    def __init__(self, environment=os.environ):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
                   if not environment.get(name)]
        if missing:
            raise SimulationError(f"not run by signoff: {', '.join(missing)} unset (use signoff sim)")
        self.header = Path(environment["SIGNOFF_HEADER"])
        self.netlist = Path(environment["SIGNOFF_NETLIST"])
        self.folder = Path(environment["SIGNOFF_DIR"])
        self.name = environment["SIGNOFF_CORNER"]
        self.vdd = float(environment["SIGNOFF_VDD"])
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} is missing")

    def includes(self, *levels):
        lines = [f'.include "{self.header}"', f'.include "{self.netlist}"']
        return "\n".join(lines + [f'.include "{ROOT / level}"' for level in levels])


def standard_cells(names, folder):
    """Copy the kit's subcircuits of the named standard cells into the run folder, and return the file."""
    text = STDCELLS.read_text()
    found = []
    for name in names:
        match = re.search(rf"(?ms)^\.subckt {name} .*?^\.ends", text)
        if not match:
            raise SimulationError(f"{STDCELLS} has no {name}")
        found.append(match[0])
    path = Path(folder) / "stdcells.spice"
    path.write_text("* Kit standard cells, copied for this run\n" + "\n".join(found) + "\n")
    return path


def run(deck, folder, name, minutes=60, outputs=()):
    """Run one deck in batch mode; return the log. Raise when ngspice reports an error.

    Each of outputs (file names in folder) is deleted first and must exist afterwards.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    path = folder / f"{name}.spice"
    path.write_text(deck)
    log = folder / f"{name}.log"
    try:
        with open(log, "w") as stream:
            done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice had not finished after {minutes} minutes") from None
    except FileNotFoundError:
        raise SimulationError("ngspice is not installed") from None
    text = log.read_text(errors="replace")
    bad = failures(text)
    if done.returncode != 0 or bad:
        raise SimulationError(f"{name}: ngspice exit {done.returncode}: {bad[0] if bad else 'see log'} ({log})")
    missing = [output for output in outputs if not (folder / output).is_file()]
    if missing:
        raise SimulationError(f"{name}: ngspice wrote no {', '.join(missing)} ({log})")
    return text


def iterations(text):
    """Transient iterations that ngspice's rusage printed in a log; the count does not depend on the machine."""
    found = re.findall(r"(?m)^Transient iterations\s*=\s*(\S+)\s*$", text)
    if len(found) != 1 or not found[0].isdigit():
        raise SimulationError(f"the log holds {len(found)} readable transient iteration counts, not one: {found}")
    return int(found[0])


def failures(text):
    """Lines of an ngspice log that void its results."""
    return [line.strip() for line in text.split("\n") if FATAL.search(line)]


def cpu_minutes():
    """CPU time of every finished child process of this one."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60
