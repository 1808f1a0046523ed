Characterisation
================

The Liberty of the library is made from ngspice runs on the netlists that ``signoff extract``
writes, so that the timing you read is that of the layout, parasitics included, and signoff's
arcs check simulates the same netlist again. You make both corners and the Verilog models with::

    make lib specify

or one corner to standard output with::

    icdualrail lib build --corner typ > build/icdr_vbn_typ.lib

The committed views ``lib/vbn/icdr_vbn_typ.lib`` and ``lib/vbn/icdr_vbn_slow.lib`` must equal a
fresh build, which signoff checks. The Verilog models in ``verilog/vbn/`` carry a ``specify``
block whose delays are read from the typical Liberty by ``icdualrail specify``.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Models
     - VDD
     - Temperature
     - VBN
   * - typ
     - tt
     - 1.20 V
     - 25 C
     - 0 V
   * - slow
     - ss
     - 1.08 V
     - 125 C
     - 0 V

The library supports VBN from -0.4 V to 0 V. Liberty at -0.4 V is not made yet and is on the
pending list.

Runs
----

For every input pair and every side state in which the pair moves an output, one transient
drives the pair with two complementary ramps that start together, first up and then down, and
measures both outputs on both edges. The 7 x 7 grid of input slew and output load runs in one
ngspice process per cell and corner, with ``alterparam`` between the points. The largest time
step is a tenth of the input ramp. Each process uses one thread and its own folder under
``build/char/CORNER/CELL/``, and the cells run side by side on the available cores.

.. list-table::
   :header-rows: 1

   * - Index
     - Values
   * - Input slew, 20 to 80 % (ns)
     - 0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074
   * - Output load (pF)
     - 0.001, 0.004, 0.008, 0.016, 0.032, 0.064, 0.1

A straight ramp from 0 to 100 % lasts the slew divided by 0.6. Delays are taken at 50 % and
slews at 20 and 80 % of the swing, which is the supply for every cell drawn so far. Each half of
a transient lasts 1 ns, plus 100 ns per pF of load, plus three ramps, and every output must be
within 5 % of a rail at both ends of each half, or the cell fails.

Each table entry is the slowest side state for that output edge, and its slew is taken from the
same run. The timing sense follows from the edges seen: an arc whose output follows its input is
positive, one whose output opposes it is negative, and one that does both (the XOR) is non-unate.

Power and capacitance
---------------------

The internal energy of an edge is the energy drawn from VDD over its half of the transient, less
the leakage at its settled ends and less C V² of the load on the output that rises. It is given
once per input, on the first output that the input moves (Y), as ``rise_power`` and
``fall_power`` in pJ. Pin capacitance is the charge that the input source delivers over its
swing, at the second slew and the smallest load, for each edge. Leakage is the static power from
VDD at an operating point in every legal input state, and ``cell_leakage_power`` is their mean.

Checks of the characteriser
---------------------------

``tests/test_char.py`` holds one point of each figure that signoff does not re-simulate to a
second, independent ngspice run of the buffer at the typical corner: the capacitance of A against
ngspice's own integral of the driver current, leakage against the settled supply current of a
transient, the energy of one edge against a single-edge transient worked out in the test, and a
delay between grid points against its own transient. The same file covers the thresholds, the
choice of the slowest side state in both orders, and missing or garbled netlists and ngspice
output.
