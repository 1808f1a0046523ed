Cell generator
==============

A logic cell starts as a pull-down (PDN) expression and ends as a layout that is clean in the
kit's DRC and matches its schematic. You can build one from the command line::

    icdualrail cell dcvsl --pdn 'A&B' --drive 2 --body vbn

which writes ``dcvsl_a_and_b_x2`` with its GDS, CDL, LEF and Verilog into ``build/vbn/``, or
from Python::

    from icdualrail.circuits.dcvsl import Dcvsl
    built = Dcvsl(pdn="A&B|C", drive=1, body="vbn").build()
    built.cdl, built.layout, built.lef, built.verilog

``built.verilog_delays`` says that the model has no ``specify`` delays, because they come from
the typical Liberty once the cell is characterised.

Expressions
-----------

An expression is written over the true rails of its inputs with ``&``, ``|``, ``!`` and
parentheses. ``!A`` means the device gated by the complement rail ``A_N``. Input names are upper
case and never end in ``_N``. The Verilog ``assign`` lines are written from the expression
itself, never from the transistors, so a wrong tree shows up in signoff's logic check.

The generator refuses, with a one-line error and exit code 2, and writes nothing:

.. list-table::
   :header-rows: 1

   * - Input
     - Refused
     - Taken
   * - expression
     - a constant, more than six inputs, any operator but ``&``, ``|`` and ``!``
     - up to six inputs
   * - input name
     - ``Y``, ``VDD``, ``VSS``, ``VBN``, ``VREF``, and ``Q`` and ``QN`` (the inner nodes of a cell
       with output inverters)
     - any other, such as ``YA`` or ``VDDX``
   * - ``--complement``
     - an expression that is not the complement, or that names an input the PDN lacks
     - the complement over the same inputs
   * - ``--name``
     - anything but a letter followed by letters, digits and ``_``; a name that equals, in any
       case, a cell of the library, the site ``icdr_vbn_site`` or the blocks ``icdr_adder`` and
       ``icdr_cells``; a name that starts with ``sg13g2_``
     - ``c``, ``cell_``, ``dcvsl_buf_x12``
   * - ``--drive``
     - anything but 1 and 2
     - 1, 2

The name check applies to the default name too, so ``--pdn BUF`` (``dcvsl_buf_x1``) is refused.
Case counts because SPICE and netgen ignore it.

Static DCVSL
------------

The true tree pulls ``Y_N`` low when the expression holds, and the complement tree pulls ``Y``
low otherwise. Two cross-coupled PMOS loads restore the high side, and the outputs are these two
nodes. The widths come from the sizing sweep (see *Characterisation*):

.. list-table::
   :header-rows: 1

   * - Drive
     - Each tree NMOS
     - Each PMOS load
     - Drawn as
   * - 1
     - 1.20 um
     - 0.60 um
     - one finger each
   * - 2
     - 2.40 um
     - 1.20 um
     - two 1.20 um NMOS fingers, one PMOS finger

A device taller than its zone of the template (1.29 um for NMOS and 1.94 um for PMOS in
``vbn``, 1.40 um and 1.94 um in ``tied``) is drawn as equal parallel fingers, each a device of
its own in the schematic, and a width that does not split into equal fingers on the 5 nm grid is
refused. From Python you can give other widths, output inverters included, with
``Dcvsl(..., sizing=Sizing(tree=1.2, load=0.6, inverter_nmos=0.6, inverter_pmos=0.9))``. With
inverters the trees pull the inner nodes ``QN`` and ``Q``, and the inverters drive ``Y`` and
``Y_N``.

The complement tree is one of:

.. list-table::
   :header-rows: 1

   * - ``trees``
     - Complement tree
     - Used by
   * - ``dual``
     - the De Morgan dual of the expression, or the ``complement`` expression you give, which is
       checked to be the complement
     - ``dcvsl_buf_x1``, ``dcvsl_and2_x1``, ``dcvsl_buf_x2``, ``dcvsl_maj3_x1`` (written
       ``C&(A|B)|A&B`` and given as ``!C&(!A|!B)|!A&!B``, so both trees are two devices deep and
       the carry input, which arrives last in a ripple adder, is the device next to the output)
   * - ``shared``
     - both trees as one decision network rooted at VSS, which shares the devices near VSS
     - ``dcvsl_xor2_x1`` (six devices instead of eight)

The ports follow the order in which the expression first names the inputs, or the order you
give with ``inputs``, as ``dcvsl_maj3_x1`` does to keep A, B and C in that order.

Before anything is drawn, a switch-level check runs every input vector and requires that
exactly the right tree reaches VSS and that no path joins ``Y`` and ``Y_N``.

Cells of several gates
----------------------

``DcvslGates`` draws several DCVSL gates on one set of input pairs as one cell. Each gate has its
own trees and its own pair of loads, and the gates share only the input rails and the supplies.
The library's full adder is built this way:

.. list-table::
   :header-rows: 1

   * - Gate
     - Outputs
     - Trees
     - NMOS devices
   * - sum
     - ``S``, ``S_N``
     - shared, ``CI&(A&B|!A&!B)|!CI&(A&!B|!A&B)``, so ``B`` splits at VSS and ``CI`` is next to
       the outputs
     - 10, three in series
   * - carry
     - ``CO``, ``CO_N``
     - dual, ``CI&(A|B)|A&B`` with the complement ``!CI&(!A|!B)|!A&!B``
     - 10, two in series

Its 24 transistors do not route as one placement, because all six input rails cross the cell
over the dense sum tree. The cell is therefore drawn as two parts side by side, each placed and
routed alone:

#. The carry gate is routed first, with each input's pin running to its right edge on a track
   above the lowest channel track.
#. The sum gate is routed with the same six rails coming in at its left edge on the same tracks.
   Its PMOS loads stand to the right of its trees, so that no load and no VDD tap is in the
   rails' way, and up to two empty sites at its left give the rails room to turn down. It has no
   VBN ptap of its own, because the two parts share one p-well, which the carry part's ptap at the
   cell's left edge feeds, so the cell has one VBN pin.
#. The rails are bridged across the join, so each input is one Metal1 pin over both parts.

The library keeps, for each body, the spare and empty sites at which the second part first
routes, so that a build takes a few seconds instead of the half minute of the whole search.

The CPL full adder (see *CPL full adder*) is drawn the same way in four parts. Its inner nodes
cross the joins like the input rails, and they keep no label, so they are no pins. Where a net
passes a part that has no device on it (CI and CI_N over the first levels), the part before
takes the highest free track for it, and the part that it passes leaves that track free for its
whole width. A net that a middle part uses may not also cross both of its sides, and the
generator refuses such a split with one line.

Placement
---------

The NMOS devices of each width are split into the fewest Euler trails, so that devices in
series share their diffusion and a break appears only where the network has no trail through
it. Each trail becomes one strip with a contacted region between every two gates (0.255 um from
a contact column to the next gate). NMOS strips sit side by side, after the VBN ptap at the
left edge. The PMOS strips take the orientation and offset that put each net over the same net
of the NMOS strips.

Routing
-------

The channel router searches a networkx graph whose nodes are the placement columns on Metal1
tracks 2 to 12 and GatPoly wherever its contact pad keeps Gat.d from Activ. Metal1 runs both
ways, GatPoly runs vertically at gate columns only, and the two meet at gate columns. Two nets
may never hold neighbouring columns on one track, and two GatPoly pads of different nets may
never sit on neighbouring tracks. Each net is routed with A* from its terminals, in a fixed
order, and then reaches its pin. Each round routes all nets again, and a node that two nets
shared costs more in every later round. After 20 rounds the cell fails, and the generator tries
again with up to four more sites. When no width routes, it tries every width again with 60
rounds, so a cell that routes in 20 keeps its layout. The router draws only Metal1 and GatPoly,
and the same input always gives the same wires.

GatPoly keeps clear of every Activ as drawn. The last NMOS strip runs on to the right side
when its diffusion would end more than 0.4 um from the edge (the body reach of the row), and
the router sees that longer strip.

Expressions that once failed are kept in ``tests/cases/dcvsl_cases.toml``, and
``tests/test_dcvsl_cases.py`` builds each and runs signoff's drc and lvs on it.

Pins and pin access
-------------------

Every signal pin is a Metal1 bar 0.21 um wide along one track, long enough to hold a Via1 with
its end enclosures at two Metal2 tracks. The pin-access report counts, for every signal pin of
the built library, the crossings of Metal2 tracks (x = 0.24 + 0.48 k) and Metal1 tracks
(y = 0.42 k) at which a Via1 fits with its enclosures and no conflict with another net. A pin
that shares metal with another port counts no point. Run it alone with::

    make pin-access

It fails on any pin below two points that is not listed in ``signoff/pending`` as
``miss:pin_access:CELL/PIN`` with a reason, and when less than 95 % of the pins have two or more.
``icdualrail check`` runs it on the cells it judges, after the rule-table check.
