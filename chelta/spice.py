# ----------------------------------------------------------------------
# spice.py: deck rendering, ngspice runs and wrdata files
# ----------------------------------------------------------------------
import os
import re
import shutil
import string
import subprocess
from pathlib import Path

import numpy as np

DECKS = Path(__file__).resolve().parent.parent / "decks"

# ngspice ignores OMP_NUM_THREADS and starts two OpenMP threads unless told,
# which made each job about 30 times slower with two jobs on two cores.
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# ngspice keeps going after these, so the log is searched for them
LOG_FAULTS = re.compile(
    r"^(.*\berror\b.*|.*timestep too small.*|.*singular matrix.*|.*no such vector.*|"
    r".*could not find a valid modelname.*|.*unknown subckt.*|.*measure.*failed.*)$",
    re.I | re.M)


class SpiceError(Exception):
    pass


# ----------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------
def subckt_ports(netlist_text, cell):
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*?)$", netlist_text, re.M | re.I)
    if not match:
        raise SpiceError(f"netlist has no .subckt {cell}")
    ports = []
    for token in match.group(1).split():
        if "=" in token:
            break
        ports.append(token)
    if not ports:
        raise SpiceError(f".subckt {cell} has no ports")
    return ports


def instance(name, cell, ports, nets):
    """X line connecting each port to nets[port]; every port must be named."""
    missing = [p for p in ports if p not in nets]
    if missing:
        raise SpiceError(f"{cell}: no net given for port {', '.join(missing)}")
    return f"{name} {' '.join(nets[p] for p in ports)} {cell}"


def stage(run_dir, netlist, name="cell.spice"):
    """Copy the netlist of record and the kit's .spiceinit into the run folder."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    netlist = Path(netlist)
    if not netlist.exists():
        raise SpiceError(f"netlist {netlist} is missing")
    shutil.copyfile(netlist, run_dir / name)
    (run_dir / ".spiceinit").write_text(SPICEINIT)
    return run_dir / name


# ----------------------------------------------------------------------
# Rendering
# ----------------------------------------------------------------------
def render(template, **fields):
    path = DECKS / template
    if not path.exists():
        raise SpiceError(f"deck template {path} is missing")
    try:
        return string.Template(path.read_text()).substitute(fields)
    except KeyError as error:
        raise SpiceError(f"deck template {template}: no value for {error}") from None


def seconds(value):
    return f"{value:.10g}"


def tran_line(stop, max_step):
    return f"tran {seconds(max_step)} {seconds(stop)} 0 {seconds(max_step)}"


# ----------------------------------------------------------------------
# Running
# ----------------------------------------------------------------------
def run(run_dir, deck="deck.sp", ngspice="ngspice"):
    """Run one batch ngspice process on one thread; refuse any error in its log."""
    run_dir = Path(run_dir)
    if shutil.which(ngspice) is None:
        raise SpiceError(f"{ngspice} is not on PATH")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    log = run_dir / "ngspice.log"
    with open(log, "w") as stream:
        status = subprocess.run([ngspice, "-b", deck], cwd=run_dir, env=environment,
                                stdout=stream, stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    faults = [m.group(0).strip() for m in LOG_FAULTS.finditer(text)]
    if status != 0 or faults:
        detail = "; ".join(faults[:5]) or f"exit status {status}"
        raise SpiceError(f"{run_dir / deck}: ngspice failed: {detail}")
    return text


def read_wrdata(path, stop=None, scale="time"):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    scale names the first column: time for a transient, v-sweep for a DC sweep.
    """
    path = Path(path)
    if not path.exists():
        raise SpiceError(f"{path} was not written")
    with open(path) as stream:
        names = stream.readline().split()
        try:
            data = np.loadtxt(stream, ndmin=2)
        except ValueError as error:
            raise SpiceError(f"{path} is garbled: {error}") from None
    if not names or names[0] != scale or data.shape[1] != len(names) or len(data) < 2:
        raise SpiceError(f"{path} is garbled: header {names}, shape {data.shape}")
    if stop is not None and abs(data[-1, 0] - stop) > 1e-6 * stop + 1e-15:
        raise SpiceError(f"{path} ends at {data[-1, 0]:.4g} s, not at {stop:.4g} s")
    return {name: data[:, k] for k, name in enumerate(names)}


# ----------------------------------------------------------------------
# Session: one ngspice process driven step by step
# ----------------------------------------------------------------------
# A step prints a few dozen lines; one that prints far more is looping
STEP_LINES = 20000


class Session:
    """ngspice in pipe mode, so that a search loads the models once.

    Each step sends its commands and then an echo of a marker, and reads the
    output up to that marker, at most STEP_LINES lines. The output of every
    step goes to the log and is searched for the same faults as a batch run.
    """

    def __init__(self, run_dir, deck="deck.sp", ngspice="ngspice"):
        self.run_dir = Path(run_dir)
        if shutil.which(ngspice) is None:
            raise SpiceError(f"{ngspice} is not on PATH")
        self.log = open(self.run_dir / "ngspice.log", "w")
        self.deck = deck
        self.steps = 0
        self.process = subprocess.Popen(
            [ngspice, "-p", deck], cwd=self.run_dir, stdin=subprocess.PIPE,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1,
            env=dict(os.environ, OMP_NUM_THREADS="1"))
        self.send(["set wr_singlescale", "set wr_vecnames"])

    def send(self, lines):
        self.steps += 1
        marker = f"chelta_step_{self.steps}_done"
        try:
            for line in list(lines) + [f"echo {marker}"]:
                self.process.stdin.write(line + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SpiceError(f"{self.run_dir / self.deck}: ngspice stopped") from None
        text = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(text))
                raise SpiceError(f"{self.run_dir / self.deck}: ngspice stopped in step "
                                 f"{self.steps}")
            if line.strip() == marker:
                break
            text.append(line)
            if len(text) > STEP_LINES:
                self.log.write("".join(text))
                raise SpiceError(f"{self.run_dir / self.deck}: ngspice printed more than "
                                 f"{STEP_LINES} lines in step {self.steps} without ending it")
        output = "".join(text)
        self.log.write(output)
        self.log.flush()
        faults = [m.group(0).strip() for m in LOG_FAULTS.finditer(output)
                  if marker not in m.group(0)]
        if faults:
            raise SpiceError(f"{self.run_dir / self.deck}: ngspice failed in step "
                             f"{self.steps}: {'; '.join(faults[:5])}")
        return output

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
