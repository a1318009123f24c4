Leakage of the SMTNCL gate
==========================

The SMTNCL gate ncl_th23s_1 follows the gate of figure 7b in "Multi-Threshold
NULL Convention Logic (MTNCL): An Ultra-Low Power Asynchronous Circuit Design
Methodology", section 2.3.2. The paper draws its sleep devices and most of its
PMOS as high-Vt transistors. SG13G2 has no high-Vt low-voltage MOS, so the
library puts a stack of two minimum-length sg13_lv devices wherever the paper
has a high-Vt one, and it adds a PMOS header above the output inverter. This
page gives the device and cell figures behind that choice.

Every figure on this page was printed by one run of
``python3 -m ncl.leakage --out build/leakage`` (the body of ``make leakage``),
on the extracted netlists build/extracted/ncl_th23s_1.spice and
build/extracted/ncl_th23_1.spice of ``signoff extract signoff/ncl_core.toml``.
The run writes build/leakage/report.txt, build/leakage/devices.txt and
build/leakage/leakage.json, and every ngspice run has its own folder under
build/leakage. The corners are typ_1p20V_25C (mos_tt, 25 C, 1.2 V) and
slow_1p08V_125C (mos_ss, 125 C, 1.08 V).

Substitutes for the high-Vt devices
-----------------------------------

The generator draws a single gate length (0.13 um, ``networks.LENGTH``), so a
high-Vt PMOS is replaced by a stack and not by a longer device. For the NMOS a
stack is the only choice in any case, because a longer sg13_lv_nmos leaks more
than a short one (the reverse short-channel effect of the halo implant). The
on-current below is that of the substitute relative to a single 0.13 um device
of the same width, from the device table.

.. list-table::
   :header-rows: 1
   :widths: 20 25 25 30

   * - role in figure 7b
     - device in ncl_th23s_1
     - asleep at NULL
     - on-current cost, typ / slow
   * - gating (sleep) NMOS under the set network, high-Vt
     - two 0.74 um NMOS in series, gate SLEEP_B
     - off with the full supply across the set network and the stack
     - 53 % / 54 % (158 / 86 uA for the pair)
   * - hold0 PMOS, high-Vt
     - the exact dual of the set network, two 0.42 um devices deep in every
       path, so no device is added
     - on, every node at VDD
     - 47 % / 46 % (41 / 24 uA per path)
   * - keeper PMOS from VDD to N, high-Vt as every PMOS but the output
       inverter's
     - two 0.42 um PMOS in series, gate SLEEP_B
     - on, both ends at VDD
     - 47 % / 46 %
   * - SLEEP inverter PMOS, high-Vt
     - two 0.42 um PMOS in series, gate SLEEP
     - off with the full supply from VDD to SLEEP_B
     - 47 % / 46 %
   * - output inverter NMOS, may be high-Vt
     - one 0.74 um NMOS, no substitute
     - on with X low, only gate current
     - none (297 / 160 uA)
   * - sleep pull-down NMOS, low-Vt so that it turns on fast
     - one 0.36 um NMOS, gate SLEEP
     - on with X low, only gate current
     - none
   * - output inverter PMOS, low-Vt
     - one 1.12 um PMOS under a 1.12 um header PMOS, gate SLEEP
     - off, in series with the header
     - the pair drives 47 % / 46 % of a single device

The output inverter NMOS stays a single device because it is on in every
sleep state (the sleep pull-down holds X low and the keeper holds N high). It
is off only while the gate is awake with X high, where a stack would cut
17.7 pA to 4.2 pA at typical but nearly halve the drive of every falling X.

A longer PMOS would have given the following instead of the stack, at the
0.42 um of the SLEEP inverter and the keeper (off current, then on-current).
At typical an L = 0.26 um device drives as much as the stack (42.7 against
41.4 uA) and leaks 26 % less (3.6 against 4.9 pA). At slow it leaks 44 % more
(120.9 against 83.7 pA), because the stack cuts the channel current by two
thirds and the longer device only by a third. An L = 0.50 um device leaks
least at typical (2.0 pA), 11 % more than the stack at slow (92.8 pA), and
drives 58 % of the stack (24.1 uA). When on, the stack draws 31.2 pA of gate
current per um at typical, the 0.26 um device 25.0 pA and the 0.50 um device
42.6 pA. So at slow, where the leakage is large, the stack is the better
substitute, and at typical an L = 0.26 um device would have been better if
the generator could draw it.

Device table
------------

Each device sits alone at W = 1 um in benches/leakage_devices.sp, with its own
ammeters. The committed deck holds the typical corner, and the study rewrites
its ``.lib``, ``.temp`` and ``.param supply`` lines for each corner (a deck
without exactly one of each fails). The bench devices carry no junction areas,
so the kit computes them from the width (0.34 um of diffusion on each side,
also at the middle node of a stack), with ``pre_layout=1`` as in a schematic.

The off current is split as follows:

- off: drain at the supply, gate, source and body at their own rail. The drain
  current is the channel current plus the drain junction.
- junction: the same with the source raised to the drain's level, so that no
  channel current flows. The drain current is the junction part alone (with
  the gate-to-drain overlap current at that bias).
- channel: off minus junction. It is checked against the source current of
  the off bench, which carries the channel current alone because the source
  junction has no bias. Every device agrees within 5 %, the largest
  difference being 2.8 % (the PMOS stack at slow, whose middle node junction
  leaks through the lower device).
- gate: gate at the far rail, drain, source and body at their own rail.
- on: gate and drain at the far rail, so that the magnitudes of Vgs and Vds
  are both VDD.

A stack is two devices in series with their gates tied. Currents are in pA
and on-currents in uA, per um of width.

.. list-table::
   :header-rows: 1

   * - device
     - corner
     - off
     - channel
     - junction
     - gate
     - on, uA
   * - nmos L = 0.13 um
     - typ / slow
     - 23.88 / 176.49
     - 22.79 / 175.48
     - 1.08 / 1.01
     - 29.36 / 5.59
     - 401.1 / 216.8
   * - nmos L = 0.26 um
     - typ / slow
     - 111.76 / 1516.76
     - 110.68 / 1515.75
     - 1.08 / 1.01
     - 123.18 / 28.89
     - 342.1 / 180.3
   * - nmos L = 0.50 um
     - typ / slow
     - 219.12 / 3083.70
     - 218.04 / 3082.69
     - 1.08 / 1.01
     - 261.27 / 65.99
     - 236.9 / 118.7
   * - nmos 2 x 0.13 um
     - typ / slow
     - 5.68 / 42.85
     - 4.59 / 41.63
     - 1.09 / 1.22
     - 58.73 / 11.18
     - 213.9 / 116.8
   * - pmos L = 0.13 um
     - typ / slow
     - 42.04 / 390.19
     - 41.03 / 289.51
     - 1.01 / 100.68
     - 15.59 / 5.08
     - 211.7 / 121.3
   * - pmos L = 0.26 um
     - typ / slow
     - 8.57 / 287.91
     - 7.56 / 187.23
     - 1.01 / 100.68
     - 24.97 / 7.82
     - 101.6 / 59.7
   * - pmos L = 0.50 um
     - typ / slow
     - 4.67 / 221.07
     - 3.66 / 120.39
     - 1.01 / 100.68
     - 42.60 / 13.26
     - 57.4 / 33.2
   * - pmos 2 x 0.13 um
     - typ / slow
     - 11.61 / 199.38
     - 10.53 / 85.51
     - 1.08 / 113.86
     - 31.18 / 10.16
     - 98.5 / 56.1

At slow about 101 pA per um of PMOS drain flows from the n-well junction, and
it does not fall with L or with stacking. It is 57 % of the stack's off
current, so no PMOS substitute leaks less than that floor. The NMOS junction
part stays near 1 pA per um at both corners. The gate current of an on device
grows with its gate area, which makes gate current the largest leakage of the
SMTNCL gate at typical.

Cells
-----

Each cell state is one operating point of the extracted netlist with A, B and
C low (NULL). ncl_th23s_1 is asleep with SLEEP high and awake with SLEEP low.
ncl_th23_1 is at NULL with X low, because the static gate can hold X high at
NULL only for a while. The run fails when X or N settles more than 10 % of VDD
from its rail level, and when ngspice needs gmin or source stepping.

The total is the current from VDD plus the current drawn through the high
inputs (SLEEP drives the gates of the on NMOS while asleep), as the
characteriser counts leakage power. The output share splits the supply in a
copy of the netlist: the device of the output pull-up at VDD (the header of
ncl_th23s_1, the output PMOS of ncl_th23_1) gets its own supply source on its
VDD end and body, and so does the body of the output PMOS, so the share holds
the channel current of the pull-up and the n-well junctions of its devices.
The devices are found by their gate and connections (the PMOS gated by N with
an end at X, then the PMOS gated by SLEEP between its other end and VDD), and
the run fails unless each is found exactly once. Currents are in pA.

.. list-table::
   :header-rows: 1

   * - cell and state
     - corner
     - total
     - from VDD
     - through inputs
     - output pull-up
     - share
   * - ncl_th23s_1 asleep
     - typ
     - 87.2
     - 73.1
     - 14.2
     - 11.6
     - 13.3 %
   * - ncl_th23s_1 awake
     - typ
     - 167.8
     - 167.8
     - 0.0
     - 60.3
     - 35.9 %
   * - ncl_th23_1 at NULL
     - typ
     - 137.3
     - 137.3
     - 0.0
     - 45.0
     - 32.8 %
   * - ncl_th23s_1 asleep
     - slow
     - 336.0
     - 333.2
     - 2.8
     - 222.6
     - 66.2 %
   * - ncl_th23s_1 awake
     - slow
     - 569.0
     - 569.0
     - 0.0
     - 440.7
     - 77.5 %
   * - ncl_th23_1 at NULL
     - slow
     - 535.2
     - 535.2
     - 0.0
     - 435.8
     - 81.4 %

Asleep, ncl_th23s_1 draws 0.635 of the static gate's leakage at typical and
0.628 at slow (0.532 and 0.623 from VDD alone). At slow two thirds of it is
the output pull-up stack, and the hand sum puts another 84 pA in the SLEEP
inverter's PMOS stack. At typical most of it is gate current of the on
devices (hold0, keeper, output NMOS, sleep pull-down).

Awake at NULL, ncl_th23s_1 leaks more than the static gate at both corners.
The gating stack is on and draws gate current over twice the gate area of one
device (43.5 pA at typical in the hand sum), the SLEEP inverter's NMOS is off
with the full supply across it, and the output PMOS has only the header above
it.

Output header
-------------

The header is a PMOS gated by SLEEP in series with the output PMOS, so that
asleep the output pull-up is a stack of two off devices. The budget compares
three pre-layout schematics of ncl_th23s_1, written by ``ncl.schematic`` from
``ncl.networks.smtncl_networks(entry, header=False)`` and ``header=True``
through ``ncl.layout.place.to_circuit``: no header, the generator's 1.12 um
header, and the same header widened to 2.24 um. They are not extracted, so
they have no wiring capacitance and their devices take ``pre_layout=1``.

The asleep figure is the total leakage at NULL as in the cell table. The delay
is that of X rising when B rises with A high, C low and SLEEP low, from 50 %
of B to 50 % of X, with a 0.0966 ns input slew (20 % to 80 %, a point of the
characterised grid) and 23.4 fF on X. The X slew is from 20 % to 80 %.

.. list-table::
   :header-rows: 1

   * - variant
     - corner
     - asleep, pA
     - output pull-up, pA
     - X rise delay, ps
     - X slew, ps
     - asleep against no header
     - delay against no header
   * - no header
     - typ
     - 128.5
     - 45.1
     - 231.5
     - 118.3
     -
     -
   * - header 1.12 um
     - typ
     - 95.1
     - 11.7
     - 304.5
     - 214.2
     - -26.0 %
     - +31.5 %
   * - header 2.24 um
     - typ
     - 100.4
     - 17.0
     - 268.0
     - 165.8
     - -21.9 %
     - +15.8 %
   * - no header
     - slow
     - 552.5
     - 435.9
     - 356.2
     - 184.7
     -
     -
   * - header 1.12 um
     - slow
     - 339.3
     - 222.7
     - 470.0
     - 333.1
     - -38.6 %
     - +31.9 %
   * - header 2.24 um
     - slow
     - 387.3
     - 270.6
     - 412.9
     - 257.8
     - -29.9 %
     - +15.9 %

The extracted ncl_th23s_1 with its header removed in a copy of the netlist
(the header's inner node joined to VDD) leaks 120.6 pA asleep at typical and
549.2 pA at slow. That is 0.878 and 1.026 of the static gate at NULL, so
without the header the sleeping gate would save little at typical and
nothing at slow.

The generator takes the 1.12 um header (``OUTPUT_HEADER`` and
``WIDTHS[("p", "header")]`` in ncl/networks.py). It cuts the asleep leakage
by 39 % at slow (552.5 to 339.3 pA on the schematic) and 26 % at typical, and
it costs 73 ps at typical and 114 ps at slow on the X rise at this load, about
a third of the delay. The 2.24 um header halves that cost (+16 %) but keeps
less of the saving (387.3 pA at slow, 100.4 pA at typical), so it suits a
gate on a timing-critical path better than the drawn one does.

Second figures
--------------

Every reported figure has a second figure made another way, and the run fails
when the two differ by more than a ratio of 1.35 (1.05 for the device bench),
either way round:

- device channel part against the source current of the off bench, as above;
- cell leakage against a hand sum of the device table, each term scaled by
  the width of the devices it stands for (the terms are printed in the
  report): off stacks by ``p2x130`` or ``n2x130``, single off devices by
  ``p130`` or ``n130``, on devices by their gate current, and the set drains
  at N by the junction part;
- output pull-up current against the device bench, the stack (asleep) or the
  single PMOS (awake, static) at 1.12 um;
- header budget leakage against the hand sum and against the extracted cell
  with its header removed, drawn or widened in a copy of the netlist;
- header budget delay against the same edge on that extracted copy.

The hand sums lie 3 % to 28 % above the extracted cells. The largest gap is
ncl_th23s_1 asleep at typical (87.2 against 111.4 pA), where gate current
dominates. The pre-layout schematic draws 95.1 pA there, so most of the gap
comes from scaling per um figures of a 1 um device to 0.36 um and 0.42 um
devices, and the rest from the extraction's ``pre_layout=0``. The pre-layout
delays lie within 1.2 % of the extracted ones, so that check catches a wrong
edge or load and not a modelling error. ``tests/test_leakage.py`` checks that
doubling either side of any comparison fails it.

Limits
------

The study covers NULL only. Asleep with DATA at the inputs the keeper holds N
high against the set network, and awake at DATA the output NMOS, the sleep
pull-down and the keeper are the off devices. Neither state was run. The 1.35
bound fits the figures at both corners, but the asleep hand sum at typical uses
more than three quarters of it.
