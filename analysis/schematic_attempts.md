## Attempts on the buffer schematic

These are runs of the buffer's testbenches (`signoff sim` with the schematic, the bias block's schematic and the well junctions) on changes to the schematic, recorded from each run's printed figures. Each change was made on the schematic of its day and then kept or taken back, as the last column says. The design they start from is in doc/buffer.md.

### slew_fall

| attempt | change | corner | slew_rise (V/us) | slew_fall (V/us) | kept |
|---|---|---|---|---|---|
| 1 | QFG bias mirrors as single devices of 3.75/5 um in place of five stacked 5/10 um fingers | tt | 3.83 (from 3.33) | 1.88 | yes |
| 2 | the N sources' PMOS diode NPD at 4u in place of u | tt | 3.86 | 2.55 | yes |
| 3 | references, share diodes, cut devices and support legs as single devices at L = 5 um | tt | 6.36 | 4.58 | yes |

Before attempt 1, a standby u/4 in each share diode had taken slew_rise at tt from 1.49 V/us to 3.33 V/us. With all three kept, slew_fall is 4.27 V/us to 4.97 V/us over the locked corners. On the falling step the N half wakes from its standby share, and GN reaches the follower's level only some 0.6 us after the edge (tt), while the P half's feedback device has already brought OUT to 0.8 V.

### offset

Each attempt is at tt, on the nominal schematic, and reads OUT - IN at the ends of the row's range, where the two halves' systematic terms are largest. The row itself (mean + 3 sigma of 40 samples) was 33.8 mV at tt before these attempts, with sigma 8.18 mV at 0.2 V and 6.52 mV at 3.1 V.

| attempt | change | OUT - IN at 0.2 V (mV) | OUT - IN at 3.1 V (mV) | other rows | kept |
|---|---|---|---|---|---|
| 1 | N QFG device 36/1.8 um and its bias diode 9/1.8 um, for less drain conductance on OUT | 10.62 (from 12.45) | -7.63 (from -8.55) | bandwidth 3.51 MHz and peaking 3.12 dB at ff_cold_rwcs | no |
| 2 | the P return device 1.8 times wider, to take back the idle P QFG device's current near the low rail | 8.98 | -12.49 | | no |
| 3 | R_X of the N half 25 % larger, for more loop gain | 11.43 | -8.55 | peaking 2.91 dB at ff_cold_rwcs | 15 % kept, for bandwidth |

### thd_47p

Each attempt is a run of the thd bench at tt on the nominal schematic (`signoff sim signoff/buffer.toml thd offset slew --corner tt --schematic`, in a separate worktree, with the deck's time step then held to 50 ns), against -36.12 dB at 47 pF and -33.88 dB at 68 pF before them. Over one period the third harmonic leads (-38.9 dB, then the second at -43.0 dB and the fifth at -45.6 dB), and OUT falls short of both peaks by about 37 mV. At the upper peak the idle N QFG device still sinks 5.5 uA: as the N half goes idle its X node rises by some 0.25 V to its hold level, C_BAT carries that step onto the N QFG gate, and the standby step that should lower the gate reaches it only through R_LARGE.

| attempt | change | THD 47 pF (dB) | THD 68 pF (dB) | other rows at tt | kept |
|---|---|---|---|---|---|
| 1 | the series switches' stacks fed with u of their share alone, without the 5u/64 taken from the other share, for a softer cut | -36.33 | -34.05 | OUT - IN at 3.1 V -7.85 mV | no |
| 2 | R_LARGE a quarter as long (about 2.3 us with C_BAT), so the standby step reaches the idle QFG gate sooner | -33.83 | -32.19 | slew_fall 4.59 V/us | no |
| 3 | R_LARGE twice as long (about 18 us) | -36.83 | -34.45 | slew_fall 4.88 V/us, slew_rise 6.40 V/us | no, for twice the resistor's area |

A shorter R_LARGE makes the QFG coupling's high-pass corner come nearer the signal and loses more than the quicker standby gains, and a longer one gains 0.7 dB. Neither touches the X node's step into the idle QFG gate, which is where the next change must go.

### bandwidth and peaking

The bandwidth repair kept the drain buses 2.0 um apart in pair_nmos_sink and pair_nmos_follower and the N followers at 4.5u, paid by the N QFG bias leg (doc/buffer.md, section Changes from the sizing). These attempts are on C_BAT and the N half's R_X beside them. Bandwidth and peaking are the least and greatest over the seven corners and the three levels at 10 pF, from the ac bench on the schematic and the ac_drawn bench on the drawn parts; the falling slew is the slew_drawn bench's, at tt, ff_cold_rwcs, fs, ff_cold and ss_hot. Before any of the repair's changes (commit d1a82ee: C_BAT 2 pF, buses 0.3 um apart, N followers at 4u, R_X(N) 931.2 squares) the drawn parts gave 3.79 MHz, THD at 47 pF was -35.55 dB at worst (ss_hot_rbcs), and the slew bench's falling step on the drawn parts gave 4.68 / 4.74 / 4.68 / 5.16 / 4.31 V/us.

| attempt | C_BAT, R_X(N) | bandwidth, schematic / drawn (MHz) | peaking, schematic / drawn (dB) | THD 47 pF, worst (dB) | slew_fall drawn (V/us) | kept |
|---|---|---|---|---|---|---|
| 1 | 1 pF (six fingers of 10/3.75 um in one row), 864 squares | 4.26 / 4.18 | 2.82 / 2.75 | -33.65 (ss_hot_rbcs) | 4.65 / 4.63 / 4.65 / 5.17 / 4.10 | no: 24 % more distortion than -35.55 dB, and a lower falling slew at four of the five corners |
| 2 | 2 pF (six fingers of 10/7.5 um in two rows), 864 squares | 4.18 / 4.10 | 3.23 / 3.17 | not run | 4.78 / 4.84 / 4.80 / 5.27 / 4.42 | no: peaking at 0.3 V at five corners |
| 3 | 2 pF, 820 squares | 4.16 / 4.09 | 3.08 / 3.02 | not run | not run | no: peaking at ss_hot |
| 4 | 2 pF, 800 squares | 4.16 / 4.08 | 3.02 / 2.95 | not run | not run | no: peaking at ss_hot |
| 5 | 2 pF, 760 squares | 4.14 / 4.06 | 2.87 / 2.80 | -35.60 (ss_hot_rbcs) | 4.77 / 4.83 / 4.78 / 5.27 / 4.39 | yes |
| 6 | 2 pF, 740 squares | 4.13 / 4.06 | 2.80 / 2.73 | not run | not run | no: 760 squares meets peaking with more bandwidth and loop gain |

The attempts' figures are from `signoff sim` of the ac, ac_drawn and slew_drawn benches on copies of the schematic of 2026-12-26, attempt 1's THD from the signoff run of the committed 1 pF schematic that day, and attempt 5's from the signoff run of the committed schematic (doc/buffer.md). In the two-pole picture of the N loop, with OUT's pole under C_L below X's, the closed loop's natural frequency is sqrt(gmb gm_eff / (C_L C_X)) and does not depend on R_X, while its Q is R_X C_X times that frequency. C_BAT at 2 pF adds some 20 fF of well to C_X in the N half, and in both halves more of the QFG device's gm to gm_eff (peaking at 3.0 V, in the P half, rose from 1.34 dB to 1.81 dB at tt), so Q rises and bandwidth falls a little, and a shorter R_X takes Q back at little cost in bandwidth: 864 to 760 squares took peaking at ss_hot from 3.23 dB to 2.87 dB and the least bandwidth from 4.18 MHz to 4.14 MHz.
