CI budget
=========

CI must end within 60 minutes on a machine with two cores, so the whole run
has about 105 CPU minutes: ngspice runs, routes and sign-off share the cores.
``.ci/stages`` prints the wall and CPU time of every stage, and the CPU time is
what a two-core machine has to fit.

Measured run
------------

The figures below come from ``bash .ci/run`` with an empty HOME on a fresh
clone of commit 3a64f9b on this 8-core machine (the characteriser ran with
``--jobs 8``). The whole run took 25.7 minutes of wall time and 68.8 CPU
minutes, of which the stages took:

.. list-table::
   :header-rows: 1

   * - stage
     - work
     - wall, min
     - CPU, min
   * - 1-library
     - ``make``: layouts and views of three cells, ``signoff extract`` of
       them and of sg13g2_and2_1 and sg13g2_or2_1, characterisation of the
       five at two corners, Liberty tables, Verilog delays, datasheets
     - 13.4
     - 30.3
   * - 1-block
     - sampler_core, 42 instances, through OpenROAD-flow-scripts
     - 5.2
     - 23.9
   * - 1-signoff
     - ``signoff run signoff/ncl_core.toml`` with its three planted faults
     - 4.8
     - 12.2
   * - 4-tests
     - pytest, with the hysteresis testbench
     - 2.0
     - 2.1

The same characterisation took about half the CPU time in the run of commit
c696d99 (ncl_th22r_1 at typ: 76.6 s there, 160.8 s here), although the code
and the ngspice runs are the same. This machine shares its cores, so a CPU
figure can move by a factor of 2 between runs. The counts of runs and rounds
below do not move.

Generation
~~~~~~~~~~

The generator stops a cell after 700 router rounds over all its tries, so
a cell that cannot route ends in a few minutes with the tries, the rounds
and the widths it reached. The planted faults rebuild the cell they break in
signoff's copy of the project.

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
     - 2.2
   * - ncl_th23_1
     - 5.76
     - 1
     - 32
     - 11.9
   * - ncl_th34w2_1
     - 7.68
     - 13
     - 261
     - 151.4
   * - fault th23_no_hold1_feedback (ncl_th23_1)
     - 5.76
     - 1
     - 32
     - 9.0
   * - fault th34w2_weight_swap (ncl_th34w2_1)
     - 8.16
     - 21
     - 588
     - 231.9
   * - fault th34w2_weight_swap_hysteresis (ncl_th34w2_1)
     - 8.16
     - 21
     - 588
     - 242.0

The weight-swapped ncl_th34w2_1 routes after 588 of its 700 rounds. Its
rounds are a count and do not change from run to run, but a change to the
router can move it past the budget.

Characterisation
~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - cell
     - input pins
     - typ_1p20V_25C, CPU s
     - slow_1p08V_125C, CPU s
     - ngspice runs per corner
   * - ncl_th22r_1
     - 3
     - 160.8
     - 184.7
     - 17
   * - ncl_th23_1
     - 3
     - 152.8
     - 206.0
     - 18
   * - ncl_th34w2_1
     - 4
     - 366.6
     - 406.4
     - 32
   * - sg13g2_and2_1
     - 2
     - 37.6
     - 44.4
     - 9
   * - sg13g2_or2_1
     - 2
     - 35.0
     - 38.0
     - 9

One ngspice process runs the whole 7 by 7 table of an input pin, with both
output edges in each transient, so a cell costs about one process per input
pin and corner, plus one for the side-state search of each pin, one for the
loaded search point and one operating point for each stable state. Per input
pin at both corners this run measured 115 CPU s for ncl_th22r_1, 120 s for
ncl_th23_1 and 193 s for ncl_th34w2_1, which has more side states to search
for each arc and 23 stable states for its leakage.

Routed block
~~~~~~~~~~~~

Of the 23.9 CPU minutes of sampler_core, 21.1 are the detailed router's pin
access analysis, which runs once before global routing (10.2 minutes) and
again before detailed routing (10.8 minutes). The sampler places each cell
at seven track offsets in two orientations, so every instance is unique and
gets its own analysis.

Projection for the twelve cells
-------------------------------

.. list-table::
   :header-rows: 1

   * - work
     - CPU, min
     - basis
   * - characterisation of twelve cells
     - 114
     - 49 input pins and outputs counted over the twelve cells (ncl_dregs_1
       twice for its two outputs), at 140 CPU s for a pin at both corners,
       between the 115 and 193 measured
   * - characterisation of the two kit cells
     - 2.6
     - measured
   * - layouts, views and extraction
     - 12
     - 2.8 measured for three cells; four more cells with four or five
       inputs at about 150 s each
   * - sampler_core and sampler_full
     - 120
     - 23.9 measured for 42 instances; sampler_full places each of twelve
       cells 14 times, and the pin access grows with the unique instances
   * - adder builds, fill and density deck
     - 20
     - not measured yet
   * - sign-off of the three configurations, with the adder benches and the
       planted faults
     - 45
     - 12.2 measured for ncl_core with three faults; the adder benches are
       not measured yet
   * - tests
     - 3
     - 2.1 measured
   * - total
     - about 317
     -

The projection is about three times the budget of 105 CPU minutes. The two
largest parts are the characterisation, which must become at least 5 times
cheaper, and the pin access of the sampler blocks. This is an open item in
signoff/pending.
