# Bias block

The bias block is an rppd beta-multiplier current reference with its loop devices in weak inversion, so its core current is n U_T ln(K) / R. It feeds four cascoded I_REF legs at three times the core current and a V_SW divider at VDD/2. The schematic is `cells/bias/bias.sch`, and the benches are `benches/startup.sp`, `line.sp`, `temp.sp` and `dc.sp`.

| port | role |
|---|---|
| VDD | supply, 3.0 V to 3.6 V |
| VSS | ground and substrate |
| IREF1 to IREF4 | I_REF legs, sourcing 1.50 uA at tt into 0.5 V to 2.8 V |
| VSW | VDD/2 for the buffers' current switches, drives gates only |

## Circuit

The core is MN1 (one unit, diode-connected on NA) and MN2 (eight units, gate on NA, source on RS), with R_core from RS to VSS. The PMOS mirror MP1, MP2 sits on top, and the PMOS diode connection is made on the MP2 branch (VPG on MPC2's drain), so that the degenerated MN2 drives the diode and the loop gain gm2/(1 + gm2 R) / gm1 stays below one at the working point. MPC1 keeps MP1's drain at a fixed V_SD, and MNC2 keeps MN2's drain away from VDD, which is where supply changes would otherwise enter the loop. MNC1 and MPC2 are their partners on the other branch.

Because MN1's drain is its own gate (NA), MNC1 can't work as a cascode: its source is held at NA and its gate at VNC, so it is sized and biased to sit in triode as a closed switch (V_DS of 2 mV to 5 mV). A saturated MNC1 would leave the node N1 between two current sources undefined.

The cascode gates come from two legs of their own, both fed from VPG so that pulling VPG down is enough to start everything:
- VNC leg: MBN1 (a mirror unit on VPG) into two stacked NMOS diodes, MBN2 (a core unit) over MBN3 (W 2 / L 10 um). MBN3's V_GS sets MN2's drain (about 0.8 V), which keeps MN2 saturated and MNC1 in triode at every corner.
- VPC leg: MBP1 (W 2 / L 10 um, mirroring MBN3) sinks the same current from one PMOS diode MBP2 (W 0.8 / L 10 um). VDD - VPC is then one strongly inverted V_SG, 1.14 V at ff_cold_rwcs to 1.55 V at ss_hot_rbcs, which leaves the mirror units below the cascodes their V_SD.

The start-up device MS1 pulls VPG down while its gate VSU is high. VSU is pulled up by MS2, eight PMOS of W 0.3 / L 10 um in series with their gates on VNC, and pulled down by MS3, two core units on NA. In the zero-current state NA and VNC are at 0 V, so MS3 is off and MS2 is fully on, and MS1 injects. Once the core runs, MS3 can sink some 1 uA against the 0.04 uA to 0.07 uA that MS2 gives with VNC near 1.6 V, so VSU sits within 5 mV of VSS and MS1 is off. MS2's gate is on VNC rather than on VSS because a grounded-gate stack of ten took 0.17 uA (ss, 125 C, 3.0 V) to 0.50 uA (ff, -40 C, 3.6 V) in a trial run, drawn from the supply for good.

Each I_REF leg is three mirror units (W 2 / L 5 um) on VPG and three cascodes (W 2 / L 2 um) on VPC, as in the cell mirror_cascode.

V_SW comes from two equal rhigh halves from VDD to VSW and VSW to VSS. Nothing but gates loads VSW, so its error is only the halves' mismatch, which no row simulates.

## Device sizes

| device | type | W / L (um) | units | why |
|---|---|---|---|---|
| MN1 | sg13_hv_nmos | 10 / 2 | 1 | hand analysis (core unit), weak inversion at 0.5 uA |
| MN2[0:7] | sg13_hv_nmos | 10 / 2 | 8 | hand analysis, K = 8 |
| R_core[0:15] | rppd | 0.5 / 15.175 | 16 in series | hand analysis, 485.6 squares, segments as in res_bias |
| MP1, MP2 | sg13_hv_pmos | 2 / 5 | 1 each | mirror unit of mirror_cascode |
| MPC1, MPC2 | sg13_hv_pmos | 2 / 2 | 1 each | cascode unit of mirror_cascode |
| MNC1, MNC2 | sg13_hv_nmos | 10 / 2 | 1 each | core unit, so one row can hold the whole NMOS side |
| MBN1 | sg13_hv_pmos | 2 / 5 | 1 | mirror unit, VNC leg at the core current |
| MBN2 | sg13_hv_nmos | 10 / 2 | 1 | core unit, its V_GS matches MNC2's |
| MBN3 | sg13_hv_nmos | 2 / 10 | 1 | V_GS about 0.25 V above NA, which sets MN2's drain |
| MBP1 | sg13_hv_nmos | 2 / 10 | 1 | mirror of MBN3, VPC leg at the core current |
| MBP2 | sg13_hv_pmos | 0.8 / 10 | 1 | VDD - VPC from 1.14 V to 1.55 V over the corners, chosen below |
| MS1 | sg13_hv_nmos | 1 / 1 | 1 | start-up injection, only has to pull VPG down against the PMOS gates |
| MS2[0:7] | sg13_hv_pmos | 0.3 / 10 | 8 in series | weak pull-up of VSU, L 80 um in all |
| MS3[0:1] | sg13_hv_nmos | 10 / 2 | 2 | core units, twice the core current to hold VSU low |
| ML1[0:2] to ML4[0:2] | sg13_hv_pmos | 2 / 5 | 3 a leg | 1:3 to MP2 |
| MLC1[0:2] to MLC4[0:2] | sg13_hv_pmos | 2 / 2 | 3 a leg | cascodes of the legs |
| R_SWH[0:23], R_SWL[0:23] | rhigh | 0.5 / 38.73 | 24 a half | hand analysis, 1859.04 squares a half |
| MN2_DUMMY[0:3] | sg13_hv_nmos | 5 / 2 | 4 | row-end dummies of the core array, on RS |
| MNC1_DUMMY[0:3], MNC2_DUMMY[0:3], MBN2_DUMMY[0:3] | sg13_hv_nmos | 2.5 / 2 | 4 each | row-end dummies of the cascode array, on NA, D2 and VNB |
| MPC1_DUMMY[0:3] | sg13_hv_pmos | 0.5 / 2 | 4 | row-end dummies of the cascode row, on P1 |

We chose 24 segments for each V_SW half (38.73 um each), close to res_large's 38.505 um segment, so the resistor generator can draw the divider as one interdigitated bar of 48 segments with a dummy at each end. R_core and each V_SW half get their dummies in the layout only, tied to the ring, and the schematic notes this. The schematic names the joints where the layout meets the divider's quarters, VSW_UPPER and VSW_LOWER.

A MOS dummy shares the strip of its neighbour and has its gate on that neighbour's source. Where the source is a rail, every terminal is on it and both LVS tools drop the dummy. Beside MN2, MNC1, MNC2, MBN2 and MPC1 the source is RS, NA, D2, VNB or P1 while the bulk is a rail, so these dummies are devices and the schematic holds them (the `_DUMMY` rows above). They change little in simulation. On the schematic with and without them, one ngspice run of benches/dc.sp at tt, 3.3 V and 27 C (outside CI, on 2026-12-25) gave the same I_REF (1.438411 uA), supply current (2.540483 uA) and V_SW error (4.300 uV), and output compliance of 0.0052779 % against 0.0052781 %.

MBP2 was chosen from three tries at the full set of corners and crossings (V_DS less the PSP model's vdss, 3.0 V and 3.6 V):

| MBP2 W (um) | least margin of MP1, MP2 and the leg units | least margin of MPC2 |
|---|---|---|
| 1.0 | 52 mV (ff_cold_rwcs, ss_cold) | 247 mV (ff_hot) |
| 0.8 | 82 mV (ff_cold_rwcs) | 180 mV (ff_hot) |
| 0.6 | 125 mV (ff_cold_rwcs) | 83 mV (ff_hot) |

At W 0.8 um every device keeps V_DS above vdss at 3.0 V and 3.6 V at the seven corners and at ss_cold and ff_hot, except the three that work in triode on purpose: MNC1 (the switch above), MS2 (a pull-up resistor) and MS3 (holding VSU at 1 mV to 5 mV). The least margins of the others are 290 mV (MN1), 540 mV (MN2), 980 mV (MNC2) and 630 mV (the leg cascodes at 1.65 V).

The hand analysis sizes R_core with its 32 contact heads (70 Ohm each at tt) and with MN2's drain at the level that MBN3 sets (0.81 V at tt), both as the block draws them. The first sizing counted neither, and the block ran at 0.479 uA of core current and 1.438 uA of I_REF at tt, 4 % low. In single runs of the hand analysis's core deck at tt on 2026-12-25, the heads took 1.8 % of the core current and MN2's drain, held at 0.8 V in the block against 1.5 V in the first sizing's run, 2.2 %. With both counted, R_core is 485.6 squares (125.5 kOhm) in place of 504, and I_REF is 1.4994 uA on the schematic and 1.4948 uA on the extracted layout at tt, against the sizing's 1.5 uA. Every other resistor that the hand analysis sizes (R_LARGE, R_X, the V_SW halves and the switch degeneration) counts its heads in the same way, in the segments named in analysis/sizing.tcl.

Supply current by branch on the schematic, from an ngspice operating point of each device's drain current (VDD 3.3 V, legs at 1.65 V and not counted, uA):

| corner | MN1 branch | MN2 branch | VNC leg | VPC leg | MS2, divider and leakage | total |
|---|---|---|---|---|---|---|
| tt | 0.500 | 0.500 | 0.503 | 0.508 | 0.613 | 2.623 |
| ss_hot_rbcs | 0.729 | 0.729 | 0.732 | 0.736 | 0.960 | 3.886 |

## Startup bench

The startup bench ramps VDD from 0 V and holds each leg at VDD/2. Each record starts from the operating point at VDD 0 V, where every node is at 0 V. The first bench started with uic, and ngspice then took the operating point's nodeset as the starting state too (VNC at 0.17 V and VPC at -0.36 V at the first step on the schematic). It first records the ramp and 5 us after it with the time step held to 1/1000 of that span (6 ns after a 1 us ramp), and then the whole ramp and 100 us after it with a step of 0.2 us (or the fine step, where that is longer). The final leg currents come from the end of the whole record. t_settle is the last time a leg crosses into 2 % of its final value, interpolated between the two time points around the crossing, in the fine record or, after it, in the whole one.

The first bench held one record to 1/20000 of its length and took the last point outside the band, so its figure lies up to one step (5.05 ns after a 1 us ramp) before the crossing. Both benches were run on the same extracted netlist (the sizing before the heads were counted), outside CI on 2026-12-25:

| case | t_settle, first bench (us) | t_settle, this bench (us) | iref_ratio, first bench | iref_ratio, this bench | CPU a run, first bench / this bench (s) |
|---|---|---|---|---|---|
| tt, 1 us ramp | 2.0326 | 2.0359 | 0.9999972 | 0.999997 | 228 / 34 |
| ss_hot_rbcs, 1 us ramp | 1.4620 | 1.4660 | 1.000002 | 0.999999 | 235 / 32 |
| tt, 1 ms ramp | 0 | 0 | 0.9999972 | 0.999997 | 228 / 48 |
| ss_hot_rbcs, 1 ms ramp | 0 | 0 | 1.000002 | 0.999999 | 228 / 40 |

The first bench's CPU is 235 s for one run timed alone and 228 s on average over the four runs of one `signoff sim`, both on a shared machine.

Each settling time of this bench lies within one step of the first bench's, 3.3 ns and 4.0 ns after it. On the extracted netlist the uic start made no difference (2.03654 us with it against 2.03651 us without, at tt with the default reltol); on the schematic it did, and the schematic figures below are of the present start. In the same uic runs on the schematic at tt, a single record at 1/2000 of its length read the settling 70 ns early against the first bench, because its 50 ns step damps the overshoot of the core's start. Through the 1 ms ramp, ngspice stopped on a too small time step where the core starts in some runs: with a whole record of 2.2 us steps at ss_cold on the schematic and at ff_cold_rwcs under the start-up fault, and with the default reltol at ff_cold_rwcs on the schematic. With reltol 1e-4, trtol 1 and the whole record's step as above, every run below ran through: the 24 schematic cases of the corners and crossings, and the spec and fault runs of `signoff run`.

## Results on the schematic

Every row was run on the schematic netlist at the seven corners of `signoff/bias.limits.toml`, with `signoff sim build/try/bias.toml startup line temp dc --schematic -j 2`, where `build/try/bias.toml` is `signoff/bias.toml` with `layout = ""`. These runs are of the sizing that counts the resistor heads, on 2026-12-25. Every binding row is met on the schematic.

| corner | I_REF (uA) | t_settle, 1 us ramp (us) | t_settle, 1 ms ramp (us) | iref_ratio, both ramps | line (%/V) | 125 C over -40 C | V_SW error (uV) | supply (uA) | compliance (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.499 | 1.07 | 0 | 1.0000 | 0.021 | 1.610 | 5.1 | 2.62 | 0.006 |
| ss_hot | 1.748 | 1.32 | 0 | 1.0000 | 0.017 | 1.613 | 5.1 | 2.94 | 0.079 |
| ff_cold | 1.348 | 0.88 | 0 | 1.0000 | 0.032 | 1.607 | 5.1 | 2.54 | 0.003 |
| ss_hot_rbcs | 2.187 | 1.26 | 0 | 1.0000 | 0.013 | 1.604 | 5.1 | 3.89 | 0.151 |
| ff_cold_rwcs | 1.074 | 0.93 | 0 | 1.0000 | 0.039 | 1.615 | 5.1 | 1.92 | 0.004 |
| sf | 1.503 | 1.07 | 0 | 1.0000 | 0.021 | 1.609 | 5.1 | 2.62 | 0.006 |
| fs | 1.496 | 1.07 | 0 | 1.0000 | 0.021 | 1.611 | 5.1 | 2.62 | 0.006 |

The limits are 20 us, 0.98 to 1.02, 2 %/V, 2.5, 30 mV, 5 uA and 2 %. The V_SW error is the worst of 3.0 V, 3.3 V and 3.6 V, and the supply current rises to 4.00 uA at 3.6 V at ss_hot_rbcs. A t_settle of 0 means every leg was within 2 % of its final value before the 1 ms ramp ended.

The fault startup_disabled moves MS1's drain from VPG onto its own gate VSU. On the schematic it is caught: `signoff sim` of the startup bench with `--schematic`, run on a copy of the tree with tests/faults/startup_disabled.patch applied (present bench and sizing, 2026-12-25), leaves I_REF below 5.2 pA after both ramps at tt, ff_cold, ff_cold_rwcs, sf and fs (iref_ratio at most 3.4e-6, 2.7 pA at tt after the 1 us ramp). At ss_hot and ss_hot_rbcs the core starts on its own during the 1 ms ramp, and 100 us after the 1 us ramp it has reached only 1.8 nA (iref_ratio 1.0e-3 and 8.2e-4). An earlier form of the fault, MS1's gate on VSS, was written for the schematic alone and was reported here to stay below 1 pA at tt as well. It can't be drawn, so it is no longer run.

## Layout

`cells/bias/layout.tcl` draws the block from our generators, each device group in a subcell with its own guard ring, in two rows around a routing channel; every pin rises to Metal4 and onto one Metal5 track per net, and the seven ports are labelled on their Metal5 tracks. The core NMOS (MN1, MN2, MS3) share one common-centroid array (`DBBBBBBBBD DCCAACCD DBBBBBBBBD`, fingers W 5 / L 2 um) drawn by the split array (primitives/split_array.tcl), which gives each letter its own source; the cascodes and bias legs have arrays of their own; the PMOS mirror, its cascodes and the four I_REF legs are one cascoded mirror array (IREF1 to IREF4 share one centroid; every matched set of the block, the core NMOS, the cascodes and the PMOS mirror with its cascodes, is 0.00 nm apart by our centroid check); MS2's eight gates in series come from the stack generator (primitives/stack.tcl); R_core is drawn as res_bias; each V_SW half is 24 rhigh segments of 38.73 um, split into two quarters placed A B B A with dummies at both ends. The LEF is 217.06 um x 99.875 um, and signoff gives bias.area_um2 = 21850 and 1584 fF of extracted wiring.

Both signoff's LVS and the kit's KLayout deck (`make klvs`) match the block. Runs of the KLayout deck on 2026-12-25, first as `make klvs` ran it and then with each fix tried in turn, showed three differences in its report:
- The deck makes every labelled net of the layout's top cell a pin and merges no series resistors across a pin. The divider stayed four quarters of 466.5 um, split at VSW_UPPER and VSW_LOWER, while each schematic half merged into one resistor of 933 um. `checks/klvs.sh` now runs the deck with `--no_series_res` for every cell, so every segment is compared with its own.
- The routing joins the ring ends RS_GROUND and VSS_DIVIDER to VSS. With their labels the net was named RS_GROUND,VSS,VSS_DIVIDER, and the strict port check found no VSS. Pins that the routing joins to another net now get no label.
- The twenty row-end dummies on RS, NA, D2, VNB and P1 were devices the schematic did not hold. It now holds them.

## Results on the extracted layout

`signoff run signoff/bias.toml -j 5` on 2026-12-25, on the sizing that counts the resistor heads and with the present startup bench: lock, rebuilt, lef, lvs, pex and drc pass, and every binding row is met at the seven corners on the RC-extracted netlist. The spec step took 389 s and the fault 121 s, on a machine shared with other runs. I_REF is 1.4948 uA at tt, 0.35 % below the sizing's 1.5 uA.

The config now runs ngspice with KLU (`[spice] options`). On 2026-12-26 `signoff run signoff/bias.toml` with KLU, held to four cores, gave every row's worst figure within five significant digits of the default solver's in a clean-clone `.ci/run` of the same day (line_sensitivity 0.0791451 against 0.0791458 %/V, vsw_error 0.00606921 against 0.00606930 mV, the others closer), the same verdict on the fault startup_disabled, and took 7 min 21 s on four cores, where the default solver's run took 42 min 18 s held to two.

| row | worst | where | limit |
|---|---|---|---|
| startup_time | 2.02 us | sf, 1 us ramp | at most 20 us |
| startup_final | 1.0000 | all | 0.98 to 1.02 |
| line_sensitivity | 0.079 %/V | ff_cold_rwcs | at most 2 %/V |
| temperature | 1.620 | ff_cold_rwcs | at most 2.5 |
| vsw_error | 0.0061 mV | ss_hot_rbcs, 3.6 V | at most 30 mV |
| supply_current | 3.78 uA | ss_hot_rbcs | at most 5 uA |
| output_compliance | 0.118 % | ss_hot_rbcs | at most 2 % |
| temperature_compensated (stretch) | 1.620 | ff_cold_rwcs | at most 1.5, missed |

### Start-up fault on the extracted layout

The fault startup_disabled is drawn in layout.tcl as in the schematic (the split array refuses a gate on its source, so the earlier form with MS1's gate on VSS can't be drawn). On the RC-extracted layout it is not caught: `signoff sim signoff/bias.toml startup --corner tt`, run on the patched copy, gives I_REF 1.434 uA and iref_ratio 1.0000 after both ramps (t_settle 2.15 us after the 1 us ramp). The trace below was run at commit 045fe80, on the sizing before the resistor heads were counted (I_REF 1.434 uA at tt), with the first startup bench. On the present sizing and bench, the fault run of the same `signoff run` finds the faulty extracted block started at all seven corners after both ramps as well (I_REF 1.4948 uA and iref_ratio 0.999999 at tt). The block starts without MS1 because of wiring capacitance between VPG and N1, which the silicon has as well. The fault therefore stays a listed miss (bias:faults:startup_disabled).

The trace is rerun with `tclsh benches/startup_trace.tcl [corner ...]` (all seven corners by default, about 15 minutes at three ngspice runs at a time). It rebuilds the patched copy under build/startup_trace from the committed tree with the fault's own make targets and `signoff extract`. It then runs the schematic and the extracted netlist, as extracted and with chosen capacitors scaled, removed or moved, and prints every figure below. Its decks differ from benches/startup.sp in two ways. They take steps of at most 1/2000 of the run and 1/50 of the ramp, not 20000 steps. They also have no .nodeset, because with the first bench's .nodeset ngspice started tran uic on the schematic from VNC 0.25 V, VPC -0.52 V and VPG -0.08 V instead of 0 V (first step, 10 ps; the extracted netlist started from 0 V). The bench now starts its ramps from the operating point at VDD 0 V. On the faulty schematic the trace, the first bench and the present bench agree at every corner on whether the block starts.

Capacitance of the core nets, in fF. The device figures are the schematic's MOS capacitances in the zero state at VDD 0.99 V in the 1 us ramp at tt. The wiring figures are the C cards of the extracted netlist, summed by pair of nets.

| net | devices to VDD | devices to VSS | devices to other nets | wiring to VDD | wiring to VSS | wiring to other nets |
|---|---|---|---|---|---|---|
| VPG | 272.8 | 2.7 | VNC 4.1, PL1 to PL4 1.0 each | 86.4 | 7.1 | N1 49.6, VNC 23.5, P2 7.7, VPC 2.2 |
| N1 | 0.6 | 3.1 | VNC 3.9 | 2.3 | 7.8 | VPG 49.6, IREF1 28.8, VNC 1.6, NA 1.3 |
| NA | 0.0 | 294.2 | RS 31.5, D2 31.3, VSU 7.8, VNC 4.1 | 0.0 | 54.2 | D2 39.0, RS 5.9, VNC 5.5, N1 1.3 |
| D2 | 0.0 | 30.1 | NA 31.3, VNC 4.1 | 0.0 | 8.6 | NA 39.0, VSU 19.5, VNB 15.8 |
| RS | 0.0 | 26.9 | NA 31.5 | 0.0 | 32.5 | NA 5.9, D2 1.7 |
| VNC | 42.7 | 67.7 | NA, VPG, D2, VNB 4.1 each | 15.2 | 27.2 | VPG 23.5, VNB 9.1, NA 5.5 |
| VNB | 0.0 | 55.4 | VNC 4.1 | 0.3 | 49.7 | VPC 35.2, D2 15.8, VNC 9.1 |
| VPC | 113.3 | 0.6 | PL1 to PL4 and IREF1 to IREF4 1.0 each | 41.3 | 24.7 | VNB 35.2, VNC 3.6 |
| VSU | 0.1 | 8.6 | NA 7.8 | 0.9 | 33.0 | D2 19.5 |

N1 stands out. Its devices give it 7.6 fF in all, while the wiring adds 78.4 fF to nets that rise with VDD (VPG and IREF1, which the bench holds at VDD/2). The trace splits the 49.6 fF between VPG and N1 by Magic extractions of parts of the layout:
- 26.0 fF in the PMOS mirror array, whose leg buses for VPG and N1 run side by side in Metal2, 0.3 um apart, over the width of the array (about 170 um).
- 11.0 fF in the NMOS cascode array, where they are the drains of MNC2 and MNC1.
- About 12.7 fF in the routing of the top cell, where N1 and VPG have neighbouring Metal5 tracks (the block without the mirror has 23.7 fF).

The extracted block leaves the zero state as follows (trace, tt, 1 us ramp):
- From the first steps, N1 follows VDD at 0.66 of it, against 0.30 in the schematic, and VPG lags VDD by 9.5 % of VDD, against 2.1 %. N1 is the first core node to leave zero.
- N1 is at 0.86 V at 0.42 us (VDD 1.38 V). VNC is then at 0.57 V, so MNC1 conducts and passes N1's charge to NA. By 0.72 us N1 has fallen to 0.33 V and NA has risen from 0.03 V to 0.32 V. In the schematic, N1 reaches only 0.30 V and lifts NA to 0.03 V.
- With NA at 0.3 V, MN2 pulls VPG down (VDD - VPG from 0.14 V to 0.42 V) and the loop regenerates, since its gain is about K = 8 at small currents. I_REF stays above 10 % of its operating point from 1.26 us and is at 1.434 uA by 6 us.
- The 1 ms ramp goes the same way, only slower. At 300 us (VDD 0.99 V) NA is at 0.067 V against 0.023 V in the schematic, and I_REF passes 10 % at 657 us (VDD 2.17 V).

The runs that prove the path, at tt:

| case | I_REF after the 1 us ramp (uA) | I_REF after the 1 ms ramp (uA) |
|---|---|---|
| extracted | 1.434 | 1.434 |
| extracted, no wiring capacitance | 1.0e-6 | 6.2e-7 |
| extracted, VPG's wiring to every net but VDD removed (97.7 fF) | -4.1e-6 | -1.3e-6 |
| extracted, N1 to IREF1 removed | 1.434 | 1.434 |
| extracted, VPG to N1 at 0.75, 0.5, 0.25 | 1.434 each | 1.434 each |
| extracted, VPG to N1 removed | 2.5e-4 | 3.8e-4 |
| extracted, VPG to N1 moved to VPG to VSS | 1.434 | 1.434 |
| extracted, VPG to N1 moved to N1 to VDD | 1.434 | 1.434 |
| schematic | 1.3e-6 | 7.6e-7 |
| schematic, 10 fF VPG to N1 | 6.6e-6 | 1.1e-5 |
| schematic, 20 fF VPG to N1 | 2.1e-4 | 1.139 |
| schematic, 30 fF or 40 fF VPG to N1 | 1.438 | 1.438 |
| schematic, 49.6 fF VPG to N1 | 1.438 | 1.438 |
| schematic, 49.6 fF N1 to VDD | 1.438 | 1.438 |
| schematic, 49.6 fF VPG to VSS | 0.012 | 1.438 |
| schematic, all of VPG's extracted wiring (183.9 fF to 20 nets) | 1.438 | 1.438 |

The capacitor acts at both of its ends, and the N1 end is the stronger. Moved to N1 to VDD, it starts the extracted block almost as fast as in place (I_REF above 10 % from 2.08 us after the 1 us ramp's start), and moved to VPG to VSS it starts it in 9.78 us. On the schematic, 49.6 fF from N1 to VDD starts the block after both ramps, and 49.6 fF from VPG to VSS only after the 1 ms ramp. VPG is held to VDD by 273 fF of PMOS gates, while N1 has 7.6 fF of its own.

### Is MS1 needed at the specified corners and ramps

On the extracted layout as drawn, no specified corner or ramp needs MS1. Without MS1 the block starts at all seven corners after both ramps, within 2.03 us of the start of the 1 us ramp and before the end of the 1 ms ramp. That start rests on about 50 fF of wiring that was not drawn for it, and at the fast cold corners its margin is small:

| corner | extracted, 1 us / 1 ms ramp: I_REF above 10 % from | VPG to N1 at 0.75 | at 0.5 | at 0.25 | removed | schematic: least VPG to N1 that starts it after both ramps |
|---|---|---|---|---|---|---|
| tt | 1.26 us / 657 us | 2.92 us / 711 us | 10.9 us / 791 us | 67.9 us / 921 us | stays at zero | 30 fF |
| ss_hot | 0.98 us / 340 us | 1.04 us / 353 us | 1.48 us / 368 us | 3.34 us / 389 us | 10.5 us / 417 us | 10 fF |
| ff_cold | 2.03 us / 803 us | 9.13 us / 887 us | 88.7 us / 1020 us | stays at zero | stays at zero | 40 fF |
| ss_hot_rbcs | 1.00 us / 340 us | 1.08 us / 353 us | 1.58 us / 368 us | 3.42 us / 389 us | 10.6 us / 417 us | 10 fF |
| ff_cold_rwcs | 1.89 us / 803 us | 9.09 us / 887 us | 88.9 us / 1020 us | stays at zero | stays at zero | 40 fF |
| sf | 1.32 us / 673 us | 3.26 us / 728 us | 12.5 us / 810 us | 75.7 us / 944 us | stays at zero | 30 fF |
| fs | 1.20 us / 637 us | 2.54 us / 689 us | 8.96 us / 766 us | 55.9 us / 890 us | stays at zero | 30 fF |

Times run from the start of the ramp. The schematic was tried with 10, 20, 30, 40 and 49.6 fF. "Stays at zero" means I_REF below 1 nA after both ramps.

At ff_cold and ff_cold_rwcs the schematic needs 40 fF between VPG and N1 to start, and the layout gives 49.6 fF. With that wiring at half, I_REF passes 10 % only at 88.7 us, where startup_time allows 20 us after the ramp, and at a quarter the block stays at zero. No run covers a supply that starts from anything but 0 V with every node discharged. We therefore keep MS1 as the start-up device and do not count the wiring as one.

## Supply crossings, outside CI

The dc and startup benches were run at the crossings at VDD 3.0 V, last on 2026-12-25 with the sizing that counts the resistor heads, with `signoff sim build/try/bias_crossings.toml dc startup --schematic -j 2`. That private configuration holds the binding rows of the locked file with these corners in place of its own: tt at 3.0 V (the typical corner the tool asks for), ss_cold (ss, -40 C, resistors and capacitors wcs), ff_hot (ff, 125 C, bcs), and the passives against the transistors, ss_cold_rbcs and ff_hot_rwcs. This is not part of CI.

| corner | I_REF (uA) | supply at 3.0 V (uA) | V_SW error (uV) | compliance at 3.0 V (%) | compliance at 3.3 V (%) | t_settle, 1 us (us) | iref_ratio |
|---|---|---|---|---|---|---|---|
| tt_3v0 | 1.499 | 2.54 | 5.1 | 6.42 | 0.006 | 1.20 | 1.0000 |
| ss_cold | 1.084 | 1.81 | 5.1 | 1.21 | 0.004 | 1.15 | 1.0000 |
| ff_hot | 2.166 | 3.78 | 5.1 | 19.0 | 0.126 | 1.27 | 1.0000 |
| ss_cold_rbcs | 1.364 | 2.41 | 5.1 | 2.39 | 0.004 | 1.10 | 1.0000 |
| ff_hot_rwcs | 1.734 | 2.88 | 5.1 | 14.9 | 0.065 | 1.33 | 1.0000 |

The supply current reaches 4.02 uA at ff_hot and 3.6 V. With the 1 ms ramp every corner settles before the ramp ends.

## What is not met

- Output compliance at VDD 3.0 V: with the pin at 2.8 V a leg keeps only 0.2 V, less than a mirror unit and a cascode need, so the leg current falls by 19.0 % at ff_hot and 6.4 % at tt. At 3.0 V a leg holds 2 % up to 2.66 V at ff_hot, 2.69 V at ff_hot_rwcs, 2.75 V at tt and 2.79 V at ss_cold_rbcs (sweeps of IREF1 in 5 mV steps on the schematic). The locked row is judged at 3.3 V, where it is met with 0.151 % at worst on the schematic.
- The stretch row temperature_compensated (1.5) is missed with 1.604 to 1.615 on the schematic: the core current is PTAT by design and rppd adds only 170 ppm/K.
- The start-up fault is not caught on the extracted layout, because 49.6 fF of wiring between VPG and N1 starts the block without MS1 at every corner (see Start-up fault on the extracted layout).
- No mismatch is simulated, so the V_SW error shows only the systematic part.
