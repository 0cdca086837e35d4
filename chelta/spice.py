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
    r".*could not find a valid modelname.*|.*unknown subckt.*|.*measure.*failed.*|"
    r"\s*meas\s.*failed.*|.*non-increasing pwl.*|.*warning from checkvalid.*)$",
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
def run(run_dir, deck="deck.sp", ngspice="ngspice", log="ngspice.log"):
    """Run one batch ngspice process on one thread; refuse any error in its log."""
    run_dir = Path(run_dir)
    if shutil.which(ngspice) is None:
        raise SpiceError(f"{ngspice} is not on PATH")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    log = run_dir / log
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
