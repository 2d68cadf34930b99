# Primitives and the central matched pairs

Every device of the buffer and bias is drawn by our own Magic Tcl generators in `primitives/`. They follow the shape of Magic's device scripts for this kit: one namespace (`achlay`), a defaults proc returning a parameter dict, a check proc that stops with a message naming the bad parameter, and a draw proc. Every check proc first rejects a key that is not in its defaults (a misspelt key would otherwise draw the default) and an empty net name, through `achlay::check_keys` in primitives/draw.tcl. A cell is a short script in `cells/NAME/layout.tcl` that merges its parameters into the defaults and draws. `make gds` runs it through `primitives/make_cell.tcl` and writes `build/gds`, `build/mag` and `build/lef`.

## MOS array

`mos_array_defaults`, `mos_array_check` and `mos_array_draw` draw sg13_hv_nmos or sg13_hv_pmos fingers in rows from a pattern string.

| Parameter | Meaning | Default |
|---|---|---|
| device | `hv_nmos` or `hv_pmos` | hv_nmos |
| w | width of one finger, um | 1.0 |
| l | length of one gate, um | 1.0 |
| fingers | fingers of each matched device | 2 |
| stack | gates in series on each finger, each of length l | 1 |
| multiplier | copies of the whole pattern, stacked as more rows | 1 |
| pattern | one letter a finger, rows split by `/`, islands by a space, `D` a dummy | `D` + fingers x `A` + `D` |
| source | net of every source strip and of the dummy gates | VSS |
| gate | shared gate net | G |
| drains | letter to drain net | `A DRAIN` |
| wells | letter to NWell net (PMOS only) | none, the source |
| bus_gap | space between two Metal2 drain buses, um | 0.30 |
| ring | `ptap`, `ntap` or `none` | ptap |
| ring_net | net of the guard ring | VSS |

The check refuses, each with the parameter's name in the message:
- W outside 0.3 um to 10 um a finger, or L outside the model's range (HV NMOS from 0.45 um, HV PMOS from 0.40 um, both to 10 um)
- a value off the 0.005 um grid, not a number, or a count that is not a whole number above zero
- a letter other than `D` and upper-case device letters
- devices whose finger centres do not share a centroid in x and y
- a device whose fingers do not split evenly between the two source-drain orientations in any placement, or one with an odd finger count
- two devices that would share a drain strip, a finger count that disagrees with the pattern, a drain net missing, or a drain on the source net
- a well on an NMOS, or an island that mixes two PMOS wells
- a bus_gap under 0.30 um, the space the vias onto the buses are drawn for

Each island is a run of diffusion with source and drain strips alternating. The plan tries both orientations of every island and keeps the first choice in which each device has as many fingers with the drain on the left as on the right. A dummy shares the strip of its neighbour and has its gate on the source net.

The routing is fixed:
- Metal1 strips on every source and drain, and a poly gate bar above each row
- one Metal2 drain bus for each drain net above the gate bar, bus_gap apart
- a Metal1 source bar below the row, which also takes the dummy gates
- Metal3 columns on the right for the drain nets, the foreign wells and the source, and a Metal2 gate column on the left
- for PMOS, an NWell around each island with a 1 um n-tap below it on the island's well net
- the guard ring around everything drawn, with the NMOS source bars run into a p-tap ring that is on the source net

The generator has limits that the later primitives must lift or work around. One cell has one gate net, so a cascoded mirror needs a second gate net. One PMOS island holds one well, so the follower and replica each need their own islands. The stack puts its inner nodes between gates of one finger without contacts, so a stacked finger can't be probed at the inner node.

## Guard ring

`guard_ring_defaults`, `guard_ring_check` and `guard_ring_draw` draw a closed ring of tap diffusion and Metal1 around a given inner box, with contacts along all four sides. A p-tap ring is at least 0.6 um wide. An n-tap ring is at least 1.0 um wide and sits in its own NWell. The inner box must be at least 1 um on each side.

## pair_pmos_follower

The PMOS follower (A) and its replica (B) in one common-centroid row `DBD DAAD DBD`, W = 2 um, L = 2 um, two fingers each. The follower's fingers share one NWell on port IN, and the replica is split into two islands on either side, each in an NWell tied to its source OUT. A p-tap ring on VSS surrounds the cell. These are the plan's first sizes (4/2 um in total for each device), and the hand analysis replaces them.

| Port | Use |
|---|---|
| DF | follower drain |
| DR | replica drain |
| IN | follower NWell (buffer input) |
| OUT | both sources and the replica NWell |
| G | shared gate |
| VSS | guard ring |

## pair_nmos_sink

The current sinks of the follower branch (A) and the replica branch (B) in two rows, `DABBAD/DBAABD`, four fingers each, with each finger two W = 5 um, L = 10 um gates in series. The pair sits in a p-tap ring on VSS, which is also the source. DF is the P half's X node and DR its replica gate GP, which follows OUT, so their coupling is multiplied by the X node's gain to OUT. The drain buses are therefore 2.0 um apart (bus_gap), where the generator's 0.30 um had left 40.1 fF between DF and DR over the 130 um rows; `signoff extract` now gives 6.3 fF between them and 11.3 fF from DF to VSS.

| Port | Use |
|---|---|
| DF | sink of the follower branch |
| DR | sink of the replica branch |
| G | shared gate |
| VSS | sources, dummy gates and guard ring |

The size was chosen for 0.5 % current match at 1.5 uA. We took the current mismatch as sigma(dI/I) = gm/I x sqrt(2) x A_VT / sqrt(W L), combined with the beta term, at tt from ngspice operating points of the kit model.

| Finger | Fingers | gm/I (1/V) | V_GS (V) | sigma(dI/I) |
|---|---|---|---|---|
| W 5 um, L 10 um | 4 | 11.8 | | 0.83 % |
| W 5 um, L 10 um, two in series | 4 | 9.32 | 0.743 | 0.46 % |
| W 5 um, L 10 um, three in series | 4 | | | 0.33 % |

The two-gate stack is the smallest that meets 0.5 %. These numbers come from a study run outside the repository before the hand analysis existed. The hand analysis redoes them with the kit's mismatch coefficients at every corner.

## Bulk-drive NMOS

`bulk_nmos_defaults`, `bulk_nmos_check` and `bulk_nmos_draw` draw sg13_hv_nmos fingers whose p-wells and isolations are nets of their own. Each diffusion island sits in its own isolated p-well, which on this kit is a hole in an NWell over nBuLay (Magic's `dnwell`, with `pwell` painted in the hole). Neighbouring islands on one isolation net share one nBuLay, with a 0.62 um NWell divider between them (NW.a, nmosi.d). Islands on different isolation nets get their own nBuLay, 3.2 um from the next (NBL.c). Each isolation is tied through a 1.5 um n-tap in a bulge of its NWell.

| Parameter | Meaning | Default |
|---|---|---|
| w, l, fingers, pattern, source, gate, drains | as for the MOS array, hv_nmos only | as MOS array |
| wells | letter to p-well net; a letter not listed has its p-well on the source | `A WELL` |
| isolations | letter to isolation net (NWell ring and nBuLay), every letter | `A ISO` |
| bus_gap | as for the MOS array | 0.30 |
| ring | `ptap` or `ntap` | ptap |
| ring_net | net of the guard ring | VSS |

The check passes sizes, pattern and drains to `mos_array_check`, and also refuses, naming the parameter: a garbled wells or isolations list, a letter not in the pattern or an empty net; an island of dummies only, or two p-well or isolation nets on one diffusion; a p-well on the gate net; an isolation on its own p-well net, the source, the gate, a drain or a p-tap ring's net; a ring other than ptap or ntap; and a w too narrow for the p-well tracks.

Neither Magic nor netgen has a device for the isolated p-well's junctions, and the kit's KLayout deck finds an isolbox only where a Recog diode shape and an "isolbox" text mark it, which we don't draw. The schematic therefore holds the MOS devices only, the isolation ports connect to nothing in it, and the benches add the junctions as the kit's `isolbox` subcircuit. No LVS compares the isolation ports (pending own:checks:isolation_lvs).

## pair_nmos_follower

The NMOS follower (A) and its replica (B), each 14/2 um as four fingers of 3.5/2 um (analysis/sizing.tcl), in one row `DBBD DAAAAD DBBD`, with the drain buses 2.0 um apart for the reason given for pair_nmos_sink (DF to DR 1.3 fF, where 0.30 um gave 8.1 fF). The follower's p-well is on port IN, alone in its isolation on ISO. The replica is split into two islands on either side, with p-wells on their source OUT and isolations on ISOR. The replica's isolation has its own port so that its junctions don't hang on ISO, where within the 10 ns cin step their charge would pass through the follower's p-well junction; tying ISOR to ISO in the buffer gives the same. A p-tap ring on VSS surrounds the cell. Ports: DF and DR (drains), IN, OUT, G, ISO, ISOR, VSS.

| Figure | Value |
|---|---|
| cell | 831.34 um2 |
| follower p-well | 80.8 um2, 43.6 um perimeter (hand analysis: 90 um2, 42 um) |
| follower isolation, NWell outline / nBuLay | 131.3 um2, 53.2 um / 109.3 um2, 48.5 um (hand analysis: 138.5 um2) |
| each replica p-well | 58.0 um2, 34.0 um perimeter |
| wiring capacitance on IN (extracted) | 8.03 fF |

The well figures are from KLayout on the built GDS's layers 31/0 and 32/0, and the capacitance from `signoff extract` on the cell. Magic's extraction rules count a gate over the p-well as poly over the well (87 aF/um2), which the PSP model already holds, so about 3.6 fF of the 8.03 fF on IN is counted twice; the cin bench must take that into account.

## Cascoded mirror array

`mirror_array_defaults`, `mirror_array_check` and `mirror_array_draw` draw a cascoded current mirror. The mirror rows come from the MOS array generator and one cascode row sits above them. Each letter of the pattern is one unit with the same number of fingers in both rows, and `legs` maps letters to leg nets, so the ratio is the number of letters on each leg. The `input` leg is the diode: the mirror gates are tied to it at the cascode's drain and the cascode gate is a port of its own. The check rejects everything the MOS array check does, for both patterns and both sizes, and also a cascode island that joins two legs or holds only dummies, a leg on the source or the cascode gate, an input that is no leg, a mirror with no output leg, a cascode pattern of more than one row, an ntap ring around NMOS and an ntap ring off the source net. Each leg's cascode sources form a node `mid_LEG`, labelled but not a port.

## mirror_cascode

The I_REF mirror of the bias block, 1:3: four units of W 2 / L 5 um take the core's 0.5 uA against twelve output units, with cascodes of W 2 / L 2 um, patterns `DBBCCAAEED/DEEAACCBBD` (mirror) and `DBBCCEED DAAAAD DEECCBBD` (cascode). The NWell and n-tap ring are on VDD; ports IN, OUT, VC, VDD; 68.09 um x 26.26 um. L = 5 um was chosen from 40-sample mismatch runs of the schematic at tt (L 10: 1.09 %, L 5: 2.00 %, L 4: 2.42 % mean + 3 sigma). The `mirror` bench pulls the core current from IN, holds OUT at 1.65 V, biases VC from a diode-connected sg13_hv_pmos at the same current, and prints mirror.ratio_error_pct; it also prints the error at 0.36 uA and 0.72 uA, the ends of the core's spread. The four mirror-row dummies with every terminal on VDD are drawn but left out of the schematic, because both LVS tools drop them.

## MOS capacitor

`moscap_defaults`, `moscap_check` and `moscap_draw` draw a gate against shorted source, drain and bulk through the MOS array: device (`hv_pmos` in its own NWell, or `hv_nmos` in the substrate), w, l, fingers (even), rows (dividing fingers), gate, bulk, ring and ring_net. Drains and sources meet in one Metal3 bar on the bulk net, and a PMOS capacitor has one NWell over all its rows. An NMOS capacitor needs a p-tap ring on its bulk net; an n-tap ring keeps 1.8 um of p-well from the capacitor's NWell.

## cap_bat

C_BAT is six hv_pmos fingers of 10/7.5 um in two rows, 450 um2 of gate, in one NWell of 725.2 um2 (107.9 um perimeter) on port W, with the gate on port G and a p-tap ring on VSS; 31.3 um x 32.66 um. In the N half the well sits on X_N, so its junction loads the loop. The kit's NWell junction (ddnwpsub) has 0.47 fF/um of edge beside 0.07 fF/um2 of area at 0 V, so two rows, with the shorter outline, load X_N a little less than one row of the same fingers (644.4 um2, 124.4 um: about 2 % more at 0 V) or three rows (769.1 um2, 123.1 um); a finger is at most 10 um wide and 10 um long in the model. An ngspice AC run at 1 kHz of the schematic netlist gives 2.005 pF at tt with the gate 2 V below the well (2.024 pF on the extracted netlist; both rerun on 2026-12-26 on the netlists of make all), 1.92 pF at ss 125 C and 2.09 pF at ff -40 C; 1.88 pF with the gate only 1 V below, and 0.74 pF at 0.5 V, near threshold (the cell's first runs, 2026-12-25, not rerun).

## Resistor

The resistor generator folds a body of the given squares of rhigh or rppd into equal segments side by side, joined in metal1 alternately at top and bottom, with `bar 0` heads, tied or open dummies at both ends, and a guard ring 1 um clear of the poly. Magic writes EXTBlock from a mask hint that the generator sets; `primitives/add_resistor_layers.py` adds nSD over every rhigh after the Magic build (the Makefile runs it on every cell) and fails on a body with no marker, outside EXTBlock or pSD, or sharing a pSD shape with an rppd.

## res_large and res_bias

R_LARGE (`res_large`) is 40 segments of 38.505 um of rhigh at 0.5 um, 3080.4 squares, in a 43.88 um x 42.565 um cell. Its extracted netlist gives 5.001 MOhm at tt (3.754 at res_bcs, 6.247 at res_wcs) against 5.0 MOhm. The beta-multiplier resistor (`res_bias`) is 16 segments of 15.175 um of rppd, 485.6 squares, in a 20.36 um x 19.235 um cell; it gives 125.75 kOhm at tt (113.42 and 138.08 at the resistor extremes) against the sizing's 125.5 kOhm. The sizing counts the two contact heads of every segment (70 Ohm each in rppd, 160 Ohm in rhigh at tt), which the first cells left out. Both take their squares and segments from analysis/sizing.tcl. The figures are from an ngspice operating point (27 C, 0.1 V across A and B) of each cell's extracted netlist (`signoff extract`) with cornerRES.lib. The dummies are tied to the ring and left out of the schematic.

## Split array and stack

The split array (`split_array_defaults`, `split_array_check`, `split_array_draw`) draws hv_nmos fingers whose letters each have their own source net and finger count, and a drain may be its gate (a diode); it keeps dummies on one net where a balanced placement allows, so LVS drops them. It draws the bias block's core, where MN1's source is VSS and MN2's is RS. The stack generator (`stack_defaults`, `stack_check`, `stack_draw`) draws one hv_nmos or hv_pmos device of gates in series, folded into rows, for the bias block's start-up pull-up MS2 (eight gates of W 0.3 / L 10 um). tests/cases/split_stack.tcl holds their check cases. The split array's defaults were first an invalid pattern, which those tests found.

## Our checks

- `make check-rings` (`checks/rings.py`, KLayout Python) reads each built GDS and reports every gate or poly resistor outside a closed guard ring, every open ring (a gap in its tap or its Metal1), every untied ring (no contact under Metal1 on its tap, or a part of the tap more than 6 um along it from one, after LU.d and LU.d1), and every ring of the wrong tap type, each with its cell and place in um. It does not follow a ring's Metal1 to its supply net. A device outside NWell needs a p-tap as its innermost ring; a PMOS in its NWell takes either type. The fault guard_ring_removed (tests/faults/guard_ring_removed.patch) takes the ring off pair_nmos_sink and must make it fail.
- `make check-centroid` (`checks/centroid.tcl`, Magic Tcl) extracts each cell of `checks/matched.tcl` from its GDS. In mirror_cascode and bias the matched sets come from the cell itself: its layout script leaves a `matched_SET` property in build/mag/CELL.mag with the set's gate and each device's drain and source, so a mirror unit is told from the cascode whose source it drains into, and a diode counts as a device. The pair cells are grouped by drain net. Dummies are left out (gate on VDD, VSS or its own source). Every device's gate-area centroid must be within 5 nm (one grid step) of the first device's, and its fingers must split evenly between source-left and source-right. A set that the list names and the cell lacks, or the reverse, a garbled property and a net that names no node fail. Every set of the built cells is at 0.00 nm. The V_SW divider's rhigh quarters are not compared (pending own:checks:centroid_divider).
- `make klvs` (`checks/klvs.sh`) runs the kit's KLayout LVS deck (`run_lvs.py`, strict ports) on each cell's GDS against an xschem netlist written with `lvs_netlist 1` (`cells/klvs_netlist.sh`) and fails if any cell does not match. It compares resistor chains segment by segment (`--no_series_res`), because the deck makes every labelled net of a top cell a pin and merges no series resistors across one. The deck drops a net that reaches no device terminal, so the VSS of a cell whose VSS is only its ring, and the isolation ports of pair_nmos_follower, are not compared; the script names them after its verdict.

- `make check-rules` runs our LU.b script (`checks/lu_b.py`: every part of an N+ area outside NWell within 20 um, in a straight line, of a contacted substrate tie, and an isolated p-well its own tie) and our wide-metal script (`checks/wide_metal.py`: M1.e, M1.f, Mn.e, Mn.f and TM2.bR) on every built cell. doc/rule_checks.md compares both with the kit's deck on their planted cases. The faults metal_spacing_cut and metal_spacing_cut_wide_metal cut one Metal1 space beside res_bias's ring and expect the kit's drc and our script to fail.

## Results

The figures below are from `signoff run signoff/primitives.toml` (signoff 1.6c) on this machine on 2026-12-26, with RC extraction. It ends SIGNOFF PASS: DRC, LVS against the xschem netlists, extraction, LEF, the rebuilt-LEF comparison, the lock, the four rows and the planted fault guard_ring_removed pass for all seven cells. The mismatch row runs its 40 samples at tt only, as signoff runs a row with no corner list.

| Figure | Value | Limit |
|---|---|---|
| pair_pmos_follower.area_um2 | 421.26 (40.28 um x 9.78 um) | |
| pair_nmos_sink.area_um2 | 3103.7 | |
| pair_nmos_follower.area_um2 | 831.34 | |
| mirror_cascode.area_um2 | 1788.0 | |
| cap_bat.area_um2 | 585.47 | |
| res_large.area_um2 | 1914.7 | |
| res_bias.area_um2 | 413.3 | |
| pair.dvgs_uv (row pair_layout_offset), all five corners | 0 uV | at most 200 uV |
| pair_follower.dvgs_uv (own row follower_pair_layout_offset) | 39 uV to 45 uV, worst at ss_hot | at most 200 uV |
| mirror.ratio_error_pct (row mirror_ratio), five corners | 0.00073 % to 0.0023 %, worst at ss_hot | at most 1 % |
| mirror.ratio_error_pct (row mirror_ratio_mismatch), 40 samples at tt | 1.956 % mean + 3 sigma | at most 5 % |

A run of the same bench outside signoff, with 40 samples at each of the five corners (`signoff sim` on a config holding only mirror_cascode), gave mean + 3 sigma from 1.55 % (ss_hot) to 2.36 % (ff_cold). As a sensitivity test, one output unit widened by 1 % in a copy of the extracted netlist gave 0.080 %, against about 0.083 % expected.

The `pair` bench finds the gate voltage at which each side of the extracted sink reaches 1.5 uA with both drains at 1.65 V (0.743 V at tt). The two gate voltages agree to ngspice's printed precision at every corner, so the drawn wiring of the sink is symmetric well below a microvolt. To see that the bench can show an offset at all, we widened both gates of one of A's four fingers by 1 % in a copy of the tt run's extracted netlist, outside CI. The bench then gave 281 uV, against 269 uV from the hand estimate of a 0.25 % current step over the gm/I of 9.3 /V.

The follower bench holds IN on OUT at 3.3 V, so both devices are the same and only the wiring differs. The replica is split into two islands with longer routes to its drain and source, and we have not traced which wire gives the 40 uV.
