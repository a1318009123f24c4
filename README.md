# ncl_sg13g2

NULL Convention Logic (NCL) threshold gates for the IHP SG13G2 process. The
cells sit in the kit's 3.78 um rows beside sg13g2_stdcell, so asynchronous
datapaths can be placed and routed with OpenROAD next to ordinary gates.

Each cell is generated from its entry in `cells.toml`. The function path
writes the behavioural Verilog and the Liberty state table from the entry
alone. The implementation path builds the transistor networks, places them in
two diffusion rows, routes them on a grid and writes the schematic, the layout
and the LEF abstract. The row template is read from the kit's own cells
(doc/template.rst). Each cell is then characterised in ngspice on the netlist
that `signoff extract` writes, at typ_1p20V_25C and slow_1p08V_125C, for the
Liberty tables, the Verilog delays and the datasheets in doc/cells, which set
every cell beside sg13g2_and2_1 and sg13g2_or2_1 characterised the same way.

The placer orders each diffusion row along paths through its own network and
aligns the two rows, and the router wires on GatPoly and Metal1 with short
upright Metal2 jumpers. A cell whose every placement at the narrowest width is
given up as hopeless is short of Metal1 tracks, which widening does not add.
Its NMOS and PMOS networks are then walked together, so that an NMOS and a
PMOS of one input share a poly column wherever the networks allow, and the
nets inside the cell wire on Metal2 in both directions beside Metal1. The pin
nets keep Metal2 to upright jumpers, so that the block router finds their pins
clear. ncl_th24_1 is the only cell of the library drawn that way, and its LEF
declares its inner Metal2 as OBS. The other
cells never meet that rule and are drawn as before (doc/design_review.rst,
paired placement).

## Cells

| cell | gate | structure | inputs | output | state |
|---|---|---|---|---|---|
| ncl_th22r_1 | TH22, reset to NULL | static | A B RESET_B | X | built |
| ncl_th23_1 | TH23 | static | A B C | X | built |
| ncl_th34w2_1 | TH34w2, A has weight 2 | static | A B C D | X | built |
| ncl_th23s_1 | TH23 | SMTNCL, sleep | A B C SLEEP | X | built |
| ncl_dregs_1 | dual-rail register bit, two SMTNCL1 TH22 rails with shared sleep devices | SMTNCL1, sleep | D0 D1 KI SLEEP | Q0 Q1 | built |
| ncl_th33_1 | TH33 | static | A B C | X | built |
| ncl_th44_1 | TH44 | static | A B C D | X | built |
| ncl_th24_1 | TH24 | static, networks walked together, Metal2 wiring | A B C D | X | built |
| ncl_th22ri_1 | TH22, inverting, reset to NULL (Y high) | static, output is the stored node | A B RESET_B | Y | built |
| ncl_mutex_1 | two-way MUTEX with a metastability filter | NAND latch and filter | R1 R2 | G1 G2 | built |

The other cells of the first release are listed in `signoff/pending` with the
reason each is open. signoff/ncl_core.toml signs off the first five cells and
the block sampler_core, signoff/ncl_sg13g2.toml every built cell and the block
sampler_full.

The output Y of ncl_th22ri_1 is the stored node N of the static TH22 itself,
driven by the set, reset and hold networks, and a small inverter makes the
internal X that gates the feedback devices. A buffered Y (a second inverter
after X) drew only at 7.68 um, against 4.32 um for this cell, so the cell has
the drive of its networks (datasheet doc/cells/ncl_th22ri_1.rst).

ncl_mutex_1 is a cross-coupled NAND latch whose node N1 low grants G1 and N2
low grants G2. Each grant's inverter takes its PMOS source from the other latch
node, so a grant rises only once the two nodes are a threshold apart, and both
grants stay low while the latch resolves. A request that meets the other grant
waits and takes its grant when the other request falls. The releasing grant's
fall and the waiting grant's rise come from separate stages, so both grants are
above VDD/2 together during the hand-over whenever the falling grant is the
slower of the two at its own load, as when it carries the heavier load. Both
arcs are in the Liberty (R1 fall to G1 fall and R1 fall to G2 rise, and the
mirror pair from R2). Requests that rise together may be granted to either
side: the Verilog model gives x there, and signoff's vectors for the cell leave
that step unjudged. Both requests sit at
the output end of their NAND's NMOS stack, so the schematic is balanced, but
the drawn cell is not: N1 carries about 2.0 fF of wiring against 1.3 fF on N2,
and R1 must rise 4 ps before R2 to win at typical and 6 ps at slow with the
race bench's 20 ps edges. Slower edges widen the offset: 8 ps at typical and
11 ps at slow with 500 ps edges, and 20 ps at slow with 2.5 ns edges. These
offsets come from sweeps of the request offset in 1 ps steps on the extracted
netlist, run by hand for the design and for design review X7, and not part of
CI.
A request must stay high until its grant has risen and while the grant is
held: one that falls while the latch resolves, or drops for a few tens of
picoseconds, can leave a runt pulse on a grant (design review X8). Near the
balance point the grant delay has no bound, as in every MUTEX.
The race bench (benches/mutex_race.sp) runs in `signoff run
signoff/ncl_sg13g2.toml` with the requests 1 ps apart in both orders, at both
corners and over 30 mismatch samples.

Besides `signoff`, every cell is held to the hysteresis rule by a switch-level
testbench. `python3 -m ncl.hysteresis` turns each extracted netlist into an
Icarus Verilog model of tranif switches with plain wires for the internal
nodes, drives every input-arrival order of tests/cases/hysteresis (written by
`python3 -m ncl.orders`), and checks the output after every input change: it
asserts when the weighted count first reaches the threshold and deasserts only
once every input is low, or while RESET_B is low. A sleep cell is driven with
every arrival order while awake, then SLEEP, then the inputs falling in every
order while asleep, and its output must fall only on SLEEP. Its awake
partial-NULL orders are checked against its function, which has no state
while awake. A floating node reads z and the output x, which counts as a miss.
Known misses are listed in tests/cases/hysteresis/misses.txt and on
signoff/pending; the list is empty.

The register bit is driven with the legal dual-rail orders (D0 or D1, never
both, with KI), and Q0 and Q1 must hold through a partial NULL, fall only on
SLEEP and never be high together.

Three ngspice benches run inside `signoff run` on the extracted cells, at both
corners, and print the figures that the spec rows of
signoff/ncl_core.limits.toml judge. None of them holds a limit.

| bench | command | cell | sequence |
|---|---|---|---|
| reset_th22r | `python3 -m ncl.reset_check` | ncl_th22r_1 | A and B rise while RESET_B is low, RESET_B rises, then falls with the cell holding DATA |
| sleep_th23s | `python3 -m ncl.sleep_check` | ncl_th23s_1 | A and B rise, SLEEP rises with them still high, SLEEP falls |
| sleep_dregs | `python3 -m ncl.sleep_check` | ncl_dregs_1 | as above with KI and D0, then with KI and D1 |
| hold_dregs | `python3 -m ncl.register_check` | ncl_dregs_1 | each rail set by Dr and KI, then KI falls first, or Dr falls first |

The sleep bench is there because the switch level cannot see the internal node
of a sleep cell float behind its output header. The hold bench covers the case
where a missing output-gated PMOS would let hold0 fight the feedback NMOS.
Outside signoff, each command runs at one corner of its own on
build/extracted/CELL.spice (`python3 -m ncl.sleep_check ncl_th23s_1 --corner
slow_1p08V_125C`), and `signoff sim signoff/ncl_core.toml sleep_th23s` runs a
bench as signoff does.

The leakage study (doc/leakage.rst, `make leakage`) sets the devices that
stand in for the high-Vt devices of the MTNCL gates and measures each sleep
cell asleep and awake beside its static gate.

## Set-up

Build the library:

    make

`make` draws the cells, extracts them with `signoff extract`, and
characterises them with ngspice for the Liberty files, the Verilog delays and
the datasheets. `make block` and `make block-full` route the sampler blocks,
and `make hysteresis` runs the switch-level testbench on the extracted cells.

The generator runs on `python3`, which needs the packages of requirements.txt
(klayout and numpy, and pytest with pytest-xdist for the tests). Where `python3` lacks them,
install them into a virtual environment and give make its interpreter:

    python3 -m venv .venv && .venv/bin/pip install -r requirements.txt
    make PYTHON=.venv/bin/python

The other tools must be on PATH, with the kit in `$PDK_ROOT/ihp-sg13g2` and
OpenROAD-flow-scripts in `$FLOW_HOME`. The library was built and signed off
with these versions:

| tool | version | used for |
|---|---|---|
| Python | 3.11, with klayout 0.30.12 and numpy | generator, characteriser, benches, tests |
| KLayout | 0.30.8 | PCell library in the editor; the kit's DRC deck, through signoff |
| signoff | 1.6c | `signoff extract` from the extract step of `make` on, and the sign-off |
| Magic | 8.3.629 | extraction and LVS, through signoff |
| Netgen | 1.5.321 | LVS, through signoff |
| ngspice | 45 | characterisation, benches, leakage study |
| Icarus Verilog | 13.0 | hysteresis testbench |
| Yosys | 0.69 | Liberty check, through signoff |
| OpenSTA | 3.1.0 | Liberty check, through signoff |
| OpenROAD and OpenROAD-flow-scripts | 26Q2 | routed blocks (`make block`) |

`signoff` is the project's sign-off, and a run is signed off only when its last
line is `SIGNOFF PASS`. Run every test and the sign-off, as CI does:

    make check

CI installs the Python packages into `.venv` first (.ci/run) and then runs
`make check`, which prints the wall and CPU time of each stage and the list of
open items. Each stage runs only once the one before it has passed:

| stage | builds | signs off | tests |
|---|---|---|---|
| 1 | the first five cells and the two kit cells they are compared with (`make core`), and sampler_core (`make block`) | `signoff run signoff/ncl_core.toml` | `pytest -m "not release"`, with every arrival order of the first five |
| 2 | the other cells, the Liberty files, Verilog models and datasheets of all (`make`), and sampler_full (`make block-full`) | `signoff run signoff/ncl_sg13g2.toml` | `pytest -m release`, with every arrival order of the other cells |

## Using the cells in a block

The cells sit on the kit's CoreSite (0.48 um by 3.78 um) and carry their own
substrate and well taps, so they need no tap cells. A block takes these views:

| view | file | note |
|---|---|---|
| abstract | lef/CELL.lef | read after the kit's technology LEF, sg13g2_tech.lef |
| timing and power | lib/ncl_sg13g2_typ_1p20V_25C.lib, lib/ncl_sg13g2_slow_1p08V_125C.lib | the state of a cell is a statetable |
| model | verilog/CELL.v | behavioural, with specify delays from the typical Liberty |
| layout | build/gds/CELL.gds | written by `make`, never committed |
| schematic | spice/CELL.spice | for the LVS of a block |

In OpenROAD-flow-scripts on the platform ihp-sg13g2, the views are added as in
flow/sampler_core/config.mk. The platform builds its Liberty lists from its
corner lists and ignores ADDITIONAL_LIBS, so each Liberty file must go on the
corner list as well:

    export ADDITIONAL_LEFS = $(wildcard $(NCL_HOME)/lef/*.lef)
    export ADDITIONAL_LIBS = $(NCL_HOME)/lib/ncl_sg13g2_typ_1p20V_25C.lib
    export ADDITIONAL_TYP_LIBS = $(ADDITIONAL_LIBS)
    export ADDITIONAL_SLOW_LIBS = $(NCL_HOME)/lib/ncl_sg13g2_slow_1p08V_125C.lib
    export ADDITIONAL_GDS = $(wildcard $(NCL_HOME)/build/gds/*.gds)

Pin access costs more on these cells than on kit cells of as many pins,
because they hold two to three times the devices and wire some nets on Metal2
(doc/budget.rst gives both per pattern). The flow runs pin access in global
route and again in detailed route. The second run can be left out, because
global route keeps the access points in its database, but an instance added
after global route (an antenna diode, for example) has none, and detailed
route then stops with DRT-0218. flow/sampler.mk therefore sets the option
together with flow/detail_route_access.tcl, which drops it while any signal
pin lacks an access point:

    export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access
    export PRE_DETAIL_ROUTE_TCL = $(NCL_HOME)/flow/detail_route_access.tcl

Each obstruction layer of a LEF carries the DESIGNRULEWIDTH of its widest
shape. The router then spaces to it as it would to the drawn metal, and its
pin access takes each rectangle alone, which costs less than half as much.

Yosys must read the Liberty files with `read_liberty -lib`. A plain
`read_liberty` stops on the statetables ("Missing function on output IQ of
cell ncl_th22r_1"). OpenSTA reads both files and times paths through the
cells, but it propagates no switching activity through a statetable output.
The internal and switching power of a threshold gate or register bit is
therefore zero unless the activity is set on its outputs, as in
`set_power_activity -pins u0/X -activity 0.1`.

## Cell entries

Each `[[cell]]` table of cells.toml describes one cell, and every field must
be given:

| field | type | values |
|---|---|---|
| name | string | the cell's name: a letter, then letters, digits or _ (ncl_th34w2_1) |
| kind | string | thmn, a threshold gate drawn by the PCell THmn; dreg, the register bit drawn by DREG; mutex, the MUTEX drawn by MUTEX |
| m | integer | threshold, 1 to the weight sum; 2 for dreg, 1 for mutex |
| n | integer | inputs, 1 to 4, named A to D; 2 for dreg and mutex |
| weights | array of integers | one weight of at least 1 per input, first input first ([2, 1, 1, 1]); [1, 1] for dreg and mutex |
| variant | string | static, smtncl or smtncl1; smtncl1 for dreg, static for mutex |
| reset | string | none, or null for a RESET_B input that forces NULL (static only); none for dreg and mutex |
| inverted | boolean | true for an inverted output Y, static gates of drive 1 only; false for dreg and mutex |
| drive | integer | 1 or more; drive 2 doubles the output inverter's fingers |

The tools that read the file (the generator, the Verilog, Liberty, datasheet
and arrival-order writers) check every entry first. A file with a bad entry,
or with an entry that a tool cannot build, makes each of them write nothing
and exit with 1. Every bad entry is listed on a line of its own that names the
file, the entry and the field, and a file that is no valid TOML is named with
the line and column of the fault.

## PCell library

The generator is also the KLayout PCell library ncl_sg13g2 (ncl/pcell.py).
Its PCell THmn draws a threshold gate from its parameters, DREG draws the
register bit and MUTEX the MUTEX. The build places every entry of `cells.toml` through its PCell,
flattens it into a cell named after the entry, and writes the GDS, the LEF
and the schematic from that one drawing.

| parameter | PCell | values |
|---|---|---|
| m | THmn | threshold, 1 to the weight sum |
| n | THmn | inputs, 1 to 4 |
| weights | THmn | comma-separated integers of at least 1, first input first (2,1,1,1), or empty for all 1 |
| drive | THmn, DREG, MUTEX | output inverter fingers, 1 or more; 1 for MUTEX |
| variant | THmn | static, smtncl or smtncl1 |
| reset | THmn | none, or null for RESET_B |
| inverted | THmn | inverted output Y |
| entry_name | THmn, DREG, MUTEX | cell name, or empty for the library's name (ncl_th34w2_1) |

Drive 2 doubles the output inverter's fingers. A cell of a drive above 1 tries
widths up to four sites further for each drive step, within a budget of 2000
router rounds: ncl_th22r_2 routes at 5.28 um and ncl_th23_2 at 9.6 um, and
both passed `signoff run --only drc,lvs,lef` on a scratch configuration, run once outside CI.
No drive-2 cell is in the library yet.

The parameters pass the same check as an entry of `cells.toml`. A set that
the check refuses, or that the generator cannot draw, gives an empty cell that
carries the message alone as a text on KLayout's error layer. An unnamed set
is named in it by its parameters (m=0, n=4, weights=2,1,1,1, ...).

To use the library in the KLayout editor, start KLayout with PDK_ROOT set, the
kit's layer properties and the registering script, from any folder:

    klayout -e -l $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp -rm /path/to/ncl_sg13g2/klayout/ncl_sg13g2.py

or link that script into `~/.klayout/pymacros/`, where it runs at every
start. The script puts the repository on KLayout's Python path and registers
the library. KLayout 0.30.8 on this machine embeds Python 3.13 with tomllib
and numpy, which the generator needs. THmn, DREG and MUTEX are then found under the
library ncl_sg13g2 when an instance is placed. Both ways were run in batch
mode (`klayout -b -rm ...` in tests/test_pcell.py, and the link with
`klayout -zz`).

The editor waits while a cell is drawn, with no progress shown. ncl_th22r_1
takes about one CPU second, ncl_th34w2_1 took 99 CPU s in `make views` and
ncl_th24_1 295 CPU s over both passes on a loaded machine. A legal set that routes
on neither pass keeps the editor busy until both budgets are spent, which
took 130 to 530 CPU s per gate in the last sweep, before the message appears.

`python3 -m ncl.sweep` draws every threshold gate of the NCL gate set with up
to four inputs through THmn, once static and once as SMTNCL1, and writes
doc/pcell_sweep.rst. It runs outside CI, in about 45 minutes with four
workers. In its last run 23 of the 48 gates routed, 16 static and 7 SMTNCL1,
10 of them on the second pass. TH34, TH24w2, TH44w2, TH44w22, TH54w22,
TH34w32, TH44w322 and TH54w322 stop among the static gates, and 17 of the
SMTNCL1 gates stop, so not every legal parameter set draws yet.

## Layout

| folder | contents |
|---|---|
| ncl/ | generator: entries, networks, placement and routing, views, PCell library; characteriser; hysteresis testbench |
| klayout/ | script that registers the PCell library in KLayout |
| ncl/blocks/ | generators of the routed blocks |
| spice/, lef/, verilog/, lib/ | committed views, written by the generator |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| flow/ | OpenROAD-flow-scripts configurations of the blocks |
| tests/ | pytest tests; inputs in tests/cases, planted faults in tests/faults |
| benches/ | hand-written ngspice decks that cross-check the characteriser and measure device leakage |
| doc/ | template, design review, leakage study, CI budget, PCell sweep and datasheets |

Built files (GDS, extracted netlists, routed blocks) go to `build/` and are
never committed. `make update-views` copies freshly built views over the
committed ones after a change that moves them.
