.. ----------------------------------------------------------------------
.. design_review.rst: review findings, fixes and covering tests
.. ----------------------------------------------------------------------

=============
Design review
=============

The architecture was reviewed against the specification, before any design
work, by reviewers who had no part in writing it. They worked concrete cases
from the kit's tt Liberty and netlists through the plan and kept only the
faults that they could show, each with its failing case. A second set of
cases was found later, also by reading the plan, and each of those was then
settled by the short probe run or hand calculation given in section 4.


1. Build steps
==============

A covering test that does not exist yet is named with the step that builds
it. The steps are listed in table 1.

.. list-table:: Table 1. Build steps
   :header-rows: 1
   :widths: 12 88

   * - Step
     - Contents
   * - 1
     - Skeleton, kit access, extraction, deck templates, inverter hand check,
       dfxtp_1 delay, slew and energy tables, leakage by state, pin
       capacitance, Liberty writer, ``signoff run`` in CI, kit medians
   * - 2
     - Short-circuit term, load-aware fit, energy gate, kit power comparison,
       pJ-as-fJ fault
   * - 3
     - Hidden power, the other five cells, swapped-power and inverted-when
       faults
   * - 4
     - Constraints by bisection, constraint gate, dlclkp_1 nMOS fault
   * - later
     - Path calculator (``report_dcalc``, ``report_power``,
       ``write_path_spice``)


2. Findings on the architecture
===============================

The findings of the first review are listed in table 2. Every fix was made in
the architecture, and no requirement was eased.

.. list-table:: Table 2. Findings of the first review
   :header-rows: 1
   :widths: 5 37 9 27 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A single rule (delay at most 10 % above the reference) has no output
       edge to time where the output must hold: dfrtp_4 removal with Q at 0,
       dlxtp_1 hold, dlclkp_1 with GATE low and edfxtp_1 DE with D=1, Q=0.
       For dlxtp_1 setup the latch is transparent, so the reference delay is
       negative.
     - high
     - Each constraint declares its outcome. An output that switches is
       judged by push-out (a latch is timed from its D edge), and an output
       that holds by a 10 % glitch bound and the stored node's final rail.
     - Constraint jobs at 0.01 ns on edfxtp_1 DE, dlclkp_1 GATE, dfrtp_4
       removal and dlxtp_1 D, each against a direct skew sweep (step 4).
   * - R2
     - A fixed 2 ns reference skew lies inside the failing region at ss (kit
       dfrtp_4 removal 3.09 ns, sdfxtp_2 setup 2.06 ns), and nothing confirms
       that the bracket holds one pass and one fail.
     - high at ss, medium at tt
     - The reference skew follows from the ramps and is doubled by count
       until the delay settles. Both bracket ends are simulated before
       bisection, and four failed doublings stop the job with an error.
     - Unit test of the search with the answer below, above and at each end
       of the bracket (step 4). dfrtp_4 removal at 1.5 ns at ss (phase 2).
   * - R3
     - Interpolation in the kit's 3 by 3 constraint grid is about 18 ps off
       at dfxtp_1 setup (CLK 0.866 ns, D 0.071 ns) against a 2 ps bound, and
       12 bisection steps over 4 ns resolve only 1 ps.
     - high
     - Constraint grids are refined at interval midpoints until the bilinear
       error is under half the bound. Bisection starts from the neighbour's
       result and stops at 0.1 ps, and every deck runs at reltol=1e-4.
     - ``chelta check constraints`` on every unseen point, and a unit test
       of the refinement rule on a table of known curvature (step 4).
   * - R4
     - CI cannot build and check all six cells on 2 cores within 60 minutes
       (about 90 CPU-minutes on the kit grids and 350 with refined grids,
       sdfxtp_2 constraints alone about 76 minutes in one process).
     - high
     - One job per table. CI builds a fixed sample (dfxtp_1, dfrtp_4 and
       dlclkp_1 whole, dfxtp_1 plain tables), and the whole library is built
       by ``make lib`` and signed off by ``make signoff-full``.
     - Timed CI run pinned to 2 cores, under 50 minutes, with each job's time
       logged. It is first measured in step 1 and measured again as each step
       adds jobs.
   * - R5
     - At dfrtp_4's 551 fF load, settling to 1 % of the voltage leaves 18 fJ
       of load charge undrawn against 26 fJ of internal energy and a 2 fJ
       bound. The bias is linear in load, so interpolation hides it.
     - high
     - The load is fed through its own 0 V source and internal energy is the
       supply charge less the load charge. The window closes on the supply
       current.
     - ``tests/test_inverter.py`` (inverter at 551 fF) and
       ``tests/test_measure.py`` (a window cut at 99 % of the settling must
       fail), step 1.
   * - R6
     - The kit's power tables spread 1/2 C\ :sub:`L` Vdd\ :sup:`2` over both
       edges (``switching_power_split_model : "true"``). At dfxtp_1 Q,
       0.01 ns and 162 fF the kit gives 0.2779 pJ rise and -0.2409 pJ fall
       against about 0.015 and 0.022 pJ of internal energy, so an unconverted
       comparison reads -94 % with a sign flip. Copying the attribute would
       misdescribe Chelta's tables.
     - medium
     - Chelta writes internal energy and omits the attribute. Kit values are
       converted before any comparison.
     - Step 1 writes internal energy without the attribute. The hand check of
       one converted kit point and the test that rise plus fall agrees in
       both conventions come with the kit power comparison (step 2).
   * - R7
     - A hidden-power fault planted in the cell description makes Q switch,
       so the run is voided and the build crashes, which catches nothing. The
       written ``when`` is never the thing inverted.
     - high
     - The fault patch inverts the writer's ``when`` text and the Liberty is
       rewritten from stored measurements. The energy check re-simulates each
       group in its written state.
     - Inverted-when fault entry that fails on the energy check's value with a
       build that exits 0 (step 3).
   * - R8
     - In dlclkp_1 the nMOS with gate CLK matches two devices (X13 in the CLK
       inverter and X11 in the NAND pull-down to GCLK). Doubling both is
       caught on CLK to GCLK for the wrong reason, and a check on the staged
       netlist sees nothing.
     - medium
     - The device is chosen by connectivity and exactly one device must
       change. Gate runs use a fresh extraction.
     - dlclkp_1 nMOS fault run that prints the GATE setup and hold shift with
       CLK to GCLK inside its bound (step 4).
   * - R9
     - A stage's energy measured in a path deck contains C\ :sub:`L`
       Vdd\ :sup:`2` on a rising output (6.1 fJ at dfxtp_1 CLK's 1.88 fF)
       against about 12 fJ of table internal energy, and OpenSTA weights the
       CLK ``when`` groups by a quarter each.
     - high
     - The stage figure is internal energy plus C\ :sub:`L` Vdd\ :sup:`2` on
       a rising output. Path energy uses OpenSTA's state weighting, on
       tables split as R15 requires.
     - One-instance dfxtp_1 design against a hand calculation, and a
       dlclkp_1 to dfxtp_1 deck on both edges (later step).
   * - R10
     - At a CLK slew of 0.5 ns the full ramp lasts 0.833 ns, so a pulse-width
       search heading for about 0.2 ns writes a PWL whose times do not
       increase. At 1.5 ns even a 2 ns reference pulse is shorter than its
       2.5 ns ramp.
     - high
     - A pulse is at least as long as the ramps that form it, and the deck
       renderer refuses a shorter one.
     - dfxtp_1 CLK pulse width at 0.5 ns equal to 0.833 ns, and a renderer
       unit test below the ramp length that must fail (step 4).
   * - R11
     - On dfxtp_1 CLK to Q rise (ngspice runs on 42 of the 49 kit grid
       points, architecture section 2) the plain netlist's median delay
       error is -32 % against a 25 % bound and the extracted slew median is
       +13.5 % against 10 %. ``signoff`` pools every cell's delays and slews
       at a corner into one median, and the kit's own slews are 12 to 13 %
       below fresh ngspice runs on the combined models.
     - high
     - Both medians are measured per class with
       ``signoff run --only reference`` before anything is built on them. A
       plain cell that misses is left out and listed, and a wider class bound
       needs its measured reason and is at most twice the specification's.
     - Per-class kit medians from the ``signoff run`` recorded in
       ``reports/tt.md`` (step 1).
   * - R12
     - ``report_dcalc`` on a resistive SPEF net uses an effective capacitance
       and the slew at the load pin (about 4.6 ps at dfxtp_1 Q with 500 ohm
       and 21.7 fF), beyond the 1 % or 0.5 ps stage bound. Without propagated
       clocks it takes a zero slew at dfxtp_1 CLK (about 12 ps).
     - medium
     - Stages are compared with lumped capacitance and propagated clocks.
       The default calculator's difference is reported on one resistive net.
     - Design with one resistive net compared both ways (later step).
   * - R13
     - A DC operating point cannot set a flip-flop's stored state, so leakage
       by state can be taken in the wrong state.
     - medium
     - Leakage is read at the end of a transient that writes the state and
       then holds still for 5 ns.
     - ``tests/test_leakage.py``, which reads the stored node in every state
       (step 1).
   * - R14
     - The kit charges its CLK pin table on every clock edge and keeps in the
       Q tables only what Q adds. An off-grid probe of the kit's dfxtp_1 at
       0.051 ns and 1.2 fF found kit Q rise 19.1 fJ plus CLK 17.4 fJ against
       36.97 fJ of whole-event internal energy in ngspice, so Q tables
       compared alone read -50 %. With hidden power only in the D=Q states, CLK
       falling with D not equal to Q would carry no energy.
     - high
     - The kit conversion adds the kit's CLK rise_power. The CLK groups cover
       every state in which the edge leaves Q still, with fall_power in all
       four D, Q states.
     - Kit power comparison at one point against a hand calculation
       (step 2), and the energy gate on CLK falling with D not equal to Q
       (step 3).


3. Findings of the second review
================================

Four further cases were filed against the plan by reading it, with nothing
simulated. All four hold and are listed in table 3. The runs that settled
R15 and R18 are given in section 4, and R16 and R17 were decided from the
kit's Verilog models. None of the four parts is built yet, so each fix is
carried by the step named in the last column.

.. list-table:: Table 3. Findings of the second review
   :header-rows: 1
   :widths: 5 37 9 27 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15
     - OpenSTA weights each CLK ``when`` group by the probabilities of D and
       Q taken as independent. With D still, Q equals D after the first edge
       and the probe library's tables give 30 fJ per cycle (3.0 µW at
       100 MHz), but ``report_power`` gives 2.5 µW (-17 %) at a D duty of
       0.5. It reads low at any duty strictly between 0 and 1. With D
       toggling every cycle it adds 5 fJ per cycle that the Q table already
       holds (5.5 µW against 5.0 µW). CLK falling is weighted the same way,
       and its energy with D not equal to Q includes the master latch
       switching. The calculator is planned with the same weighting, so the
       5 % path-energy comparison would pass with these errors in it.
     - high
     - The fix planned here was withdrawn (second review, E1). The -17 % was
       read at a D duty of 0.5 for a D that never moves. With the duty at 0
       or 1 and the clock transition set, Chelta's dfxtp_1 reads +1.8 %
       against ngspice (R61). ``report_power`` is compared with multi-cycle
       ngspice runs with D still and with D toggling.
     - State-weighting probe (section 4.1), where the split library gives
       3.0 and 5.0 µW. CLK groups in step 3, multi-cycle gate with the path
       calculator (later step).
   * - R16
     - SCE and DE constraints are defined for one data state. In sdfxtp_2
       SCE selects SCD and its check applies only when D differs from SCD,
       so SCE rising captures 1 with D=0, SCD=1 and 0 with D=1, SCD=0. These
       are opposite internal edges with different setup and hold. In
       edfxtp_1 a low DE feeds Q back, so DE falling must hold Q low (D=1,
       Q=0) and also high (D=0, Q=1).
     - high
     - Each constraint names its side-input and stored states. Every state
       in which the pin decides the captured value is simulated, the worst is
       written per grid point, and the constraint gate runs all of them.
     - Decided from the kit's Verilog models (input mux and its timing
       checks). Constraints and constraint gate (step 4).
   * - R17
     - The hidden-power events of the architecture miss still states that
       the logic allows. In edfxtp_1 with CLK low, D=1 and Q=0, DE rising
       switches the input mux and the master latch with Q still, but DE is
       listed only with D=Q. SCE is listed only with D=SCD, and dlxtp_1 has
       no GATE event. Table 6 lists every still event that the logic adds.
     - high
     - Hidden events are derived from each cell's logic as every input edge
       in every state, CLK level included, that leaves the outputs still. The
       energy gate fails when such a state has no written group.
     - Decided from the kit's Verilog models. Built for every input of the
       six cells in step 3 (``tests/test_hidden.py`` and the energy gate,
       which fails on a still state without a group).
   * - R18
     - The short-circuit term is twice too large for one edge. With beta
       defined by I\ :sub:`D` = beta/2 (V\ :sub:`GS` - V\ :sub:`T`)\ :sup:`2`,
       the current of a symmetric unloaded inverter integrated over one ramp
       gives beta/24 tau (Vtp - Vtn)\ :sup:`3`, which is 9.0 fJ against
       18.0 fJ from beta/12 at 1 mA/V\ :sup:`2`, 1 ns and 0.6 V. For inv_1 at
       tt the through current integrated over a 1 ns ramp is 1.55 fJ per
       edge, against 1.43 to 2.20 fJ from beta/24 and 2.86 to 4.39 fJ from
       beta/12.
     - medium
     - beta/12 tau (Vtp - Vtn)\ :sup:`3` is kept as the energy of a rise and
       fall pair, and half of it is assigned to each edge. The term is
       checked at one point against the integrated through current of an
       unloaded inverter.
     - Hand calculation and inverter run (section 4.2). Built in step 2 as
       ``devices.short_circuit_energy``, with ``tests/test_devices.py`` (9.0 fJ
       per edge in the example) and the energy report, where inv_1 at a 1 ns
       ramp gives 1.552 fJ per edge against 1.552 fJ of integrated DC through
       current (R32).


4. Probe runs
=============

4.1 State weighting
-------------------

The probe library holds one flip-flop in two versions. probe_dff carries the
planned CLK groups (rise_power 10 fJ when D=Q, fall_power 20 fJ in all four
D, Q states) and a Q table of 30 fJ for the whole CLK event. probe_dff_split
carries the held-Q clock energy on CLK in every state (10 fJ rise, 20 fJ
fall) and 20 fJ on Q. The energy drawn per cycle follows from the tables, 30
fJ with D still and 50 fJ with D toggling every cycle. Table 4 lists the
power that ``report_power`` gives at a 10 ns clock, from
``sta -no_init -exit tests/cases/review_probes/state_weighting/state_weighting.tcl``
(OpenSTA 3.1.0).

.. list-table:: Table 4. report_power on the one-flop probe
   :header-rows: 1
   :widths: 28 12 20 20 20

   * - D activity
     - D duty
     - From the tables (µW)
     - probe_dff (µW)
     - probe_dff_split (µW)
   * - still
     - 0.5
     - 3.0
     - 2.5
     - 3.0
   * - still
     - 1.0
     - 3.0
     - 3.0
     - 3.0
   * - still
     - 0.0
     - 3.0
     - 3.0
     - 3.0
   * - one toggle per period
     - 0.5
     - 5.0
     - 5.5
     - 5.0

4.2 Short-circuit term
----------------------

The reference thesis (Characterisation and layout of a low-power
differential C²MOS flip-flop in 0.35 µm CMOS technology, section I.2.2)
gives equation 1.5 as the energy of the short-circuit current of an inverter
"during the transition of the input signal", for zero output load. It takes
beta as "the size of the transistors, considered identical", tau as "the rise
and fall times, also considered equal", and Vtp and Vtn as the thresholds of
the pMOS and nMOS. The text reads as one transition, but it does not tie beta
to a current law. The per-edge integral is beta/12 only for
I\ :sub:`D` = beta (V\ :sub:`GS` - V\ :sub:`T`)\ :sup:`2`. With the
saturation law that the architecture uses, I\ :sub:`D` = beta/2
(V\ :sub:`GS` - V\ :sub:`T`)\ :sup:`2` (Microelectronics, section 3.5, with
eta = 1), it is beta/24.

The symmetric example was integrated numerically with scipy.integrate.quad
(Vdd 1.8 V, Vtn 0.6 V, Vtp 1.2 V, beta 1 mA/V\ :sup:`2`, tau 1 ns). It gives
5.0 fC and 9.0 fJ per edge, equal to the beta/24 form. The inv_1 figures in
table 5 come from one ngspice 45 run of
``tests/cases/review_probes/short_circuit/inverter_short_circuit.sp`` at tt
(25 °C, reltol=1e-4, one thread). Thresholds are taken by the rule of 100 nA
times W/L at V\ :sub:`DS` = 1.8 V, and each beta from the device's current
at a gate drive of 0.9 V with that threshold.

.. list-table:: Table 5. sky130_fd_sc_hd__inv_1 unloaded, tt
   :header-rows: 1
   :widths: 60 20 20

   * - Figure
     - Value
     - Unit
   * - Vtn, nfet_01v8 0.65/0.15
     - 0.598
     - V
   * - Vtp (input level at which pfet_01v8_hvt 1.0/0.15 stops)
     - 1.031
     - V
   * - beta, nMOS and pMOS
     - 0.651, 0.425
     - mA/V\ :sup:`2`
   * - DC through current integrated over a 1 ns ramp, per edge
     - 0.862 (1.55 fJ)
     - fC
   * - Square-law current of both devices over a 1 ns ramp, per edge
     - 1.75
     - fJ
   * - beta/24 tau (Vtp - Vtn)\ :sup:`3`, with beta of pMOS and nMOS
     - 1.43 to 2.20
     - fJ
   * - beta/12 tau (Vtp - Vtn)\ :sup:`3`, with beta of pMOS and nMOS
     - 2.86 to 4.39
     - fJ
   * - Supply charge, 1 ns ramp, input rising and falling
     - -0.78, 3.05
     - fC
   * - Supply charge, 10 ps ramp, input rising and falling
     - -1.06, 2.54
     - fC

The transient supply charge of a single edge is no clean measure of the
term. A rising input pushes charge into VPWR through the pMOS gate, which
outweighs the short-circuit charge, and a falling input also charges the
output node. The difference between the 1 ns and 10 ps ramps is 0.50 fJ on
the rising input and 0.90 fJ on the falling one (1.40 fJ per pair). The
one-point check of step 2 must therefore use the integrated DC through current,
which is the zero-load quantity that equation 1.5 describes.

4.3 Still events from the cell logic
------------------------------------

The input edges that leave every output still were derived from the kit's
Verilog models and their primitives, over every input and stored state with
CLK low and high. Table 6 lists the events that the
architecture's hidden-power list does not yet hold.

.. list-table:: Table 6. Still events missing from the hidden-power list
   :header-rows: 1
   :widths: 15 85

   * - Cell
     - Events that leave the outputs still
   * - dfxtp_1
     - D rising and falling in every state
   * - dfrtp_4
     - D in every state, CLK and D with RESET_B low, RESET_B rising, RESET_B
       falling with Q=0
   * - sdfxtp_2
     - SCE with D not equal to SCD (the mux and, with CLK low, the master
       latch switch), SCE with D=SCD not equal to Q, D and SCD in every state
   * - edfxtp_1
     - DE with D not equal to Q (the mux and, with CLK low, the master latch
       switch), D in every state
   * - dlxtp_1
     - GATE rising with D=Q, GATE falling
   * - dlclkp_1
     - GATE rising and falling with CLK high, CLK falling with GATE high and
       GCLK low


5. Findings from the step 1 measurements
========================================

The first runs of the dfxtp_1 and inv_1 decks showed four faults in the
measurement definitions of the architecture. They are listed in table 7 and
were fixed in the method (Characterisation method, section 5).

.. list-table:: Table 7. Findings from measurement
   :header-rows: 1
   :widths: 5 37 9 27 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R19
     - Leakage read 5 ns after its writing sequence is not leakage. The
       extracted dfxtp_1 still drew about 3 nA at that time (leakage deck,
       gear, gmin 1e-15), against 10 to 20 pW of leakage, and the trapezoidal
       rule added ringing of about 0.4 µA on top.
     - high
     - Each state is held for 100 µs, and the current halfway through the
       hold must agree with the final one within 5 %.
     - ``tests/test_leakage.py``, and signoff's leakage item (factor 1.35).
   * - R20
     - The trapezoidal rule rings at about 0.1 % of the peak supply current
       (plain dfxtp_1, 0.053 ns, 0.5 fF, ±60 to 170 nA against a 63 nA
       threshold), so the event window never closes and every plain job
       failed.
     - high
     - Every deck runs with method=gear.
     - ``make lib`` on both variants, and the inverter hand check.
   * - R21
     - A maximum step of 10 ps put the 20 % to 80 % time of dfxtp_1's 18 ps Q
       fall 2 ps high (20.4 ps against 18.3 ps from ``signoff run``, at
       0.28 ns and 0.5 fF), beyond the 2 ps arcs bound.
     - high
     - The maximum step is the drive resistance times the load over 50,
       between 1 ps and 10 ps. At 1 ps the figures agree with 0.5 ps within
       0.03 ps.
     - signoff's arcs check on every grid point it picks.
   * - R22
     - A fixed 20 ns window limit cannot serve the inverter hand check.
       inv_1 into 551 fF still draws 0.1 % of its peak supply current 22 ns
       after the edge.
     - medium
     - The window must close before the next stimulus, which the deck places
       at the ramp plus 2 ns plus 12 RC after the edge, with R from the cell
       description.
     - ``tests/test_inverter.py`` and ``tests/test_measure.py``.
   * - R23
     - ngspice ignores OMP_NUM_THREADS and starts two OpenMP threads by
       default. With two jobs pinned to two cores, each job of the CI sample
       ran about 30 times slower (a 7-point row took 9.5 minutes against
       18 s), because the threads spin at their barriers.
     - high
     - The staged ``.spiceinit`` sets ``num_threads=1``.
     - CI run pinned to two cores (``taskset -c 0,1``), timed in the report.


6. Review of the changes made by measurement
============================================

The changes of section 5 were reviewed by a reviewer who saw only the
specification, the architecture and the method as built. The reviewer ran
short ngspice cases on the kit's plain netlists at tt. The faults shown are
listed in table 8. The other cases held: the 100 µs hold on 18 states of four
cells (within 1.22 % at half the hold), gear against the trapezoidal rule
(within 0.01 ps and 0.002 fJ), the step rule on dfrtp_4 at 0.5 fF (within
0.05 ps of a 0.1 ps step) and at the largest loads (within 1.07 ps or
0.16 %), and the inv_1 check.

.. list-table:: Table 8. Findings on the changes
   :header-rows: 1
   :widths: 5 37 9 27 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R24
     - The leakage subtracted from an event was the mean of the supply
       current at the window's two ends, and on a rising output the end
       current is mostly the load still charging. At dfxtp_1 CLK to Q rise,
       0.01 ns, 162 fF, 316 nA of the 321 nA end current was the load's, which
       took 1.85 fJ (4.5 %) off the internal energy. The figure also moved by
       1.4 fJ when the window was held 1 ns longer.
     - medium
     - No leakage is subtracted from an event. With the load current removed
       the end current was still 10 to 40 nA of the event's own slow settling
       (0.04 to 0.09 fJ over the window), against leakage of at most tens of
       pA, which is below 0.001 fJ over any window.
     - ``tests/test_measure.py`` (a synthetic event at 162 fF, where the old
       rule is 1.95 fJ off and the new one within 0.1 fJ).
   * - R25
     - A hidden event's window may fail to close before the next stimulus,
       because the close threshold follows the event's own small peak while
       the tail of a settling edge 2 ns earlier stays above it (dfxtp_1 with
       CLK high, D rising at 1.5 ns: peak 3.67 µA, threshold 1.84 nA, closed
       at 5.37 ns against a next stimulus at 4.50 ns).
     - high
     - The hidden-power decks place the measured edge 10 ns after the last
       edge that wrote the state. The first runs without the gap did not
       close in 12 ns, and with it every window of dfxtp_1 and dfrtp_4
       closes within 0.8 to 3.6 ns.
     - Hidden-power jobs of dfxtp_1 and dfrtp_4 in ``make lib``, and the
       energy gate on each written group.
   * - R26
     - A drive resistance far too large in the cell description (a kΩ read as
       Ω) would stretch every transient a thousandfold and end as a time-out
       with no message naming it.
     - low
     - The description's drive resistance must lie between 200 Ω and 50 kΩ.
     - ``tests/test_cells.py``, just past each end.

The reviewer also asked for the leakage deck's maximum step to be stated.
It is the hold time over 20 (5 µs), so a 100 µs hold takes a few hundred
points.


7. Findings from the step 2 measurements
========================================

The energy method of step 2 showed the faults in table 9.

.. list-table:: Table 9. Findings from the energy method
   :header-rows: 1
   :widths: 5 37 9 27 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R27
     - The load-aware model cannot describe dfxtp_1 CLK to Q. The measured
       internal energy falls by about 1 fJ from 0.01 to 0.65 ns of CLK slew
       and rises again at 1.5 ns, while the term grows from 0.016 to
       2.3 fJ, so lmfit drives a and b to their bounds and the fit is
       refused on both edges. The gate of the Q stage is an inner node whose
       edge is set by the cell's own drive, so the CLK ramp is not the input
       ramp that the term assumes.
     - medium
     - The whole-cell fit was dropped. The form is fitted to the output
       stage that the term describes, copied out and driven by its own ramp,
       and is accepted on every stage and edge of the CI sample (R44).
     - ``python -m chelta.energyreport`` (reports/energy_tt.md, section 5)
       and ``tests/test_energy.py``.
   * - R28
     - The kit prints its power index with seven digits (0.1224745 ns,
       0.1620583 pF) and its timing and CLK power index with six (0.122474,
       0.162058). Matching the indices within 1e-6 fails on real data.
     - low
     - Indices are matched within 1e-5, which still tells the kit's grid
       points apart.
     - ``tests/test_kitpower.py``, which fails with 1e-6.


8. Review of the step 2 changes
===============================

The method as built after step 2 was reviewed by a reviewer who saw only
the specification, the architecture and the method. The reviewer ran short
ngspice cases on the kit's plain netlists at tt. The faults shown are
listed in table 10. The other cases held: the charge drawn after a window
closes (0.16 to 0.27 fJ up to 1 µs, also at dfrtp_4 1.5 ns and 551 fF),
the window spacing on dfrtp_4 at 551 fF (R of 0.84 kΩ or more), unseen
points against refinement midpoints (they never coincide), the unit reading
of the gate, the index matching on dfrtp_4 (within 3e-7) and the per-edge
term for I = beta/2 (V − V_T)².

.. list-table:: Table 10. Findings on the step 2 changes
   :header-rows: 1
   :widths: 5 37 9 27 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R29
     - A rise and fall swap can pass the energy gate. On the plain dfrtp_4
       the two edges differ by only 0.89 to 1.77 fJ at the unseen points,
       against 2.00 fJ allowed.
     - high
     - At the middle grid point of each arc, where the table holds the
       measurement itself, a fresh run must repeat each edge within 0.2 fJ
       (``checks/limits.toml``).
     - ``tests/test_energy_gate.py`` (edges 1 fJ apart, swapped in both
       orders, fail the edge check and pass the unseen points).
   * - R30
     - The term is computed with the CLK ramp, but the gate of the Q stage
       is an inner node. Its 10 % to 90 % time is 55 ps at 0.01 ns of CLK
       slew and 62 ps at 1.5 ns on dfxtp_1 (160 to 318 ps on dfrtp_4),
       while the reported term grows 146 times over the same slews.
     - medium
     - The stage's ramp is measured in every characterisation transient
       (10 % to 90 % of its gate node over 0.8) and the cell split takes
       it. On the extracted dfxtp_1 it is 93 to 99 ps (rise) and 111 to
       123 ps (fall). The figures above are from the plain netlist.
     - ``tests/test_second_simulation.py`` (the ramp against a ``.meas``
       of the same node) and energy report section 6.
   * - R31
     - The load-aware form cannot fit dfxtp_1. Its energy rises with the
       ramp for any positive a and b, while the measured energy falls by
       1.24 fJ from 0.01 to 0.65 ns (rise, 0.5 fF). The best fit sits in
       the corner of the bounds and equals no term at all (RMS 0.79 and
       0.49 fJ).
     - medium
     - The form is fitted to the stage's own short-circuit energy (R27,
       R44).
     - ``tests/test_energy.py`` (a synthetic table is recovered and a fit on
       its bound is refused).
   * - R32
     - The smaller-beta rule and a fit up to Vdd set the inv_1 term at 0.60
       of the integrated through current (0.934 against 1.552 fJ). Nothing
       would have caught beta/12 written for beta/24 from that ratio.
     - medium
     - beta is fitted from 0.1 V of drive to half the overlap beyond it, and
       the stage takes 4 beta_n beta_p / (√beta_n + √beta_p)². The term is
       now 1.552 fJ. A numeric integral of two unequal square laws must match
       the term within 2 %, and twice the term must not.
     - ``tests/test_devices.py``.
   * - R33
     - The rule that no leakage is subtracted from an event is not carried
       into the path step, whose stage energies would repeat the 1.85 fJ bias
       at dfxtp_1 Q into 162 fF.
     - low
     - The rule is added to the rules for later parts (Characterisation
       method, section 7).
     - Path calculator step.


9. Findings from the step 3 measurements
========================================

The first runs of the step 3 parts showed the faults in table 11.

.. list-table:: Table 11. Findings from the step 3 runs
   :header-rows: 1
   :widths: 5 37 9 27 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R34
     - ngspice's ``reset`` reloads the circuit and drops every
       ``alter @v[pwl]`` made before it. The first hidden-power decks
       altered each source and then reset, so no input moved, the supply
       drew a flat 31 pA and no window closed.
     - high
     - The hidden-power sweep alters the sources and runs without
       ``reset``, and only the parameter sweeps of the delay decks reset.
     - Hidden-power jobs in ``make lib``, whose windows must close.
   * - R35
     - The rising energy of dfrtp_4 CLK to Q bends between 171.5 and
       551.2 fF. The midpoint (361.3 fF) missed the linear value by 1.56 to
       1.73 fJ and then 456.2 fF missed by 1.42 fJ, both over half the
       2.85 fJ bound.
     - medium
     - Both loads were added to dfrtp_4's grid with their reasons, and the
       clear arc keeps the same grid.
     - The load-axis rule in ``chelta write``, and the energy gate (worst
       1.00 % at 485.9 fF).
   * - R36
     - Every cell's templates were named by their size alone
       (``chelta_delay_7x7``), so a merged library with dfxtp_1 (loads to
       162 fF) and dfrtp_4 (to 551 fF) would have held two templates of one
       name with different indices.
     - medium
     - Each cell's templates carry its name.
     - ``signoff run`` on the merged library of three cells.


10. Review of the step 3 changes
================================

The method after the first step 3 parts (dfrtp_4, dlclkp_1, hidden power of
the flip-flops) was reviewed by a reviewer who saw only the specification,
the architecture and the method. The reviewer ran short ngspice cases on the
kit's plain netlists at tt and OpenSTA 3.1.0 on small probe libraries. The
faults shown are in table 12. None is fixed yet, and each stands in the
pending list. The other cases held: the dlclkp_1 leakage sequence, the legal
states of dfrtp_4 (12) and dlclkp_1 (6), dfxtp_1's D edges with CLK high,
the 10 ps step at the fastest ramp (within 0.15 fJ), the Q check, OpenSTA's
use of Q in ``when`` and the CI cost of hidden power.

.. list-table:: Table 12. Findings on the step 3 changes
   :header-rows: 1
   :widths: 5 37 9 27 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R37
     - This was R15 measured, with D's duty left at its default and the
       clock transition at 0. With CLK rise groups in the D=Q states only
       (6.70 and 6.42 fJ) and CLK fall in all four (10.96 fJ), OpenSTA
       reported 1.425 µW for dfxtp_1 with D still at 100 MHz against
       1.75 µW (−18.6 %). That error came from the settings (R61). With
       D's duty at 0 or 1 and the clock transition set, report_power reads
       +1.8 % against eight periods of ngspice.
     - high
     - The split stands (second review, E1). What is still a miss is
       OpenSTA's weighting with D toggling (R61).
     - ``tests/cases/review_probes/power_weighting`` and report_power
       against multi-cycle ngspice runs (path step).
   * - R38
     - dfrtp_4's hidden groups all name RESET_B, and none exists for
       RESET_B low. At RESET_B's default duty of 0.5 OpenSTA halves every
       CLK group (0.7125 against 1.425 µW), and set_case_analysis does not
       restore it.
     - high
     - Built in step 3. The RESET_B-low states (R39) are written, so each
       edge's groups and its output-moving states cover every legal state.
       report_power at duty 0.5 was not run again.
     - The energy gate, which runs every still state of each edge and
       judges one without a group against zero energy.
   * - R39
     - Holding the clear inactive drops still events: on dfrtp_4 with
       RESET_B low, CLK rise 16.7 fJ, CLK fall 17.0 fJ, D fall 10.2 fJ and
       D rise 6.8 fJ (0.1225 ns), and RESET_B's own edges with Q at 0
       (5.24, −2.87, 2.78 and 2.87 fJ).
     - medium
     - Built in step 3. The still states are derived with the side pins
       free, and RESET_B has groups of its own.
     - ``tests/test_hidden.py`` (the RESET_B-low states of dfrtp_4) and the
       energy gate on dfrtp_4.
   * - R40
     - Clock-gate groups that name GCLK are weighted wrongly by OpenSTA
       (P(GCLK) = P(CLK)·P(M0)), by about +36 % on a cycle with GATE held.
     - medium
     - Not built. dlclkp_1's hidden groups are written in step 3 with a
       ``when`` over CLK or GATE and GCLK, the state that the energy gate
       runs, so the weighting fault stands. Basing them on GATE only needs
       a state convention for the latch, which is open.
     - Listed in the pending list. report_power with GATE held at 0, at 1
       and toggling is not run yet.
   * - R41
     - Arcs characterised in one side state miss others: the dfrtp_4 clear
       is 30.1 fJ with CLK low and 38.8 fJ with CLK high, and dlclkp_1's
       GCLK fall is 16.3 fJ with GATE high and 26.9 fJ when GATE fell while
       CLK was high, the normal disabling cycle.
     - medium
     - Not built. Characterise both states and write them as groups with
       ``when``.
     - The energy gate on each state.
   * - R42
     - The 10 ns gap does not clear the writing tail of every event. On
       dlclkp_1, GATE rising with CLK high at 1.5 ns has a 0.64 µA peak and a
       0.32 nA threshold, while the tail still draws 0.37 nA 10 ns later, so
       the window closes 15.2 ns after the edge.
     - medium
     - Built in step 3. The quiet threshold has a floor of 5 nA for every
       event. It changes no arc, whose thresholds lie above 25 nA.
     - ``tests/test_measure.py`` (a tail just above and just under the
       floor), and dlclkp_1's GATE groups in the energy gate.
   * - R43
     - The method gave the 10 ps step's effect as at most 0.07 fJ, but a
       review run of dfxtp_1 at 0.01 ns found 0.141 and 0.145 fJ.
     - low
     - The figure is corrected in the method. Both lie inside the 2 fJ
       floor.
     - A one-point step comparison.



11. Second review of the plan
=============================

The plan's energy method and power split were reviewed a second time after
steps 1 and 2, by a reviewer who read the specification and the changed
plan and ran OpenSTA and ngspice probes on the kit's dfxtp_1 and dlclkp_1.
The findings are listed in table 13 with the test or run that covers each
in this project. E5 and E6 belong to the energy method. The others belong
to the power split and the path calculator.

.. list-table:: Table 13. Findings of the second review
   :header-rows: 1
   :widths: 5 37 9 27 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - A draft that moved the held-Q clock energy to CLK and left only Q's
       increment in Q's tables sums to 26.55 fJ against 39.0 fJ of whole
       CLK to Q events on the kit's dfxtp_1, past the 1.35 factor of
       signoff's energy comparison.
     - critical
     - The draft was withdrawn. Q keeps the whole event's internal energy.
     - ``signoff run`` on the CI sample (arcs, energy), and the multi-cycle
       comparison of the path step (not built).
   * - E2
     - With that draft no group held D's energy with CLK high and the extra
       energy at the next CLK fall, so a multi-cycle check with D toggling
       read −19 % to −22 %.
     - high
     - CLK fall groups in all four D and Q states hold it. Each multi-cycle
       stimulus states the clock phase at which data arrives.
     - Multi-cycle comparison with D arriving in each clock phase (path
       step, not built).
   * - E3
     - OpenSTA derives dlclkp_1 GCLK's activity from CLK and GATE as if they
       were independent (+14.6 % on the kit's dlclkp_1), and splits a
       latch's Q energy between GATE and D by pin density.
     - high
     - Every output's activity is set from the toggles counted in the
       stimulus, and the clock transition is set.
     - report_power of dlclkp_1 and dlxtp_1 against multi-cycle ngspice
       (path step, not built).
   * - E4
     - A ``when`` that names D alone gives the energy gate no Q state, so an
       inverted ``when`` would move the energy by 0.29 fJ, under the 2 fJ
       bound.
     - high
     - Each ``when`` keeps Q (D=Q states).
     - The hidden_when_inverted fault in ``signoff/chelta.toml``.
   * - E5
     - The draft correction E_sc0 / (1 + a x^b) tends to the pair energy at
       zero load, while one edge holds half of it (1.552 against 3.10 fJ on
       inv_1 at 1 ns), so a x^b must equal 1 at every light load and b ends
       on its bound.
     - medium
     - One edge takes (E_sc0 / 2) / (1 + a x^b).
     - ``tests/test_energy.py`` (the per-edge term written out, a synthetic
       table recovered, a fit on its bound refused) and
       ``tests/test_stage_hand_check.py`` (inv_1 against the integrated
       through current, which a factor of 2 or the pair energy fails).
   * - E6
     - With the trapezoidal rule the quiet VPWR current of dfxtp_1 rings by
       0.6 µA, eight times the window's closing threshold, and adds 0.01 to
       0.03 fJ to each event.
     - medium
     - Gear integration in every deck, the stage deck included.
     - ``decks/stage_energy.sp`` (method=gear), and the window tests in
       ``tests/test_measure.py``.
   * - E7
     - report_power takes a clock pin's slew from ``set_clock_transition``,
       which defaults to 0, so the CLK energy was looked up at slew 0.
     - medium
     - Every energy comparison sets the clock transition.
     - ``tests/cases/review_probes/state_weighting``, and the calculator's
       comparison with report_power (path step, not built).


12. Findings from the output-stage measurements
===============================================

The stage method of the energy repair was first run on inv_1 and on the
output stages of the CI sample. The faults it showed are listed in
table 14. Each changed the method, which section 5 of the characterisation
method gives as built.

.. list-table:: Table 14. Findings from the output-stage runs
   :header-rows: 1
   :widths: 5 37 9 27 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R44
     - The plan's E_int(tau, C_L) − E_int(1 ps, C_L) is not the
       short-circuit energy. Each node's charge is a state function, but the
       rail that feeds the gate-drain coupling charge depends on the ramp.
       At 1 ps the output of inv_1 (0.5 fF) is kicked to −0.80 V and the
       pMOS recharges it from VPWR, while at 50 ps to 1 ns the nMOS, still
       on, feeds it from VGND. The difference is negative at 43 of 49 grid
       points (least −0.87 fJ on inv_1, −4.05 fJ on the dfrtp_4 stage), and
       the load-aware form, positive for any a and b, cannot fit it.
     - high
     - The short-circuit energy is measured directly as Vdd times the
       forward channel charge of the device that the edge turns off. The
       difference is still measured and reported, and its refused fits are
       listed in ``signoff/pending``.
     - ``tests/test_stage.py`` (forward charge in one sense only),
       ``tests/test_stage_hand_check.py`` (no forward charge at 1 ps, the
       through current at 20 ns), energy report sections 4 and 5.
   * - R45
     - A trapezoidal sum of the saved source currents missed 0.11 fC of the
       gate's 3.70 fC at a 1 ps ramp, because the 1.4 mA displacement spike
       is sampled by a few points.
     - medium
     - Charges are integrated in the deck by 1 fF capacitors fed from the
       source currents, solved by the simulator's own Gear formula. Every
       point of a job must then move the same gate charge within 0.5 %.
     - ``tests/test_stage.py`` (the gate-charge rule just past its limit, in
       both orders), and every stage job.
   * - R46
     - The characterisation window (supply current quiet at 0.05 % of its
       peak) closes too early on a falling output at 181 fF after a 1 ps
       ramp, because the displacement spike sets the peak. 0.38 fC of gate
       charge was still to come.
     - medium
     - The stage's window runs to the end of the run, which must find the
       output within 0.1 % of Vdd of its rail.
     - ``tests/test_stage.py`` (the settling rule just past its limit).
   * - R47
     - The plan's hand check (inv_1 at 1 ns and the smallest load against
       1.552 fJ of through current) cannot pass. The output lags its
       transfer curve through its own capacitance, and the measured energy
       is 0.643 and 0.684 fJ. At 20 ns it is 7.2 % and 6.4 % below the
       through current.
     - medium
     - The check is taken at 20 ns within 10 %, which a factor of 2 or the
       pair energy fails. The 1 ns check stays as a listed miss.
     - ``tests/test_stage_hand_check.py`` (the 1 ns case as a strict xfail),
       ``signoff/pending`` (energy:stage_hand_check_1ns).
   * - R48
     - ngspice's ``reset`` rebuilds the devices, so a ``save`` of a device's
       channel current made before it reads a frozen value (1.13e-13 A at
       every point).
     - high
     - The stage sweep saves the currents again after each ``reset``.
     - ``tests/test_stage_hand_check.py`` (forward charge above 10 fJ at
       20 ns).
   * - R49
     - Fits to the difference passed with a = 7194 ± 25,000, which the
       points do not determine.
     - low
     - A fit whose standard error exceeds its value is refused.
     - ``tests/test_energy.py``, just inside and just past the limit.


13. Review of the energy repair
===============================

The stage method (section 5.2 of the characterisation method) was reviewed
before it landed by a reviewer who saw only the specification, the plan and
the proposed change with its measurements. The reviewer ran 13 ngspice
probes on the kit's inv_1 and the dfrtp_4 Q stage (at 27 °C, so its figures
are about 3 % above the project's). The findings are in table 15. The other
cases held: ngspice's ``[id]`` is the channel current alone as a magnitude
in either orientation, so the sense taken from the output is right on
reversed fingers and through the −0.93 V kick; the four dfrtp_4 fingers
sum with one sense test; the integrators are exact with ``.ic`` across
``alterparam`` and ``reset``; the settling and gate-charge rules refused
none of twelve good dfrtp_4 points; and the 10 % bound at 20 ns fails a
factor of 2 and the pair energy.

.. list-table:: Table 15. Findings on the energy repair
   :header-rows: 1
   :widths: 5 37 9 27 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R50
     - A deck that saves the channel current once and then sweeps with
       ``reset`` reads the operating point's leakage at every later point
       (9e-7 fJ where 0.675 fJ is right), with no warning.
     - high
     - The save follows every ``reset`` (R48), and a point whose channel
       current never changes is refused as stale.
     - ``tests/test_stage.py`` (a constant current is refused) and
       ``tests/test_stage_hand_check.py``.
   * - R51
     - The 20 ns hand check alone passes the usual wiring faults: counting
       the device that the edge turns on reads +9.5 %, counting both senses
       −5.2 %, and swapping the edges 0.8 %, all inside 10 %.
     - high
     - At 1 ps and 0.5 fF each edge must carry under 0.001 fJ forward (the
       wrong device reads 5.4 fJ, both senses 0.05 to 0.20 fJ). An edge
       filed with the other edge's waveforms fails the settling rule.
     - ``tests/test_stage_hand_check.py`` (1 ps and 20 ns on both edges)
       and ``tests/test_stage.py`` (a falling output filed as a rise).
   * - R52
     - x = C_L / (beta tau Vdd) leaves out the stage's own output
       capacitance. At zero load the form gives E_sc0/2 at every ramp, while
       inv_1 gives 0 % of it at 60 ps and 50 to 54 % at 1 ns. At the
       cell's own stage ramp the fit predicts 0.018 fJ where the stage draws
       under 0.001 fJ.
     - medium
     - None in this step. The form is the research group's, and a form with
       C_L + C_out in x is theirs to choose. The item stands in
       ``signoff/pending`` (energy:fit_output_capacitance).
     - Energy report section 5 (worst unseen points at the smallest loads).
   * - R53
     - The plan's rule (devices whose drains are the output) finds no
       device in the kit's inv_1 or dfxtp_1 Q stage and half of dfrtp_4's
       fingers, because the kit writes some with their source on the
       output.
     - medium
     - Chelta already takes a device with either diffusion on the output
       and a rail on the other, and writes it into the stage copy with its
       drain on the output.
     - ``tests/test_stage.py`` (inv_1, dfxtp_1, dlclkp_1 one finger each,
       dfrtp_4 four, from the kit's netlists).
   * - R54
     - beta is not defined for unequal devices. With the nMOS figure the
       term is 1.640 fJ at 1 ns, with the pMOS figure 0.969 fJ, against
       1.601 fJ of through current.
     - low
     - Chelta takes 4 beta_n beta_p / (√beta_n + √beta_p)², which equals
       the through current (1.552 against 1.552 fJ at 25 °C, R32).
     - ``tests/test_devices.py`` and energy report section 2.
   * - R55
     - Integrator nodes with no DC path give a singular matrix and start at
       1.36 and 6.43 fC. A 1 GΩ path loses about 1 % of the charge.
     - low
     - Each integrator starts at zero by ``.ic`` with no resistor, and a
       singular matrix in the log fails the run.
     - ``chelta/spice.py`` (log faults) and every stage job.
   * - R56
     - The direct figure is a trapezoidal sum over the saved points. With a
       20 ps step at 1 ns it read 2.1 % high.
     - low
     - The deck's step is 1 to 10 ps. A quarter of it moved the direct
       figure by at most 0.41 % (0.0001 fJ) on eight inv_1 points and by
       0.01 % at 1 ns. The 1 ps reference's internal energy moved by
       0.023 fJ, which enters only the difference.
     - A one-off run at a quarter step (recorded here).


14. Code review of the landed gates
===================================

A code review of the gates as landed after step 3 found the faults in
table 16. Each was shown on a clone of main and fixed at its cause, and no
limit was eased.

.. list-table:: Table 16. Findings of the code review
   :header-rows: 1
   :widths: 5 37 9 27 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R57
     - The hidden_when_inverted fault was caught by a line from the gate's
       missing-group branch, which returned before any ngspice run, so the
       fault did not fail on a value.
     - high
     - Every still state of the cell's logic is run, and one that no group
       names is judged against zero energy. A group that names a state in
       which the edge moves an output is run on its own and fails on the
       output's swing. The fault's expected line is the CLK fall value
       failure (table 23.414 fJ against a run of 40.121 fJ).
     - The hidden_when_inverted fault in ``signoff/chelta.toml``, and
       ``tests/test_hidden.py``.
   * - R58
     - The written-table lookup test read the table at x1 = x2 = 0.055, on a
       plane, so the gate passed its tests with x1 and x2 swapped.
     - medium
     - The test table has a cross term, so its corners all differ, and it is
       read two thirds into the slew axis and a third into the last load
       interval. A compare test on the written table fails the swapped
       reading.
     - ``tests/test_energy_gate.py``, which fails two cases with the axes
       swapped in a scratch copy of the gate.
   * - R59
     - The hidden-power gate had no tests, and its logic sat in the command
       line.
     - medium
     - The gate's plan and verdicts moved to ``chelta/checks/energy.py``
       beside the arc gate, and the command line only dispatches.
     - ``tests/test_hidden.py`` (a still state without a group, each bound
       just past both ways, runs sorted into grid and unseen, garbled runs).
   * - R60
     - The pending list held gate:playback although every model written is
       a Liberty file that OpenSTA and Yosys read.
     - low
     - The README states that no model needs playback and why, and the row
       was removed.
     - ``signoff run`` (liberty check) and ``make map``.
   * - R61
     - The state-weighting rows (R15, R37) overstated the error. report_power
       weights a ``when`` by the duties of its pins and takes a clock pin's
       slew from ``set_clock_transition`` (0 by default). On one dfxtp_1 at
       100 MHz with 0.06 ns edges and 5 fF on Q, against eight periods of
       ngspice on the netlist of record, report_power with Chelta's library
       reads +1.77 % (D low), +1.80 % (D high), +11.18 % (D toggling every
       period while CLK is low), +9.06 % (the same while CLK is high) and
       +6.66 % (every other period). Setting Q's activity changes nothing.
       Chelta's tables applied to the exact event sequence give −0.2 % to
       +0.4 %.
     - medium
     - The rows were corrected. The error with D toggling is OpenSTA's
       weighting of D, Q and CLK as independent, and stands in the pending
       list for the path step, whose event-sequence energy must meet 5 %.
     - ``tests/cases/review_probes/power_weighting`` (script, netlist and
       deck of the probe).


15. Findings of the whole cell set
==================================

Building sdfxtp_2, edfxtp_1 and dlxtp_1 and signing off all six cells
showed the faults in table 17. Each was shown by a run of ``make lib``,
``make signoff-full`` or ``signoff run`` and fixed at its cause.

.. list-table:: Table 17. Findings of the whole cell set
   :header-rows: 1
   :widths: 5 37 9 27 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R62
     - Every point of sdfxtp_2 CLK to Q was refused, because the window of
       the second clock edge did not close. The data returned 1.2 ns before
       that edge, and its tail still drew 140 nA when the window opened, so
       the current settled 130 nA away from its base, above the 61 nA
       threshold.
     - high
     - The data returns 3.5 ns before the second clock edge in every
       clocked arc.
     - ``make lib`` on all six cells, and the second simulation of
       dfxtp_1 (``tests/test_second_simulation.py``).
   * - R63
     - ``signoff run`` compares a committed glob with a built one as sets.
       With six cells committed and the CI sample's three built, the
       rebuilt check failed on the count.
     - medium
     - signoff/chelta.toml names each sample cell's committed and built
       file, and signoff/chelta-full.toml compares the whole set.
     - ``signoff run`` on both configurations.
   * - R64
     - OpenSTA warns on each further library of the same name (warning
       1140), so the committed per-cell files cannot be read side by side.
     - medium
     - CI merges the committed files and signs them off whole with
       signoff/chelta-committed.toml.
     - ``make signoff`` in CI.
   * - R65
     - The kit cache, the plain netlists and every job depended on the whole
       cell description, so adding one load to edfxtp_1 would have run all
       200 jobs again.
     - low
     - Each cell's entry is written to build/desc/CELL.json, and the cache,
       the plain netlists and those files are rewritten only when their
       text changes. Reports and the kit comparison are no longer job
       sources.
     - ``tests/test_describe.py``. The edfxtp_1 edit reran its 22 jobs and
       no other.
   * - R66
     - The kit writes one hidden-power table per pin and edge, without
       ``when``, and it agrees with some still states only. Against it
       dfxtp_1's D edges read within 0.3 fJ with CLK high and 12 to 14 fJ
       higher with CLK low, its CLK fall reads 15 to 18 fJ higher with D
       not equal to Q, and dlclkp_1's GATE edges read 16 to 18 fJ lower
       with CLK high.
     - low
     - None needed in Chelta's tables. The kit comparison gives every state
       its own row, and its summaries are read with this in mind.
     - reports/kit_power_tt.md.


16. Review of the constraint search
===================================

The constraint search of step 4 was reviewed before it landed by a reviewer
who saw only the specification, the plan and the proposed change with its
code. The reviewer ran 14 ngspice processes on the extracted dfxtp_1,
dfrtp_4 and dlclkp_1 through the project's own search and a skew sweep
around each result. The findings are in table 18, with two found while the
search was first run. The reviewer found the search sound beyond both
bracket ends out to 3 ns, at negative holds and at a pulse floor that
passes, and the start states of every setup, hold, recovery and removal
edge right for each cell's logic. Removal, D hold, dlclkp_1 GATE setup and
its CLK low pulse were not probed.

.. list-table:: Table 18. Findings on the constraint search
   :header-rows: 1
   :widths: 5 37 9 27 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R67
     - The delay was timed from the last measured edge before the output's
       crossing, so a data edge after the clock edge restarted it. dfxtp_1
       D setup fall at 1.5 ns and 0.01 ns read −71.35 ps where Q crossed
       1.24 times the reference delay after CLK (right value about
       −63.3 ps), and dfrtp_4 recovery read −440.1 ps where Q came 1.74
       times the reference after CLK (right value about −415 ps).
     - high
     - The delay runs from the reference edge, and each pulse names the
       edge that launches the output (``launch``).
     - ``tests/test_search.py`` (a negative setup and a low pulse timed
       from their launching edges) and the setup between the last fail
       and the first pass of a second simulation
       (``tests/test_second_simulation.py``).
   * - R68
     - A pulse edge named one start state. dfxtp_1's CLK low pulse at
       0.01 ns needs 193.6 ps to move Q up and 234.8 ps to move it down,
       and at 204.2 ps the data is lost. dfrtp_4 reads 193.6 against
       234.7 ps.
     - high
     - Each pulse edge of the flip-flops names a state for each output
       direction (RESET_B's low pulse with CLK low and high), all are
       searched in the same process and the largest is written.
     - ``tests/test_search.py`` (the largest state in either order).
       dlclkp_1's CLK low pulse still names one state, and is listed.
   * - R69
     - No constraint was to be written and CI was to run none, so the
       specification's bisected setup and hold and its accuracy gate would
       be absent from CI, with the planted clock-nMOS fault uncaught.
     - high
     - A table that passes the gate is written, and one whose unseen points
       miss stays out of the library and is listed with its error. CI
       searches and gates the written tables of its sample and every table
       of dlclkp_1. The gate also checks the middle grid point within
       0.5 ps, which no listing excuses.
     - ``make check``, ``tests/test_search.py``, and the
       dlclkp_1_clock_nmos_length fault, which fails on GATE hold at the
       grid point.
   * - R70
     - The search runs in ngspice's pipe mode, which echoes commands at a
       prompt and has no exit status per step. An ``alter`` of an unknown
       source only prints an error and the step goes on.
     - medium
     - Kept. Each step's output up to its marker is searched for the batch
       log's fault patterns, which caught every such error in the review's
       test, and a dead process fails the step. Batch mode's control
       language cannot read a failed measurement. The deviation from the
       plan is recorded in the method (table 8).
     - The review's pipe test (long PWL lines, one-point PWLs, errors
       before their own marker).
   * - R71
     - The plan classes every dlclkp_1 hold as an output that holds, but
       GATE falling after CLK must let GCLK rise and stay up; at skew 0 the
       failure is a full-height runt pulse.
     - low
     - The description keeps ``switches`` for that edge. The plan is not
       the project's to edit.
     - The reviewer's dlclkp_1 hold sweep.
   * - R72
     - A widened bracket simulated its old end again, which was known to
       fail.
     - low
     - Each search keeps the outcome of every skew it has run.
     - ``tests/test_search.py`` (the call counts of the widening cases).
   * - R73
     - At a 10 ps maximum step dfxtp_1's setup at 0.01 ns read 72.08 ps
       against 73.30 ps at 2 ps.
     - low
     - The search runs at 5 ps (73.18 ps).
     - The step comparison made when the search was first run.
   * - R74
     - The kit's 3 by 3 constraint index misses the midpoint rule on
       nearly every table, by up to 29 ps at setup and hold and 107 ps at
       a pulse width, where the width turns from a search result into the
       ramp floor. The 40 grid and midpoint jobs of the three cells took
       35 CPU-minutes (about 6.5 s a point), so refined grids for the
       whole library come to roughly 330 to 830 CPU-minutes, not the
       plan's 70 to 180.
     - high
     - Not fixed in this step. Refined grids are the next part of step 4.
       On the kit's grid six tables pass the gate and five of them are
       written (R76 leaves out the sixth). The other fourteen are listed
       misses.
     - ``make constraints`` (``build/reports/constraints_tt.md``) and the
       pending list.
   * - R75
     - signoff's arcs check took dfxtp_1's D hold rise from Q=1, where the
       clock edge moves Q to the captured 0, and found the cell failing at
       −134.7 ps against the table's −143.3 ps, which was searched from
       Q=0 only.
     - high
     - Each hold edge of dfxtp_1 and dfrtp_4 names both start states, the
       one that holds Q and the one in which the edge moves it, each with
       its outcome, and the larger value is written.
     - ``tests/test_search.py`` and ``signoff run`` (arcs) on the CI sample.
   * - R76
     - signoff's arcs check found dfrtp_4's RESET_B removal failing at
       378.2 ps (CLK 10 ps, RESET_B 500 ps, from CLK=0 D=1 RESET_B=0 Q=0)
       against a table value of 360.2 ps, while Chelta's run of the same
       state holds Q at 370 and 378 ps, also when the run is extended to
       20 ns after the last edge.
     - medium
     - Not found. The table is left out of the written library and listed,
       with signoff's figure as its error (``by = "signoff"`` in
       cells/excluded.toml), and Chelta's own gate still runs it.
     - ``signoff run`` (arcs) and the pending list.
   * - R77
     - The planted clock-nMOS fault must move GATE setup or hold and leave
       CLK to GCLK inside its bound. On a patched copy with dlclkp_1
       characterised again, X18 (l 0.15 to 0.3 µm) moved GATE hold at the
       middle grid point by +12.8 ps (rise) and +23.3 ps (fall) and setup
       by under 1 ps, and signoff's arcs check passed every dlclkp_1 delay
       and slew of that library against its own extraction.
     - low
     - The fault's CI run fails on the hold grid points. The delay check
       on the patched copy is not part of that run.
     - The dlclkp_1_clock_nmos_length fault, and the pending list.

17. Review of the refined constraint grids
==========================================

The midpoint rule and the change to the CI sample were reviewed before they
landed by a reviewer who saw only the specification, the plan and a note of
the change with its code. The reviewer ran one ngspice process through the
project's own search. The findings are in table 19, with those found while
the change was built and run.

.. list-table:: Table 19. Findings on the refined constraint grids
   :header-rows: 1
   :widths: 5 37 9 27 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R78
     - One job that both searches a table and refines it must run its
       midpoints in CI. dlclkp_1 GATE setup rise grew from 3 by 3 to 8 by 6
       in four rounds, with 1677 simulations and 8 CPU-minutes, of which
       the 48 grid points take about 3. The clock-nMOS fault characterises
       dlclkp_1 a second time in CI.
     - high
     - Each table has a grid job, which searches the kit's index plus the
       slews recorded in ``cells/constraint_grids.toml``, and a refinement
       job, which applies the rule to the grid job's values. The library
       carries the grid job's values, and CI runs grid jobs only.
     - ``tests/test_search.py`` (refinement loop) and ``make constraints``.
   * - R79
     - The refined tables of the three sample cells cost about 45 to 60
       CPU-minutes as grid jobs alone, which with the fault's second
       characterisation of dlclkp_1 does not fit in 50 minutes on 2 cores.
     - high
     - CI's constraint sample is one whole cell, dlclkp_1. dfxtp_1 and
       dfrtp_4 stay in CI for delay, slew, energy and their faults, and
       their CI Liberty is written without constraint groups. Their
       constraint-free files are committed under ``lib/tt/sample/`` and
       compared with CI's build, and ``make signoff-full`` rebuilds and
       gates every constraint of all six cells.
     - The timed 2-core CI run in ``reports/timing.tt.csv``.
   * - R80
     - The unseen points of the gate lie in the first, a middle and the
       last interval, so an interval that the rule stopped halving may go
       unjudged. dfxtp_1's CLK high pulse meets its ramp floor between
       0.0712 and 0.1325 ns, where direct runs at 0.09, 0.102 and 0.115 ns
       gave 174.5, 178.3 and 191.7 ps against 185.4, 195.4 and 206.3 ps in
       the table (up to 1.9 times the bound).
     - high
     - The gate adds one unseen point in every interval halved three
       times, a third of the way into it. Before the rule runs, a pulse
       width's refinement bisects the slew at which the width turns into
       its ramp, 12 times, and that slew joins the axis, so each side of the
       bend is interpolated apart. This is the one search of the rule that
       is not at a midpoint.
     - ``tests/test_search.py`` (halved intervals) and
       ``chelta check constraints``.
   * - R81
     - The grid jobs did not depend on the record, so a slew added by
       ``make grids`` left every grid job as it was.
     - medium
     - Each cell's description file depends on the record, and is
       rewritten only when the cell's part changes.
     - ``make -n`` after ``make grids``.
   * - R82
     - A refinement that starts from the recorded grid can never drop a
       slew that an older netlist needed.
     - low
     - Refinement starts from the kit's index (and slews added with a
       reason) and takes the grid job's values as searched, so a recorded
       slew costs nothing when it joins again and drops out when it does
       not.
     - ``tests/test_grids.py``.
   * - R83
     - The constraint gate never removed a table's old result file, so a
       run that failed before writing left an older pass in place for the
       report.
     - medium
     - The gate removes each table's file before its run.
     - ``chelta check constraints``.
   * - R84
     - A latch's setup is timed from its data edge, which the stimulus did
       not allow for (review R1).
     - medium
     - A setup or hold edge may name its launching pin, the related pin by
       default. dlxtp_1's D setup names D.
     - ``tests/test_constraint_stimulus.py``.
   * - R85
     - The output-holds rule of review R1 names the stored node's final
       rail as well as the output's glitch bound, and the search judges
       the output only.
     - low
     - Not fixed. By each cell's logic, a stored node that a late edge
       corrupts reaches the output through an open slave stage or latch
       before the run ends, 3 ns after the last edge. This was reasoned from
       the logic and not simulated.
     - The pending list.
   * - R86
     - dfrtp_4's D hold rise refinement stopped with "Timestep too small"
       a few attoseconds before the end of a step (CLK 0.01 ns, D 0.75 ns,
       Q=1 start), where ngspice reaches the end of the run in whole 5 ps
       steps. The same step run 5 ps longer stopped the same way, and
       1 ps or 2.5 ps longer ran through.
     - medium
     - A step that stops with that message is run once more, 2.5 ps
       longer, and judged up to its own end as before. A second stop fails
       the job.
     - ``tests/test_search.py`` (stalling session) and the dfrtp_4 D hold
       rise refinement job.
   * - R87
     - The gate judged a listed table from its stored grid result, and the
       writer wrote a table from its stored result, without asking whether
       that result was searched on the grid that the description now
       records. After ``make grids``, dfxtp_1's listed tables were still
       judged on their kit-grid results, because no library target needed
       their grid jobs.
     - high
     - A grid result whose axes differ from the description's grid for
       that edge is refused by the writer and the gate, which ask for the
       job to be run again.
     - ``tests/test_grids.py``.
   * - R88
     - Each job depends on its cell's whole description file, and the grid
       record is part of it, so recording a slew reruns every energy and
       hidden-power job of the cell, with the same results (dfrtp_4's
       constraint-free Liberty was byte-identical after the rerun).
     - low
     - Not fixed. The rerun costs about 10 CPU-minutes a cell.
     - ``make -n`` after ``make grids``.


18. Review of the constraint gate
=================================

A review of the constraint code read the gate, the search, the refinement
rule, the Makefile rules and the pending list, and ran mutations of the gate
in a scratch copy. An independent random draw (seed 1222, with its own decks
and bisection) scored 40 points on 20 written tables. Its findings are in
table 20, with those found while the repair was built. The repair changes
no part of the plan. It makes the code do what sections 4.1 and 10.1 of the
plan say, so no new review of the plan was held.

.. list-table:: Table 20. Findings on the constraint gate
   :header-rows: 1
   :widths: 5 37 9 27 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R89
     - The search returns the ramp wherever the ramp passes, and the middle
       grid slew of every pulse table lies on its ramp (dfxtp_1 CLK rise,
       0.5 ns, 833.3 ps), so the grid repeat compared the ramp with itself
       (0.000 ps on all seven pulse tables). The middle and last unseen
       points of all six sample pulse tables lay past the slew at which the
       width meets its ramp, so one point was judged.
     - high
     - The grid point of a pulse table is the middle slew whose stored
       width is above its ramp, and the gate fails when there is none. The
       three unseen points lie among the intervals below the first slew
       whose width meets its ramp. The rule left one or two intervals there
       on every sample table, so the three points share them rather than
       fall on one. A run that returns its ramp (within the
       search's 0.1 ps) is marked as on the ramp and is not judged, and a
       table with no judged unseen point fails. A width below its ramp is
       refused.
     - ``tests/test_constraint_gate.py`` (pulse cases) and
       ``chelta check constraints`` in ``make signoff-full``.
   * - R90
     - The halving count rounded the logarithm of the width up, so an
       interval split at a pulse's ramp corner counted as halved three
       times after one split and was never probed (dfxtp_1 CLK fall after
       0.09685 ns joined).
     - high
     - A halving counts only where an interval is split at its midpoint.
       The intervals are rebuilt from the kit's index, with at most one
       slew per kit interval joined elsewhere (the ramp corner), which
       starts both of its parts from zero. Slews that fit neither rule are
       refused. The pulse refinements were run again.
     - ``tests/test_search.py`` (split at a pulse corner) and the six
       sample pulse refinements of the build in table 5 of the method,
       which probed both sides of each corner and joined no midpoint.
   * - R91
     - The gate's core had no tests of its own. With the grid repeat
       computing the value less itself, or with only the first unseen point
       judged, every test still passed.
     - high
     - Tests with a stand-in run: a repeat of 0.49 and 0.51 ps, unseen
       errors just past 5 % and just past 2 ps, unequal errors in both
       orders, a miss at one unseen point only, a stored grid missing or
       not full, a search error. Each was checked against its mutation in a
       scratch copy.
     - ``tests/test_constraint_gate.py``.
   * - R92
     - ``make constraints`` and ``make signoff-full`` checked the grid record
       of all six cells, and three have no record, so both stopped before
       the gates. The committed constraint report named three cells, so it
       came from another command than the one the README named.
     - high
     - The record names the cells whose refinement it holds, and the
       Makefile takes that list as ``REFINED``. ``make constraints`` runs
       the refinement of those cells only, checks their record and writes
       the report of all six, the others' tables on the kit's index.
     - ``tests/test_grids.py`` and ``make constraints signoff-full`` on the
       build in table 5 of the method, which ran to its end.
   * - R93
     - The pending row of the refinement gave 4 rounds and 3024
       simulations, where the report showed 5 rounds and 5985 (dfrtp_4 D
       hold fall). The dfrtp_4 removal row was keyed differently from its
       exclusion.
     - medium
     - The row gives the figures of the build in table 5 of the method
       (up to 5 rounds and 3240 refinement simulations, dfrtp_4 D hold
       fall), and the key is the exclusion's.
     - ``tests/test_describe.py`` (every excluded item stands in the
       pending list by its own name).
   * - R94
     - An item left out for signoff's check that missed its own gate would
       have stood as a listed miss with no error written, and the reason
       was read from the project's list, not from the list the gate was
       given.
     - high
     - An item left out for signoff's check fails the gate when its own
       unseen points miss. The reason travels with the list that the gate
       is given.
     - ``tests/test_energy_gate.py`` and ``tests/test_constraint_gate.py``
       (each reason on a pass and a miss).
   * - R95
     - Of 40 random points on 20 written tables, the 16 on refined tables
       passed, and 7 of the points on the 12 tables that stood on the kit's
       3 by 3 index missed, three of them holds on the unsafe side (dlxtp_1
       D hold fall 11.357 ps in the table against 16.846 ps).
     - high
     - A table is written only after the rule has run on it. The 29
       tables of sdfxtp_2, edfxtp_1 and dlxtp_1 are left out with the
       reason ``grid`` and listed by name, with the draw's figure where it
       has one. The gate still runs them and reports them, and never fails
       on their value.
     - ``tests/test_describe.py`` (every table of an unrefined cell is left
       out) and ``chelta check constraints`` in ``make signoff-full``.
   * - R96
     - A pipe-mode step read ngspice's output with no limit, so a process
       that kept printing without its marker would hold the search and CI.
     - medium
     - A step that prints more than 20000 lines without its marker fails
       the job with its deck and step. A process that stops is a failure
       already. A process that hangs silent is not caught by a count, and
       the batch-mode search of the next repair replaces the pipe.
     - ``tests/test_spice.py``.
   * - R97
     - The refinement rule lived in the gate's module and the search
       imported it, against the project's rule that the gates import the
       core and not the reverse. The grid jobs depended on the gate, so an
       edit to it reran every constraint search.
     - low
     - The rule and its verdict moved to ``chelta/refinement.py``. The grid
       jobs depend on the search code, and the refinement jobs add the rule
       and ``checks/limits.toml``. The gate modules and the reports are no
       dependency of any job. ``cli.py``, which holds the gate commands
       beside the job runner, still is.
     - ``make -n`` after an edit to ``chelta/checks/constraints.py``.
   * - R98
     - The removal table of dfrtp_4 had been left out for signoff's check
       on the kit's grid, and signoff had not seen the refined table. A
       probe library that carried the refined table (5 by 3) failed
       signoff's arcs check at CLK 500 ps and RESET_B 500 ps: the table gave
       481.9 ps and signoff's run still failed at 506 ps from the same
       state, with Q moved by its whole swing. Chelta's gate passes the same
       table (worst 2.62 %, 5.942 ps against 11.359 ps allowed, at CLK
       0.029 ns and RESET_B 0.037 ns).
     - medium
     - Not found, as R76. The table stays out with signoff's new figure as
       its error, and the gate now fails it if its own points miss.
     - A probe library written from the build in table 5 of the method with
       the item taken off a scratch copy of the list, and ``signoff run
       --only arcs``; the pending list.


19. Constraint search in batch mode
===================================

The repair of the constraint search follows the second part of the third
round of the shared review, whose rows S1 to S5 changed sections 4.1, 10.1
and 12 of the plan. Table 21 names the test or run that covers each of
them. Table 22 holds the findings made while the control block was built
and measured. The plan was not changed again, so no new review of it was
held.

.. list-table:: Table 21. Rows of the shared review on the constraint search
   :header-rows: 1
   :widths: 8 46 46

   * - Row
     - What was built
     - Test or run
   * - S1
     - Where a pulse midpoint's lower skew is at or below its ramp, the
       upper skew alone decides, and an upper skew below the ramp joins
       without a run. The control block refuses a pulse shorter than its
       ramp with an error line.
     - ``tests/test_search.py`` (pulse decision with its lower skew on the
       ramp, and a control block patched to run 0.9 of the ramp, which must
       fail).
   * - S2
     - Each step prints its last time point and its stop. A run that ends
       short is run once more 2.5 ps longer and then refused. Any error,
       failed measurement, non-increasing PWL or checkvalid line in the log
       fails the job, and so does an ``alter`` of a missing source.
     - ``tests/test_search.py`` (reader with a short run, an error line and
       a failed measure line) and ``tests/test_spice.py`` (failed alter).
   * - S3
     - Every job records its CPU time, ``make timing`` sums it per target
       class and cell, and ``make check`` prints the wall time of each of its
       steps. The clock-nMOS fault builds dlclkp_1's GATE tables alone and
       judges only them. ``make`` uses every core unless ``-j`` is given.
     - The clean-clone CI run of 14ef515 pinned to 2 cores beside the
       six-cell build: 2450 s (its five faults 723 s, 1248 s before). That
       of 31e3adb on an idle machine: 1752 s. That of 4fd05a7, with the
       settled-state decks, beside the six-cell sign-off: 2362 s, of which
       characterisation 1003 s, pytest 138 s, the gates 232 s and signoff
       922 s (its five faults 878 s). Its job table is
       ``reports/timing_ci_tt.md``.
   * - S4
     - Two-skew midpoints, predicted brackets and a secant step on the
       delay. The constraint report gives the simulations per searched point
       and per midpoint, the processes and the CPU time of every table.
     - The build of 9dd1f33: the sample's 20 tables in 23,795 simulations
       against 45,702, nine of them at half or less. The settled-state
       build (table 5 of the method), whose refinement applies the rule to
       the recorded grid (R105): 20,246 simulations, 19 tables at half or
       less, and dlclkp_1 GATE hold_rising fall at 53 % listed
       (``search:half_simulations``).
   * - S5
     - Built by the repair of the constraint gate (table 20, R89): the pulse
       gate's unseen points lie below the slew at which the width meets its
       ramp.
     - The constraint gate on the whole library of the build of 9dd1f33:
       every pulse table judged three unseen points.

.. list-table:: Table 22. Findings on the batch-mode search
   :header-rows: 1
   :widths: 5 37 9 27 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R99
     - A number put into a command by ``$&`` keeps six significant digits.
       PWL times written that way moved a stand-in's crossing from
       1.0500123 ns to 1.05001 ns, and at 10 ns the rounding reaches the
       search's 0.1 ps.
     - high
     - Each step fills a vector with every PWL point of a source and hands
       the vector to ``alter`` whole. Stop times and measurement windows
       still pass through ``$&``, so a run's end is compared with its stop
       to a share of 1e-5, and the output's end value is read 1 ps before
       the stop.
     - ``tests/test_search.py`` (stand-in answers within 0.05 ps of the
       known boundary).
   * - R100
     - In the control language ``vector(n)`` holds 0 to n-1, not zeros, a
       vector of one element is a scalar that cannot be indexed, a ``let``
       of a new name made after a transient dies with ``destroy all``, and a
       failed measurement leaves any older vector of the same name in view.
     - high
     - Vectors are made as ``vector(n) * 0`` with one spare element. Every
       loop variable is made in the constants plot before the first run, no
       measured name ever is, and a failed measure line fails the job.
     - ``tests/test_search.py`` (every stand-in search).
   * - R101
     - The two-skew test decides a midpoint at the ends of its window,
       where the old rule compared the passing end of a full search, up to
       0.1 ps above the boundary. On dfxtp_1 D setup_rising rise three
       midpoints that the old rule joined lie within their window (old
       values 0.021, 0.014 and 0.029 ps past its upper end), so the refined
       grid lost the constrained slew 0.19375 ns.
     - low
     - None needed: both answers lie within the search's resolution, and
       the new one tests the rule's own bound. ``make grids`` records the
       grid that the new rule ends on.
     - The build of 9dd1f33 against the stored results of b7bfb6f: every
       grid point of dfxtp_1, dfrtp_4 and dlclkp_1 agrees within 0.107 ps.
   * - R102
     - A refinement round decided again every midpoint whose corners had
       not moved, which doubled the simulations of the first try on dfxtp_1
       D setup_rising rise.
     - medium
     - A midpoint keeps its decision while its window is unchanged, and
       only fresh decisions count in the report.
     - ``tests/test_search.py`` (a midpoint whose corners stay is not run
       again).
   * - R103
     - A refinement job needs the decisions of a whole round before it can
       search the lines that join, so it cannot run as one process as the
       plan says.
     - low
     - The rule is applied to the recorded grid (R105), so on a grid that
       it accepts a refinement job is one process, the midpoint tests.
       Only a round in which a midpoint joins runs one process more for
       each phase and one for a pulse's ramp corners.
     - The build of 9dd1f33 (up to seven processes a refinement job), and
       the build named in the constraint report (one process in each of
       the 49 refinement jobs).
   * - R104
     - A width on its ramp is printed to six digits, so it could read up to
       0.0005 ps below its ramp, and the stop check of that step then
       refused a pulse shorter than its ramp.
     - low
     - A printed width within the print's share of its ramp is taken as
       the ramp, in the stop check and in the stored value.
     - ``make constraints`` on dfxtp_1's CLK tables.
   * - R105
     - A midpoint decided next to the end of its window flips when its
       corners move by less than the search's 0.1 ps, and a grid job and a
       refinement job that search the same point may differ by that much.
       A second refinement from the recorded grids of the build of 9dd1f33
       ended on one slew fewer in 3 of 49 tables.
     - medium
     - The rule is applied to the recorded grid, the one that the grid job
       searched, and only adds slews, so a recorded slew never drops out
       and refining again ends on the same grid unless a midpoint now
       misses. A table's entry taken out of the record starts it again
       from the kit's index. A pulse whose kit interval already holds its
       ramp corner is not searched for another.
     - ``tests/test_search.py`` (a recorded grid refined again adds
       nothing, a recorded slew stays where its midpoint is now within, a
       recorded corner is not searched again), and ``make constraints`` on
       all six cells in the build named in section 20.

20. Settled state before each measured edge
===========================================

An independent off-grid draw found dfxtp_1's CLK to Q rise_power about
0.9 fJ high at its largest load, because the measured clock edge came a
fixed 3 ns after the pulse that wrote the state, while the written output
was still settling into 162 fF. The energy gate could not see it, because
its direct runs used the same deck. Table 23 gives the finding and the
two that the repair brought up.

.. list-table:: Table 23. Findings on the settled state
   :header-rows: 1
   :widths: 8 42 8 26 16

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R106
     - With the measured edge 3 ns after the writing pulse, dfxtp_1's Q was
       still 3.75 mV off its rail and its load still drew 2.6 uA when the
       window opened at 162 fF, and rise_power read 39.38 fJ where an edge
       at 20 ns gives 38.43 fJ. Read again from the stored waveforms of the
       build of 9dd1f33, the same check stopped every clocked arc job of
       dfxtp_1, dfrtp_4 and sdfxtp_2 at its largest load (Q 2.8 to 4.0 mV
       off its rail), and edfxtp_1's at its middle loads (3.3 mV) and at
       0.5 fF (R107). With the new lead the rise_power at the largest load
       and the slowest clock fell by 1.19 fJ (dfxtp_1), 4.01 fJ (dfrtp_4),
       1.60 fJ (sdfxtp_2), 4.10 fJ (edfxtp_1) and 0.30 fJ (dlxtp_1 GATE),
       section 11 of the report.
     - high
     - The measured edge follows the writing pulse by 2 ns plus the
       settling time that already placed the next stimulus (2 ns plus 12
       drive time constants into the load), and at each window's opening
       every output must lie within 0.1 % of Vdd of its rail and the VPWR
       current under the window's closing threshold, or the job stops.
     - ``tests/test_measure.py`` (just inside and just outside each
       figure, in both senses, a missing or garbled input) and the energy
       gate's second simulation of dfxtp_1 at 0.0231 ns and 162.06 fF with
       the edge at 20 ns, within 0.1 fJ (``checks/limits.toml``).
   * - R107
     - The same check found edfxtp_1's supply at 54.9 nA 0.8 ns after the
       data's move, above the 52.9 nA threshold of its clock edge's window,
       and sdfxtp_2's at 5.5 nA 9.8 ns after the edges that wrote a hidden
       state, above the 5 nA floor.
     - medium
     - The data moves 2 ns before the first measured clock edge, not 1 ns,
       and a hidden edge comes 20 ns after its state is written, not
       10 ns.
     - The characterisation of every cell in the build named in the
       constraint report, in which no job stopped on the check.
   * - R108
     - A constraint step has no energy window, so its quiescence had no
       threshold, and a measure made inside the control block dies with
       ``destroy all`` before the step's line is printed.
     - medium
     - Each step measures the output and the VPWR current 0.2 ns before
       the earliest edge that its stimulus can place, and the current's
       greatest departure from then to the end, copies them into loop
       variables and prints them. Python judges them by the closing
       threshold that the departure sets.
     - ``tests/test_search.py`` (result lines with a garbled state or
       current, a step just inside and just outside each figure, the peak
       in either sense).
   * - R109
     - With the measured edges 2.04 ns after the prelude, a midpoint test
       of sdfxtp_2 SCE hold_rising fall in !CLK&!D&SCD&SCE&Q read
       29.41 nA at the opening against a closing threshold of 29.23 nA, and
       the refinement job stopped. Held preludes of every constraint state
       drew up to 32.7 nA 1.84 ns after the last writing edge, 15.2 nA at
       3.84 ns and 11.9 nA at 4.84 ns, and the smallest peak of any search
       step of that build set a threshold of 22 nA.
     - medium
     - The measured edges follow the prelude by 3 ns more than the lead
       rule gives.
     - The grid and refinement jobs of all six cells in the build named in
       the constraint report.
   * - R110
     - dlxtp_1 D setup_falling fall after GATE closed and reopened: the
       table was optimistic past the bound.
     - high
     - One history searched, the other checked once and searched where it
       fails; the larger written.
     - Fixed point in ``checks/limits.toml``.
