# ----------------------------------------------------------------------
# timing.py: CPU time of the jobs of one corner
# ----------------------------------------------------------------------
import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from .cells import short_name
from .report import ReportError, listing, read_json, source_state, table, write_or_fail

# Make target classes, in the order of the tables
CLASSES = ("constraint grid", "refinement", "arc and midload", "hidden", "capacitance",
           "leakage", "stage", "inverter")

# Class of a job in a netlist's folder, by its name or the start of it
NAMED    = {"capacitance": "capacitance", "leakage": "leakage"}
PREFIXES = {"constraint_": "constraint grid", "refine_": "refinement",
            "arc_": "arc and midload", "midload_": "arc and midload", "hidden_": "hidden"}

NETLISTS   = ("extracted", "plain")
STAGE_JOBS = ("levels", "rise", "fall")

# Results written before jobs recorded their CPU time lack job and cpu_seconds
UNTIMED = "its job must be run again to record its CPU time"


@dataclass(frozen=True)
class Job:
    path: Path
    kind: str
    cell: str
    netlist: str
    seconds: float


# ----------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------
def job_class(place, job, path):
    """Target class of a result from its folder under the corner and its job name.

    place is that folder as a tuple of names, such as ("extracted",
    "dfxtp_1", "leakage"), ("stage", "dfxtp_1_Q", "rise") or ("inverter",).
    """
    if place[-1] != job:
        raise ReportError(f"{path} holds the job {job}, not {place[-1]}")
    if place == ("inverter",):
        return "inverter"
    if len(place) == 3 and place[0] == "stage" and job in STAGE_JOBS:
        return "stage"
    if len(place) == 3 and place[0] in NETLISTS:
        if job in NAMED:
            return NAMED[job]
        for prefix, kind in PREFIXES.items():
            if job.startswith(prefix):
                return kind
    raise ReportError(f"{path}: job {job} belongs to no target class")


def text_field(result, key, path, hint=None):
    found = result.get(key)
    if not isinstance(found, str) or not found:
        raise ReportError(f"{path} has no {key}" + (f"; {hint}" if hint else ""))
    return found


def read_job(path, corner_folder):
    result = read_json(path, "job result")
    if not isinstance(result, dict):
        raise ReportError(f"job result {path} is garbled: not an object")
    job = text_field(result, "job", path, UNTIMED)
    seconds = result.get("cpu_seconds")
    if seconds is None:
        raise ReportError(f"{path} has no cpu_seconds; {UNTIMED}")
    if isinstance(seconds, bool) or not isinstance(seconds, (int, float)) \
            or not math.isfinite(seconds) or seconds < 0:
        raise ReportError(f"{path}: cpu_seconds {seconds!r} is not a time")

    place = path.parent.relative_to(corner_folder).parts
    kind = job_class(place, job, path)
    if kind == "inverter":
        netlist = "plain"
    elif kind == "stage":
        netlist = text_field(result, "variant", path)
    else:
        netlist = place[0]
    if netlist not in NETLISTS:
        raise ReportError(f"{path}: netlist {netlist} is neither {' nor '.join(NETLISTS)}")
    cell = short_name(text_field(result, "cell", path))
    return Job(path, kind, cell, netlist, float(seconds))


def read_jobs(build, corner):
    """Every job result under build/run/CORNER, refused where one is unreadable."""
    folder = Path(build) / "run" / corner
    if not folder.is_dir():
        raise ReportError(f"run folder {folder} is missing")
    paths = sorted(folder.rglob("result.json"))
    if not paths:
        raise ReportError(f"{folder} holds no job result")
    return [read_job(path, folder) for path in paths]


# ----------------------------------------------------------------------
# Totals
# ----------------------------------------------------------------------
def totals(jobs, key):
    """Job count and CPU seconds for each value of key(job), in first-seen order."""
    found = {}
    for job in jobs:
        count, seconds = found.get(key(job), (0, 0.0))
        found[key(job)] = (count + 1, seconds + job.seconds)
    return found


def by_class(jobs):
    found = totals(jobs, lambda job: job.kind)
    return {kind: found[kind] for kind in CLASSES if kind in found}


def by_cell(jobs):
    found = totals(jobs, lambda job: (job.cell, job.netlist))
    return dict(sorted(found.items()))


def by_class_and_cell(jobs):
    found = totals(jobs, lambda job: (job.kind, job.cell, job.netlist))
    return {key: found[key] for kind in CLASSES
            for key in sorted(k for k in found if k[0] == kind)}


def share(seconds, total):
    return f"{100 * seconds / total:.1f}" if total > 0 else "n/a"


def figures(count, seconds, total):
    return [count, f"{seconds:.1f}", f"{seconds / 60:.1f}", share(seconds, total)]


def class_rows(jobs):
    total = sum(job.seconds for job in jobs)
    rows = [[kind] + figures(count, seconds, total)
            for kind, (count, seconds) in by_class(jobs).items()]
    return rows + [["all"] + figures(len(jobs), total, total)]


def cell_rows(jobs):
    total = sum(job.seconds for job in jobs)
    rows = [[cell, netlist] + figures(count, seconds, total)
            for (cell, netlist), (count, seconds) in by_cell(jobs).items()]
    return rows + [["all", ""] + figures(len(jobs), total, total)]


def detail_rows(jobs):
    total = sum(job.seconds for job in jobs)
    return [[kind, cell, netlist] + figures(count, seconds, total)
            for (kind, cell, netlist), (count, seconds) in by_class_and_cell(jobs).items()]


CLASS_HEADER  = ["Class", "Jobs", "CPU (s)", "CPU (min)", "Share (%)"]
CELL_HEADER   = ["Cell", "Netlist", "Jobs", "CPU (s)", "CPU (min)", "Share (%)"]
DETAIL_HEADER = ["Class", "Cell", "Netlist", "Jobs", "CPU (s)", "CPU (min)", "Share (%)"]


# ----------------------------------------------------------------------
# Markdown
# ----------------------------------------------------------------------
def markdown(jobs, corner):
    absent = [kind for kind in CLASSES if kind not in by_class(jobs)]
    lines = [f"<!-- Generated by `python -m chelta.timing --corner {corner}`. "
             "Do not edit; run the command again instead. -->",
             f"# Chelta {corner} job CPU time", "",
             "Source commit: {}, uncommitted changes: {}.".format(*source_state()), "",
             f"Each job under build/run/{corner} records in its result.json the CPU time of its "
             "own Python process and of the ngspice processes that it ran (cpu_seconds). Each "
             "make target of a job runs that one job, so the figures are the CPU cost of the "
             "targets. Wall time depends on how make shares the jobs among the cores and is not "
             "given here.", "",
             "## 1. Classes", "",
             f"Table 1 gives the jobs and CPU time of each make target class, {len(jobs)} jobs "
             "in all.", "",
             table(CLASS_HEADER, class_rows(jobs), right=(1, 2, 3, 4)), ""]
    if absent:
        classes = "class" if len(absent) == 1 else "classes"
        lines += [f"No job of the {classes} {listing(absent)} is in this run tree.", ""]
    lines += ["## 2. Cells", "",
              "Table 2 gives the same figures by cell and netlist.", "",
              table(CELL_HEADER, cell_rows(jobs), right=(2, 3, 4, 5)), "",
              "## 3. Classes by cell", "",
              "Table 3 gives each class of each cell and netlist.", "",
              table(DETAIL_HEADER, detail_rows(jobs), right=(3, 4, 5, 6)), ""]
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m chelta.timing",
                                     description="Write the CPU time of one corner's jobs.")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", type=Path, required=True, help="Markdown file to write")
    parser.add_argument("--build", type=Path, default=Path("build"), help="build folder")
    args = parser.parse_args(argv)

    return write_or_fail("timing", args.out,
                         lambda: markdown(read_jobs(args.build, args.corner), args.corner),
                         ReportError)


if __name__ == "__main__":
    sys.exit(main())
