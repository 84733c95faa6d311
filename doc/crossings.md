# Crossings of the block benches

Made by `make crossings` on the schematic (2026-12-21, commit 5fb190d).
Every block bench ran once at each crossing that the specification's ranges allow and no
locked corner pairs, by `signoff sim` with
signoff/crossings.toml (the project's configuration plus the corners below). Values and
verdicts are signoff's own lines, gathered by scripts/crossings.py. hbwidth ran on 2 mismatch
seeds (signoff sim takes no fewer), so its 3 sigma is a check that the halves switch and
match, not a statistic; the other mismatch rows were not run. Whole-driver benches (cal, tone,
psrr, trim) are not part of this run. A cell with "at ..." is a row with settings of its own
(DR5's duty, or a project row kept at one crossing), run at that case's corner with them.
Causes and fixes: design notes, "Session 4: crossings".

| case | corner |
|---|---|
| ss_cold_hv | ss, VDD 5.5 V, -40 C, res/cap high, DVDD 1.62 V |
| ff_hot_lv | ff, VDD 4.5 V, 125 C, res/cap low, DVDD 1.62 V |
| ff_cold_rchigh | ff, VDD 5.5 V, -40 C, res/cap high, DVDD 1.98 V |
| ss_cold_rclow | ss, VDD 4.5 V, -40 C, res/cap low, DVDD 1.62 V |
| ss_hot_rclow | ss, VDD 4.5 V, 125 C, res/cap low, DVDD 1.62 V |

| row | figure | limit | ss_cold_hv | ff_hot_lv | ff_cold_rchigh | ss_cold_rclow | ss_hot_rclow |
|---|---|---|---|---|---|---|---|
| int1_phase_margin | int1.pm_deg | >= 60 deg | 103.355 deg | 70.1175 deg | 104.529 deg | 84.2051 deg | 69.2086 deg |
| int1_cmfb_phase_margin | int1.cmfb_pm_deg | >= 60 deg | 107.134 deg | 123.612 deg | 110.736 deg | 112.124 deg | 122.211 deg |
| int2_phase_margin | int2.pm_deg | >= 60 deg | 90.9882 deg | 91.0491 deg | 90.8539 deg | 90.8391 deg | 91.118 deg |
| int2_cmfb_phase_margin | int2.cmfb_pm_deg | >= 60 deg | 70.4995 deg | 67.507 deg | 69.748 deg | 67.4463 deg | 67.6074 deg |
| trigen_phase_margin | trigen.pm_deg | >= 60 deg | 97.1708 deg | 79.3635 deg | 100.42 deg | 86.0025 deg | 77.7198 deg |
| bias_startup | startup.t_start_us | <= 20 us | 0.100806 us | 0.101483 us | 0.093591 us | 0.106362 us | 0.09564 us |
| switch_resistance | hbridge.ron_ohm | <= 0.6 ohm | 0.302381 ohm | 0.508648 ohm | 0.290508 ohm | 0.33739 ohm | 0.542345 ohm |
| dead_time_min | hbridge.dead_ns_min | >= 5 ns | 8.75875 ns | 8.29765 ns | 7.72154 ns | 7.89264 ns | 8.74827 ns |
| dead_time_max | hbridge.dead_ns_max | <= 15 ns | 9.65303 ns | 9.64663 ns | 8.52001 ns | 8.80933 ns | 10 ns |
| en_fall_current | hbridge.en_ipeak_ratio | <= 1.1 | 1.00123 | 1.00013 | 1.00314 | 1.00002 | 1.00083 |
| outputs_en_low | hbridge.en_low_v | <= 0.1 V | 8.97004e-09 V | 6.54268e-08 V | 1.05497e-08 V | 5.79609e-10 V | 1.08046e-08 V |
| switch_drain_voltage | hbridge.drain_use_pct | <= 100 % | 60.8653 % | 49.7639 % | 60.8789 % | 51.7633 % | 49.7716 % |
| switch_gate_voltage | hbridge.gate_max_v | <= 5.5 V | **5.6199 V missed** | 4.69864 V | **5.61967 V missed** | 4.63174 V | 4.71042 V |
| bridge_width_mismatch | hbwidth.width_diff_ns | <= 0.48 ns | 0.2389973 ns (3sigma of 2 samples; 2 values from -0.23686 to 0.239) | 0.190834 ns (3sigma of 2 samples; 2 values from -0.17492 to 0.19083) | 0.2437055 ns (3sigma of 2 samples; 2 values from -0.18523 to 0.24371) | 0.2069288 ns (3sigma of 2 samples; 2 values from -0.2167 to 0.20693) | 0.1941716 ns (3sigma of 2 samples; 2 values from -0.20175 to 0.19417) |
| comparator_delay | pwmcmp.delay_ns | <= 30 ns | 9.4719 ns | 12.6744 ns | 9.39246 ns | 13.0035 ns | 13.2943 ns |
| trim_step | trimdac.dac_step_max_lsb | <= 1.5 LSB | 1.00235 LSB | 1.01614 LSB | 1.00181 LSB | 1.00126 LSB | 1.00344 LSB |
| trim_span | trimdac.dac_fs_ua | 0.98 to 1.1 uA | 0.992416 uA | 0.999176 uA | 0.991381 uA | 0.99572 uA | 0.999646 uA |
| trim_step_mismatch | trimdac.dac_step_max_lsb | <= 1.5 LSB | not run (mismatch row; the bench ran without seeds) | not run (mismatch row; the bench ran without seeds) | not run (mismatch row; the bench ran without seeds) | not run (mismatch row; the bench ran without seeds) | not run (mismatch row; the bench ran without seeds) |
| sign_decisions | signcmp.errors | <= 0 | 0 | 0 | 0 | 0 | 0 |
| level_shifters | lsup.levels_ok | >= 1 | 1 | 1 | 1 | 1 | 1 |
| level_shifters_dr9 | lsup.levels_ok | >= 1 | 1 (at vdd=5.5) | 1 (at vdd=5.5) | 1 (at vdd=5.5) | 1 (at vdd=5.5) | 1 (at vdd=5.5) |
| triangle_cm | trigen.tri_cm_mv | <= 50 mV | 2.87 mV | 3.214 mV | 3.306 mV | 1.877 mV | 2.817 mV |
| triangle_cm_duty | trigen.tri_cm_mv | <= 50 mV | 3.827 mV (at duty=0.45; 2 values from 1.995 to 3.827) | 4.476 mV (at duty=0.45; 2 values from 2.151 to 4.476) | 4.338 mV (at duty=0.45; 2 values from 2.36 to 4.338) | 2.722 mV (at duty=0.45; 2 values from 1.107 to 2.722) | 4.007 mV (at duty=0.45; 2 values from 1.807 to 4.007) |
| bias_supply | startup.ib_dsupply_pct | <= 0.05 % | 0.004780451 % | 0.01583674 % | 0.01156463 % | 0.007240232 % | 0.02242824 % |
| bias_supply_cold_5v5 | startup.ib_dsupply_pct | <= 0.05 % | 0.004780451 % (at vdd=5.5) | 0.00857077 % (at vdd=5.5) | 0.01156463 % (at vdd=5.5) | 0.009231869 % (at vdd=5.5) | 0.003996845 % (at vdd=5.5) |
| bias_supply_hot_4v5 | startup.ib_dsupply_pct | <= 0.05 % | 0.0007049843 % (at temp=125 vdd=4.5) | 0.01583674 % (at temp=125 vdd=4.5) | 0.006781591 % (at temp=125 vdd=4.5) | 0.02242824 % (at temp=125 vdd=4.5) | 0.02242824 % (at temp=125 vdd=4.5) |
| int1_ota_gain | int1.ota_gain_db | >= 60 dB | 80.0019 dB | 76.6003 dB | 84.7551 dB | 78.1657 dB | 72.9247 dB |
| int1_ota_gain_swing | int1.ota_gain_swing_db | >= 60 dB | 79.6485 dB | 74.3712 dB | 82.8388 dB | 77.635 dB | 72.0081 dB |

Exit status of each `signoff sim` (0: every row met; 1: a row missed or not measured):

- ss_cold_hv: block benches 1, hbwidth 0
- ff_hot_lv: block benches 0, hbwidth 0
- ff_cold_rchigh: block benches 1, hbwidth 0
- ss_cold_rclow: block benches 0, hbwidth 0
- ss_hot_rclow: block benches 0, hbwidth 0

## Rows not met in this run

- switch_gate_voltage at ss_cold_hv: 5.6199 V missed (missed); listed in signoff/pending (achene:spec:switch_gate_voltage)
- switch_gate_voltage at ff_cold_rchigh: 5.61967 V missed (missed); listed in signoff/pending (achene:spec:switch_gate_voltage)
