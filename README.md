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

## Cells

| cell | gate | structure | inputs | output | state |
|---|---|---|---|---|---|
| ncl_th22r_1 | TH22, reset to NULL | static | A B RESET_B | X | built |
| ncl_th23_1 | TH23 | static | A B C | X | built |
| ncl_th34w2_1 | TH34w2, A has weight 2 | static | A B C D | X | built |
| ncl_th23s_1 | TH23 | SMTNCL, sleep | A B C SLEEP | X | built |
| ncl_dregs_1 | dual-rail register bit, two SMTNCL1 TH22 rails with shared sleep devices | SMTNCL1, sleep | D0 D1 KI SLEEP | Q0 Q1 | built |

The other cells of the first release are listed in `signoff/pending` with the
reason each is open.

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
SLEEP and never be high together. `python3 -m ncl.register_check` holds each
rail at slow with KI low and its data input still high, where a missing
output-gated PMOS would let hold0 fight the feedback.

The switch level cannot see the internal node of a sleep cell float behind its
output header, so `python3 -m ncl.sleep_check ncl_th23s_1` raises SLEEP with
DATA at the inputs in ngspice at slow_1p08V_125C and requires the output low,
the internal node high and the supply current bounded. The leakage study
(doc/leakage.rst, `make leakage`) sets the devices that stand in for the
high-Vt devices of the MTNCL gates and measures each sleep cell asleep and
awake beside its static gate.

## Set-up

The project needs the tools of this machine's image on PATH: `signoff`,
KLayout, Magic, Netgen, ngspice, Icarus Verilog, Yosys, OpenSTA and
OpenROAD-flow-scripts (`$FLOW_HOME`), with the kit in `$PDK_ROOT/ihp-sg13g2`.
`signoff` is the project's sign-off: a run is signed off only when its last
line is `SIGNOFF PASS`. The generator runs on `python3`, which needs the
packages of requirements.txt (klayout and numpy; pytest for the tests). Another
interpreter is chosen with `make PYTHON=...`.

Build the library:

    make

`make` builds the views, extracts the cells with `signoff extract`, and
characterises them with ngspice for the Liberty files, the Verilog delays and
the datasheets. `make hysteresis` runs the switch-level testbench on the
extracted cells.

Run every test and the sign-off, as CI does:

    make check

CI installs the Python packages into `.venv` first (.ci/run) and then runs
`make check`, which prints the wall and CPU time of each stage and the list of
open items.

## Layout

| folder | contents |
|---|---|
| ncl/ | generator: entries, networks, placement and routing, views; characteriser; hysteresis testbench |
| ncl/blocks/ | generators of the routed blocks |
| spice/, lef/, verilog/, lib/ | committed views, written by the generator |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| flow/ | OpenROAD-flow-scripts configurations of the blocks |
| tests/ | pytest tests; inputs in tests/cases, planted faults in tests/faults |
| benches/ | hand-written ngspice decks that cross-check the characteriser and measure device leakage |
| doc/ | template, design review, leakage study, CI budget and datasheets |

Built files (GDS, extracted netlists, routed blocks) go to `build/` and are
never committed. `make update-views` copies freshly built views over the
committed ones after a change that moves them.
