CI budget
=========

CI must end within 60 minutes on a machine with two cores, so the whole run
has about 105 CPU minutes: ngspice runs, routes and sign-off share the cores.
``.ci/stages`` prints the wall and CPU time of every stage, and the CPU time is
what a two-core machine has to fit.

Measured run
------------

The figures below come from ``bash .ci/run`` with an empty HOME on a fresh
clone of commit faebb56 on this 8-core machine (the characteriser ran two
cell corners at a time with ``--jobs 4`` each, and pytest with ``-n auto``).
A review of the generator ran up to three processes beside it. The stages
took 31.5 minutes of wall time (31.7 for the whole of ``.ci/run``) and 118.6
CPU minutes:

.. list-table::
   :header-rows: 1

   * - stage
     - work
     - wall, min
     - CPU, min
   * - 1-library
     - ``make core``: layouts and views of the first five cells drawn
       through the PCell library, ``signoff extract`` of them and of
       sg13g2_and2_1 and sg13g2_or2_1, characterisation of the seven at two
       corners
     - 6.0
     - 28.9
   * - 1-block
     - sampler_core, 70 instances, through OpenROAD-flow-scripts
     - 5.2
     - 22.4
   * - 1-signoff
     - ``signoff run signoff/ncl_core.toml`` with its four benches at two
       corners and its six planted faults
     - 4.4
     - 16.1
   * - 1-tests
     - pytest on the first five cells, with the hysteresis testbench, the
       leakage study at typical, the benches on stand-ins and hand-edited
       schematics, the planted faults' patches and each cell placed in
       KLayout through the library
     - 3.6
     - 8.9
   * - 2-library
     - ``make``: layouts and views of ncl_th33_1, ncl_th44_1, ncl_th24_1,
       ncl_th22ri_1 and ncl_mutex_1, their extraction and characterisation,
       the Liberty files, Verilog models and datasheets of all ten cells
     - 4.7
     - 15.3
   * - 2-block
     - sampler_full, 80 instances, through OpenROAD-flow-scripts
     - 3.1
     - 14.4
   * - 2-signoff
     - ``signoff run signoff/ncl_sg13g2.toml`` on all ten cells with the
       reset bench of ncl_th22ri_1, the MUTEX race bench over 30 mismatch
       samples and the planted fault mutex_no_filter
     - 1.5
     - 7.9
   * - 2-tests
     - pytest on the five release cells
     - 3.0
     - 4.7

The run of commit ee01d55, with one characterisation at a time on all eight
cores and ``make`` running beside it, took 52.3 minutes. The run of 36d50cd
took 45.1 minutes and 156.7 CPU minutes, and the run of 992efad, with nothing
else on the machine, 51.5 minutes and 171.7 CPU minutes. The CPU time of one
piece of work varies by up to a factor of two with the load of the machine
(ncl_th34w2_1 took 83.0 CPU s to draw in the run of faebb56 and 150.8 in a
``make`` on a loaded machine), so runs are compared by stage, not by total.
After the run of faebb56, ncl_th24_1 was drawn again with its pin nets kept
off the Metal2 wiring (design review Y4).

Generation
~~~~~~~~~~

The generator stops a cell after 700 router rounds over all its tries (2000
for the register bit and for a drive above 1), so a cell that cannot route
ends in a few minutes with the tries, the rounds and the widths it reached.
A cell whose every try at the narrowest width is given up as hopeless gets a
second pass with 700 rounds of its own. ncl_th24_1 is the only cell drawn on
the second pass, and after the fix of design review Y4 it routes at 10.08 um
at try 29 after 665 rounds (295 CPU s on a loaded machine, outside CI). The
planted faults rebuild the cell they break in signoff's copy of the project.
The fault builds' CPU times are from their build logs in that run.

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
     - 1.1
   * - ncl_th23_1
     - 5.76
     - 1
     - 32
     - 5.5
   * - ncl_th34w2_1
     - 7.68
     - 13
     - 261
     - 83.0
   * - ncl_th23s_1
     - 6.72
     - 9
     - 165
     - 24.3
   * - ncl_dregs_1
     - 13.44
     - 5
     - 137
     - 49.9
   * - ncl_th33_1
     - 5.28
     - 9
     - 231
     - 16.7
   * - ncl_th44_1
     - 5.76
     - 10
     - 274
     - 26.7
   * - ncl_th24_1, before the fix of design review Y4
     - 9.12
     - 17
     - 322
     - 151.5
   * - ncl_th22ri_1
     - 4.32
     - 1
     - 17
     - 4.2
   * - ncl_mutex_1
     - 4.80
     - 9
     - 228
     - 14.1
   * - fault th23_no_hold1_feedback (ncl_th23_1)
     - 5.76
     - 1
     - 32
     - 5.4
   * - fault th34w2_weight_swap (ncl_th34w2_1)
     - 8.16
     - 21
     - 588
     - 188.7
   * - fault th34w2_weight_swap_hysteresis (ncl_th34w2_1)
     - 8.16
     - 21
     - 588
     - 196.0
   * - fault th23s_no_keeper (ncl_th23s_1)
     - 6.72
     - 9
     - 165
     - 41.6
   * - fault dregs_hold_gate_shorted (ncl_dregs_1)
     - 13.44
     - 5
     - 137
     - 72.2
   * - fault dregs_no_keeper (ncl_dregs_1)
     - 13.44
     - 5
     - 137
     - 66.9
   * - fault mutex_no_filter (ncl_mutex_1)
     - 4.32
     - 7
     - 186
     - 12.9

The weight-swapped ncl_th34w2_1 routes after 588 of its 700 rounds, and
ncl_th24_1 after 585 of the 700 of its second pass. Their rounds are a count
and do not change from run to run, but a change to the router can move them
past the budget.

Characterisation
~~~~~~~~~~~~~~~~

The seven cells of stage 1 at two corners took 1550.0 CPU s in this run, and
the five of stage 2 688.3, 200.1 of them for ncl_th24_1 and 81.1 for
ncl_mutex_1 (from the characteriser's own lines in the log), against 2583.7
and 845.0 for the same work less ncl_th24_1 in the run of 36d50cd, when
other work shared the machine. The decks are the same.

Routed block
~~~~~~~~~~~~

sampler_core took 22.4 CPU minutes for 70 instances in this run, and
sampler_full 14.4 for 80, against 31.6 and 12.2 for 66 in the run of 36d50cd.
The sampler places each cell at seven track offsets in two orientations
(sampler_full places the first five once in each), so every instance is
unique and gets its own analysis.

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

.. list-table::
   :header-rows: 1

   * - work
     - CPU, min
     - basis
   * - characterisation of the seven static cells and the MUTEX
     - 18
     - ncl_th22r_1, ncl_th23_1 and ncl_th34w2_1 measured (6.1); ncl_th33_1,
       ncl_th44_1, ncl_th24_1, ncl_th22ri_1 and ncl_mutex_1 (twice for its
       two outputs), 18 input pins and outputs at 40 CPU s for both corners,
       between the 25 and 50 measured
   * - characterisation of the four sleep cells
     - 35
     - ncl_th23s_1 (3.8) and ncl_dregs_1 (14.6) measured; ncl_th23s1_1 and
       ncl_th34w2s1_1, 9 input pins, at the 110 CPU s of a pin and output of
       ncl_dregs_1, since their rails hold state
   * - characterisation of the two kit cells
     - 0.7
     - measured
   * - layouts, views and extraction
     - 13
     - 2.5 measured for five cells; seven more cells, four of them with four
       or five inputs, at up to 150 s each
   * - sampler_core and sampler_full
     - 55
     - 31.6 measured for sampler_core's 70 instances and 12.2 for
       sampler_full's 66 in the run above, on a shared machine (16.2 for
       sampler_core in the run of 520466e); sampler_full will hold 108
       instances once its seven release cells are built
   * - adder builds, fill and density deck
     - 20
     - not measured yet
   * - sign-off of ncl_core and ncl_sg13g2 with their planted faults
     - 35
     - 18.7 measured for ncl_core with six faults and 12.5 for ncl_sg13g2
       with nine cells and one fault in the run above (10.2 for ncl_core in
       the run of 520466e)
   * - sign-off of the adder, without its benches
     - 10
     - DRC and LVS of two blocks, not measured yet
   * - the adder benches
     - 111
     - the sum bench on the sleep build at typical and slow, at the
       stand-in's 59.6 and 51.5 CPU minutes; the idle bench and the fast
       corner not counted
   * - tests
     - 17
     - 17.2 measured in the run above (1-tests and 2-tests) on a shared
       machine, 5.9 in the run of 6681bf1; the placement of each cell in
       KLayout and the planted faults' patches, which draw their cells
       again, are most of it
   * - total
     - about 315
     -

The projection is about 315 CPU minutes, 210 over the budget of 105 and
3.0 times it. Characterisation is now 54 of it, against about 245 in the
projection of 2ac123a. The largest parts are the adder's sum bench, where a
transient of the adder's size costs about an hour of CPU at each corner
whatever its step bound, the routed blocks and the sign-off. Without the
adder benches the projection is about 204, 1.9 times the budget. The miss is
an open item in signoff/pending.
