CPL full adder
==============

``cpl_fa_x1`` and ``cpl_fa_nokeeper_x1`` are complementary pass-transistor (CPL) full adders with
the ports of ``dcvsl_fa_x1`` and the same Verilog functions. The ``vbn`` library holds both. The
``tied`` library leaves them out for now, because they are wider than the run between two bias
taps of a block (see *Routed block* below). You build one alone with::

    icdualrail cell cpl-fa --keeper weak    # cpl_fa_x1
    icdualrail cell cpl-fa --keeper none    # cpl_fa_nokeeper_x1

Circuit
-------

Every inner node is a two-way switch of two nMOS pass devices, and every pass device is gated by
an input rail. Exactly one device of each node conducts for any legal input, so no node floats.
Where a select moves without moving its node, both legs carry the same level, so no node
glitches.

.. list-table::
   :header-rows: 1
   :widths: 14 22 22 42

   * - Node
     - Select high
     - Select low
     - Holds
   * - x, xn
     - B: A_N, A
     - B_N: A, A_N
     - A ^ B and its complement
   * - ps, psn
     - CI: xn, x
     - CI_N: x, xn
     - S and S_N
   * - and, nand
     - B: A, A_N
     - B_N: VSS, B_N
     - AB and its complement
   * - or, nor
     - B: B, VSS
     - B_N: A, A_N
     - A + B and its complement
   * - pco, pcon
     - CI: or, nor
     - CI_N: and, nand
     - CO and CO_N

The outputs come through inverters: S from psn, S_N from ps, CO from pcon and CO_N from pco. The
carry's first level takes its high from B and B_N themselves and its low from VSS, so no VDD
reaches the pass diffusion. The ripple carry CI drives only gates.

A high passed through an nMOS ends about a threshold below VDD. In ``cpl_fa_x1`` two weak pMOS
keepers cross-couple each pair of output nodes (ps with psn, pco with pcon) and pull the high to
VDD once its complement has fallen, as *Low-Power Digital CMOS Design* describes under "Logic
design". Without them the output inverters see the degraded high, so their nMOS is twice their
pMOS. At slow with VBN = -0.4 V that keeps every output within a tenth of its rail at the DC
operating point and 100 ns after an edge, but 3 ns after an edge an output can still be 129 mV
from its rail (CO_N of ``cpl_fa_nokeeper_x1``, see *CPL node levels*).

.. list-table::
   :header-rows: 1

   * - Devices
     - Width (um)
   * - pass nMOS (20)
     - 0.80
   * - output inverters (4)
     - nMOS 1.00, pMOS 0.50
   * - keepers (4, ``cpl_fa_x1`` only)
     - pMOS 0.35, the least width that holds a diffusion contact

Layout
------

The cell router finds no room for the whole carry, so the cell is drawn in four parts, left to
right: the sum's second level with the S inverters and keepers, both first levels, the carry's
second level, and the CO inverters and keepers (see *Cell generator*).

Transistors and area
--------------------

The logic-style study's CPL four-bit adder (table 1 of *A comparative study of CMOS circuit
design styles for low-power high-speed VLSI circuits*, in a 1.5 um process) has 88 transistors,
22 a bit, and 4.46 x 10^4 um² of area. The figures below are the cells' own, from the circuit
and the committed LEF. They are set beside the paper's for comparison and are never pass marks.

.. list-table::
   :header-rows: 1

   * - Cell
     - Transistors
     - Area ``vbn`` (um²)
     - Area as drawn for ``tied`` (um²)
   * - ``cpl_fa_x1``
     - 32
     - 129.83 (22.08 x 5.88)
     - 133.66 (24.48 x 5.46)
   * - ``cpl_fa_nokeeper_x1``
     - 28
     - 121.36 (20.64 x 5.88)
     - 110.07 (20.16 x 5.46)
   * - ``dcvsl_fa_x1``, for reference
     - 24
     - 87.49 (14.88 x 5.88)
     - 76.00 (13.92 x 5.46)
   * - paper's CPL adder, one bit
     - 22
     - 11150 (a quarter of the four-bit adder)
     -

The keeperless cell has six transistors more than a bit of the paper's adder, and ``cpl_fa_x1``
ten. The copy of the paper that the project holds has lost its figure 2, so the difference is not
traced device by device. The four parts of the drawing, each with its own contacted diffusion
ends and pin tracks, make the CPL cells larger than the DCVSL full adder.

Inputs
------

A and A_N each feed the sources of four pass devices, and B and B_N one each, so these inputs draw
the charge of the inner nodes that they pass, not only gate charge. CI and CI_N drive gates only,
so the ripple carry loads the stage before as a gate would. The Liberty measures every input with
an ideal voltage ramp. A pin's rise and fall capacitance are the largest charge that the source
delivers over the swing on that edge among the pin's cases at 0.0966 ns and 1 fF, and its
capacitance is their mean. Each such pin carries a comment in the Liberty that says so.

``tests/test_cpl_drive.py`` drives both rails of A of ``cpl_fa_x1`` through an ``inv_x1`` each
instead, at typ with 8 fF on every output, and sets the result beside the Liberty:

.. list-table::
   :header-rows: 1

   * - Figure
     - S rises
     - S falls
   * - arc from the later rail, at its real slew
     - -2.3 %
     - -1.0 %
   * - ``inv_x1`` into the pin's capacitance, rising and falling pin
     - +20.1 %, +75.0 %
     - +87.3 %, +24.0 %
   * - the whole path through both rails, as STA takes it
     - +13.2 %
     - +14.5 %
   * - arc from A alone
     - -2.3 %
     - -18.4 %

A positive figure is pessimistic. The rising rail loads its inverter like about 13 fF and the
falling one like 3 to 4 fF, because most of the charge of a falling pin comes after the
inverter's midpoint. Rise and fall capacitances of 15 to 26 fF therefore make the driver's delay
pessimistic, and the rising rail arrives 32 to 36 ps after the falling one. S follows the later
rail, so the arc from A alone is 18.4 % optimistic when A falls first. That case is a listed
miss (``miss:cpl_drive:true_rail_fall``), while the later rail and the whole path, which static
timing uses, hold behind these single-rail inverters. Behind a DCVSL or CPL cell, whose falling
rail leads and whose rising rail is no ramp, static timing from these tables is optimistic (see
*Characterisation*, "Arcs from both rails").

Timing
------

Every arc of a CPL cell is measured after 10 ns of rest, plus 200 ns per pF of load, since the
same input's opposite edge (see *Characterisation*), and signoff's checks rest 10 ns or longer
between vectors (``step_ns = 10``). An arc whose inner node rises through a pass device is the
slow one, because the output inverter switches only as that node crawls up to its degraded
high. The keepers pull the node to VDD once its complement has fallen, which shortens that arc.
The table gives the ripple arc from CI to CO and the arc from A to S, rise and fall in
ps at 0.0966 ns and 8 fF, the worse of the side states. The 0 V rows are from the committed
Liberty. The rows at VBN = -0.4 V are from the same characterisation run, but the committed files
at that end leave both cells out: between the input slews of the 8 x 7 grid, signoff's arcs
check found the output slews of ``cpl_fa_x1`` up to 46 % off ngspice and two delays of
``cpl_fa_nokeeper_x1`` 5.7 and 5.8 % short (``miss:rbb:*`` in ``signoff/pending``). The CPL cells
now take a slew at 0.9519 ns as well (see *Characterisation*, "Runs"), which has not been tried
at that end.

.. list-table::
   :header-rows: 1

   * - Liberty
     - CI to CO, keepers
     - CI to CO, none
     - A to S, keepers
     - A to S, none
     - CI to CO, ``dcvsl_fa_x1``
   * - ``vbn`` typ
     - 158 / 162
     - 124 / 512
     - 171 / 175
     - 144 / 423
     - 218 / 89
   * - ``vbn`` slow
     - 227 / 237
     - 183 / 967
     - 247 / 265
     - 202 / 833
     - 330 / 120
   * - ``vbn`` typ, VBN = -0.4 V
     - 167 / 178
     - 129 / 841
     - 180 / 194
     - 148 / 715
     - 239 / 102
   * - ``vbn`` slow, VBN = -0.4 V
     - 242 / 264
     - 188 / 1793
     - 263 / 295
     - 207 / 1559
     - 374 / 145

Without keepers the falling output is four to ten times slower than the rising one, because the
output inverter's nMOS turns on only as its input crawls up through a pass device. The keepers
bring that edge to within 10 % of the rising one for every arc and corner of the table but one,
A to S at slow with VBN = -0.4 V, where it is 12 % slower (263 / 295 ps). They cost 35 to 55 ps
on the rising edge, where the new low must first overcome a keeper. CI to CO_N behaves as CI to
CO with the edges exchanged. The worse ripple edge of ``cpl_fa_x1`` is faster than that of
``dcvsl_fa_x1`` at every corner, and that of ``cpl_fa_nokeeper_x1`` is slower.

Leakage
-------

The Liberty gives the leakage at the DC operating point of each input state, as signoff measures
it. There a keeperless inner high has crept up to within about 0.2 V of VDD, so the output
inverters' pMOS is nearly off, and ``cpl_fa_nokeeper_x1`` leaks 11.9 nW at typ and 22.1 nW at
slow, averaged over the input states, against 0.5 and 2.0 nW for ``cpl_fa_x1``. After an edge the inner high starts a threshold
lower (see *CPL node levels*), and the inverter whose input it is draws far more until it
creeps up. The project has no figure of that current yet. With keepers every output node is at a
rail in every state.

Routed block
------------

Neither cell is in the routed blocks yet. Each is wider (20.64 and 22.08 um in ``vbn``, 20.16 and
24.48 um as drawn for ``tied``) than the run between two bias taps, which the block places at
most 20 um apart in every row, so detailed placement fails on it (seen in a ``tied`` block that
held both). ``signoff/pending`` lists both as misses of the block test and as open items of
signoff's routed check of the ``vbn`` configuration. The ``tied`` configuration's routed check
can hold no such item, so the ``tied`` library leaves both cells out until a narrower drawing
fits between its taps. Drawn for ``tied``, both passed signoff's drawn checks, logic, Liberty and
arcs in a local run of this change.
