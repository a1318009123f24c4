Design review
=============

Reviewers who had no part in a design try to break it with concrete failing
cases before it is built. Each finding below names the failing case, its
severity, the fix (or the reason for none) and the test or run that covers it
now, or the part of the work that will add that test. Findings R1 to R9 are
those of the review of the library's plan. Findings M1 onwards are those of the
review of the Metal2 jumpers in cell wiring.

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
     - ``tests/test_reset.py`` on the extracted ncl_th22r_1 at typical and
       slow (RESET_B low holds N high and X low with A and B high; RESET_B
       high releases it), and the same test on a copy with the devices swapped
       (tests/faults/th22r_reset_swapped.patch), which must fail; signoff
       logic on ncl_th22r_1
   * - R2
     - SMTNCL1 with only the feedback NMOS: in ncl_dregs_1, KI falling while
       D is still 1 leaves hold0 and the feedback NMOS both on, so N goes to
       VDD and Q drops, or N sits at 0.20 V drawing 30 uA.
     - high
     - The output-gated PMOS in series with hold0, as the MTNCL paper
       (section 3.1) adds two devices.
     - to come with ncl_dregs_1: the hysteresis testbench's KI-first NULL
       orders and a DC bench of the contention state at slow
   * - R3
     - In SMTNCL and SMTNCL1, DATA arriving while asleep turns hold0 off with
       the foot off, so N floats; raising SLEEP with the set inputs high left
       X at 0.54 V at slow with 0.1 mA through the output stage.
     - high
     - A long PMOS from VDD to N gated by the inverted SLEEP holds N high in
       sleep.
     - to come with ncl_th23s_1: the hysteresis testbench's sleep cases and
       signoff logic at slow
   * - R4
     - One function per m, n and weights: SMTNCL drops X on a partial NULL
       while awake, SMTNCL1 holds X until sleep and the static gate until
       every input is low, so one model fails two of the three.
     - high
     - The function path reads variant, reset and inversion.
     - ``tests/test_function.py`` and ``tests/test_verilog.py`` for all three
       structures; signoff logic for the sleep cells when they are built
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
     - stage times printed by ``.ci/stages`` now; doc/budget.rst with the
       characterisation issue
   * - R9
     - The TH23 B to X rise is 25 % to 40 % slower with A high than with C
       high, and leakage differs 1.5 to 1.8 times between the two held
       output states.
     - low
     - Slowest side state per arc, and the output state in every leakage
       ``when``.
     - to come with the characteriser: signoff arcs
