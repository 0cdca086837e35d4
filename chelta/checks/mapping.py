# ----------------------------------------------------------------------
# mapping.py: Yosys flip-flop and latch mapping gate
# ----------------------------------------------------------------------
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
from collections import Counter
from pathlib import Path

YOSYS_TIMEOUT = 600    # seconds

SCRIPT = """\
read_liberty -lib "{liberty}"
read_verilog "{design}"
hierarchy -check {top}
proc
flatten -noscopeinfo
opt
memory
opt
techmap
opt
dfflibmap -liberty "{liberty}"
opt_clean
check
stat
write_json "{netlist}"
"""


class MappingError(Exception):
    pass


def _first_line(text):
    lines = [line.strip() for line in str(text).splitlines() if line.strip()]
    return lines[0] if lines else type(text).__name__


def _plural(count, word, plural=None):
    return f"{count} {word}" if count == 1 else f"{count} {plural or word + 's'}"


def _tally(counter):
    return ", ".join(f"{name} ({count})" for name, count in sorted(counter.items()))


# ----------------------------------------------------------------------
# Liberty cells
# ----------------------------------------------------------------------
def liberty_cells(path):
    """Cell name to kind (flip-flop, latch or other) for every cell of a Liberty."""
    from liberty.parser import parse_liberty

    try:
        library = parse_liberty(Path(path).read_text())
    except Exception as error:
        raise MappingError(f"Liberty {path} could not be parsed: {_first_line(error)}") from error

    cells = {}
    for cell in library.get_groups("cell"):
        name = str(cell.args[0]).strip('"')
        if cell.get_groups("ff") or cell.get_groups("ff_bank"):
            cells[name] = "flip-flop"
        elif cell.get_groups("latch") or cell.get_groups("latch_bank"):
            cells[name] = "latch"
        else:
            cells[name] = "other"
    if not cells:
        raise MappingError(f"Liberty {path} holds no cell")
    return cells


# ----------------------------------------------------------------------
# Yosys run
# ----------------------------------------------------------------------
def run_yosys(liberty, design, top, work):
    yosys = shutil.which("yosys")
    if yosys is None:
        raise MappingError("yosys not found on PATH")

    for path in (liberty, design):
        if '"' in str(path):
            raise MappingError(f"path {path} holds a double quote, which Yosys cannot read")
    if top is not None and not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", top):
        raise MappingError(f"top module name {top!r} is not a plain Verilog identifier")
    netlist = work / "netlist.json"
    script = work / "mapping.ys"
    log = work / "yosys.log"
    script.write_text(SCRIPT.format(
        liberty=liberty, design=design, netlist=netlist,
        top=f"-top {top}" if top else "-auto-top"))

    environment = dict(os.environ, TMPDIR="/tmp")
    try:
        result = subprocess.run([yosys, "-q", "-l", str(log), "-s", str(script)],
                                capture_output=True, text=True, env=environment,
                                timeout=YOSYS_TIMEOUT, cwd=work)
    except subprocess.TimeoutExpired as error:
        raise MappingError(f"Yosys ran longer than {YOSYS_TIMEOUT} s") from error

    text = log.read_text(errors="replace") if log.exists() else ""
    errors = re.findall(r"^(?:\S+: )?ERROR: .*$", text + "\n" + result.stderr, re.MULTILINE)
    warnings = sorted(set(re.findall(r"^Warning: *(.*)$", text, re.MULTILINE)))

    if result.returncode != 0:
        reason = errors[0] if errors else _first_line(result.stderr or "no message")
        raise MappingError(f"Yosys exited with code {result.returncode}: {reason}")
    if not text:
        raise MappingError("Yosys wrote no log")
    if errors:
        raise MappingError(f"Yosys logged {_plural(len(errors), 'error')}: "
                           + " | ".join(errors))
    if warnings:
        raise MappingError(f"Yosys logged {_plural(len(warnings), 'warning')}: "
                           + " | ".join(warnings))

    if not netlist.exists():
        raise MappingError("Yosys wrote no JSON netlist")
    try:
        return json.loads(netlist.read_text())
    except json.JSONDecodeError as error:
        raise MappingError(f"Yosys JSON netlist could not be parsed: {error}") from error


def _flag(attributes, name):
    value = attributes.get(name)
    if value is None:
        return False
    try:
        return int(str(value), 2) != 0
    except ValueError:
        return bool(value)


# ----------------------------------------------------------------------
# Netlist check
# ----------------------------------------------------------------------
def check(liberty, design, top=None):
    liberty = Path(liberty).resolve()
    design = Path(design).resolve()
    for kind, path in (("Liberty", liberty), ("design", design)):
        if not path.is_file():
            raise MappingError(f"{kind} file {path} not found")

    cells = liberty_cells(liberty)

    with tempfile.TemporaryDirectory(prefix="chelta_mapping_", dir="/tmp") as work:
        netlist = run_yosys(liberty, design, top, Path(work))

    modules = netlist.get("modules")
    if not isinstance(modules, dict):
        raise MappingError("Yosys JSON netlist holds no modules")
    ours = {name: body for name, body in modules.items()
            if not _flag(body.get("attributes", {}), "blackbox")}
    if not ours:
        raise MappingError(f"design {design} holds no module after mapping")
    tops = [name for name, body in ours.items() if _flag(body.get("attributes", {}), "top")]
    top_name = tops[0] if tops else top or sorted(ours)[0]

    # Sort every instance
    internal, foreign, mapped = Counter(), Counter(), Counter()
    for body in ours.values():
        for instance in body.get("cells", {}).values():
            kind = instance.get("type", "")
            if kind.startswith("$"):
                internal[kind] += 1
            elif kind in cells:
                mapped[kind] += 1
            elif kind not in ours:
                foreign[kind] += 1

    if internal:
        raise MappingError(f"{_plural(sum(internal.values()), 'Yosys cell')} left unmapped "
                           f"in {top_name}: {_tally(internal)}")
    if foreign:
        raise MappingError(f"{_plural(sum(foreign.values()), 'cell')} in {top_name} "
                           f"not in Liberty {liberty.name}: {_tally(foreign)}")

    flops = Counter({name: n for name, n in mapped.items() if cells[name] == "flip-flop"})
    latches = Counter({name: n for name, n in mapped.items() if cells[name] == "latch"})
    if not flops and not latches:
        raise MappingError(f"design {top_name} holds no flip-flop or latch after mapping")

    return {
        "design": top_name,
        "liberty": str(liberty),
        "flip_flops": sum(flops.values()),
        "latches": sum(latches.values()),
        "sequential": sorted(set(flops) | set(latches)),
        "cells": dict(sorted(mapped.items())),
    }


def summary(result):
    counts = []
    if result["flip_flops"]:
        counts.append(_plural(result["flip_flops"], "flip-flop"))
    if result["latches"]:
        counts.append(_plural(result["latches"], "latch", "latches"))
    return (f"mapping: {' and '.join(counts)} mapped to {', '.join(result['sequential'])} "
            f"(design {result['design']})")


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m chelta.checks.mapping",
        description="Map the flip-flops and latches of a design to a Liberty with Yosys.")
    parser.add_argument("liberty", type=Path, help="Liberty file")
    parser.add_argument("design", type=Path, help="Verilog design")
    parser.add_argument("--top", help="top module (Yosys picks one when absent)")
    args = parser.parse_args(argv)

    try:
        result = check(args.liberty, args.design, args.top)
    except MappingError as error:
        print(f"mapping: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    print(summary(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
