# Bias block datasheet

CACE 2.13.0 made this datasheet in run RUN_2026-12-26_13-15-16 at commit d8e94c2 with uncommitted changes to the schematic, benches or datasheet.
It is the schematic (cells/bias/bias.sch, netlisted by xschem), not the layout, at the corners tt, ss_hot, ff_cold, ss_hot_rbcs, ff_cold_rwcs, sf, fs of signoff/bias.limits.toml.
Each CACE testbench in cace/bias/templates sets the corner and the row's VDD or ramp time and includes the signoff bench benches/NAME.sp whole, so the stimulus and the measurement are the signoff bench's own.
The limits are those of the locked table. The stretch row is judged against its limit like the others but gates no sign-off.
`cace/bias/datasheet.sh` remakes this file.


## Summary

**netlist source**: schematic

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| Start-up time (us)   | ngspice              | t_settle_us          |                |           |             |           |           20 |    1.31707 |   Pass ✅    |
| I_REF after start-up over I_REF at the operating point | ngspice              | iref_ratio           |            0.98 |   0.999996 |             |           |         1.02 |        1.0 |   Pass ✅    |
| Line sensitivity (%/V) | ngspice              | iref_pct_per_v       |                |           |             |           |            2 |  0.0390909 |   Pass ✅    |
| I_REF at 125 C over I_REF at -40 C | ngspice              | iref_hot_cold        |                |           |             |           |          2.5 |   1.615135 |   Pass ✅    |
| I_REF at 125 C over I_REF at -40 C, stretch row | ngspice              | iref_hot_cold        |                |           |             |           |          1.5 |   1.615135 |   Fail ❌    |
| V_SW error (mV)      | ngspice              | vsw_error_mv         |                |           |             |           |           30 | 0.005119519 |   Pass ✅    |
| Supply current (uA)  | ngspice              | idd_ua               |                |           |             |           |            5 |   3.886383 |   Pass ✅    |
| Output compliance (%) | ngspice              | iout_change_pct      |                |           |             |           |            2 |  0.1513543 |   Pass ✅    |

## Figures at each corner

### Start-up

| run | corner | tramp | t_settle_us | iref_ratio |
| :-- | -----: | ----: | ----------: | ---------: |
| run_00 | tt | 1u | 1.069 | 1.000 |
| run_01 | ss_hot | 1u | 1.317 | 1.000 |
| run_02 | ff_cold | 1u | 0.876 | 1.000 |
| run_03 | ss_hot_rbcs | 1u | 1.260 | 1.000 |
| run_04 | ff_cold_rwcs | 1u | 0.926 | 1.000 |
| run_05 | sf | 1u | 1.071 | 1.000 |
| run_06 | fs | 1u | 1.070 | 1.000 |
| run_07 | tt | 1m | 0.000 | 1.000 |
| run_08 | ss_hot | 1m | 0.000 | 1.000 |
| run_09 | ff_cold | 1m | 0.000 | 1.000 |
| run_10 | ss_hot_rbcs | 1m | 0.000 | 1.000 |
| run_11 | ff_cold_rwcs | 1m | 0.000 | 1.000 |
| run_12 | sf | 1m | 0.000 | 1.000 |
| run_13 | fs | 1m | 0.000 | 1.000 |

### Line sensitivity

| run | corner | iref_pct_per_v |
| :-- | -----: | -------------: |
| run_0 | tt | 2.110e-02 |
| run_1 | ss_hot | 1.662e-02 |
| run_2 | ff_cold | 3.249e-02 |
| run_3 | ss_hot_rbcs | 1.265e-02 |
| run_4 | ff_cold_rwcs | 3.909e-02 |
| run_5 | sf | 2.083e-02 |
| run_6 | fs | 2.148e-02 |

### Temperature

| run | corner | iref_hot_cold |
| :-- | -----: | ------------: |
| run_0 | tt | 1.610 |
| run_1 | ss_hot | 1.613 |
| run_2 | ff_cold | 1.607 |
| run_3 | ss_hot_rbcs | 1.604 |
| run_4 | ff_cold_rwcs | 1.615 |
| run_5 | sf | 1.609 |
| run_6 | fs | 1.611 |

### Temperature, compensated (stretch)

| run | corner | iref_hot_cold |
| :-- | -----: | ------------: |
| run_0 | tt | 1.610 |
| run_1 | ss_hot | 1.613 |
| run_2 | ff_cold | 1.607 |
| run_3 | ss_hot_rbcs | 1.604 |
| run_4 | ff_cold_rwcs | 1.615 |
| run_5 | sf | 1.609 |
| run_6 | fs | 1.611 |

### V_SW error

| run | corner | vdd | vsw_error_mv |
| :-- | -----: | --: | -----------: |
| run_00 | tt | 3.0 | 3.554e-03 |
| run_01 | ss_hot | 3.0 | 3.556e-03 |
| run_02 | ff_cold | 3.0 | 3.551e-03 |
| run_03 | ss_hot_rbcs | 3.0 | 3.551e-03 |
| run_04 | ff_cold_rwcs | 3.0 | 3.556e-03 |
| run_05 | sf | 3.0 | 3.554e-03 |
| run_06 | fs | 3.0 | 3.554e-03 |
| run_07 | tt | 3.3 | 4.300e-03 |
| run_08 | ss_hot | 3.3 | 4.302e-03 |
| run_09 | ff_cold | 3.3 | 4.297e-03 |
| run_10 | ss_hot_rbcs | 3.3 | 4.297e-03 |
| run_11 | ff_cold_rwcs | 3.3 | 4.302e-03 |
| run_12 | sf | 3.3 | 4.300e-03 |
| run_13 | fs | 3.3 | 4.300e-03 |
| run_14 | tt | 3.6 | 5.117e-03 |
| run_15 | ss_hot | 3.6 | 5.120e-03 |
| run_16 | ff_cold | 3.6 | 5.113e-03 |
| run_17 | ss_hot_rbcs | 3.6 | 5.113e-03 |
| run_18 | ff_cold_rwcs | 3.6 | 5.119e-03 |
| run_19 | sf | 3.6 | 5.117e-03 |
| run_20 | fs | 3.6 | 5.117e-03 |

### Supply current and output compliance

| run | corner | idd_ua | iout_change_pct |
| :-- | -----: | -----: | --------------: |
| run_0 | tt | 2.623 | 6.003e-03 |
| run_1 | ss_hot | 2.940 | 7.910e-02 |
| run_2 | ff_cold | 2.535 | 3.492e-03 |
| run_3 | ss_hot_rbcs | 3.886 | 0.151 |
| run_4 | ff_cold_rwcs | 1.925 | 3.851e-03 |
| run_5 | sf | 2.625 | 5.795e-03 |
| run_6 | fs | 2.621 | 6.272e-03 |
