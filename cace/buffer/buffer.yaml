name: buffer
description: Class-AB rail-to-rail output buffer of two bulk-driven super source followers, fed by the beta-multiplier bias block
PDK: ihp-sg13g2
cace_format: 5.2

# Limits as in the locked signoff/buffer.limits.toml, with the rows that this
# nominal datasheet does not hold named in left_out.toml. Figures carry no
# CACE unit, because CACE would scale a limit such as 4 MHz to SI while the
# bench prints megahertz; the unit is part of each display name instead.

paths:
  root: ../..
  schematic: cells/buffer
  netlist: build/cace/buffer/netlist
  templates: cace/buffer/templates
  scripts: cace/buffer/scripts
  runs: build/cace/buffer/runs

pins:
  IN:
    description: input, drives the follower wells only
    type: signal
    direction: inout
  OUT:
    description: output
    type: signal
    direction: inout
  IREF:
    description: bias current from one I_REF leg of the bias block, 1.50 uA at tt
    type: signal
    direction: input
  VSW:
    description: VDD/2 from the bias block, to gates only
    type: signal
    direction: input
  VDD:
    description: supply, 3.3 V
    type: power
    direction: inout
  VSS:
    description: ground
    type: ground
    direction: inout

default_conditions:
  corner:
    display: Corner
    description: process, resistor and capacitor corner and temperature, as the [[corner]] entries of the signoff table
    enumerate: [tt, ss_hot, ff_cold, ss_hot_rbcs, ff_cold_rwcs, sf, fs]
  vdd:
    display: VDD (V)
    typical: 3.3

parameters:
  static:
    display: Supply current
    description: largest supply current with IN swept from 0.1 V to 3.2 V and no load current, the I_REF leg from the bias block included
    spec:
      idd_max_ua:
        display: Supply current (uA)
        maximum:
          value: 20
    tool:
      ngspice:
        template: static.sch
        variables: [null]
        script: figures.py
        script_variables: [idd_max_ua, feedback_p_max_ua, feedback_n_max_ua, iref_ua]

  bandwidth:
    display: Bandwidth
    description: -3 dB frequency of OUT/IN at each input level
    spec:
      bw_mhz:
        display: Bandwidth (MHz)
        minimum:
          value: 4
    tool:
      ngspice:
        template: ac.sch
        variables: [null]
        script: figures.py
        script_variables: [bw_mhz, crossover_mhz, gain_low]
    conditions:
      cload:
        display: C_L
        enumerate: [10p]
      vin:
        display: IN (V)
        enumerate: [0.3, 1.65, 3.0]

  peaking:
    display: Peaking
    description: largest rise of |OUT/IN| above its low-frequency value
    spec:
      peaking_db:
        display: Peaking (dB)
        maximum:
          value: 3
    tool:
      ngspice:
        template: ac.sch
        variables: [null]
        script: figures.py
        script_variables: [peaking_db, bw_mhz]
    conditions:
      cload:
        display: C_L
        enumerate: [10p, 47p]
      vin:
        display: IN (V)
        enumerate: [0.3, 1.65, 3.0]

  slew:
    display: Slew rate
    description: 10 % to 90 % of an input step between 0.2 V and 3.1 V with 1 ns edges, applied through 100 kOhm
    spec:
      sr_rise:
        display: Rising slew rate (V/us)
        minimum:
          value: 5
      sr_fall:
        display: Falling slew rate (V/us)
        minimum:
          value: 5
    tool:
      ngspice:
        template: slew.sch
        variables: [null]
        script: figures.py
        script_variables: [sr_rise, sr_fall, charge_rise_pc, charge_fall_pc, pullup_peak_ua, pulldown_peak_ua]
    conditions:
      cload:
        display: C_L
        enumerate: [10p]

  thd:
    display: Distortion
    description: 2 Vpp sine at 100 kHz around 1.65 V, harmonics 2 to 9 over ten whole periods after settling
    spec:
      thd_db:
        display: THD (dB)
        maximum:
          value: -40
    tool:
      ngspice:
        template: thd.sch
        variables: [null]
        script: thd.py
        script_variables: [thd_db, thd_own_db, thd_fft_diff_db]
    conditions:
      cload:
        display: C_L
        enumerate: [47p]

  thd_stretch:
    display: Distortion at 68 pF (stretch)
    description: as the distortion row, with 68 pF on OUT
    spec:
      thd_db:
        display: THD at 68 pF (dB), stretch row
        stretch: true
        maximum:
          value: -40
    tool:
      ngspice:
        template: thd.sch
        variables: [null]
        script: thd.py
        script_variables: [thd_db, thd_own_db, thd_fft_diff_db]
    conditions:
      cload:
        display: C_L
        enumerate: [68p]

  input_capacitance:
    display: Input capacitance
    description: time constant of a 100 mV input step through 100 kOhm, divided by 100 kOhm, well junctions included
    spec:
      cin_ff:
        display: Input capacitance (fF)
        maximum:
          value: 100
    tool:
      ngspice:
        template: cin.sch
        variables: [null]
        script: figures.py
        script_variables: [cin_ff, step_mv, drift_uv]
    conditions:
      vin:
        display: IN (V)
        enumerate: [0.3, 1.65, 3.0]

  psrr:
    display: Supply rejection (stretch)
    description: ratio of a 100 kHz ripple on VDD to the ripple it causes at OUT
    spec:
      psrr_db:
        display: PSRR (dB), stretch row
        stretch: true
        minimum:
          value: 40
    tool:
      ngspice:
        template: psrr.sch
        variables: [null]
        script: figures.py
        script_variables: [psrr_db, psrr_vdd_db]
    conditions:
      vin:
        display: IN (V)
        enumerate: [0.3, 1.65, 3.0]

  output_noise:
    display: Output noise (stretch)
    description: output noise integrated from 100 Hz to 4 MHz, rms, IN at 1.65 V, 10 pF on OUT
    spec:
      vn_out_uv:
        display: Output noise (uV rms), stretch row
        stretch: true
        maximum:
          value: 150
    tool:
      ngspice:
        template: noise.sch
        variables: [null]
        script: figures.py
        script_variables: [vn_out_uv]

  offset_rails:
    display: Offset at the rails (stretch)
    description: "|OUT - IN| at IN = 0.1 V and 3.2 V, nominal; the figures over 0.2 V to 3.1 V are shown beside them"
    spec:
      offset_low_mv:
        display: Offset at 0.1 V (mV), stretch row
        stretch: true
        maximum:
          value: 25
      offset_high_mv:
        display: Offset at 3.2 V (mV), stretch row
        stretch: true
        maximum:
          value: 25
    tool:
      ngspice:
        template: offset.sch
        variables: [null]
        script: figures.py
        script_variables: [offset_low_mv, offset_high_mv, offset_max_mv, out_minus_in_0p2_mv, out_minus_in_3p1_mv]
