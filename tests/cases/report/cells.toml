# ----------------------------------------------------------------------
# cells.toml: six-cell description for the report tests
# ----------------------------------------------------------------------
# The cells, pins and arcs of the full set and two constraints of dfxtp_1,
# with no added slews or loads, so that each arc's grid is the kit index of
# the test tree.

kit     = "sky130hd"
library = "sky130_fd_sc_hd"

[[cell]]
name      = "sky130_fd_sc_hd__dfxtp_1"
kind      = "flip_flop"
inputs    = ["CLK", "D"]
clock     = "CLK"
data      = "D"
outputs   = {Q = "IQ"}
drive_ohm = 6000

[[cell.arc]]
related     = "CLK"
output      = "Q"
timing_type = "rising_edge"
kit_table   = "Q/CLK/rising_edge/cell_rise"

[[cell.constraint]]
pin         = "D"
related     = "CLK"
timing_type = "setup_rising"
output      = "Q"
kit_table   = "D/CLK/setup_rising/rise_constraint"
rise        = {state = "!CLK&!D&!Q", outcome = "switches"}
fall        = {state = "!CLK&D&Q", outcome = "switches"}

[[cell.constraint]]
pin         = "CLK"
related     = "CLK"
timing_type = "min_pulse_width"
output      = "Q"
kit_table   = "CLK/CLK/min_pulse_width/rise_constraint"
rise        = {state = "!CLK&D&!Q", outcome = "switches", launch = "rise"}

[[cell]]
name      = "sky130_fd_sc_hd__dfrtp_4"
kind      = "flip_flop"
inputs    = ["CLK", "D", "RESET_B"]
clock     = "CLK"
data      = "D"
outputs   = {Q = "IQ"}
drive_ohm = 2500

[[cell.arc]]
related     = "CLK"
output      = "Q"
timing_type = "rising_edge"
kit_table   = "Q/CLK/rising_edge/cell_rise"

[[cell.arc]]
related     = "RESET_B"
output      = "Q"
timing_type = "clear"
edges       = ["fall"]
kit_table   = "Q/RESET_B/clear/cell_fall"

[[cell]]
name      = "sky130_fd_sc_hd__dlclkp_1"
kind      = "clock_gate"
inputs    = ["CLK", "GATE"]
clock     = "CLK"
data      = "GATE"
outputs   = {GCLK = "(CLK*M0)"}
drive_ohm = 6000

[[cell.arc]]
related     = "CLK"
output      = "GCLK"
timing_type = "combinational"
enable      = "GATE"
kit_table   = "GCLK/CLK/combinational/cell_rise"

[[cell]]
name      = "sky130_fd_sc_hd__sdfxtp_2"
kind      = "flip_flop"
inputs    = ["CLK", "D", "SCD", "SCE"]
clock     = "CLK"
data      = "D"
outputs   = {Q = "IQ"}
drive_ohm = 3500

[[cell.arc]]
related     = "CLK"
output      = "Q"
timing_type = "rising_edge"
kit_table   = "Q/CLK/rising_edge/cell_rise"

[[cell]]
name      = "sky130_fd_sc_hd__edfxtp_1"
kind      = "flip_flop"
inputs    = ["CLK", "D", "DE"]
clock     = "CLK"
data      = "D"
outputs   = {Q = "IQ"}
drive_ohm = 6000

[[cell.arc]]
related     = "CLK"
output      = "Q"
timing_type = "rising_edge"
kit_table   = "Q/CLK/rising_edge/cell_rise"

[[cell]]
name      = "sky130_fd_sc_hd__dlxtp_1"
kind      = "latch"
inputs    = ["D", "GATE"]
clock     = "GATE"
data      = "D"
outputs   = {Q = "IQ"}
drive_ohm = 6000

[[cell.arc]]
related     = "GATE"
output      = "Q"
timing_type = "rising_edge"
kit_table   = "Q/GATE/rising_edge/cell_rise"

[[cell.arc]]
related     = "D"
output      = "Q"
timing_type = "combinational"
enable      = "GATE"
kit_table   = "Q/D/combinational/cell_rise"
