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
