# achlay analog blocks for the SG13G2 tile

We design a class-AB rail-to-rail output buffer with bulk-driven super source followers and its rppd beta-multiplier bias in the IHP SG13G2 3.3 V devices. Every layout is drawn by our own Magic Tcl generators under `primitives/`, and every cell has an xschem schematic and symbol.

## Set-up

The machine needs Magic, xschem, ngspice, netgen, KLayout, Tcl, make and the IHP SG13G2 kit under `$PDK_ROOT`, and the `signoff` command. `signoff` is a tool the project needs: it runs the kit's DRC, LVS, extraction and our benches at every corner, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure stands in `signoff/pending`.

Build every layout, netlist and LEF, and run `signoff run` on every configuration:

    make signoff

Run the tests:

    make test

The hand analysis, which sizes the buffer and bias from ngspice operating points of single kit devices at every corner, rewrites `analysis/sizing.tcl` and `doc/hand_analysis.md`:

    make analysis

Our own layout checks run on every built cell: each device inside a closed guard ring of the right type, the centroid and orientation of matched devices, and the kit's KLayout LVS deck against each xschem netlist (each fails on any finding):

    make check-rings check-centroid klvs

Our own scripts for two of the kit's rules, LU.b (every N+ area outside a well within 20 um of a substrate tie) and the wide-metal spacings, run on every built cell beside the kit's deck:

    make check-rules

`.ci/run` does all of these from a clean tree, fails if the committed sizing differs from what the analysis writes, and prints the time of each stage and the pending list.

## Layout

| folder | holds |
|---|---|
| primitives/ | the generators (MOS array, bulk-drive NMOS, cascoded mirror, MOS capacitor, resistor, guard ring), the cell build script, and the step that adds nSD over rhigh (add_resistor_layers.py) |
| checks/ | our own layout checks: guard rings, centroids, LU.b, wide-metal spacing, and the kit's KLayout LVS run |
| analysis/ | the hand analysis (Tcl over ngspice) and the sizing it writes |
| cells/NAME/ | schematic, symbol and layout script of one cell |
| benches/ | ngspice decks |
| signoff/ | configurations, locked limits, pending list |
| lef/ | LEF views, compared with the built ones on every run |
| tests/cases/ | generator, analysis and check cases |
| tests/faults/ | patches of planted faults |
| cace/ | CACE datasheets: the bias block's and the buffer's testbenches, corners and figure readers; `make datasheet` renders doc/bias_datasheet.md and doc/buffer_datasheet.md |
| doc/ | design notes and the design review |

The built views go to `build/` (GDS, Magic views, netlists, LEF, signoff logs) and are never committed.
