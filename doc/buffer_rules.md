# Design notes for the buffer and bias still to build

The class-AB buffer and its beta-multiplier bias are not drawn yet. The rules below bind them when they are, and each one stands as a row of the pending list until the named bench or run shows it. No buffer or bias circuit has been simulated. The figures of the first sections are estimates from small arithmetic on the plan's own numbers; those of the hand analysis (doc/hand_analysis.md, from `make analysis`) come from ngspice operating points of single kit devices at every corner, and where a rule below quotes one it names that table.

## Well junctions in every buffer bench

Every buffer bench (static, ac, slew, thd, offset, cin, psrr and noise) adds the kit's junction models for all drawn wells:
- the follower wells and their isolation (isolbox for the isolated p-well, nBuLay and NWell)
- the replica wells
- the wells of C_BAT and of the compensation capacitors
- the NWell of every plain PMOS well that sits on a signal node

One script sizes them from the drawn wells of the layout under test, the same one the cin bench uses. For the schematic runs it takes C_BAT's well from the drawn cap_bat and the followers' well outlines that the hand analysis plans, because the buffer's own layout doesn't exist yet.

Magic extracts no well junctions, and C_BAT's well side loads X directly or through C_BAT. At about 50 fF it turns the budgeted 150 fF of C_X into 200 fF and takes 13 % off the bandwidth, and any well above about 23 fF already moves a 4.3 MHz result under the 4 MHz row. The isolation node that the slew bench prints moves only through the isolbox junctions. Its DC level behind the off-biased pseudo-resistor is set by junction leakage as well, so the static and offset benches need the models too.

Pending row `own:review:well_junctions_in_benches`. It clears when every buffer deck loads the junction include and our check fails a planted deck without it.

## Standby of an idle half

While the current switch holds a half off:
- its X node is held at its active quiescent level (XP at the feedback NMOS's V_GS, XN at VDD less the feedback PMOS's V_SG), from a diode leg matched to the feedback device at its quiescent current, so the level tracks the corner
- its QFG gate is held one standby step below its active bias level, so that the idle QFG device carries 1/16 of I_Q, from a bias leg at that fraction so the step tracks the corner
- inside the hand-over its two followers are scaled by the current switch to the same fraction; outside it they are cut, with their gates on the rail that turns them off
- a return device on OUT, mirrored from the same standby leg, takes the idle QFG device's standby current back (an NMOS sink for the idle P half, a PMOS source for the idle N half)
- its feedback device is cut by a series switch in its drain, driven by the current switch; in the working half the same switch is biased as a cascode, so the feedback device sits at the hold diode's V_DS

C_BAT then keeps its working charge, and after a hand-over the X node can still swing away from its quiescent level and kick the QFG device hard on. The rail clamp of the plan's first standby scheme is dropped. It leaves XP at VSS (or XN at VDD), where the X node has no room left to turn the QFG device on, so the pull-up falls back to a few uA (about 0.3 V/us into 10 pF). When the X node later rises to its quiescent level, C_BAT pushes the QFG device towards off for about 5 us. The hold legs and the idle QFG device's quiescent current count in the static budget.

The hand analysis (sections Peak output current and Offset) sets the standby fraction between two limits. Inside the hand-over the idle QFG device's current enters OUT, less the 2 I_B its scaled followers take back, so a net fraction of I_FB enters OUT, the working half's X node moves by ln(I_FB / (I_FB - f I_FB)) / (gm/I), and the loop reads that as 0.7 mV to 1.4 mV of offset at 1/16. A half that turns on mid-step starts from the standby level, so the step below bias costs peak current: at 1/16 the P QFG device of 44/1 um reaches 55.4 uA from standby at ss_hot, the least of the locked corners, against the 50 uA that slew at 10 pF needs (33.2 uA at the fast hot crossing, which is not a row).

Three rules come from the review of the changed plan (doc/design_review.rst). Near the rails the idle followers have no headroom to take current back: at OUT = 0.2 V the idle P half put 686 nA into OUT at tt in the reviewer's half-circuit, some 45 mV of N offset, so the return device takes it back and the followers are cut there (C1). The hold diode sits at V_DS = V_GS while the feedback device's drain is on OUT, 13 mV to 16 mV of P offset uncascoded, so the series switch is a cascode (C2). C_BAT's NWell would be driven below VSS on the N QFG node, so in the N half it sits on X_N (C3).

Pending rows `own:review:idle_return`, `own:review:feedback_cascode` and `own:review:cbat_well_side`, each until the offset and slew benches show it, with the idle half's current into OUT, the feedback device's V_DS and both QFG gates printed.

Pending row `own:review:standby_keeps_class_ab`. It clears on slew_rise and slew_fall at every corner through 100 kOhm, with XP, XN and both QFG gates printed, and on both static rows. A fault entry that puts the rail clamp back must fail both slew rows.

## THD on mismatch samples

The thd bench at 47 pF also runs on the 40 fixed-seed mismatch samples as an own row, `thd_47p_mismatch`, at tt with the -40 dB limit in every sample. It adds about 40 transients of 8 s to a CI run.

Mismatch puts the two halves' setpoints up to 30 mV apart (3 sigma), and at the hand-over that step alone is worth -41.7 dB at 2 Vpp. The nominal THD at 47 pF is therefore budgeted at -45 dB or better at every corner, which leaves room for the step when the two add in power. Forty samples seldom reach 3 sigma, so the budget comes from the hand analysis and the row checks it.

Pending row `own:review:thd_mismatch`. It clears when thd_47p_mismatch passes beside thd_47p.

## Drain-voltage fix of the NMOS follower

The hand analysis chooses between the two fixes by three criteria, at the slow cold crossing and at every corner:
- headroom up to V_SW + 0.5 V
- the follower's gain and the bandwidth row (4 MHz at 10 pF) with the fix in place
- the NMOS half's setpoint while the current switch scales its currents at 100 kHz

The cascode fix keeps the replica diode-connected, so its gate follows OUT at every frequency. The second fix (replica drain at a copy of the X-node level, shared gate set by a slow auxiliary loop) needs the shared gate coupled to OUT by a capacitor C_C, so the slow loop sets only the DC gate-source voltage. Above the loop's bandwidth the follower's gain is then gmb / (gmb + gm C_P / (C_C + C_P)), where C_P is the gate's capacitance to nodes that do not follow OUT. Without C_C this is 0.24 (-12 dB) and the gate lags OUT by volts on a large step. Because gm/gmb is about 3.1, a 1 % gain error asks for C_C of about 300 times C_P. C_C's well side is placed on OUT, because a well junction on the gate adds to C_P.

The slow loop also holds V_GS at its full-current value while the switch scales the half's currents. A tenfold drop would need about 80 mV less V_GS, which the loop then finds at the bulk as about 250 mV of setpoint shift. The second fix is chosen only if the hand analysis shows this shift inside the THD and static current budgets.

The hand analysis (section Drain voltage of the N follower) chose the copy: at the slow cold crossing the cascode leaves the N follower without V_DSsat from 0.99 V of OUT, below the 2.0 V edge. It then rules out both ways of keeping a slow auxiliary loop. With the switch scaling the N branches to 1/16, the setpoint moves by 484 mV at tt and 404 mV at the slow cold crossing. With the N branches left at full current while the P half works, they push 2 I_B into OUT, the P feedback device must sink I_Q in place of I_FB, and the P loop reads that as 29.68 mV of offset (ss_hot_rbcs), with the static current at 20.77 uA. The rule is therefore that the auxiliary loop follows the switch: the replica's gate is driven from its own drain through a level shift, a diode connection that holds that drain at the X copy and settles within the hand-over's share of a 100 kHz period. The diode connection makes the gate follow OUT by itself, so C_C is dropped: on a diode connection it would make the gate lag OUT by some 50 mV at each 100 kHz crossing (review of the changed plan, C4). That loop is not designed yet.

Pending rows `own:review:drain_fix_bandwidth` and `own:analysis:drain_fix_loop`. They clear on the selection table in the hand analysis and on bandwidth, peaking and slew_rise at 0.3 V and 1.65 V with the loop in place. The fault entry that was to open C_C is replaced by one that opens the level shift's diode connection, which must fail offset.

## Slow cold crossing

At the slow cold supply crossing (ss, -40 C) we run more than each block's shortest bench:
- the bias startup bench with the 1 us and the 1 ms ramp
- the buffer's slew and ac benches, fed by the bias block as in every buffer bench

A DC operating point of the bias can land in the live state without any help from the start-up device, and slow cold is where that device has the least drive and the followers the least headroom. No locked corner is slow and cold. A miss at the crossing is kept as its own row of the pending list.

Pending row `own:review:startup_slow_cold`. It clears when the crossing run reports startup_time, startup_final, slew_rise, slew_fall, bandwidth and peaking.

## X-node resistance in rppd

Each X node's finite DC resistance (the plan's answer to the fighting loops) is an rppd resistor in series with the hold diode, 180 kOhm in the P half and 185 kOhm in the N half at tt. The loop's Q is R_X times sqrt(gmb gm_out C_X / C_L). In weak inversion gm is I / (n U_T) and the core's current is U_T ln K / R_rppd, so gm R_X stays put when R_X is in the core's own material; in rhigh, whose sheet moves with temperature and corner unlike rppd's, Q ran from 0.96 to 1.71 over the locked corners against 1.14 to 1.42 in rppd, and peaking at 10 pF reached 5.0 dB (doc/sizing_attempts.md, attempts 3 and 5). A series R_C C_C on X damps the peaking but takes the bandwidth to 2.9 MHz (attempt 4), so none is used.

Pending rows `buffer:spec:bandwidth` and `buffer:spec:peaking` until the ac bench shows it; the hand figures are in the hand analysis, section Bandwidth and peaking.

## QFG devices longer than minimum

The plan drew the QFG device at minimum L to keep C_X small. The hand analysis draws it at L = 1 um (P 44/1 um) and 1.2 um (N 24/1.2 um) with its bias leg at half its area: at L = 0.5 um and a 1:8 leg (attempt 1) the QFG device's mismatch against its leg, multiplied by I_Q / I_FB at X and divided by R_X gmb, gave 54 mV of N offset. The gate capacitance this adds is counted in C_X part by part.

## C_BAT's well side

C_BAT is a PMOS capacitor in its own NWell. In the P half its NWell and diffusions sit on the QFG node, which stays above VSS. In the N half they sit on X_N and the gate on the N QFG node: on a rising step X_N falls some 2.4 V, and a well on the N QFG node would be driven below VSS, clamped by its junction to the substrate, and leave the gate about 1 V high when X_N returns (review of the changed plan, C3). X_N itself stays above VSS. The well then loads X_N directly (45.5 fF at tt), which the hand analysis counts in C_X.

## Current switch

A PMOS pair of 20/1 um compares OUT with V_SW and steers I_REF between the two halves' bias mirrors, each of which adds the standby share. Each source has an rppd degeneration resistor of 80 kOhm at tt, so I_REF R tracks the core and the hand-over from 1 % to 99 % spans +-0.26 V to +-0.48 V over the locked corners, inside the +-0.5 V where both followers keep their headroom (hand analysis, section Current switch). It is sharpest at the cold corners, which the THD bench will show.

## Input capacitance of the N side

No size of the N follower closes offset, bandwidth and input capacitance together (hand analysis, section N follower, and doc/sizing_attempts.md). The design meets the N offset by 0.18 mV at ff_cold and misses the input capacitance at 0.3 V by 1.5 fF and 1.7 fF at the hot corners. Driving the isolation from a copy of OUT, once proposed here, is withdrawn: within the 10 ns step OUT holds still, so the whole p-well junction would land on IN (review of the changed plan, C5). The largest part on IN at 0.3 V that the N side does not need is the P follower's NWell to the substrate (20.5 fF), counted with the plan's outline (1 um wider and 5 um longer than the gate) through the kit's deep-NWell model. The cin bench on the drawn wells is where the miss is settled; the row stays in the pending list with its best figure until then.
