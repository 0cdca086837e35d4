# ----------------------------------------------------------------------
# test_libchange.py: table changes between two Liberty files
# ----------------------------------------------------------------------
import subprocess

import numpy as np
import pytest

from chelta import libchange
from chelta.libchange import GRID_CHANGED, LibChangeError, Place

CELL = "sky130_fd_sc_hd__dfxtp_1"
SLEWS = [0.01, 0.5]                  # ns
DELAY_LOADS = [0.001, 0.01]          # pF
POWER_LOADS = [0.001, 0.01, 0.1]     # pF

# Delays and slews in ns, energies in pJ, every corner of each table apart
CELL_RISE = [[0.20, 0.30], [0.25, 0.35]]
RISE_TRANSITION = [[0.02, 0.10], [0.03, 0.11]]
RISE_POWER = [[0.030, 0.032, 0.040], [0.031, 0.033, 0.041]]
FALL_POWER = [[0.050, 0.052, 0.060], [0.051, 0.053, 0.061]]

CELL_RISE_PLACE = Place("Q", "CLK", "", "rising_edge", "cell_rise")


def row(values):
    return '"' + ", ".join(repr(value) if isinstance(value, float) else str(value)
                           for value in values) + '"'


def table(name, template, slews, loads, values):
    rows = ", \\\n".join(row(line) for line in values)
    return (f'{name} ("{template}") {{\n index_1 ({row(slews)});\n'
            f' index_2 ({row(loads)});\n values ({rows});\n}}\n')


def liberty(cell_rise=CELL_RISE, rise_transition=RISE_TRANSITION, rise_power=RISE_POWER,
            fall_power=FALL_POWER, power_loads=POWER_LOADS, delay_loads=DELAY_LOADS,
            load_unit='"pf"'):
    return f"""library (test) {{
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, {load_unit});
  lu_table_template (delay) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }}
  power_lut_template (energy) {{
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
  }}
  cell ("{CELL}") {{
    pin ("Q") {{
      direction : output;
      timing () {{
        related_pin : "CLK";
        timing_type : rising_edge;
        {table("cell_rise", "delay", SLEWS, delay_loads, cell_rise)}
        {table("rise_transition", "delay", SLEWS, delay_loads, rise_transition)}
      }}
      internal_power () {{
        related_pin : "CLK";
        {table("rise_power", "energy", SLEWS, power_loads, rise_power)}
        {table("fall_power", "energy", SLEWS, power_loads, fall_power)}
      }}
    }}
  }}
}}
"""


def read(text):
    return libchange.read_library(text, CELL, "test")


def moved(values, position, share):
    result = np.array(values, dtype=float)
    result[position] *= 1 + share
    return result.tolist()


def energy(changes, edge):
    found = [change for change in changes if change.place.edge == edge]
    assert len(found) == 1
    return found[0]


# ----------------------------------------------------------------------
# Delay and slew
# ----------------------------------------------------------------------
def test_move_just_past_the_limit_is_listed_and_one_below_is_not():
    new = liberty(cell_rise=moved(CELL_RISE, (1, 0), 0.0011),
                  rise_transition=moved(RISE_TRANSITION, (0, 1), 0.0009))
    changes, compared = libchange.timing_changes(read(liberty()), read(new))
    assert compared == 2
    assert [change.place for change in changes] == [CELL_RISE_PLACE]
    change = changes[0]
    assert change.slew == pytest.approx(0.5e-9) and change.load == pytest.approx(1e-15)
    assert change.percent == pytest.approx(0.11)


@pytest.mark.parametrize("first, second, expected", [(0.002, 0.005, (1, 1)),
                                                     (0.005, 0.002, (0, 0))])
def test_greatest_relative_move_both_orders(first, second, expected):
    values = moved(moved(CELL_RISE, (0, 0), first), (1, 1), second)
    changes, _ = libchange.timing_changes(read(liberty()), read(liberty(cell_rise=values)))
    assert len(changes) == 1
    assert changes[0].old == pytest.approx(1e-9 * CELL_RISE[expected[0]][expected[1]])
    assert changes[0].slew == pytest.approx(1e-9 * SLEWS[expected[0]])
    assert changes[0].load == pytest.approx(1e-12 * DELAY_LOADS[expected[1]])


def test_changed_delay_index_is_listed_as_grid_changed():
    changes, compared = libchange.timing_changes(read(liberty()),
                                                 read(liberty(delay_loads=[0.001, 0.02])))
    assert compared == 0
    assert [change.status for change in changes] == [GRID_CHANGED] * 2
    assert changes[0].old is None


# ----------------------------------------------------------------------
# Energy at the largest load
# ----------------------------------------------------------------------
@pytest.mark.parametrize("changes, slew", [((0.002, 0.001), 0), ((0.001, 0.002), 1)])
def test_greatest_change_at_largest_load_both_orders(changes, slew):
    values = np.array(RISE_POWER)
    values[:, 2] += changes
    found = libchange.energy_changes(read(liberty()), read(liberty(rise_power=values.tolist())))
    rise = energy(found, "rise")
    assert rise.slew == pytest.approx(1e-9 * SLEWS[slew])
    assert rise.difference == pytest.approx(2e-15)


def test_energy_in_fj_by_hand():
    # 0.040 pJ at 0.01 ns and 0.1 pF goes to 0.042 pJ, so 40 fJ to 42 fJ, +2 fJ, +5 %
    values = np.array(RISE_POWER)
    values[0, 2] = 0.042
    found = libchange.energy_changes(read(liberty()), read(liberty(rise_power=values.tolist())))
    rise, fall = energy(found, "rise"), energy(found, "fall")
    assert (rise.place.pin, rise.place.related, rise.place.when) == ("Q", "CLK", "")
    assert rise.load == pytest.approx(100e-15)
    assert 1e15 * rise.old == pytest.approx(40.0)
    assert 1e15 * rise.new == pytest.approx(42.0)
    assert 1e15 * rise.difference == pytest.approx(2.0)
    assert rise.percent == pytest.approx(5.0)
    # The fall table is unchanged, so its first slew is taken
    assert 1e15 * fall.old == pytest.approx(60.0) and fall.difference == 0


def test_changed_energy_index_is_listed_as_grid_changed():
    found = libchange.energy_changes(read(liberty()),
                                     read(liberty(power_loads=[0.001, 0.01, 0.12])))
    assert [change.status for change in found] == [GRID_CHANGED] * 2
    assert all(change.old is None and change.slew is None for change in found)


# ----------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------
@pytest.mark.parametrize("text, message", [
    (liberty(rise_power=[[0.030, 0.032, "0.04x"], [0.031, 0.033, 0.041]]), "not a number"),
    (liberty(cell_rise=[[0.20, 0.30], [0.25]]), "holds 1 values, not 2"),
    (liberty(load_unit='"xf"'), "cannot be read"),
])
def test_garbled_library_fails(text, message):
    with pytest.raises(LibChangeError, match=message):
        read(text)


@pytest.fixture
def repository(tmp_path):
    def git(*arguments):
        subprocess.run(["git", "-c", "user.name=test", "-c", "user.email=test@example.com",
                        *arguments], cwd=tmp_path, check=True, capture_output=True)

    git("init", "-q")
    folder = tmp_path / "lib" / "tt"
    folder.mkdir(parents=True)
    (folder / f"{CELL}.lib").write_text(liberty())
    git("add", ".")
    git("commit", "-q", "-m", "base")
    return tmp_path


def test_missing_base_file_fails(repository):
    with pytest.raises(LibChangeError, match="cannot be read"):
        libchange.base_text("HEAD", "lib/tt/sky130_fd_sc_hd__dlxtp_1.lib", repository)


def test_unknown_base_revision_fails(repository):
    with pytest.raises(LibChangeError, match="base revision"):
        libchange.compare_build("0123abc", {}, "tt", repository)


def test_build_compared_with_base(repository, tmp_path):
    build = tmp_path / "build.lib"
    build.write_text(liberty(cell_rise=moved(CELL_RISE, (0, 0), 0.01)))
    result = libchange.compare_build("HEAD", {CELL: build}, "tt", repository)
    assert result.compared == [CELL] and result.base_only == [] and result.build_only == []
    assert len(result.energy) == 2 and result.timing_compared == 2
    assert [change.place for change in result.timing] == [CELL_RISE_PLACE]
