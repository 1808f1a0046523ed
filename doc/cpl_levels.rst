CPL node levels
===============

Every inner node of the CPL full adders (``cpl_fa_x1`` and ``cpl_fa_nokeeper_x1``) is charged
through nMOS pass devices, so a high first reaches only a threshold below VDD and then creeps up
by subthreshold conduction for microseconds. In ``cpl_fa_x1`` weak cross-coupled pMOS keepers
restore ``ps``, ``psn``, ``pco`` and ``pcon`` to VDD, and the first-level nodes (``x``, ``xn``,
``and``, ``or``, ``nand``, ``nor``) are left as they are. The outputs are inverters on the second
level (S on ``psn``, S_N on ``ps``, CO on ``pcon``, CO_N on ``pco``). You measure the levels of
all of these nodes on the extracted netlists with::

    python -m icdualrail.levels --out build/levels --extract

Running
-------

``--extract`` writes the netlists of both CPL cells from the build's own layouts with
``signoff extract``, through ``BUILD/BODY/extract_levels.toml``, into ``BUILD/BODY/extracted/``.
Without it the netlists already there are used, such as those that ``icdualrail lib`` wrote.
``--build`` names another build folder (default ``build``) and ``--jobs`` sets the number of
ngspice processes, by default one per core that the command may use. Each process uses one
thread and has its own folder, ``OUT/runs/BODY/CELL/CORNER_BIAS/``, with its deck, the netlist
it simulates and the ngspice log. The table is written to ``OUT/levels_BODY.txt``.

The command stops with one line and a non-zero exit code on an unknown body, a missing netlist,
an inner node that cannot be found, a failed ngspice run, or a figure that is missing or garbled
in the ngspice log. A figure is never taken as zero.

The inner nets carry no labels in the layout, so each is found in the extracted netlist by its
devices alone. A net matches a node of the circuit when its devices agree in model, width and the
nets at their other terminals, starting from the ports and then from the nodes already found. A
node that matches no net, or more than one, stops the command. The matched nets are brought out
as extra subcircuit ports in the copy of the netlist that the deck includes.

Runs
----

Every cell is run at the typical and slow corners of the characteriser, and in ``vbn`` at both
ends of the body-bias range, one ngspice process each. The inputs are held in each of the 8 legal
states (A, B and CI each 0 or 1, with complement rails opposite) for a DC operating point. Each
state is also entered from each of the other seven in a transient, with every rail that differs
switching in one 0.1 ns ramp, and every output loaded with 4 fF.

.. list-table::
   :header-rows: 1

   * - Column
     - Read at
   * - ``low_op``, ``high_op``
     - the DC operating point of each state
   * - ``low_3ns``, ``high_3ns``
     - 3 ns after the midpoint of the input edge, in each of the 56 transients
   * - ``low_100ns``, ``high_100ns``
     - 100 ns after the midpoint of the input edge, in each of the 56 transients
   * - ``note``
     - ``off rail`` on an output more than 5 mV from its rail at any of the three times

A ``low`` column gives the highest voltage of the node over the states in which it is logically
low, and a ``high`` column the lowest voltage over those in which it is high. The logic value
comes from the cell's function, never from the voltage read, so a weak high still counts as a
high. Because the creep is slow, a high read from the operating point lies above the one read
100 ns after an edge, which lies above the one read after 3 ns.

Results
-------

These tables were written by the command above (levels in volts). The ``vbn`` library
follows.

::

    cell                corner  body      node  low_op  low_3ns  low_100ns  high_op  high_3ns  high_100ns  note
    cpl_fa_x1           typ     VBN=0     x     0.000   0.000    0.000      1.032    0.820     0.926
    cpl_fa_x1           typ     VBN=0     xn    0.000   0.000    0.000      1.032    0.825     0.930
    cpl_fa_x1           typ     VBN=0     and   0.000   0.000    0.000      1.031    0.804     0.910
    cpl_fa_x1           typ     VBN=0     or    0.000   0.000    0.000      1.012    0.787     0.894
    cpl_fa_x1           typ     VBN=0     nand  0.000   0.000    0.000      1.012    0.808     0.913
    cpl_fa_x1           typ     VBN=0     nor   0.000   0.000    0.000      1.031    0.798     0.904
    cpl_fa_x1           typ     VBN=0     ps    0.000   0.000    0.000      1.200    1.200     1.200
    cpl_fa_x1           typ     VBN=0     psn   0.000   0.000    0.000      1.200    1.200     1.200
    cpl_fa_x1           typ     VBN=0     pco   0.000   0.000    0.000      1.200    1.200     1.200
    cpl_fa_x1           typ     VBN=0     pcon  0.000   0.000    0.000      1.200    1.200     1.200
    cpl_fa_x1           typ     VBN=0     S     0.000   0.000    0.000      1.200    1.200     1.200
    cpl_fa_x1           typ     VBN=0     S_N   0.000   0.000    0.000      1.200    1.200     1.200
    cpl_fa_x1           typ     VBN=0     CO    0.000   0.000    0.000      1.200    1.200     1.200
    cpl_fa_x1           typ     VBN=0     CO_N  0.000   0.000    0.000      1.200    1.200     1.200
    cpl_fa_x1           typ     VBN=-0.4  x     0.000   0.000    0.000      1.042    0.792     0.897
    cpl_fa_x1           typ     VBN=-0.4  xn    0.000   0.000    0.000      1.042    0.796     0.901
    cpl_fa_x1           typ     VBN=-0.4  and   0.000   0.000    0.000      1.040    0.775     0.881
    cpl_fa_x1           typ     VBN=-0.4  or    0.000   0.000    0.000      1.023    0.758     0.865
    cpl_fa_x1           typ     VBN=-0.4  nand  0.000   0.000    0.000      1.023    0.779     0.885
    cpl_fa_x1           typ     VBN=-0.4  nor   0.000   0.000    0.000      1.040    0.770     0.875
    cpl_fa_x1           typ     VBN=-0.4  ps    0.000   0.000    0.000      1.200    1.200     1.200
    cpl_fa_x1           typ     VBN=-0.4  psn   0.000   0.000    0.000      1.200    1.200     1.200
    cpl_fa_x1           typ     VBN=-0.4  pco   0.000   0.000    0.000      1.200    1.200     1.200
    cpl_fa_x1           typ     VBN=-0.4  pcon  0.000   0.000    0.000      1.200    1.200     1.200
    cpl_fa_x1           typ     VBN=-0.4  S     0.000   0.000    0.000      1.200    1.200     1.200
    cpl_fa_x1           typ     VBN=-0.4  S_N   0.000   0.000    0.000      1.200    1.200     1.200
    cpl_fa_x1           typ     VBN=-0.4  CO    0.000   0.000    0.000      1.200    1.200     1.200
    cpl_fa_x1           typ     VBN=-0.4  CO_N  0.000   0.000    0.000      1.200    1.200     1.200
    cpl_fa_x1           slow    VBN=0     x     0.000   0.000    0.000      0.914    0.729     0.850
    cpl_fa_x1           slow    VBN=0     xn    0.000   0.000    0.000      0.914    0.734     0.855
    cpl_fa_x1           slow    VBN=0     and   0.000   0.000    0.000      0.914    0.710     0.833
    cpl_fa_x1           slow    VBN=0     or    0.000   0.000    0.000      0.892    0.690     0.815
    cpl_fa_x1           slow    VBN=0     nand  0.000   0.000    0.000      0.892    0.714     0.835
    cpl_fa_x1           slow    VBN=0     nor   0.000   0.000    0.000      0.914    0.703     0.826
    cpl_fa_x1           slow    VBN=0     ps    0.000   0.000    0.000      1.080    1.080     1.080
    cpl_fa_x1           slow    VBN=0     psn   0.000   0.000    0.000      1.080    1.080     1.080
    cpl_fa_x1           slow    VBN=0     pco   0.000   0.000    0.000      1.080    1.080     1.080
    cpl_fa_x1           slow    VBN=0     pcon  0.000   0.000    0.000      1.080    1.080     1.080
    cpl_fa_x1           slow    VBN=0     S     0.000   0.000    0.000      1.080    1.080     1.080
    cpl_fa_x1           slow    VBN=0     S_N   0.000   0.000    0.000      1.080    1.080     1.080
    cpl_fa_x1           slow    VBN=0     CO    0.000   0.000    0.000      1.080    1.080     1.080
    cpl_fa_x1           slow    VBN=0     CO_N  0.000   0.000    0.000      1.080    1.080     1.080
    cpl_fa_x1           slow    VBN=-0.4  x     0.000   0.000    0.000      0.927    0.699     0.822
    cpl_fa_x1           slow    VBN=-0.4  xn    0.000   0.000    0.000      0.927    0.704     0.827
    cpl_fa_x1           slow    VBN=-0.4  and   0.000   0.000    0.000      0.926    0.680     0.804
    cpl_fa_x1           slow    VBN=-0.4  or    0.000   0.000    0.000      0.905    0.661     0.785
    cpl_fa_x1           slow    VBN=-0.4  nand  0.000   0.000    0.000      0.905    0.685     0.808
    cpl_fa_x1           slow    VBN=-0.4  nor   0.000   0.000    0.000      0.926    0.673     0.797
    cpl_fa_x1           slow    VBN=-0.4  ps    0.000   0.000    0.000      1.080    1.080     1.080
    cpl_fa_x1           slow    VBN=-0.4  psn   0.000   0.000    0.000      1.080    1.080     1.080
    cpl_fa_x1           slow    VBN=-0.4  pco   0.000   0.000    0.000      1.080    1.080     1.080
    cpl_fa_x1           slow    VBN=-0.4  pcon  0.000   0.000    0.000      1.080    1.080     1.080
    cpl_fa_x1           slow    VBN=-0.4  S     0.000   0.000    0.000      1.080    1.080     1.080
    cpl_fa_x1           slow    VBN=-0.4  S_N   0.000   0.000    0.000      1.080    1.080     1.080
    cpl_fa_x1           slow    VBN=-0.4  CO    0.000   0.000    0.000      1.080    1.080     1.080
    cpl_fa_x1           slow    VBN=-0.4  CO_N  0.000   0.000    0.000      1.080    1.080     1.080
    cpl_fa_nokeeper_x1  typ     VBN=0     x     0.000   0.000    0.000      0.996    0.770     0.885
    cpl_fa_nokeeper_x1  typ     VBN=0     xn    0.000   0.000    0.000      0.996    0.773     0.887
    cpl_fa_nokeeper_x1  typ     VBN=0     and   0.000   0.000    0.000      1.018    0.768     0.883
    cpl_fa_nokeeper_x1  typ     VBN=0     or    0.000   0.000    0.000      1.006    0.763     0.879
    cpl_fa_nokeeper_x1  typ     VBN=0     nand  0.000   0.000    0.000      1.006    0.769     0.884
    cpl_fa_nokeeper_x1  typ     VBN=0     nor   0.000   0.000    0.000      1.018    0.764     0.880
    cpl_fa_nokeeper_x1  typ     VBN=0     ps    0.000   0.000    0.000      0.980    0.741     0.861
    cpl_fa_nokeeper_x1  typ     VBN=0     psn   0.000   0.000    0.000      0.980    0.743     0.862
    cpl_fa_nokeeper_x1  typ     VBN=0     pco   0.000   0.000    0.000      0.985    0.733     0.854
    cpl_fa_nokeeper_x1  typ     VBN=0     pcon  0.000   0.000    0.000      0.985    0.735     0.857
    cpl_fa_nokeeper_x1  typ     VBN=0     S     0.000   0.003    0.000      1.200    1.200     1.200
    cpl_fa_nokeeper_x1  typ     VBN=0     S_N   0.000   0.003    0.000      1.200    1.200     1.200
    cpl_fa_nokeeper_x1  typ     VBN=0     CO    0.000   0.004    0.000      1.200    1.200     1.200
    cpl_fa_nokeeper_x1  typ     VBN=0     CO_N  0.000   0.004    0.000      1.200    1.200     1.200
    cpl_fa_nokeeper_x1  typ     VBN=-0.4  x     0.000   0.000    0.000      0.997    0.734     0.856
    cpl_fa_nokeeper_x1  typ     VBN=-0.4  xn    0.000   0.000    0.000      0.997    0.737     0.858
    cpl_fa_nokeeper_x1  typ     VBN=-0.4  and   0.000   0.000    0.000      1.009    0.733     0.854
    cpl_fa_nokeeper_x1  typ     VBN=-0.4  or    0.000   0.000    0.000      1.003    0.728     0.850
    cpl_fa_nokeeper_x1  typ     VBN=-0.4  nand  0.000   0.000    0.000      1.003    0.733     0.855
    cpl_fa_nokeeper_x1  typ     VBN=-0.4  nor   0.000   0.000    0.000      1.009    0.728     0.851
    cpl_fa_nokeeper_x1  typ     VBN=-0.4  ps    0.000   0.000    0.000      0.975    0.702     0.830
    cpl_fa_nokeeper_x1  typ     VBN=-0.4  psn   0.000   0.000    0.000      0.975    0.705     0.830
    cpl_fa_nokeeper_x1  typ     VBN=-0.4  pco   0.000   0.000    0.000      0.978    0.694     0.822
    cpl_fa_nokeeper_x1  typ     VBN=-0.4  pcon  0.000   0.000    0.000      0.978    0.695     0.825
    cpl_fa_nokeeper_x1  typ     VBN=-0.4  S     0.000   0.009    0.000      1.200    1.200     1.200       off rail
    cpl_fa_nokeeper_x1  typ     VBN=-0.4  S_N   0.000   0.010    0.000      1.200    1.200     1.200       off rail
    cpl_fa_nokeeper_x1  typ     VBN=-0.4  CO    0.000   0.011    0.001      1.200    1.200     1.200       off rail
    cpl_fa_nokeeper_x1  typ     VBN=-0.4  CO_N  0.000   0.012    0.001      1.200    1.200     1.200       off rail
    cpl_fa_nokeeper_x1  slow    VBN=0     x     0.000   0.000    0.000      0.878    0.663     0.803
    cpl_fa_nokeeper_x1  slow    VBN=0     xn    0.000   0.000    0.000      0.878    0.666     0.806
    cpl_fa_nokeeper_x1  slow    VBN=0     and   0.000   0.000    0.000      0.913    0.661     0.803
    cpl_fa_nokeeper_x1  slow    VBN=0     or    0.000   0.000    0.000      0.892    0.655     0.798
    cpl_fa_nokeeper_x1  slow    VBN=0     nand  0.000   0.000    0.000      0.892    0.661     0.803
    cpl_fa_nokeeper_x1  slow    VBN=0     nor   0.000   0.000    0.000      0.913    0.655     0.799
    cpl_fa_nokeeper_x1  slow    VBN=0     ps    0.000   0.000    0.000      0.863    0.631     0.780
    cpl_fa_nokeeper_x1  slow    VBN=0     psn   0.000   0.000    0.000      0.863    0.636     0.781
    cpl_fa_nokeeper_x1  slow    VBN=0     pco   0.000   0.000    0.000      0.871    0.622     0.772
    cpl_fa_nokeeper_x1  slow    VBN=0     pcon  0.000   0.000    0.000      0.871    0.624     0.775
    cpl_fa_nokeeper_x1  slow    VBN=0     S     0.000   0.005    0.000      1.080    1.080     1.080       off rail
    cpl_fa_nokeeper_x1  slow    VBN=0     S_N   0.000   0.006    0.000      1.080    1.080     1.080       off rail
    cpl_fa_nokeeper_x1  slow    VBN=0     CO    0.000   0.007    0.000      1.080    1.080     1.080       off rail
    cpl_fa_nokeeper_x1  slow    VBN=0     CO_N  0.000   0.007    0.000      1.080    1.080     1.080       off rail
    cpl_fa_nokeeper_x1  slow    VBN=-0.4  x     0.000   0.000    0.000      0.891    0.614     0.774
    cpl_fa_nokeeper_x1  slow    VBN=-0.4  xn    0.000   0.000    0.000      0.891    0.620     0.777
    cpl_fa_nokeeper_x1  slow    VBN=-0.4  and   0.000   0.000    0.000      0.923    0.619     0.773
    cpl_fa_nokeeper_x1  slow    VBN=-0.4  or    0.000   0.000    0.000      0.904    0.617     0.768
    cpl_fa_nokeeper_x1  slow    VBN=-0.4  nand  0.000   0.000    0.000      0.904    0.616     0.774
    cpl_fa_nokeeper_x1  slow    VBN=-0.4  nor   0.000   0.000    0.000      0.923    0.613     0.769
    cpl_fa_nokeeper_x1  slow    VBN=-0.4  ps    0.000   0.000    0.000      0.875    0.571     0.747
    cpl_fa_nokeeper_x1  slow    VBN=-0.4  psn   0.000   0.000    0.000      0.876    0.578     0.748
    cpl_fa_nokeeper_x1  slow    VBN=-0.4  pco   0.000   0.000    0.000      0.883    0.569     0.739
    cpl_fa_nokeeper_x1  slow    VBN=-0.4  pcon  0.000   0.000    0.000      0.883    0.566     0.742
    cpl_fa_nokeeper_x1  slow    VBN=-0.4  S     0.000   0.048    0.000      1.080    1.080     1.080       off rail
    cpl_fa_nokeeper_x1  slow    VBN=-0.4  S_N   0.000   0.081    0.000      1.080    1.080     1.080       off rail
    cpl_fa_nokeeper_x1  slow    VBN=-0.4  CO    0.000   0.121    0.001      1.080    1.080     1.080       off rail
    cpl_fa_nokeeper_x1  slow    VBN=-0.4  CO_N  0.000   0.129    0.001      1.080    1.080     1.080       off rail

The cells drawn for the ``tied`` template have their NMOS bodies on VSS (``body`` column ``VSS``).
This table was written with ``--body tied`` while the change that added the cells still built
them into ``tied``. The ``tied`` library now leaves them out (see *CPL full adder*), so the command
finds no ``tied`` netlist to measure.

::

    cell                corner  body  node  low_op  low_3ns  low_100ns  high_op  high_3ns  high_100ns  note
    cpl_fa_x1           typ     VSS   x     0.000   0.000    0.000      1.032    0.818     0.923
    cpl_fa_x1           typ     VSS   xn    0.000   0.000    0.000      1.032    0.821     0.926
    cpl_fa_x1           typ     VSS   and   0.000   0.000    0.000      1.031    0.801     0.907
    cpl_fa_x1           typ     VSS   or    0.000   0.000    0.000      1.012    0.794     0.901
    cpl_fa_x1           typ     VSS   nand  0.000   0.000    0.000      1.012    0.803     0.908
    cpl_fa_x1           typ     VSS   nor   0.000   0.000    0.000      1.031    0.798     0.904
    cpl_fa_x1           typ     VSS   ps    0.000   0.000    0.000      1.200    1.200     1.200
    cpl_fa_x1           typ     VSS   psn   0.000   0.000    0.000      1.200    1.200     1.200
    cpl_fa_x1           typ     VSS   pco   0.000   0.000    0.000      1.200    1.200     1.200
    cpl_fa_x1           typ     VSS   pcon  0.000   0.000    0.000      1.200    1.200     1.200
    cpl_fa_x1           typ     VSS   S     0.000   0.000    0.000      1.200    1.200     1.200
    cpl_fa_x1           typ     VSS   S_N   0.000   0.000    0.000      1.200    1.200     1.200
    cpl_fa_x1           typ     VSS   CO    0.000   0.000    0.000      1.200    1.200     1.200
    cpl_fa_x1           typ     VSS   CO_N  0.000   0.000    0.000      1.200    1.200     1.200
    cpl_fa_x1           slow    VSS   x     0.000   0.000    0.000      0.914    0.726     0.848
    cpl_fa_x1           slow    VSS   xn    0.000   0.000    0.000      0.914    0.729     0.851
    cpl_fa_x1           slow    VSS   and   0.000   0.000    0.000      0.914    0.707     0.830
    cpl_fa_x1           slow    VSS   or    0.000   0.000    0.000      0.892    0.699     0.822
    cpl_fa_x1           slow    VSS   nand  0.000   0.000    0.000      0.892    0.708     0.830
    cpl_fa_x1           slow    VSS   nor   0.000   0.000    0.000      0.914    0.703     0.826
    cpl_fa_x1           slow    VSS   ps    0.000   0.000    0.000      1.080    1.080     1.080
    cpl_fa_x1           slow    VSS   psn   0.000   0.000    0.000      1.080    1.080     1.080
    cpl_fa_x1           slow    VSS   pco   0.000   0.000    0.000      1.080    1.080     1.080
    cpl_fa_x1           slow    VSS   pcon  0.000   0.000    0.000      1.080    1.080     1.080
    cpl_fa_x1           slow    VSS   S     0.000   0.000    0.000      1.080    1.080     1.080
    cpl_fa_x1           slow    VSS   S_N   0.000   0.000    0.000      1.080    1.080     1.080
    cpl_fa_x1           slow    VSS   CO    0.000   0.000    0.000      1.080    1.080     1.080
    cpl_fa_x1           slow    VSS   CO_N  0.000   0.000    0.000      1.080    1.080     1.080
    cpl_fa_nokeeper_x1  typ     VSS   x     0.000   0.000    0.000      0.996    0.772     0.886
    cpl_fa_nokeeper_x1  typ     VSS   xn    0.000   0.000    0.000      0.996    0.769     0.883
    cpl_fa_nokeeper_x1  typ     VSS   and   0.000   0.000    0.000      1.018    0.770     0.884
    cpl_fa_nokeeper_x1  typ     VSS   or    0.000   0.000    0.000      1.006    0.768     0.882
    cpl_fa_nokeeper_x1  typ     VSS   nand  0.000   0.000    0.000      1.006    0.776     0.890
    cpl_fa_nokeeper_x1  typ     VSS   nor   0.000   0.000    0.000      1.018    0.770     0.885
    cpl_fa_nokeeper_x1  typ     VSS   ps    0.000   0.000    0.000      0.980    0.741     0.861
    cpl_fa_nokeeper_x1  typ     VSS   psn   0.000   0.000    0.000      0.980    0.738     0.858
    cpl_fa_nokeeper_x1  typ     VSS   pco   0.000   0.000    0.000      0.985    0.739     0.859
    cpl_fa_nokeeper_x1  typ     VSS   pcon  0.000   0.000    0.000      0.985    0.743     0.863
    cpl_fa_nokeeper_x1  typ     VSS   S     0.000   0.003    0.000      1.200    1.200     1.200
    cpl_fa_nokeeper_x1  typ     VSS   S_N   0.000   0.003    0.000      1.200    1.200     1.200
    cpl_fa_nokeeper_x1  typ     VSS   CO    0.000   0.003    0.000      1.200    1.200     1.200
    cpl_fa_nokeeper_x1  typ     VSS   CO_N  0.000   0.003    0.000      1.200    1.200     1.200
    cpl_fa_nokeeper_x1  slow    VSS   x     0.000   0.000    0.000      0.878    0.664     0.805
    cpl_fa_nokeeper_x1  slow    VSS   xn    0.000   0.000    0.000      0.878    0.663     0.802
    cpl_fa_nokeeper_x1  slow    VSS   and   0.000   0.000    0.000      0.913    0.665     0.804
    cpl_fa_nokeeper_x1  slow    VSS   or    0.000   0.000    0.000      0.892    0.662     0.801
    cpl_fa_nokeeper_x1  slow    VSS   nand  0.000   0.000    0.000      0.892    0.670     0.810
    cpl_fa_nokeeper_x1  slow    VSS   nor   0.000   0.000    0.000      0.913    0.664     0.805
    cpl_fa_nokeeper_x1  slow    VSS   ps    0.000   0.000    0.000      0.863    0.632     0.780
    cpl_fa_nokeeper_x1  slow    VSS   psn   0.000   0.000    0.000      0.863    0.629     0.776
    cpl_fa_nokeeper_x1  slow    VSS   pco   0.000   0.000    0.000      0.871    0.631     0.777
    cpl_fa_nokeeper_x1  slow    VSS   pcon  0.000   0.000    0.000      0.871    0.634     0.783
    cpl_fa_nokeeper_x1  slow    VSS   S     0.000   0.006    0.000      1.080    1.080     1.080       off rail
    cpl_fa_nokeeper_x1  slow    VSS   S_N   0.000   0.006    0.000      1.080    1.080     1.080       off rail
    cpl_fa_nokeeper_x1  slow    VSS   CO    0.000   0.006    0.000      1.080    1.080     1.080       off rail
    cpl_fa_nokeeper_x1  slow    VSS   CO_N  0.000   0.006    0.000      1.080    1.080     1.080       off rail

In ``cpl_fa_x1`` the keepers hold ``ps``, ``psn``, ``pco`` and ``pcon`` at VDD at all three
times, and every output is within 0.5 mV of its rail. Its first-level highs fall to 0.661 V
(``or`` at slow, VBN = -0.4 V) 3 ns after an edge.

In ``cpl_fa_nokeeper_x1`` the second-level highs fall to 0.566 V (``pcon`` at slow, VBN = -0.4 V)
3 ns after an edge, and the output inverters are then still pulling down. At that corner the
outputs are up to 129 mV (CO_N) above VSS after 3 ns, and at the other corners and bias ends up to
12 mV. After 100 ns every output of both cells is within 1 mV of its rail.

Every inner node's low is within 0.1 mV of VSS in every state and at every read time, so no node
floats.
