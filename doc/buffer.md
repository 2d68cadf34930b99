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
| MPXN, MPDR, MPDK | 4 x 5/10 stacked, 4 x 5/10 stacked, 2.5/10 stacked | 4u into XN, 4.5u into DRN |
| MNCXN, MNCGN, MPCDN | 0.39/5, 0.70/5, 0.31/5 | 5u/16 of the P share out of XN, 9u/16 out of GN, u/4 into DRN |
| MPK, MPKB, MPXC, MNXC | 1/1, 1/1, 2/0.5, 0.625/5 | drain fix: MPXC copies XN's level to XC at u/2 of the N share, MPKB sets VBK one V_SG below it, and MPK passes DRN's surplus into GN, so DRN sits at XC |
| MNKN | 0.625/5 | u/2 of the N share out of GN |
| RXN | 809.92 squares of rppd, 16 segments | X node's DC resistance, XN to the hold diode |
| MPHN, MNHN | 4/0.5, 1.25/5 | hold diode at u of the N share |
| MPFBN, MPSWN | 16/0.5 each | feedback device (gate XN) and its series switch, gate VCN |
| MPCN1, MPCN2 | 2/0.5 each | VCN stack, fed with u of the N share (MNCN) less 5u/64 of the P share (MPVCN, 0.39/20) |
| MNQN, MNQBN | 24/1.2, 6/1.2 | QFG pull-down and its bias diode, fed with 3u of the N share (MPQBN) |
| XRLN, XCBN | res_large, cap_bat | R_LARGE from QN to QBN, C_BAT from QN to XN (its NWell on XN) |
| MPRTN | 0.964/5 | return source into OUT, 12u of the standby fraction, fixed |
| MPISO1, MPISO2 | 2/1 each | antiparallel diode-connected PMOS from ISO to VDD, in ISO's NWell, the isolation's pseudo-resistor |

The P follower pair is drawn from kit devices at the sizing's 8/1 um. The primitive pair_pmos_follower is still 4/2 um and is not used here.

### Normal operation

A working half holds OUT at IN through its follower loop. Its X node sits at the hold diode's level, and any difference between the follower's and the sink's current flows through R_X into the hold diode, so the loop has a finite DC gain and two working halves can't fight without bound. The feedback device takes the current that OUT does not need, and the QFG device, biased at 12u of its share, supplies the rest (2 I_B + I_FB with I_FB = 4u).

The N replica's drain DRN is held at a copy of XN's level (the drain fix of design review R2). The replica's source gives 4.5u, MPK takes u/2 out of DRN through its V_SG below XC and passes it into GN, and the loop through GN sets the shared gate so that the replica carries the remaining 4u.

### Idle half and hand-over

While a half is idle its share falls to the standby fraction:
- its followers and replica carry almost nothing, and the cut currents (5u/16 of the other share) pull the P gates up and the N gates down, so neither follower conducts with its well forward biased near the rails
- its hold diode carries the standby share of u, so its X node sits at the feedback device's level for that share, about 0.1 V from the working level, and its QFG gate sits a standby step below its working level, so C_BAT keeps nearly its working charge
- its series switch is cut, because the stack's feed falls below the pull on VCP or VCN at about the followers' cut share
- its QFG device carries 12u of the standby fraction, and the return device on OUT takes that current back

Because the hold, QFG bias and feedback all follow the share, a half's feedback current follows its share through the hand-over, and the two loops do not fight there.

## Testbenches

Every testbench feeds the buffer from the bias block's schematic on its own supply VDDB (one leg as IREF, the other three held at 1.65 V), and loads the kit's well junctions of the followers, replicas, isolation and both C_BATs (`benches/buffer/wells.tcl`, on the hand analysis's outlines) and the operating point's starting guesses (`benches/buffer/nodeset.tcl`), both through the config's `[spice] include`.

| bench | figures |
|---|---|
| static | idd_max_ua over IN from 0.1 V to 3.2 V (VDD current plus the I_REF leg), both feedback devices' largest currents |
| offset | offset_max_mv over 0.2 V to 3.1 V, offset_low_mv and offset_high_mv at 0.1 V and 3.2 V, OUT - IN at 0.2 V and 3.1 V, the idle half's current into OUT at 0.2 V (P) and 3.1 V (N) |
| ac | bw_mhz, peaking_db and the loop gain's crossover_mhz at IN 0.3 V, 1.65 V and 3.0 V with 10 pF and 47 pF |
| slew | sr_rise and sr_fall between 0.49 V and 2.81 V for 0.2 V to 3.1 V steps through 100 kOhm, the charge drawn from IN, XP, XN, both QFG gates, the isolation node and the pull-up and pull-down peaks |
| thd | thd_db of harmonics 2 to 9 for 2 Vpp at 100 kHz around 1.65 V, with 47 pF and 68 pF, over ten whole periods after five; both QFG gates' extremes; thd_own_db and thd_fft_diff_db from our own DFT of the same record |
| cin | cin_ff, the time constant of a 100 mV step through 100 kOhm at IN 0.3 V, 1.65 V and 3.0 V over 100 kOhm, with 10 pF on OUT; printed only once IN has settled to 0.1 % of the step |
| psrr | psrr_db at 100 kHz with the ripple on VDD and the bias block's VDDB together, psrr_vdd_db with it on VDD alone, IN at 0.3 V, 1.65 V and 3.0 V, 10 pF |
| noise | vn_out_uv, the output noise from 100 Hz to 4 MHz with IN at 1.65 V from an ideal source and 10 pF, the bias block's noise included |

The loop gain T comes from the closed loop H as T = H / (1 - H), because the followers take IN - OUT at their bulks. The offset, static and slew benches read device currents (@n...[ids]), which the extracted netlist will name differently.

## Figures on the schematic

From `signoff run signoff/buffer.toml` at commit d99ceec (nominal runs; the mismatch columns from the 40 fixed-seed samples of each corner, mean + 3 sigma for offset and the greatest sample for static current). The nominal figures are the same as in the clean-clone `.ci/run` at commit 8696063, which had the same schematic. Bandwidth and peaking are at 10 pF; the 47 pF cases give 1.30 MHz to 1.78 MHz and at most 0.07 dB of peaking.

| corner | static (uA) | static, samples (uA) | bandwidth 0.3 / 1.65 / 3.0 V (MHz) | peaking 0.3 / 1.65 / 3.0 V (dB) | slew rise / fall (V/us) | OUT - IN at 0.2 / 3.1 V (mV) | offset, mean + 3 sigma (mV) |
|---|---|---|---|---|---|---|---|
| tt | 13.16 | 14.21 | 4.57 / 4.85 / 5.31 | 2.82 / 2.23 / 1.68 | 6.43 / 4.59 | 10.29 / -8.55 | 31.2 |
| ss_hot | 15.02 | 15.93 | 4.46 / 4.64 / 5.36 | 2.99 / 2.38 / 1.98 | 5.77 / 4.27 | 10.65 / -7.86 | 27.6 |
| ff_cold | 12.12 | 13.32 | 4.61 / 5.18 / 5.53 | 2.51 / 1.90 / 1.35 | 6.80 / 4.97 | 12.55 / -7.18 | 36.0 |
| ss_hot_rbcs | 18.72 | 19.79 | 5.10 / 5.32 / 5.96 | 2.84 / 2.27 / 1.78 | 6.43 / 4.55 | 11.36 / -9.68 | 28.8 |
| ff_cold_rwcs | 9.72 | 10.75 | 4.03 / 4.52 / 4.85 | 2.66 / 2.09 / 1.52 | 5.87 / 4.52 | 11.99 / -7.06 | 35.2 from 39 samples; sample 27 has no operating point |
| sf | 13.18 | 14.23 | 4.57 / 4.85 / 5.32 | 2.80 / 2.24 / 1.71 | 6.57 / 4.56 | 10.13 / -8.59 | 31.0 |
| fs | 13.13 | 14.19 | 4.57 / 4.84 / 5.30 | 2.84 / 2.23 / 1.63 | 6.24 / 4.57 | 10.41 / -8.52 | 31.4 |
| limit | 20 | 20 | 4 | 3 | 5 | | 25 |

Static current (nominal and with mismatch), bandwidth, peaking and slew_rise meet their rows at every corner. slew_fall misses at every corner, and the offset row misses at every corner: the sigma is 4.5 mV to 6.0 mV over the corners on a mean of 14 mV to 18 mV, of which the nominal OUT - IN at the range's ends is 10.1 mV to 12.6 mV.

The slew bench also prints the nodes of the second review's case 2 and of the review of the changed plan's C3 (same run). The P QFG gate swings between 2.34 V and 5.08 V over the corners and the N QFG gate between -1.54 V and 1.05 V; no junction sits on either, as C3 asked. The isolation node rises to 4.05 V to 4.16 V on the steps and stays at or above 2.71 V. The pull-up peak is 53 uA (ss_hot) to 208 uA (ff_cold), the pull-down peak 18.7 uA (ss_hot_rbcs) to 45 uA (ff_cold). The step source gives 0.68 pC to 2.04 pC in each edge's first 5 us.

`make mc` runs the offset bench on 300 fixed-seed samples at tt, outside CI. Its run of 2026-12-25 (at the schematic of commit d99ceec) gave a mean of 14.44 mV and a sigma of 5.04 mV for offset_max_mv, so mean + 3 sigma is 29.56 mV against 31.2 mV from the 40 samples of CI; the greatest sample reads 37.03 mV, and every sample reached its operating point.

### False states of the DC sweeps

An earlier run (the clean-clone `.ci/run` at commit 8696063) gave three mismatch samples far from the others: 1446 uA of static current at ff_cold_rwcs sample 29, and offsets of 258 mV at ss_hot sample 1 and 395 mV at fs sample 40. Each was rerun alone from its run folder. With ngspice's default of 100 Newton iterations in place of the 1000 that the starting guesses then set, all three read like the rest: 8.76 uA, 11.12 mV and 13.96 mV. At ss_hot sample 1 the sweep printed at 1.12 V showed the false state: after gmin stepping the P QFG gate QP stood at 7.58 V against 2.89 V one point before, so R_LARGE, whose other end is the QFG bias diode's gate, had some 4.7 V across it and carried almost nothing, and OUT - IN swung between -258 mV and +218 mV over the next points; ngspice had warned of a singular matrix inside R_LARGE's rhigh segments. The starting guesses now leave Newton at 100 iterations (commit d99ceec), which also brought ff_cold_rwcs static sample 33 to an operating point and cut the buffer's signoff run from 11 min 21 s to 7 min 35 s on 8 cores.

One sample, ff_cold_rwcs sample 27 of the offset bench, still ends with no operating point: gmin stepping, source stepping and the transient fallback all fail at one sweep point. With `.option rshunt=1e12` (1 TOhm from every node to ground) it runs and reads 22.1 mV. The shunt is not kept in the benches, because it moves the nominal figures: at tt, OUT - IN at 3.1 V goes from -8.55 mV to -7.23 mV. Comparing the two operating points at IN = 3.1 V names the nodes that only leakage holds: VCNM in the idle N half's switch stack (117 mV apart), the isolation node (32 mV) and the stacked nodes of the P half's sink (12 mV), which move XP by 4.4 mV. That the P half's figure at 3.1 V rests on currents of some pA is a weakness of its own, named in the closing note of the schematic's issue and not yet traced further.

### Hand-over step

The static sweep at tt, printed at every point, shows OUT - IN falling by 3.0 mV between IN = 2.00 V and 2.04 V, where the N half's series switch is cut: its gate VCN runs from 2.30 V to 3.08 V, and FN goes to VDD. At ff_cold (nominal) it is 3.1 mV within one 20 mV step, from 1.92 V to 1.94 V, with VCN from 2.22 V to 2.92 V. In mismatch samples the step is sharper (3.8 mV within one 20 mV step at tt sample 36, with XP 12 mV lower after it), and ngspice needs gmin stepping there. The step is inside the offset row's figure, but a step in the transfer curve is distortion, so the thd bench of the buffer's remaining benches judges it (pending row `own:review:handover_step`).

### Distortion

The thd bench records OUT over ten whole periods on a grid of 8192 points, so the harmonics fall on whole bins of ngspice's fft with no window. Its post script (`benches/buffer/thd_fft.tcl`) takes its own DFT of the same record and fails the run if the two figures differ by more than 1 dB; on the buffer they agree to better than 1e-8 dB in signoff's runs (ngspice labels the bins by the record's span less one step, so the deck prints bin_hz as 10001 Hz while the harmonics lie on bins 10 to 90), and on a stand-in with known harmonics both read the hand figure within 0.05 dB (tests/cases/thd_fft.tcl).

| corner | THD 47 pF (dB) | THD 68 pF (dB) |
|---|---|---|
| tt | -36.15 | -33.91 |
| ss_hot_rbcs | -35.55 | -32.91 |
| all seven | -36.58 to -35.55 | -34.46 to -32.91 |
| limit | -40 | -40 (stretch) |

The figures are from `signoff sim signoff/buffer.toml thd cin --schematic` of 2026-12-25 on the decks as committed with them, and the 40 mismatch samples at tt give -37.92 dB to -33.58 dB (own row thd_47p_mismatch). The row misses at every corner. At tt the third harmonic leads at -38.9 dB, then the second at -43.0 dB and the fifth at -45.6 dB. OUT falls short of both peaks by some 37 mV, because the idle half's QFG device still conducts there (5.5 uA in the N half at the upper peak). As a half goes idle its X node moves by some 0.25 V to its hold level, and C_BAT carries that step onto the QFG gate in the direction that turns the device on. The standby step that should turn it down reaches the gate only through R_LARGE. The three attempts on the row are in doc/sizing_attempts.md.

### Supply rejection and noise

Both are stretch rows, and both miss at every corner. The figures are from `signoff sim signoff/buffer.toml psrr noise --schematic --samples 0` at the seven corners of 2026-12-25.

| corner | psrr_db at 0.3 / 1.65 / 3.0 V (dB) | psrr_vdd_db at 0.3 / 1.65 / 3.0 V (dB) | vn_out_uv (uV) |
|---|---|---|---|
| tt | 14.66 / 27.61 / 13.31 | 14.65 / 37.05 / 13.31 | 230.9 |
| ss_hot | 15.59 / 27.50 / 14.51 | 15.59 / 35.51 / 14.51 | 257.2 |
| ff_cold | 14.05 / 26.12 / 12.42 | 14.05 / 34.60 / 12.42 | 202.8 |
| ss_hot_rbcs | 15.47 / 27.13 / 14.13 | 15.46 / 35.70 / 14.13 | 239.4 |
| ff_cold_rwcs | 14.21 / 27.29 / 12.68 | 14.20 / 35.80 / 12.68 | 217.3 |
| sf | 14.71 / 27.19 / 13.34 | 14.70 / 36.16 / 13.34 | 231.0 |
| fs | 14.61 / 28.06 / 13.25 | 14.60 / 38.00 / 13.25 | 230.9 |
| limit (stretch) | at least 40 | | at most 150 |

Below the R_LARGE C_BAT corner (about 16 kHz) each QFG gate sits on its bias diode, on the QFG device's own rail, and the rejection is 41 dB to 60 dB at 1 Hz. At 100 kHz C_BAT holds the QFG gate on its X node instead. XP is held from VSS and XN from VDD, so in both halves the ripple lands on the QFG device's gate drive, and the loop takes it back only through gmb R_X. With c = C_BAT / (C_BAT + C_gg) of 0.94, v_out / v_dd = c gm_Q / (gmb R_X (c gm_Q + gm_FB)) gives 12.5 dB for the P half at 3.0 V and 13.2 dB for the N half at 0.3 V at tt, against 13.3 dB and 14.7 dB on the schematic. At 1.65 V the halves push against each other, and the residual (37.05 dB with VDD alone) is not traced. With VDDB rippled too, V_SW carries half the ripple and moves the hand-over, which alone leaves 29.7 dB, so psrr_db falls to 27.6 dB.

The noise is mostly the channel noise of the bulk-driven followers and replicas and of the current sources on their drains, referred to IN through the follower's small gmb. At 2qI per device in weak inversion this gives 154 nV/rtHz for the P half and 183 nV/rtHz for the N half, 120 nV/rtHz for the two at 1.65 V, and 240 uV flat to 4 MHz against 230.9 uV on the schematic at tt. On the schematic the closed loop lifts the density to 1.28 times near 2.5 MHz, so 79 % of the power lies between 1 MHz and 4 MHz.

### Input capacitance

The cin bench steps the source 100 mV up through 100 kOhm with a 200 ps edge and takes the time from the edge's midpoint to 63.2 % of the step at IN, between IN's own levels before the step and 2 us after it. The figures are from the same `signoff sim signoff/buffer.toml thd cin --schematic` run at the seven corners, beside the totals of the hand analysis (section Input capacitance (R1) of doc/hand_analysis.md), which hold 5 fF of routing that the schematic has not.

| corner | 0.3 V (fF) | 1.65 V (fF) | 3.0 V (fF) | hand at 0.3 / 1.65 / 3.0 V (fF) |
|---|---|---|---|---|
| tt | 121.7 | 115.3 | 111.3 | 98.3 / 94.1 / 92.8 |
| ss_hot | 124.9 | 118.9 | 116.1 | 101.5 / 96.2 / 95.4 |
| ff_cold | 117.3 | 110.8 | 108.7 | 93.9 / 90.6 / 89.1 |
| ss_hot_rbcs | 125.2 | 119.4 | 140.5 | 101.7 / 96.5 / 95.5 |
| ff_cold_rwcs | 116.9 | 110.4 | 108.7 | 93.6 / 90.3 / 88.9 |
| sf | 121.8 | 115.4 | 111.2 | 98.3 / 94.1 / 92.8 |
| fs | 121.6 | 115.2 | 111.4 | 98.4 / 94.1 / 92.8 |
| limit | 100 | 100 | 100 | |

The row misses at all 21 points. The schematic reads 20 % to 25 % above the hand totals, and 47 % above at ss_hot_rbcs and 3.0 V. Operating points of the same decks at tt, summed part by part on IN, name the differences:
- The hand sum leaves out the two dummies of pair_nmos_follower (XM9 and XM10, 3.5/2 um), whose bulk is IN. They add 22.4 fF to 23.6 fF, most of the gap.
- The hand analysis runs the idle follower at its standby share, but the schematic holds it further off, so its bulk sees more of the gate: at 0.3 V the P follower gives 24.8 fF against 17.8 fF, and at 3.0 V the four N fingers give 44.4 fF against 39.3 fF.
- At ss_hot_rbcs and 3.0 V, GN sits 1.37 V below OUT (against 2.67 V at ss_hot), each N finger gives 29.2 fF against 15.4 fF, and OUT overshoots the step by 38 mV.

The wells in those sums agree with the hand figures within 0.3 fF. The well-junction script's capacitance is compared with a hand sum of area and perimeter from the kit's diode parameters in tests/cases/buffer_cin.tcl: the p-well to isolation junction gives 104.052 fF at 0 V and 69.526 fF at 1.65 V of reverse bias, the isolation to substrate 39.081 fF and 25.022 fF, and the P follower's NWell 23.540 fF and 15.359 fF, ngspice and the hand sum agreeing to about six digits.

### Supply crossings

`make crossings` (outside CI, 2026-12-25) runs the benches nominal on the schematic at the crossings, from a configuration that benches/crossings.tcl writes with the locked rows and the crossings in place of the corners. The slow cold crossing is ss at -40 C with resistors and capacitors wcs at 3.3 V, the fast hot one ff at 125 C with bcs at 3.0 V, and the passives against the transistors are ss at -40 C with bcs and ff at 125 C with wcs, both at 3.3 V.

| crossing | benches | met | missed |
|---|---|---|---|
| slow cold | bias startup, buffer slew and ac | bias start-up with both ramps at 3.0 V and 3.3 V (1.15 us and 1.01 us, ratio 1.0000), peaking 2.67 dB, slew_rise 5.39 V/us | bandwidth 3.98 MHz at 0.3 V, slew_fall 3.99 V/us |
| fast hot, 3.0 V | static, offset, slew | static 18.51 uA, slew_fall 5.42 V/us, OUT - IN 9.9 mV at 0.2 V | slew_rise 0.42 V/us and OUT - IN -146.9 mV at 3.1 V |
| ss_cold_rbcs | static, offset, slew | static 12.11 uA, nominal offset 13.6 mV, slew_rise 6.26 V/us | slew_fall 4.44 V/us |
| ff_hot_rwcs | static, offset, slew | static 15.02 uA, nominal offset 9.4 mV, slew 6.01 V/us rising and 5.59 V/us falling | |

The fast hot misses are of the benches' absolute levels: the slew step ends at 3.1 V and the offset sweep at 3.2 V, above the 3.0 V supply, so OUT can't follow there. The misses stay in the pending row `own:crossings:slow_cold_fast_hot`.

## Hand analysis beside the schematic at tt

| figure | hand analysis | schematic | difference |
|---|---|---|---|
| static current (uA) | 11.25 | 13.16 | +17 % |
| bandwidth at 10 pF, P half (3.0 V) / N half (0.3 V) (MHz) | 4.45 / 4.77 | 5.31 / 4.57 | +19 % / -4 % |
| peaking at 10 pF, P / N (dB) | 2.33 / 2.50 | 1.68 / 2.82 | -28 % / +13 % |
| loop-gain crossover at 10 pF, P (3.0 V) / N (0.3 V) (MHz) | 2.75 / 2.97 | 3.36 / 2.92 | +22 % / -2 % |
| peak slew current, pull-up / pull-down (uA) | 208 / 264 or more (107 / 200 from standby) | 138 / 35 | -34 % / -87 % |
| offset sigma, P half at 3.1 V / N half at 0.2 V (mV) | 5.74 / 7.18 | 6.56 / 8.02 | +14 % / +12 % |

- The static current is higher than the hand figure mainly because the feedback current is twice the sizing's (I_FB = 4u) and the hold diodes, switch references and drain fix add legs the hand sum did not hold.
- The P half's bandwidth and crossover are higher and its peaking lower because its QFG device is at L = 0.5 um, with less gate capacitance on X through C_BAT (R_X is 787.68 squares against the sizing's 700.16). The hand crossover is worked from the hand table's f0 and Q: its closed loop is f0^2 / (s^2 + s f0 / Q + f0^2), so the loop gain H / (1 - H) is f0^2 / (s (s + f0 / Q)), which falls to 1 where f^2 = (sqrt(f0^4 / Q^4 + 4 f0^4) - f0^2 / Q^2) / 2 (3.28 MHz and Q 1.18 for P, 3.50 MHz and Q 1.22 for N). The ac bench takes the same H / (1 - H) from its closed loop, because the followers take IN - OUT at their bulks.
- The peak slew currents differ by more than 20 %, because the hand figure is the QFG device's current at a V_GS kicked by the whole X swing at once, while on the schematic an idle half wakes from its standby share and its X node starts about 0.1 V nearer the rail. The pull-down peak of 35 uA is reached only after the N half's gate GN has come back up, which is why slew_fall misses. Pending rows `buffer:spec:slew_fall/schematic` and `own:review:standby_keeps_class_ab` carry this.
- The offset sigmas are within 15 % of the hand figures, as the hand formula's 14 % to 16 % shortfall against Monte Carlo (own:analysis:offset_sigma_low) predicted.

## Changes from the sizing

Each change was made after the run named beside it, all on the schematic at the corners named.

| change | from analysis/sizing.tcl | on the schematic | run that called for it |
|---|---|---|---|
| feedback current | 0.825 uA (I_FB = 2u), feedback devices 4/0.5 and 8/0.5 um | 1.65 uA (4u), 8/0.5 and 16/0.5 um, series switches the same | ac at tt: bandwidth 3.63 MHz at 1.65 V and the offset's slope from the QFG devices' drain conductance |
| QFG bias legs | half the QFG device's area | a quarter (11/0.5 and 6/1.2 um at 3u) | static at ss_hot_rbcs: 20.2 uA |
| P QFG device | 44/1 um | 44/0.5 um | ac at ff_cold_rwcs: bandwidth 3.74 MHz at 1.65 V |
| N QFG device | 24/1.2 um | 24/1.2 um, kept; at 24/0.6 um OUT - IN at 0.2 V reached 19 mV to 29 mV | offset at the seven corners |
| R_X | 700.16 and 719.84 squares | 787.68 (P) and 931.2 (N) squares | ac at ss_hot and ff_cold_rwcs: peaking 3.2 dB and bandwidth 3.98 MHz |
| hold legs | fixed u | u of the half's share | static sweep at tt: a 0.87 uA fight of the feedback devices and a 6.6 mV offset step at 1.36 V |
| share diodes | I_REF only | plus a standby u/4 | slew at tt: 1.49 V/us rising |
| QFG devices' standby | 1/16 of I_Q from a fixed leg | the share diode's standby fraction, so the leg scales with the share | the same change |

The P follower pair uses kit devices at the sizing's 8/1 um, because the primitive pair_pmos_follower is still 4/2 um (own:cells:pair_pmos_follower_size).
