# ----------------------------------------------------------------------
# small_cells.toml: descriptions of the made-up kit power cells
# ----------------------------------------------------------------------
kit     = "sky130hd"
library = "small_power"

[[cell]]
name      = "small_dff"
kind      = "flip_flop"
inputs    = ["CLK", "D"]
clock     = "CLK"
data      = "D"
outputs   = {Q = "IQ"}
drive_ohm = 6000

[[cell.arc]]
related      = "CLK"
output       = "Q"
timing_type  = "rising_edge"
timing_sense = "non_unate"

[[cell]]
name      = "open_when_dff"
kind      = "flip_flop"
inputs    = ["CLK", "D", "SE"]
clock     = "CLK"
data      = "D"
outputs   = {Q = "IQ"}
drive_ohm = 6000

[[cell.arc]]
related      = "CLK"
output       = "Q"
timing_type  = "rising_edge"
timing_sense = "non_unate"

[[cell]]
name      = "small_dlx"
kind      = "latch"
inputs    = ["D", "GATE"]
clock     = "GATE"
data      = "D"
outputs   = {Q = "IQ"}
drive_ohm = 6000

[[cell.arc]]
related      = "GATE"
output       = "Q"
timing_type  = "rising_edge"
timing_sense = "non_unate"

[[cell.arc]]
related      = "D"
output       = "Q"
timing_type  = "combinational"
timing_sense = "positive_unate"
enable       = "GATE"
