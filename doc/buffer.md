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
