Design review
=============

We take every review of the buffer and bias plan as a list of failing cases and check each one against the plan as written. A case that holds becomes a rule of the part and gets a named bench, row or run that will show it, and this table keeps that link until the part passes sign-off.

Second review of the plan
-------------------------

The second review filed five cases, and all five hold for the plan as written. No simulation was run for any of them, because neither the buffer nor the bias block exists yet. Each case was checked against the plan ("Output buffer and bias for the SG13G2 tile") by reasoning and small arithmetic on its own figures. The rules are stated for the parts in "Design notes for the buffer and bias still to build", and each stands as an ``own:review:`` row of the pending list until its test passes.

.. list-table:: Second review of the plan
   :header-rows: 1
   :widths: 4 30 7 28 24 7

   * - Case
     - Failing case
     - Severity
     - Rule adopted for the part
     - Test or run
     - Status
   * - 1
     - Magic extracts no well junctions, and only the cin bench adds them. C_BAT's well (about 50 fF) is then missing from C_X in the ac bench, so 150 fF is really 200 fF and a reported 4.3 MHz is 3.7 MHz on silicon while the 4 MHz bandwidth row passes. The isolation node that the slew bench prints has no junction to couple into it.
     - high
     - Every buffer bench adds the kit's junction models for all drawn wells (followers, replicas, C_BAT, compensation capacitors, isolation), sized by the cin bench's script.
     - Every row of the buffer config with the junctions in place, bandwidth and peaking first. The slew bench's isolation node trace. Our check that every buffer deck loads the junction include. Pending row ``well_junctions_in_benches``.
     - built: every buffer bench loads the junctions of every planned well from one generated script (signoff/buffer.toml), and bandwidth and peaking meet with them (signoff run signoff/buffer.toml at commit d99ceec); the row was cleared
   * - 2
     - OUT rests at 0.2 V with the PMOS half off and XP clamped to VSS. After a step to 3.1 V hands over, the pull-up turns hard on only when XP falls, and XP is already at VSS. The QFG device gives its few uA (about 0.3 V/us into 10 pF), and when XP later rises C_BAT pushes the pull-up towards off for about 5 us. The falling step fails the same way with XN at VDD.
     - high
     - While a half is off, its X node and QFG gate are held at their active quiescent levels, so C_BAT keeps its working charge. The feedback device is cut by a series switch in place of the rail clamp.
     - slew_rise and slew_fall at every corner through 100 kOhm, with XP, XN and both QFG gates printed. static_current and static_current_mismatch for the hold legs. A fault entry with the rail clamp put back must fail both slew rows. Pending row ``standby_keeps_class_ab``.
     - built on the schematic (signoff run signoff/buffer.toml at commit d99ceec): the hold and return legs are drawn, both QFG gates are printed, slew_rise meets at every corner and slew_fall misses (4.27 V/us to 4.97 V/us); the rail-clamp fault entry is not built; open
   * - 3
     - THD is signed off on the nominal circuit only. A 30 mV (3 sigma) setpoint difference between the halves adds a square error at the hand-over worth -41.7 dB, and with a nominal -43 dB the total is about -39.3 dB, past the -40 dB limit.
     - medium
     - THD at 47 pF is also run on the fixed-seed mismatch samples as an own row with the same -40 dB limit. Nominal THD at 47 pF is budgeted at -45 dB or better.
     - Own row ``thd_47p_mismatch`` of the buffer config, beside thd_47p. Pending row ``thd_mismatch``.
     - built: the row runs the 40 samples at tt and misses, -37.92 dB to -33.58 dB (signoff sim of the thd bench, 2026-12-25), as the nominal design does; pending ``buffer:spec:thd_47p_mismatch/schematic``
   * - 4
     - If headroom picks the second drain-voltage fix, the shared gate of the NMOS follower and replica is set by a slow auxiliary loop. Above that loop's bandwidth the follower's gain is gmb/(gm + gmb) = 0.24 (-12 dB), and on a large step the gate lags OUT by volts.
     - high
     - With that fix the shared gate is coupled to OUT by a capacitor far larger than the gate's other capacitance, so the slow loop sets only the DC gate-source voltage. Bandwidth and the hand-over at signal rate are selection criteria beside headroom.
     - The hand analysis's selection table for the two fixes. bandwidth and peaking at 0.3 V and 1.65 V, slew_rise. For the second fix, a fault entry with the coupling capacitor opened must fail bandwidth. Pending row ``drain_fix_bandwidth``.
     - built without a coupling capacitor (C4), so its fault entry has nothing to open; bandwidth at 0.3 V and 1.65 V is 4.03 MHz or more and slew_rise meets (signoff run signoff/buffer.toml at commit d99ceec); the row was cleared
   * - 5
     - The slow cold crossing (ss, -40 C) runs only each block's shortest bench. For the bias that is the dc bench, whose operating point can find the live state without the start-up device, so start-up is never run there and neither are the buffer's slew and ac benches.
     - high
     - At the slow cold crossing we also run the bias startup bench with both ramps and the buffer's slew and ac benches. A miss is kept as a row.
     - The slow cold crossing run outside CI, reading startup_time, startup_final, slew_rise, slew_fall, bandwidth and peaking. Pending row ``startup_slow_cold``.
     - run (``make crossings``, 2026-12-26): the bias starts with both ramps; the buffer meets bandwidth (4.21 MHz at 0.3 V), peaking and slew_rise and misses slew_fall (3.87 V/us), kept in ``own:crossings:slow_cold_fast_hot``

Two of these rules were later refined by the hand analysis and the review of the changed plan, below. Case 2's QFG gate is held one standby step below its bias (1/16 of I_Q), not at it, with a return device near the rails (H2, C1). Case 4's coupling capacitor is dropped once the auxiliary loop is a level-shifted diode connection that follows the switch (H3, C4).

Checks of the figures
~~~~~~~~~~~~~~~~~~~~~

The numbers filed with the cases were recomputed from the plan's figures, and none is off. Two are estimates whose ranges are worth keeping in mind.

- Case 1. The bound on bandwidth scales with 1/sqrt(C_X), and sqrt(150/200) = 0.866 takes 13.4 % off, so 4.3 MHz becomes 3.72 MHz. The 50 fF for C_BAT's well is at the high end of what the kit's deep NWell model gives for a 16 um square well (about 45 fF at 0.5 V of reverse bias and 30 fF at 2.5 V). The conclusion holds for any well above 23 fF, because 4.3 MHz has only 7.5 % of margin over 4 MHz and C_X may grow by 1.075 squared at most.
- Case 3. A square error of 15 mV peak has odd harmonics of 4 x 15 mV / (n pi), which gives 6.37, 3.82, 2.73 and 2.12 mV for harmonics 3 to 9. Their root sum square is 8.19 mV (-41.7 dB re 1 V), and with a nominal 7.08 mV (-43 dB) it is 10.8 mV (-39.3 dB). The sum in power assumes the two parts are uncorrelated, and in phase they would add worse. A switch that hands over across 0.3 V of OUT softens the step and still gives -42.4 dB and -39.7 dB in total. The room left for nominal distortion beside a 3 sigma step is 5.7 mV (-44.8 dB).
- Case 4. With the gate fixed, the loop holds gm vgs + gmb vbs = 0, so vout/vin = gmb/(gm + gmb) = 0.32/1.32 = 0.242 (-12.3 dB). The figure uses the tt body factor at 1.5 uA, and weak inversion changes it little.
- Case 2. A few uA into 10 pF is 0.3 V/us, and R_LARGE with C_BAT (5 MOhm and 1 pF) gives the 5 us recovery.
- Case 5. The plan's bias benches are startup, line, temp and dc, and dc is the shortest. No locked corner is slow and cold.

First review of the plan
------------------------

The first review ("Design review of the buffer and bias plan") filed seven findings, R1 to R7, before any design work. Each row below names the run that settles it as far as hand analysis can: ``make analysis`` (``tclsh analysis/size.tcl``), which writes doc/hand_analysis.md from ngspice operating points of single kit devices at the seven locked corners and the two supply crossings. The figures quoted are from that run of 2026-12-24 on the sizes in analysis/sizing.tcl. No buffer or bias circuit exists yet, so every row also names the bench that will cover it, and stays open in the pending list until that bench passes.

.. list-table:: First review of the plan
   :header-rows: 1
   :widths: 4 24 7 27 26 12

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
     - Status
   * - R1
     - Input capacitance undercounted: at 3.0 V the isolated p-well sees only 0.3 V of reverse bias, and the follower junctions are not bootstrapped within 10 ns, so the plan's sum reached 122 fF against 100 fF.
     - high
     - Every part on IN is counted from the kit's models at its real bias, at 0.3 V, 1.65 V and 3.0 V, with the isolation behind its off-biased pseudo-resistor in series with the p-well junction. The pseudo-resistor stays under about 100 MOhm, because the isolbox model leaks enough at 125 C to let a 1 GOhm one sag the isolation 0.2 V. The design still misses at 0.3 V at the hot corners, by 1.5 fF and 1.7 fF (101.5 fF at ss_hot, 101.7 fF at ss_hot_rbcs; 98.3 fF at tt). The isolation driven from a copy of OUT, first proposed for it, is rejected (C5 below).
     - Hand analysis, section Input capacitance, every corner at three levels. The hand sum is compared with an ngspice transient of the series-R step on the same parts (test ``cin_parts_against_step``: 79.2 fF, within 0.3 %). Later the cin bench on schematic and layout, and ``own:checks:cin_hand_sum``. On the schematic (signoff sim of the cin bench at the seven corners, 2026-12-25) it reads 108.7 fF to 140.5 fF at the 21 points, 20 % to 25 % above the hand totals, mostly the N follower pair's dummies on IN, which the hand sum left out (doc/buffer.md, section Input capacitance). The well-junction script agrees with a hand sum of area and perimeter to six digits (tests/cases/buffer_cin.tcl).
     - open: pending ``buffer:spec:input_capacitance/schematic`` and ``own:analysis:input_capacitance_hot``
   * - R2
     - NMOS follower and replica at unequal drain voltages: at 0.2 V the follower has 2.2 V of V_DS against the replica's 0.71 V, worth 9 mV to 12 mV of systematic offset.
     - high
     - The replica's drain sits on a copy of the X node. The cascode fix was ruled out by headroom: at the slow cold crossing it keeps the follower's V_DSsat only up to 0.99 V of OUT, against the 2.0 V hand-over edge; the copy reaches 2.18 V. The systematic term at 0.2 V falls from 18.0 mV to 22.6 mV unfixed to 0.11 mV to 0.16 mV at the locked corners; the P side's term at 3.1 V is -3.4 mV to -3.7 mV (-4.5 mV at the fast hot crossing). Both take gds at three drain voltages across the step. How the shared gate follows the switch is change H3.
     - Hand analysis, sections Offset (drain term and unfixed column at every corner) and Drain voltage of the N follower. The drain term is compared with a second ngspice run (test ``offset_drain_term_ngspice``: 9.98 mV against 9.96 mV). Later the offset bench without mismatch at every corner. On the schematic (signoff run signoff/buffer.toml at commit d99ceec, nominal): OUT - IN at 0.2 V is 10.1 mV to 12.6 mV over the seven corners, with the drain fix drawn; no run separates the drain term from the others (pending ``own:review:feedback_cascode``).
     - settled by the hand analysis for the systematic term; the fix's auxiliary loop is open: pending ``own:review:drain_fix_bandwidth`` and ``own:analysis:drain_fix_loop``
   * - R3
     - Two follower loops fight in the hand-over: with 5 mV of mismatch the supply current reached 43 uA at tt.
     - high
     - Each X node has a finite DC resistance R_X (rppd, 180 kOhm in the P half and 185 kOhm in the N half, plus the hold diode's 1/gm). Setpoints 30 mV apart exchange 0.69 uA to 0.89 uA, under I_B at every corner; the least margin is 0.50 uA at ff_cold_rwcs.
     - Hand analysis, section Loops in the hand-over. Later static_current_mismatch at every corner and a planted 5 mV threshold shift on each follower in turn. On the schematic (signoff run signoff/buffer.toml at commit d99ceec): the greatest of 40 samples is 10.75 uA (ff_cold_rwcs) to 19.79 uA (ss_hot_rbcs), against nominal 9.72 uA to 18.72 uA, so no sample shows the fight. The planted threshold shifts are not run yet.
     - met on the schematic; the layout's figure pending ``buffer:spec:static_current_mismatch``
   * - R4
     - The off follower's feedback device conducts: the off half's X node rises with OUT and its feedback device sinks 5 uA to 12 uA.
     - high
     - The second review's rule replaces the plan's rail clamp: the off half's X node is held at its quiescent level and its feedback device is cut by a series switch. The switch's subthreshold leakage, from the feedback device's own operating point, is under 0.05 nA at the locked corners and 0.39 nA at the fast hot crossing.
     - Hand analysis, section Loops in the hand-over, column off-half leakage. Later the static bench printing both feedback devices' currents, and static_current_mismatch. On the schematic (signoff run signoff/buffer.toml at commit d99ceec): the static bench's largest feedback currents over the sweep are 1.67 uA (P) and 1.62 uA (N) at tt, each the working half's own I_FB of 4u, so the idle half's feedback device does not conduct beyond its share.
     - settled by the hand analysis and the static bench; pending ``own:review:standby_keeps_class_ab`` for slew_fall
   * - R5
     - QFG gate of the off half drifts to the rail: a half that turns on mid-step gave 10.5 uA in place of 65 uA at ss_hot.
     - high
     - The idle QFG gate is held one standby step below its bias, so the idle device carries 1/16 of I_Q (change H2). The peak from standby is the QFG device's current at that level plus the C_BAT kick of the X swing: with the P QFG device at 44/1 um it is 55.4 uA at ss_hot, the least of the locked corners, against the 50 uA that 5 V/us into 10 pF needs (33.2 uA at the fast hot crossing, which is not a row). The THD row at 47 pF needs 29.5 uA, met from quiescent at every corner. R_LARGE C_BAT is at least ten slews long at every corner. C_BAT's well in the N half moved to X_N (C3 below).
     - Hand analysis, sections Peak output current and R_LARGE and C_BAT. Later slew_rise and slew_fall through 100 kOhm printing the QFG gates, and the two C_BAT fault entries. On the schematic (signoff run signoff/buffer.toml at commit d99ceec): slew_rise 5.77 V/us (ss_hot) to 6.80 V/us (ff_cold) meets the row, with pull-up peaks of 53 uA to 208 uA; slew_fall 4.27 V/us (ss_hot) to 4.97 V/us (ff_cold) misses it, with pull-down peaks of 18.7 uA to 45 uA, because the N half wakes from its standby share. The C_BAT fault entries wait for the layout.
     - slew_rise met on the schematic; slew_fall missed, pending ``buffer:spec:slew_fall/schematic`` with three recorded attempts
   * - R6
     - Bandwidth bound by the capacitive X node: sqrt(gmb gm_out / (C_X C_L)) with C_X near 150 fF capped the -3 dB frequency near 3.3 MHz.
     - high
     - C_X is counted part by part (C_BAT in series with the QFG node, which holds the QFG gate and R_LARGE's line, and C_BAT's well: 169 fF to 210 fF at the locked corners). gmb gm_out exceeds the bound's need, scaled to the counted C_X, at every corner including the least I_REF (ff_cold_rwcs). R_X in rppd keeps the loop's Q at 1.14 to 1.26 over the locked corners, so f3dB at 10 pF is 4.16 MHz (P, ff_cold_rwcs) or more, and peaking 2.77 dB (N, ss_hot) or less at 10 pF and none at 47 pF. The QFG devices are at L = 1 um and 1.2 um, not the minimum the review asked for, because the QFG mismatch at X sets the N offset (change H4).
     - Hand analysis, sections Bandwidth and peaking and Sizing attempts. The closed-loop function is compared with the closed-form second-order response (test ``closed_loop_second_order``), and the device gm and gmb with finite differences of a second ngspice run (tests ``device_points_nmos_slopes``, ``device_points_pmos_slopes``). Later the ac bench at every corner and the loop-gain probe. On the schematic (signoff run signoff/buffer.toml at commit d99ceec): bandwidth at 10 pF is 4.03 MHz (ff_cold_rwcs, 0.3 V) or more, peaking 2.99 dB (ss_hot, 0.3 V) or less; at 47 pF 1.30 MHz to 1.78 MHz with at most 0.07 dB. The loop gain's crossover at tt is 3.36 MHz (P, 3.0 V) and 2.92 MHz (N, 0.3 V) against 2.75 MHz and 2.97 MHz worked from the hand table's f0 and Q (doc/buffer.md, section Hand analysis beside the schematic at tt).
     - met on the schematic; the layout's figures pending ``buffer:spec:bandwidth``, ``buffer:spec:peaking``
   * - R7
     - Current budgets leave out the I_REF spread: at ss, 125 C with best-case rppd I_REF rose 1.9 times and the buffer drew 23 uA.
     - high
     - The bias core runs in weak inversion; its current over tt is 0.72 (ff_cold_rwcs) to 1.46 (ss_hot_rbcs), and ss at 125 C over ss at -40 C is 1.61 against the 2.5 limit. With every buffer current scaled by it, the static current is 11.25 uA at tt and 16.41 uA at ss_hot_rbcs, 3.59 uA inside the 20 uA limit; the bias block draws 3.10 uA at ss_hot_rbcs against 5 uA. The core's PMOS mirror is ideal in this run.
     - Hand analysis, sections Bias core, Static current and Bias block supply current. Later the static, ac and slew benches and the bias dc bench at ss_hot_rbcs and ff_cold_rwcs.
     - settled by the hand analysis; benches pending ``buffer:spec:static_current``, ``bias:spec:supply_current``, ``bias:spec:temperature``

Changes to the plan from the hand analysis
------------------------------------------

The hand analysis changed the plan in the places below, and doc/buffer_rules.md states each as a rule. The changed plan had its own review, in the next section. Its findings changed H2, H3 and H5, and the sizes were searched again after them (doc/sizing_attempts.md, attempts 16 to 19); the rows give the state after that.

.. list-table:: Changes from the hand analysis
   :header-rows: 1
   :widths: 4 30 40 26

   * - Change
     - What the analysis found
     - Change to the plan
     - Run that shows it
   * - H1
     - With R_X in rhigh, whose sheet moves with temperature and corner unlike the core's rppd, the loop's Q ran from 0.96 to 1.71 over the locked corners and peaking at 10 pF reached 5.0 dB; a series R_C C_C on X damped it but left 2.9 MHz of bandwidth. In rppd the same sizes give 1.14 to 1.42.
     - R_X is rppd, the core's material, so gm R_X stays put over the corners.
     - doc/sizing_attempts.md, attempts 3 to 6.
   * - H2
     - At full bias the idle QFG device's current enters OUT and moves the working half's X node; a half turning on mid-step needs its QFG device near bias to reach 50 uA.
     - The idle QFG device is held at 1/16 of I_Q, the P QFG device widened to 44/1 um for the peak from standby. Inside the hand-over the idle followers, scaled to the same fraction, take 2 I_B of it back, so the net current into OUT is 1/16 of I_FB, worth 0.7 mV to 1.4 mV of offset. Near the rails a return device takes it back (C1).
     - Hand analysis, sections Peak output current and Offset (columns idle QFG and return); doc/sizing_attempts.md, attempts 7 to 19.
   * - H3
     - The copy fix with a slow auxiliary loop moves the N setpoint by 404 mV to 484 mV when the switch scales the N branches to 1/16; leaving them unscaled costs 29.64 mV of P offset and 20.93 uA at ss_hot_rbcs.
     - The auxiliary loop follows the switch: the replica's gate is driven from its own drain through a level shift, a diode connection that holds the drain at the X copy, with no C_C (C4). Not designed yet.
     - Hand analysis, section Drain voltage of the N follower.
   * - H4
     - QFG devices at L = 0.5 um with 1:8 bias legs gave 54 mV of N offset through the QFG mismatch at X, multiplied by I_Q / I_FB.
     - QFG devices at L = 1 um (P 44/1 um) and 1.2 um (N 24/1.2 um), bias legs at half their area.
     - doc/sizing_attempts.md, attempt 1; hand analysis, section Offset.
   * - H5
     - No N follower size closes offset, bandwidth and input capacitance together. In nineteen recorded attempts the best design meets offset by 0.18 mV (ff_cold) and misses the input capacitance at 0.3 V by 1.7 fF (ss_hot_rbcs). The isolation driven from a copy of OUT, proposed here first, was rejected by C5.
     - None adopted. The largest part on IN at 0.3 V that the N side does not need is the P follower's NWell to the substrate (20.5 fF), which the analysis counts with the plan's well outline, 1 um wider and 5 um longer than the gate, through the kit's deep-NWell model. The change it points to is to draw that well at its rule minimum and measure it in the cin bench, not a new topology.
     - Hand analysis, sections N follower and Input capacitance; doc/sizing_attempts.md.
   * - H6
     - The current switch must hand over within V_SW +- 0.5 V at every corner, where both followers keep their headroom.
     - A PMOS pair of 20/1 um steering I_REF, with rppd degeneration of 80 kOhm at tt so that I_REF R tracks the core; from 1 % to 99 % it spans +-0.26 V to +-0.48 V over the locked corners.
     - Hand analysis, section Current switch. Added after the review of the changed plan, which did not see it.

Review of the changed plan
--------------------------

One reviewer, a helper given only the specification tables, the plan, doc/buffer_rules.md, doc/hand_analysis.md and the kit notes, worked concrete cases through changes H1 to H5 on 2026-12-24 (H6 came later and was not reviewed). It ran half-circuits of its own on the kit's models, with ideal bias currents and an ideal OUT or IN where the other half would hold them; no full buffer was simulated. Its decks stayed outside the repository. It filed five findings, all high; the rows give each with what was done.

.. list-table:: Review of the changed plan
   :header-rows: 1
   :widths: 4 30 7 33 26

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - C1
     - Near the rails the idle half's followers have no headroom, so they can't take the idle QFG device's standby current back. At OUT = 0.2 V the idle P half put 686 nA into OUT at tt (997 nA at ss_hot_rbcs), where the plan expected 103 nA, which the reviewer put at about 45 mV of N offset.
     - high
     - Adopted as a rule: a device on OUT mirrored from the standby leg returns the idle QFG device's standby current, and outside the hand-over the idle followers are cut rather than scaled. The hand analysis counts the mismatch of the two copies of the leg (column return, under 0.3 mV) and keeps the inside-hand-over term (column idle QFG).
     - Hand analysis, section Offset. Later the offset bench at 0.2 V and 3.1 V printing the idle half's current into OUT. On the schematic (signoff run signoff/buffer.toml at commit d99ceec, nominal): the idle P half puts 90 nA to 226 nA into OUT at 0.2 V and the idle N half takes 212 nA to 328 nA out of it at 3.1 V, against the reviewer's 686 nA to 997 nA unreturned. Pending ``own:review:idle_return``.
   * - C2
     - The hold diode sits at V_DS = V_GS while the feedback device's drain is on OUT. With no mismatch the reviewer's P half read -14.3 mV at 3.1 V at tt, 11.4 mV of it from this term.
     - high
     - Adopted: the series switch that cuts the feedback device is biased as a cascode, so the feedback device sits at the hold diode's V_DS. The hand analysis now carries the term: 13.3 mV to 16.4 mV in the P half and 2.8 mV to 3.4 mV in the N half uncascoded (the P figure within 15 % of the reviewer's 11.4 mV at tt, from another R_X), and under 0.3 mV with the cascode.
     - Hand analysis, section Offset, columns feedback drain and uncascoded. Later the offset bench without mismatch at 3.1 V. On the schematic (signoff run signoff/buffer.toml at commit d99ceec, nominal): OUT - IN at 3.1 V is -7.1 mV to -9.7 mV over the seven corners, against the reviewer's -14.3 mV uncascoded at tt; the bench does not separate the feedback drain term from the others. Pending ``own:review:feedback_cascode``.
   * - C3
     - C_BAT's NWell on the N QFG node: on the rising step X_N falls some 2.4 V, the well is driven to -0.87 V (tt) and clamped by its junction to the substrate, and when X_N returns the gate sits near 1.5 V, where the N QFG device draws 923 uA against a P half that gives 55 uA.
     - high
     - Adopted: in the N half C_BAT's NWell and its diffusions sit on X_N and its gate on the N QFG node, so no junction sits on that node; X_N stays above VSS. The reviewer's own decks without the junction show the gate returning to 0.59 V. The hand analysis counts the well on X_N (45.5 fF at tt), and bandwidth and peaking still meet. The kit's MIM capacitor, the reviewer's first fix, was not taken, because our primitives are the four HV devices and resistors.
     - Hand analysis, sections Bandwidth and peaking (column cbat well) and R_LARGE and C_BAT. Later slew_rise through 100 kOhm printing both QFG gates. On the schematic (signoff run signoff/buffer.toml at commit d99ceec): the N QFG gate swings between -1.54 V and 1.05 V over the corners with no junction on it, and slew_rise meets its row at every corner (5.77 V/us or more), so the fight of the failing case does not appear. The row ``own:review:cbat_well_side`` was cleared on these figures (commit a727835); the layout must draw the well on X_N.
   * - C4
     - Keeping C_C (3.95 pF) with an auxiliary loop that follows the switch: the gate's time constant C_C / gm is 134 ns at full current and about 1 us at the standby fraction, and the gate lags by 49 mV to 55 mV of V_GS at each 100 kHz crossing, 150 mV to 170 mV of setpoint.
     - high
     - Adopted: C_C is dropped; the level-shifted diode connection makes the gate follow OUT by itself. analysis/sizing.tcl no longer carries a C_C, and the fault entry that opens C_C is to be replaced when the loop is designed.
     - Hand analysis, section Drain voltage of the N follower. On the schematic, with no C_C (signoff run signoff/buffer.toml at commit d99ceec): bandwidth at 0.3 V and 1.65 V, where the N half and its drain fix work, is 4.03 MHz or more at 10 pF, and slew_rise meets its row, so the row ``own:review:drain_fix_bandwidth`` was cleared (commit a727835). Pending ``own:analysis:drain_fix_loop`` for the loop's headroom (D3).
   * - C5
     - An isolation driven from a copy of OUT is an AC ground during the 10 ns cin step, so the whole p-well junction lands on IN: 83.5 fF to 102.6 fF at tt in place of 14.8 fF, and C_in at 0.3 V of 167 fF to 186 fF.
     - high
     - Adopted: the proposal is withdrawn; the isolation stays on its pseudo-resistor.
     - The reviewer's decks only; no row, because nothing of it is built.

The reviewer also worked cases that hold: the P QFG device started from standby at ss_hot (55.2 uA at the 90 % point, with the 30/1 um device of the plan it was given), the idle term inside the hand-over (1.3 mV P and 2.4 mV N at tt against 1.65 mV and 2.40 mV in the hand analysis, both at the 1/8 standby fraction of the plan it was given), rppd as R_X (20 fF on X, no voltage coefficient worth counting), the falling step with the rejected isolation drive (no junction forward biased), and the static current at the largest I_REF ratio with the exchange (about 17.6 uA against 20 uA, by arithmetic on the hand tables).

Review of the buffer schematic
------------------------------

The first buffer schematic changed the plan in three places: the N follower's drain fix became a loop (MPK takes the replica's surplus from DRN into the shared gate GN, with DRN held at a copy of XN's level), every branch of a half scales with its share of the current switch, and an idle half is cut by currents taken from the other half's share. One reviewer, a helper given only the specification tables, the plan, the rules for the parts still to build and the schematic's description with its device table (the state of commit 578091f), worked cases through it with half-circuits and small decks of its own on the kit's models, with an ideal I_REF and V_SW in place of the bias block and no well junctions. Its decks stayed outside the repository. It filed six findings; the rows give each with what was done. The schematic changed after the review, and the figures in the last column come from the benches on the schematic as it now stands.

.. list-table:: Review of the buffer schematic
   :header-rows: 1
   :widths: 4 30 7 33 26

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - D1
     - Slew missed at every corner the reviewer ran (tt 1.88 V/us rising, 1.22 V/us falling; 0.65 and 0.95 V/us at the slow cold crossing), because an idle half wakes slowly: the N sources' gate NPD carried some 5 pF from one unit of current, and GN stayed below 0.1 V for 2.2 us after the falling edge.
     - high
     - Adopted in part: the share diodes carry a standby u/4, so an idle half's mirror gates stay near their levels; the references, share diodes, cut devices and support legs are single short devices (L = 5 um), which took the gate area on the share nodes from some 1900 um2 to some 1000 um2 of which the matched sinks and sources are most; NPD carries 4u. The wake-up rule (every share-scaled gate settles within 0.1 us) is not met for the matched sinks, which keep their 20 um length for matching.
     - slew bench at every corner, printing XP, XN, both QFG gates and the pull-up and pull-down peaks. Pending ``buffer:spec:slew_fall/schematic`` and ``buffer:spec:slew_rise/schematic`` where they miss.
   * - D2
     - THD at 100 kHz and 47 pF reached -32.5 dB to -36.2 dB over the corners, because the idle QFG device conducts: its standby step passes through R_LARGE C_BAT (10 us, a whole period), so the gate settles near the average of its two levels and the idle device carried 11.6 uA at the sine's peak.
     - high
     - None yet. The THD bench belongs to the next issue; this finding is its first case. The standby step is made by the bias leg's current, which reaches the QFG gate only through R_LARGE, and the schematic keeps that.
     - The thd bench, printing both QFG gates over the record. On the schematic (signoff sim of the thd bench, 2026-12-25) THD at 47 pF is -36.58 dB to -35.55 dB over the seven corners and -36.15 dB at tt, and at the upper peak the idle N QFG device still sinks 5.5 uA at tt. R_LARGE a quarter and twice as long gave -33.83 dB and -36.83 dB at tt (doc/sizing_attempts.md). Pending ``own:review:standby_through_rlarge`` and ``buffer:spec:thd_47p/schematic``.
   * - D3
     - The drain fix runs out of headroom below V_SW + 0.5 V: MPK needs XC above OUT + V_GS(N) + V_SDsat, and at the slow cold crossing DRN leaves XC by more than 5 mV from OUT = 1.45 V (from 1.96 V to 2.06 V at the locked corners), worth 10.3 mV of drain-term offset at 2.0 V.
     - medium
     - None. The N half's share is below 10 % above about 1.9 V at the locked corners, so the term is scaled down there, but at the slow cold crossing the bound falls inside the hand-over. The crossing runs belong to the next issue.
     - Pending ``own:analysis:drain_fix_loop``, narrowed to this headroom.
   * - D4
     - The hand-over had an offset step: the series switches were cut at a share of 0.2 and the followers at 1/17, so near the cut the offset moved by 7 mV to 15 mV over 50 mV of IN (systematic -4.7 mV to -11.2 mV at 1.83 V to 1.91 V, worst at ss_hot_rbcs).
     - medium
     - Adopted: the series switch stacks are fed with u of the share less 5u/64 of the other share, so they cut at about the followers' share. The static sweep also showed the fight behind the step (at 1.36 V at tt the P feedback device jumped to 0.87 uA while its half had 3 % of the share, and the offset by 6.6 mV), so the hold diodes now carry u of their half's share: an idle X node sits at the feedback device's level for its share, and a half's feedback current follows its share.
     - offset and static benches at every corner. The sweeps still show a step where VCN cuts the N switch: 3.0 mV between 2.00 V and 2.04 V at tt and 3.1 mV within one 20 mV step at 1.93 V at ff_cold, the excursion near 1.9 V seen in an earlier ff_cold sweep (signoff run signoff/buffer.toml at commit d99ceec; doc/buffer.md, section Hand-over step). Pending ``own:review:handover_step``.
   * - D5
     - The P cut does not pull GP to VDD: GP clamps at OUT + 0.68 V through the P replica's drain junction (its NWell is on OUT), and 110 nA enters OUT at 0.2 V and tt.
     - low
     - Adopted in part: the P cut is 5u/16 against the followers' standby 4u/16, which leaves a small net current into the junction.
     - offset bench, idle_p_at_0p2_na at every corner.
   * - D6
     - R_X in the device table did not match analysis/sizing.tcl (1050.24 and 1079.76 squares against 700.16 and 719.84), so the hand figures for Q and the loop exchange no longer applied.
     - low
     - The sizes now differ from the sizing on purpose, each change with the run that called for it in doc/buffer.md.
     - doc/buffer.md, section Changes from the sizing.

The reviewer also worked cases that hold: the GN loop is stable at every locked corner and the slow cold crossing (phase margin 57 to 66 degrees at crossings of 12 MHz to 34 MHz, gain margin 14.6 dB or more, the same at 47 pF), DRN stays within 1.2 mV of XC for OUT up to 1.2 V at every corner, the static current stayed at 12.8 uA to 12.9 uA with no fight in its decks, and idle followers and feedback devices carried under 0.02 uA. It noted that ngspice's DC sweep at ff_cold accepted an unconverged point without a shunt on every node, which the buffer's benches meet with generated starting guesses (benches/buffer/nodeset.tcl).

Drawn parts
-----------

.. list-table:: Bandwidth with the drawn parts
   :header-rows: 1
   :widths: 4 96

   * - Finding
     - Case, fix and run
   * - E1
     - Drawn sub-cells and C_BAT's well took bandwidth to 3.79 MHz (ff_cold_rwcs). Sink buses spaced, N followers 4.5u from their QFG bias leg, R_X(N) 760 squares: 4.06 MHz, ac_drawn, signoff run 2026-12-26.
   * - E2
     - C_BAT at 1 pF, tried for E1, raised THD at 47 pF by a quarter and lowered the drawn parts' falling slew. Kept at 2 pF: THD -35.60 dB at worst, peaking 2.87 dB, signoff run 2026-12-26.

