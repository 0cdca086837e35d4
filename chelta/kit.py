# ----------------------------------------------------------------------
# kit.py: kit paths, Liberty header and index vectors
# ----------------------------------------------------------------------
import json
import os
import re
from dataclasses import dataclass
from pathlib import Path


class KitError(Exception):
    pass


# ----------------------------------------------------------------------
# Kits and corners
# ----------------------------------------------------------------------
@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    liberty: str


KITS = {
    "sky130hd": {
        "library": "sky130_fd_sc_hd",
        "models":  "sky130A/libs.tech/combined/sky130.lib.spice",
        "liberty": "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib",
        "lef":     "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef",
        "spice":   "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
        "verilog": "sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v",
        "corners": {
            "tt": Corner("tt", "tt", 1.80, 25.0, "tt_025C_1v80"),
        },
    },
}


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


class Kit:
    def __init__(self, name, root=None):
        if name not in KITS:
            raise KitError(f"unknown kit {name}")
        self.name = name
        self.spec = KITS[name]
        self.root = Path(root) if root else pdk_root()

    def corner(self, name):
        if name not in self.spec["corners"]:
            raise KitError(f"kit {self.name} has no corner {name}")
        return self.spec["corners"][name]

    def path(self, key, **fields):
        path = self.root / self.spec[key].format(**fields)
        if not path.exists():
            raise KitError(f"kit {self.name}: missing {key} file {path}")
        return path

    def models(self):
        return self.path("models")

    def liberty(self, corner):
        return self.path("liberty", corner=self.corner(corner).liberty)

    def full_name(self, cell):
        prefix = self.spec["library"] + "__"
        return cell if cell.startswith(prefix) else prefix + cell

    # ------------------------------------------------------------------
    # LEF area
    # ------------------------------------------------------------------
    def area(self, cell):
        name = self.full_name(cell)
        text = self.path("lef").read_text()
        match = re.search(rf"^MACRO {re.escape(name)}\s*$(.*?)^END {re.escape(name)}\s*$",
                          text, re.M | re.S)
        if not match:
            raise KitError(f"kit {self.name}: no LEF macro {name}")
        size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", match.group(1))
        if not size:
            raise KitError(f"kit {self.name}: LEF macro {name} has no SIZE")
        return float(size.group(1)) * float(size.group(2))

    # ------------------------------------------------------------------
    # Plain SPICE subcircuit
    # ------------------------------------------------------------------
    def plain_netlist(self, cell):
        name = self.full_name(cell)
        text = self.path("spice").read_text()
        match = re.search(rf"^\.subckt {re.escape(name)} .*?^\.ends", text,
                          re.M | re.S | re.I)
        if not match:
            raise KitError(f"kit {self.name}: no subckt {name} in the kit SPICE")
        return f"* {name}, kit SPICE (plain variant)\n{match.group(0)}\n"


# ----------------------------------------------------------------------
# Kit Liberty header and indices
# ----------------------------------------------------------------------
HEADER_ATTRIBUTES = [
    "delay_model", "time_unit", "voltage_unit", "leakage_power_unit",
    "current_unit", "pulling_resistance_unit", "default_operating_conditions",
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library", "nom_process", "nom_temperature",
    "nom_voltage", "driver_model",
]

TABLE_NAMES = {
    "cell_rise", "cell_fall", "rise_transition", "fall_transition",
    "rise_power", "fall_power", "rise_constraint", "fall_constraint",
}


def _value(attribute):
    value = attribute.value
    if isinstance(value, (int, float)):
        return float(value)
    text = str(value)
    return text.strip('"')


def _vector(text):
    return [float(x) for x in str(text).strip('"').split(",")]


def _index(group, name):
    vectors = [g for g in group.attributes if g.name == name]
    if not vectors:
        return None
    value = vectors[0].value
    if isinstance(value, list):
        value = value[0]
    return _vector(value)


def read_kit_liberty(path, cells):
    """Header, driver waveform and table indices of the given cells."""
    from liberty.parser import LibertyParser

    wanted = set(cells)
    parser = LibertyParser()
    parser.set_cell_name_filter(lambda name: str(name).strip('"') in wanted)
    try:
        library = parser.parse_liberty(Path(path).read_text())
    except Exception as error:
        raise KitError(f"kit Liberty {path} could not be parsed: {error}") from error

    header = {}
    for attribute in library.attributes:
        if attribute.name in HEADER_ATTRIBUTES:
            header[attribute.name] = _value(attribute)
    missing = [name for name in HEADER_ATTRIBUTES if name not in header]
    if missing:
        raise KitError(f"kit Liberty {path} lacks {', '.join(missing)}")

    capacitance = [a for a in library.attributes if a.name == "capacitive_load_unit"]
    if not capacitance:
        raise KitError(f"kit Liberty {path} lacks capacitive_load_unit")
    number, unit = capacitance[0].value
    header["capacitive_load_unit"] = [float(number), str(unit).strip('"')]

    header["voltage_map"] = {}
    for attribute in library.attributes:
        if attribute.name == "voltage_map":
            name, volts = attribute.value
            header["voltage_map"][str(name).strip('"')] = float(volts)

    conditions = {}
    for group in library.get_groups("operating_conditions"):
        conditions[str(group.args[0]).strip('"')] = {
            a.name: _value(a) for a in group.attributes}
    header["operating_conditions"] = conditions

    waveform = library.get_groups("normalized_driver_waveform")
    if not waveform:
        raise KitError(f"kit Liberty {path} has no normalized_driver_waveform")
    driver = waveform[0]
    name = [a for a in driver.attributes if a.name == "driver_waveform_name"]
    header["driver_waveform"] = {
        "name": _value(name[0]) if name else "",
        "slew": _index(driver, "index_1"),
        "voltage": _index(driver, "index_2"),
        "time": [_vector(row) for row in driver["values"]],
    }

    indices = {}
    for cell in library.get_groups("cell"):
        cell_name = str(cell.args[0]).strip('"')
        entries = indices.setdefault(cell_name, {})
        for pin in cell.get_groups("pin"):
            pin_name = str(pin.args[0]).strip('"')
            for kind in ("timing", "internal_power"):
                for group in pin.get_groups(kind):
                    related = [a for a in group.attributes if a.name == "related_pin"]
                    related_name = _value(related[0]) if related else ""
                    timing_type = [a for a in group.attributes if a.name == "timing_type"]
                    type_name = _value(timing_type[0]) if timing_type else ""
                    for table in group.groups:
                        if table.group_name not in TABLE_NAMES:
                            continue
                        key = "/".join([pin_name, related_name, type_name, table.group_name])
                        entries[key] = {
                            "index_1": _index(table, "index_1"),
                            "index_2": _index(table, "index_2"),
                        }
    absent = wanted - set(indices)
    if absent:
        raise KitError(f"kit Liberty {path} has no cell {', '.join(sorted(absent))}")
    return {"header": header, "indices": indices}


def cache_path(build, corner):
    return Path(build) / "kit" / f"{corner}.json"


def write_cache(kit, corner, cells, build="build"):
    data = read_kit_liberty(kit.liberty(corner), [kit.full_name(c) for c in cells])
    data["kit"] = kit.name
    data["corner"] = corner
    return write_if_changed(cache_path(build, corner), json.dumps(data, indent=1))


def write_if_changed(path, text):
    """Write text unless the file already holds it, so that make sees no change."""
    path = Path(path)
    if path.exists() and path.read_text() == text:
        return path
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def read_cache(corner, build="build"):
    path = cache_path(build, corner)
    if not path.exists():
        raise KitError(f"no kit cache {path}: run `make build/kit/{corner}.json` first")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise KitError(f"kit cache {path} is garbled: {error}") from error


def kit_index(cache, cell, key):
    """Index vectors of one kit table, by pin/related/timing_type/table."""
    try:
        entry = cache["indices"][cell][key]
    except KeyError:
        raise KitError(f"kit Liberty has no table {key} in {cell}") from None
    return entry["index_1"], entry["index_2"]
