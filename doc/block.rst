Routed block
============

The routed block shows that the cells abut, take their taps and route in a real layout. It is a
dual-rail ripple-carry adder of 20 bits with a zero flag, written by the generator as structural
Verilog, so that no synthesis step changes it. Each bit buffers its A pair with a
``dcvsl_buf_x2``, because A drives the most gates of a full adder, and its B pair with a
``dcvsl_buf_x1``. Bits 0 to 9 add with a ``dcvsl_xor2_x1`` for the half sum, a second one for
the sum and a ``dcvsl_maj3_x1`` for the carry, and bits 10 to 19 with one ``dcvsl_fa_x1`` each,
so the carry ripples through both kinds of bit. The carry-in ``CI`` is a single rail, split into
the carry pair by a ``buf_x2`` (``carry[0]``) and an ``inv_x1`` (``carry_n[0]``), as a user
would bring a single-rail signal into a dual-rail datapath. The zero flag ``Z`` is high when
every sum bit is low, from a tree of ``dcvsl_and2_x1`` over the ``S_N`` rails. The tie's
constant one enters that tree through one more ``dcvsl_and2_x1`` beside ``S_N[0]``, whose sum
settles first, so that it stays off the worst path, and the latest sums keep the short way to
the root. The flow adds the ``endcap``, ``bias_tap`` and fill cells, so every row cell of the
library is placed (103 logic cells in all), except the two CPL full adders, which are wider than
the run between two bias taps (see *CPL full adder*). Each library has its own block of the same netlist.

The block had 40 bits (200 cells) until the full adder came in. It was halved, one of the cuts
that the plan allows, because the new cells' characterisation took the whole run on 2 cores past
40 minutes.
Build them after the libraries and their Liberty with::

    make build lib block
    make build lib block BODY=tied

Each block takes about a minute on 8 cores. Its results land in
``build/block/BODY/results/ihp-sg13g2/icdr_adder/base/``, and signoff's routed check reads
``6_final.odb`` and ``6_final.gds`` from there.

Flow set-up
-----------

``icdualrail block`` writes everything the flow scripts in ``$FLOW_HOME`` need into
``build/block/BODY/``: the netlist, the constraints, the design's ``config.mk``, and a copy of the
ihp-sg13g2 platform in ``build/block/BODY/platform/`` that keeps the kit's technology LEF and KLayout
set-up and replaces the standard cells with the library. The platform's ``make_tracks.tcl``,
``pdn.tcl`` and ``tapcell.tcl`` are written from the row template:

.. list-table::
   :header-rows: 1

   * - Item
     - Set-up
   * - Rows
     - ``icdr_vbn_site`` (5.88 um) or ``icdr_tied_site`` (5.46 um), alternating R0 and MX, the
       core on whole sites and pairs of rows
   * - Tracks
     - Metal1, Metal3 and Metal5 every 0.42 um from the die origin, Metal2 and Metal4 at site
       centres
   * - Rails
     - VDD and VSS on the cells' Metal1 rails
   * - Body stripes
     - ``vbn``: VBN and VREF on Metal3, 0.2 um wide, at 1.68 um and 4.20 um above an R0 row and
       mirrored in an MX row, at a two-row pitch of 11.76 um, out to the die edge. ``tied``: VREF
       only, at 3.78 um above an R0 row and 1.68 um above an MX row, at a pitch of 10.92 um
   * - Straps
     - VDD, VSS and the body nets on Metal4, 0.8 um wide every 24 um, joining rails and stripes
   * - Taps
     - ``bias_tap`` at most 20 um apart in every row (``tapcell -distance 10``, because its
       checkerboard puts the taps of one row twice that apart), and in ``vbn`` an ``endcap`` at
       both ends of every row

The flow times and repairs the block with the slow Liberty at VBN = 0 V, against a virtual clock
of 12 ns (``PERIOD`` in ``icdualrail/block.py``), with every input arriving at 0 and 4 fF on every
output. The platform's copy of that Liberty keeps its own name, and its supply voltage comes from
the Liberty's ``nom_voltage``. The floorplan, clock-tree and global-route steps run
``repair_design`` and ``repair_timing`` with the library's own cells only, because the platform
holds no other: they may insert ``buf_x2`` and size ``dcvsl_buf_x1`` and ``dcvsl_buf_x2`` into
each other, which are the only two cells that OpenROAD finds equivalent. Clock-tree synthesis
finds no clock net (CTS-0083) and leaves the block as it is. The block refuses a Liberty without
``buf_x2``, because the repair and clock-tree steps stop without a single-rail buffer. The
design's ``config.mk`` sets these flow variables:

.. list-table::
   :header-rows: 1

   * - Variable
     - Value and reason
   * - ``SKIP_PIN_SWAP``
     - 1. OpenROAD sees ``A`` and ``B`` of a dual-rail cell as swappable one rail at a time, which
       leaves both trees of an XOR off while the routed LVS still passes
   * - ``SKIP_GATE_CLONING``
     - 1. A clone of a dual-rail cell is a gate that the generator did not write
   * - ``SKIP_BUFFER_REMOVAL``, ``REMOVE_ABC_BUFFERS = 0``
     - The generator's own buffers, the carry-in splitter among them, stay
   * - ``GPL_TIMING_DRIVEN``
     - 0, because timing-driven placement calls ``remove_buffers`` whatever the settings above
   * - ``SKIP_REPAIR_TIE_FANOUT``
     - 1, so the tie is not copied for each load
   * - ``DONT_BUFFER_PORTS``
     - 1, so the ports stay as the generator wrote them
   * - ``PRE_FLOORPLAN_TCL``
     - ``pairs.tcl``, written with the block, which marks every net of a dual-rail pair
       ``dont_touch`` before the first repair

Every net that reaches a pin ``P`` of an instance that also connects ``P_N`` is a rail of a pair,
and ``pairs.tcl`` keeps the resizer off it. A buffer on one rail delays it against its complement,
and until the late rail arrives both trees of a DCVSL gate conduct, a state that no arc of the
Liberty describes. In a trial without it, ``repair_timing`` put 43 ``buf_x2`` in series on
``carry[6]`` alone. The resizer can therefore buffer only single-rail nets, such as ``CI``. The
flow's separate ``place_repair_timing`` target runs ``repair_timing`` without the skip settings,
so you must not use it on the block.

The block is made only of the cells in the Liberty it is given, so cells of your own in
``build/vbn`` stay out of its platform. A cell whose LEF names the other library's site is
refused before any row is made ("cell tie is drawn on site icdr_tied_site, not on icdr_vbn_site
of the vbn rows"), because a ``tied`` cell in a ``vbn`` row would short VBN to VSS. ``icdualrail check`` on a build folder routes a second,
small block, ``icdr_cells``, with the same set-up in ``BUILD/vbn/block/``. It holds one instance
of each cell of the folder, the fills included, with every signal pin on a port of its own, and
the flow adds the endcaps and bias taps. Its core is at least 30 um wide (one group of Metal4
straps past its 6 um offset), which also leaves room in each row for the ends and a tap.

VREF reaches the bias taps through the Metal3 stripes. No cell of the block has a VREF pin yet, so
whether the detailed router joins a special net's stripes to signal pins is still untried.

Checks
------

Besides signoff's routed check (DRC with the kit's deck and LVS of the whole block, bodies
included), ``icdualrail check`` runs checks of its own on the block, which ``make ring-check``
also runs alone:

* The isolation ring (``vbn`` only): every piece of nBuLay outside NWell that holds Activ is an
  isolated p-well, and grown by one grid step it may reach only NWell or nBuLay. Magic's
  extraction isolates every p-well over nBuLay, so a gap in the ring's NWell passes signoff's
  LVS, and this check stands in.
* The body stripes: every bias tap's Via2 lies within a Metal3 stripe of its own net and touches
  none of the other net, in R0 and MX rows alike.
* The tap gaps: in every row of the DEF, no gap between two bias taps, or between a row end and
  its nearest tap, is longer than 20 um.

Netlist comparison
------------------

Once the resizer's repairs are on, the flow's final netlist can differ from the generator's. You
can compare the two with::

    make block-check

or by hand::

    python -m icdualrail.netcompare build/block/vbn/icdr_adder.v \
        build/block/vbn/results/ihp-sg13g2/icdr_adder/base/6_final.v --lib lib/vbn/icdr_vbn_slow.lib

It prints one line per problem and a summary, and exits with 0 only when there is none (1 for
differences, 2 for input it cannot read). The routed netlist may differ only as follows:

* Cells without a signal pin in the Liberty (``fill_1``, ``fill_2``, ``endcap``, ``bias_tap``)
  are ignored, and so are connections to supply and body pins.
* An instance that the generator did not write must be a buffer, which is a cell with one input
  and one output whose Liberty function is that input (``Y = A``). Give ``--buffer CELL`` to name
  the buffers instead. The dual-rail ``dcvsl_buf`` cells are not buffers in this sense.
* Every generator instance must keep its name and either its cell or another drive of it. Another
  drive has the same name apart from its ``_x<N>`` suffix, is listed with it in
  ``DRIVE_FAMILIES`` in ``icdualrail/netcompare.py`` (today only ``dcvsl_buf_x1`` and
  ``dcvsl_buf_x2``), and has the same pin names, directions and output functions. The table is
  needed because the Liberty functions name only the true rails, so a cell with crossed complement
  rails would look the same as the cell it replaced.
* Every input pin of a generator instance, and every output port, must be driven by the same
  instance pin or input port as in the generator's netlist, once inserted buffers are passed
  through. Swapped pins or rails, a missing or extra gate and a removed ``dcvsl_buf`` all fail.
* An inserted buffer may sit only on a single-rail net. A net of the generator's netlist is one
  rail of a pair when it reaches a pin ``P`` or ``P_N`` of a cell that has both, or when it is a
  port ``X`` and ``X_N`` is also a port. A buffer on one rail delays it against its complement,
  and while the two disagree both trees of a DCVSL gate conduct. One ``repair_timing`` run put
  43 ``buf_x2`` in series on ``carry[6]``. A single-rail carry-in port that the generator splits
  into a pair with its own ``buf_x2`` and ``inv_x1`` can be buffered before the split.
* An inserted buffer must drive an input pin or an output port of the generator's netlist,
  directly or through further inserted buffers.

The reader takes the structural Verilog that both writers use: bus and escaped names (``\carry[3]``
and ``carry[3]`` are the same net), named connections, constants and ``assign`` between nets.
Anything else, such as a second module or a connection by position, stops the comparison. Note that
a tie cell cloned by the flow's tie repair counts as an extra gate and fails.

Flow check
----------

The flow's resizer sees ``A`` and ``B`` of a dual-rail cell as swappable one rail at a time, so
the block sets ``SKIP_PIN_SWAP``, ``SKIP_GATE_CLONING`` and ``SKIP_BUFFER_REMOVAL``. You can check
that they took effect, and that the block meets its clock, on a finished run folder with::

    python -m icdualrail.flowcheck build/block/vbn

``make block-check`` runs it after the netlist comparison, and ``make check`` runs both on each
library's block. The design and period default to the block's (``icdr_adder``, 12 ns).

It prints the worst setup slack and the clock period, one line per problem and a summary, and
exits with 0 only when there is no problem (1 for problems, 2 for a run folder or a report it
cannot read). The following must hold:

* The logs ``2_1_floorplan.log``, ``4_1_cts.log`` and ``5_1_grt.log`` exist, and so may
  ``3_4_place_resized.log``. Each one ends with the flow's ``Elapsed time`` line.
* No ``Repair move sequence`` line of these logs names ``SwapPinsMove``, ``UnbufferMove`` or
  ``CloneMove``, and no log counts swapped pins, cloned instances or buffers removed by a repair
  (``RSZ-0059``) above zero.
* A log in which ``repair_timing`` ran but printed no move sequence must show that it had nothing
  to repair (``No setup violations found``).
* ``finish__timing__setup__ws`` in ``6_report.json`` is a number of at least 0 ns.
* Every ``create_clock`` of ``6_final.sdc`` has a ``-period`` within 1e-6 ns of ``--period``.

Timing
------

``make block-timing`` times the routed block in OpenSTA with ``block/timing.tcl``, from the
flow's final netlist, its SPEF and its SDC, at every corner and bias end that the library has a
Liberty for (``vbn``: typ, slow, typ_rbb and slow_rbb; ``tied``: typ and slow). It reports the
worst path, the worst falling path to each output, and a path through each complement carry net
named in ``THROUGH`` (``carry_n[1]``, ``carry_n[10]``, where the carry passes from the carry
gates into the full adders, and ``carry_n[19]``). It fails when the block cannot be loaded, when
a named complement net lies on no timed path, when the constraints give other than one clock,
and when the worst slack at any corner is negative, so the block is held to its 12 ns clock at
the slow corner and at both ends of the body bias. ``make check`` runs it after the block, and
the reports land in ``build/block/BODY/timing_LABEL.txt``. The flow's own final report
(``6_report.json``) is held to the same clock at slow by the flow check.

The worst path is the rising carry ripple from bit 0's B pair through every bit into the zero flag,
because every rising DCVSL output waits for its cross-coupled load. A carry stage takes about
0.24 ns in a ``dcvsl_maj3_x1`` bit and 0.27 ns in a ``dcvsl_fa_x1`` bit at typ. The falling carry
is the path that the arcs from both rails changed: a falling carry output is started by the
rising complement rail, which comes from the slow rising output of the stage before.

.. list-table::
   :header-rows: 1

   * - Worst path to ``Z``, clock 12 ns
     - ``vbn``, from ``B[0]``
     - ``tied``, from ``B_N[0]``
   * - typ
     - 5.85 ns
     - 5.91 ns
   * - slow
     - 9.52 ns
     - 9.63 ns
   * - typ, VBN = -0.4 V
     - 6.52 ns
     -
   * - slow, VBN = -0.4 V
     - 10.91 ns
     -
   * - Core
     - 77.76 x 82.32 um (14 rows)
     - 72.00 x 76.44 um (14 rows)

The figures come from ``make block block-check block-timing`` for each body on the tree of the
commit that added ``inv_x1`` and ``buf_x2`` (issue 13). The resizer made no move in either block:
no path violates the clock, and ``repair_design`` found no slew or capacitance to mend. A trial
outside CI on the tree of commit 9b14040, the ``vbn`` block written by ``icdualrail block`` with
its SDC set to 8 ns, shows the repairs at work: ``repair_timing`` found 11 violating endpoints
after placement and 8 after global routing, sized one ``dcvsl_buf_x1`` up to ``dcvsl_buf_x2``
and inserted no buffer, because every rail of a pair is ``dont_touch``. The netlist comparison
passed with one resized instance, and the flow check failed the run for its worst slack of
-1.52 ns, as it must. The
block before the carry-in splitter and the repair steps took 5.73 ns (``vbn``) and 5.96 ns
(``tied``) at typ (commit 877e134). The 40-bit block of the first three logic cells and their
first widths took 17.00 ns (``vbn``) and 17.57 ns (``tied``) from ``B_N[0]`` (commit 1e4b658),
about 0.40 ns a carry stage. The 40-bit form of the 877e134 netlist took 11.05 ns in ``vbn``.
Before the arcs from both rails, OpenSTA found no timed path through any complement carry net of
the first block, and its falling ``CO`` arrived at 8.74 ns against 16.26 ns with them (commits
43ff739 and b462e35).

Kit-cell baseline
-----------------

The baseline block is the same adder in the kit's own standard cells, routed through the kit's
ihp-sg13g2 platform of the flow scripts as it is shipped, so that you can set the library's block
beside a single-rail design of the same function. Run it after the library's block with::

    make baseline
    make baseline LIBRARY_BLOCK=path/to/block/vbn

The baseline is not part of ``make check``. ``icdualrail.baseline`` translates the netlist of
``icdualrail.block`` instance by instance, so it follows any change there, and refuses a cell that
it has no kit version for ("cell dcvsl_nand3_x1 of instance flag0 has no kit version"). Each
dual-rail cell becomes gates on its true rails, and the complement inputs ``A_N`` and ``B_N`` are
dropped:

.. list-table::
   :header-rows: 1

   * - Dual-rail cell
     - Kit cells
   * - ``dcvsl_buf_x1``, ``dcvsl_buf_x2``
     - ``sg13g2_buf_1``
   * - ``dcvsl_xor2_x1``
     - ``sg13g2_xor2_1``
   * - ``dcvsl_maj3_x1``
     - ``sg13g2_and2_1`` (A and B) and ``sg13g2_a21o_1`` (CO = CI & half | A & B), sharing the
       bit's half-sum XOR
   * - ``dcvsl_fa_x1``
     - two ``sg13g2_xor2_1``, ``sg13g2_and2_1`` and ``sg13g2_a21o_1``
   * - ``dcvsl_and2_x1``
     - ``sg13g2_and2_1``
   * - ``buf_x2``, ``inv_x1``
     - ``sg13g2_buf_2`` and ``sg13g2_inv_1`` (the carry-in splitter)
   * - ``tie``
     - ``sg13g2_tiehi`` for the constant one, ``sg13g2_tielo`` for the zero

A complement output is made by an ``sg13g2_inv_1`` from its true rail, and every gate that
nothing reads is removed again, which takes out the splitter's inverter and the unused tie. What
is left are the inverters of ``S_N``, ``CO_N`` and ``Z_N``. The zero flag keeps the structure of
the dual-rail block: the ``S_N`` inverters feed the same tree of 20 ``sg13g2_and2_1``, so the kit
path has one inverter more than the dual-rail one before the tree. The 20-bit netlist holds 164
kit cells against 103 dual-rail cells.

The design's ``config.mk`` in ``build/baseline/`` names ``PLATFORM = ihp-sg13g2`` with no platform
copy and no hook. The netlist is handed over through ``SYNTH_NETLIST_FILES`` as in the library's
block, with the same constraints (a 12 ns virtual clock, input and output delays of 0 and a load
of 4 fF on every output). ``CORE_UTILIZATION = 45`` sizes the core from the netlist's cell area,
and ``PLACE_DENSITY`` is 0.55 as in the library's block. The platform's repair steps and pin
swapping are left as the kit sets them. Note that they change the netlist: the flow removes the
40 input buffers and the carry-in's ``sg13g2_buf_2``, and puts an ``sg13g2_buf_1`` on each of the
41 inputs and 44 outputs, so the routed block holds 208 cells. Because of the port buffers, the
global placer raises the density to 0.60.

After ``finish``, the target times ``6_final.v`` in OpenSTA with the flow's ``6_final.spef`` and
``6_final.sdc``, against the platform's typ (1.20 V, 25 C) and slow (1.08 V, 125 C) Liberty. It
takes the core from the DEF's rows and the flow's core area, and the wire length and its DRC count
from the detailed router's metrics. When ``LIBRARY_BLOCK`` (default ``build/block/vbn``) holds a
routed block, the same summary is made for it with ``lib/vbn/icdr_vbn_typ.lib`` and
``icdr_vbn_slow.lib``. The summary is printed and written to ``build/baseline/summary.txt``.

.. list-table::
   :header-rows: 1

   * - Block
     - Kit cells, kit platform
     - ``vbn`` library
   * - Worst path at typ
     - 3.11 ns, ``A[0]`` to ``Z_N``
     - 5.85 ns, ``B[0]`` to ``Z``
   * - Worst path at slow
     - 4.92 ns, ``A[0]`` to ``Z_N``
     - 9.52 ns, ``B[0]`` to ``Z``
   * - Core
     - 3374.8 um2, 59.52 x 56.70 um (15 rows)
     - 6401.2 um2, 77.76 x 82.32 um (14 rows)
   * - Routed wire length
     - 3508 um
     - 5247 um
   * - Cells in the final netlist
     - 208
     - 103
   * - Detailed-route DRC errors
     - 0
     - 0

The figures come from ``make baseline`` on the tree of the commit that added ``inv_x1`` and
``buf_x2`` (issue 13), with ``LIBRARY_BLOCK`` set to the ``vbn`` block behind the timing figures
above. The kit flow took 126 s on 2 cores, and both blocks routed without a DRC error. In the kit block a carry stage (one
``sg13g2_a21o_1``) takes about 0.125 ns at typ, against 0.24 to 0.27 ns for a DCVSL stage, and
its worst path ends in an output buffer of 0.065 ns that the library's block does not have.

Pictures
--------

``make pictures`` writes a PNG of the routed block and of every cell into ``build/pictures/``
with KLayout, from ``scripts/pictures.py`` and the platform's layer properties.
