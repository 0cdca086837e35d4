# ----------------------------------------------------------------------
# test_mapping.py: Yosys mapping gate on small libraries
# ----------------------------------------------------------------------
from pathlib import Path

import pytest

from chelta.checks import mapping
from chelta.checks.mapping import MappingError

ROOT     = Path(__file__).resolve().parents[1]
CASES    = ROOT / "tests" / "cases" / "mapping"
ONE_FLOP = CASES / "one_flop.lib"
NO_FLOP  = CASES / "no_flop.lib"
SHIFT    = ROOT / "designs" / "shift_register.v"

AND_FLOP = """
module and_flop (input clk, input a, input b, output reg q);
  always @(posedge clk) q <= a & b;
endmodule
"""

LATCH = """
module latch_only (input en, input d, output reg q);
  always @* if (en) q = d;
endmodule
"""

WIRE = """
module wire_only (input a, output y);
  assign y = a;
endmodule
"""

RESIZED = """
module stage (input clk, input d, output reg q);
  always @(posedge clk) q <= d;
endmodule
module wide (input clk, input [1:0] d, output q);
  stage only (.clk(clk), .d(d), .q(q));
endmodule
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


# ----------------------------------------------------------------------
# Passing library
# ----------------------------------------------------------------------
def test_one_flop_library_maps_shift_register():
    result = mapping.check(ONE_FLOP, SHIFT)
    assert result["design"] == "shift_register"
    assert result["flip_flops"] == 4
    assert result["latches"] == 0
    assert result["cells"] == {"probe_dff": 4}


def test_command_line_prints_one_line(capsys):
    assert mapping.main([str(ONE_FLOP), str(SHIFT), "--top", "shift_register"]) == 0
    assert capsys.readouterr().out == \
        "mapping: 4 flip-flops mapped to probe_dff (design shift_register)\n"


# ----------------------------------------------------------------------
# Unmapped or unchecked designs
# ----------------------------------------------------------------------
def test_library_without_flop_fails():
    with pytest.raises(MappingError, match=r"\$_DFF_P_"):
        mapping.check(NO_FLOP, SHIFT)


def test_logic_left_unmapped_fails(tmp_path):
    with pytest.raises(MappingError, match=r"left unmapped.*\$_AND_"):
        mapping.check(ONE_FLOP, write(tmp_path, "and_flop.v", AND_FLOP))


def test_latch_without_latch_cell_fails(tmp_path):
    with pytest.raises(MappingError, match=r"\$_DLATCH_P_"):
        mapping.check(ONE_FLOP, write(tmp_path, "latch.v", LATCH))


def test_design_without_flop_fails(tmp_path):
    with pytest.raises(MappingError, match="no flip-flop"):
        mapping.check(ONE_FLOP, write(tmp_path, "wire.v", WIRE))


def test_yosys_warning_fails(tmp_path):
    with pytest.raises(MappingError, match="warning: Resizing cell port"):
        mapping.check(ONE_FLOP, write(tmp_path, "resized.v", RESIZED))


def test_unknown_top_fails():
    with pytest.raises(MappingError, match="nokit"):
        mapping.check(ONE_FLOP, SHIFT, top="nokit")


# ----------------------------------------------------------------------
# Missing or garbled inputs
# ----------------------------------------------------------------------
def test_missing_liberty_fails(tmp_path):
    with pytest.raises(MappingError, match="not found"):
        mapping.check(tmp_path / "absent.lib", SHIFT)


def test_truncated_liberty_fails(tmp_path):
    text = ONE_FLOP.read_text()
    garbled = write(tmp_path, "truncated.lib", text[: len(text) // 2])
    with pytest.raises(MappingError, match="could not be parsed"):
        mapping.check(garbled, SHIFT)


def test_missing_design_fails(tmp_path):
    with pytest.raises(MappingError, match="not found"):
        mapping.check(ONE_FLOP, tmp_path / "absent.v")


def test_missing_yosys_fails(monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(MappingError, match="yosys not found"):
        mapping.check(ONE_FLOP, SHIFT)


def test_command_line_failure_is_one_line(capsys):
    assert mapping.main([str(NO_FLOP), str(SHIFT)]) == 1
    error = capsys.readouterr().err
    assert error.startswith("mapping: ")
    assert error.count("\n") == 1
