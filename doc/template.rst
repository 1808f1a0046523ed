Row template
============

Every cell of a library is drawn on one template, so that any two cells abut and the block
router finds the rails, tracks and bias stripes where it expects them. The template of the
``vbn`` library is derived from the rule table (``rules/sg13g2.toml``) by
``icdualrail/template.py``, and you can print it with::

    icdualrail template show --body vbn

which gives every value below for an R0 row and for a flipped (MX) row. The ``tied`` template
is derived in the same way (``icdualrail template show --body tied``) and is described in its
own section below.

Site and tracks
---------------

The site ``icdr_vbn_site`` is 0.48 um wide, the Metal2 pitch of the kit's technology LEF, and
5.88 um high, which is 14 Metal1 tracks of 0.42 um. Metal1 and Metal3 tracks lie at
y = 0.42 k and Metal2 tracks at x = 0.24 + 0.48 k. VSS runs on a 0.44 um Metal1 rail centred
on y = 0 and VDD on one centred on the top edge, so that rows flipped in turn share their rails.

Vertical stack
--------------

From the bottom edge up, a ``vbn`` cell holds:

.. list-table::
   :header-rows: 1

   * - Zone
     - y (um)
     - Set by
   * - Bottom isolation strip, NWell over nBuLay, under the VSS rail
     - 0 to 0.62
     - NW.a, nmosi.d
   * - Isolated p-well: NMOS activ and the VBN ptap
     - 1.01 to 2.30
     - nmosi.c from the strip, Cnt.e from a gate contact on track 6
   * - Metal1 channel, tracks 6, 7 and 8
     - 2.52, 2.94, 3.36
     - M1.b
   * - PMOS NWell lower edge
     - 2.69
     - nmosi.c
   * - PMOS pSD band, across the whole cell
     - 3.28 to 5.70
     - pSD.i, pSD.d1
   * - PMOS activ
     - 3.58 to 5.52
     - Cnt.e from a gate contact on track 8, Act.b to the ntap
   * - ntap strip under the VDD rail
     - 5.73 to 6.03
     - kit ntap, NW.e
   * - Drawn nBuLay
     - -0.23 to 5.88
     - nmosi.b, NBL.b

The drawn nBuLay starts 0.23 um below the cell, so that it encloses the lowest NMOS activ by
nmosi.b (1.24 um) while nmosi.c (0.39 um) alone sets the gap to the strip. Rows that share a
VSS rail overlap their nBuLay there, and rows that share a VDD rail meet at the top edge, so a
block has one nBuLay. The nBuLay covers the whole cell height because the deck adds its own
nBuLay under every NWell taller than 2.99 um, inset by 1.0 um. A drawn nBuLay that stopped
lower would leave a notch to the added one and break NBL.b.

Side edges
----------

Cells do not know their neighbours, so every cell keeps these distances from its side edges:

* Activ stays 0.105 um (half of Act.b) inside each side edge.
* The pSD of a tap stays 0.155 um (half of pSD.b) inside, so that two taps never face each
  other across a pSD gap under 0.31 um.
* PMOS activ stays 0.18 um (pSD.c) inside, under the pSD band, which runs edge to edge at the
  same height in every cell with PMOS devices.
* The nBuLay reaches 1.135 um past each side edge, so that it encloses activ at the least inset
  by nmosi.b. Abutting nBuLay merges.
* The NWell reaches 0.665 um past each side edge. Magic reads PSD diffusion in an NWell over
  nBuLay narrower than 2.28 um as a vertical pnp, and a two-site cell with this reach is
  2.29 um wide.
* Every cell but the endcap has diffusion in the isolated p-well within 0.40 um of both side
  edges, so that a body carried by diffusion alone stays one net through any run of cells.
  Note that Magic also joins isolated p-well pieces through unwelled space over nBuLay, so a
  row of bare fills keeps one body net as well (``tests/test_body_net.py``).

Contacts under a rail sit at site centres, because a flipped row that shares the rail puts
its own contacts there too. Contacts at other places would overlap into contact bars.

Row ends and bias
-----------------

An ``endcap`` at each row end closes the isolation ring with an NWell column over the end of
the nBuLay, and ties the substrate outside the ring to VSS. It is drawn for the left end and
mirrored for the right end. The ``bias_tap`` brings VBN and VREF down from Metal3 stripes.
Their heights follow the orientation of the row, as the table gives for R0 and MX rows, so a
stripe pattern at a two-row pitch of 11.76 um lands each stripe on its own net. Bias taps lie
at most 20 um apart in a row (LU.b).

Bias-tap spacing
----------------

The flow's ``tapcell`` step places bias taps in a checkerboard, so the taps of one row lie twice
its ``-distance`` apart. The block is therefore given half of ``bias_tap_pitch`` (10 um), and
``icdualrail check`` reads the routed DEF and fails any row whose gap between taps, or from a row
end to its nearest tap, exceeds 20 um.

Values
------

The values of an R0 row, in um, as ``icdualrail template show`` prints them. For an MX row,
every value whose name starts with ``y_`` becomes 5.88 minus the value, and the stripes swap.

.. list-table::
   :header-rows: 1

   * - Item
     - um
     - Rule
     - Meaning
   * - ``track_pitch``
     - 0.420
     - tech LEF
     - Metal1 and Metal3 pitch, tracks at y = 0.42 k
   * - ``site_width``
     - 0.480
     - tech LEF
     - Metal2 pitch, Metal2 tracks at x = 0.24 + 0.48 k
   * - ``height``
     - 5.880
     - vertical stack
     - 14 tracks, three of them free between the device zones
   * - ``rail_width``
     - 0.440
     - kit rail width
     - VSS at y = 0 and VDD at the top, Metal1
   * - ``side_activ``
     - 0.105
     - Act.b
     - Least distance of any Activ from a side edge
   * - ``side_psd``
     - 0.155
     - pSD.b
     - Least distance of a tap's pSD from a side edge
   * - ``side_pmos``
     - 0.180
     - pSD.c
     - Least distance of PMOS activ from a side edge, inside the pSD band
   * - ``side_well_reach``
     - 0.400
     - Magic p-well
     - P-well diffusion lies within this of both side edges, so abutting bodies merge
   * - ``y_channel_low``
     - 2.520
     - track 6
     - Lowest channel track, gate contacts of the lower zone
   * - ``y_channel_high``
     - 3.360
     - track 8
     - Highest channel track, gate contacts of the upper zone
   * - ``y_pmos_low``
     - 3.580
     - Cnt.e
     - PMOS activ lower edge, a gate contact on the highest channel track away
   * - ``y_ntap_low``
     - 5.730
     - kit ntap
     - Ntap strip lower edge, centred on the VDD rail
   * - ``y_ntap_high``
     - 6.030
     - kit ntap
     - Ntap strip upper edge
   * - ``y_pmos_high``
     - 5.520
     - Act.b
     - PMOS activ upper edge
   * - ``y_psd_high``
     - 5.700
     - pSD.d1
     - PMOS pSD band upper edge, clear of the ntap
   * - ``y_psd_low``
     - 3.280
     - pSD.i
     - PMOS pSD band lower edge, full cell width
   * - ``y_nwell_high``
     - 6.270
     - NW.e
     - NWell upper edge, above the cell
   * - ``y_nmos_high``
     - 2.300
     - Cnt.e
     - NMOS activ upper edge, a gate contact on the lowest channel track away
   * - ``y_nwell_low``
     - 2.690
     - nmosi.c
     - PMOS NWell lower edge
   * - ``y_strip_high``
     - 0.620
     - NW.a, nmosi.d
     - Bottom isolation strip (NWell over nBuLay) upper edge
   * - ``y_nmos_low``
     - 1.010
     - nmosi.c
     - Isolated p-well activ lower edge
   * - ``y_nbulay_low``
     - -0.230
     - nmosi.b
     - Drawn nBuLay lower edge, below the cell so that the NMOS zone starts at nmosi.c
   * - ``y_nbulay_high``
     - 5.880
     - NBL.b
     - Drawn nBuLay upper edge, the whole cell height
   * - ``nbulay_side``
     - 1.135
     - nmosi.b
     - Drawn nBuLay reach past each side edge
   * - ``nwell_side``
     - 0.665
     - Magic pnp
     - NWell reach past each side edge, so NWell over nBuLay is wider than 2.28 um
   * - ``bias_tap_pitch``
     - 20.000
     - LU.b
     - Largest distance between bias taps in a row
   * - ``stripe_VBN``
     - 1.680
     - block PDN
     - VBN Metal3 stripe centre, R0 row
   * - ``stripe_VREF``
     - 4.200
     - block PDN
     - VREF Metal3 stripe centre, R0 row

The tied template
-----------------

A ``tied`` cell has no isolation. Every NMOS body is the substrate, which a ptap under the VSS
rail ties to VSS in every logic cell and in the bias tap, so the cells have no VBN pin, no drawn
nBuLay and no bottom NWell strip, and a row needs no endcap. The site is ``icdr_tied_site``.
Track pitch, site width, rail width, the three free channel tracks and the bias-tap spacing are
those of ``vbn``, and everything above the channel is the ``vbn`` stack moved down with the top
edge.

The height is the least whole number of tracks at which every central cell routes, which is 13
tracks (5.46 um, 0.42 um less than ``vbn``). ``tests/test_tied_height.py`` builds every central
cell at 13 tracks and finds a cell that fails at each lower height:

.. list-table::
   :header-rows: 1

   * - Tracks
     - First central cell that fails
   * - 12
     - ``dcvsl_xor2_x1`` does not route at any width in 60 rip-up rounds
   * - 11
     - the tie's 0.60 um NMOS does not fit the 0.56 um NMOS zone
   * - 10
     - the template itself fails: the pSD band no longer encloses the PMOS zone by pSD.c
   * - 9
     - the template itself fails: the NMOS zone is empty

At 13 tracks, ``dcvsl_xor2_x1`` routes only in the generator's longer rip-up run, at one spare
site, which its full search takes 19 s to reach. The library builds it at that spare site
directly, and the same test checks that both give the same layout.

The bottom of a ``tied`` cell, and the values that differ from ``vbn``, in an R0 row:

.. list-table::
   :header-rows: 1

   * - Item
     - ``tied`` (um)
     - ``vbn`` (um)
     - Rule
     - Meaning
   * - ``height``
     - 5.460
     - 5.880
     - vertical stack
     - 13 and 14 tracks
   * - ``y_ptap_low``, ``y_ptap_high``
     - -0.150, 0.150
     - none
     - kit ptap
     - ptap strip under the VSS rail, contacts at site centres
   * - ``y_ptap_psd_high``
     - 0.180
     - none
     - pSD.c1
     - the ptap's pSD, edge to edge, from -0.18 to 0.18
   * - ``y_nmos_low``
     - 0.480
     - 1.010
     - pSD.j
     - NMOS activ lower edge, 0.30 um from the ptap's pSD, so no NMOS gate comes closer
   * - ``y_nmos_high``
     - 1.880
     - 2.300
     - Cnt.e
     - a gate contact on the lowest channel track (track 5, 2.10 um) away
   * - ``y_channel_low``, ``y_channel_high``
     - 2.100, 2.940
     - 2.520, 3.360
     - track 5, track 7
     - channel on tracks 5 to 7, and 6 to 8 in ``vbn``
   * - ``y_nwell_low``
     - 2.190
     - 2.690
     - NW.d, nmosi.c
     - NWell lower edge, NW.d (0.31 um) above the NMOS activ, where ``vbn`` needs nmosi.c
   * - ``y_psd_low``, ``y_psd_high``
     - 2.860, 5.280
     - 3.280, 5.700
     - pSD.i, pSD.d1
     - PMOS pSD band
   * - ``y_pmos_low``, ``y_pmos_high``
     - 3.160, 5.100
     - 3.580, 5.520
     - Cnt.e, Act.b
     - PMOS activ
   * - ``y_ntap_low``, ``y_ntap_high``
     - 5.310, 5.610
     - 5.730, 6.030
     - kit ntap
     - ntap strip under the VDD rail
   * - ``y_nwell_high``
     - 5.850
     - 6.270
     - NW.e
     - NWell upper edge
   * - ``nwell_side``
     - 0.135
     - 0.665
     - NW.e, NW.c
     - NWell reach past each side edge, enough to enclose an ntap and a PMOS activ at their
       least insets, as no nBuLay lies under it
   * - ``stripe_VREF``
     - 3.780
     - 4.200
     - block PDN
     - VREF stripe centre, four tracks below the top edge; 1.68 um in an MX row of both
   * - ``stripe_VBN``
     - none
     - 1.680
     - block PDN
     - a ``tied`` bias tap brings only VREF down

The ``tied`` fills hold only the rails and the NWell band. With no isolated p-well there is no
body to carry across a gap, and the side-edge rule that p-well diffusion reaches within 0.40 um of
both edges applies to ``vbn`` cells only. The ptap's pSD runs edge to edge like the PMOS pSD
band, so the pSD of abutting cells merges, and the NWell that overhangs the outer cell of a row
by 0.135 um needs no endcap.

Cell areas against the kit
--------------------------

A dual-rail cell gives both polarities of its output from both polarities of its inputs, so each
row sets it beside the kit cells that give both polarities of the same function. The carry row
takes ``sg13g2_a22oi_1`` with B2 on an ``sg13g2_or2_1`` for CO_N and ``sg13g2_inv_1`` for CO.
Each full adder row takes h = A ^ B from one ``sg13g2_xor2_1``, S and S_N from h and CI through an
``sg13g2_xor2_1`` and an ``sg13g2_xnor2_1``, CO_N from an ``sg13g2_a22oi_1`` and CO from an
``sg13g2_inv_1``. The areas are LEF sizes, printed by ``make areas`` (``scripts/areas.py --lef lef/vbn --lef
lef/tied``) from the committed LEF and the kit's ``sg13g2_stdcell.lef``:

.. list-table::
   :header-rows: 1

   * - Cell
     - ``vbn`` (um²)
     - ``tied`` (um²)
     - Kit cells
     - Kit (um²)
     - ``vbn`` / kit
     - ``tied`` / kit
   * - ``dcvsl_buf_x1``
     - 14.112
     - 13.104
     - ``sg13g2_buf_1`` + ``sg13g2_inv_1``
     - 12.701
     - 1.11
     - 1.03
   * - ``dcvsl_xor2_x1``
     - 25.402
     - 20.966
     - ``sg13g2_xor2_1`` + ``sg13g2_xnor2_1``
     - 29.030
     - 0.88
     - 0.72
   * - ``dcvsl_maj3_x1``
     - 36.691
     - 31.450
     - ``sg13g2_or2_1`` + ``sg13g2_a22oi_1`` + ``sg13g2_inv_1``
     - 25.402
     - 1.44
     - 1.24
   * - ``dcvsl_and2_x1``
     - 19.757
     - 18.346
     - ``sg13g2_and2_1`` + ``sg13g2_nand2_1``
     - 16.330
     - 1.21
     - 1.12
   * - ``dcvsl_buf_x2``
     - 19.757
     - 15.725
     - ``sg13g2_buf_2`` + ``sg13g2_inv_2``
     - 16.330
     - 1.21
     - 0.96
   * - ``dcvsl_fa_x1``
     - 87.494
     - 76.003
     - ``sg13g2_xor2_1`` + ``sg13g2_xor2_1`` + ``sg13g2_xnor2_1`` + ``sg13g2_a22oi_1`` + ``sg13g2_inv_1``
     - 59.875
     - 1.46
     - 1.27
   * - ``cpl_fa_x1``
     - 129.830
     - not in ``tied``
     - ``sg13g2_xor2_1`` + ``sg13g2_xor2_1`` + ``sg13g2_xnor2_1`` + ``sg13g2_a22oi_1`` + ``sg13g2_inv_1``
     - 59.875
     - 2.17
     - -
   * - ``cpl_fa_nokeeper_x1``
     - 121.363
     - not in ``tied``
     - ``sg13g2_xor2_1`` + ``sg13g2_xor2_1`` + ``sg13g2_xnor2_1`` + ``sg13g2_a22oi_1`` + ``sg13g2_inv_1``
     - 59.875
     - 2.03
     - -
   * - ``inv_x1``
     - 11.290
     - 10.483
     - ``sg13g2_inv_1``
     - 5.443
     - 2.07
     - 1.93
   * - ``buf_x2``
     - 19.757
     - 15.725
     - ``sg13g2_buf_2``
     - 9.072
     - 2.18
     - 1.73
   * - Total of the cells in both libraries
     - 234.259
     - 201.802
     - the kit cells of those rows
     - 174.182
     - 1.34
     - 1.16

The ``tied`` cells are 7 to 20 % smaller than the ``vbn`` ones. The height accounts for 7 %
(13 tracks against 14). ``dcvsl_buf_x1``, ``dcvsl_and2_x1`` and ``inv_x1`` are as wide in both
libraries (``dcvsl_buf_x1`` is five sites wide in each), while ``dcvsl_xor2_x1``,
``dcvsl_maj3_x1``, ``dcvsl_buf_x2`` and ``buf_x2`` are one site narrower in ``tied`` and
``dcvsl_fa_x1`` two. The kit's cells are 3.78 um high, so a kit cell of the same width is 0.69
times the area of a ``tied`` one.
