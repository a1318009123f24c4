Design review
=============

Reviewers who had no part in a design try to break it with concrete failing
cases before it is built. Each finding below names the failing case, its
severity, the fix (or the reason for none) and the test or run that covers it
now, or the part of the work that will add that test. Findings R1 to R9 are
those of the review of the library's plan, T1 to T6 those of its second round
and U1 to U5 those of its third.
Findings M1 onwards are those of the review of the Metal2 jumpers in cell
wiring, and H1 onwards those of the hysteresis testbench, the planted faults
and the generator changes that came with ncl_th34w2_1. Findings S1 onwards are
those of the review of ncl_th23s_1, the first sleep cell, and of the leakage
study that chose its devices, and D1 onwards those found while the register
bit ncl_dregs_1 was prepared on its pre-layout schematic. Findings C1 onwards
are those of the cheaper characteriser, P1 onwards those of the PCell library,
V1 onwards those of the release cells and the staged sign-off, X1 onwards
those found while the MUTEX was built, and Y1 onwards those of the paired
placement and Metal2 wiring.

Plan
----

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Reset drawn as a series PMOS and a parallel NMOS on N. With RESET_B
       high the NMOS holds N low and X sticks at 1; with RESET_B low nothing
       pulls N high, so every register bit powers up holding DATA.
     - high
     - A PMOS from VDD to N and an NMOS in the shared VSS leg of set and
       hold1, both gated by RESET_B.
     - the reset_th22r rows of signoff spec on the extracted ncl_th22r_1 at
       both corners (RESET_B low holds N high and X low with A and B high;
       RESET_B high releases it); ``tests/test_reset.py`` runs the bench on a
       copy with the devices swapped (tests/faults/th22r_reset_swapped.patch),
       whose X and N figures must fall outside their rows; signoff logic on
       ncl_th22r_1
   * - R2
     - SMTNCL1 with only the feedback NMOS: in ncl_dregs_1, KI falling while
       D is still 1 leaves hold0 and the feedback NMOS both on, so N goes to
       VDD and Q drops, or N sits at 0.20 V drawing 30 uA.
     - high
     - The output-gated PMOS in series with hold0, as the MTNCL paper
       (section 3.1) adds two devices.
     - the hold_dregs rows of signoff spec on the extracted ncl_dregs_1 at
       both corners (KI falling with Dr high, and Dr falling with KI high:
       Qr held above 0.9 VDD, the other rail low, the supply current under
       100 nA) and the [[fault]] dregs_hold_gate_shorted, which fails
       dregs_hold_ki_first; the hysteresis testbench's KI-first NULL orders
   * - R3
     - In SMTNCL and SMTNCL1, DATA arriving while asleep turns hold0 off with
       the foot off, so N floats; raising SLEEP with the set inputs high left
       X at 0.54 V at slow with 0.1 mA through the output stage.
     - high
     - A keeper from VDD to N gated by the inverted SLEEP holds N high in
       sleep. It is two stacked minimum-length PMOS, the leakage study's
       substitute for a long device (doc/leakage.rst).
     - the sleep_th23s and sleep_dregs rows of signoff spec at both corners
       (SLEEP raised with DATA at the inputs: the output below 10 % of VDD,
       N, or N0 and N1, at or above 0.9 VDD, the supply current bounded from
       20 ns to 50 ns after SLEEP), the [[fault]] th23s_no_keeper, which
       fails th23s_sleep_n_held, and the [[fault]] dregs_no_keeper, which
       fails dregs_sleep_n_held; the hysteresis testbench's sleep orders;
       signoff logic at slow
   * - R4
     - One function per m, n and weights: SMTNCL drops X on a partial NULL
       while awake, SMTNCL1 holds X until sleep and the static gate until
       every input is low, so one model fails two of the three.
     - high
     - The function path reads variant, reset and inversion.
     - ``tests/test_function.py`` and ``tests/test_verilog.py`` for all three
       structures; signoff logic on ncl_th23s_1, and on the SMTNCL1 cells when
       they are built
   * - R5
     - signoff/adder.toml of kind analog with typical and slow corners only
       is refused by ``signoff validate``, so CI stage 3 always fails.
     - high
     - The fast corner is added to the adder's limits, with a stretch row
       there.
     - ``signoff validate signoff/adder.limits.toml`` passes on the locked
       file
   * - R6
     - The output PMOS leaks alike asleep and awake, so the idle ratio of
       the ECII adder is near 1 and the middle-stage fault moves it by 5 % at
       typical and -0.2 % at slow.
     - high
     - The idle bench prints a flushed flag, which the fault breaks; the
       leakage study budgets an output-stage sleep header.
     - to come with the adder: its idle bench on both builds and the fault
       adder_mid_sleep_tied
   * - R7
     - signoff logic drives both MUTEX requests together, where the winner
       depends on numerical noise.
     - medium
     - ncl_mutex_1 gets vectors that raise the requests one at a time and
       mark the tie as not judged; the race bench judges the tie.
     - to come with ncl_mutex_1: the race bench rows
   * - R8
     - 7,742 transients at 0.5 s to 1.2 s each, with the routes, exceed a
       60-minute CI on 2 cores; ngspice also took two threads.
     - high
     - A budget in CPU minutes; many grid points per ngspice process; one
       thread per run; stage times printed by CI.
     - stage times printed by ``.ci/stages``; doc/budget.rst with the
       measured characterisation time per cell and corner and the projection
       for twelve cells
   * - R9
     - The TH23 B to X rise is 25 % to 40 % slower with A high than with C
       high, and leakage differs 1.5 to 1.8 times between the two held
       output states.
     - low
     - Slowest side state per arc, and the output state in every leakage
       ``when``.
     - signoff arcs, which checks each table against the slowest side state
       its arc allows and three leakage states; the characteriser's side
       state search is in ``tests/test_characterise.py``

Plan, second round
------------------

A second review of the plan covered the acceptance of the first five cells:
the hysteresis testbench, the planted faults, the sleep cells and the CI
budget. The reviewer worked cases with its own Icarus and ngspice decks.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - "Remove the device" has two readings. Dropping the feedback leaf from
       the TH23 tree makes networks.series() join its neighbours, which
       shorts the device: 51 of 52 orders miss, the first on a rising step,
       so the partial-NULL case never catches it. A deleted output-gated PMOS
       in ncl_dregs_1 leaves a clean DC state, and only a short reproduces
       R2.
     - high
     - Each planted fault says whether it is an open or a short. The TH23
       feedback NMOS is deleted as an open (it leaves the schematic and its
       channel leaves the diffusion, and the hold1 devices keep their own
       node). The R2 fault replaces the PMOS by a wire (D3).
     - the [[fault]] th23_no_hold1_feedback, whose command requires the first
       miss on a falling step with an input still high and no miss on a
       rising step; ``tests/test_faults.py`` checks the device count, the
       node and the cut diffusion of the patched cell; the [[fault]]
       dregs_hold_gate_shorted
   * - T2
     - With an output-stage sleep header, deleting the R3 keeper is
       invisible: X stays at 2.6 uV with 18.8 nA at slow, while N sits at
       -0.19 V, and 52 Icarus orders show no miss.
     - medium
     - If the leakage study keeps both the header and the keeper, the R3
       bench also requires N at or above 0.9 VDD after SLEEP. If it drops the
       keeper, the R3 fault shorts the header instead. The study kept both.
     - the row th23s_sleep_n_held and the [[fault]] th23s_no_keeper, which
       fails it with N at -20.0 % of VDD at typical; the switch-level sleep
       orders do not see the missing keeper, as this finding says
   * - T3
     - An SMTNCL TH23 awake misses the plain hysteresis rule in 48 of 52
       orders, each once the count falls below the threshold, so listing
       them would block every release of a cell built as specified.
     - medium
     - The testbench holds each cell to the rule of its structure, read from
       the function path. An SMTNCL cell's awake partial-NULL orders are
       checked against its function and counted apart. SMTNCL1 is refused
       until its rule comes with its cell.
     - the hysteresis report of ncl_th23s_1 (104 orders, 0 misses, 48 of 52
       awake orders outside the plain rule) and ``tests/test_hysteresis.py``,
       with two hand-edited netlists that must miss
   * - T4
     - The budget projection used 63 CPU s per input pin at both corners, but
       a fresh copy measured 114, so the release projects to about 158 CPU
       minutes.
     - medium
     - The characteriser must become at least 5 times cheaper, and the adder
       rows must be measured on a stand-in transient first.
     - doc/budget.rst with the run of this work; the open row plan:budget
       stays on signoff/pending
   * - T5
     - A zero-delay switch model of a cell with a gate moved to N oscillates,
       so vvp never finishes.
     - medium
     - Every switch gate goes through a unit delay, each input change gets a
       fixed settle window whose last half must be quiet, and the run has a
       fixed final time. Reaching it fails the run.
     - ``tests/test_hysteresis.py`` (an oscillating netlist fails by the
       count bound)
   * - T6
     - The generator was still routing a mutated TH23 network after 13
       minutes, because it tried 8 placements at each of 7 widths with up to
       60 router rounds each.
     - medium
     - A cell has a budget of router rounds (700) over all its tries, and
       stops with the tries, the rounds and the widths it reached. A try also
       ends after 12 rounds without progress.
     - ``tests/test_layout.py`` (a budget one round short fails with the
       counts); the generation time of every cell and fault build in
       doc/budget.rst

Plan, third round
-----------------

A third review of the plan covered the placer for four-input gates, the
benches in signoff, the configurations and the budget. The reviewer worked
cases with the project's network code, its own ngspice decks on the extracted
ncl_dregs_1 and ncl_th22r_1, and ``signoff validate``. The locked limits were
changed for every finding below.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - U1
     - The first five cells' acceptance ran in pytest in the last stage, so a
       later stage that fails (then, a missing signoff/ncl_sg13g2.toml) stops
       ``make check`` before it runs.
     - high
     - Each stage ends with the tests of its own part. Stage 1 builds the
       five cells and sampler_core, signs them off and runs their tests, the
       arrival orders among them, before any later stage starts.
     - the order of ``.ci/stages`` (1-library, 1-block, 1-signoff, 1-tests),
       printed in the CI log
   * - U2
     - The adder stage was budgeted at 60 CPU minutes, but the plan's own
       figures give 90 to 140, and the release 200 to 250.
     - medium
     - The adder stage is restated at about 90 CPU minutes and the release
       at about 215. The fast stretch row of the sum bench is dropped, and
       the tolerance comparison is a bench of its own at slow only.
     - the locked adder limits (no fast row; the adder_tolerance rows at
       slow); doc/budget.rst; the rows stay on signoff/pending until the
       adder is built
   * - U3
     - The adder's SMTNCL1 cells (ncl_th23s1_1, ncl_th34w2s1_1) were in no
       configuration, so they would get no DRC, LVS, logic, Liberty,
       abutment or sleep check, while ECII gives exactly these cells DATA
       while asleep.
     - high
     - The release configuration lists every cell of cells.toml, its routed
       block holds every cell, and the locked release limits hold sleep rows
       for both cells.
     - the sleep_th23s1 and sleep_th34w2s1 rows of the locked release
       limits, on signoff/pending until the cells exist
   * - U4
     - A row that held every internal node at or above 0.9 VDD fails a
       correct ncl_dregs_1: asleep with D0 and KI high the shared foot sits
       at 68 % of VDD at typical and 67 % at slow. A supply row with no
       window has no value: its mean was 13.9 nA to 25 ns and 1.15 nA to
       2 us at slow.
     - medium
     - The rows name the node (N, or N0 and N1) and the window (20 ns to
       50 ns after SLEEP rises).
     - the sleep bench, which probes N, or N0 and N1, and averages the supply
       over that window; ``tests/test_sleep_check.py`` checks the window; the
       rows dregs_sleep_n_held and dregs_sleep_supply at both corners
   * - U5
     - Correct sums and switching counts saturate, so a second simulation
       that compares them cannot catch a simulator tolerance that doubles a
       handshake or wakes a stage early.
     - medium
     - The tolerance bench prints the time of every Ko, sleep and
       register-output edge of the longest-carry pairs at both tolerances at
       slow, and its rows require the same order and a shift within 5 %.
     - the adder_tolerance rows of the locked adder limits, on
       signoff/pending until the adder is built

A random draw of 20 single-device faults (open, short, or a gate moved to
another net) on the extracted ncl_dregs_1 (seed 20261224), each judged by the
hysteresis testbench and then by the hold bench, left 7 uncaught. Three of
them remove or mis-gate a keeper device of rail 1 (X17 or X19 of the
extracted netlist opened, or the gate of X19 moved to n1), so N1 floats with
SLEEP, D1 and KI high, where no bench looked. With the sleep bench on
ncl_dregs_1, each of the three gives an n_asleep_pct outside its row at both
corners: -22.5 % and -21.8 % of VDD for X17 opened, -22.4 % and -21.6 % for
X19 opened, and 63.1 % and 57.8 % for the gate moved, at typical and slow
(``python3 -m ncl.sleep_check ncl_dregs_1`` on hand-edited copies, run once
outside CI). Of the other four, three short one device of a two-high leakage
stack, which shows only in leakage, and one removes the sleep pull-down of
Q1, which the keeper and the output inverter back up, so Q1 only falls
slower. No bench catches these four. The same draw on ncl_th23s_1 (seed
20261223) caught 15 of 20 at switch level and the other 5 with the sleep
bench.

Metal2 jumpers in cell wiring
-----------------------------

A first grid router on GatPoly and Metal1 alone could not route ncl_th22r_1
even at 14 sites, because N and X, which have contacts in both diffusion rows,
must cross the channel tracks of the input nets. The change lets a crossing use
a short upright Metal2 jumper through Via1, declared as OBS in the cell's LEF,
and places the rows against the channel. A reviewer who had no part in the
change tried to break it before it was built.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - M1
     - With the PMOS row's bottom edge at 2.23 um, the 1.12 um output PMOS
       ends at 3.35 um, 0.25 um inside the pSD edge at 3.60 um; the kit's deck
       reports pSD.i (0.30 um) on a redrawn inverter and on ncl_th23_1.
     - high
     - The PMOS row starts at 2.145 um. The generator refuses a PMOS gate
       above 3.30 um and an NMOS gate below 0.48 um (pSD.i, pSD.j).
     - signoff drc on both cells; ``tests/test_layout.py`` with a device
       just past each limit
   * - M2
     - The cell's own Metal2 ran over input pins, so no Via1 could land:
       OpenROAD stopped with DRT-0073 on ncl_th22r_1/RESET_B, ncl_th23_1/A and
       ncl_th23_1/B in sampler_core; a 48-instance probe failed on pins at the
       0.06 um track offset only.
     - high
     - Every signal pin has a Metal1 bar 0.29 um wide, which holds a Via1 with
       its enclosure, and no Metal2 of any net may come within 0.21 um of the
       landing pad over it. Metal2 costs four times Metal1 upright and twelve
       times sideways, so it stays a short upright jumper.
     - signoff routed on sampler_core, which places every cell at all seven
       Metal2 track offsets in both row orientations; ``tests/test_sampler.py``
       checks the offsets in the flow's placement log
   * - M3
     - The ihp-sg13g2 platform builds its Liberty list from
       ADDITIONAL_TYP_LIBS, ADDITIONAL_SLOW_LIBS and ADDITIONAL_FAST_LIBS and
       ignores ADDITIONAL_LIBS, so Yosys stops with the cell not part of the
       design.
     - low
     - Every block configuration sets ADDITIONAL_TYP_LIBS as well.
     - the sampler_core route in CI stage 1
   * - M4
     - Port labels were placed at the centre of an L-shaped piece's bounding
       box, off the metal, in five of six ports of ncl_th23_1.
     - medium
     - Each label goes at the centre of the largest rectangle of its piece.
     - signoff lvs and lef on both cells
   * - M5
     - ncl_th22r_1 failed to build in 55 of 56 tries on Metal1 pieces below
       the kit's 0.09 um2.
     - medium
     - The router's finishing step joins close shapes of one net and grows
       short pieces; a spot where neither fits is treated as a shared point,
       so routing goes on until it fits.
     - signoff drc on both cells; ``tests/test_layout.py``

Hysteresis testbench, planted faults and generator changes
-----------------------------------------------------------

ncl_th34w2_1 came with the switch-level hysteresis testbench, the planted
faults of the TH23 hold1 feedback device and of the TH34w2 weight, a budget
of router rounds and new fills in the router's finishing step. A reviewer who
had no part in them tried to break them. Rows H1 to H5 are its findings, and
the rows after them are weaknesses found while the work was done.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - H1
     - A switch passes a full level either way. Of 1,924 single-device faults
       on the three extracted cells, 28 moved drains passed with no miss, and
       some of them fail in ngspice: ncl_th23_1 with the drain of a set NMOS
       moved from N to the hold0 node pn3 leaves X at 0.18 V after A and B
       rise at slow; ncl_th22r_1 with the RESET_B PMOS draining into the set
       node nn1 holds X at 0.99 V during reset.
     - medium
     - The converter refuses a net that joins NMOS and PMOS channels unless
       it drives a gate or is a port, because only a stage output may join
       both kinds in these structures.
     - ``tests/test_hysteresis.py`` (a hand-written TH23 with that drain
       moved fails); the two cases above, run by hand on edited copies of the
       extracted netlists, fail with the same message
   * - H2
     - Known misses were listed by cell and order, so a second fault in an
       order that already missed went unseen: with the hold1 cut listed, an
       open set device added 32 rising-step misses and the test still
       passed.
     - medium
     - A listed miss names the cell, the order, the step and the output
       seen.
     - ``tests/test_hysteresis.py`` (a set device opened on top of the hold1
       cut gives new misses in listed orders)
   * - H3
     - A GatPoly fill centred on a 45 nm overlap of two shapes leaves an
       85 nm neck (Gat.a), and the finishing step reports no spot, so only
       the sign-off DRC would find it. 400 random cases gave 33 such errors.
     - medium
     - A fill is kept only where it leaves no neck under the layer's width
       by the deck's own (Euclidean) measure, and a fill across the whole
       span of both shapes is tried next. The finishing step also measures
       every net's width and returns a neck as a spot, so routing goes on.
     - ``tests/test_layout.py`` (the reported case is filled across both
       shapes, a fill that would leave a neck is refused, a neck is a spot);
       signoff drc on every cell
   * - H4
     - An internal net named last_change collides with the model's own
       variable, and the bench does not compile.
     - low
     - The converter refuses that name with a message.
     - ``tests/test_hysteresis.py``
   * - H5
     - An upper-case subckt name (.SUBCKT NCL_TH23_1) was refused, although
       SPICE names are not case-sensitive.
     - low
     - Subckt names are compared in lower case.
     - ``tests/test_hysteresis.py``
   * - W1
     - A 15 nm notch on GatPoly in ncl_th34w2_1, made by three shapes of one
       net that the pairwise fills never see together (Gat.b).
     - high
     - The finishing step also fills the notches and gaps inside each net's
       merged shapes, or reports them as spots.
     - signoff drc on ncl_th34w2_1; ``tests/test_layout.py``
   * - W2
     - A GatPoly fill 50 nm from Activ in ncl_th34w2_1 (Gat.d), because the
       fills did not see the diffusion.
     - high
     - Every GatPoly fill keeps 70 nm from Activ.
     - signoff drc on ncl_th34w2_1; ``tests/test_layout.py``
   * - W3
     - signoff logic passes ncl_th23_1 without its hold1 feedback device
       (13 of 13 items in a faulted copy): the floating N keeps its charge
       for the length of each step in ngspice, so X holds.
     - medium
     - None in the cell. The switch-level testbench, where a floating node
       reads z, is the check that catches this fault.
     - the [[fault]] th23_no_hold1_feedback
   * - W4
     - The TH23 network with the feedback NMOS deleted before placement
       does not route within the budget (24 tries and 700 rounds, widths
       5.76 to 6.72 um, 383 CPU s), so the fault's build would fail.
     - medium
     - The fault deletes the device after placement, from the schematic and
       from the drawn diffusion, so its build keeps the clean cell's wiring
       (17 s). The router's weakness stays listed below.
     - ``tests/test_faults.py``
   * - W5
     - The README's ``make`` stopped on a fresh clone, because the block
       makefile was included above ``all`` and its target became the default
       goal.
     - medium
     - The block makefile is included below ``all``. CI runs ``make`` as the
       README gives it.
     - stage 1-library of ``.ci/stages``
   * - W6
     - The entry check refused m above n, so valid gates such as TH54w22
       could not be entered.
     - low
     - The bound is the weight sum.
     - ``tests/test_entries.py``; ``tests/test_function.py`` and
       ``tests/test_verilog.py`` check a TH54w22 against ABC + ABD
   * - W7
     - ncl_th34w2_1 routed only at its 13th try, after 384 router rounds and
       about 300 CPU s, and its weight-swapped copy (the planted fault) after
       630 rounds of the 700-round budget, because every failed try ran until
       it stalled and every round rebuilt its cost lists.
     - medium
     - The search shares its cost lists over a net's searches and keeps the
       masks of routed shapes, which gives byte-identical layouts at about
       half the CPU time. A try is given up when its fewest contested points
       are still above 200 after 10 rounds or above 120 after 15. Of 562
       logged tries, the 22 that routed had at most 171 and 100.
     - ``tests/test_layout.py`` (a try just past each limit is given up, one
       at the limit goes on); generation times in doc/budget.rst
   * - W8
     - The router still routes only about one try in ten of a four-input
       cell. In probes outside CI, a TH24 (m = 2, n = 4) did not route in 56
       tries and the TH23 with its feedback device deleted before placement
       did not route in 39 tries, both within the 700-round budget. Tries at
       more extra sites do not help, because the channel between the rows
       runs out of tracks.
     - high
     - None yet. The budget stops such a cell with the tries, the rounds and
       the widths it reached. ncl_th24_1 stays on signoff/pending with this
       reason.
     - the generator sweep over the NCL gate set that comes with the PCell
       library
   * - W9
     - The register bit ncl_dregs_1 (29 devices: two SMTNCL1 TH22 rails over
       one foot, one SLEEP inverter) did not route in 56 tries, 8
       placements at each of 7 widths from 9.60 to 12.48 um. The tries were
       given up after 10 to 15 rounds with 206 to 341 contested points.
       Probes outside CI did not route it either: without the early
       give-up and with horizontal Metal2 at 1.5 or 3 times the cost of
       Metal1 instead of 12 (134 to 429 points after 18 to 41 rounds), nor
       smaller variants with one header for both rails and single keepers
       (26 devices), and with a shared KI device as well (25 devices, also
       at 40 placements per width, 280 tries).
     - high
     - The networks of a register bit come in groups (rail 0, the shared
       foot and SLEEP inverter, rail 1), and the generator places them group
       by group, side by side, so that each rail's own nets stay within its
       columns. ncl_dregs_1 then routed at 13.44 um (28 sites, 50.80 um²),
       first at try 53 after 1,657 rounds and 1,117 CPU s, all spent on
       narrower widths. Such a cell now starts with six spare sites and has
       2,000 rounds, and routes at try 5 after 137 rounds (52 CPU s).
     - ``tests/test_networks.py`` (groups kept apart in the columns, the
       budget); signoff drc, lvs, lef and routed on ncl_dregs_1

SMTNCL TH23 and its leakage study
---------------------------------

The reviewer read the networks, the schematic and the extracted netlist of
ncl_th23s_1 and ran its own ngspice decks at typical, slow and fast, with
variants made by changing one device in a copy of the extracted netlist. X
matched the function model in every legal sequence it ran (sleep with DATA
and with NULL, DATA arriving and inputs falling while asleep, release with
either, three SLEEP slews), no DC state drew more than 0.70 nA, and charge
sharing moved X by at most 0.008 VDD. Its findings are about speed. The
engineers who built the leakage study and the R3 bench added S6 and S7, and
the first routings of sampler_core with the new cell added S8 to S10, and
its first sign-off S11.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - Waking with DATA waiting (SLEEP falling to X rising) takes 308 ps at
       typical and 498 ps at slow with 2 fF, 4.5 and 4.6 times the B to X
       rise of sg13g2_and2_1. SLEEP_B rises through the stacked PMOS of the
       SLEEP inverter, and N then falls through set and the two-device foot.
       One foot device and one inverter PMOS gave 2.7 times, with the asleep
       leakage at slow rising from 328 to 410 pA.
     - medium
     - None in this cell. The stacks are the leakage study's choice for the
       idle state, which is what a sleep cell is for. A faster variant waits
       for the drive parameter of the PCell library.
     - the SLEEP arcs of the Liberty at both corners (signoff arcs) and the
       datasheet's delay tables
   * - S2
     - X rises about 2.1 times slower than sg13g2_and2_1 at every load (433
       against 206 ps at 50 fF, typical), because the header sits in series
       with the output PMOS.
     - medium
     - None. The study measured the header against none and against a
       2.24 um header (doc/leakage.rst, Output header) and took the 1.12 um
       header for 39 % less asleep leakage at slow at about a third more X
       rise delay.
     - the datasheet's ratios against sg13g2_and2_1; doc/leakage.rst
   * - S3
     - Going to sleep with DATA under 50 fF takes 1.56 to 1.61 times the kit
       gate, because the 0.36 um pull-down carries X alone until the keeper
       lifts N. A 0.74 um pull-down gave 131 ps at typical.
     - low
     - None yet. A wider pull-down leaks more while awake with DATA, a state
       the study did not measure, so it is left for the drive variants.
     - the SLEEP rise arcs of the Liberty
   * - S4
     - Awake, an input falling with one other input high (a partial NULL)
       drops X in 255 ps at typical, 4.3 times the kit gate, through three
       0.42 um hold0 PMOS in series.
     - low
     - None. An SMTNCL gate's inputs fall only while it sleeps, so this edge
       is outside its use; the datasheet says so.
     - the data-pin fall arcs of the Liberty
   * - S5
     - The networks code and the Makefile cited doc/leakage.rst before it
       existed, and the R3 row above called the keeper a long PMOS.
     - low
     - The study is in the same change, and the R3 row names the stack.
     - doc/leakage.rst
   * - S6
     - ``spice.run`` accepts a run in which ngspice gives up on gmin and
       source stepping and falls back to a transient operating point. For
       the 2.24 um header that fallback gave 93.6 pA against 85.6 pA
       converged.
     - low
     - The leakage study fails on such a run. The characteriser's leakage
       operating points still accept it; none of the present cells' runs
       took it (their logs hold no stepping message).
     - ``tests/test_leakage.py``; the characteriser is open
   * - S7
     - The supply-current bound of the R3 bench cannot catch a missing
       keeper: without it the cell draws less (0.99 against 6.18 nA at
       slow), because nothing charges the set network's foot.
     - low
     - None needed. The bound catches a crowbar path, and the N figure
       catches the missing keeper.
     - the rows th23s_sleep_supply and th23s_sleep_n_held, and the [[fault]]
       th23s_no_keeper, which fails the second
   * - S8
     - sampler_core with ncl_th23s_1 did not route: detailed routing held 2
       to 7 Metal2 spacing violations for over 40 iterations, each between a
       wire of an MX copy's X net and that cell's own X jumper, which the LEF
       gave as an obstruction.
     - high
     - The LEF pin of a signal takes the Metal2 jumpers joined to its
       labelled Metal1 by Via1, and the Metal1 beyond them, so the router
       treats them as its own net. The layouts are unchanged.
     - ``tests/test_lef.py``; signoff routed and lef
   * - S9
     - With the jumpers in the pins, the routed sampler_core failed the kit's
       DRC twice in V1.a and M2.c1 and once in V1.b: the block's router
       dropped pin-access vias onto or beside the cells' own Via1, which the
       LEF did not show.
     - high
     - The LEF gives every Via1 of the cell as an obstruction.
     - ``tests/test_lef.py``; signoff routed
   * - S10
     - With a fourth cell, the seventh copy of each cell no longer fits its
       row and was placed from the middle of the next row, so
       ncl_th22r_1 in R0 met six Metal2 track offsets instead of seven.
     - medium
     - A copy that moves to the next row is shifted right to the track
       offset it would have had.
     - ``tests/test_sampler.py`` (every cell at seven offsets in both
       orientations)
   * - S11
     - signoff arcs measured ncl_th23s_1's SLEEP to X fall at slow, 18.6 ps
       and 300 fF, at 1151 ps against the table's 957 ps. The characteriser
       raised SLEEP while X was still on the tail of its own rise under the
       header, because a setup step waited only the window of the measured
       arc. The same edge after a settled X gives 1151 ps with either time
       step.
     - high
     - A setup step that switches the output waits the window of the
       cell's slowest arc at that load.
     - ``tests/test_characterise.py``; signoff arcs at both corners

Register bit before its layout
------------------------------

ncl_dregs_1's networks, function model, Liberty statetable, Verilog model,
two-output characterisation, R2 bench and dual-rail arrival orders were first
built and tested on a pre-layout schematic
(tests/cases/register/ncl_dregs_1.prelayout.spice, written by
``python3 -m ncl.prelayout``), before the cell routed. The engineers who built
them found the following.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - With the output-gated PMOS of rail 0 replaced by a wire, KI falling
       with D0 high drops Q0 to 0 V at every corner, with no lasting supply
       current (10.4 nA at slow) and a peak of 42 uA at slow during the
       fight. Q0 also drops when D0 falls first with KI still high.
     - high
     - None needed in the cell, which has the device. The R2 bench requires
       Qr held above 0.9 VDD and a bounded current; the switch-level orders
       see the short as x on Q0.
     - the hold bench now runs both orders, and its rows
       dregs_hold_ki_first and dregs_hold_d_first judge them at both corners;
       ``tests/test_register_check.py`` with
       tests/faults/dregs_hold_gate_shorted.patch on the pre-layout
       schematic, where both figures fall to 0 % of VDD at slow;
       ``tests/test_hysteresis.py`` (8 misses on the shorted copy)
   * - D2
     - With the output-gated PMOS deleted instead (an open), the held state
       is clean DC, as T1 says, but N0 then has no driver while awake at
       NULL, and in ngspice it rises to 1.255 V when D0 rises after wake.
     - medium
     - None needed in the cell. The open is not the R2 fault; the
       switch-level orders catch it (87 misses).
     - ``tests/test_hysteresis.py`` on the hand-edited copy
   * - D3
     - The R2 fault written as a network patch changes the placement, and
       the patched register did not route in 56 tries and 1767 of its 2000
       rounds.
     - medium
     - The library's R2 fault is a short drawn after routing: the device stays
       as a dummy with both ends on VDD, joined by a Metal1 bar over its gate,
       so the placement and wiring are those of the clean cell.
     - the [[fault]] dregs_hold_gate_shorted, which fails the row
       dregs_hold_ki_first; ``tests/test_faults.py``

Characterisation inside the budget
----------------------------------

The characteriser was made cheaper by a 100 ps maximum step in place of
5 ps, by running each table point once (a refinement pass runs only the
points that it adds) and by fewer, larger decks. A reviewer who had no part
in the change tried to break it with stand-in runs and with 100 ps against
5 ps runs of whole 7 by 7 grids of ncl_th23s_1 and ncl_dregs_1 at slow and
fast. It found delay within 0.20 % (1.42 ps) and transition within 1.0 %
(4.7 ps) everywhere, and the following.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - With a 2000 ps maximum step, ncl_th23s_1 at slow characterised
       without error, its B rise energy at 2.5074 ns and 300 fF 27 % low
       against a 5 ps run, because the step check compared only the search
       point, where the energy was 1.9 % off and passed on the check's
       0.5 fJ floor.
     - high
     - The step check runs the search point and the two far corners of the
       grid (smallest slew with largest load, largest slew with smallest
       load), and its energy floor is 0.1 fJ, under 4 % of the smallest
       energy in the library's tables.
     - ``tests/test_characterise.py`` (a figure off at each of the three
       points fails)
   * - C2
     - At the 100 ps step, energy ran up to 6.7 % low against 5 ps at fast
       (ncl_th23s_1 B rise, 0.6408 ns and 108 fF). The energy was the
       supplied energy less C·VDD², a small difference of two large numbers,
       and the supply's integral carried the step's error.
     - medium
     - Each load hangs from a zero-volt meter, and the charge that the
       rising loads take is integrated on the same time points as the
       supply's and taken off. The worst energy difference of ncl_th23s_1
       at slow against 5 ps fell from 1.6 % at the search point alone to
       0.19 % over the three check points.
     - the step check in every characterisation run; ``tests/test_characterise.py``
       (the deck measures each rising load)
   * - C3
     - A deck whose measure failed once ran again at twice the window, and a
       refinement pass then mixed its points with new points at the normal
       window: ncl_th23s_1's A rise energy at 18.6 ps and 300 fF was 5.95 %
       above a fresh point. The normal window also lost 6.0 % of the energy
       at 300 fF, since the output had not settled when the integral ended.
     - medium
     - Each point keeps the window scale it ran at; when a deck widens, the
       pin's points at a smaller scale run again at the wider one. The
       metered load (C2) takes off only the charge that the load took within
       the window, so a short window no longer counts the unsettled part of
       C·VDD² against the cell.
     - ``tests/test_characterise.py`` (points of a pin run again at the
       wider scale of a later deck)
   * - C4
     - The step check zipped a pin's arcs with the reference figures, so a
       run that returned fewer figures than arcs compared 3 of 6 arcs and
       passed.
     - high
     - The counts must match, and the arcs of the step check must be those
       of the tables.
     - ``tests/test_characterise.py``
   * - C5
     - ``agreement()`` accepted a figure that is not a number.
     - low (ngspice output is already refused when not finite)
     - A figure that is not finite fails.
     - ``tests/test_characterise.py``

PCell library
-------------

A reviewer who had no part in the PCell library tried to break its
parameters, its single drawing path, the build's determinism, the
registering script and the router changes that came with it. Two builds gave
byte-identical GDS, LEF and schematics whatever the order of the cells or the
number of workers, the GDS of ncl_th22r_1 equalled that of the generator
before the PCell, a drawing never leaked between entries, the new
``gap_fills`` check gave the fills of the old one on 6,000 random layouts
(seed 1), and the kit's DRC passed on eight cells drawn through the library.
It found the following.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - In one KLayout session, THmn placed with m = 2 and then m = 2.0 drew
       the second from the first's variant, although the entry check refuses
       2.0; in the other order the legal m = 2 was refused. KLayout keeps
       one variant for parameter values that compare equal.
     - low (a script or editor session that mixes the two; the build passes
       integers and fails loudly on a refusal)
     - KLayout's variant cache is keyed by value before the PCell sees the
       parameters, so the PCell takes a whole float of m, n or drive as the
       integer it equals. Both orders then draw the same cell; 2.5 is still
       refused.
     - ``tests/test_pcell.py``, with each order in a fresh process
   * - P2
     - With an empty cell name, weights 12,1 and 1,2 (TH22) both gave the
       name ncl_th22w12_1 for two different gates.
     - medium
     - When a weight has two digits, the name spells every weight, kept
       apart by x (ncl_th22w12x1_1).
     - ``tests/test_pcell.py``
   * - P3
     - An entry named THmn failed in the build with "cells THmn$1 left after
       flattening", and an entry with an empty name failed there too.
     - medium
     - The flat copy goes into a layout of its own, and the entry check
       refuses a name that is not a letter followed by letters, digits or _.
     - ``tests/test_pcell.py``, ``tests/test_entries.py``
   * - P4
     - The weights text was read otherwise than the array of a cells.toml
       entry: 1,1,1, was refused, and 02,1,1 and Arabic-Indic digits were
       accepted.
     - low
     - The text is read as a TOML array, as in cells.toml; text that is no
       array is refused as no list.
     - ``tests/test_pcell.py``
   * - P5
     - A parameter that the PCell does not declare (inverted or reset for
       the register bit, or any other name) was ignored.
     - medium
     - Unknown parameters are refused with the field named.
     - ``tests/test_pcell.py``
   * - P6
     - An SMTNCL gate with reset null passed the entry check, and only the
       generator refused it.
     - low
     - The entry check refuses reset for smtncl and smtncl1 gates.
     - ``tests/test_entries.py``, ``tests/test_pcell.py``

Release cells and the staged sign-off
-------------------------------------

A reviewer who had no part in it tried to break the design of ncl_th33_1,
ncl_th44_1 and ncl_th22ri_1, the staged CI and the split of the sign-off into
ncl_core and ncl_sg13g2. ncl_th22ri_1 takes its output Y from the stored node
N of the static TH22 with reset, and a small inverter makes the internal X
that gates the feedback devices. A buffered Y (N, an inverter to X, a second
inverter to Y, 16 devices) drew only at 7.68 um after 1036 router rounds in a
trial of this work, against 4.32 um at the first try for the cell as built.
The reviewer simulated the extracted cell at both corners with its own
ngspice decks, drove its reset bench and the switch-level testbench with 18
hand-edited faults, and ran scratch signoff configurations. Every hysteresis
order, partial NULL and reset in each state gave the right rail levels at
1, 50 and 300 fF with 18.6 ps and 2.5 ns input slews, and it found no way for
a stale committed view or a broken first-five cell to pass both stages.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - The locked corners of ncl_core and ncl_sg13g2 name the same Liberty
       files, which hold all eight cells, and signoff fails a configuration
       whose Liberty holds cells it does not list. A pending row keeps
       ncl_core open for good, so ``--release`` fails on it. Written with
       'tool:' the row would also stop failing once nothing is under it.
     - medium
     - None that the lock allows: ncl_core must hold only the first five
       cells, because CI signs them off before any other cell is drawn. The
       row ncl_core:liberty:*/listed stays on signoff/pending without
       'tool:', so a stale row fails, and says what would end it (Liberty
       files of ncl_core's own, or ncl_core listing every cell).
     - the row on signoff/pending; ncl_sg13g2's liberty, arcs and logic
       checks on all eight cells
   * - V2
     - A short RESET_B pulse is lost. At slow, with A high and B low and the
       cell holding DATA, ncl_th22ri_1 needs a 3 to 4 ns low pulse into
       300 fF (0.4 to 0.8 ns at 50 fF), and ncl_th22r_1 0.8 to 1.5 ns. The
       Liberty gives RESET_B no minimum pulse width, so neither STA nor
       signoff arcs can flag a short pulse.
     - low
     - None yet. The characteriser does not measure a minimum pulse width.
     - the row plan:characterise:reset_pulse on signoff/pending
   * - V3
     - The reset bench alone passes ncl_th22ri_1 with its feedback inverter
       fed from another node, its feedback gated by Y, a hold device removed
       or shorted, or hold1 bypassing the RESET_B foot: each keeps Y high in
       reset and low after the release.
     - low
     - None needed in the bench, which judges reset alone. The switch-level
       testbench catches every one of these faults.
     - the stage 2 test of the hysteresis testbench on ncl_th22ri_1 (14
       orders, 0 misses)
   * - V4
     - The prototype drew ncl_th22ri_2 as a copy of ncl_th22ri_1 and ignored
       the drive.
     - low
     - The generator refuses an inverted output of drive above 1, because
       the output is the node N itself.
     - ``tests/test_pcell.py``
   * - V5
     - At slow with 1 fF on Y and an 18.6 ps input edge, B falling with A
       low and Y held high dips Y to 0.89 VDD through the input's gate
       coupling. It did not occur at 50 or 300 fF, nor with a 2.5 ns slew.
     - low
     - None. The dip is on a nearly unloaded output and recovers; a
       buffered Y would hide it at the cost of the area above.
     - not covered
   * - V6
     - Y is the drive of its networks: at slow into 300 fF it falls in
       3.58 ns and rises in 3.70 ns, against 1.12 and 1.32 ns for
       sg13g2_inv_1, and its output slew passes the 2.5 ns max_transition
       above about 175 fF. Into a stage's SLEEP net of about 50 fF it takes
       0.68 to 0.69 ns, against 0.40 ns for ncl_th22r_1.
     - low
     - None. The Liberty keeps the kit's max_capacitance of 0.3 pF, as
       sg13g2_nand3_1 does, whose fall passes 2.5 ns too, so STA reports the
       slew where a block loads Y that much. The datasheet gives the drive.
     - the Liberty tables of ncl_th22ri_1, checked by signoff arcs at both
       corners

MUTEX
-----

ncl_mutex_1 follows the plan: a cross-coupled NAND latch and a filter whose
grant stages take their PMOS source from the other latch node. It was drawn,
characterised and run on its race bench before this section was written, and
the engineers who built it found X1 to X4. A reviewer who had no part in it then
tried to break the cell as drawn with both requests at the output end of their
stacks, with the race bench, its own decks on the extracted netlist and the
Verilog model, and found X5 to X8. Its cases loaded both grants alike, and in
none of them did the grants overlap: handovers in both directions, withdrawn
and repeated requests, grant loads from 5 to 300 fF, edges of 20 ps to 2.5 ns
and power-up with both requests high. With unequal loads the grants overlap
during a hand-over whenever the releasing grant's fall at its load is slower
than the waiting grant's rise at its own, as the README and the datasheet say.
X9 was found after the cell had landed, on the extracted cell with unequal
grant loads.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - X1
     - In the switch-level model both latch nodes start at x and stay there:
       with the other node x, each node's path to VSS through the filter
       PMOS and the other grant's NMOS looks open, so every order of the
       testbench missed from power-up on.
     - medium
     - The testbench holds both latch nodes high for the first 2 units and
       then releases them. With both requests low that is the only state of
       the circuit, and a broken cell still misses after the release.
     - ``tests/test_mutex.py``: 9 orders with 0 misses on the extracted
       cell, and misses on a copy whose G1 filter takes its source from N1
   * - X2
     - The first drawing favoured R1. The generator had chosen the series
       order freely, with R1 at the output end of N1's stack and R2 at the
       rail end of N2's, and at typical R2 had to rise 12 ps before R1 to
       win (10 ps was not enough).
     - low (mutual exclusion and every grant hold; only the arrival order
       that decides a near tie moves)
     - Both requests are now fixed at the output end of their stacks. The
       schematic is balanced (the race bench on it grants the earlier
       request in both orders). The drawn cell still favours R2, because
       N1 carries about 2.0 fF of wiring against 1.3 fF on N2: R1 must lead
       by 4 ps at typical and 6 ps at slow, from a sweep of the request
       offset in 1 ps steps on the extracted netlist (deck not committed).
       The fixed order costs one site (4.32 to 4.80 um). The generator
       places and routes without symmetry, so the wiring stays unequal.
     - not covered by CI; the README gives the offsets
   * - X3
     - The race bench does not catch the cell without its filter. With the
       requests 1 ps apart the losing grant peaks at 4.46 % of VDD with R1
       first and 1.35 % with R2 first at typical (0.61 % and 0.54 % with
       the filter), under the row's 10 %. An operating point of the
       unfiltered copy with both requests high puts both latch nodes at
       0.609 V and both grants at 45 % of VDD, so the filter matters deep
       in metastability, but a 1 ps offset leaves that point within about
       200 ps.
     - medium
     - None within the locked rows, whose 1 ps offset is the
       specification's. The [[fault]] mutex_no_filter stays, and its miss is
       on signoff/pending with the figures at both corners.
     - the row ncl_sg13g2:faults:mutex_no_filter on signoff/pending
   * - X4
     - Both requests high with neither grant high is no state the circuit
       holds, yet the function path must give every vector a next state for
       the characteriser, which changes one request at a time.
     - low
     - The function path settles that tie to G1 for the characteriser
       only. The Liberty statetable gives X X for it, the Verilog model
       gives x, and signoff's vectors for the cell leave the tie unjudged.
     - ``tests/test_mutex.py``; signoff logic on ncl_mutex_1
   * - X5
     - The grant delay passes its 1000 ps row in a mismatch sample at slow.
       ``signoff sim signoff/ncl_sg13g2.toml mutex_race --corner
       slow_1p08V_125C --samples 120 --seed 9`` gave 1009.8 ps with R1
       first in sample 90115, from 272 to 1010 ps over the 120 samples
       (737 ps at most over 60 samples of seed 5, 525 ps over signoff's
       30).
     - medium
     - None. The locked rows judge the delay at the nominal corners and
       only the grant count over mismatch samples. A sample whose own bias
       lands within a fraction of a picosecond of the bench's 1 ps offset
       is near the balance point, where the resolution time of any latch
       grows without bound.
     - the reviewer's run above; not covered by CI
   * - X6
     - With R2 5.287 ps after R1 at slow (nominal), the grant came 1097.8 ps
       after the later request, with one grant and a loser peak of 0.81 %.
       The balance point is R1 leading by 3.27 ps at typical and 5.29 ps at
       slow, so the bench's races sit 2.3 to 4.3 ps away from it.
     - low
     - None, for the reason of X5. The bench's offsets are the
       specification's.
     - the reviewer's deck; not covered by CI
   * - X7
     - The offset that R1 needs to win grows with the edges: 8 ps at typical
       and 11 ps at slow with 500 ps edges, 20 ps at slow with 2.5 ns edges,
       where the README gave only the bench's 4 and 6 ps.
     - low
     - The README gives the offsets for each edge.
     - README; not covered by CI
   * - X8
     - A request withdrawn while the latch resolves leaves a runt: with R1
       3.3 ps ahead and falling at 1.4 ns, G1 rose to 48 % of VDD for 81 ps
       at typical before G2 was granted. A 40 ps drop of R2 while G2 is held
       dips G2 to 29 % at typical (54 % for 60 ps at slow), and G2 stays
       granted.
     - low (a broken handshake)
     - The datasheet and the README say that a request must stay high until
       its grant rises and while it is held.
     - the datasheet of ncl_mutex_1
   * - X9
     - With G1 loaded far more heavily than G2, a hand-over from G1 to G2
       leaves both grants above VDD/2 together.
     - low
     - None to the circuit. The datasheet and the README state the overlap.
     - the datasheet of ncl_mutex_1

Paired placement and Metal2 wiring
----------------------------------

The first placer orders each diffusion row along paths through its own
network and then aligns the two rows, so an NMOS and a PMOS of one input
share a poly column only where the two orders happen to agree. Static TH24
placed that way shares 5 of its 25 columns, each of its four inputs spans
the cell, and every one of its 56 tries was given up after 10 rounds in the
sweep of 36d50cd. The generator now has a second pass. It walks both
networks together, gate column by gate column, taking at each step an NMOS
and a PMOS of one signal that continue their diffusion paths, and the router
wires the nets inside the cell on Metal2 in both directions beside Metal1.
A cell takes the second pass only when every try at its narrowest width is
given up as hopeless, which none of the landed cells does, so they are drawn
exactly as before. The engineers who built the pass found Y1 to Y3 while it
was written. A reviewer who had no part in it then tried to break it and
found Y4 to Y6. The reviewer's other checks found no failure: every device
held exactly once in the columns and the segments of up to 200 paired
placements of each of 27 gates, the kit's DRC decks on ncl_th24_1 and on
three rows of it abutted with other cells in R0, MY and MX, netgen LVS of a
Magic extraction against the schematic, a switch-level run of the TH24 rule,
byte-identical GDS and LEF under two hash seeds, and the nine landed cells
and the weight-swapped ncl_th34w2_1 with their widths, tries and rounds as
before.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - Y1
     - Walked together, TH24 shares all but two of its columns at 8.64 to
       10.56 um, but on GatPoly and Metal1 with upright jumpers none of 24
       such tries routed in up to 150 rounds each, with ABANDON off (11 to
       380 contested points left), nor 36 more with two other seeds, a
       slower growth of the sharing cost (with and without a halved history
       cost), a doubled history cost or a halved bend cost. The plan's two
       diffusion strips per polarity do not fit the rows: a 0.64 um set
       NMOS above a 0.36 um hold NMOS with the 0.21 um diffusion space needs
       1.21 um, and the NMOS row holds 0.775 um between the pSD limits.
     - high
     - In the second pass Metal2 costs 2 per grid step in both directions
       and Via1 6, against 1 for Metal1. Two of the orders above then
       routed in 9 and 27 rounds with every net wired that way. With the
       fix of Y4, ncl_th24_1 is drawn
       at 10.08 um (38.10 um²) at try 29 after 665 rounds, with 6.2 um² of
       Metal2 and 20 Via1 against 4.2 um² and 15 on ncl_th34w2_1.
     - signoff drc, lvs, lef and routed on ncl_th24_1 in sampler_full;
       ``tests/test_paired.py``
   * - Y2
     - The Euler-trail search of the first pass took 278 CPU s on TH24,
       whose hold0 network has 5000 flattenings, before its first try.
     - medium
     - The first pass searches at most 1000 flattenings of a network, more
       than the 864 of the widest landed one (the hold0 network of
       ncl_th34w2_1). ncl_th24_1 was drawn in 262 CPU s in all on a loaded
       machine before the fix of Y4 (151.5 in the CI run of faebb56), and
       in 295 after it, also on a loaded machine.
     - ``tests/test_paired.py``, at the cap and one below it
   * - Y3
     - Drawn by the second pass alone, every landed cell grows:
       ncl_th22r_1, ncl_th23_1, ncl_th34w2_1 and ncl_th23s_1 come out at
       4.80, 6.24, 8.16 and 8.16 um, against 4.32, 5.76, 7.68 and 6.72 um.
       A walk that pairs every column pays the contacted pitch where the
       first pass shares a free node in one row only.
     - medium
     - None. The first pass stays first, and the ncl_th22r_1 area goal
       stays on signoff/pending with the figure of the second pass.
     - ``make`` with the second pass rebuilt the nine landed cells with
       views equal to the committed ones; the widths of the second pass come from a run
       of ``cell.Tally`` on its placements outside CI
   * - Y4
     - In an OpenROAD run of 14 instances of ncl_th24_1 at all seven Metal2
       track offsets in R0 and MX (place_pins, global_route and
       detailed_route on the kit's technology LEF, no power grid), 10
       Metal2 spacing errors were left after 64 iterations, all at pins A
       and C: steps of 0.04 um in the edge of C's Metal2, and a 0.225 um
       gap between A's horizontal Metal2 and C's. ncl_th34w2_1 in the same
       run ended with none at iteration 3. sampler_full had routed clean.
     - high
     - Only the nets inside the cell wire on Metal2 in both directions, and
       the pin nets keep Metal2 to upright jumpers at the cost of the first
       pass. ncl_th24_1 grows from 9.12 to 10.08 um and needs 665 of its
       780 rounds. The same run on the new LEF ended with no error at
       iteration 2.
     - ``tests/test_paired.py`` (the costs of a pin net and of an inner
       net); signoff routed on sampler_full. The OpenROAD run was made by
       hand and is not part of CI.
   * - Y5
     - The cap of 1000 flattenings changes a sweep gate: TH14, with 2880
       PMOS flattenings, routes at 5.76 um at try 8 after 259 rounds,
       against try 4 after 98 with all of them.
     - low
     - None. The width is the same, and doc/pcell_sweep.rst comes from a
       run with the cap.
     - doc/pcell_sweep.rst
   * - Y6
     - The rule does not count a try that stops by stalling: the first
       three tries of TH24w2 end at round 14 with 233 to 325 contested
       points, but the stall exit comes before the give-up, so the gate
       never takes the second pass and stops at the first pass's budget.
     - low
     - None. Forced onto the second pass, TH24w2 does not route either
       (40 tries, 802 rounds). TH24w2 stays in plan:pcell:gate_set.
     - the reviewer's run; not covered by CI

Pin access
----------

Finding Z2 of the plan's fourth review round is that the budget left out pin
access, about 28 CPU s per unique instance pattern and flow, which put stage
2 alone at about 107 CPU minutes. The flow now runs pin access once, in
global route, and detailed route takes the access points kept in the
database. Each obstruction layer of a LEF carries the DESIGNRULEWIDTH of its
widest shape, which cuts the analysis by 2.5 times with the same access
points (doc/budget.rst, Pin access). A reviewer who had no part in the change
then tried to break it and found A1 and A2. Its other checks found no
failure: OpenROAD reads the widths as written, ``ncl.lef.widest`` was within
0 and 1 dbu of a brute-force largest square on 300 random shapes, the routed
sampler_core keeps the kit's Metal1 and Metal2 spacings including the wide
ones, KLayout, Magic and signoff read the same shapes with and without the
widths, and sampler_core routed from the same database with and without
``-no_pin_access`` gives the same 39349 um of wire, 1259 vias and no
violation.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - Z2
     - sampler_core spent 977 CPU s on pin access in global route and 986
       in detailed route for its 70 patterns, and sampler_full 648 and 599
       for its 80, in the CI run of 8906c5e. A pattern of ncl_th22r_1 cost
       8.1 CPU s against 0.36 for sg13g2_a21oi_1 in the same places.
     - high
     - Pin access runs once per flow, and the obstructions carry their
       design-rule width. sampler_core now spends 374 to 389 CPU s on it
       and sampler_full 273. A pattern still costs 3 to 20 times a kit
       cell's of as many pins, because the cells hold two to three times the
       devices and the check of each access point grows with the instance's
       shapes. The miss stays on signoff/pending.
     - ``.ci/stages`` prints the pin access of both flows; doc/budget.rst
       from ``python3 -m ncl.blocks.pin_access``
   * - A1
     - Detailed route with ``-no_pin_access`` stops when an instance was
       added after global route's pin access. Six antenna diodes placed on
       D0 and D1 of the dregs instances in 5_1_grt.odb, then
       ``global_route`` and ``detailed_route -no_pin_access``, gave
       DRT-0218 (guide not connected) on the first diode's net. Diodes
       from the repair after detailed route gave 948 DRT-0215 and 253
       DRT-0218. Without the option both cases routed with no violation.
       The samplers cannot reach this today, since their signal nets are
       marked do-not-touch and the flow adds no instance after global route.
     - medium
     - flow/detail_route_access.tcl, set as PRE_DETAIL_ROUTE_TCL, wraps
       ``detailed_route`` and drops ``-no_pin_access`` from any call while
       a signal pin has no access point. The reviewer's first case then
       ran pin access again and routed with no violation.
     - tests/test_detail_route_access.py; the reviewer's case, run once by
       hand outside CI
   * - A2
     - With DESIGNRULEWIDTH each obstruction rectangle is a net of its own,
       so the parallel run length of a wide-metal spacing is taken per
       rectangle. ncl_th44_1's widest Metal1 obstruction is 0.33 um, above
       the 0.30 um where Metal1's 0.22 um spacing starts. Read from the
       OpenROAD source, not run.
     - low
     - None. The kit's technology LEF leaves USEMINSPACING OBS on, so
       before the change OpenROAD spaced obstructions as minimum width and
       never used the wide spacing at all, and Metal1 is not a routing
       layer of the platform. The widths are now at least as large as before.
     - none
