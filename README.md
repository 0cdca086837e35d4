# Chelta

Chelta characterises the sequential cells of sky130_fd_sc_hd in ngspice and
writes Liberty models of them that OpenSTA and Yosys read. The six cells of
the set (dfxtp_1, dfrtp_4, sdfxtp_2, edfxtp_1, dlxtp_1 and dlclkp_1) are built
at tt. dfxtp_1, dfrtp_4 and dlclkp_1 are the CI sample, and dfxtp_1 is also
built on the kit's plain SPICE. Every number in a
written table comes from Chelta's own ngspice runs on the netlist of record,
which is the kit layout extracted by `signoff extract` with capacitance only.
Internal energy follows the split of the reference thesis (Characterisation
and layout of a low-power differential C²MOS flip-flop, sections I.2.1 and
IV.7.1). The thesis's short-circuit term (section I.2.2) and the load-aware
correction are set against the measured short-circuit energy of each cell's
output stage, copied out of the netlist and driven by its own ramp, in
`reports/energy_tt.md`.

## 1. Set-up and use

Two commands do all the work on a fresh machine.

| Command | Result |
|---|---|
| `make lib` | the tt library of all six cells in `build/full/lib/tt/`, the CI sample's in `build/lib/tt/` and the plain one in `build/plain/lib/tt/` |
| `make check` | the sample's and the plain library, the output-stage jobs of the energy method (`make stages`), every test (`pytest`), the Yosys mapping gate, the energy and constraint gates (`chelta check energy`, `chelta check constraints`) and the fixed constraint points of `checks/limits.toml` on the committed files, `signoff run` on the sample, the plain library and the committed files, and the reports in `build/reports/` |

Both create the Python environment in `.venv` first (`make venv`) and use
every core that `nproc` counts unless `-j` is given. `make check` runs its
steps (`characterise test map gates timing signoff report`) one after
another and prints the wall time of each, and `make timing` writes the CPU
time of every job by class and cell to `build/reports/timing_tt.md`.
`.ci/run` is the CI entry. It installs the system packages it needs, then
calls `make check` and prints the step times and `signoff/pending`.

`make signoff-full` signs off all six cells before a release and at every
review. It builds the whole library and every output stage, runs the energy
gate on each cell against the whole library and then `signoff run
signoff/chelta-full.toml`. The per-cell files under `lib/tt/` are copies of
`build/cells/tt/` from such a run, and CI signs them off merged
(`signoff/chelta-committed.toml`), because OpenSTA warns on a second library
of the same name.

`make constraints` runs the setup, hold, recovery, removal and pulse-width
searches and writes `build/reports/constraints_tt.md`. Each search runs in
the control block of one `ngspice -b` deck. Every start state is reached
by two histories, from the operating point and after one more clock pulse
that closes each latch on its stored level and opens it again, and the
table takes the larger value. Each table has a grid job, which
searches the kit's constraint index plus the slews recorded in
`cells/constraint_grids.toml`, and a refinement job, which applies the
midpoint rule to that grid, decides each midpoint by two skews and searches
every line that joins. The rule only adds slews to the recorded grid, so
applying it again ends on the same grid unless a midpoint now misses, and a
table's entry taken out of the record starts it again from the kit's index.
The record's `cells` list names the cells whose tables have been through the
rule (all six). `make constraints` runs their refinement jobs and fails
while the record differs from them, and `make grids` writes the record
again. A table whose unseen points miss the bound is left out and listed in
`cells/excluded.toml`. CI searches the recorded grids of dlclkp_1 alone and
gates them. Its dfxtp_1 and dfrtp_4 are written without constraint groups,
because a refined table costs several CPU-minutes.

## 2. Tools

The machine image provides the tools below, which are used where they lie.

| Tool | Use |
|---|---|
| ngspice 45 | every simulation, one thread per process, in batch mode; a constraint search runs in the deck's control block |
| `signoff` | the project's sign-off: extraction, Liberty reading by OpenSTA and Yosys, kit medians, arcs against fresh ngspice runs, rebuilt views and planted faults |
| Yosys | mapping gate (`make map`) |
| OpenSTA (`sta`) | reads every written Liberty inside `signoff run` |
| Magic | extraction inside `signoff extract` |
| sky130A PDK in `$PDK_ROOT` | models (`libs.tech/combined/sky130.lib.spice`), kit Liberty header and indices, LEF area, kit SPICE |

`signoff` is a tool the project needs. Its last line is the verdict, and only
a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failed item stands in `signoff/pending`.

The Python packages are numpy, scipy, lmfit, liberty-parser, matplotlib and
pytest, all served by PyPI under these names.

No model is played back in ngspice. The specification asks for playback only
of a model that neither OpenSTA nor Yosys reads, and every model that Chelta
writes is a Liberty file that both read inside `signoff run` (its liberty
check) and that Yosys maps in `make map`.

## 3. Layout

The repository holds one kind of file per folder.

| Folder | Contents |
|---|---|
| `chelta/` | kit access, cell descriptions, deck rendering and ngspice runs, measurement, output-stage devices, the stage copy and its short-circuit energy, the thesis's term and its load-aware fit, Liberty writer, table lookup, kit power comparison, reports |
| `chelta/checks/` | the project's own gates (energy and constraints at unseen points, Yosys mapping) |
| `checks/` | `limits.toml`, the specification's bounds for those gates and the edge check's own figure |
| `decks/` | SPICE deck templates, one per kind of measurement |
| `cells/` | cell descriptions, written from the kit's Verilog models, `constraint_grids.toml`, generated by `make grids`, and `excluded.toml` |
| `signoff/` | sign-off configurations and the pending list |
| `lib/tt/` | committed per-cell Liberty, generated by `make lib`, and in `sample/` the CI sample's dfxtp_1 and dfrtp_4 as CI writes them, without constraint groups |
| `reports/` | `tt.md`, `energy_tt.md` and `kit_power_tt.md`, generated by `make signoff-full report REPORT_CELLS="..." REPORT_BASE=REV` with all six cells on a clean build, where REV names the commit whose `lib/tt/` the change section of `tt.md` compares with, `constraints_tt.md`, generated by `make constraints` in the same build, `timing.tt.csv`, the timed CI runs that `tt.md` reads, and `timing_ci_tt.md`, the `build/reports/timing_tt.md` that `make check` wrote in the timed 2-core CI run of a5f95d5 |
| `designs/` | Verilog for the mapping gate |
| `doc/` | method and design review |
| `tests/` | pytest modules, `cases/` (inputs written here), `fixtures/` (files from elsewhere), `faults/` (planted test bugs) |

## 4. Open items

`signoff/pending` lists every cell, arc, gate, fault and phase-2 item of the
specification that is not built yet, one row each with its reason, and every
unmet figure with its measured value. No release is cut while it holds a row.
