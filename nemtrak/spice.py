"""ngspice runs for command benches"""

import os
import re
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z_0-9]*)\s*=\s*([-+0-9.eE]+)")


# CPU seconds of each finished run by deck name, for benches whose runs share the machine
RUN_CPU = {}

FATAL = ("Timestep too small", "singular matrix", "simulation(s) aborted", "Simulation interrupted")


class SimulationError(RuntimeError):
    pass


class Setting:
    """Corner, folder and netlists handed over by the sign-off command"""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not environ.get(key)]
        if missing:
            raise SimulationError("not set: " + ", ".join(missing))
        self.header = Path(environ["SIGNOFF_HEADER"]).resolve()
        self.netlist = Path(environ["SIGNOFF_NETLIST"]).resolve()
        self.folder = Path(environ["SIGNOFF_DIR"]).resolve()
        self.corner = environ.get("SIGNOFF_CORNER", "tt")
        self.vdd = float(environ.get("SIGNOFF_VDD", "1.8"))
        self.temp = float(environ.get("SIGNOFF_TEMP", "27"))
        self.seed = environ.get("SIGNOFF_SEED") or None
        self.root = Path(environ.get("ROOT", os.getcwd())).resolve()
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"missing file {path}")

    def preamble(self, above=()):
        lines = [f".include {self.header}", f".include {self.netlist}"]
        lines += [f".include {self.root / 'build' / (name + '.spice')}" for name in above]
        lines += [f".temp {self.temp:g}", f".param vdd={self.vdd:g}"]
        return "\n".join(lines) + "\n"


def run(deck_text, folder, name):
    """Run one deck in batch mode and return its log, raising on any ngspice error"""
    return timed_run(deck_text, folder, name)[0]


def timed_run(deck_text, folder, name):
    """run, also returning the CPU seconds of that ngspice process alone"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)

    # Stream the log so that a long run shows its progress
    with open(log, "w") as handle:
        process = subprocess.Popen(
            ["ngspice", "-b", deck.name],
            cwd=folder,
            stdout=handle,
            stderr=subprocess.STDOUT,
            env=dict(os.environ, OMP_NUM_THREADS="1"),
        )
        # Reap it with wait4, because the usage of all children mixes runs made in parallel
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text()
    if process.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited {process.returncode}, see {log}")
    # Treat ngspice's own errors as failures, but not its gmin-stepping warnings
    for line in text.splitlines():
        if line.startswith("Error") or any(p in line for p in FATAL):
            raise SimulationError(f"{name}: {line.strip()} (see {log})")
    RUN_CPU[name] = usage.ru_utime + usage.ru_stime
    return text, RUN_CPU[name]


def figures(log_text):
    """Collect the 'name = number' lines of a log"""
    found = {}
    for line in log_text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found
