CI budget
=========

CI must end within 60 minutes on a machine with two cores, so the whole run
has about 105 CPU minutes: ngspice runs, routes and sign-off share the cores.
``.ci/stages`` prints the wall and CPU time of every stage, and the CPU time is
what a two-core machine has to fit.

Measured run
------------

The figures below come from ``bash .ci/run`` with an empty HOME on a fresh
clone of commit f99aff8 on this 8-core machine (the characteriser ran with
``--jobs 8``). The whole run took 17.0 minutes of wall time and 65.8 CPU
minutes, of which the stages took:

.. list-table::
   :header-rows: 1

   * - stage
     - work
     - wall, min
     - CPU, min
   * - 1-library
     - ``make``: layouts and views of four cells, ``signoff extract`` of
       them and of sg13g2_and2_1 and sg13g2_or2_1, characterisation of the
       six at two corners, Liberty tables, Verilog delays, datasheets
     - 9.7
     - 45.0
   * - 1-block
     - sampler_core, 56 instances, through OpenROAD-flow-scripts
     - 2.3
     - 10.8
   * - 1-signoff
     - ``signoff run signoff/ncl_core.toml`` with its four planted faults
     - 3.1
     - 7.9
   * - 4-tests
     - pytest, with the hysteresis testbench, the leakage study at typical
       and the R3 sleep bench
     - 1.7
     - 1.8

The run of commit 3a64f9b, with three cells, took 25.7 minutes and 68.8 CPU
minutes. Its characterisation took about twice the CPU time of the same runs
in the run of commit c696d99, although the code and the ngspice runs were the
same. This machine shares its cores, so a CPU figure can move by a factor of
2 between runs. The counts of runs and rounds below do not move.

Generation
~~~~~~~~~~

The generator stops a cell after 700 router rounds over all its tries, so
a cell that cannot route ends in a few minutes with the tries, the rounds
and the widths it reached. The planted faults rebuild the cell they break in
signoff's copy of the project. The fault builds' CPU times are from their
build logs in that run.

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
     - 0.9
   * - ncl_th23_1
     - 5.76
     - 1
     - 32
     - 6.7
   * - ncl_th34w2_1
     - 7.68
     - 13
     - 261
     - 69.9
   * - ncl_th23s_1
     - 6.72
     - 9
     - 165
     - 20.2
   * - fault th23_no_hold1_feedback (ncl_th23_1)
     - 5.76
     - 1
     - 32
     - 4.3
   * - fault th34w2_weight_swap (ncl_th34w2_1)
     - 8.16
     - 21
     - 588
     - 148.2
   * - fault th34w2_weight_swap_hysteresis (ncl_th34w2_1)
     - 8.16
     - 21
     - 588
     - 151.0
   * - fault th23s_no_keeper (ncl_th23s_1)
     - 6.72
     - 9
     - 165
     - 16.7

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
     - 95.9
     - 134.2
     - 35
   * - ncl_th23_1
     - 3
     - 129.9
     - 145.5
     - 36
   * - ncl_th34w2_1
     - 4
     - 231.2
     - 221.5
     - 56
   * - ncl_th23s_1
     - 4
     - 622.8
     - 906.9
     - 113
   * - sg13g2_and2_1
     - 2
     - 26.2
     - 31.1
     - 21
   * - sg13g2_or2_1
     - 2
     - 20.5
     - 22.3
     - 21

Each input pin's 7 by 7 table, with both output edges in each transient, is
split into one ngspice process per worker, so a cell costs about eight
processes per input pin and corner and pass, plus one for the side-state
search of each pin, one for the loaded search point and one operating point
for each stable state. Per input pin at both corners this run measured 77 CPU
s for ncl_th22r_1, 92 s for ncl_th23_1, 113 s for ncl_th34w2_1 and 382 s for
ncl_th23s_1. The sleep cell costs three to four times a static one. Its
tables bend enough for both refinement passes, each of which simulates the
whole grid again with the added points (92 table processes per corner
against 28 for ncl_th34w2_1, which needs none), and every setup step that
switches X waits for the slow X rise under the header.

ncl_dregs_1 joined the library after that run. Its characterisation, run
alone on this machine with ``python3 -m ncl.characterise --cell ncl_dregs_1
--jobs 8`` at each corner, took 3364.4 CPU s at typ_1p20V_25C and 3276.5 CPU
s at slow_1p08V_125C, 117 ngspice runs each, 601 and 569 s of wall time. That
is 830 CPU s for each of its four input pins and two outputs at both corners,
twice the sleep gate's figure, and more than the other five cells together.
Its generation took 51.8 CPU s (try 5, 137 rounds), and ``signoff run
signoff/ncl_core.toml`` with its R2 fault took 240 s for the five faults
against 163 s for four.

Routed block
~~~~~~~~~~~~

sampler_core took 10.8 CPU minutes for 56 instances, against 23.9 for 42 in
the run of 3a64f9b, where 21.1 minutes were the detailed router's pin access.
Since the LEF pins take their Metal2 jumpers (design review S8), the pin
access of the detailed router took 4.6 CPU minutes. The sampler places each
cell at seven track offsets in two orientations, so every instance is unique
and gets its own analysis.

Projection for the twelve cells
-------------------------------

.. list-table::
   :header-rows: 1

   * - work
     - CPU, min
     - basis
   * - characterisation of the seven static cells and the MUTEX
     - 49
     - 28 input pins and outputs (ncl_mutex_1 twice for its two outputs) at
       105 CPU s for a pin at both corners, between the 77 and 113 measured
   * - characterisation of the four sleep cells
     - 194
     - ncl_th23s_1 (25.5) and ncl_dregs_1 (110.7) measured; ncl_th23s1_1
       and ncl_th34w2s1_1, 9 input pins, at the 382 CPU s of ncl_th23s_1
   * - characterisation of the two kit cells
     - 1.7
     - measured
   * - layouts, views and extraction
     - 13
     - 2.5 measured for five cells; seven more cells, four of them with
       four or five inputs, at up to 150 s each
   * - sampler_core and sampler_full
     - 50
     - 10.8 measured for 56 instances; sampler_full places each of twelve
       cells 14 times, three times as many unique instances
   * - adder builds, fill and density deck
     - 20
     - not measured yet
   * - sign-off of the three configurations, with the adder benches and the
       planted faults
     - 45
     - 7.9 measured for ncl_core with four faults; the adder benches are
       not measured yet
   * - tests
     - 4
     - 1.8 measured with four cells
   * - total
     - about 380
     -

The projection is about three and a half times the budget of 105 CPU
minutes. The characterisation is now about two thirds of it, and the sleep
cells four fifths of that. It must become at least 5 times cheaper, which is
an open item in signoff/pending.
