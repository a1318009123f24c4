CI budget
=========

CI must end within 60 minutes on a machine with two cores, so the whole run
has about 105 CPU minutes: ngspice runs, routes and sign-off share the cores.
``.ci/stages`` prints the wall and CPU time of every stage, and the CPU time is
what a two-core machine has to fit.

Measured runs
-------------

The figures below come from ``bash .ci/run`` with an empty HOME on fresh
clones on this 8-core machine. The 8-core run is of commit bd9d119, beside a
design review that used up to two cores and a pytest run of the planted
faults on three. It took 41.4 minutes for the whole of ``.ci/run``. The
2-core run is of commit 76ecc22, under ``taskset -c 0,1`` with nothing else
on those cores, and took 63.9 minutes. 76ecc22 differs from bd9d119 by
the hook of design review A1 and by the fault tests' use of the build cache.
The characteriser runs two cell corners at a time, each with half of the
cores, and pytest runs with ``-n auto``.

.. list-table::
   :header-rows: 1

   * - stage
     - work
     - 8 cores, wall, min
     - 8 cores, CPU, min
     - 2 cores, wall, min
     - 2 cores, CPU, min
   * - 1-library
     - ``make core``: layouts and views of the first five cells drawn
       through the PCell library, ``signoff extract`` of them and of
       sg13g2_and2_1 and sg13g2_or2_1, characterisation of the seven at
       two corners
     - 8.3
     - 38.7
     - 19.7
     - 37.5
   * - 1-block
     - sampler_core, 70 instances, through OpenROAD-flow-scripts
     - 2.9
     - 9.6
     - 6.7
     - 11.2
   * - 1-signoff
     - ``signoff run signoff/ncl_core.toml`` with its four benches at two
       corners and its six planted faults
     - 5.1
     - 13.3
     - 7.8
     - 12.1
   * - 1-tests
     - pytest on the first five cells, with the hysteresis testbench, the
       leakage study at typical, the benches on stand-ins and hand-edited
       schematics, the planted faults' patches and each cell placed in
       KLayout through the library
     - 5.9
     - 12.9
     - 4.1
     - 7.6
   * - 2-library
     - ``make``: layouts and views of ncl_th33_1, ncl_th44_1, ncl_th24_1,
       ncl_th22ri_1 and ncl_mutex_1, their extraction and
       characterisation, the Liberty files, Verilog models and datasheets
       of all ten cells
     - 8.4
     - 23.7
     - 11.1
     - 18.3
   * - 2-block
     - sampler_full, 80 instances, through OpenROAD-flow-scripts
     - 2.4
     - 8.5
     - 3.6
     - 6.2
   * - 2-signoff
     - ``signoff run signoff/ncl_sg13g2.toml`` on all ten cells with the
       reset bench of ncl_th22ri_1, the MUTEX race bench over 30 mismatch
       samples and the planted fault mutex_no_filter
     - 1.9
     - 10.4
     - 4.1
     - 7.7
   * - 2-tests
     - pytest on the five release cells
     - 6.0
     - 8.2
     - 6.3
     - 7.6
   * - total
     -
     - 40.9
     - 125.3
     - 63.4
     - 108.2

On two cores the stages keep 1.7 of the cores busy on average, so running
the work of one stage beside another's could win back at most about 15 % of
that run. The stages still run one after the other. On eight cores they keep
3.1 busy, and there the sampler flow could run beside the characterisation
of its own stage, which it does not need.
The CPU time of one piece of work varies by up to a factor of two with the
load of the machine (ncl_th22r_1's characterisation at typical took 38.2
CPU s alone and 51.0 in the 8-core run), so runs are compared by stage, not
by total. A third run, of ba9ed02 (76ecc22 with this document) on eight
cores with nothing beside it, took 34.5 minutes, with stages of 34.1 minutes
and 116.2 CPU minutes. The run of faebb56, with nothing but a review beside
it, took 31.7 minutes and 118.6 CPU minutes, when each flow ran pin access
twice.

Generation
~~~~~~~~~~

The generator stops a cell after 700 router rounds over all its tries (2000
for the register bit and for a drive above 1), so a cell that cannot route
ends in a few minutes with the tries, the rounds and the widths it reached.
A cell whose every try at the narrowest width is given up as hopeless gets a
second pass with 700 rounds of its own, and ncl_th24_1 is the only cell drawn
on it. The planted faults rebuild the cell they break in signoff's copy of
the project, through a build cache keyed on a digest of cells.toml and the
package's sources (``make cell-views`` with NCL_BUILD_CACHE, which
``.ci/stages`` sets), so the two faults that patch ncl_th34w2_1 alike draw
it once. The CPU times are from the 8-core run's build logs.

.. list-table::
   :header-rows: 1

   * - build
     - width, um
     - routed at try
     - router rounds
     - CPU s
   * - ncl_th22r_1
     - 4.32
     - 1
     - 11
     - 1.3
   * - ncl_th23_1
     - 5.76
     - 1
     - 32
     - 7.2
   * - ncl_th34w2_1
     - 7.68
     - 13
     - 261
     - 103.0
   * - ncl_th23s_1
     - 6.72
     - 9
     - 165
     - 30.0
   * - ncl_dregs_1
     - 13.44
     - 5
     - 137
     - 63.4
   * - ncl_th33_1
     - 5.28
     - 9
     - 231
     - 21.5
   * - ncl_th44_1
     - 5.76
     - 10
     - 274
     - 33.6
   * - ncl_th24_1, on the second pass
     - 10.08
     - 29
     - 665
     - 308.5
   * - ncl_th22ri_1
     - 4.32
     - 1
     - 17
     - 6.0
   * - ncl_mutex_1
     - 4.80
     - 9
     - 228
     - 17.7
   * - fault th23_no_hold1_feedback (ncl_th23_1)
     - 5.76
     - 1
     - 32
     - 7.6
   * - fault th34w2_weight_swap (ncl_th34w2_1)
     - 8.16
     - 21
     - 588
     - 210.1
   * - fault th34w2_weight_swap_hysteresis (ncl_th34w2_1)
     - 8.16
     - 21
     - 588
     - none, copied from the build cache
   * - fault th23s_no_keeper (ncl_th23s_1)
     - 6.72
     - 9
     - 165
     - 33.4
   * - fault dregs_hold_gate_shorted (ncl_dregs_1)
     - 13.44
     - 5
     - 137
     - 65.7
   * - fault dregs_no_keeper (ncl_dregs_1)
     - 13.44
     - 5
     - 137
     - 69.9
   * - fault mutex_no_filter (ncl_mutex_1)
     - 4.32
     - 7
     - 186
     - 13.7

The weight-swapped ncl_th34w2_1 routes after 588 of its 700 rounds, and
ncl_th24_1 after 585 of the 700 of its second pass. Their rounds are a count
and do not change from run to run, but a change to the router can move them
past the budget.

Characterisation
~~~~~~~~~~~~~~~~

The seven cells of stage 1 at two corners took 2086.3 CPU s in the 8-core
run, 1170.0 of them for ncl_dregs_1, and the five of stage 2 1015.8 (from the
characteriser's own lines in the log), against 1550.0 and 688.3 in the run
of faebb56 with the same decks on a less loaded machine.

Routed block
~~~~~~~~~~~~

sampler_core took 9.6 CPU minutes for 70 instances in the 8-core run, and
sampler_full 8.5 for 80, against 22.4 and 14.4 in the run of faebb56. The
sampler places each cell at seven track offsets in two orientations
(sampler_full places the first five once in each), so every instance is
unique and gets its own pin access (see Pin access).

Benches
~~~~~~~

signoff runs each of the project's benches once per corner on the extracted
cell. The CPU times below come from running the commands of that run's spec
folder again, one after the other, with ``/usr/bin/time``:

.. list-table::
   :header-rows: 1

   * - bench
     - cell
     - ngspice runs per corner
     - typ_1p20V_25C, CPU s
     - slow_1p08V_125C, CPU s
   * - reset_th22r
     - ncl_th22r_1
     - 1
     - 1.6
     - 1.1
   * - sleep_th23s
     - ncl_th23s_1
     - 1
     - 3.0
     - 3.3
   * - sleep_dregs
     - ncl_dregs_1
     - 2
     - 7.2
     - 11.8
   * - hold_dregs
     - ncl_dregs_1
     - 4
     - 6.4
     - 7.5
   * - reset_th22ri
     - ncl_th22ri_1
     - 1
     - 0.9
     - 1.0
   * - mutex_race
     - ncl_mutex_1
     - 1, and 30 mismatch samples at typical
     - 6.4, and 6.6 and 6.8 for the first two samples
     - 7.2

The four benches of ncl_core take 41.9 CPU s at both corners, less than one
CPU minute of the sign-off stage. In ncl_sg13g2 the race bench's 30 mismatch
samples, at about 6.7 CPU s each, are about 3.4 of the 12.5 CPU minutes of
2-signoff (the core benches' figures are from the run of 401dded, those of
ncl_sg13g2 from the run of d226da3).

Pin access
----------

OpenROAD analyses pin access once for each unique instance pattern, which is
a master in one orientation at one offset to the routing tracks. The
samplers place each cell at all seven Metal2 track offsets in both row
orientations, so sampler_core has 70 patterns and sampler_full 80. Until
commit 8906c5e the flow ran the analysis twice, in global route and again in
detailed route, and it was most of each block's CPU time. Two changes of
bd9d119 cut it:

- detailed route takes the access points that global route keeps in its
  database (``-no_pin_access`` in flow/sampler.mk), so the analysis runs
  once;
- each obstruction layer of a LEF carries the DESIGNRULEWIDTH of its widest
  shape (0.26 to 0.296 um on Metal1 and 0.29 um on Metal2, all below the
  0.30 and 0.39 um where the kit's wider spacings start). OpenROAD then
  takes each obstruction rectangle as a net of its own. Without it, all of
  an instance's obstructions form one net, and for each corner of that net's
  polygons the design rule checker extracts all of the net's polygons on the
  layer again (``FlexGCWorker::Impl::initNet_pins_polygonCorners_helper``
  held 61 % of the samples in ``perf`` on ncl_th22r_1), so the cost grows
  with the square of the obstruction's size. The access points found are
  the same (8744 on sampler_core before and after).

``.ci/stages`` prints the pin access of each flow step after each block
stage. The table gives the CPU seconds of OpenROAD's own lines, from a run of
``make block`` and ``make block-full`` on this machine for bd9d119, and from
the same run of ``make block`` on the LEFs of 8906c5e. The sampler_full
figures of 8906c5e are those of its CI run. In the two runs of the stage
table, pin access took 374 and 321 CPU s in global route on eight cores and
445 and 233 on two, and none in detailed route.

.. list-table::
   :header-rows: 1

   * - flow
     - global route, 8906c5e
     - detailed route, 8906c5e
     - whole flow, 8906c5e
     - global route, bd9d119
     - detailed route, bd9d119
     - whole flow, bd9d119
   * - sampler_core
     - 971
     - 986
     - 2238
     - 389
     - none
     - 590
   * - sampler_full
     - 648
     - 599
     - 1356
     - 273
     - none
     - 455

Beside kit cells
~~~~~~~~~~~~~~~~

``python3 -m ncl.blocks.pin_access`` prunes the placed sampler_core
(4_cts.odb) to the instances of one cell, or puts a kit cell of as many
signal pins in the place and orientation of each, and runs ``pin_access`` on
one thread (flow/pin_access.tcl). The kit cells are sg13g2_a21oi_1,
sg13g2_nand3_1, sg13g2_a22oi_1, sg13g2_nand4_1 and sg13g2_a221oi_1. Each row
is 14 patterns. The column of 8906c5e is the same analysis on one thread, on
the block written out as DEF and read again with the LEFs of 8906c5e.

.. list-table::
   :header-rows: 1

   * - cell
     - devices
     - signal pins
     - CPU s per pattern, 8906c5e
     - CPU s per pattern, bd9d119
     - kit cell
     - devices
     - CPU s per pattern
   * - ncl_th22r_1
     - 14
     - 4
     - 8.1
     - 3.7
     - sg13g2_a21oi_1
     - 6
     - 0.36
   * - ncl_th23_1
     - 20
     - 4
     - 15.9
     - 5.7
     - sg13g2_nand3_1
     - 6
     - 0.29
   * - ncl_th34w2_1
     - 26
     - 5
     - 20.9
     - 7.6
     - sg13g2_a22oi_1
     - 8
     - 0.50
   * - ncl_th23s_1
     - 21
     - 5
     - 4.7
     - 1.9
     - sg13g2_nand4_1
     - 8
     - 0.64
   * - ncl_dregs_1
     - 29
     - 6
     - 16.7
     - 6.7
     - sg13g2_a221oi_1
     - 10
     - 1.57

A pattern of these cells still costs 3 to 20 times as much as one of a kit
cell with as many pins. Each access point is checked against every shape of
the instance, and the cells hold two to three times the devices of the kit
cells, with Metal2 jumpers inside. The candidate causes were measured on the
14 patterns of ncl_th22r_1, on LEFs edited for the purpose (one thread,
CPU s, the LEF of 8906c5e at 113):

.. list-table::
   :header-rows: 1

   * - change to the LEF
     - CPU s
   * - Metal2 taken out of the pins
     - 110
   * - Via1 obstructions taken out
     - 105
   * - obstructions as maximal rectangles (46 in place of 57)
     - 108
   * - Metal1 obstructions snapped outward to a 50 nm grid
     - 97
   * - Metal1 obstructions taken out
     - 40
   * - Metal2 obstructions taken out
     - 43
   * - all obstructions taken out
     - 10
   * - DESIGNRULEWIDTH on the obstruction layers (committed)
     - 55

Split pins and Metal2 in the pins cost little, and the obstructions most.
The same 14 patterns of sg13g2_a21oi_1 take 6.6 s. Only fewer and simpler
shapes in the drawn cells would close the rest of the gap, and the miss
stays on signoff/pending. A lower ``-min_access_points`` (1 in place of the
default) brought ncl_th22r_1 to 14 s, but it is a flow setting that trades
routability in a dense block, and it would make kit cells cheaper too, so it
was not taken.

Characterisation before and after
---------------------------------

The characteriser of commit 2ac123a cost about 830 CPU s per input pin and
output of ncl_dregs_1 at both corners, which projected the release far over
the budget. It now spends its time points where the edges are:

- Each transient runs ``tran 10p STOP 0 100p``. The truncation error control
  (``trtol=0.15``) sets the step through an edge, about 1 to 3 ps, and the
  100 ps bound only covers the quiet stretches between edges, where the
  5 ps bound of 2ac123a placed most of the time points.
- Each table point is simulated once. A refinement pass that adds a slew or a
  load runs only the points that it adds, where 2ac123a ran the whole grid
  again on each pass. A point's transient depends only on the point and on
  its window scale, and a pin's points keep one scale (design review C3).
- A pin's points go into decks of at least 12 points, so that ngspice's start
  (about 0.2 s of reading the models) does not outweigh a deck.
- Each load hangs from a zero-volt meter, and the charge that the rising
  loads take is integrated on the same time points as the supply's and taken
  off the supplied energy (design review C2).
- The step check runs every arc once more with a 5 ps bound at three points
  (the search point, the smallest slew with the largest load and the largest
  slew with the smallest load), and the run fails where a figure differs by
  more than 1 % and more than 1 ps of delay, 2 ps of transition, 0.1 fJ of
  energy or 0.02 fC of pin charge. Each record keeps the figures it compared.

Both characterisers ran on the same extracted netlists, one cell and corner
after the other on this 8-core machine with ``--jobs 8``: first the
characteriser of 2ac123a and, for each cell and corner right after it, the
new one without the step check at three points, the metered loads and the
kept window scales (design review C1 to C3); then the new one as committed.
Other work shared the machine, and its load average moved between 4 and 12.

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - 2ac123a, CPU s
     - runs
     - first new, CPU s
     - committed, CPU s
     - runs
     - ratio, committed
   * - ncl_th22r_1
     - typ
     - 88.6
     - 35
     - 32.5
     - 38.2
     - 29
     - 2.3
   * - ncl_th22r_1
     - slow
     - 106.5
     - 35
     - 37.2
     - 36.8
     - 29
     - 2.9
   * - ncl_th23_1
     - typ
     - 107.2
     - 36
     - 41.8
     - 41.7
     - 30
     - 2.6
   * - ncl_th23_1
     - slow
     - 142.8
     - 36
     - 51.6
     - 50.8
     - 30
     - 2.8
   * - ncl_th34w2_1
     - typ
     - 262.6
     - 56
     - 95.0
     - 100.7
     - 48
     - 2.6
   * - ncl_th34w2_1
     - slow
     - 291.8
     - 56
     - 96.9
     - 100.0
     - 48
     - 2.9
   * - ncl_th23s_1
     - typ
     - 916.9
     - 113
     - 111.8
     - 115.0
     - 53
     - 8.0
   * - ncl_th23s_1
     - slow
     - 926.1
     - 113
     - 91.9
     - 110.8
     - 53
     - 8.4
   * - ncl_dregs_1
     - typ
     - 3345.7
     - 117
     - 435.6
     - 490.3
     - 65
     - 6.8
   * - ncl_dregs_1
     - slow
     - 3098.6
     - 117
     - 326.8
     - 387.5
     - 57
     - 8.0
   * - sg13g2_and2_1
     - typ
     - 21.1
     - 21
     - 9.8
     - 11.9
     - 17
     - 1.8
   * - sg13g2_and2_1
     - slow
     - 25.3
     - 21
     - 9.7
     - 12.1
     - 17
     - 2.1
   * - sg13g2_or2_1
     - typ
     - 19.7
     - 21
     - 7.3
     - 9.6
     - 17
     - 2.1
   * - sg13g2_or2_1
     - slow
     - 23.1
     - 21
     - 6.3
     - 10.4
     - 17
     - 2.2
   * - all
     -
     - 9376.0
     - 798
     - 1354.2
     - 1515.8
     - 542
     - 6.2

Over the seven cells at both corners the characteriser is 6.2 times cheaper
in CPU. The two sleep cells, which were four fifths of the cost, are 6.8 to
8.4 times cheaper, since their tables bend enough for both refinement passes
and 2ac123a ran their whole grids three times. The static cells are 2.3 to
3.0 times and the kit cells 1.8 to 2.2 times cheaper, short of 5. In their
tables half of the edges are setup edges (a TH22 rises on its second input,
so each measured edge needs the other input moved first), and each edge
costs about 100 time points under ``trtol=0.15`` with either bound. Loosening
``trtol`` to 1 saved 20 to 35 % of a deck at the cost of up to 2.6 ps of
delay, and starting each edge from an operating point with the output held,
instead of setup edges, saved about 10 % of ncl_th23_1 at typical while it
moved a transition by 8.6 %, so neither was taken.

At every common point of the fourteen records, the committed tables agree
with those of 2ac123a within 1.5 ps of delay (0.26 %) and 4.8 ps of
transition (0.56 %), with the same refined grids. Rising energies at the
smallest slew and 300 fF moved by up to 7.7 % (3 % in the static cells),
because the metered load no longer counts against the cell the part of
C·VDD² that had not reached the load when the window closed.

Adder bench stand-in
--------------------

The adder is not built yet, so its bench cost was measured on a stand-in of
its size (``python3 -m ncl.standin``). The sleep build of the three-stage
4-bit pipeline holds 1264 devices (``python3 -m ncl.standin --bill``): 42
register rails, 8 carry TH23 and 8 sum TH34w2 gates with sleep, 21 TH12, 6
completion gates and 3 Ko gates, the undrawn ones counted from the
generator's networks. A DATA and a NULL wave through the slowest stage take
4.15 ns at typical and 6.41 ns at slow from the Liberty tables, so 50 operand
pairs take 207.6 and 320.6 ns, and each run adds 0.5 ns of start. The stand-in is three rings of extracted library cells (1263
devices in 79 cells) that keep switching for the whole run, each ring a
stage's wave with side cells hung on its nodes up to the adder's device
count, and one transient of it runs with the characteriser's options.

.. list-table::
   :header-rows: 1

   * - corner
     - simulated, ns
     - maximum step
     - CPU s
     - time points, accepted and rejected
   * - typ_1p20V_25C
     - 208.1
     - 5 ps
     - 3578.7
     - 90444 and 34599
   * - typ_1p20V_25C
     - 208.1
     - 100 ps
     - 3348.2
     - 90320 and 34973
   * - slow_1p08V_125C
     - 321.1
     - 5 ps
     - 3089.9
     - 88138 and 22042
   * - slow_1p08V_125C
     - 321.1
     - 100 ps
     - 3179.2
     - 85517 and 33154

The 5 ps runs are ``python3 -m ncl.standin --corner CORNER --step capped``,
one at a time; the 100 ps runs are the same decks with
``tran 10p STOP 0 100p``, run beside each other. Each of the nine nodes that the stand-in watches rose 35
to 38 times, so it kept switching to the end. Its steps average 2.3 ps at typical
and 3.6 ps at slow, set by the edges that are always under way somewhere in
1263 devices, so the bound on the step does not matter: one transient of
the adder's size over 50 operand pairs costs 52 to 60 CPU minutes at either
corner, and each run of the adder bench at typical and slow about 111.


Projection for the twelve cells
-------------------------------

The projection starts from the two runs above, whose stages 1 and 2 took
125.3 CPU minutes on eight cores and 108.2 on two, and adds the third stage
that the adder brings. Pin access of each flow is taken at its new cost of
about 5 CPU s per pattern of a library cell.

.. list-table::
   :header-rows: 1

   * - work
     - CPU, min
     - basis
   * - stages 1 and 2
     - 108.2
     - the 2-core run (125.3 in the 8-core run, on a loaded machine)
   * - ncl_th23s1_1 and ncl_th34w2s1_1, layouts and views
     - 10
     - ncl_th24_1's 308.5 CPU s on the second pass for each
   * - their characterisation
     - 17
     - 9 input pins, at the 110 CPU s of a pin and output of ncl_dregs_1 at
       both corners, since their rails hold state
   * - adder_mtncl and adder_static through OpenROAD-flow-scripts
     - 22
     - in each, about 80 patterns of six library cells at 5 CPU s of pin
       access, the kit cells' patterns at under 1 s, and routing of about
       250 instances at 3 CPU minutes, as sampler_core's was
   * - sign-off of the adder, without its benches
     - 10
     - DRC and LVS of two blocks, not measured yet
   * - the adder benches
     - 111
     - the sum bench on the sleep build at typical and slow, at the
       stand-in's 59.6 and 51.5 CPU minutes; the idle bench and the fast
       corner not counted
   * - stage 3 tests
     - 5
     - the Icarus runs of both builds and the pipeline's own tests
   * - total
     - about 285
     -

The projection is about 285 CPU minutes, 180 over the budget of 105.
Without the adder benches it is about 170. Stages 1 and 2 alone take 108.2
CPU minutes against a goal of 75, so a two-core machine runs them in 63.4
minutes, past the 60 of CI. Characterisation is the largest part of them,
with 46.1 CPU minutes of ngspice in the 2-core run (19.7 of them for
ncl_dregs_1), and the planted faults and the tests come next. The misses are
open items in signoff/pending.
