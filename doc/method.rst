.. ----------------------------------------------------------------------
.. method.rst: characterisation method as built
.. ----------------------------------------------------------------------

=======================
Characterisation method
=======================

Chelta characterises each cell at each corner with one ngspice process per
job. A job renders one deck template from ``decks/``, stages the netlist of
record and the kit's ``.spiceinit`` into its own run folder under
``build/run/``, and sweeps its points inside the deck's control block with
``alterparam`` and ``reset``, so the models are loaded once per job. The raw
waveforms stay in the run folder. Python reduces them to the figures below
and stores them in ``result.json``, from which the Liberty writer works
without running a simulator.


1. Netlists and corner
======================

The netlist of record is the kit layout extracted by ``signoff extract`` with
capacitance only. The kit's plain SPICE subcircuit is characterised as a
second variant for the plain bound. Both are simulated with
``libs.tech/combined/sky130.lib.spice`` and the corner's section. VPWR and
VPB share one source, and VGND and VNB are tied to ground.

The corners built so far are listed in table 1.

.. list-table:: Table 1. Corners
   :header-rows: 1

   * - Corner
     - Section
     - Vdd (V)
     - Temperature (°C)
     - Kit Liberty read for header and indices
   * - tt
     - tt
     - 1.80
     - 25
     - sky130_fd_sc_hd__tt_025C_1v80


2. Deck settings
================

Every deck runs with the settings of table 2.

.. list-table:: Table 2. Simulator settings
   :header-rows: 1
   :widths: 30 30 40

   * - Setting
     - Value
     - Reason
   * - reltol
     - 1e-4
     - delay and charge accuracy
   * - method
     - gear
     - The trapezoidal rule rings at about 0.1 % of the peak supply current
       (dfxtp_1 plain, 0.5 fF), which keeps the event window from closing.
   * - maximum step, delay decks
     - drive resistance × load / 50, between 1 ps and 10 ps
     - A 10 ps step put the 20 % to 80 % time of an 18 ps output edge 2 ps
       high. 1 ps agrees with 0.5 ps within 0.03 ps.
   * - maximum step, leakage deck
     - hold time / 20 (5 µs)
     - The 100 µs holds take a few hundred points.
   * - gmin, leakage deck
     - 1e-15 S
     - The default adds about 40 pW to a cell that leaks 10 to 20 pW.
   * - threads
     - ``num_threads=1`` in ``.spiceinit`` and OMP_NUM_THREADS=1
     - ngspice ignores the environment and starts two OpenMP threads, which
       spin against each other when two jobs share two cores.

The transient length of a delay deck is derived from the point's slew and
load. Each event is given the input ramp plus 2 ns plus 12 times the drive
resistance of the cell description times the load before the next stimulus.


3. Measurement definitions
==========================

Thresholds, slew derate, units and the driver waveform are read from the kit
Liberty of the corner and written back unchanged. The driver is a straight
rail-to-rail ramp. Its full length is read from the kit's
``normalized_driver_waveform`` (slew / 0.6 at tt), and a waveform that is not
a straight ramp is refused. The definitions are given in table 3.

.. list-table:: Table 3. Figures
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Definition
   * - Delay
     - input crossing 50 % of Vdd to output crossing 50 % of Vdd
   * - Slew
     - output 20 % to 80 % time, times the slew derate
   * - Load
     - ideal capacitor fed through its own 0 V source
   * - Event window
     - opens 0.2 ns before the input edge starts and closes once the VPWR
       current has stayed within 0.05 % of its peak, or within 5 nA if that
       is larger, for 0.5 ns. A window still open at the next stimulus is
       an error.
   * - Supply charge
     - integral of the VPWR current over the window. No leakage is
       subtracted, because the cells leak at most tens of pA (under
       0.001 fJ over a window), while the 10 to 40 nA still flowing when
       the window closes is the event's own slow settling.
   * - Internal energy, output rising
     - Vdd × (supply charge − load charge over the same window)
   * - Internal energy, output falling
     - Vdd × supply charge
   * - Stored and dissipated halves
     - 1/2 C_L Vdd² each on a rising output, zero on a falling one
   * - Leakage
     - Vdd × VPWR current in each state, written by a sequence of sharp
       edges and held for 100 µs. The current halfway through the hold must
       agree with the final one within 5 %.
   * - Pin capacitance
     - charge drawn by the pin over a rail-to-rail ramp of 0.1224745 ns,
       divided by Vdd, rise and fall apart, with every output held

A measurement that fails stops its job with the deck, the point and the
message. No figure is ever defaulted.

Every measured edge starts from a settled state. An output edge into a load
settles within 2 ns plus 12 time constants of the cell's drive resistance
(from the description) into the load, and that one rule places the next
stimulus after a measured edge and the measured edge after the pulse that
wrote the state. The first measured edge of an arc deck comes 2 ns plus that
settling time after the start of the run, whose writing pulse lies between
0.5 and 1.5 ns. A fixed 3 ns lead used before left dfxtp_1's Q 3.75 mV off
its rail at 162 fF when the window opened, and its rise_power 0.9 fJ high.

Where each event window opens, every output must lie within 0.1 % of Vdd of
its rail and the VPWR current must be under the window's closing threshold,
or the job stops with the deck, the point and both figures. The check runs
in every arc, hidden-power and inverter job and in the energy gate's direct
runs. A constraint search step reads the output and the VPWR current
0.2 ns before the earliest edge that its stimulus can place, with the
greatest departure of the current from then to the end of the run as the
peak, and Python judges every step. The leakage reading and each ramp of the
pin capacitance deck check the output alone, because no window closes
there, and the stage decks start from their operating point and check their
output at 0.2 ns before the ramp.

The rising and falling events of a flip-flop's clocked arc are taken in one
transient. A first clock pulse with sharp edges writes the old state, the
data moves while the clock is low, and each measured clock edge is a ramp of
the point's slew. The data returns to its old level 0.3 ns after the first
clock event and 3.5 ns before the second clock edge, because sdfxtp_2 still
drew 140 nA from the data's edge 1.2 ns after it. The data's first move comes
2 ns before the first measured clock edge, because edfxtp_1 still drew
54.9 nA 0.8 ns after it, above the 52.9 nA at which its clock edge's window
closes. Q must sit within 10 % of
Vdd of its old rail before each measured edge and of its new rail when the
window closes. The side pins are held at their levels in the description
during clocked arcs (dfrtp_4's RESET_B high, sdfxtp_2's SCE and SCD low and
edfxtp_1's DE high), so each flip-flop's arc takes D.

The latch dlxtp_1 is taken the same way with GATE as the clock, so GATE to Q
is written as a rising_edge arc. D to Q is taken with GATE high from the
start, so the latch is transparent and Q follows both D ramps in one
transient. It is written as combinational and positive_unate.

The clock gate dlclkp_1 is taken the same way with GATE high from the start,
so that its latch holds 1 when CLK rises. GCLK rises on the rising CLK ramp and falls on
the falling one, both in one transient, and the arc is written as
combinational and positive_unate with the kit's statetable form (a
``latch_posedge`` clock-gating cell whose GCLK has the state_function
CLK*M0). Its leakage states are written with the enable set to the latched
level before the clock rises and moved to its own level after.

A clear arc (dfrtp_4 RESET_B to Q) is taken after a clock pulse that writes
a 1, as Q's fall on the clear pin's falling ramp. It has cell_fall,
fall_transition and fall_power only. Leakage covers every state that the
cell's ``legal`` expression allows (for dfrtp_4, 12 of 16, because Q cannot
be 1 with RESET_B low), and a side pin is written last, after Q.

3.1 Constraints
---------------

A constraint is the least skew, or pulse width, at which the cell still does
what its edge asks. Each edge of a constraint names in the cell description
its start states and its outcome. Every state is searched and the largest value is
written, so a pulse of a flip-flop's clock names one state for each
direction of Q (dfxtp_1's CLK low pulse at 0.01 ns needs 193.6 ps to move Q
up and 234.8 ps to move it down).

Each start state is reached by two histories, and the table takes the
larger value of the two. The first history is the leakage sequence of sharp
edges, which opens each latch of the cell once from the operating point.
The reopened history runs one more clock pulse (the clock rises at 1 ns and
falls at 2 ns, with every other input at the level that the sequence starts
from) before that sequence. Every latch of the cell then closes on the
stored level and opens again, as it does in a running circuit. The clock is
GATE for dlxtp_1 and CLK for the flip-flops and the clock gate. The two
histories leave the middle nodes of the clocked stacks at different
voltages. In dlxtp_1 in D&GATE&Q the node between the two nMOS devices of
the feedback pull-down stack (a_659_47 of the extraction) reads -0.12 V
after the first history and 0.72 V after the reopened one, 0.2 ns before
the earliest measured edge. D setup_falling fall at 0.01 ns then needs
36.2 ps in the two-history build (table 5), where the settled-state build,
which searched the first history alone, wrote 31.8 ps.

The measured edges are then placed by their 50 %
points, 3 ns plus the lead rule's settling time into 0.5 fF (5.04 ns for a
6 kohm drive) after the state is written. The 3 ns are there because
sdfxtp_2 and edfxtp_1 still drew up to 33 nA 1.8 ns after the last writing
edge, and 12 nA 4.8 ns after it, where the smallest step of a search closes
its window at 22 nA. The constrained edge comes the skew
before the reference edge for setup and recovery and the skew after it for
hold and removal. A pulse width is the time between the 50 % points of the
pulse's two edges, and the stimulus refuses a pulse shorter than its ramp.
The run ends 3 ns after the last edge, with 0.5 fF on the output and a 5 ps
maximum step (2 ps moved dfxtp_1's setup at 0.01 ns by 0.12 ps, and 10 ps by
1.2 ps).

The two outcomes are judged on the output as in table 4.

.. list-table:: Table 4. Pass rules of a search step
   :header-rows: 1
   :widths: 20 80

   * - Outcome
     - Pass rule
   * - switches
     - The output crosses 50 % towards its other rail and sits within 10 %
       of Vdd of that rail at the end. Its delay from the reference edge
       (for a pulse, and for a latch's setup, the edge that the description
       names as launching the output) is at most 1.1 times the reference
       delay.
   * - holds
     - The output stays within 10 % of Vdd of its old rail from the first
       measured edge to the end.

The reference delay is taken at three times the sum of both full ramps. The
skew is doubled, at most four times, until the delay at twice the skew
agrees within 1 %, and a skew at which the output does not switch counts as
unsettled. The search simulates both ends of its bracket first. A failing
end that passes, or a passing end that fails, moves out by the bracket's
width doubled, at most four times, or the job stops. The first point of a
table starts from a 4 ns bracket around 0 (around the ramp for a pulse).
A later point starts from a bracket around the value extrapolated in the
logarithm of the slew from the two nearest searched points on a line through
it, half as wide as the extrapolation moves the nearer one and held between
2 and 50 ps. Where each line holds one searched point, the fourth corner of
their parallelogram gives the value, and a point with one neighbour starts
50 ps either side of it. Bisection stops at 0.1 ps and the passing end is
the result. Where both ends of the bracket switched, the next skew is the
secant of their delays at 1.1 times the reference delay, kept at least
0.1 ps inside the bracket, and a plain halving follows two secant steps that
moved the same end. For a pulse the ramp is a floor, and it is the result
wherever it passes.

A point is searched in full in one history only, the one that gave the
larger value at the nearest searched point on the same line (the reopened
one at a table's first point), and its bracket is predicted from the larger
values of its neighbours. The other history is then run once at the skew
found. A pass there shows that its own value is no larger, because a pass
only grows with the skew. A fail searches it on upwards from that skew,
from a 10 ps bracket, and the larger value is written.

Each table runs in ``ngspice -b``. Python writes the whole search into the
deck's control block as a loop over tasks (a searched point in one start
state, the other history's check of it, a midpoint test, a ramp corner, or
a value searched earlier that later points start from), with the tasks'
ramps, brackets and neighbours in vectors. The history that a search runs
is chosen inside the control block from its neighbour's result. Each step builds every source's PWL points into a vector and
hands it to ``alter`` whole, because a number that ``$&`` puts into a
command keeps six digits. Before a crossing is measured the step measures
the output's extreme over its window, so an output that never crosses is a
fail and not a failed measurement. Each step prints one line with its
number, task, phase, skew, outcome, delay, last time point and stop, its
state, and the output, the VPWR current and that current's greatest and
least values from 0.2 ns before the earliest edge that its stimulus can
place (section 3), and each task one line with its value, reference delay,
decision and step count. Python refuses a garbled, missing, repeated or out-of-order line, a
count that disagrees, more than 80 steps a task, a step whose stop differs
from the stimulus that Python places for it, and any error, failed
measurement or non-increasing PWL line in the log. A run that ends short of
its stop is run once more 2.5 ps longer, and is then refused. The control
block refuses a pulse shorter than its ramp with an error line. A grid job
is one process. A refinement job on a grid that the rule accepts is one
process (the midpoint tests). Where a midpoint joins, it runs one process
more for each phase of a round (the lines that joined, then the midpoint
tests), and one for the ramp corners of a pulse whose kit interval has no
corner yet.

Each table is refined before it is written. A grid job searches the kit's
constraint index plus the slews recorded for that table in
``cells/constraint_grids.toml``, and the library carries its values. A
refinement job takes that grid and its values as searched and applies the
midpoint rule to it, so the rule only adds slews to the record. Refining
again therefore ends on the recorded grid unless a midpoint now misses, and
a recorded slew whose midpoint has since come within its window stays. A
table's entry taken out of the record starts its rule again from the kit's
index.
The arithmetic midpoint of each interval of each axis is tested on every
line of the other axis against the linear value of its two neighbours on
that line. Two skews decide it, the least and the greatest value whose own
bound (5 % of it or 2 ps) is twice its distance from the linear value.
Each start state is tested at both skews in the history that gave the
larger value at more of the midpoint's corners (where they disagree, at the
corner with the larger value), and at the upper skew alone in the other.
Where every run at the upper skew passes and a lower one fails in one state
at least, the table's value lies within half the bound and the midpoint
stays out. Where the lower skew passes in every state, the midpoint joins,
although the other history may lie between the skews.
Otherwise it joins its axis, the whole new row or column is searched, and
the rule runs again until no midpoint joins. A midpoint of an output that
switches takes its own reference delay first. Where the lower skew of a
pulse is at or below its ramp, the upper skew alone decides, and an upper
skew below the ramp joins. A midpoint whose corners have not moved keeps
its decision from the round before. An interval is halved at most three
times from the kit's, and one halved three times is left to the gate's
unseen points. A pulse width has one axis, and before the rule runs the
slew at which the pulse of its own ramp starts to pass in every state is
bisected 12 times and joins the axis, because the table bends there. A kit
interval that already holds such a corner is not bisected again.
``make grids`` records the slews that the refinement jobs ended on, the grid
jobs then search them, and ``make constraints`` fails while the record and
the refinement jobs differ.

The constraint gate (``chelta check constraints``) searches each edge again,
from both histories in the same way,
on a fresh extraction at the unseen points of its table (a third of the way,
in the logarithm, into the first, a middle and the last interval of each
axis, and into every interval halved three times) and at its middle grid
point. The unseen points must lie within 5 % or 2 ps of the table,
whichever is larger. The grid point holds the search's own result and must
repeat within 0.5 ps in every case, listed or not, which catches a netlist
or state that differs from the fresh extraction. An interval counts as
halved only where it was split at its midpoint, so the two parts of a kit
interval split at a pulse's ramp corner start again from zero.

The gate also searches the fixed points of ``checks/limits.toml``, each from
one history alone, and judges them against the table by the bound of the
unseen points. The one fixed point is dlxtp_1 D setup_falling fall at GATE
0.01 ns and D 0.01 ns from the reopened history. ``make gates`` runs the
fixed points in CI on the merged committed files (``gate-points``), and the
gate of each cell runs those of its tables.

A pulse width that equals its ramp is the ramp whatever the netlist, so the
pulse gate places its points where the width bends. The grid point is the
middle slew whose stored width is above its ramp, and a table with none
fails. The three unseen points lie among the intervals below the first slew
whose width meets its ramp, a third of the way into the first, a middle and
the last of them. The rule leaves one or two intervals below most corners,
and the three points then share them, evenly spaced in the logarithm inside
each. A direct run that returns its ramp (within the search's 0.1 ps) is
reported as on the ramp and is not judged, and a table with no judged
unseen point fails.

A table that cannot be written stays out of the library and is listed in
``cells/excluded.toml`` with its measured error and one of three reasons,
and the gate then judges its stored grid. A table left out for its own miss
must go on missing, or the gate asks for it to be removed from the list. A
table left out for signoff's check must pass its own gate. A table whose
grid has not been through the rule is gated and reported, and stays out
whatever its value, because the gate's fixed points cannot stand in for the
rule. Since the build of 9dd1f33 every table of the six cells has been
through the rule.

CI characterises dlclkp_1's constraints alone, on its recorded grids, and
gates every table of it, because its GATE hold carries the planted clock-nMOS
fault and the fault characterises dlclkp_1 a second time. CI writes dfxtp_1
and dfrtp_4 without constraint groups and compares them with the files under
``lib/tt/sample/``. ``make signoff-full`` searches and gates every table of
the six cells. A grid result searched on another grid than the one recorded
is refused by the writer and the gate.

Table 5 gives the refined grids of the six cells from the first
two-history build. Its grid jobs searched the grids recorded by the build
of 9dd1f33 and the settled-state build, from job sources that differ from
57cab36's by one comment line, and its refinement jobs applied the rule to
them. Two tables gained a slew (dlclkp_1 GATE setup_rising rise, related
0.19375 ns, and sdfxtp_2 SCE hold_rising fall, constrained 0.07125 ns).
Their cells' jobs ran again on the record of 4bcaf14, and that second round
added nothing. The simulations count every run, reference runs and the
other history's runs included, and the other history's column gives its
checks and upper runs in both jobs, with the checks that failed and
searched on in parentheses. The column before gives both jobs' simulations
in the build of b7bfb6f, which searched one history and bisected every
midpoint, for the three cells refined then. The CPU time is that of the
grid and refinement jobs, ngspice included, with eight jobs sharing eight
cores. The gate column is the constraint gate of every table on the whole
library of that build (``make signoff-full``), whose ``signoff run
signoff/chelta-full.toml`` passed every group.

The build of the committed reports, a clean clone of 4bcaf14, repeated
that build: the same 73,735 simulations, the same 49 gate figures and
per-cell Liberty identical byte for byte. Its grid and refinement jobs took
62,155 CPU-s against 11.2 CPU-hours, and CI runs shared its cores for most
of its time.

.. list-table:: Table 5. Refined constraint grids of the six cells
   :header-rows: 1
   :widths: 26 8 7 9 9 11 9 8 13

   * - Table
     - Grid
     - Rounds of this refinement
     - Grid job simulations
     - Refinement simulations
     - Other history simulations (second searches)
     - Before (both jobs)
     - CPU (s)
     - Gate, worst unseen point
   * - dfxtp_1 D setup_rising rise
     - 11 by 9
     - 1
     - 1065
     - 840
     - 658 (0)
     - 3157
     - 812
     - 0.94 % (1.178 of 6.251 ps)
   * - dfxtp_1 D setup_rising fall
     - 11 by 5
     - 1
     - 762
     - 518
     - 388 (0)
     - 1822
     - 559
     - 7.63 % (0.831 of 2.000 ps)
   * - dfxtp_1 D hold_rising rise
     - 10 by 10
     - 1
     - 2400
     - 1200
     - 900 (4)
     - 5732
     - 1423
     - 1.19 % (1.083 of 4.535 ps)
   * - dfxtp_1 D hold_rising fall
     - 12 by 9
     - 1
     - 2534
     - 1170
     - 916 (5)
     - 6166
     - 1437
     - 1.71 % (0.582 of 2.000 ps)
   * - dfxtp_1 CLK min_pulse_width rise
     - 4
     - 1
     - 89
     - 38
     - 44 (0)
     - 283
     - 61
     - 2.31 % (3.875 of 8.382 ps)
   * - dfxtp_1 CLK min_pulse_width fall
     - 5
     - 1
     - 121
     - 52
     - 58 (0)
     - 349
     - 77
     - 1.20 % (3.198 of 13.270 ps)
   * - dfrtp_4 D setup_rising rise
     - 11 by 9
     - 1
     - 1126
     - 840
     - 658 (0)
     - 3073
     - 1300
     - 0.91 % (1.240 of 6.846 ps)
   * - dfrtp_4 D setup_rising fall
     - 10 by 5
     - 1
     - 690
     - 525
     - 376 (0)
     - 1822
     - 809
     - 9.57 % (1.004 of 2.000 ps)
   * - dfrtp_4 D hold_rising rise
     - 10 by 10
     - 1
     - 2416
     - 1200
     - 888 (1)
     - 5862
     - 2019
     - 1.12 % (1.172 of 5.242 ps)
   * - dfrtp_4 D hold_rising fall
     - 12 by 8
     - 1
     - 2289
     - 1240
     - 898 (6)
     - 6290
     - 1995
     - 2.52 % (0.806 of 2.000 ps)
   * - dfrtp_4 RESET_B recovery_rising rise
     - 12 by 7
     - 1
     - 946
     - 749
     - 573 (0)
     - 2716
     - 1116
     - 2.26 % (1.009 of 2.235 ps)
   * - dfrtp_4 RESET_B removal_rising rise
     - 5 by 3
     - 1
     - 206
     - 66
     - 45 (1)
     - 475
     - 152
     - 2.62 % (5.959 of 11.357 ps)
   * - dfrtp_4 CLK min_pulse_width rise
     - 4
     - 1
     - 91
     - 38
     - 46 (0)
     - 275
     - 95
     - 1.12 % (2.189 of 9.805 ps)
   * - dfrtp_4 CLK min_pulse_width fall
     - 5
     - 1
     - 118
     - 52
     - 58 (0)
     - 349
     - 119
     - 1.67 % (3.999 of 11.999 ps)
   * - dfrtp_4 RESET_B min_pulse_width fall
     - 5
     - 1
     - 127
     - 52
     - 58 (0)
     - 344
     - 123
     - 2.00 % (7.742 of 19.307 ps)
   * - dlclkp_1 GATE setup_rising rise
     - 9 by 6
     - 1
     - 647
     - 483
     - 392 (7)
     - 1667
     - 416
     - 0.82 % (1.443 of 8.816 ps)
   * - dlclkp_1 GATE setup_rising fall
     - 7 by 5
     - 1
     - 422
     - 174
     - 93 (0)
     - 1160
     - 188
     - 0.75 % (2.187 of 14.623 ps)
   * - dlclkp_1 GATE hold_rising rise
     - 9 by 7
     - 1
     - 695
     - 234
     - 149 (1)
     - 1698
     - 240
     - 1.40 % (1.292 of 4.625 ps)
   * - dlclkp_1 GATE hold_rising fall
     - 10 by 7
     - 1
     - 1065
     - 623
     - 485 (1)
     - 2265
     - 598
     - 0.38 % (1.253 of 16.330 ps)
   * - dlclkp_1 CLK min_pulse_width fall
     - 5
     - 1
     - 57
     - 26
     - 29 (0)
     - 197
     - 35
     - 1.67 % (4.065 of 12.162 ps)
   * - sdfxtp_2 D setup_rising rise
     - 10 by 6
     - 1
     - 694
     - 560
     - 422 (0)
     - n/a
     - 717
     - 1.18 % (2.012 of 8.548 ps)
   * - sdfxtp_2 D setup_rising fall
     - 8 by 4
     - 1
     - 459
     - 364
     - 254 (0)
     - n/a
     - 506
     - 4.34 % (2.050 of 2.359 ps)
   * - sdfxtp_2 D hold_rising rise
     - 10 by 6
     - 1
     - 1465
     - 920
     - 619 (2)
     - n/a
     - 1367
     - 1.91 % (2.193 of 5.746 ps)
   * - sdfxtp_2 D hold_rising fall
     - 10 by 4
     - 1
     - 967
     - 580
     - 404 (3)
     - n/a
     - 846
     - 6.95 % (1.824 of 2.000 ps)
   * - sdfxtp_2 SCD setup_rising rise
     - 8 by 5
     - 1
     - 489
     - 399
     - 293 (0)
     - n/a
     - 572
     - 1.21 % (2.626 of 10.871 ps)
   * - sdfxtp_2 SCD setup_rising fall
     - 7 by 4
     - 1
     - 418
     - 315
     - 221 (0)
     - n/a
     - 484
     - 0.47 % (1.805 of 19.135 ps)
   * - sdfxtp_2 SCD hold_rising rise
     - 8 by 5
     - 1
     - 1055
     - 570
     - 422 (5)
     - n/a
     - 948
     - 1.37 % (2.610 of 9.501 ps)
   * - sdfxtp_2 SCD hold_rising fall
     - 8 by 4
     - 1
     - 799
     - 520
     - 348 (3)
     - n/a
     - 791
     - 4.69 % (1.539 of 2.000 ps)
   * - sdfxtp_2 SCE setup_rising rise
     - 8 by 7
     - 1
     - 1369
     - 1358
     - 922 (0)
     - n/a
     - 1857
     - 0.74 % (0.836 of 5.659 ps)
   * - sdfxtp_2 SCE setup_rising fall
     - 6 by 5
     - 1
     - 838
     - 686
     - 478 (0)
     - n/a
     - 995
     - 1.90 % (2.804 of 7.375 ps)
   * - sdfxtp_2 SCE hold_rising rise
     - 9 by 10
     - 1
     - 4233
     - 2100
     - 1585 (6)
     - n/a
     - 3606
     - 1.05 % (0.966 of 4.595 ps)
   * - sdfxtp_2 SCE hold_rising fall
     - 10 by 7
     - 1
     - 3389
     - 1780
     - 1316 (10)
     - n/a
     - 3054
     - 0.71 % (0.541 of 3.780 ps)
   * - sdfxtp_2 CLK min_pulse_width rise
     - 4
     - 1
     - 87
     - 38
     - 44 (0)
     - n/a
     - 82
     - 2.23 % (3.788 of 8.497 ps)
   * - sdfxtp_2 CLK min_pulse_width fall
     - 5
     - 1
     - 124
     - 52
     - 58 (0)
     - n/a
     - 104
     - 1.20 % (3.455 of 14.392 ps)
   * - edfxtp_1 D setup_rising rise
     - 8 by 5
     - 1
     - 570
     - 399
     - 292 (0)
     - n/a
     - 697
     - 1.40 % (4.022 of 14.369 ps)
   * - edfxtp_1 D setup_rising fall
     - 6 by 4
     - 1
     - 318
     - 266
     - 188 (0)
     - n/a
     - 439
     - 2.32 % (3.456 of 7.443 ps)
   * - edfxtp_1 D hold_rising rise
     - 9 by 5
     - 1
     - 1163
     - 660
     - 476 (4)
     - n/a
     - 1269
     - 1.83 % (3.695 of 10.068 ps)
   * - edfxtp_1 D hold_rising fall
     - 8 by 4
     - 1
     - 865
     - 520
     - 349 (3)
     - n/a
     - 984
     - 4.46 % (2.398 of 2.686 ps)
   * - edfxtp_1 DE setup_rising rise
     - 6 by 6
     - 1
     - 966
     - 842
     - 580 (0)
     - n/a
     - 1381
     - 1.71 % (4.679 of 13.705 ps)
   * - edfxtp_1 DE setup_rising fall
     - 6 by 5
     - 1
     - 732
     - 294
     - 158 (0)
     - n/a
     - 689
     - 1.33 % (1.623 of 6.122 ps)
   * - edfxtp_1 DE hold_rising rise
     - 8 by 8
     - 1
     - 1477
     - 576
     - 368 (6)
     - n/a
     - 1186
     - 2.19 % (4.106 of 9.396 ps)
   * - edfxtp_1 DE hold_rising fall
     - 8 by 6
     - 1
     - 1417
     - 1148
     - 783 (1)
     - n/a
     - 1927
     - 1.96 % (1.149 of 2.924 ps)
   * - edfxtp_1 CLK min_pulse_width rise
     - 4
     - 1
     - 94
     - 38
     - 46 (0)
     - n/a
     - 105
     - 1.27 % (3.834 of 15.062 ps)
   * - edfxtp_1 CLK min_pulse_width fall
     - 5
     - 1
     - 119
     - 52
     - 58 (0)
     - n/a
     - 129
     - 1.32 % (4.644 of 17.639 ps)
   * - dlxtp_1 D setup_falling rise
     - 6 by 7
     - 1
     - 551
     - 413
     - 305 (0)
     - n/a
     - 352
     - 1.47 % (1.808 of 6.134 ps)
   * - dlxtp_1 D setup_falling fall
     - 10 by 12
     - 1
     - 1747
     - 770
     - 690 (0)
     - n/a
     - 854
     - 2.99 % (0.969 of 2.000 ps)
   * - dlxtp_1 D hold_falling rise
     - 7 by 11
     - 1
     - 831
     - 324
     - 193 (1)
     - n/a
     - 314
     - 4.55 % (0.635 of 2.000 ps)
   * - dlxtp_1 D hold_falling fall
     - 11 by 11
     - 1
     - 1446
     - 396
     - 261 (1)
     - n/a
     - 477
     - 1.76 % (0.420 of 2.000 ps)
   * - dlxtp_1 GATE min_pulse_width rise
     - 4
     - 1
     - 89
     - 38
     - 44 (0)
     - n/a
     - 48
     - 1.45 % (2.570 of 8.849 ps)


Every refinement job was one process, and every pulse width kept the ramp
corner that its record holds. Every written table passed its gate, the
worst at 0.91 of its bound (sdfxtp_2 D hold_rising fall, 1.824 of 2 ps).
In the first two-history build the whole library took 73,735 simulations
and 11.2 CPU-hours, against 53,461 and 7.1 CPU-hours when one history was
searched (settled-state build). The other history took 19,889 of them
(27 %), and 71 of its checks failed and were searched on. Each check and each upper run of an output
that switches needs its own reference delay, so most of them cost three
simulations. Against the build of b7bfb6f the sample's 20 tables took
27,986 simulations instead of 45,702 (61 %), and 5 of the 20 took half or
less (``search:half_simulations``).

4. Liberty
==========

Each cell is written as a whole library under ``build/cells/CORNER/`` (plain:
``build/plain/cells/CORNER/``), with the kit's units, thresholds, derate,
operating conditions and voltage_map. ``switching_power_split_model`` is not
written, because rise_power and fall_power hold internal energy alone. The
per-cell files are merged by ``make`` into ``build/lib/CORNER/`` (the CI
sample) and ``build/full/lib/CORNER/`` (all six cells). The tables
use the kit's index of the same cell and arc. No point was added to the
dfxtp_1 grid, because ``signoff run`` passed every check between grid points
on the kit's 7 by 7 index. The load-axis rule of section 5.5 added two loads
to dfrtp_4 (361.3 and 456.2 fF), where the rising energy bends between
171.5 and 551.2 fF, and one to edfxtp_1 (118.0 fF, between 64.7 and
171.2 fF). A cell's arcs share one grid, and each cell's templates carry its
name in the merged library. A flip-flop or latch has an ff or latch group
over IQ and IQ_N, and the clock gate has the kit's statetable form.


5. Energy method and gate
=========================

5.1 Short-circuit term
----------------------

The output stage of an arc is found in the netlist of record by
connectivity, as the nMOS and pMOS with one terminal on the output and the
other on VGND or VPWR. Fingers are placed in the device deck as one finger
with ``m`` set to their count, because the models are binned by width. A
DC sweep of the gate at Vdd drain bias gives the levels and the betas in
table 6.

.. list-table:: Table 6. Device figures
   :header-rows: 1
   :widths: 20 80

   * - Figure
     - Rule
   * - Vtn
     - input level at which the nMOS draws 100 nA times W/L
   * - Vtp
     - input level at which the pMOS current falls to 100 nA times W/L
   * - beta
     - least-squares fit of I_D = beta/2 (V_GS − V_T)² from 0.1 V of gate
       drive to (Vtp − Vtn)/2 beyond that, where the through current flows,
       with V_T at the level above. The stage takes
       4 beta_n beta_p / (√beta_n + √beta_p)², which makes the term exact for
       two unequal square-law devices.
   * - E_sc0
     - beta/24 · tau · (Vtp − Vtn)³ per edge, tau being the full input
       ramp. The thesis's beta/12 form holds a rise and a fall with this
       definition of beta.

The figures are compared once with a separate deck
(``tests/cases/devices/levels_check.sp``) that measures the levels with
``.meas`` and takes beta from the current at the top of the fit range. The
levels must agree within 10 mV and the betas within 15 %. On inv_1 at a
1 ns ramp the term gives 1.552 fJ per edge, equal to the DC through current
integrated over the ramp (energy report, section 2). With the smaller beta
and a fit up to Vdd it gave 0.934 fJ.

5.2 Short-circuit energy of the stage
-------------------------------------

The term describes one inverting stage driven by a ramp, so it is compared
with the output stage alone. The stage's devices are copied out of the
netlist of record into ``stage.spice`` with the capacitors on their gate
and output nets, and each device is written with its drain on the output
(the devices are symmetric, and the diffusion areas and perimeters swap
with the terminals). A capacitor to another net of the cell is tied to
VGND, because that net is taken as quiet during the stage's edge.
``decks/stage_energy.sp`` drives the gate with an ideal ramp of full length
tau and loads the output with C_L through its own source. One ngspice
process runs one edge of one stage at every point of table 7, and inv_1
(kit SPICE) is studied beside the stages of the cells.

.. list-table:: Table 7. Points of a stage job
   :header-rows: 1
   :widths: 20 80

   * - Role
     - Points
   * - grid
     - the cell's slew axis as tau (slew / 0.6) by its load axis
   * - unseen
     - the energy gate's unseen slews (as tau) by its unseen loads
   * - check
     - 1 ns and 20 ns at the smallest load
   * - reference
     - 1 ps at every grid and unseen load

The supply, load and gate-source charges are integrated inside the deck by
1 fF capacitors fed from the source currents. They are solved by the same
Gear formula as the device charges, so each node's charge is kept exactly.
The window runs from 0.2 ns before the ramp to the end of the run, which
comes 2 ns plus 12 R C_L after the ramp and must find the output within
0.1 % of Vdd of its rail. Every point of a job must move the same gate
charge within 0.5 %.

The short-circuit energy of an edge is Vdd times the charge that the
channel of the device switched off by the edge carries forward, from its
rail to the output (the nMOS on a rising output, the pMOS on a falling
one). ngspice gives the magnitude of a channel current in either sense
(``@m...[id]``), so the sense is taken from the output voltage against that
rail. The reverse part feeds the gate-drain coupling charge from the rail
and is left out. The plan's difference E_int(tau, C_L) − E_int(1 ps, C_L)
is reported beside it. It also holds that coupling charge, which the
switched-off device feeds from its own rail at moderate ramps and the other
device feeds at 1 ps, so it is negative at most grid points (design
review R44).

At a slow ramp the output follows its transfer curve, and the short-circuit
energy of each inv_1 edge must lie within 10 % of the DC through current
integrated over the ramp (``checks/limits.toml``). The check is taken at
20 ns, where the two differ by 7.2 % and 6.4 %. At 1 ns the output lags the
curve through its own capacitance, and the measured energy is 0.41 and 0.44
of the through current, which stands as a listed miss.

5.3 Load-aware correction
-------------------------

The specification asks for a load-aware correction of the term without
giving its form. Chelta fits E_sc = (E_sc0 / 2) / (1 + a x^b), with
x = C_L / (beta tau Vdd), to the grid points of each stage and edge with
lmfit, from a = b = 1, with a in 1e-4 to 1e4 and b in 0.05 to 5. A fit that
does not converge in 2000 evaluations, whose errors cannot be estimated or
exceed their values, or whose a or b lies within 1 % of a bound is refused,
and no parameter is given. An accepted fit is compared with direct stage
runs at the unseen points, and its worst point is the one that uses most of
the energy bound. The form is fitted to the direct figure and to the
difference, and the term and the fits are reported, never a pass mark.

5.4 Cell split
--------------

The stage's own input ramp is measured in every characterisation
transient as the 10 % to 90 % time of its gate node, divided by 0.8. The
energy report splits the cell's internal energy as E_nodes + E_sc, with
E_sc from the direct fit at that ramp and the load, and gives the share of
the cell's spread over the grid that the stage model explains.

5.5 Energy gate
---------------

``chelta check energy`` extracts the cell afresh with ``signoff extract`` into
``build/gate/``, runs each arc at its unseen points and compares both edges'
internal energy with the written rise_power and fall_power, read by the
written library's own units and interpolated as OpenSTA does (bilinear,
extrapolated from the last interval). The unseen points lie one third of
the way, in the logarithm of the index, into the first, a middle and the
last interval of each axis, nine per arc. An error passes within 5 % or
2 fJ, whichever is larger (``checks/limits.toml``). An arc that misses must
be listed in ``cells/excluded.toml`` with its measured error, and a listed
arc that passes fails the gate.

Before a cell is written, the internal energy at the midpoint of every load
interval of every slew row is compared with the linear value of its
neighbours. A midpoint that misses by more than half the bound stops the
writer, and its load must be added to ``added_loads`` with its reason.

5.6 Hidden power
----------------

Hidden power is the supply energy of an input edge that moves no output. The
still states of each edge are derived from the cell's logic as every legal
state of the inputs and the stored output in which the edge leaves every
output still. For a rising-edge flip-flop a rising CLK leaves Q still when
the selected data equals Q, and a falling CLK and any data, scan or enable
edge leave it still in every state. dfrtp_4's RESET_B edges are still with Q
at 0, and with RESET_B low every CLK and D edge is. A latch's D edge is still
with GATE low, and its GATE edges with D equal to Q. dlclkp_1's CLK rise is
still with GATE low, its CLK fall with GCLK low, and its GATE edges with CLK
low and with CLK high. Each state is written by the leakage sequence of sharp
edges, whose capturing edge takes the data through the side pins' levels, and
the measured edge comes 20 ns later, because the tail of the last writing
edge otherwise stays above the quiet threshold that a small event sets for
itself (sdfxtp_2 still drew 5.5 nA 9.8 ns after the edges that wrote
!CLK&D&SCD&SCE&!Q, against the 5 nA floor). Every input and the output must sit within 10 % of Vdd of their
levels in the state when the edge starts, and the output must stay there to
the window's end, or the run is refused. These decks run with a 10 ps maximum step, because
no output edge is timed. Against 1 ps it moved dfxtp_1's hidden energies by
at most 0.07 fJ in the runs at 0.01 and 1.5 ns made here, and by 0.145 fJ
in a review run at 0.01 ns.

Each state is written as one internal_power group on the input pin, with a
``when`` naming the other inputs and the output, ``related_pg_pin : VPWR`` and
rise_power or fall_power (or both) against the pin's transition, on the
kit's power index. The energy gate runs every written group in the state
that its ``when`` names, at the unseen points of the index and at its middle
point. A still state that no group names is run and judged against zero
energy, and a group that names a state in which the edge moves an output
fails on the output's swing.

5.7 Kit power comparison
------------------------

The kit keeps in an output's rise_power and fall_power only what the output
adds, and charges each input pin's own internal_power on every edge of that
pin. Each kit output value is therefore converted to the internal energy of
the whole event before it is compared with Chelta's tables at every grid
point. 1/2 C_L Vdd² is subtracted from a rise and added to a fall, and the
related pin's own power for the edge that causes the event is added at the
same slew. For a rising_edge arc that edge is the related pin's rise on both
output edges (CLK for the flip-flops, GATE for dlxtp_1). A combinational,
clear or preset arc takes the edge in the output's direction when it is
positive_unate and the opposite one when it is negative_unate. dlclkp_1 and
dlxtp_1's D arc thus add the related pin's rise_power to the output's rise
and its fall_power to the fall, and dfrtp_4's clear adds RESET_B fall_power
to the Q fall.

A kit group with a ``when`` is taken where its condition holds in the levels
before the edge, otherwise the pin's group without ``when``. For an output
event these are the levels that the event fixes: the old output level, the
data at the new level on a clocked arc, the enable high on a combinational
arc and the side pins inactive. A condition whose value turns on a pin that
the event leaves open is refused, and so are two groups that hold at once.
In the tt Liberty every input pin of the six cells has one internal_power
group, without ``when``, with rise_power and fall_power over
input_transition_time.

Each hidden-power value (one per still state and slew) is compared with the
kit's table of the same pin and edge. Indices are matched within 1e-5,
because the kit prints its output power index with one more digit than its
other indices. Chelta's points at loads added to the kit grid (dfrtp_4's
361.3 and 456.2 fF) have no kit value and are named in the report, not
compared. A missing result or kit table stops the comparison. The
comparison is reported, not gated.

6. Changes to the architecture
==============================

Six measurements of step 1, three of the energy repair and two of the
constraint search changed the architecture. They are listed in table 8, and
the design review keeps each as a finding with its covering test.

.. list-table:: Table 8. Changes made by measurement
   :header-rows: 1
   :widths: 25 40 35

   * - Architecture
     - Measurement
     - Change
   * - Leakage held still for 5 ns after its writing sequence
     - dfxtp_1 still drew about 3 nA 5 ns after the edges (gear), against
       10 to 20 pW of leakage. The current falls roughly as 1/t and
       settles within 2 % between 50 µs and 100 µs.
     - Each state is held for 100 µs, and the current at half the hold must
       agree with the final one within 5 %.
   * - Event window closes at the latest 20 ns after the edge
     - inv_1 into 551 fF still draws 0.1 % of its peak supply current
       22 ns after the edge.
     - The window must close before the next stimulus, which the deck places
       2 ns plus 12 RC after the edge (R from the cell description).
   * - Integration method not stated
     - The trapezoidal rule rings at about 0.1 % of the peak supply current.
     - Every deck runs with method=gear.
   * - Time step not stated
     - A 10 ps maximum step gave a fall slew of 20.4 ps where ``signoff run``
       measured 18.3 ps (dfxtp_1, 0.28 ns, 0.5 fF).
     - The maximum step is the drive resistance times the load over 50,
       between 1 ps and 10 ps.
   * - Supply charge less the leakage current times the window
     - The current at the window's ends is not leakage. At dfxtp_1 CLK to Q
       rise, 0.01 ns, 162 fF, 316 nA of the 321 nA end current was the load
       still charging (1.85 fJ of internal energy), and with the load current
       removed 10 to 40 nA of slow settling remained (0.04 to 0.09 fJ),
       against 10 to 21 pW of leakage.
     - No leakage is subtracted from an event.
   * - One thread per job by OMP_NUM_THREADS=1
     - ngspice still started two OpenMP threads, and two jobs on two cores
       ran about 30 times slower.
     - The staged ``.spiceinit`` sets ``num_threads=1``.
   * - Short-circuit energy as E_int(tau) − E_int(1 ps) on the stage
     - The difference is negative at 43 of 49 inv_1 grid points (least
       −0.87 fJ), because the rail that feeds the gate-drain coupling charge
       depends on the ramp.
     - The forward channel charge of the switched-off device, times Vdd
       (section 5.2). The difference is still reported.
   * - Stage charges from the saved source currents, window by the
       characterisation rule
     - The trapezoidal sum missed 0.11 fC of gate charge at 1 ps, and the
       window closed with 0.38 fC to come at 181 fF.
     - Charges integrated in the deck, and a window to the end of the run
       with the output settled within 0.1 % of Vdd.
   * - Hand check of the term on inv_1 at 1 ns
     - 0.643 and 0.684 fJ against 1.552 fJ of through current, because the
       output lags its transfer curve.
     - The check is taken at 20 ns within 10 %, and the 1 ns case is a
       listed miss.
   * - One batch process a table, holding every step of its search
     - The midpoint rule decides which lines join from the decisions of a
       whole round, and a joined line must be searched before the next
       round's midpoints have corners.
     - A grid job is one process. A refinement job on a grid that the rule
       accepts is one process, and a round in which a midpoint joins runs
       one process more for each phase and one for a pulse's ramp corners
       (section 3.1).
   * - Constraints of the CI sample in CI
     - The kit's 3 by 3 grids miss the midpoint rule almost everywhere, and
       the 40 grid and midpoint jobs of the sample on those grids took
       35 CPU-minutes, so refined grids of three cells do not fit 50
       minutes on 2 cores.
     - The constraint sample in CI is dlclkp_1. ``make constraints`` and
       ``make signoff-full`` search and gate dfxtp_1 and dfrtp_4.


7. Rules for parts not built yet
================================

The second review of the plan settled three cases whose parts are built in
later steps. Each part must follow the rule in table 9.

.. list-table:: Table 9. Rules carried by later parts
   :header-rows: 1
   :widths: 25 75

   * - Part
     - Rule
   * - Hidden power (step 3)
     - The hidden events are every input edge in every state, clock level
       included, that leaves every output still, derived from the cell's
       logic. Each such state is run by the energy gate, and one that no
       written group names is judged against zero energy. The output's
       tables keep the whole internal energy of an event that moves it, the
       clock's share included (design review E1).
   * - Constraints (step 4)
     - Each constraint names its side-input and stored states. Every state in
       which the pin decides the captured value is simulated, the worst is
       written at each grid point, and the constraint gate runs every state.
   * - Path energy (path calculator step)
     - report_power is gated against multi-cycle ngspice runs with D still
       and with D toggling, not only against the calculator, which uses the
       same state weighting. A stage's measured energy is its supply charge
       over its window with no leakage subtracted, as for the tables.
