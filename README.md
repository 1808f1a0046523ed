# icdualrail

icdualrail generates a dual-rail differential standard-cell library for the IHP SG13G2 process
(static DCVSL, SDSL and CPL cells and their helpers), with an isolated p-well for body bias.
Every view of a cell comes from one circuit object: the CDL schematic, the layout (drawn with
gdstk), the LEF abstract and a Verilog model. The same generator will place the cells into
four-bit ripple-carry adders for a study of logic styles on SG13G2.

In the `vbn` library every NMOS device sits in a p-well that nBuLay, a bottom NWell strip and
the PMOS NWell isolate from the substrate. The body net VBN reaches each cell through the well
and is fed from Metal3 stripes by `bias_tap` cells. An `endcap` closes the isolation ring at
each row end and ties the substrate to VSS. The row template, with every value and the rule
that sets it, is in [doc/template.rst](doc/template.rst).

The `tied` library holds the same logic cells without isolation, for a team that needs no body
bias. Every NMOS body is the substrate, tied to VSS by a ptap under the VSS rail of each cell, so
its cells have no VBN pin, its rows need no endcap, and its site `icdr_tied_site` is 13 tracks
(5.46 um) high against 14 tracks (5.88 um) for `icdr_vbn_site`. A `tied` bias tap brings only
VREF down. The two libraries never share a row: each has its own site, build folder
(`build/vbn/`, `build/tied/`), committed views and sign-off configuration, and the block flow
refuses a cell drawn on the other site.

The library holds these cells so far:

| Cell | Ports | Function |
|---|---|---|
| `dcvsl_buf_x1` | A, A_N, Y, Y_N, VBN, VDD, VSS | static DCVSL buffer, Y = A |
| `dcvsl_xor2_x1` | A, A_N, B, B_N, Y, Y_N, VBN, VDD, VSS | static DCVSL XOR with shared trees, Y = A ^ B |
| `dcvsl_maj3_x1` | A, A_N, B, B_N, C, C_N, Y, Y_N, VBN, VDD, VSS | static DCVSL carry, Y = AB + AC + BC, C next to the outputs |
| `dcvsl_and2_x1` | A, A_N, B, B_N, Y, Y_N, VBN, VDD, VSS | static DCVSL AND, Y = AB |
| `dcvsl_buf_x2` | A, A_N, Y, Y_N, VBN, VDD, VSS | static DCVSL buffer of twice the width, Y = A |
| `dcvsl_fa_x1` | A, A_N, B, B_N, CI, CI_N, S, S_N, CO, CO_N, VBN, VDD, VSS | static DCVSL full adder, S = A ^ B ^ CI, CO = AB + A CI + B CI |
| `cpl_fa_x1` | A, A_N, B, B_N, CI, CI_N, S, S_N, CO, CO_N, VBN, VDD, VSS | CPL full adder: nMOS pass networks, output inverters and weak cross-coupled pMOS keepers (`vbn` only for now) |
| `cpl_fa_nokeeper_x1` | as `cpl_fa_x1` | the same CPL full adder without keepers, whose inner highs stay a threshold below VDD (`vbn` only for now) |
| `inv_x1` | A, Y, VBN, VDD, VSS | static CMOS inverter, Y = !A, a rail splitter and the flow's single-rail helper |
| `buf_x2` | A, Y, VBN, VDD, VSS | static CMOS buffer of drive 2, Y = A, the buffer that the flow's repair steps insert |
| `tie` | HI, LO, VBN, VDD, VSS | constant one and zero |
| `bias_tap` | VBN, VREF, VDD, VSS | VBN and VREF from their Metal3 stripes, VBN ptap, ntap |
| `endcap` | VDD, VSS | NWell column that closes the ring, substrate tie to VSS (`vbn` only) |
| `fill_1`, `fill_2` | VDD, VSS | wells, rails and p-well diffusion, one and two sites |

In the `tied` library the logic cells and the tie have the same ports less VBN, the bias tap has
VREF, VDD and VSS, and the fills hold only the rails and the NWell band.

Liberty is made at the typical (tt, 1.20 V, 25 C) and slow (ss, 1.08 V, 125 C) corners from
ngspice runs on the extracted layouts, with arcs from both rails of every input pair, so that
static timing takes the later rail. The library is characterised at these two corners only: at
-40 C the slow Liberty does not bound the delays, and `cpl_fa_nokeeper_x1` fails to switch at
ss, 1.08 V, -40 C with VBN = -0.4 V. The supported body bias is VBN from -0.4 V to 0 V, and each
corner has a Liberty file at each end: `lib/vbn/icdr_vbn_typ.lib` and `icdr_vbn_slow.lib` at
0 V, `icdr_vbn_typ_rbb.lib` and `icdr_vbn_slow_rbb.lib` at -0.4 V. The Verilog models carry
`specify` delays from the typical Liberty at 0 V. The `tied` library has no body bias, so it has
one Liberty file per corner, `lib/tied/icdr_tied_typ.lib` and `icdr_tied_slow.lib`. What is not
built or not met yet is listed, with its reason, in `signoff/pending`.

## Set-up

You need the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), KLayout with its Python
module (`$PYTHON_EXE` or `python3`), Magic, Netgen, ngspice, OpenROAD with the flow scripts in
`$FLOW_HOME`, OpenSTA (`sta`), Icarus Verilog, and the sign-off command `signoff`. The project needs `signoff` as a tool: it judges DRC, LVS, extraction, LEF,
abutment, originality, logic and the other checks, and only a last line of `SIGNOFF PASS` from
`signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending
list.

Two commands cover the work:

    make          # builds and characterises both libraries into build/ and refreshes the committed views
    make check    # builds, runs the tests, then the own checks and signoff run on every configuration

Both create a virtual environment in `.venv` first and install the package into it. The
registry packages are gdstk, networkx and numpy, which the generator imports, and pytest for
the tests, all from PyPI. Every package named here was served. The continuous-integration
script `.ci/run` installs the system packages it uses (make, python3, python3-venv), calls
`make check`, prints `signoff/pending` and ends with a table of stage times.

## Commands

| Command | What it does |
|---|---|
| `icdualrail template show [--body vbn\|tied] [--orientation R0\|MX\|both]` | prints the template for each row orientation |
| `icdualrail build [CELL ...] [--body vbn\|tied] [--out build]` | builds the library, or the named cells, into `build/BODY/` |
| `icdualrail cell CELL [--body vbn] [--out build]` | builds one cell of the library |
| `icdualrail cell dcvsl --pdn EXPR [--drive 1\|2] [--trees dual\|shared] [--complement EXPR] [--name NAME]` | builds a new static DCVSL cell |
| `icdualrail cell cpl-fa [--keeper weak\|none] [--body vbn\|tied] [--out build]` | builds the CPL full adder with weak keepers (`cpl_fa_x1`, the default) or without (`cpl_fa_nokeeper_x1`), in `vbn` |
| `icdualrail check [build] [--corner typ,slow]` | characterises, routes and signs off every cell that the build holds (see "Your own cells") |
| `icdualrail check [build] --config CONFIG` | runs the own checks on the cells of a configuration, then `signoff run` on it as it is written |
| `python -m icdualrail.char.between LIB ... [--cells ...] [--points SLEW:LOAD,...]` | compares Liberty files with ngspice at the midpoints of their tables, or at the points given, by signoff's bound of 5 % or 2 ps (see doc/characterisation.rst, "Between grid points") |
| `make pin-access` | the pin-access report of the built library |
| `make baseline [LIBRARY_BLOCK=build/block/vbn]` | the same adder in kit cells, routed on the kit's own platform, with its worst path, core area and wire length beside the library's block (outside CI) |
| `make sizing` | the sweep of DCVSL device widths that sets the widths of each drive (outside CI, about an hour on 4 cores) |
| `icdualrail lib [build] --corner typ\|slow [--vbn=-0.4] [--library]` | extracts every cell of the build from its own layouts, characterises it at one corner and body bias and prints the Liberty; with comma-separated lists and `--out FOLDER` it writes one file for each; `--library` keeps to the library's cells |
| `icdualrail specify [build] --lib LIB` | writes the build's Verilog models with `specify` delays from a typical Liberty |
| `make lib specify` | both corners at both ends of the body-bias range into `build/vbn/lib/`, then the Verilog models |
| `make library views` | stages the library's views in `build/library/vbn/`, then copies them to the committed folders |
| `make block` | places and routes the adder block in `build/block/vbn/` with the flow scripts in `$FLOW_HOME` |
| `make block-check` | compares the routed netlist with the generator's (only inserted buffers and resized drives), and checks the flow's repair moves and its final slack at the stated clock |
| `make block-timing` | times the routed block in OpenSTA from its SPEF at every corner and bias end of the library, and fails when it misses its clock or no path passes through the complement carry nets |
| `make ring-check` | the isolation-ring, body-stripe and bias-tap gap checks of the routed block |
| `make each TARGET=...` | runs a target for `vbn` and then for `tied` |
| `make pictures` | PNG pictures of the routed block and every cell in `build/pictures/` |
| `make rules` | rewrites `rules/sg13g2.toml` from the kit's DRC deck |
| `make unit-test`, `make rule-drc-test` | the fast tests, and the rule-table DRC run |
| `make pending` | prints the pending list |

The `make` targets above work on the `vbn` library. Add `BODY=tied` for the `tied` one, for
example `make lib specify BODY=tied`, which characterises at 0 V only. A build writes `gds/`,
`cdl/`, `lef/` and `verilog/` under `build/BODY/`. Bad input (an unknown
cell, body or corner, a name the generator refuses, an empty build folder) stops the command
with a one-line error and exit code 2, and leaves every file of an earlier build in place. The
committed views in `cdl/vbn/`, `lef/vbn/`, `verilog/vbn/` and `lib/vbn/` are written by `make`
from the build, and `signoff run` checks that they equal a fresh build.

## Your own cells

You can build a cell of your own into a build folder and sign it off from there:

    icdualrail cell dcvsl --pdn 'A&B' --drive 2 --out mybuild
    icdualrail check mybuild --corner typ
    icdualrail lib mybuild --corner typ > mybuild/icdr_typ.lib

Run these from the project's root. `check` works on every cell in `mybuild/vbn/gds/`. It adds
`bias_tap`, `endcap`, `fill_1` and `fill_2` where the folder lacks them, because a routed row
needs them. It extracts each cell from the folder's own layout into `mybuild/vbn/extracted/`,
characterises the cells at the corners that `--corner` names (both by default) into
`mybuild/vbn/lib/icdr_vbn_cells_CORNER.lib`, and writes their Verilog models with delays from
that Liberty. It then routes a small block, `icdr_cells`, with one instance of each cell, in
`mybuild/vbn/block/`. Then it writes `mybuild/vbn/signoff.toml`, named `icdualrail_cells`, which
includes the library's locked limits and lists the cells found. Its own name keeps the library's
open items in `signoff/pending`, such as the cells that the library's block leaves out, off a
build's verdict. The own checks run (rule table, pin access of the
cells found, isolation rings of the small block), and `signoff run` on that configuration comes
last, with its reports in `mybuild/vbn/signoff/`. The last line is signoff's verdict. The exit
code is non-zero when an own check fails or when the flow does not finish, and otherwise it is
signoff's. A corner that you leave out is noted by signoff as a corner with no Liberty. `lib`
extracts and characterises in the same way and prints the Liberty.

With `--body tied` on both `cell` and `check`, the same steps run in `mybuild/tied/`. The
helpers added are `bias_tap`, `fill_1` and `fill_2`, the configuration takes the entries of
`signoff/icdualrail_tied.toml`, and the own checks read the small block's VREF stripes and bias-tap
gaps, as a `tied` block has no isolation ring. A cell of `A&B` took about two minutes this way at
typ on two cores, ending in `SIGNOFF PASS icdualrail_tied: 12 passed` (before the configuration
of a build took the name `icdualrail_tied_cells`).

The CPL full adders are wider than the run between two bias taps, so in a build that holds one,
the small block cannot place it either, and `check` is expected to stop with the flow's failure
(see doc/cpl.rst). That case has not been run.

You may also build your cells into `build/`, beside the library. `make` and `make check` then
leave them where they are and ignore them. `make lib` and `make specify` take only the
library's cells, `make library` stages the library's views in `build/library/vbn/`, which the
`rebuilt` check of `signoff/icdualrail.toml` compares with the committed views, and
`make views` copies only those. `icdualrail check build` signs off the library and your cells
together, and its Liberty files have their own names, so the library's files in
`build/vbn/lib/` stay as `make lib` wrote them.

## Sign-off

`signoff/icdualrail.toml` lists the `vbn` library's cells and includes the locked limits
`signoff/icdualrail.limits.toml`. `signoff/icdualrail_rbb.toml` judges the reverse-bias Liberty
with VBN held at -0.4 V (logic, liberty and arcs on the netlists that `make lib` extracts into
`build/vbn/extracted/`). `signoff/icdualrail_tied.toml` signs off the `tied` library whole, with
its own routed block, and includes the same locked limits. `make check` runs all three through
`icdualrail check --config`. To run them alone, from the project's root, after `make`,
`make each TARGET=block` and `make each TARGET=library`:

    signoff run signoff/icdualrail.toml
    signoff run signoff/icdualrail_rbb.toml
    signoff run signoff/icdualrail_tied.toml

The locked files under `signoff/` are copies of the specification and are never edited.
Reports land in `build/signoff/NAME/`.

## Documents

| Document | Contents |
|---|---|
| [doc/template.rst](doc/template.rst) | site, tracks, rails, wells, side conventions and bias stripes |
| [doc/generator.rst](doc/generator.rst) | expressions, DCVSL trees, placement, routing and pin access |
| [doc/characterisation.rst](doc/characterisation.rst) | corners, ngspice runs, tables, power and leakage |
| [doc/cpl.rst](doc/cpl.rst) | the CPL full adders, their keepers, inputs, timing and size |
| [doc/cpl_levels.rst](doc/cpl_levels.rst) | levels of the CPL inner nodes at each corner, and the command that measures them |
| [doc/block.rst](doc/block.rst) | the routed adder block, its flow set-up, checks and pictures |
| [doc/design_review.rst](doc/design_review.rst) | the design review findings and how each is covered |
| `benches/review/` | schematic benches of the second review; run them with `bash benches/review/run.sh` |
