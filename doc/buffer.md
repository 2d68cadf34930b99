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

### False states of the DC sweeps

An earlier run (the clean-clone `.ci/run` at commit 8696063) gave three mismatch samples far from the others: 1446 uA of static current at ff_cold_rwcs sample 29, and offsets of 258 mV at ss_hot sample 1 and 395 mV at fs sample 40. Each was rerun alone from its run folder. With ngspice's default of 100 Newton iterations in place of the 1000 that the starting guesses then set, all three read like the rest: 8.76 uA, 11.12 mV and 13.96 mV. At ss_hot sample 1 the sweep printed at 1.12 V showed the false state: after gmin stepping the P QFG gate QP stood at 7.58 V against 2.89 V one point before, so R_LARGE, whose other end is the QFG bias diode's gate, had some 4.7 V across it and carried almost nothing, and OUT - IN swung between -258 mV and +218 mV over the next points; ngspice had warned of a singular matrix inside R_LARGE's rhigh segments. The starting guesses now leave Newton at 100 iterations (commit d99ceec), which also brought ff_cold_rwcs static sample 33 to an operating point and cut the buffer's signoff run from 11 min 21 s to 7 min 35 s on 8 cores.

One sample, ff_cold_rwcs sample 27 of the offset bench, still ends with no operating point: gmin stepping, source stepping and the transient fallback all fail at one sweep point. With `.option rshunt=1e12` (1 TOhm from every node to ground) it runs and reads 22.1 mV. The shunt is not kept in the benches, because it moves the nominal figures: at tt, OUT - IN at 3.1 V goes from -8.55 mV to -7.23 mV. Comparing the two operating points at IN = 3.1 V names the nodes that only leakage holds: VCNM in the idle N half's switch stack (117 mV apart), the isolation node (32 mV) and the stacked nodes of the P half's sink (12 mV), which move XP by 4.4 mV. That the P half's figure at 3.1 V rests on currents of some pA is a weakness of its own, named in the closing note of the schematic's issue and not yet traced further.

### Hand-over step

The static sweep at tt, printed at every point, shows OUT - IN falling by 3.0 mV between IN = 2.00 V and 2.04 V, where the N half's series switch is cut: its gate VCN runs from 2.30 V to 3.08 V, and FN goes to VDD. At ff_cold (nominal) it is 3.1 mV within one 20 mV step, from 1.92 V to 1.94 V, with VCN from 2.22 V to 2.92 V. In mismatch samples the step is sharper (3.8 mV within one 20 mV step at tt sample 36, with XP 12 mV lower after it), and ngspice needs gmin stepping there. The step is inside the offset row's figure, but a step in the transfer curve is distortion, so the thd bench of the buffer's remaining benches judges it (pending row `own:review:handover_step`).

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
