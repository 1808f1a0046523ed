Design review
=============

The plan of the library was reviewed before the first cell was drawn, and a second review
read the plan and the specification again. This page keeps one row for each finding, with
the fix and the test or run that covers it. Where the part is not built yet, the row names
the pending entry that holds it open. Later sections keep what measuring and using the
library showed, and the last table lists what the first cells showed while they were drawn and
signed off.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - The VBN and VREF tracks are mirror images in a 14-track row, so in a flipped row a
       bias_tap's VBN stack sits under the VREF stripe of a one-row stripe pattern and shorts
       the two nets.
     - serious
     - The stripes follow the row orientation at a two-row pitch of 11.76 um. The template
       gives both heights for R0 and MX rows.
     - ``tests/test_cells.py::test_bias_tap_vias_on_own_stripes`` (the cell in both
       orientations), ``tests/test_block.py`` (taps in R0 and MX rows, a one-row pitch and a
       stripe half its width off), and the stripe check of ``icdualrail check`` on the routed
       block.
   * - 2
     - A ``vbn`` and a ``tied`` cell on one site would abut, with N+ activ 0.105 um from the
       nBuLay (NBL.e needs 1.0 um), shorting VBN to VSS.
     - serious
     - Each body mode is its own library with its own site (``icdr_vbn_site``,
       ``icdr_tied_site``), build folder and views.
     - signoff abutment of the ``vbn`` and ``tied`` configurations passes.
       ``tests/test_template.py::test_sites_differ`` and ``tests/test_cells.py::test_sites_differ``
       hold the two sites apart, and ``tests/test_block.py::test_tied_cell_in_a_vbn_row_is_refused``
       refuses a ``tied`` cell among the ``vbn`` views of a block.
   * - 3
     - Magic grows p-well from diffusion and closes gaps up to 0.84 um, so three empty fill
       sites were expected to split the row's body into two nets.
     - serious
     - Every cell but the endcap has p-well diffusion within 0.40 um of both side edges.
       Note that the failing case did not show: with the fills' diffusion removed, the body
       stays one net, because Magic counts unwelled space over nBuLay as part of the isolated
       p-well. The rule is kept, because it costs no area and does not depend on that.
     - ``tests/test_body_net.py``: ``signoff extract`` of dcvsl_buf_x1, three fills,
       dcvsl_buf_x1 and bias_tap (and the same row with ties) finds one body net, with bare
       fills too, and a cut in the nBuLay under the middle fill splits it.
       ``tests/test_cells.py::test_sides`` checks the reach of every cell.
   * - 4
     - The deck adds nBuLay under every NWell taller than 2.99 um, inset by 1.0 um, which left
       a notch under NBL.b to a drawn nBuLay that stopped at 3.48 um, and the stack left one
       Metal1 track between the device zones.
     - serious
     - The drawn nBuLay covers the whole cell height (from 0.23 um below the cell), and
       tracks 6, 7 and 8 are free between the NMOS and PMOS zones.
     - signoff drc and abutment pass for every cell. NBL.a and NBL.b are in the rule table
       and its DRC test.
   * - 5
     - A 95 % pin-access target over the library cannot catch one shifted pin.
     - serious
     - Access points are crossings of Metal1 and Metal2 tracks, and the report fails on any
       pin below two points that is not listed.
     - ``make pin-access`` and ``icdualrail check``. The ``[[fault]]`` ``pin_half_track``
       moves the Y pin of ``dcvsl_xor2_x1`` (two points) by 0.21 um in y and must fail the
       report. ``tests/test_dcvsl.py::test_pin_moved_half_a_track_loses_its_points`` and
       ``tests/test_pinaccess.py``.
   * - 6
     - The stage budgets added up to more than the whole CI budget.
     - serious
     - Each stage has a budget for 2 cores, and the work of each stage is cut to fit it.
     - ``.ci/run`` prints each stage's time and a table of them.
   * - 7
     - SDSL outputs swing to about VDD/2, so the 20 % slew point and the logic check's 10 %
       of a rail are never reached.
     - serious
     - The SDSL levels are measured per corner and given to signoff as ``levels``.
     - Comes with the SDSL cell (``plan:cell:sdsl_fa_x1``).
   * - 8
     - ``icdualrail check`` returned signoff's exit code, so a failing own check gave exit 0.
     - moderate
     - It exits non-zero when any own check fails or cannot run.
     - ``icdualrail check`` runs the rule-table and pin-access checks and signoff, and ``make
       check`` calls it. The isolation-ring check comes with the routed block
       (``plan:cli:check``).
   * - 9
     - The paper's errors at N = 200 need 300 to 400 samples for a 5 % criterion.
     - moderate
     - The criterion uses 7 %, with samples in runs of 50 up to 400.
     - Comes with the power bench (``plan:study:power``).
   * - 10
     - ``build()`` was to return a ``specify`` block whose delays exist only after
       characterisation.
     - moderate
     - Delays come from the typical Liberty, and the object says when it has none.
     - ``tests/test_dcvsl.py::test_buffer_circuit`` checks that ``verilog_delays`` says so. The
       library's models get their delays from the typical Liberty (``icdualrail specify``), and
       signoff's liberty check holds them to the tables. ``build(characterise=True)`` is not
       built yet (``plan:api:build``).
   * - 11
     - VREF was to be both a stripe net and a routed net, which OpenROAD does not route.
     - moderate
     - The block tries it first, and falls back to a signal net with stripes added after
       routing, listed as pending.
     - The routed block joins the bias taps' VREF to the Metal3 stripes. No cell has a VREF pin
       yet, so the router question is open under ``plan:cell:sdsl_fa_x1``.
   * - 12
     - A gap in the ring's NWell with the nBuLay whole is not seen by Magic, which isolates
       every p-well over nBuLay.
     - serious
     - A geometric ring check stands in, with a ``tool:`` row.
     - The ring check of ``icdualrail check`` on the routed block, ``tests/test_block.py``, the
       fault ``endcap_nwell_gap`` (which signoff's routed check passes and the ring check
       catches), and the row ``icdualrail:routed:nwell_gap``.

Second review
-------------

The second review sent five cases. Each case that needed a circuit was run as a
schematic-level bench with the kit's models (``benches/review/run.sh``, ngspice 45, one run
of each deck at the corners named). The figures below are from that run. The sizes are those
of an x1 cell: DCVSL tree NMOS 0.8 um, cross-coupled PMOS loads 0.4 um, output inverters
0.7 um and 1.1 um, 5 fF on every output and 100 ps input ramps.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - An SDSL output holds its high at VDD/2 plus a threshold. A DCVSL input driven from it
       never switches: with A at 0.60 V (typ) or 0.54 V (slow) and A_N falling at full
       swing, the buffer stays put at both corners, and it needs 0.80 V (typ) or 0.75 V
       (slow) on A to flip. Liberty, made with full-swing ramps, shows nothing of this.
     - serious
     - ``sdsl_fa_x1`` must restore full-swing outputs, so that every input of the library
       sees full swing.
     - ``benches/review/case1_sdsl_input.sp``. Held open by ``plan:cell:sdsl_fa_x1``.
   * - 2
     - Timing is made at VBN = 0 V only. At -0.4 V the DCVSL buffer is 7.8 % to 7.9 %
       slower at typ and 9.0 % to 9.8 % slower at slow, more than the 5 % that the arcs
       check allows, so a path with slack at 0 V can fail at -0.4 V.
     - serious
     - The supported VBN range is -0.4 V to 0 V. Liberty is made, and the logic and arcs
       checks run, at both ends, at both corners. Forward bias is outside the range: at
       +0.4 V the body already draws 15.8 nA per buffer at the slow corner.
     - ``benches/review/case2_body_bias.sp``, and the reverse-bias Liberty with its own
       configuration (row 2 of the next table).
   * - 4
     - In a CPL stage the charge of a node fed through a pass device comes from the input's
       driver. Metering only the cell's supply misses 5.5 fJ of 26.4 fJ (21 %) when A rises
       and the pass device charges X_N from B, so CPL and DPL would rank too well.
     - serious
     - The study meters the supply of the last input inverters too, for every style, less
       the same inverters' unloaded energy, and uses the total for power and the
       power-delay product.
     - ``benches/review/case4_cpl_energy.sp``. Held open by ``plan:study:power``.
   * - 5
     - The geometric ring check that stands in for the NWell gap Magic cannot see was to
       run in ``icdualrail check`` only, which CI does not call, so a broken endcap ring
       would pass.
     - serious
     - ``make check`` runs the project's own checks on the built library and the ring check
       on the merged GDS of the routed block, and an endcap NWell-gap fault must fail it.
     - ``icdualrail check``, which ``make check`` calls, and the fault ``endcap_nwell_gap``.

Case 3 did not hold. A CPL XOR whose source-connected input B is held high by a DCVSL
buffer through 50 um of wire (1 kOhm, 25 fF) is 8.3 ps (2.3 %) slower than with an ideal
source, and the buffer keeps its state (``benches/review/case3_cpl_source.sp``). The same
bench shows a larger effect that the CPL cell must answer: the node charged through the
pass device settles at 0.75 V, so its output inverter's arc takes 364 ps against 61 ps for
the other edge. ``plan:cell:cpl_fa_x1`` carries it.

Timing of both rails and the body-bias range
--------------------------------------------

Measuring the first library showed two gaps in its timing, and the plan's latest review
(findings 14 and 15 of *Design review of the architecture*, section "Review of the changes
after the first landing") added two more. The chain figures
below are from ``tests/test_chain.py`` (input slew 96.6 ps, 8 fF on each output of the last
stage, typ, VBN = 0 V, extracted netlists), and the block figures from ``make block-timing`` on
the routed block of ``make check``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The Liberty had arcs from A, B and C only, so static timing never saw a complement rail,
       although in a chain that rail comes from the other output of the stage before. Two
       ``dcvsl_buf_x1`` in a chain, OpenSTA against ngspice: A rise to Y rise 329.0 against
       334.0 ps (-1.5 %), A fall to Y fall 127.2 against 198.8 ps (-36 %), A fall to Y_N rise
       266.2 against 339.6 ps (-22 %). In the routed block no complement net lay on any path,
       and the falling carry out arrived at 8.74 ns.
     - serious
     - Every output has an arc from both pins of each pair, each with both tables, the
       complement's with the opposite sense, and ``when`` conditions where the side input
       decides the sense (the XOR). The Verilog models have the same paths.
     - ``tests/test_chain.py``: two buffers (worst edge -2.3 %), the carry path of two
       ``dcvsl_maj3_x1`` in both side states (worst +0.2 % and +1.1 %), and the failing case
       kept, with the complement arcs stripped from the Liberty, which fails again at -36.1 %
       and -21.7 %. signoff's arcs check simulates the complement arcs (402 items at 0 V).
       ``make block-timing`` fails unless paths pass through ``carry_n[1]``, ``carry_n[20]``
       and ``carry_n[39]``, and the falling carry out now arrives at 16.26 ns.
   * - 2
     - The README promised VBN from -0.4 V to 0 V, but Liberty existed at 0 V only. The buffer
       is 8 to 10 % slower at -0.4 V (second review, case 2), and characterising
       ``dcvsl_maj3_x1`` at slow showed a larger step: with B switching, A low and C high its
       outputs take about 1.3 ns to flip at the smallest load, against about 0.45 ns at 0 V,
       and the characteriser's 1 ns settling window refused the cell.
     - serious
     - Liberty at both ends of the range at both corners (``icdr_vbn_typ_rbb.lib``,
       ``icdr_vbn_slow_rbb.lib``), made by the same characteriser with VBN as a parameter,
       and a settling window of 2 ns plus the load and ramp parts. ``signoff/icdualrail_rbb.toml``
       holds VBN at -0.4 V and runs logic, liberty and arcs on the same extracted netlists.
     - ``signoff run signoff/icdualrail_rbb.toml`` in CI. Its fault ``vbn_held_at_zero`` makes
       the reverse-bias Liberty at 0 V, which its arcs check must fail.
       ``tests/test_char.py`` refuses a missing, garbled or out-of-range VBN and checks that
       the decks hold the value given.
   * - 3
     - Finding 14: the new configurations and flows, at the plan's stage allowances, came to
       about 140 minutes on 2 cores, and characterisation did not speed up with cores (246 s
       on 2, 238 s on 6), because each cell and corner was one ngspice process.
     - serious
     - The reverse-bias configuration repeats only the models checks. Every case of every cell,
       corner and bias end is its own ngspice process in one pool.
     - CI's stage-time table. ``doc/characterisation.rst`` gives the characterisation time on
       2 and 8 cores.
   * - 4
     - Finding 15: with arcs that carry only the tables of the edges their pin starts, a skewed
       pair is timed optimistically (Y_N of one buffer rises 85 ps after A_N with the rails
       together and 141 ps after it with A 120 ps late, while static timing keeps 85 ps).
     - moderate
     - Both rails' arcs carry both tables, so static timing takes the later rail plus the full
       delay, which is pessimistic when a rail is late.
     - ``tests/test_chain.py::test_late_complement_rail``: the second buffer's A_N 120 ps
       behind the first buffer's Y_N, every edge within 10 % or pessimistic (worst -1.5 %,
       largest pessimism +30.1 % on Y_N falling).
   * - 5
     - DCVSL falling slews bend 11 % off the table in the kit's first step. A slew at 0.0576 ns
       mends them, but in ``dcvsl_fa_x1`` moves signoff's reverse-bias sample onto sum slews
       15.7 % off.
     - moderate
     - Every cell but ``dcvsl_fa_x1`` takes the slew; the full adder's misses are listed.
     - ``tests/test_between.py``

Commands as a user types them
-----------------------------

A new user's trial of the commands, from a clean clone, found the cases in rows 1 to 7. Rows 8
to 12 are the findings of a review of the plan for mending them, by a reviewer who had no part
in it and worked cases through the plan before the code was written. Finding 13 of *Design
review of the architecture* (section "Review of the changes after the first landing") is row 5.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - ``icdualrail cell dcvsl --pdn 'Y&A'`` (also ``VDD&A``, ``VBN|A``, ``VSS&A``) built a
       subcircuit that named ``Y`` twice, which signoff's lvs refused. An input ``Q`` of a drive-2
       cell would join the inner node of the same name.
     - serious
     - Inputs named ``Y``, ``VDD``, ``VSS``, ``VBN``, ``VREF``, ``Q`` or ``QN`` are refused in
       ``Dcvsl`` (so from Python too), and a complement expression may name only the PDN's
       inputs.
     - ``tests/test_cli.py::test_refused_names_leave_build_alone`` (each name, every file of
       a built library unchanged) and ``test_names_past_the_limits_are_built`` (``YA``,
       ``VDDX``, ``QNA``).
   * - 2
     - ``--name ../escape`` lost the cell, ``--name 'has space'`` wrote a file name with a space,
       ``--name dcvsl_buf_x1`` overwrote the library's buffer with an A&B cell, and
       ``--drive 0`` built an x1 cell.
     - serious
     - A cell name is a letter followed by letters, digits and ``_``, and may not be a library
       cell's. A drive must be 1 or 2, and 0 is no longer read as "not given".
     - The same tests, with ``cell-``, ``1cell``, ``_cell`` and the empty name refused and
       ``c``, ``cell_`` and ``dcvsl_buf_x12`` built, and drives 0 and 3 refused.
   * - 3
     - ``icdualrail check`` on an empty folder exited with 1, not 2.
     - moderate
     - ``check`` and ``lib`` stop with exit code 2 and one line when the folder holds no built
       cell.
     - ``tests/test_cli.py::test_check_on_an_empty_folder``.
   * - 4
     - ``icdualrail cell dcvsl --pdn '!B&A' --trees shared`` failed the kit's DRC (Act.c,
       Gat.f, Cnt.j near (3.6, 2.1)) and LVS (5 NMOS in the layout, 4 in the schematic). The
       last NMOS strip is drawn on to the right edge for the body reach, but the router's
       GatPoly clearance used the strip's length before that, so a gate contact and its poly
       crossed the longer diffusion and made a fifth transistor. ``A&B|!A&C`` (shared) failed
       LVS with 11 NMOS against 10, and the same change mends it. ``(!C&(C|A)&(B|!B|A))`` (dual) and
       ``((C|C|C)|(A&B)|(C|!A|!A))`` (shared) did not route in 20 rounds at any width.
     - serious
     - The router sees every Activ as drawn. When no width routes in 20 rounds, every width is
       tried again with 60, so the library's cells keep their layouts.
     - ``tests/test_dcvsl_cases.py`` builds the four expressions of
       ``tests/cases/dcvsl_cases.toml`` and runs signoff's drc and lvs on them. All four pass,
       so no case is listed as a miss.
   * - 5
     - ``icdualrail lib DIR`` and ``icdualrail check DIR`` extracted ``build/vbn/gds`` through
       ``signoff/icdualrail.toml``, whatever DIR held: a GDS cut in half in DIR gave exit 0 and
       the Liberty of ``build/``, and a new cell stopped ``lib`` because the configuration did not
       list it. Had it been listed, signoff's liberty check would have failed for want of its
       Liberty and the routed check for want of a block (finding 13), and both libraries'
       netlists went to ``build/extracted``.
     - serious
     - The build writes its own configuration (``BUILD/vbn/signoff.toml`` for ``check``,
       ``extract.toml`` for ``lib``) of the cells found, with the library's limits. ``check``
       characterises the cells into ``BUILD/vbn/lib/``, gives their models delays, routes the
       small block ``icdr_cells`` and runs signoff on it. Netlists go to
       ``BUILD/vbn/extracted/``.
     - ``tests/test_user_build.py``: ``cell dcvsl --pdn 'A&B' --drive 2`` into an empty folder,
       ``check --corner typ`` ends in ``SIGNOFF PASS``, ``lib --corner typ`` holds the new cell,
       and ``lib`` on a copy whose new cell is cut in half exits 2 with signoff's line for it.
       ``tests/test_buildconfig.py`` checks the written configuration.
   * - 6
     - ``icdualrail check build/ --corner typ,slow``: "unrecognized arguments".
     - moderate
     - ``check`` takes ``--corner``, characterises and judges those corners, and refuses it
       together with ``--config``.
     - ``tests/test_cli.py::test_check_corner_option_is_parsed`` and the user's sequence above.
   * - 7
     - The pSD over the VBN ptap of ``bias_tap`` removed: the tap is n+ diffusion in the
       p-well, and VBN reaches the body only through a diode. The cells' drc, lvs and the
       static bench pass it.
     - serious
     - None needed in the cell. signoff's routed check catches it: its LVS finds the wells of
       the block apart from VBN (1041 NMOS bodies), and its DRC reports LU.b.
     - The fault ``bias_tap_psd_removed`` (``tests/faults/bias_tap_psd_removed.patch``, fails
       ``routed``) in ``signoff/icdualrail.toml``.
   * - 8
     - Review finding 1. After ``make``, a user's cell in ``build/vbn`` stopped ``make specify``
       (not in the library's Liberty) and failed signoff's rebuilt check (one built file more
       than committed).
     - serious
     - ``make lib`` and ``make specify`` pass ``--library``. ``make library`` stages the
       library's views in ``build/library/vbn/``, which the rebuilt entries read, and
       ``make views`` copies from there.
     - ``tests/test_user_build.py::test_make_keeps_user_cells_out``.
   * - 9
     - Review finding 2. ``check build/`` would have written its Liberty, with the user's
       cells, over the library's ``icdr_vbn_typ.lib``.
     - moderate
     - ``check`` names its Liberty ``icdr_vbn_cells_CORNER.lib``.
     - ``tests/test_user_build.py::test_check_signs_off_the_new_cell``.
   * - 10
     - Review finding 3. ``check --corner slow`` gave the small block's platform the typical
       Liberty, which a scratch build does not have.
     - moderate
     - The block takes the typical Liberty when it was made, else the first corner's.
     - ``tests/test_user_build.py::test_slow_only_check_gives_the_block_its_liberty``.
   * - 11
     - Review finding 4. A scratch folder holding only the new cell has no tap, endcap or
       fill, so the user's three commands could not end in a routed block.
     - serious
     - ``check`` builds the missing ``bias_tap``, ``endcap``, ``fill_1`` and ``fill_2`` into
       the folder and says so. It leaves existing files alone. ``lib`` needs none of them.
     - The user's sequence in ``tests/test_user_build.py`` starts from an empty folder.
   * - 12
     - Review finding 5. ``--pdn BUF`` takes the default name ``dcvsl_buf_x1``, and
       ``--name DCVSL_BUF_X1``, ``icdr_vbn_site`` or ``icdr_cells`` clash with a library cell
       in LVS, the site LEF or the small block.
     - serious
     - The final name, default or given, is compared without case with the library's cells,
       the site and both block names.
     - ``tests/test_cli.py::test_refused_names_leave_build_alone``.

The tied library
----------------

While the ``tied`` template was first coded, and before any ``tied`` cell was drawn, a reviewer
who had no part in the plan read it with the requirements and worked cases through it, running
the kit's DRC deck on small structures. Rows 1 to 5 are the findings. Rows 6 to 9 are what drawing and signing off the ``tied`` cells showed.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The plan put the NMOS activ 0.36 um above the cell edge (pSD.d and Act.b from the ptap
       under VSS). A gate there is 0.18 um from the ptap's pSD (pSD.j needs 0.30), and its end
       cap breaks Gat.d and Cnt.f. The deck reported all three at 0.36 um, pSD.j at 0.44 um and
       nothing at 0.48 um.
     - serious
     - The NMOS zone starts at 0.18 + pSD.j = 0.48 um. The ``tied`` height is then at least 12
       tracks, because an 11-track zone (0.56 um) is narrower than the 0.60 um trees.
     - ``tests/test_template.py::test_tied_values_by_hand`` and ``test_limits`` (the ``tied`` pSD.j
       at and one step past its limit), signoff drc of the ``tied`` cells.
   * - 2
     - A constant height with a test at one track less shows only that the next lower height
       fails, and the router, with its rip-up counts and spare sites, is not monotone in height.
     - minor
     - The test builds the central cells at every height from 9 to 12 tracks and finds a failing
       one at each, and builds them all at 13.
     - ``tests/test_tied_height.py``.
   * - 3
     - The static bench instantiates a four-pin bias tap and an endcap, and reads VBN's current,
       so it cannot run on the ``tied`` cells.
     - serious
     - ``benches/static_tied.sp`` holds the three-pin bias tap and the fills, and the ``tied``
       configuration keeps only their supply-current specs.
     - signoff spec of ``icdualrail_tied``.
   * - 4
     - ``tapcell -distance 20`` places taps in a checkerboard, so in the ``vbn`` block the taps
       of one row were up to 38.88 um apart, against the 20 um that the template states.
     - minor
     - Both blocks pass half the distance to ``tapcell``, and the own block check reads the DEF
       and fails a row with a gap over 20 um, row ends included. In ``tied`` every cell has its
       own taps, so the spacing sets only how often VREF is fed. No endcap is placed in ``tied``
       rows, and ``tapcell`` takes that.
     - ``tests/test_block.py::test_tap_gaps_*``, and the tap-gap check of ``icdualrail check`` on
       both routed blocks.
   * - 5
     - The plan estimated 35 minutes for CI on 2 cores, but left out the growth of the unit tests
       and took the ``tied`` sign-off at half the ``vbn`` one.
     - minor
     - Each configuration's ``signoff run`` is its own CI stage, and the closing note gives the
       measured times on 2 cores.
     - ``.ci/run`` on 2 cores.
   * - 6
     - Without the VBN ptap at its left edge the ``tied`` tie was too narrow for its HI pin to
       find a run with two access points.
     - moderate
     - The tie adds spare sites until both pins fit, as the DCVSL cells do. The ``vbn`` tie routes
       at its least width and is unchanged.
     - ``tests/test_tied_height.py``, pin access of the ``tied`` cells.
   * - 7
     - The ``tied`` ``dcvsl_buf_x1`` failed Gat.b at three places: a GatPoly contact pad one
       column beside its own net's gate poly, which turns down from the same track, left a
       0.04 um notch.
     - serious
     - The router joins that half of the pad to the turn. No ``vbn`` cell has the pattern, and
       the ``vbn`` layouts come out byte-equal.
     - signoff drc and abutment of the ``tied`` cells; the ``rebuilt`` check of ``vbn``.
   * - 8
     - The ``tied`` bias tap's leakage run had no operating point, because its VREF pin has no
       path to any source. The ``vbn`` deck as it was, run again at typ, warns of a singular
       matrix at node vref, goes through gmin stepping and draws 1.30 pA from VDD, which was the
       1.56 pW of the bias tap in the typical Liberty.
     - moderate
     - The leakage deck ties an undriven signal pin to ground through 1 GOhm, as the static
       bench does. The ``vbn`` bias tap's leakage is now 0 pW in every Liberty file.
     - signoff liberty and spec of both configurations.
   * - 9
     - At 13 tracks ``dcvsl_xor2_x1`` routed only in the longer rip-up run at one spare site,
       which the generator's full search reached after 19 s, over the 10 s that a cell build may
       take.
     - minor
     - The library built it at that spare site directly. With the drive-1 widths of the sizing
       sweep (1.20 um trees) it routes in the first run at its least width, and the hint is gone.
     - ``tests/test_tied_height.py`` builds it with the whole search at 13 tracks.

DCVSL sizing and the full adder
-------------------------------

Before ``dcvsl_fa_x1`` was drawn and the sizes were fixed, a reviewer who had no part in the plan
read it with the requirements and worked cases through it. The reviewer built the full adder with
the generator, ran schematic benches of the sum and carry gates with the kit's models (0.5 fF on
each inner node, 1 fF on each output, 96.6 ps input slew, 8 fF loads) and timed single
characterisation cases, and stopped at five faults. Rows 1 to 5 are the findings, and row 6 is
what the sizing sweep showed.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The full adder did not route in either library at any tried width (tree and load
       0.6/0.4, 1.0/0.6 and 1.29/0.8 um) with up to four spare sites, nor in ``vbn`` at 0.6/0.4 um
       with 8 or 12, each build taking over five minutes, because all six input rails must cross
       the cell over the dense sum tree.
     - serious
     - The cell is drawn as two parts, carry then sum, each placed and routed alone, with the
       input pins of the first running to its right edge and those of the second coming in on
       the same tracks, the sum part's loads to the right of its trees and up to two empty sites
       at its left (see *Cell generator*). The library keeps the sites at which each body's cell
       routes, so a build takes under 10 s. A sizing counts only where every DCVSL cell of its
       drive builds in both libraries.
     - ``tests/test_dcvsl.py::test_full_adder_builds_in_time`` and ``test_pins_have_two_points``,
       signoff drc, lvs, lef and abutment of both libraries, and the sweep's own check
       (``tests/test_sizing.py::test_pick_passes_over_an_unusable_point``).
   * - 2
     - The sum gate's B input sits at VSS under two more devices in series and loses the ratio
       fight against the loads. At tree 0.6 and load 0.4 um, B to S took 861 ps at typ and
       5819 ps at slow with VBN = -0.4 V, and with the load as wide as the tree B never flipped.
       The sweep timed only the carry's C, which still flips at those points.
     - serious
     - The sweep passes over any point at which a case of a library cell does not settle within
       the characteriser's window at slow with VBN = -0.4 V, at the ends of the grid. At tree 1.2
       and load 0.8 um the full adder's S did not settle (0.609 V) after B rose with A high, so
       that point, the fastest without output inverters, was passed over for 1.2 and 0.6 um.
     - ``tests/test_sizing.py::test_settle_check`` (a carry that settles and one that does not),
       and the characterisation of the full adder at slow with VBN = -0.4 V, which refuses an
       output that has not settled.
   * - 3
     - The new cells, the full adder's 12 cases a corner among them, made characterisation about
       four times as costly, against a stage already over its 10-minute share on 2 cores.
     - serious
     - The characteriser steps finely only in a window around each input edge and sets the loads
       without reloading the models, which makes a case 2.2 to 2.7 times cheaper. The plan's
       5 x 5 grid was tried and dropped, because the reverse-bias arcs check then failed between
       grid points. The stage stays over its share, and ``signoff/pending`` lists it with the
       measured time (see *Characterisation*).
     - ``tests/test_char_steps.py`` holds every figure of five cases at nine grid points within
       1 % (0.5 ps under 50 ps) of the old stepping, and CI's stage-time table.
   * - 4
     - Writing the carry as ``C&(A|B)|A&B`` put its ports in the order C, A, B in every view, and
       two fault patches no longer applied to the generator.
     - moderate
     - ``Dcvsl`` takes the port order, A, B and C for the carry, and both patches were cut again.
     - ``tests/test_dcvsl.py::test_port_order_is_kept`` and ``test_bad_port_order``, and the
       faults of both configurations.
   * - 5
     - No test timed the full adder's ripple, although each CI rail of it drives three gates,
       where the carry gate's C drives one, and the upper half of the block ripples through it.
     - moderate
     - The chain tool takes the outputs of each stage, the driving pair first.
     - ``tests/test_chain.py::test_full_adder_ripple`` (A and B held both ways) and
       ``test_full_adder_late_carry`` (CI_N 120 ps late).
   * - 6
     - Output inverters gave the ten fastest one-finger points of the sweep on a chain of equal
       stages, but at every one of them the ``tied`` buffer or XOR does not route, and at the two
       that were also tried on the full adder (tree 1.2 and load 0.6 um, with 1.0/1.5 and
       0.6/0.9 um inverters) it does not route in either library.
     - moderate
     - The sweep records why each faster point was passed over and picks the first that builds
       and settles in every cell: tree 1.2 and load 0.6 um without inverters.
     - ``make sizing`` lists the passed-over points with their reasons.

Found while drawing the first cells
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 34 30 36

   * - What was seen
     - Fix
     - Test or run
   * - Magic read the PMOS of the tie as a vertical pnp (``pnpmpa``), because it treats PSD
       diffusion in an NWell over nBuLay narrower than 2.28 um as one. signoff lvs failed.
     - The NWell reaches 0.665 um past each side edge, so the NWell over nBuLay of a two-site
       cell is 2.29 um wide.
     - signoff lvs of the tie passes. ``tests/test_template.py`` holds the reach to its
       limit.
   * - Rail contacts of a cell and of the flipped cell that shares its rail overlapped into
       contact bars (CntB.a1, CntB.b, CntB.b2) in signoff's abutment check.
     - Contacts under a rail sit at site centres only.
     - signoff abutment passes. ``tests/test_cells.py::test_rail_contacts_at_site_centres``.
   * - Single-contact taps broke Act.d (0.122 um²) and pSD.k (0.25 um²).
     - A tap is as long as Act.d and pSD.k need.
     - signoff drc passes.
   * - A PMOS activ 0.105 um from a side edge broke pSD.c, because the pSD band ends at the
       edge.
     - PMOS activ stays 0.18 um inside the side edges.
     - signoff drc passes. ``tests/test_cells.py::test_side_check_limits``.
   * - The router gave different wires from run to run, because it walked Python sets, whose
       order changes with the string hash seed. A fault copy built other wires than the
       reference build.
     - The ends of every search are sorted, so A* breaks its ties the same way every time.
     - ``tests/test_dcvsl.py::test_same_input_same_wires`` builds each DCVSL cell under another
       hash seed and compares every shape.
   * - The pin-half-track fault first moved a pin onto the pin of another net, and the
       pin-access report counted the other net's points as its own.
     - A pin that shares metal with another port's label counts no point and is reported as
       shorted.
     - ``tests/test_pinaccess.py::test_shorted_pin_has_no_point``.
   * - The first router added the cost of a shared node to its base cost, and the DCVSL XOR with
       A and A_N swapped (the fault of the logic check) never routed, so the fault could not even
       be planted.
     - Shared nodes multiply the base cost, and reserved GatPoly ends block only the tracks that
       come within Gat.b of them.
     - The fault ``xor2_rails_swapped`` builds and is caught by the logic check.
   * - The first routed block failed LVS with 160 nets too few in the schematic, because its
       internal nets (a, b) differed from its ports (A, B) only in case, which SPICE merges.
     - The block's internal nets have their own names.
     - ``tests/test_block.py::test_no_net_differs_from_a_port_only_in_case``; signoff's routed
       check.
   * - The body stripes first came out 0.1 um low, half off the bias taps' vias, because the
       grid generator measures a stripe's offset to its centre. LVS passed through the
       overlapping pads.
     - The offset is the stripe's centre, and the stripes run to the die edge.
     - The stripe check of ``icdualrail check``, and ``tests/test_block.py``.

Single-rail helpers and the repaired block
------------------------------------------

Before ``inv_x1`` and ``buf_x2`` were characterised and the block's repair steps were switched on,
a reviewer who had no part in the plan read it with the requirements and worked cases through it.
The reviewer ran OpenROAD's repair commands on the ``vbn`` block's placed database at slow, with
stand-in Liberty for the two new cells taken from the arcs of ``dcvsl_buf_x2``, ran OpenSTA on the
routed block at every corner, and tried the flow's settings on a small chain of kit cells. Row 1
is finding 12 of *Design review of the architecture*, rows 2 to 13 are the reviewer's, and row 14 is what signing off the two cells showed.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - With the repair steps on, ``repair_timing`` swaps pins that OpenROAD lists as swappable.
       It sees A and B of ``dcvsl_xor2_x1`` as swappable one rail at a time, which leaves
       A = A_N and B = B_N, so neither tree conducts, while the routed LVS compares against the
       flow's own swapped netlist and passes. On the ``vbn`` block without the setting,
       ``SwapPinsMove`` was tried on the dual-rail cells (18 swaps in one iteration) and undone
       only because the slack got worse.
     - serious
     - ``SKIP_PIN_SWAP = 1``, with ``SKIP_GATE_CLONING = 1`` and ``SKIP_BUFFER_REMOVAL = 1``.
       They reach every ``repair_timing`` of the floorplan, clock-tree and global-route steps,
       and they override the floorplan step's own move sequence (its log then shows
       ``Repair move sequence: SizeUpMove`` only).
     - The netlist comparison of the routed block with the generator's
       (``tests/test_netcompare.py``, swapped pins fail), and the flow check of the repair
       moves (``tests/test_flowcheck.py``), both run on each block in CI.
   * - 2
     - At slow with an 8 ns clock, ``repair_timing`` put 43 ``buf_x2`` in series on the true
       rail of ``carry[6]`` alone. That added 23 % area for 40 ps of slack and left
       ``sum6/B`` arriving about 5 ns after ``sum6/B_N``, so both trees of the XOR conducted.
       The Liberty arcs, measured with both rails switching together, do not describe that
       state, and LVS and STA both passed.
     - serious
     - Every net of a dual-rail pair is marked ``dont_touch`` before the floorplan's repair
       (``pairs.tcl``, written with the block), so the resizer buffers only single-rail nets.
       The netlist comparison refuses an inserted buffer on a rail of a pair.
     - ``tests/test_block.py::test_pair_nets`` and ``test_pairs_hook_names_bus_bits``;
       ``tests/test_netcompare.py`` (a buffer on one rail fails).
   * - 3
     - The comparison rule as planned traced only instance inputs. It would pass ``Z`` wired to
       ``Y_N`` of the last AND, ``Y`` and ``Y_N`` exchanged on one instance, the generator's
       own splitter bypassed, and a net with two drivers. Resizes taken from equal Liberty
       functions would take a cell with its rails crossed as equivalent, because the functions
       name the true rails only.
     - serious
     - Every input pin of a generator instance and every output port must reach the same
       driver pin or input port as in the generator's netlist, traced through inserted buffers
       only. Multiple drivers and inserted instances without a load are refused. Resizes come
       from a fixed list of drive families (``dcvsl_buf_x1`` and ``dcvsl_buf_x2``).
     - ``tests/test_netcompare.py``.
   * - 4
     - The unrepaired 20-bit ``vbn`` block took 5.73 ns at typ, 9.32 ns at slow and 10.68 ns at
       slow with VBN = -0.4 V, so a clock held only at slow and 0 V would break at the other end
       of the bias range. A period "chosen after repair" is circular, because it must be in the
       constraints before repair runs.
     - moderate
     - The period is a fixed 12 ns, stated in ``block.py`` and the block's SDC. The flow repairs
       and reports at slow, and ``make block-timing`` holds the block to the clock at every
       corner and bias end of the library.
     - ``tests/test_block_timing.py::test_clock_held`` (a clock 1 ps past the path passes, 1 ps
       short fails); the flow check of the final slack and period.
   * - 5
     - At a clock with margin, ``repair_timing`` finds no violating endpoint, so CI never sees a
       repair move. Below it the resizer can only size ``dcvsl_buf_x1`` up and buffer
       single-rail nets.
     - moderate
     - Left as it is in CI: the clock is met without moves. The checks of rows 1 to 3 still run
       on every routed block.
     - A trial outside CI at 8 ns (see *Routed block*, "Timing"): one resize, no buffer, the
       comparison passed and the flow check failed the negative slack. No CI run makes a move.
   * - 6
     - The first plan padded the odd branch of each level of the zero-flag tree with the tie's
       constant one. The odd branch carries the latest sums, so the padding added two AND
       stages (about 0.5 to 0.8 ns at slow) to the block's worst path.
     - moderate
     - The constant one enters beside ``S_N[0]``, whose sum settles first, and the latest sums
       keep the short way to the root.
     - ``tests/test_block.py::test_zero_flag_tree``; ``make block-timing``.
   * - 7
     - The characteriser wrote the leakage condition of ``inv_x1`` as ``A&!A_N``, a pin the
       cell does not have. OpenSTA warns, and signoff's Liberty check would refuse it.
     - moderate
     - A condition names the complement rail only of an input that has one.
     - ``tests/test_char.py`` (single-rail conditions), and signoff's liberty check.
   * - 8
     - Timing-driven global placement calls ``remove_buffers`` whatever the skip settings, and
       removed a splitter buffer after an input port in a trial. Tie fan-out repair would copy
       the tie. The flow's separate ``place_repair_timing`` target calls ``repair_timing``
       without the skip settings.
     - moderate
     - ``GPL_TIMING_DRIVEN = 0``, ``SKIP_REPAIR_TIE_FANOUT = 1`` and ``REMOVE_ABC_BUFFERS = 0``
       are set with their reasons in ``block.py``, and ``place_repair_timing`` is not used.
     - ``tests/test_block.py::test_flow_settings``; the netlist comparison refuses a removed
       buffer and a copied tie.
   * - 9
     - Without a single-rail buffer in its Liberty, clock-tree synthesis stops (RSZ-0110) and
       ``repair_timing`` stops (RSZ-0022). That also holds for the small block that
       ``icdualrail check`` routes from a user's build.
     - minor
     - The block refuses a Liberty without ``buf_x2``, and ``icdualrail check`` builds
       ``buf_x2`` into a build that lacks it, as it does the tap, ends and fill.
     - ``tests/test_block.py::test_tied_cell_in_a_vbn_row_is_refused``;
       ``tests/test_user_build.py``.
   * - 10
     - The Liberty given to the flow was always copied under the typical name, and the platform
       kept 1.2 V for its supply, so a slow Liberty would have been reported as typ at the wrong
       voltage. A stale 20 ns SDC would pass a slack check by a wide margin.
     - minor
     - The copy keeps its own name, the supply comes from the Liberty's ``nom_voltage``, and
       the flow check reads the period from the final SDC and fails when it differs from the
       stated one.
     - ``tests/test_block.py::test_flow_settings`` and ``test_bad_voltage_stops``;
       ``tests/test_flowcheck.py`` (a period that differs fails).
   * - 11
     - The two cells and the second STA corners add to a CI run already over its limits.
     - moderate
     - Measured on 2 cores in ``.ci/run`` of commit 9b14040: 3303 s in all, against 3219 s
       before the two cells (commit 78a9c95). The ``miss:ci`` rows of ``signoff/pending``
       carry the stages that stay over their budgets.
     - CI's stage-time table.
   * - 12
     - The carry-in splitter gives ``carry[0]`` through two stages and ``carry_n[0]`` through
       one, so the pair is skewed by about one inverter delay by design.
     - minor
     - Accepted. The skew is one fixed stage, small against the 120 ps of skew that the chain
       test of *Timing of both rails* holds within 10 %, and static timing takes the later
       rail.
     - Not measured on the routed block.
   * - 13
     - Whether ``SKIP_PIN_SWAP`` and ``SKIP_BUFFER_REMOVAL`` override an explicit
       ``-sequence`` may change with the OpenROAD version.
     - minor
     - The flow check reads every ``Repair move sequence`` line of the floorplan, placement,
       clock-tree and global-route logs and fails on a swap, unbuffer or clone move.
     - ``tests/test_flowcheck.py``.
   * - 14
     - Signing off the first Liberty of the two cells, signoff's arcs check of the reverse-bias
       Liberty found the rising output slew of ``inv_x1`` at slow 5.4 % off ngspice between grid
       points (50.76 against 48.16 ps at 57.6 ps and 6 fF), against its 5 %. A static cell's
       output slew follows its input ramp closely at light loads.
     - moderate
     - Every cell but ``dcvsl_fa_x1`` takes one more slew, 0.0576 ns, halfway up the kit's first
       step. The Verilog delays are read at the slew of 0.0966 ns by value, so they stay at the
       same entry for both indexes.
     - signoff's arcs check of ``signoff/icdualrail_rbb.toml`` (2199 of 2199 items);
       ``tests/test_verilog.py::test_refusals`` (a table without the slew fails).

The CPL full adder
------------------

Before ``cpl_fa_x1`` was drawn, a reviewer who had no part in the plan read it with the
requirements, built the planned circuit as a schematic with the kit's models (0.8 um pass
devices, 1.0/0.5 um output inverters, 0.3 um keepers, 5 fF on every output and 100 ps ramps), ran
the generator on it and stopped at five faults (rows 1 to 5). The first plan's carry did not route,
so the carry was changed to one selected by the sum's first level through two inverters, and a
second reviewer worked cases through that change (rows 6 to 8). Row 6 sent the carry back to the
first plan's network, which is gated by the inputs alone, and the cell is now drawn in four parts.
The benches of both reviews ran outside the project and are not committed, so the figures below
are theirs and no CI run repeats them.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Without keepers, a high passed through an nMOS keeps creeping up by subthreshold
       conduction, about 75 to 90 mV a decade of time: pco at typ was 0.72 V 3 ns after its edge,
       0.87 V after 100 ns and 0.99 V at the DC operating point. CI falling to CO_N rising took
       93.3 ps from the DC point against 84.1 ps after 3 ns of rest at typ (11 %), and 144.3
       against 115.0 ps at slow with VBN = -0.4 V (25 %). No rest that signoff can afford comes
       within its 5 % of an arc measured from the DC point.
     - serious
     - Every edge of a cell whose input feeds a pass device comes after the same input's
       opposite edge and a rest of 10 ns (``PASS_REST_NS``), and the signoff configurations
       give both CPL cells ``step_ns = 10``, so that signoff re-simulates a history of the same
       length. Creep between 10 and 30 ns of rest moves a delay by about 1 % by the reviewer's
       slope.
     - ``tests/test_cpl.py::test_rested_edges_of_a_pass_cell`` and
       ``test_only_pass_cells_rest``; signoff's arcs check of all three configurations.
   * - 2
     - The keeperless cell's static current is 10 to 22 nA at the DC operating point, which
       signoff's leakage check uses, but 2.1 to 4.9 uA 3 ns after an edge and 0.16 to 0.51 uA
       after 100 ns, because the output inverters' pMOS sees a degraded high.
     - moderate
     - Liberty states the leakage at the DC point, as signoff compares it. The levels bench
       (*CPL node levels*) reads the inner levels at the DC point and 3 ns and 100 ns after an
       edge. No figure of the project gives the supply current after an edge yet.
     - signoff's leakage item; ``tests/test_levels.py``.
   * - 3
     - The carry part (12 pass devices with VDD, VSS, A and A_N on their diffusion, the CO
       inverters and keepers, and six input rails to its right edge) did not route in either
       library after 250 to 290 s of search. A trial of the generator found no width from 0 to 6
       spare sites at which the whole carry routes, even with free pins.
     - serious
     - The cell is drawn in four parts: the sum's second level with the S inverters and
       keepers, both first levels, the carry's second level, and the CO inverters and keepers.
       A net that two parts use crosses each join on one Metal1 track, and a net that passes a
       part without a device there crosses it on a track that the part leaves free and that
       the part before it takes as high as it can. The carry's first level passes its high from
       B and its low from VSS, so no VDD reaches the pass diffusion. The layout search values
       of each library are pinned, so a build takes 10 to 25 s.
     - ``tests/test_cpl.py::test_a_net_may_not_pass_a_part_that_uses_it``; signoff's drc, lvs
       and abutment of both libraries; ``dcvsl_fa_x1`` is drawn byte for byte as before.
   * - 4
     - Two more full adders, at six corner and bias sets each, add about 1800 s to a CI run
       that already took 3524 s on 2 cores.
     - serious
     - No cut was found that keeps every check and count. The time is measured on 2 cores and
       the ``miss:ci`` rows of ``signoff/pending`` carry it.
     - CI's stage-time table.
   * - 5
     - The planned comparison of one arc against a simulation through an ``inv_x1`` driver had
       no pass mark. The reviewer's bench put the Liberty sum within 0.2 to 1.7 % of the driven
       edge for A falling and 5 to 16 % pessimistic for A rising, with A drawing 11.9 to
       14.4 fF of charge a swing, about ten times its gate charge.
     - minor
     - Each predicted delay must be within 10 % of ngspice or pessimistic, as in the chain
       test, and the Liberty says in its header and at each such pin what the capacitance holds.
       The test found the arc from A alone 18.4 % optimistic on S falling, because the rising
       A_N arrives 32 to 36 ps later, while the arc from the later rail (-1.0 %) and the whole
       path (+14.5 %) held (see *CPL full adder*, "Inputs").
     - ``tests/test_cpl_drive.py``, with the arc from A alone as a listed miss
       (``miss:cpl_drive:true_rail_fall``).
   * - 6
     - With the carry selected by the sum's first level (pco = CI where A and B differ, else A,
       through two select inverters), A reaches the data leg at once while its select turns off
       one pass device and one inverter later. With B and CI held and A switching, CO and CO_N
       both pulsed to the wrong rail for 91 to 99 ps with keepers at typ and for 1.47 ns
       without at slow with VBN = -0.4 V. Signoff's logic check looks at settled values only.
     - serious
     - That carry was dropped. In the input-gated network every mux whose select moves without
       moving its node carries the same level on both legs, so no node glitches. A schematic
       bench of the adopted network with A switching and CO held at 1 kept CO above 1.199 V
       at typ and 1.079 V at slow with VBN = -0.4 V, with and without keepers.
     - ``tests/test_cpl_glitch.py``: every one of the 24 single-pair transitions of both cells
       on their extracted netlists, at typ and at slow with VBN = -0.4 V. A held output may not
       leave its rail by 10 %, and a changing one crosses its midpoint once. The worst held
       output moved 0.64 % (6.9 mV, keeperless at slow with VBN = -0.4 V).
   * - 7
     - In that carry, without keepers, CI and CI_N overlapping short x to xn through the sum's
       second level, and the collapsed x turned the carry's select on. In a two-cell chain at
       slow with VBN = -0.4 V, CI to CO2 took 2255 ps against 1488 ps from the Liberty sum,
       34 % optimistic.
     - serious
     - Gone with row 6: x and xn gate nothing in the adopted network. Chains of both cells are
       timed against OpenSTA like the DCVSL full adder's.
     - ``tests/test_chain.py::test_cpl_ripple`` and ``test_cpl_late_carry``.
   * - 8
     - The charge that a pass-fed input draws depends on the state: A took 6.6 to 23.2 fF of
       charge a swing with keepers at typ, while Liberty holds one capacitance per pin.
     - moderate
     - The Liberty takes the largest charge over the pin's cases at 0.0966 ns and the least
       load, and signoff's capacitance check (a factor of 1.35) judges it.
     - signoff's arcs check; ``tests/test_cpl_drive.py`` times an ``inv_x1`` into A at that
       capacitance.
   * - 9
     - Found when the cells were placed: the CPL cells are 20.16 to 24.48 um wide, and the routed
       blocks hold a bias tap at least every 20 um of each row (the LU.b pitch), so no run between
       two taps is wide enough. In the ``tied`` block detailed placement failed on both cells
       (DPL-0036).
     - serious
     - Not fixed. The taps keep their pitch, and both cells stay out of the routed blocks until a
       narrower drawing exists. The four parts of the drawing, each with its own diffusion ends
       and side insets, are what make the cells this wide. signoff's routed check of the ``vbn``
       configuration fails on the two unused cells, which ``signoff/pending`` lists. The
       ``tied`` configuration can hold no such row, so the ``tied`` library leaves both cells out.
     - ``tests/test_block.py::test_netlist_uses_every_logic_cell`` and
       ``tests/test_cpl.py::test_both_variants_in_each_library`` keep the cases, as listed misses
       (``miss:block:*`` and ``miss:tied:*`` of the two cells).
   * - 10
     - Found while characterising: the leakage runs solved each operating point with the
       transient's tolerances (reltol 1e-3, abstol 1.2 nA). In ``cpl_fa_x1`` at typ with A = 0,
       B = 1 and CI = 1 the residue left pco 0.1 mV above VDD, and the cell's leakage came out at
       -24.5 nW. VDD alone also leaves out the power that a pass-fed input brings in.
     - serious
     - Each leakage point is solved with reltol 1e-6, abstol 1 fA and vntol 1 nV, and the
       leakage is the power of every source, inputs included. That state then gives 553 pW, as
       its neighbours do.
     - ``tests/test_char.py::test_leakage_second_simulation`` (the power of every source in a
       settled transient); signoff's leakage items, which accept the power of every source or of
       the supplies alone.
   * - 11
     - Found while characterising: at slow with VBN = -0.4 V and 100 fF, an output of
       ``cpl_fa_nokeeper_x1`` that a degraded high pulls low was still 76 mV above VSS 12 ns
       after its edge, past the characteriser's 5 % bound for a settled output. It was 2 mV after
       30 ns.
     - moderate
     - The rest before and after each edge of a pass-fed cell grows by 200 ns per pF of load, to
       30 ns at 100 fF.
     - ``tests/test_cpl.py::test_rested_edges_of_a_pass_cell``; the characterisation of both
       libraries, which refuses an output that has not settled.
   * - 12
     - Found by the chain test of the new cells: each chain starts from the DC operating point,
       where a keeperless inner high has crept to about 0.98 V at typ, while the Liberty is made
       after 10 ns of rest. The first stage's S_N rise of ``cpl_fa_nokeeper_x1`` came out 10.6 to
       10.7 % slower in ngspice than in OpenSTA, past the test's 10 %, in all three chains. The
       chains of ``cpl_fa_x1`` were within 5.6 % or pessimistic.
     - moderate
     - Not fixed: the chain tool would have to rest a pass-fed cell as the characteriser does.
       The history of the Liberty is not narrowed to pass.
     - ``tests/test_chain.py::test_cpl_ripple`` and ``test_cpl_late_carry`` keep the cases, the
       keeperless ones as a listed miss (``miss:chain:cpl_fa_nokeeper_x1``) that must still fail.
   * - 13
     - Found by signoff's arcs check of the reverse-bias Liberty, which also samples between grid
       points: the output slews of ``cpl_fa_x1`` from A came out up to 46 % off ngspice between
       input slews (S falling at 951.9 ps and 6 fF at typ: 149.6 ps in the table, 102.2 ps in
       ngspice), and two delays of ``cpl_fa_nokeeper_x1`` 5.7 and 5.8 % short. The 0 V files,
       whose configuration samples grid points only, passed.
     - serious
     - Not fixed: the reverse-bias files leave both cells out (``REVERSE_BIAS_OUT``) until a finer
       slew index is tried, which would add to a stage already past its share. The reverse-bias
       configuration cannot hold a pending item of its own.
     - ``tests/test_cpl.py::test_reverse_bias_liberty_leaves_out_only_listed_cells``, with
       ``miss:rbb:*`` in ``signoff/pending``.
