CI budget
=========

CI must end within 60 minutes on a machine with two cores, so the whole run
has about 105 CPU minutes: ngspice runs, routes and sign-off share the cores.
``.ci/stages`` prints the wall and CPU time of every stage, and the CPU time is
what a two-core machine has to fit.

Measured run
------------

The figures below come from ``bash .ci/run`` with an empty HOME on a fresh
clone of commit 9a6f897 on this 8-core machine (the characteriser ran with
``--jobs 8``). The whole run took 6.9 minutes of wall time and 17.1 CPU
minutes, of which the stages took:

.. list-table::
   :header-rows: 1

   * - stage
     - work
     - wall, min
     - CPU, min
   * - 1-views
     - layouts, schematics, LEF, Verilog and Liberty without tables
     - 0.1
     - 0.1
   * - 1-extract
     - ``signoff extract`` of the two cells and sg13g2_and2_1, sg13g2_or2_1
     - 0.0
     - 0.1
   * - 1-characterise
     - four cells at two corners
     - 3.7
     - 7.7
   * - 1-liberty
     - Liberty tables, Verilog delays, datasheets
     - 0.0
     - 0.0
   * - 1-block
     - sampler_core, 28 instances, through OpenROAD-flow-scripts
     - 2.0
     - 6.8
   * - 1-signoff
     - ``signoff run signoff/ncl_core.toml``
     - 0.3
     - 1.4
   * - 4-tests
     - pytest
     - 0.6
     - 0.7

Characterisation, from the same run:

.. list-table::
   :header-rows: 1

   * - cell
     - input pins
     - typ_1p20V_25C, CPU s
     - slow_1p08V_125C, CPU s
     - ngspice runs per corner
   * - ncl_th22r_1
     - 3
     - 71.8
     - 83.7
     - 17
   * - ncl_th23_1
     - 3
     - 105.3
     - 118.7
     - 18
   * - sg13g2_and2_1
     - 2
     - 17.8
     - 20.0
     - 9
   * - sg13g2_or2_1
     - 2
     - 19.1
     - 23.4
     - 9

One ngspice process runs the whole 7 by 7 table of an input pin, with both
output edges in each transient, so a cell costs about one process per input
pin and corner, plus one for the side-state search of each pin, one for the
loaded search point and one operating point for each stable state. At a
corner the cost grows with the input pins, at about 30 CPU s per pin.

Projection for the twelve cells
-------------------------------

.. list-table::
   :header-rows: 1

   * - work
     - CPU, min
     - basis
   * - characterisation of twelve cells
     - 52
     - 49 input pins and outputs counted over the twelve cells (ncl_dregs_1
       twice for its two outputs), at 63 CPU s for a pin at both corners
   * - characterisation of the two kit cells
     - 1.4
     - measured
   * - layouts, views and extraction
     - 2
     - 0.2 measured for two cells
   * - sampler_core and sampler_full
     - 20
     - 6.8 measured for 28 instances; sampler_full places each of twelve
       cells 14 times
   * - adder builds, fill and density deck
     - 20
     - not measured yet
   * - sign-off of the three configurations, with the adder benches
     - 20
     - 1.4 measured for ncl_core; the adder benches are not measured yet
   * - tests
     - 2
     - 0.7 measured
   * - total
     - about 117
     -

The projection is about 12 CPU minutes over the budget, so the full release
needs the characterisation cheaper than it is now (it is the largest part),
and the adder benches and routes must be measured before the stages are
fixed. This is an open item in signoff/pending.
