# achene-bridge datasheet

Filterless class-D bridge-tied-load speaker driver for an automotive chime and warning-tone channel,
SKY130 (g5v0d10v5 devices, res_high_po, cap_mim_m3_1), with power-up offset calibration.

Every figure below names its source: **schematic** (transistor-level simulation of the blocks'
hand-written netlists), **extracted** (int1, the first integrator with its trim DAC, simulated from
its drawn layout's merged extraction inside an otherwise schematic driver), or **model** (the
real-number SystemVerilog model fitted from block benches at the same corner). The run that made
each figure is named at the head of its table. Nothing here was measured on silicon.

## Features

- 5 V supply (4.5-5.5 V), -40 to 125 C, 8 ohm + 40 uH speaker in bridge-tied load, no output filter
- Closed-loop gain 4 (differential), 50 kohm input resistors to the summing nodes
- 250 kHz three-state (BD) PWM from the 1.8 V carrier clock, double-feedback loop of two first-order
  fully differential integrators; the triangle's amplitude is 0.4 x VDD (supply feed-forward)
- Offset trimmed at each rise of EN, by an 8-bit current DAC searched by successive approximation
  from a correlated-double-sampling sign comparator: output offset within 2 mV, calibration within
  350 us
- Mute with re-trim at unmute; EN low holds both outputs at PGND through the non-overlap stages
- Bandgap reference and clamped gate-drive rails for the power switches

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| VDD, VSS | supply | 5 V | analog supply and ground |
| PVDD, PGND | supply | 5 V | bridge supply and ground (the same rail on the board) |
| DVDD | supply | 1.8 V | calibration logic and the level shifters' low side (1.62-1.98 V) |
| INP, INN | input | analog | differential input, common mode = VCM; 50 kohm to the summing nodes |
| OUTP, OUTN | output | 5 V | bridge outputs to the speaker |
| VCM | in/out | analog | mid-rail AC ground: on-chip divider, bypass with 1 uF to VSS |
| CLK | input | 1.8 V | 250 kHz carrier clock, duty 45-55 % |
| EN | input | 1.8 V | low: bias off, both outputs at PGND, logic in reset; hold low until the supplies are up (no power-on reset yet) |
| MUTE | input | 1.8 V | high: after calibration stay muted (outputs in phase at 50 %) |
| DONE | output | 1.8 V | the trim code is final |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDD = PVDD | 4.5 | 5.0 | 5.5 | V |
| DVDD | 1.62 | 1.8 | 1.98 | V |
| junction temperature | -40 | 27 | 125 | C |
| CLK frequency | | 250 | | kHz |
| CLK duty | 45 | 50 | 55 | % |
| load | | 8 ohm + 40 uH | | |
| VCM bypass | | 1 | | uF |

The locked corners: tt (5.0 V, 27 C, DVDD 1.8 V); ss_cold (4.5 V, -40 C, 1.62 V, passives high);
ss_hot (4.5 V, 125 C, 1.62 V, passives high); ff_cold (5.5 V, -40 C, 1.98 V, passives low).

## Sequence and timing

Hold EN low until VDD, PVDD and DVDD are within their ranges. calctl has no power-on reset yet:
with EN high at power-up it can skip the calibration and keep a random trim code.

calctl (SystemVerilog, 1.8 V, clocked by CLK) runs:

1. **IDLE** while EN is low: bias off, both integrators held in reset, both outputs at PGND.
2. **START**, 16 clocks (64 us) from EN: bias, common-mode loops and the triangle settle; the inputs are
   disconnected and the input resistors' outer ends sit on VCM; both halves switch in phase at 50 %
   from the P-side comparator (no differential voltage on the load).
3. **CAL**, 8 successive-approximation steps of 1 reset clock and 6 integrate clocks (224 us): int1 runs
   open, the sign comparator stores its output at reset release and decides on the change 6 clocks
   later; a half-LSB cell is on during decisions so the search rounds.
4. **MUTED** while MUTE is high: as CAL, with the code held and DONE high. MUTE falling re-runs the
   eight steps (DONE low meanwhile), then RUN.
5. **RUN**: both integrators released at a CLK edge, the B half on its own comparator, inputs on.

| timing | figure | source |
|---|---|---|
| EN rising to DONE rising | 311 us at every corner (limit 350) | CI run of commit 7e92776, schematic, int1 extracted |
| START | 16 clocks | calctl |
| one SAR step | 7 clocks (28 us) | calctl |

## Results

The figures are from one run of `.ci/run` (`signoff run signoff/achene.toml`) on a clean clone of
commit 7e92776, 2026-12-22, at the locked corners and over signoff's fixed mismatch seeds at tt:
SIGNOFF PASS for the configuration (78 of 78 rows, 3 of 3 planted faults caught), int1's own
configuration (signoff/int1.toml: DRC, LVS, extraction, its row) SIGNOFF PASS. The tables below are
written from that run's values by `scripts/datasheet.py`; signoff's own table of the run is
doc/results.md. What the run does not cover, and every part of the specification not built yet,
stands in `signoff/pending` (the whole-driver power-up and supply-step runs, calctl's power-on
reset, the mismatch spread of the trim step's drift, CI's CPU budget on a slower machine). Stretch
rows are printed and gate nothing: psrr_model_stretch (60 dB on the model) is missed (52.4-55.7 dB)
since the model follows the transistors at the 3-sigma trim code.

### The specification's rows (locked)

Worst value at each locked corner, the worst overall with where it was (a corner, a mismatch
sample or an `at` point), and the margin to the limit in the row's unit (positive when met).

<!-- figures:locked -->
<!-- written by scripts/datasheet.py from the CI run (.ci/run on a clean clone) of commit 7e92776, 2026-12-22; do not edit by hand -->
| row | limit | tt | ss_cold | ss_hot | ff_cold | worst (where) | margin | source |
|---|---|---|---|---|---|---|---|---|
| offset: output offset after calibration, /mean(OUTP - OUTN)/ over whole carrier periods, inputs at VCM, transistors | <= 2 mV | 0.003366 | 0.7815 | 0.005228 | 0.2033 | 0.7815 (ss_cold) | 1.219 | schematic, int1 extracted |
| offset_mismatch: output offset after calibration over 20 fixed mismatch seeds at typical, transistors: the short bench of the first integrator, trim DAC and sign comparator with the logic that runs them | <= 2 mV | 0.7537 |  |  |  | 0.7537 (tt sample 12) | 1.246 | schematic, int1 extracted |
| offset_untrimmed (stretch): output offset before trim, reported over 20 mismatch seeds | <= 100 mV | 15.88 |  |  |  | 15.88 (tt sample 18) | 84.12 | schematic, int1 extracted |
| cal_time: from EN rising to DONE rising, transistors | <= 350 us | 311 | 311 | 311 | 311 | 311 (ss_cold) | 39 | schematic, int1 extracted |
| unmute_pop: peak of OUTP - OUTN through a 20 kHz fourth-order low-pass across unmute, transistors | <= 20 mV | 0.3623 | 1.412 | 1.031 | 0.9267 | 1.412 (ss_cold) | 18.59 | schematic, int1 extracted |
| psrr: 100 mV of 20 kHz ripple on the 5 V rail, 3-sigma branch mismatch from short benches, inputs at VCM, transistors | >= 50 dB | 54.45 | 55.96 | 54.61 | 56.11 | 54.45 (tt) | 4.45 | schematic, int1 extracted |
| efficiency: 0.5 W of 1 kHz into 8 ohm + 40 uH, load power over all supply power in one period, transistors | >= 75 % | 90.05 | 91.24 | 87.16 | 91.5 | 87.16 (ss_hot) | 12.16 | schematic, int1 extracted |
| idle_current: all supply current, unmuted, inputs at VCM, averaged from a transient, transistors | <= 3 mA | 1.253 |  |  |  | 1.253 (tt) | 1.747 | schematic, int1 extracted |
| thdn: THD+N at 1 kHz and 0.5 W in a 20 kHz band, real-number model fitted from block benches at the same corner | <= 0.1 % | 0.01856 | 0.02759 | 0.0262 | 0.0135 | 0.02759 (ss_cold) | 0.07241 | model |
| thdn_stretch (stretch): THD+N at 1 kHz and 0.5 W, model | <= 0.03 % | 0.01856 | 0.02759 | 0.0262 | 0.0135 | 0.02759 (ss_cold) | 0.002408 | model |
| psrr_model_stretch (stretch): PSRR at 20 kHz with 3-sigma branch mismatch, model | >= 60 dB | 52.43 | 53.89 | 55.7 | 54.16 | 52.43 (tt) | -7.571 | model |
| model_agreement: /model PSRR - transistor PSRR/ at the same corner and mismatch | <= 3 dB | 2.022 | 2.071 | 1.091 | 1.948 | 2.071 (ss_cold) | 0.9287 | model |
| gain_typical: closed-loop gain at 1 kHz, whole driver after calibration, transistors | 3.88-4.12 V/V | 3.99 |  |  |  | 3.99 (tt) | 0.1096 | schematic, int1 extracted |
| gain: closed-loop gain at 1 kHz, whole driver after calibration, transistors | 3.88-4.12 V/V | 3.99 | 3.988 | 3.983 | 3.992 | 3.983 (ss_hot) | 0.1031 | schematic, int1 extracted |
| loop_overshoot: modulator loop stability: overshoot of the carrier-period average of OUTP - OUTN after a small input step | <= 20 % | 14.38 | 5.229 | 2.015 | 4.058 | 14.38 (tt) | 5.624 | schematic, int1 extracted |
| int1_phase_margin: first integrator's amplifier in its own network, differential loop | >= 60 deg | 81.65 | 79.35 | 83.38 | 79.22 | 79.22 (ff_cold) | 19.22 | schematic, int1 extracted |
| int1_cmfb_phase_margin: first integrator's amplifier, common-mode feedback loop | >= 60 deg | 108.3 | 98.69 | 111.9 | 104.9 | 98.69 (ss_cold) | 38.69 | schematic, int1 extracted |
| int2_phase_margin: second integrator's amplifier in its own network, differential loop | >= 60 deg | 91.01 | 91.02 | 91.31 | 90.67 | 90.67 (ff_cold) | 30.67 | schematic |
| int2_cmfb_phase_margin: second integrator's amplifier, common-mode feedback loop | >= 60 deg | 68.61 | 70.64 | 70.81 | 66.5 | 66.5 (ff_cold) | 6.501 | schematic |
| trigen_phase_margin: triangle generator's integrating amplifier in its own network | >= 60 deg | 87.86 | 95.65 | 85.85 | 89.14 | 85.85 (ss_hot) | 25.85 | schematic |
| bias_startup: self-biased reference within 5% of its final current after EN or a supply ramp, worst case, from a transient | <= 20 us | 0.1099 | 0.1154 | 0.1339 | 0.08642 | 0.1339 (ss_hot) | 19.87 | schematic |
| logic_bench: failed checks of the self-checking calibration-logic bench and its reset test | <= 0 | 0 |  |  |  | 0 (tt) | 0 | RTL |
| logic_violations: routing, DRC and antenna violations of the calibration logic after the stock OpenROAD flow on sky130_fd_sc_hd | <= 0 | 0 |  |  |  | 0 (tt) | 0 | RTL |
| logic_setup_slack: worst setup slack at the slow and fast corners with a 5% derate | >= 0 ns | 99.37 |  |  |  | 99.37 (tt) | 99.37 | RTL |
| logic_hold_slack: worst hold slack at the slow and fast corners with a 5% derate | >= 0 ns | 0.1587 |  |  |  | 0.1587 (tt) | 0.1587 | RTL |
<!-- /figures:locked -->

### The project's rows (the design reviews' answers and the blocks' own limits)

<!-- figures:project -->
<!-- written by scripts/datasheet.py from the CI run (.ci/run on a clean clone) of commit 7e92776, 2026-12-22; do not edit by hand -->
| row | limit | tt | ss_cold | ss_hot | ff_cold | worst (where) | margin | source |
|---|---|---|---|---|---|---|---|---|
| vcm_at_start: second review, case 4: VCM's error from VDD/2 at the operating point with EN low, solved by the bench, not preset | <= 10 mV | 0.0682 | 0.1877 | 0.07611 | 0.9301 | 0.9301 (ff_cold) | 9.07 | schematic, int1 extracted |
| switch_resistance: on-resistance of one bridge switch (the worse of high and low side) | <= 0.6 ohm | 0.3744 | 0.3374 | 0.5424 | 0.2974 | 0.5424 (ss_hot) | 0.05764 | schematic |
| dead_time_min: non-overlap of the power gates, shorter of the two output edges | >= 5 ns | 8.576 | 10.1 | 10.92 | 6.008 | 6.008 (ff_cold) | 1.008 | schematic |
| dead_time_max: non-overlap of the power gates, longer of the two output edges | <= 15 ns | 9.604 | 11.07 | 12.22 | 6.909 | 12.22 (ss_hot) | 2.781 | schematic |
| en_fall_current: DR7: a half's peak PVDD current when EN falls (mid-pulse, 1 ns after its output's rising edge, inside that edge's dead time) over a normal edge's peak at the same load current (0.4 A) | <= 1.1 | 1.005 | 1.012 | 1.012 | 1.014 | 1.014 (ff_cold) | 0.08594 | schematic |
| outputs_en_low: R2-5: both outputs' distance from PGND with EN low, the worse of the operating point and 10 ms later (nothing switches | <= 0.1 V | 2.589e-09 | 5.796e-10 | 1.08e-08 | 1.074e-08 | 1.08e-08 (ss_hot) | 0.1 | schematic |
| switch_drain_voltage: worst /VDS/, /VGD/ and drain-body reverse bias of the power switches over 11 V (the kit's documented g5v0d10v5 range), in edge runs at +-0.4 A with the body diodes conducting in the dead time | <= 100 % | 55.59 | 51.77 | 49.77 | 60.83 | 60.83 (ff_cold) | 39.17 | schematic |
| switch_gate_voltage: the power switches' worst gate-oxide voltage, /VGS/ or the gate against the drain end where the drain acts as the source (reverse conduction with the gate on), against 5.5 V (the kit's documented g5v0d10v5 VGS range), in the same runs | <= 5.5 V | 5.15 | 4.632 | 4.71 | 5.242 | 5.242 (ff_cold) | 0.2576 | schematic |
| bridge_width_mismatch: R2-2: output pulse-width difference of the two halves fed from one input (CAL's in-phase drive), 3 sigma over 20 fixed mismatch seeds | <= 0.48 ns |  |  |  |  | 3sigma of 20 samples: doc/results.md |  | schematic |
| comparator_delay: PWM comparator delay at 20 mV overdrive, inputs at VH - 1.2 V and VH + 1.2 V | <= 30 ns | 11.05 | 13 | 13.29 | 9.392 | 13.29 (ss_hot) | 16.71 | schematic |
| trim_step: DR4: largest step of the trim DAC between adjacent codes | <= 1.5 LSB | 1.001 | 1.001 | 1.003 | 1.002 | 1.003 (ss_hot) | 0.4966 | schematic |
| trim_span: trim DAC span, I(IOP) - I(ION) from code 0 to code 255, signed: rising with the code | 0.98-1.1 uA | 0.996 | 0.9957 | 0.9996 | 0.9914 | 0.9914 (ff_cold) | 0.01138 | schematic |
| trim_step_mismatch: DR4: largest step of the trim DAC over 20 fixed mismatch seeds | <= 1.5 LSB | 1.312 |  |  |  | 1.312 (tt sample 14) | 0.1883 | schematic |
| trim_step_temperature: R2-4: the trim step at int1's output (ILSB x Rfb, the DAC fed by trimref from the bandgap, Rfb's copy at the same temperature), its worst distance from its 27 C value over -40..125 C at the corner's process and supply | <= 1.5 % | 0.6334 | 0.6172 | 0.6172 | 0.6577 | 0.6577 (ff_cold) | 0.8423 | schematic |
| trim_step_supply: R2-4: the same step's worst distance from its value at 5.0 V over VDD 4.5..5.5 V at the corner's process and temperature | <= 1.5 % | 0.05179 | 0.03053 | 0.09246 | 0.03896 | 0.09246 (ss_hot) | 1.408 | schematic |
| trim_span_output: the trim span at int1's output, 255 x ILSB x Rfb, with the DAC fed by trimref: trim_span's 0.98-1.1 uA times Rfb's 200 k. With the unit current VBG over Rfb's poly the span in uA follows the poly's corner and temperature as Rfb does (about 8-12 uA into the DAC at the corners) | 196-220 mV | 199.3 | 198.1 | 199.2 | 198.1 | 198.1 (ss_cold) | 2.06 | schematic |
| trimref_phase_margin: R3-3: phase margin of trimref's loop (VR held at VBG), broken at the amplifier's feedback gate | >= 60 deg | 85.86 | 86.21 | 84.3 | 87.09 | 84.3 (ss_hot) | 24.3 | schematic |
| trimref_off: trimref's output into the DAC with EN low (bias off), at most a thousandth of its 10 uA: off as the bias block's IB7 is | <= 10 nA | 0.01514 | 0.00913 | 0.3954 | 0.01281 | 0.3954 (ss_hot) | 9.605 | schematic |
| trimref_start: from EN rising, with the bias off before and the bandgap running, until trimref's output stays within 1 % of its operating point (START gives 64 us before the first SAR step) | <= 20 us | 1.352 | 2.658 | 1.395 | 1.398 | 2.658 (ss_cold) | 17.34 | schematic |
| sign_decisions: DR3: wrong decisions of the sign comparator on +-1 mV changes after +-30 mV held offsets, with CM ripple | <= 0 | 0 | 0 | 0 | 0 | 0 (tt) | 0 | schematic |
| level_shifters: lsup and lsdn reach their rails at the corner's VDD and DVDD | >= 1 | 1 | 1 | 1 | 1 | 1 (tt) | 0 | schematic |
| level_shifters_dr9: DR9: lsup and lsdn reach their rails at DVDD 1.62 V with VDD 5.5 V, ss, -40 C (the latch pfets at their strongest against the pull-downs at their weakest) | >= 1 |  | 1 |  |  | 1 (ss_cold vdd=5.5) | 0 | schematic |
| triangle_cm: triangle mean minus VH at 50 % clock duty | <= 50 mV | 2.961 | 1.882 | 2.853 | 3.277 | 3.277 (ff_cold) | 46.72 | schematic |
| triangle_tracking: DR1: the 20 kHz part of the triangle's carrier-period mean minus int2's output common mode, with 100 mV of 20 kHz ripple on the supply (psrr's whole-driver run, 3-sigma branch mismatch) | <= 5 mV | 3.587 | 3.841 | 4.154 | 2.576 | 4.154 (ss_hot) | 0.8461 | schematic, int1 extracted |
| cal_offset_seeds: R2-2: output offset after the whole driver's calibration on 5 fixed mismatch seeds at tt (the locked row offset_mismatch reads the short trim bench's 20 seeds) | <= 2 mV | 0.4931 |  |  |  | 0.4931 (tt sample 5) | 1.507 | schematic, int1 extracted |
| cal_pop_seeds: R2-2: unmute pop (20 kHz fourth-order low-pass of OUTP - OUTN) on 5 fixed mismatch seeds at tt | <= 20 mV | 4.476 |  |  |  | 4.476 (tt sample 3) | 15.52 | schematic, int1 extracted |
| cal_duty_offset: DR5: output offset after calibration with CLK at 45 % and at 55 % duty | <= 2 mV | 0.07186 |  |  |  | 0.07186 (tt duty=0.45) | 1.928 | schematic, int1 extracted |
| cal_duty_pop: DR5: unmute pop (20 kHz fourth-order low-pass of OUTP - OUTN) with CLK at 45 % and at 55 % duty | <= 20 mV | 0.3025 |  |  |  | 0.3025 (tt duty=0.55) | 19.7 | schematic, int1 extracted |
| triangle_cm_duty: DR5: triangle mean minus VH with CLK at 45 % and at 55 % duty (the servo's integral path takes the clock's mean current) | <= 50 mV | 4.022 | 2.703 | 3.995 | 4.343 | 4.343 (ff_cold duty=0.45) | 45.66 | schematic |
| bias_supply: bias output current change for 100 mV of supply | <= 0.05 % | 0.003993 | 0.004573 | 0.000705 | 0.005967 | 0.005967 (ff_cold) | 0.04403 | schematic |
| bias_supply_cold_5v5: bias output current change for 100 mV of supply at ss, -40 C, VDD 5.5 V | <= 0.05 % |  | 0.00478 |  |  | 0.00478 (ss_cold vdd=5.5) | 0.04522 | schematic |
| bias_supply_hot_4v5: bias output current change for 100 mV of supply at ff, 125 C, VDD 4.5 V | <= 0.05 % |  |  |  | 0.01584 | 0.01584 (ff_cold temp=125 vdd=4.5) | 0.03416 | schematic |
| int1_ota_gain: R2-1: int1's two-stage OTA, differential gain at 10 Hz in int1's network loaded by int2's R3/R4, outputs at CMREF | >= 60 dB | 81.26 | 79.95 | 74.7 | 82.52 | 74.7 (ss_hot) | 14.7 | schematic, int1 extracted |
| int1_ota_gain_swing: R2-1: the same gain with the outputs held at +-1.5 V a side (3 V differential) by a slow bench servo's DC current into the summing nodes | >= 60 dB | 79.56 | 79.43 | 73.77 | 80.93 | 73.77 (ss_hot) | 13.77 | schematic, int1 extracted |
| bgr_startup: bandgap start-up: from the end of a 10 us VDD ramp from 0, from the zero-current state held by .ic at a steady VDD, and from the end of a 1 ms ramp, the worst time until VBG stays within 1 % of its operating point | <= 50 us | 2.528 | 3.169 | 4.029 | 1.431 | 4.029 (ss_hot) | 45.97 | schematic |
| bgr_temperature: R2-4: VBG's worst distance from its own 27 C value over -40..125 C (1 C steps) at the corner's process and supply, in % of the 27 C value | <= 1 % | 0.3945 | 0.3888 | 0.3888 | 0.405 | 0.405 (ff_cold) | 0.595 | schematic |
| bgr_supply: R2-4: VBG's change from VDD 4.5 to 5.5 V at the corner's temperature, in % of VBG at the corner's vdd | <= 0.2 % | 0.002556 | 0.001645 | 0.005777 | 0.001746 | 0.005777 (ss_hot) | 0.1942 | schematic |
| bgr_current: the bandgap's supply current at the operating point (checked against the end of the zero-state start-up transient) | <= 50 uA | 16.94 | 12.13 | 18.23 | 16.6 | 18.23 (ss_hot) | 31.77 | schematic |
| uvlo_rising: DR6: the UVLO's rising threshold (VDD where its comparator's output rises on a 3 V/ms ramp), at most 4.5 V less the 3-sigma allowance of 3.8 % (0.16 V: VBG's mismatch, sigma 1.25 %, with the divider's and the comparator's), so that a part at 3 sigma still reads the 4.5 V range as good | <= 4.34 V | 4.241 | 4.229 | 4.235 | 4.218 | 4.241 (tt) | 0.09887 | schematic |
| uvlo_falling: DR6: the UVLO's falling threshold, at least 3.95 V, so that with the 3-sigma allowance (0.15 V) a part stops above 3.8 V, where the bandgap that the thresholds read still holds 1 % at the four corners (it does down to 3.52-3.79 V) | >= 3.95 V | 4.014 | 4.003 | 3.997 | 3.996 | 3.996 (ff_cold) | 0.04622 | schematic |
| uvlo_hysteresis: DR6: the UVLO's rising less its falling threshold, at least 100 mV (the supply ripple that psrr applies is 100 mV peak): the rising one above the falling one with room | >= 100 mV | 227.1 | 226 | 237.5 | 221.6 | 221.6 (ff_cold) | 121.6 | schematic |
| pok_slow_supply: R3-5: VDD when POK reaches calctl on a supply rising in 0.6 ms, through the range (2-3.8 V) where the bandgap sags and a comparison against VBG alone would read the supply as good | >= 4 V | 4.448 | 4.451 | 4.48 | 4.382 | 4.382 (ff_cold) | 0.3822 | schematic |
| dvdd_rising: R3-2: the DVDD threshold (rising), at most 1.62 V less its 3-sigma allowance (3.8 %, 0.06 V), so that POK reads good inside the 1.62-1.98 V range | <= 1.56 V | 1.505 | 1.501 | 1.503 | 1.495 | 1.505 (tt) | 0.05546 | schematic |
| dvdd_falling: R3-2: the DVDD threshold (falling), at least 1.40 V: with its 3-sigma allowance the logic is reset before DVDD is 0.3 V below its range (the kit's cells are characterised from 1.60 V) | >= 1.4 V | 1.445 | 1.445 | 1.445 | 1.441 | 1.441 (ff_cold) | 0.04119 | schematic |
| pok_after_bandgap: R3-5: POK at calctl's input rises at least 5 us after VBG has last been outside 1 % of its final value, from a 20 us VDD ramp and from the bandgap's zero-current state (its overshoot to 1.8-3 V and its 0 V before the start) | >= 5 us | 14.88 | 21.55 | 20.69 | 11.91 | 11.91 (ff_cold) | 6.911 | schematic |
| pok_low_when_not_good: R3-5: calctl's POK and VOK inputs at their highest while VDD is absent (DVDD present) and until the bandgap has settled, against calctl's threshold of DVDD/2 | <= 0.2 V | 7.335e-09 | 7.124e-09 | 3.472e-08 | 5.033e-09 | 3.472e-08 (ss_hot) | 0.2 | schematic |
| pok_dvdd_absent: R3-2: POK and VOK on the 5 V side at their highest while DVDD is absent with VDD present | <= 0.2 V | 8.827e-09 | 7.949e-09 | 4.489e-08 | 1.08e-08 | 4.489e-08 (ss_hot) | 0.2 | schematic |
| pgood_switching: R3-3: transitions of pgood's comparators (UVLO and DVDD with hysteresis by positive feedback, the window's two), POK and VOK beyond the one each stimulus asks for, on slow ramps | <= 0 | 0 | 0 | 0 | 0 | 0 (tt) | 0 | schematic |
| vcm_window: DR6: the larger distance from VDD/2 at which VCM leaves VOK's window (about 10 mV) | <= 15 mV | 10.75 | 9.714 | 9.823 | 11.67 | 11.67 (ff_cold) | 3.329 | schematic |
| vcm_window_inner: DR6: the smaller distance from VDD/2 at which VCM enters VOK's window, at least 5 mV: wider than VCM's own error at its operating point (vcm_at_start) and the precharge's offset (about 2 mV sigma) | >= 5 mV | 9.93 | 8.875 | 8.863 | 10.98 | 8.863 (ss_hot) | 3.863 | schematic |
| vcm_settle: DR6: from VDD's arrival at the corner's supply to VOK at calctl's input with the 1 uF pin precharged from 0 V (the divider alone: 100 ms) | <= 5 ms | 2.186 | 2.874 | 2.563 | 1.824 | 2.874 (ss_cold) | 2.126 | schematic |
| vcm_attenuation: budget (VCM ripple): VDD over VCM at 20 kHz with the 1 uF bypass and the precharge present and off (BREN high), A >= 1000 | >= 1000 | 2.514e+04 | 2.752e+04 | 2.984e+04 | 2.111e+04 | 2.111e+04 (ff_cold) | 2.011e+04 | schematic |
| precharge_off_ripple: budget (VCM ripple): the precharge's largest current into the pin with BREN high and 100 mV peak of 20 kHz ripple on VDD | <= 1 uA | 0.006261 | 0.005973 | 0.01399 | 0.006963 | 0.01399 (ss_hot) | 0.986 | schematic |
| precharge_off_run: the precharge's largest current into the pin with BREN high while VCM is driven 20 mV either side of VDD/2 | <= 1 uA | 0.003501 | 0.003685 | 0.2035 | 0.002107 | 0.2035 (ss_hot) | 0.7965 | schematic |
| precharge_phase_margin: R3-3: phase margin of the precharge's loop (its transconductance into the pin's 1 uF, divider and ESR), 20 mV below VDD/2 | >= 60 deg | 89.74 | 89.94 | 89.85 | 89.51 | 89.51 (ff_cold) | 29.51 | schematic |
| pgood_current: pgood's own supply current, settled (1 % of the 3 mA idle limit) | <= 30 uA | 14.87 | 11.55 | 10.8 | 20.91 | 20.91 (ff_cold) | 9.093 | schematic |
<!-- /figures:project -->

## Block currents

Each block's mean supply current in uA, in RUN with the inputs at VCM (idle, unmuted), over 10 whole
carrier periods 54 us after EN. Run: `make currents` (`signoff sim signoff/currents.toml currents
--corner C --samples 0 -j 1`, benches/currents.py) on commit 7e92776, 2026-12-22; schematic, int1
extracted. Every instance draws each supply through its own sensor in the bench's copy of the
netlist, and the sensors add up to the pins' currents within 1 % + 1 uA or the bench fails. bias's
figure includes the 10 uA it sources into each of seven blocks' IB pins; pwmcmp and hbridge are two
instances each, lsup fourteen. signcmp is biased off in RUN. The locked idle-current row (<= 3 mA at
tt) is judged by the cal bench (see Results).

| block (instances) | supply | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| kit buffers (buf_2) (16) | DVDD | 0.02 | 0.02 | 0.02 | 0.03 |
| lsup (14) | DVDD | 0.00 | 0.00 | 0.00 | -0.00 |
| lsup (14) | VDD | 2.67 | 2.24 | 2.08 | 3.37 |
| lsdn (3) | VDD | 0.00 | 0.00 | 0.00 | 0.00 |
| lsdn (3) | DVDD | 0.00 | 0.00 | 0.00 | 0.00 |
| bias (1) | VDD | 92.92 | 60.09 | 104.22 | 87.15 |
| vcm (1) | VDD | 20.52 | 16.83 | 15.41 | 27.05 |
| bgr (1) | VDD | 16.94 | 12.13 | 18.24 | 16.60 |
| trimref (1) | VDD | 24.49 | 19.17 | 22.26 | 28.04 |
| pgood (1) | VDD | 14.87 | 11.55 | 10.80 | 20.91 |
| pgood (1) | DVDD | 0.54 | 0.44 | 0.41 | 0.70 |
| vcmpre (1) | VDD | 10.07 | 7.74 | 7.68 | 13.26 |
| int1 (1) | VDD | 251.79 | 164.87 | 272.16 | 244.92 |
| int2 (1) | VDD | 236.42 | 144.76 | 270.64 | 216.22 |
| trigen (1) | VDD | 76.94 | 46.62 | 85.61 | 73.93 |
| pwmcmp (2) | VDD | 226.44 | 138.00 | 256.32 | 210.04 |
| signcmp (1) | VDD | 0.00 | 0.00 | 0.00 | 0.00 |
| hbridge (2) | PVDD | 279.55 | 234.47 | 241.90 | 342.27 |
| **VDD pin** | | 974.1 | 624.0 | 1065.4 | 941.5 |
| **PVDD pin** | | 279.6 | 234.5 | 241.9 | 342.3 |
| **DVDD pin** | | 0.6 | 0.5 | 0.4 | 0.7 |
| **all supplies (mA)** | | 1.254 | 0.859 | 1.308 | 1.284 |

## Layout

int1 (the first integrator with its two-stage OTA and the 8-bit trim DAC) is drawn by one Magic Tcl
script from the kit's device generators (`layout/int1.tcl`): 772 x 752 um (581,290 um2), DRC 0 in the
kit's KLayout deck and in Magic's full rules, LVS match (signoff/int1.toml). Every other block is a
schematic: no area is given for them.

![int1 layout](int1_layout.png)

## Plots

Calibration at tt (`doc/cal_tt.png`, from the CI run's cal record named under Results; schematic,
int1 extracted): EN, DONE, int1's ramps in the eight SAR steps and the carrier-period mean of
OUTP - OUTN across unmute.

![calibration at tt](cal_tt.png)

The tone at tt (`doc/tone_tt.png`, from the same run's tone record): the 1 V output step, then
1 kHz at 0.5 W, and the bridge outputs in BD modulation.

![tone at tt](tone_tt.png)

THD+N against output power and PSRR against ripple frequency on the model at tt
(`doc/model_records.png`, `make model-records` on commit bd932fa with the model's fits of that
commit and the trim at code 128; doc/model.md has the figures and the run). Transistor points at
20 kHz are the psrr row's (Results; the trim held at code 168 there). Efficiency against power is
not plotted: the efficiency row is one transistor point at 0.5 W per corner (Results).

![model records](model_records.png)

The bandgap over temperature (`doc/bgr.png`), the trim step over temperature with the unit current
from the bandgap (`doc/trimref.png`) and pgood's thresholds (`doc/pgood.png`) are in doc/blocks.md
with the runs that made them.
