# Crossings of the block benches

Made by `make crossings` on the schematic, int1 on its merged extraction (2026-12-21, commit 74c9b1d).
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
| int1_phase_margin | int1.pm_deg | >= 60 deg | 76.6397 deg | 68.3141 deg | 72.608 deg | 79.2781 deg | 67.4472 deg |
| int1_cmfb_phase_margin | int1.cmfb_pm_deg | >= 60 deg | 96.2095 deg | 116.307 deg | 99.432 deg | 103.917 deg | 114.903 deg |
| int2_phase_margin | int2.pm_deg | >= 60 deg | 90.9882 deg | 91.0491 deg | 90.8539 deg | 90.8391 deg | 91.118 deg |
| int2_cmfb_phase_margin | int2.cmfb_pm_deg | >= 60 deg | 70.4995 deg | 67.507 deg | 69.748 deg | 67.4463 deg | 67.6074 deg |
| trigen_phase_margin | trigen.pm_deg | >= 60 deg | 97.1708 deg | 79.3635 deg | 100.42 deg | 86.0025 deg | 77.7198 deg |
| bias_startup | startup.t_start_us | <= 20 us | 0.100806 us | 0.101483 us | 0.093591 us | 0.106362 us | 0.09564 us |
| switch_resistance | hbridge.ron_ohm | <= 0.6 ohm | 0.312741 ohm | 0.508662 ohm | 0.297345 ohm | 0.337393 ohm | 0.542363 ohm |
| dead_time_min | hbridge.dead_ns_min | >= 5 ns | 8.68525 ns | 8.31456 ns | 7.69941 ns | 7.90454 ns | 8.76433 ns |
| dead_time_max | hbridge.dead_ns_max | <= 15 ns | 9.69581 ns | 9.75607 ns | 8.59328 ns | 8.81445 ns | 10.0287 ns |
| en_fall_current | hbridge.en_ipeak_ratio | <= 1.1 | 1.00799 | 1.00642 | 1.0149 | 1.01019 | 1.01288 |
| outputs_en_low | hbridge.en_low_v | <= 0.1 V | 9.15998e-09 V | 6.54282e-08 V | 1.07369e-08 V | 5.79617e-10 V | 1.08049e-08 V |
| switch_drain_voltage | hbridge.drain_use_pct | <= 100 % | 60.8583 % | 49.7638 % | 60.8781 % | 51.7635 % | 49.7714 % |
| switch_gate_voltage | hbridge.gate_max_v | <= 5.5 V | 5.25612 V | 4.69861 V | 5.24532 V | 4.6317 V | 4.7103 V |
| bridge_width_mismatch | hbwidth.width_diff_ns | <= 0.48 ns | 0.2236091 ns (3sigma of 2 samples; 2 values from -0.14355 to 0.22361) | 0.2855492 ns (3sigma of 2 samples; 2 values from -0.20541 to 0.28555) | 0.420232 ns (3sigma of 2 samples; 2 values from -0.31247 to 0.42023) | 0.1639227 ns (3sigma of 2 samples; 2 values from -0.10684 to 0.16392) | 0.2132609 ns (3sigma of 2 samples; 2 values from -0.14749 to 0.21326) |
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
| int1_ota_gain | int1.ota_gain_db | >= 60 dB | 80.0394 dB | 76.6308 dB | 84.7848 dB | 78.2004 dB | 72.9566 dB |
| int1_ota_gain_swing | int1.ota_gain_swing_db | >= 60 dB | 79.6876 dB | 74.4073 dB | 82.8699 dB | 77.6745 dB | 72.0542 dB |
| bgr_startup | bgr.startup_us | <= 50 us | 2.022787 us | 3.103128 us | 1.821054 us | 3.149662 us | 4.504927 us |
| bgr_temperature | bgr.vbg_temp_pct | <= 1.0 % | 0.3895585 % | 0.4039406 % | 0.3907832 % | 0.4030567 % | 0.4030567 % |
| bgr_supply | bgr.vbg_supply_pct | <= 0.2 % | 0.001644566 % | 0.01193522 % | 0.001352738 % | 0.002337497 % | 0.03115521 % |
| bgr_current | bgr.ivdd_ua | <= 50 uA | 12.23975 uA | 23.01066 uA | 12.40237 uA | 15.32109 uA | 23.22824 uA |

Exit status of each `signoff sim` (0: every row met; 1: a row missed or not measured):

- ss_cold_hv: block benches 0, hbwidth 0
- ff_hot_lv: block benches 0, hbwidth 0
- ff_cold_rchigh: block benches 0, hbwidth 0
- ss_cold_rclow: block benches 0, hbwidth 0
- ss_hot_rclow: block benches 0, hbwidth 0

## Rows not met in this run

None.
