Characterisation
================

The Liberty of the library is made from ngspice runs on the netlists that ``signoff extract``
writes, so that the timing you read is that of the layout, parasitics included, and signoff's
arcs check simulates the same netlist again. You make every corner at both ends of the body-bias
range, and the Verilog models, with::

    make lib specify

or one corner at one bias to standard output with::

    icdualrail lib build --corner typ > build/icdr_vbn_typ.lib
    icdualrail lib build --corner slow --vbn=-0.4 > build/icdr_vbn_slow_rbb.lib

Give ``--corner`` and ``--vbn`` comma-separated lists, with ``--out FOLDER``, to make several
files in one pool of runs, as ``make lib`` does. ``icdualrail lib`` works on every cell in the
folder you give it. It writes ``BUILD/vbn/extract.toml``, a signoff configuration of those cells
with the library's limits, and ``signoff extract`` writes their netlists from the folder's own
layouts into ``BUILD/vbn/extracted/``. A layout that does not match its schematic stops the
command with signoff's line for it. ``make lib`` passes ``--library``, which keeps to the
library's cells, so cells of your own in ``build/`` stay out of the library's Liberty. The
committed views in ``lib/vbn/`` must equal a fresh build, which signoff checks. The Verilog models in ``verilog/vbn/`` carry a ``specify``
block whose delays are read from the typical Liberty at 0 V by ``icdualrail specify``.

Corners and body bias
---------------------

The library is characterised at two corners only, tt at 1.20 V and 25 C and ss at 1.08 V and
125 C, and claims no other temperature or supply. Runs at ss, 1.08 V and -40 C showed that
the slow Liberty does not bound the delays there, and that ``cpl_fa_nokeeper_x1`` fails to
switch at -40 C with VBN = -0.4 V.

The ``vbn`` library supports a body bias from VBN = -0.4 V to 0 V. Reverse bias slows the NMOS
trees, so Liberty is made at both ends of the range at both corners, and a design is timed with
the files of the end it runs at. A value between the ends lies between the two files' timing.
Forward bias is outside the range, and ``icdualrail lib`` refuses any VBN outside it.

.. list-table::
   :header-rows: 1

   * - File
     - Models
     - VDD
     - Temperature
     - VBN
   * - ``icdr_vbn_typ.lib``
     - tt
     - 1.20 V
     - 25 C
     - 0 V
   * - ``icdr_vbn_slow.lib``
     - ss
     - 1.08 V
     - 125 C
     - 0 V
   * - ``icdr_vbn_typ_rbb.lib``
     - tt
     - 1.20 V
     - 25 C
     - -0.4 V
   * - ``icdr_vbn_slow_rbb.lib``
     - ss
     - 1.08 V
     - 125 C
     - -0.4 V

The reverse-bias files leave out the CPL full adders (``REVERSE_BIAS_OUT`` in
``icdualrail/library.py``), whose output slews between the grid's input slews did not meet
signoff's arcs check there (see *CPL full adder*).

Each file states its VBN in its header comment and in ``voltage_map (VBN, ...)``, and the
reverse-bias files name their operating conditions ``typ_rbb`` and ``slow_rbb``. The files at
0 V are judged by ``signoff/icdualrail.toml`` with every other check of the library. The
reverse-bias files are judged by ``signoff/icdualrail_rbb.toml``, which holds VBN at -0.4 V and
runs logic, liberty and arcs (kind ``models``) on the same extracted netlists, without repeating
the drawn checks, which the bias does not change. Its logic check follows the Liberty functions,
because the Verilog models carry the delays at 0 V.

The ``tied`` library has no body pin, so it has one file per corner, ``lib/tied/icdr_tied_typ.lib``
and ``icdr_tied_slow.lib``, made with ``make lib specify BODY=tied`` from the same characteriser
at the same grid, and judged with the rest of that library by ``signoff/icdualrail_tied.toml``.
The decks still hold a VBN source at 0 V, which no ``tied`` cell pin reaches, and the files name
no VBN in their header or voltage map.

An undriven signal pin, such as the bias tap's VREF, is tied to ground through 1 GOhm in the
leakage run, as in the static bench, because ngspice finds no operating point for an open node.

Runs
----

For every input pair and every side state in which the pair moves an output, one transient
drives the pair with two complementary ramps that start together, first up and then down, and
measures every output on both edges. Each such case runs the cell's whole grid of input slew
and output load (below) in one ngspice process, with the loads changed by ``alter`` between the
points, so that the models are loaded once. At each point every output of the cell carries the
same load. Every case of every cell, corner and bias end, and every leakage run, is one job in a
single pool, so more cores make ``make lib`` faster. Each process uses one thread and its own
folder under ``build/char/vbn/CORNER/CELL/caseN/``, and the waveform files are deleted once they
are read.

A cell whose input feeds a pass-device source (the CPL full adders) is run otherwise. Its inner
highs, charged through nMOS pass devices, creep up for microseconds, so an edge measured from the
DC operating point is 10 % or more slower or faster than one after any real rest (see
*CPL node levels*). Each of its runs therefore starts from the DC point of the opposite state,
moves the pair there and back with a lead-in edge, and rests 10 ns (``PASS_REST_NS``) before each
measured edge and after the last one. The signoff configurations give these cells
``step_ns = 10``, so that signoff's checks rest as long between vectors. Such an input also draws
the charge that its pass devices carry into the inner nodes, so its pin capacitance is that of
an ideal ramp source, not gate charge alone. Each Liberty file says in its header that every
input is an ideal ramp and how the capacitance is taken, and each such pin carries a comment
that it feeds pass-device sources. ``tests/test_cpl_drive.py`` drives A of ``cpl_fa_x1``
through an ``inv_x1`` instead and holds the Liberty's prediction of both edges to ngspice.

The time step is short only where the cell switches. Around each input edge a window runs from
two steps before the ramp to its end plus three output times (10 ns per pF of load) plus
0.2 ns, and in it the largest step is a tenth of the longer of the ramp and one output time.
Outside the windows ngspice steps freely. A run whose whole length is at most 200 such steps
keeps the short step throughout, because windows save little there. The corners of the ramps
are written in full, so that the second edge never starts before the time at which the first
edge's leakage is read. ``tests/test_char_steps.py`` holds every delay, slew, energy and pin
capacitance of five cases of the carry and the XOR, at typ, slow and VBN = -0.4 V and at nine
grid points, within 1 % (0.5 ps for a time under 50 ps) of the same runs with a tenth of the
ramp as the largest step throughout, and the leakage decks equal. The windows make a case 2.2
to 2.7 times cheaper on one core (carry and XOR at typ and slow).

The grid is the kit's own for x1 outputs with two more input slews, 0.0576 ns halfway up the
kit's first step and 1.885 ns halfway up its last. signoff's arcs check of the reverse-bias
Liberty also simulates one point between grid points, and on the kit's 7 x 7 grid it found the output slew of ``dcvsl_fa_x1``
from CI to ``S_N`` 5.3 % off ngspice at 1.885 ns and 12 fF, against its 5 %. The plan allows a
5 x 5 grid to keep the stage within its share of CI, and one was tried (slews 0.0186, 0.0966,
0.3294, 1.263 and 2.5074 ns, loads 1, 4, 8, 32 and 100 fF). It halved the stage, but the same
check found seven output slews 5.1 to 6.6 % off between grid points, in ``dcvsl_xor2_x1``,
``dcvsl_buf_x2`` and ``dcvsl_fa_x1``, so it was dropped.

.. list-table::
   :header-rows: 1

   * - Grid
     - Six Liberty files on 2 cores
     - Run
   * - 8 x 7 (this grid without 0.0576 ns)
     - 1315 s
     - the characterisation stage of ``.ci/run`` under ``taskset -c 0,1`` on a clean clone of
       commit 877e134, with another job on four of the other cores
   * - 7 x 7 (the kit's)
     - 1120 s
     - ``taskset -c 0,1 make each TARGET="lib specify library"`` on the cells of commit 877e134
       with the kit's grid, with another job on the other cores
   * - 5 x 5
     - 559 s
     - the same command with the grid above

With the slew at 0.0576 ns the stage took 418 s in ``.ci/run`` of commit fabf40a on 8 cores and
1743 s in that of commit 3f4cd70 under ``taskset -c 0,1``, each on a clean clone, the second while
other ngspice jobs ran on the six other cores throughout. The first is inside the stage's share of
CI, and the second is past its 25 minutes (``miss:ci:characterisation_time``). Characterising
the two libraries side by side, each with its own pool of two workers on the same two cores, took
1379 s in ``.ci/run`` of commit 611cdae, against 1315 s for one after the other in that of commit
877e134, so ``make check`` characterises them in turn.

.. list-table::
   :header-rows: 1

   * - Index
     - Values
   * - Input slew, 20 to 80 % (ns)
     - 0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.885, 2.5074
   * - Input slew of ``dcvsl_fa_x1`` (ns)
     - the same without 0.0576
   * - Input slew of a cell with pass-fed inputs (ns)
     - the same as the first row with 0.9519
   * - Output load (pF)
     - 0.001, 0.004, 0.008, 0.016, 0.032, 0.064, 0.1

On the kit's first step an output slew follows the input ramp closely at light loads. With the
kit's step, signoff's arcs check of the reverse-bias Liberty found the rising output slew of
``inv_x1`` at slow with VBN = -0.4 V 5.4 % off ngspice at 57.6 ps and 6 fF, against its 5 %, and
the comparison of *Between grid points* on the files of commit a1d7e21 found falling slews of
every DCVSL cell off by up to 2.2 times that bound there (``tests/test_between.py``: A to ``CO_N``
of ``dcvsl_fa_x1`` at 0.05 ns and 2.5 fF, 61.2 ps in the table, 55.1 ps in ngspice). So every cell
takes the slew at 0.0576 ns, except ``dcvsl_fa_x1``. With that slew the same check of
the reverse-bias files samples rising ``S_N`` slews of the full adder after CI between grid points
(0.4851 ns and 24 fF at typ, 1.574 ns and 24 fF at slow), which miss on either grid (see *Between
grid points*), and fails: in ``signoff run signoff/icdualrail_rbb.toml --only arcs`` on Liberty
characterised with the slew for every cell, 381 ps in the table against 329.5 ps in ngspice at
typ. The full adder's falling slews between 0.0186 and 0.0966 ns therefore stay a listed miss.

A cell whose inputs feed pass-device sources (the CPL full adders) takes one more slew,
0.9519 ns, halfway between 0.6408 and 1.263 ns. Its output inverters follow a slow inner node,
and without it the falling slew of S of ``cpl_fa_x1`` at 0.95 ns and 45 fF at typ was 161.8 ps
in the table against 146.5 ps in ngspice (``tests/test_between.py`` on the Liberty of commit
a1d7e21), 10 % off.

The static cells against the kit's nearest cells, from the typical Liberty at an input slew of
96.6 ps and 8 fF (the kit's entries interpolated in load), leakage averaged over the input
states:

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
     - Rise / fall (ps)
     - Leakage (pW)
     - Kit cell
     - Kit area (um2)
     - Kit rise / fall (ps)
     - Kit leakage (pW)
   * - ``inv_x1`` (``vbn``)
     - 11.29
     - 70.8 / 65.6
     - 49.0
     - ``sg13g2_inv_1``
     - 5.44
     - 67.2 / 64.1
     - 63.0
   * - ``buf_x2`` (``vbn``)
     - 19.76
     - 94.2 / 98.9
     - 162.2
     - ``sg13g2_buf_2``
     - 9.07
     - 104.4 / 106.9
     - 181.5

Both cells are as fast as the kit's within 6 %, and twice their area or more, because the rows
are 14 tracks high against the kit's 9. In ``tied`` they are 10.48 and 15.72 um2 with the same
delays within 1 ps. The figures are read from the committed Liberty of issue 13 and from the
kit's ``sg13g2_stdcell_typ_1p20V_25C.lib``. That Liberty gave the leakage of VDD alone, and the
library's leakage has since taken the power of every source (see *Power and capacitance*).

A straight ramp from 0 to 100 % lasts the slew divided by 0.6. Delays are taken at 50 % and
slews at 20 and 80 % of the swing, which is the supply for every cell drawn so far. Each half of
a transient lasts 2 ns, plus 100 ns per pF of load, plus three ramps, and every output must be
within 5 % of a rail at both ends of each half, or the cell fails. The fixed 2 ns cover the
slowest flip at the smallest load, where a stacked tree barely overcomes its pMOS load. That is
now ``dcvsl_fa_x1`` from B, the input at the bottom of its sum tree, to ``S_N`` at slow with
VBN = -0.4 V, with 638 ps to the midpoint in ``icdr_vbn_slow_rbb.lib``. The sizing sweep picks
only widths at which every case of every cell settles in this window at that corner.

Device widths
-------------

The widths of the DCVSL trees and loads come from a sweep on extracted layouts at typ, which you
run with::

    make sizing

It builds ``dcvsl_buf_x1`` and ``dcvsl_maj3_x1`` in the ``vbn`` library at every point of a grid
of tree widths (0.6, 0.9, 1.2, 1.8 and 2.4 um, the last two in two fingers), load widths (0.4,
0.6, 0.8 and 1.2 um) and output inverters (none, 0.6/0.9 um and 1.0/1.5 um), extracts each with
``signoff extract``, and times a chain of four equal stages in ngspice, so that each stage drives
the input capacitance of the next. The buffer switches A, and the carry switches C, the input on
the ripple path, with A and B held at 1 and 0 and at 0 and 1, the slower state counting. The
delay per stage of each output edge is (t3 - t1) / 2 at 50 %, from the outputs of stages 1 and 3,
and a cell's figure is the worse of the rise and fall delays over Y and Y_N. Energy per stage
and input edge and the cell's area are printed beside it, and the table lands in
``build/sizing/sweep.txt`` and ``sweep.csv``.

Drive 1 takes the least sum of the two cells' figures among the points whose devices are each one
finger, so that the cells keep the row height without growing in area, and at which two more
things hold: every DCVSL cell of drive 1 builds in both libraries, and every case of it settles
within the characteriser's window at slow with VBN = -0.4 V, at both ends of the grid. Drive 2
takes the drive-1 widths doubled and is held to the same two conditions for its cells. A point
whose chain does not switch is listed with its reason and never picked.

.. list-table::
   :header-rows: 1

   * - Tree / load / inverters (um)
     - Buffer (ps)
     - Carry (ps)
     - Buffer, carry energy (fJ)
     - Buffer, carry area (um²)
     - Outcome
   * - 1.2 / 0.6 / 1.0, 1.5
     - 67.6
     - 96.9
     - 33.8, 39.4
     - 25.40, 47.98
     - fastest; passed over, the ``tied`` buffer does not route
   * - 1.2 / 0.6 / 0.6, 0.9
     - 66.0
     - 99.1
     - 26.9, 32.8
     - 28.22, 47.98
     - passed over, the ``tied`` XOR does not route
   * - 1.2 / 0.8 / none
     - 80.4
     - 134.3
     - 21.5, 29.8
     - 16.93, 36.69
     - fastest without inverters; passed over, the full adder's S has not settled (0.609 V)
       after B rises at slow with VBN = -0.4 V
   * - 1.2 / 0.6 / none
     - 83.9
     - 134.4
     - 17.9, 24.0
     - 14.11, 36.69
     - drive 1
   * - 2.4 / 1.2 / none
     - 71.6
     - 129.8
     - 30.2, 44.9
     - 19.76, 67.74
     - drive 2
   * - 0.6 / 0.4 / none
     - 113.7
     - 179.7
     - 15.5, 20.4
     - 16.93, 36.69
     - the widths before the sweep

Every one of the ten points with output inverters that beat drive 1 was passed over because a
``tied`` cell (the buffer or the XOR) does not route. Nine carry points with a load of 0.8 um or
more over a 0.6 or 0.9 um tree do not switch at all. The figures come from ``make sizing`` on the
generator of commit 877e134, with 4 workers, which took 73 minutes, most of it in the route
searches of the points that do not route. Note that these are delays inside a chain of equal
stages, not the Liberty's delays at 8 fF.

At the Liberty point of 96.6 ps input slew and 8 fF on each output, ``icdr_vbn_typ.lib`` of commit
e93f471 (before) against that of commit 877e134 (after), with the kit's figures at the same
point:

.. list-table::
   :header-rows: 1

   * - Arc
     - Before (rise / fall)
     - After
     - Kit
     - Worst edge over the kit's, before and after
   * - ``dcvsl_buf_x1`` A to Y
     - 222 / 86 ps
     - 152 / 65 ps
     - ``sg13g2_buf_1`` 104 / 103 ps
     - 2.1, 1.5
   * - ``dcvsl_maj3_x1`` C to Y
     - 382 / 156 ps
     - 220 / 89 ps
     - ``sg13g2_a22oi_1`` with ``sg13g2_inv_1``, 144 / 169 ps
     - 2.3, 1.3
   * - ``dcvsl_buf_x2`` A to Y
     - new cell
     - 114 / 55 ps
     - ``sg13g2_buf_2`` 104 / 107 ps
     - 1.1

The kit's buffers are read from its typical Liberty. The kit's carry pair (C on B1) is a
schematic ngspice figure that was not run again for this table. Wider trees double the leakage (``dcvsl_buf_x1`` 42.6 pW before, 77.7 pW after) and raise the
input capacitance (A of ``dcvsl_buf_x1`` 1.81 fF before, 2.91 fF after).

Arcs from both rails
--------------------

A DCVSL output edge is started by the rail of a pair that rises and held back by the other rail
until it has fallen, because its tree still fights the load. Every output therefore has an arc
from both pins of each pair. Both arcs carry the same tables, measured from the midpoint that
the complementary ramps share, and the complement pin's arc has the opposite sense. Static
timing takes the later of the two rails. With ideal ramps at the inputs, as the tables are made,
that is exact when the rails arrive together and pessimistic when one is late. A real DCVSL or
CPL driver gives a falling rail that leads and a rising rail that is no ramp, and behind it
static timing from these tables is optimistic. ``tests/test_chain.py`` drives its first stage
with ideal ramps and measures from the chain input, which dilutes the error of the stages behind
it, so the project has no figure of that margin for one stage.

Each table holds with the same load on both rails of an output pair, as the characteriser loads
them. A DCVSL output rises only once its complement has fallen, so the complement's load lies on
the rising edge's path, and a complement loaded more heavily than the timed pin makes the rising
edge later than the table says.

Each table entry is the slowest side state for that output edge, and its slew is taken from the
same run. Where the side state decides the sense, as in the XOR, each side state gets arcs of
its own under a ``when`` condition that names both rails of the side input (``B&!B_N``), and
the Verilog model gets the matching state-dependent paths (``if (B & ~B_N) (A => Y)``). The
characteriser refuses a run in which the two rails of the switching pair did not move in
opposite directions, and the Liberty writer refuses a complement arc that does not mirror its
true rail's.

Between grid points
-------------------

Static timing reads every table between its grid points, so the tables must hold there too.
After ``make lib`` you compare Liberty files with ngspice between their grid points with::

    python -m icdualrail.char.between lib/vbn/icdr_vbn_typ.lib --build build

For every timed cell of each file it simulates the build's extracted netlist with the
characteriser's own stimulus at the midpoints of the cell's tables: each grid value and each
midpoint of two neighbours on both axes, less the grid points themselves. Each edge is taken from
the slowest side state that the arc's ``when`` allows, the table is interpolated bilinearly, as
OpenSTA reads it, and a row misses past 5 % or 2 ps, the bound of signoff's arcs check.
``--points 0.05:0.0025`` gives points of your own (ns and pF), ``--cells`` names cells, and
``--out FILE`` writes every row. The command exits with 1 on a miss and with 2, after one line,
on a missing or garbled file, cell or netlist. ``tests/test_between.py`` makes the same
comparison in CI at one point of each full adder at typ, 0.05 ns and 2.5 fF for ``dcvsl_fa_x1``
and 0.4851 ns and 6 fF for ``cpl_fa_x1``, and on three single arcs: ``dcvsl_fa_x1`` CI to
``S_N`` rising with A = 0 and B = 1 at 0.4851 ns and 24 fF and with A = 1 and B = 0 at
2.5074 ns and 12 fF, both at typ with VBN = -0.4 V, and ``cpl_fa_x1`` A to S falling with
B = CI = 1 at 0.2517 ns and 1 fF at typ. It also holds its interpolation and bound to figures
worked out in the test.

The counts of rows that miss, with the worst row's difference as a share of its bound, come from
three runs of the command: on the six Liberty files of commit a1d7e21 for ``dcvsl_fa_x1``, whose
tables have not changed since, in 944 s on 8 workers; on the other DCVSL cells and the static
cells of the six files of commit 3448823, in 244 s on 6 workers; and on the CPL adders of
``icdr_vbn_typ.lib`` and ``icdr_vbn_slow.lib`` of commit 3448823, in 734 s on 6 workers.

.. list-table::
   :header-rows: 1

   * - Cell
     - ``vbn`` typ
     - ``vbn`` slow
     - ``vbn`` typ, -0.4 V
     - ``vbn`` slow, -0.4 V
     - ``tied`` typ
     - ``tied`` slow
   * - ``dcvsl_buf_x1``, ``dcvsl_buf_x2`` (1264 rows)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``dcvsl_and2_x1`` (2528 rows)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``dcvsl_xor2_x1`` (5056 rows)
     - 29 (2.73)
     - 38 (2.70)
     - 32 (2.22)
     - 45 (2.22)
     - 26 (2.77)
     - 38 (3.02)
   * - ``dcvsl_maj3_x1`` (3792 rows)
     - 3 (1.78)
     - 11 (1.68)
     - 4 (1.59)
     - 7 (1.37)
     - 10 (1.54)
     - 12 (1.42)
   * - ``dcvsl_fa_x1`` (16680 rows)
     - 186 (3.77)
     - 153 (3.97)
     - 175 (5.80)
     - 167 (4.40)
     - 208 (3.87)
     - 161 (3.62)
   * - ``cpl_fa_x1`` (21240 rows)
     - 231 (9.31)
     - 196 (8.59)
     - not in the file
     - not in the file
     - not in the file
     - not in the file
   * - ``cpl_fa_nokeeper_x1`` (21240 rows)
     - 83 (2.45)
     - 7 (1.82)
     - not in the file
     - not in the file
     - not in the file
     - not in the file

Every row of ``inv_x1`` and ``buf_x2`` holds in every file, the worst at 0.91 of its bound. The
DCVSL cells miss only in output slews, of three kinds:

* Falling slews of ``dcvsl_fa_x1`` over the kit's first slew step, up to 2.2 times the bound
  (A to ``CO_N`` at 0.05 ns and 2.5 fF at typ: 61.2 ps in the table, 55.1 ps in ngspice). The
  full adder keeps that step, as *Runs* says.
* Rising slews of the XOR and sum outputs after the input next to the outputs (A of
  ``dcvsl_xor2_x1``, CI of ``dcvsl_fa_x1``), and a few of the carry. That input moves an inner
  node, which the high output charged, over to the low output. The output first steps up with
  that charge and waits at a shoulder until its pMOS turns on, and the measured slew jumps at
  the load where the shoulder passes the 20 % threshold. ``dcvsl_fa_x1`` CI to ``S_N`` with
  A = 1 and B = 0 at typ and -0.4 V is 373.9 ps in the table against 289.8 ps in ngspice at
  2.5074 ns and 12 fF. In ``dcvsl_fa_x1`` A also steps ``S_N`` up at a shoulder, through the
  inner node n6, which carries the diffusion that the rightmost NMOS strip runs on with to reach
  the body to the cell's edge: after A falls with B = CI = 1 at typ and 0.05 ns its slew is
  135.3 ps at 2.6 fF and 127.6 ps at 2.8 fF. A fixed grid point cannot catch such a jump.
* A few other slews of the carry, which step in the same way.

The CPL adders miss in falling slews and some delays. Their output inverters keep a short slew
while the input is fast and then follow the input ramp, and the bend between the two moves with
the load: ``cpl_fa_x1`` S falling at 1 fF and typ is 65.9 ps in the table at 0.2517 ns against
45.0 ps in ngspice.

``signoff/pending`` lists each cell that misses (``miss:midpoints:*``) and each case of
``tests/test_between.py`` (``miss:between:*``). signoff's arcs check samples grid points and sharp
bends of each table, and one point between grid points in the reverse-bias configuration, and
the committed files pass it.

Power and capacitance
---------------------

The internal energy of an edge is the energy drawn from VDD over its half of the transient, less
the leakage at its settled ends and less C V² of the load on the output that rises. It is given
once per input pair, related to the true rail and on the first output that the pair moves
(Y), as ``rise_power`` and ``fall_power`` in pJ. The complement rail carries none, because one
event switches both rails and would otherwise be counted twice. Pin capacitance is the charge that the input source delivers over its
swing, at a slew of 0.0966 ns and the smallest load, for each edge. Leakage is the static power of
every source, the input rails included, at an operating point in every legal input state, solved
to a tolerance of 1 fA (the transient's tolerances left residues of tens of nA), and
``cell_leakage_power`` is their mean. The input rails count because a pass-fed input, as in the
CPL cells, can carry part of a cell's leakage, and for the other cells they add the gate leakage.

Checks of the characteriser
---------------------------

``tests/test_char.py`` holds one point of each figure that signoff does not re-simulate to a
second, independent ngspice run of the buffer at the typical corner: the capacitance of A against
ngspice's own integral of the driver current, leakage against the settled power of every source
in a transient, the energy of one edge against a single-edge transient worked out in the test, and a
delay between grid points against its own transient. The same file covers the thresholds, the
choice of the slowest side state in both orders, an XOR edge whose sense follows its side input
(both side states, in both orders), the buffer's rails with their edges swapped (refused), a
missing, garbled or out-of-range VBN (refused), and missing or garbled netlists and ngspice
output. ``tests/test_chain.py`` times chains of extracted cells in OpenSTA from the committed
Liberty and in ngspice, and ``tests/test_block_timing.py`` holds the block's timing script.
