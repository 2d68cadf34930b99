# Buffer

The buffer is two bulk-driven super source followers in parallel, a PMOS half for the upper part of the range and an NMOS half for the lower part, with a current switch that hands the bias from one half to the other as OUT crosses V_SW. Each half has a quasi-floating-gate (QFG) output device for class-AB drive and a feedback device that closes its follower loop. The schematic is `cells/buffer/buffer.sch`, written by `cells/buffer/schematic.tcl` from its device table, and the symbol `cells/buffer/buffer.sym`.

| port | role |
|---|---|
| IN | input, drives the follower wells only |
| OUT | output |
| IREF | bias current from one leg of the bias block, sourced into the buffer (1.50 uA at tt); it is the tail of the current switch |
| VSW | switch voltage from the bias block, VDD/2, drives a gate only |
| VDD, VSS | 3.3 V supply and ground |

## Circuit

### Current switch and references

The I_REF leg is the tail of the current switch itself. A PMOS pair of 20/1 um, each source through 80 kOhm of rppd (310.64 squares in 8 segments), compares OUT (MSWA) with V_SW (MSWB), and the pair's NWell sits on the tail. MSWB's drain feeds the P share diode MNPS and MSWA's the N share diode MNNS. A fixed u/4 of standby (MPSSP, MPSSN) enters each share diode, so an idle half keeps about 1/16 of its currents and its mirror gates stay near their working levels. A half at its full share carries one unit u = I_B / 4 (0.4125 uA at tt) in a 5/10 um stacked finger, and every branch of a half mirrors its share, so all of a half's currents scale alike during the hand-over.

The returns need currents that do not follow the switch. One short device on each share diode (MNSP, MNSN) feeds the PMOS diode MPR, and the two shares add up to I_REF whatever the switch does. MPR and the NMOS diode MNR behind it are the fixed references of the return devices.

Mirrors whose ratio sets a matched pair (the follower and replica sinks, the N X-node and replica sources) are stacked fingers of 5/10 um. References, diodes, cut devices and support legs are single short devices of the same W/L at L = 5 um, which keeps the gate area on the share nodes small, so an idle half wakes quickly.

### P half (upper range)

| device | W/L (um) | role |
|---|---|---|
| MPF, MPRP | 8/1 | follower (NWell on IN) and replica (NWell on OUT, diode-connected on GP) |
| XSINKP | pair_nmos_sink, 4 x 5/10 stacked each | 4u into the follower (XP) and the replica (GP) |
| MPCXP, MPCGP | 0.39/5 | 5u/16 of the N share into XP and GP, which cuts both while the N half works |
| RXP | 787.68 squares of rppd, 16 segments | X node's DC resistance, XP to the hold diode |
| MNHP, MPHP | 2/0.5, 1.25/5 | hold diode at u of the P share, which sets XP's level |
| MNFBP, MNSWP | 8/0.5 each | feedback device (gate XP) and its series switch, gate VCP |
| MNCP1, MNCP2 | 1/0.5 each | VCP stack, fed with u of the P share (MPCP) less 5u/64 of the N share (MNVCP, 0.39/20) |
| MPQP, MPQBP | 44/0.5, 11/0.5 | QFG pull-up and its bias diode, fed with 3u of the P share (MNQBP) |
| XRLP, XCBP | res_large, cap_bat | R_LARGE from the QFG gate QP to QBP, C_BAT from XP to QP (its NWell on QP) |
| MNRTP | 0.964/5 | return sink on OUT, 12u of the standby fraction, fixed |

### N half (lower range)

| device | W/L (um) | role |
|---|---|---|
| XNF | pair_nmos_follower, 4 x 3.5/2 each | follower (p-well on IN, drain XN) and replica (p-well on OUT, drain DRN), gates on GN, isolation ISO |
| MNNP, MPND | 5/5 each | the N share into the PMOS diode NPD, 4u at the full share |
| MPXN and MPXH, MPDR and MPDH, MPDK | 4 x 5/10 and 2.5/10 stacked, the same, 2.5/10 stacked | 4.5u into XN, 5u into DRN |
| MNCXN, MNCGN, MPCDN | 0.44/5, 0.79/5, 0.35/5 | 45u/128 of the P share out of XN, 81u/128 out of GN, 9u/32 into DRN |
| MPK, MPKB, MPXC, MNXC | 1/1, 1/1, 2/0.5, 0.625/5 | drain fix: MPXC copies XN's level to XC at u/2 of the N share, MPKB sets VBK one V_SG below it, and MPK passes DRN's surplus into GN, so DRN sits at XC |
| MNKN | 0.625/5 | u/2 of the N share out of GN |
| RXN | 760 squares of rppd, 16 segments | X node's DC resistance, XN to the hold diode |
| MPHN, MNHN | 4/0.5, 1.25/5 | hold diode at u of the N share |
| MPFBN, MPSWN | 16/0.5 each | feedback device (gate XN) and its series switch, gate VCN |
| MPCN1, MPCN2 | 2/0.5 each | VCN stack, fed with u of the N share (MNCN) less 5u/64 of the P share (MPVCN, 0.39/20) |
| MNQN, MNQBN | 24/1.2, 3.69/1.2 | QFG pull-down at 13u and its bias diode, fed with 2u of the N share (MPQBN) |
| XRLN, XCBN | res_large, cap_bat | R_LARGE from QN to QBN, C_BAT from QN to XN (its NWell on XN) |
| MPRTN | 0.964/5 | return source into OUT, 12u of the standby fraction, fixed |
| MPISO1, MPISO2 | 2/1 each | antiparallel diode-connected PMOS from ISO to VDD, in ISO's NWell, the isolation's pseudo-resistor |

The P follower pair is drawn from kit devices at the sizing's 8/1 um. The primitive pair_pmos_follower is still 4/2 um and is not used here.

### Normal operation

A working half holds OUT at IN through its follower loop. Its X node sits at the hold diode's level, and any difference between the follower's and the sink's current flows through R_X into the hold diode, so the loop has a finite DC gain and two working halves can't fight without bound. The feedback device takes the current that OUT does not need, and the QFG device supplies the rest, 2 I_B + I_FB with I_FB = 4u: 12u in the P half (I_B = 4u) and 13u in the N half (I_B = 4.5u).

The N half's followers carry 4.5u where the P half's carry 4u, because the N loop's bandwidth is the least at the smallest I_REF (ff_cold_rwcs), where the N follower's body factor is also at its lowest. The extra follower current is paid by the N QFG bias leg, which carries 2u where the P half's carries 3u, so the static current does not change.

The N replica's drain DRN is held at a copy of XN's level (the drain fix of design review R2). The replica's source gives 5u, MPK takes u/2 out of DRN through its V_SG below XC and passes it into GN, and the loop through GN sets the shared gate so that the replica carries the remaining 4.5u.

### Idle half and hand-over

While a half is idle its share falls to the standby fraction:
- its followers and replica carry almost nothing, and the cut currents (5u/16 of the other share) pull the P gates up and the N gates down, so neither follower conducts with its well forward biased near the rails
- its hold diode carries the standby share of u, so its X node sits at the feedback device's level for that share, about 0.1 V from the working level, and its QFG gate sits a standby step below its working level, so C_BAT keeps nearly its working charge
- its series switch is cut, because the stack's feed falls below the pull on VCP or VCN at about the followers' cut share
- its QFG device carries 12u of the standby fraction, and the return device on OUT takes that current back

Because the hold, QFG bias and feedback all follow the share, a half's feedback current follows its share through the hand-over, and the two loops do not fight there.

## Testbenches

Every testbench feeds the buffer from the bias block's schematic on its own supply VDDB (one leg as IREF, the other three held at 1.65 V), and loads the kit's well junctions of the followers, replicas, isolation and both C_BATs through the config's `[spice] include`. `benches/buffer/wells.tcl` sizes C_BAT's well from the built cap_bat (`benches/buffer/drawn_well.py`) and the followers' wells from the hand analysis's outlines. Each deck includes the operating point's starting guesses, `benches/buffer/nodeset.sp` (written by `benches/buffer/nodeset.tcl`).

The ac_drawn bench runs the ac bench's stimulus and measures on the drawn parts, until the buffer itself is drawn: the buffer's schematic over the views of pair_nmos_sink, pair_nmos_follower, cap_bat and res_large that `signoff extract` gives, fed from the extracted bias block, with the starting guesses on the nets those views keep (`benches/buffer/drawn_parts.tcl`, `make drawn`). Its own rows bandwidth_drawn_parts and peaking_drawn_parts hold the locked bandwidth and peaking limits at 10 pF. The slew_drawn bench runs the slew bench's steps on the same views, and its own rows slew_rise_drawn_parts and slew_fall_drawn_parts hold the locked 5 V/us on each edge. The extracted sub-cells add drain junctions and wiring at the X nodes that the schematic leaves out, and a wire beside an X node that follows OUT (the sink's DR is the replica gate GP) counts with the X node's gain to OUT.

| bench | figures |
|---|---|
| static | idd_max_ua over IN from 3.2 V down to 0.1 V (VDD current plus the I_REF leg), both feedback devices' largest currents |
| offset | offset_max_mv over 3.1 V down to 0.2 V, offset_low_mv and offset_high_mv at 0.1 V and 3.2 V, OUT - IN at 0.2 V and 3.1 V, the idle half's current into OUT at 0.2 V (P) and 3.1 V (N) |
| ac | bw_mhz, peaking_db and the loop gain's crossover_mhz at IN 0.3 V, 1.65 V and 3.0 V with 10 pF and 47 pF |
| ac_drawn | the same at 10 pF on the drawn parts |
| slew_drawn | sr_rise and sr_fall as the slew bench, on the drawn parts |
| slew | sr_rise and sr_fall between 0.49 V and 2.81 V for 0.2 V to 3.1 V steps through 100 kOhm, the charge drawn from IN, XP, XN, both QFG gates, the isolation node and the pull-up and pull-down peaks |
| thd | thd_db of harmonics 2 to 9 for 2 Vpp at 100 kHz around 1.65 V, with 47 pF and 68 pF, over ten whole periods after five; both QFG gates' extremes; thd_own_db and thd_fft_diff_db from our own DFT of the same record |
| cin | cin_ff, the time constant of a 100 mV step through 100 kOhm at IN 0.3 V, 1.65 V and 3.0 V over 100 kOhm, with 10 pF on OUT; printed only once IN has settled to 0.1 % of the step |
| psrr | psrr_db at 100 kHz with the ripple on VDD and the bias block's VDDB together, psrr_vdd_db with it on VDD alone, IN at 0.3 V, 1.65 V and 3.0 V, 10 pF |
| noise | vn_out_uv, the output noise from 100 Hz to 4 MHz with IN at 1.65 V from an ideal source and 10 pF, the bias block's noise included |

The loop gain T comes from the closed loop H as T = H / (1 - H), because the followers take IN - OUT at their bulks. The offset, static and slew benches read device currents (@n...[ids]), which the extracted netlist will name differently.

## Figures on the schematic

From `signoff run signoff/buffer.toml` of 2026-12-26 on the schematic as committed with these notes (nominal runs; the mismatch columns from the 40 fixed-seed samples of each corner, mean + 3 sigma for offset and the greatest sample for static current). Bandwidth and peaking are at 10 pF; the 47 pF cases give 1.31 MHz to 1.83 MHz and at most 0.07 dB of peaking.

| corner | static (uA) | static, samples (uA) | bandwidth 0.3 / 1.65 / 3.0 V (MHz) | peaking 0.3 / 1.65 / 3.0 V (dB) | slew rise / fall (V/us) | OUT - IN at 0.2 / 3.1 V (mV) | offset, mean + 3 sigma (mV) |
|---|---|---|---|---|---|---|---|
| tt | 13.10 | 14.04 | 4.72 / 4.90 / 5.20 | 2.72 / 2.37 / 1.81 | 6.34 / 4.56 | 11.54 / -9.04 | 32.0 |
| ss_hot | 15.00 | 15.81 | 4.65 / 4.73 / 5.31 | 2.87 / 2.49 / 2.09 | 5.71 / 4.25 | 11.59 / -7.57 | 28.5 |
| ff_cold | 12.05 | 13.11 | 4.73 / 5.23 / 5.42 | 2.42 / 2.03 / 1.47 | 6.71 / 4.94 | 14.37 / -7.80 | 37.8 |
| ss_hot_rbcs | 18.70 | 19.65 | 5.31 / 5.42 / 5.90 | 2.72 / 2.36 / 1.88 | 6.36 / 4.53 | 12.30 / -9.68 | 29.7 |
| ff_cold_rwcs | 9.67 | 10.57 | 4.14 / 4.57 / 4.75 | 2.57 / 2.24 / 1.65 | 5.79 / 4.48 | 13.59 / -7.66 | 37.2 |
| sf | 13.13 | 14.07 | 4.72 / 4.91 / 5.21 | 2.70 / 2.37 / 1.83 | 6.48 / 4.52 | 11.36 / -9.10 | 31.8 |
| fs | 13.08 | 14.02 | 4.72 / 4.90 / 5.19 | 2.75 / 2.37 / 1.77 | 6.14 / 4.56 | 11.67 / -8.99 | 32.2 |
| limit | 20 | 20 | 4 | 3 | 5 | | 25 |

Static current (nominal and with mismatch), bandwidth, peaking and slew_rise meet their rows at every corner. slew_fall misses at every corner, and the offset row misses at every corner: offset_max_mv has a sigma of 4.9 mV to 6.6 mV over the corners on a mean of 13.9 mV to 18.2 mV, of which the nominal OUT - IN at the range's ends is 7.6 mV to 14.4 mV. Every one of the 280 offset samples and 280 static samples reached its operating point.

The slew bench's falling step comes 20 us after its rising one. The slew_rest bench (own row slew_fall_from_rest) takes the same step with the buffer at rest at 3.1 V, and gives 1.65 V/us (ss_hot_rbcs) to 4.49 V/us (ff_cold), 3.98 V/us at tt (a second `signoff run` of 2026-12-26 on the same schematic, with every other figure as above). The idle N half's shared gate GN sits lower at rest than just before the slew bench's falling step (the slew bench's gn_before_fall): 1.10 V against 2.18 V at ss_hot_rbcs and 2.15 V against 2.64 V at ss_hot, so the N half has further to wake. At tt GN is 3.16 V in both, and what makes the fall from rest slower there (3.98 V/us against 4.56 V/us) is not traced yet.

The ac_drawn and slew_drawn benches, in the same run, give these figures on the drawn parts at 10 pF.

| corner | bandwidth 0.3 / 1.65 / 3.0 V (MHz) | peaking 0.3 / 1.65 / 3.0 V (dB) | slew rise / fall (V/us) |
|---|---|---|---|
| tt | 4.63 / 4.68 / 4.89 | 2.66 / 2.20 / 1.84 | 5.56 / 4.77 |
| ss_hot | 4.57 / 4.51 / 4.99 | 2.80 / 2.33 / 2.11 | 5.29 / 4.39 |
| ff_cold | 4.64 / 4.97 / 5.09 | 2.35 / 1.88 / 1.49 | 5.70 / 5.27 |
| ss_hot_rbcs | 5.22 / 5.18 / 5.56 | 2.67 / 2.20 / 1.91 | 5.94 / 4.66 |
| ff_cold_rwcs | 4.06 / 4.34 / 4.45 | 2.49 / 2.07 / 1.68 | 4.84 / 4.83 |
| sf | 4.63 / 4.68 / 4.90 | 2.63 / 2.20 / 1.86 | 5.70 / 4.71 |
| fs | 4.63 / 4.67 / 4.88 | 2.68 / 2.20 / 1.80 | 5.40 / 4.78 |
| limit | 4 | 3 | 5 |

With the drawn parts slew_rise misses at ff_cold_rwcs (own row slew_rise_drawn_parts), so the locked row stands open for the layout on more than its drawing, and slew_fall meets 5 V/us only at ff_cold (own row slew_fall_drawn_parts).

The slew bench also prints the nodes of the second review's case 2 and of the review of the changed plan's C3 (same run). The P QFG gate swings between 2.34 V and 5.07 V over the corners and the N QFG gate between -1.53 V and 1.05 V; no junction sits on either, as C3 asked. The isolation node rises to 4.06 V to 4.16 V on the steps and stays at or above 2.71 V. The pull-up peak is 54 uA (ss_hot) to 207 uA (ff_cold), the pull-down peak 19.9 uA (ss_hot_rbcs) to 46.2 uA (ff_cold). The step source gives 0.69 pC to 2.02 pC in each edge's first 5 us.

`make mc` runs the offset bench on 300 fixed-seed samples at tt, outside CI. Its run of 2026-12-26 on the schematic of these notes gave a mean of 15.24 mV and a sigma of 5.16 mV for offset_max_mv, so mean + 3 sigma is 30.71 mV against 32.0 mV from the 40 samples of the signoff run; the greatest sample reads 35.15 mV, and every sample reached its operating point without ngspice's transient fallback. `make mc` ends in an error because the row misses.

### Sweep direction

The static and offset benches sweep IN from 3.2 V down to 0.1 V. Started at 0.1 V, the sweep's first point found no operating point in some mismatch samples after gmin and source stepping, ngspice's transient fallback left a false state, and the sweep followed it (119 uA of static current at ff_cold sample 2, against 12.06 uA on the same sample swept down). Swept down, every sample of both benches reaches its operating point without the fallback.

### Hand-over step

The offset sweep at tt, printed at every point, shows OUT - IN rising by 2.2 mV within the one 20 mV step from IN = 2.04 V to 2.02 V, where the N half's series switch is cut (VCN at 2.70 V). At ff_cold (nominal) it is 2.7 mV within the step to 1.92 V (both from the nominal offset decks of the signoff run above, rerun with the sweep printed). The step is inside the offset row's figure, but a step in the transfer curve is distortion, so the thd bench judges it (pending row `own:review:handover_step`).

### Distortion

The thd bench records OUT over ten whole periods on a grid of 8192 points, so the harmonics fall on whole bins of ngspice's fft with no window. Its post script (`benches/buffer/thd_fft.tcl`) takes its own DFT of the same record and fails the run if the two figures differ by more than 1 dB; on the buffer they agree to better than 1e-8 dB in signoff's runs (ngspice labels the bins by the record's span less one step, so the deck prints bin_hz as 10001 Hz while the harmonics lie on bins 10 to 90), and on a stand-in with known harmonics both read the hand figure within 0.05 dB (tests/cases/thd_fft.tcl).

| corner | THD 47 pF (dB) | THD 68 pF (dB) |
|---|---|---|
| tt | -35.79 | -33.49 |
| ss_hot_rbcs | -35.60 | -32.92 |
| all seven | -36.06 to -35.60 | -33.93 to -32.92 |
| limit | -40 | -40 (stretch) |

The figures are from the signoff run of 2026-12-26 above, and the 40 mismatch samples at tt give -38.15 dB to -33.93 dB (own row thd_47p_mismatch). The row misses at every corner. On the schematic of 2026-12-25 (C_BAT at 2 pF, as now, with R_X(N) at 931.2 squares and the N followers at 4u), the third harmonic led at tt at -38.9 dB, then the second at -43.0 dB and the fifth at -45.6 dB, and OUT fell short of both peaks by some 37 mV, because the idle half's QFG device still conducted there (5.5 uA in the N half at the upper peak). As a half goes idle its X node moves by some 0.25 V to its hold level, and C_BAT carries that step onto the QFG gate in the direction that turns the device on. The standby step that should turn it down reaches the gate only through R_LARGE. The three attempts on the row are in doc/sizing_attempts.md.

### Supply rejection and noise

Both are stretch rows, and both miss at every corner. The figures are from the signoff run of 2026-12-26 above.

| corner | psrr_db at 0.3 / 1.65 / 3.0 V (dB) | psrr_vdd_db at 0.3 / 1.65 / 3.0 V (dB) | vn_out_uv (uV) |
|---|---|---|---|
| tt | 14.15 / 29.30 / 13.29 | 14.15 / 41.41 / 13.29 | 229.5 |
| ss_hot | 15.13 / 28.84 / 14.56 | 15.12 / 39.28 / 14.56 | 255.6 |
| ff_cold | 13.56 / 27.46 / 12.22 | 13.56 / 39.05 / 12.22 | 201.4 |
| ss_hot_rbcs | 14.97 / 28.66 / 14.17 | 14.96 / 40.49 / 14.17 | 237.0 |
| ff_cold_rwcs | 13.75 / 28.83 / 12.35 | 13.74 / 39.81 / 12.34 | 216.3 |
| sf | 14.19 / 28.81 / 13.32 | 14.18 / 40.80 / 13.32 | 229.4 |
| fs | 14.12 / 29.84 / 13.23 | 14.11 / 41.62 / 13.23 | 229.6 |
| limit (stretch) | at least 40 | | at most 150 |

Below the R_LARGE C_BAT corner (about 16 kHz) each QFG gate sits on its bias diode, on the QFG device's own rail. At 100 kHz C_BAT holds the QFG gate on its X node instead. XP is held from VSS and XN from VDD, so in both halves the ripple lands on the QFG device's gate drive, and the loop takes it back only through gmb R_X, so v_out / v_dd is about c gm_Q / (gmb R_X (c gm_Q + gm_FB)) with c = C_BAT / (C_BAT + C_gg). On the schematic of 2026-12-25 (C_BAT at 2 pF as now, c of 0.94, R_X(N) at 931.2 squares) this hand figure gave 12.5 dB for the P half at 3.0 V and 13.2 dB for the N half at 0.3 V at tt, against 13.3 dB and 14.7 dB simulated; it is not recomputed for the present sizes. At 1.65 V the halves push against each other, and the residual (41.41 dB at tt with VDD alone) is not traced. With VDDB rippled too, V_SW carries half the ripple and moves the hand-over, so psrr_db falls to 29.30 dB at tt.

The noise is mostly the channel noise of the bulk-driven followers and replicas and of the current sources on their drains, referred to IN through the follower's small gmb. On the schematic of 2026-12-25, 2qI per device in weak inversion gave 154 nV/rtHz for the P half and 183 nV/rtHz for the N half, 120 nV/rtHz for the two at 1.65 V, and 240 uV flat to 4 MHz against 230.9 uV simulated at tt, where the closed loop lifted the density to 1.28 times near 2.5 MHz, so that 79 % of the power lay between 1 MHz and 4 MHz. The schematic of these notes gives 229.5 uV at tt.

### Input capacitance

The cin bench steps the source 100 mV up through 100 kOhm with a 200 ps edge and takes the time from the edge's midpoint to 63.2 % of the step at IN, between IN's own levels before the step and 2 us after it. The figures are from the signoff run of 2026-12-26 above, beside the totals of the hand analysis (section Input capacitance (R1) of doc/hand_analysis.md), which hold 5 fF of routing that the schematic has not.

| corner | 0.3 V (fF) | 1.65 V (fF) | 3.0 V (fF) | hand at 0.3 / 1.65 / 3.0 V (fF) |
|---|---|---|---|---|
| tt | 121.7 | 115.5 | 111.3 | 98.3 / 94.1 / 92.8 |
| ss_hot | 124.9 | 119.1 | 133.3 | 101.5 / 96.2 / 95.4 |
| ff_cold | 117.3 | 110.9 | 108.7 | 93.9 / 90.6 / 89.1 |
| ss_hot_rbcs | 125.2 | 119.7 | 143.2 | 101.7 / 96.5 / 95.5 |
| ff_cold_rwcs | 117.0 | 110.6 | 108.7 | 93.6 / 90.3 / 88.9 |
| sf | 121.8 | 115.7 | 111.3 | 98.3 / 94.1 / 92.8 |
| fs | 121.6 | 115.4 | 111.4 | 98.4 / 94.1 / 92.8 |
| limit | 100 | 100 | 100 | |

The row misses at all 21 points. The schematic reads 20 % to 25 % above the hand totals, and 40 % to 50 % above at ss_hot and ss_hot_rbcs at 3.0 V. Operating points of the decks of the schematic of 2026-12-25 at tt, summed part by part on IN, named the differences:
- The hand sum leaves out the two dummies of pair_nmos_follower (XM9 and XM10, 3.5/2 um), whose bulk is IN. They added 22.4 fF to 23.6 fF, most of the gap.
- The hand analysis runs the idle follower at its standby share, but the schematic holds it further off, so its bulk sees more of the gate: at 0.3 V the P follower gave 24.8 fF against 17.8 fF, and at 3.0 V the four N fingers 44.4 fF against 39.3 fF.
- At ss_hot_rbcs and 3.0 V, GN sat 1.37 V below OUT (against 2.67 V at ss_hot), each N finger gave 29.2 fF against 15.4 fF, and OUT overshot the step by 38 mV.

The wells in those sums agree with the hand figures within 0.3 fF. The well-junction script's capacitance is compared with a hand sum of area and perimeter from the kit's diode parameters in tests/cases/buffer_cin.tcl: the p-well to isolation junction gives 104.052 fF at 0 V and 69.526 fF at 1.65 V of reverse bias, the isolation to substrate 39.081 fF and 25.022 fF, and the P follower's NWell 23.540 fF and 15.359 fF, ngspice and the hand sum agreeing to about six digits.

### Supply crossings

`make crossings` (outside CI, 2026-12-26) runs the benches nominal on the schematic at the crossings, from a configuration that benches/crossings.tcl writes with the locked rows and the crossings in place of the corners. The slow cold crossing is ss at -40 C with resistors and capacitors wcs at 3.3 V, the fast hot one ff at 125 C with bcs at 3.0 V, and the passives against the transistors are ss at -40 C with bcs and ff at 125 C with wcs, both at 3.3 V.

| crossing | benches | met | missed |
|---|---|---|---|
| slow cold | bias startup, buffer slew and ac | bias start-up with both ramps at 3.0 V and 3.3 V (1.15 us and 1.01 us, ratio 1.0000), bandwidth 4.10 MHz at 0.3 V, peaking 2.63 dB, slew_rise 5.31 V/us | slew_fall 3.98 V/us |
| fast hot, 3.0 V | static, offset, slew | static 18.49 uA, slew_fall 5.42 V/us, OUT - IN 10.8 mV at 0.2 V | slew_rise 0.36 V/us and OUT - IN -147.2 mV at 3.1 V |
| ss_cold_rbcs | static, offset, slew | static 12.03 uA, nominal offset 15.6 mV, slew_rise 6.17 V/us | slew_fall 4.44 V/us |
| ff_hot_rwcs | static, offset, slew | static 15.00 uA, nominal offset 10.3 mV, slew 5.98 V/us rising and 5.58 V/us falling | |

The fast hot misses are of the benches' absolute levels: the slew step ends at 3.1 V and the offset sweep at 3.2 V, above the 3.0 V supply, so OUT can't follow there. The misses stay in the pending row `own:crossings:slow_cold_fast_hot`.

## Hand analysis beside the schematic at tt

| figure | hand analysis | schematic | difference |
|---|---|---|---|
| static current (uA) | 11.25 | 13.10 | +16 % |
| bandwidth at 10 pF, P half (3.0 V) / N half (0.3 V) (MHz) | 4.45 / 4.77 | 5.20 / 4.72 | +17 % / -1 % |
| peaking at 10 pF, P / N (dB) | 2.33 / 2.50 | 1.81 / 2.72 | -22 % / +9 % |
| loop-gain crossover at 10 pF, P (3.0 V) / N (0.3 V) (MHz) | 2.75 / 2.97 | 3.29 / 3.00 | +20 % / +1 % |
| peak slew current, pull-up / pull-down (uA) | 208 / 264 or more (107 / 200 from standby) | 137 / 36 | -34 % / -86 % |
| offset sigma, P half at 3.1 V / N half at 0.2 V (mV) | 5.74 / 7.18 | 6.33 / 7.90 | +10 % / +10 % |

The schematic column is from the signoff run of 2026-12-26 above; the hand analysis is of the sizes in analysis/sizing.tcl, which differ from the schematic's as the next section lists.
- The static current is higher than the hand figure mainly because the feedback current is twice the sizing's (I_FB = 4u) and the hold diodes, switch references and drain fix add legs the hand sum did not hold.
- The P half's bandwidth and crossover are higher and its peaking lower because its QFG device is at L = 0.5 um, with less gate capacitance on X through C_BAT (R_X is 787.68 squares against the sizing's 700.16). The hand crossover is worked from the hand table's f0 and Q: its closed loop is f0^2 / (s^2 + s f0 / Q + f0^2), so the loop gain H / (1 - H) is f0^2 / (s (s + f0 / Q)), which falls to 1 where f^2 = (sqrt(f0^4 / Q^4 + 4 f0^4) - f0^2 / Q^2) / 2 (3.28 MHz and Q 1.18 for P, 3.50 MHz and Q 1.22 for N). The ac bench takes the same H / (1 - H) from its closed loop, because the followers take IN - OUT at their bulks.
- The peak slew currents differ by more than 20 %, because the hand figure is the QFG device's current at a V_GS kicked by the whole X swing at once, while on the schematic an idle half wakes from its standby share and its X node starts about 0.1 V nearer the rail. The pull-down peak of 36 uA is reached only after the N half's gate GN has come back up, which is why slew_fall misses. Pending rows `buffer:spec:slew_fall/schematic` and `own:review:standby_keeps_class_ab` carry this.
- The offset sigmas are within 15 % of the hand figures, as the hand formula's 14 % to 16 % shortfall against Monte Carlo (own:analysis:offset_sigma_low) predicted.

## Changes from the sizing

Each change was made after the run named beside it, all on the schematic at the corners named.

| change | from analysis/sizing.tcl | on the schematic | run that called for it |
|---|---|---|---|
| feedback current | 0.825 uA (I_FB = 2u), feedback devices 4/0.5 and 8/0.5 um | 1.65 uA (4u), 8/0.5 and 16/0.5 um, series switches the same | ac at tt: bandwidth 3.63 MHz at 1.65 V and the offset's slope from the QFG devices' drain conductance |
| QFG bias legs | half the QFG device's area | a quarter in the P half (11/0.5 um at 3u); in the N half 3.69/1.2 um at 2u for 13u | static at ss_hot_rbcs: 20.2 uA; the N half's leg gave u to the N followers (next row) |
| N followers' current | I_B = 4u | 4.5u, the X source and the replica source a half finger longer, the N cut devices scaled with them | ac_drawn at ff_cold_rwcs: 3.79 MHz at 0.3 V, and ac at ss_hot: peaking 3.10 dB, with C_BAT's well as drawn |
| C_BAT | 2 pF, 453 um2 of gate | 2 pF, six fingers of 10/7.5 um in two rows (450 um2), NWell 725.2 um2 | kept: at 1 pF THD at 47 pF and slew_fall with the drawn parts lost more than a tenth (doc/sizing_attempts.md, section bandwidth and peaking) |
| P QFG device | 44/1 um | 44/0.5 um | ac at ff_cold_rwcs: bandwidth 3.74 MHz at 1.65 V |
| N QFG device | 24/1.2 um | 24/1.2 um, kept; at 24/0.6 um OUT - IN at 0.2 V reached 19 mV to 29 mV | offset at the seven corners |
| R_X | 700.16 and 719.84 squares | 787.68 (P) and 760 (N) squares | ac at ss_hot and ff_cold_rwcs: peaking 3.2 dB and bandwidth 3.98 MHz; the N half then 931.2 squares, and 760 squares for peaking at ss_hot with the changes above and C_BAT at 2 pF (3.23 dB at 864 squares) |
| hold legs | fixed u | u of the half's share | static sweep at tt: a 0.87 uA fight of the feedback devices and a 6.6 mV offset step at 1.36 V |
| share diodes | I_REF only | plus a standby u/4 | slew at tt: 1.49 V/us rising |
| QFG devices' standby | 1/16 of I_Q from a fixed leg | the share diode's standby fraction, so the leg scales with the share | the same change |

The P follower pair uses kit devices at the sizing's 8/1 um, because the primitive pair_pmos_follower is still 4/2 um (own:cells:pair_pmos_follower_size).
