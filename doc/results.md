<!-- Written by signoff run (build/signoff/achene/spec/table.md) in the CI run (.ci/run) of commit 74c9b1d on a clean clone, 2026-12-21; copied unchanged. int1 simulated from its merged extraction (layout/int1.tcl, make extracted); every other block from its schematic (transistors). -->

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output offset after calibration, \|mean(OUTP - OUTN)\| over whole carrier periods, inputs at VCM, transistors | at most 2 | 0.54719 | mV | ff_cold | 0.015024 | 0.54719 | met on the schematic |
| output offset after calibration over 20 fixed mismatch seeds at typical, transistors: the short bench of the first integrator, trim DAC and sign comparator with the logic that runs them | at most 2 | 0.7551 | mV | tt sample 14 | 0.0060825 | 0.7551 | met on the schematic |
| output offset before trim, reported over 20 mismatch seeds; the trim spans +-100 mV | at most 100 | 19.928 | mV | tt sample 5 | 0.3051 | 19.928 | met on the schematic (stretch) |
| from EN rising to DONE rising, transistors | at most 350 | 311 | us | ss_cold | 311 | 311 | met on the schematic |
| peak of OUTP - OUTN through a 20 kHz fourth-order low-pass across unmute, transistors | at most 20 | 2.1688 | mV | ff_cold | 4.3542e-06 | 2.1688 | met on the schematic |
| 100 mV of 20 kHz ripple on the 5 V rail, 3-sigma branch mismatch from short benches, inputs at VCM, transistors | at least 50 | 55.626 | dB | ss_cold | 55.626 | 66.482 | met on the schematic |
| 0.5 W of 1 kHz into 8 ohm + 40 uH, load power over all supply power in one period, transistors | at least 75 | 87.175 | % | ss_hot | 87.175 | 91.567 | met on the schematic |
| all supply current, unmuted, inputs at VCM, averaged from a transient, transistors | at most 3 | 1.1945 | mA | tt | 1.1945 | 1.1945 | met on the schematic |
| THD+N at 1 kHz and 0.5 W in a 20 kHz band, real-number model fitted from block benches at the same corner | at most 0.1 |  | % |  |  |  | not measured |
| THD+N at 1 kHz and 0.5 W, model | at most 0.03 |  | % |  |  |  | not measured (stretch) |
| PSRR at 20 kHz with 3-sigma branch mismatch, model | at least 60 |  | dB |  |  |  | not measured (stretch) |
| \|model PSRR - transistor PSRR\| at the same corner and mismatch | at most 3 |  | dB |  |  |  | not measured |
| closed-loop gain at 1 kHz, whole driver after calibration, transistors | at least 3.88, at most 4.12 | 3.9895 | V/V | tt | 3.9895 | 3.9895 | met on the schematic |
| closed-loop gain at 1 kHz, whole driver after calibration, transistors | at least 3.88, at most 4.12 | 3.9832 | V/V | ss_hot | 3.9832 | 3.9925 | met on the schematic |
| modulator loop stability: overshoot of the carrier-period average of OUTP - OUTN after a small input step | at most 20 | 7.1068 | % | ss_hot | 2.3783 | 7.1068 | met on the schematic |
| first integrator's amplifier in its own network, differential loop | at least 60 | 79.219 | deg | ff_cold | 79.219 | 83.376 | met |
| first integrator's amplifier, common-mode feedback loop | at least 60 | 98.692 | deg | ss_cold | 98.692 | 111.94 | met |
| second integrator's amplifier in its own network, differential loop | at least 60 | 90.666 | deg | ff_cold | 90.666 | 91.306 | met on the schematic |
| second integrator's amplifier, common-mode feedback loop | at least 60 | 66.501 | deg | ff_cold | 66.501 | 70.813 | met on the schematic |
| triangle generator's integrating amplifier in its own network | at least 60 | 85.855 | deg | ss_hot | 85.855 | 95.653 | met on the schematic |
| self-biased reference within 5% of its final current after EN or a supply ramp, worst case, from a transient | at most 20 | 0.1339 | us | ss_hot | 0.086417 | 0.1339 | met on the schematic |
| failed checks of the self-checking calibration-logic bench and its reset test | at most 0 |  |  |  |  |  | not measured |
| routing, DRC and antenna violations of the calibration logic after the stock OpenROAD flow on sky130_fd_sc_hd | at most 0 |  |  |  |  |  | not measured |
| worst setup slack at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| second review, case 4: VCM's error from VDD/2 at the operating point with EN low, solved by the bench, not preset | at most 10 | 0.043797 | mV | ss_hot | 0.0007145 | 0.043797 | met on the schematic |
| on-resistance of one bridge switch (the worse of high and low side) | at most 0.6 | 0.54236 | ohm | ss_hot | 0.29739 | 0.54236 | met on the schematic |
| non-overlap of the power gates, shorter of the two output edges | at least 5 | 6.008 | ns | ff_cold | 6.008 | 10.916 | met on the schematic |
| non-overlap of the power gates, longer of the two output edges | at most 15 | 12.219 | ns | ss_hot | 6.9086 | 12.219 | met on the schematic |
| DR7: a half's peak PVDD current when EN falls (mid-pulse, 1 ns after its output's rising edge, inside that edge's dead time) over a normal edge's peak at the same load current (0.4 A); the power switches' own overlap current is printed beside it (en_shoot_through_a) | at most 1.1 | 1.0141 |  | ff_cold | 1.0047 | 1.0141 | met on the schematic |
| R2-5: both outputs' distance from PGND with EN low, the worse of the operating point and 10 ms later (nothing switches; the bias block is off, the dead-time current comes from the cell's own PVDD resistor) | at most 0.1 | 1.0805e-08 | V | ss_hot | 5.7962e-10 | 1.0805e-08 | met on the schematic |
| worst \|VDS\|, \|VGD\| and drain-body reverse bias of the power switches over 11 V (the kit's documented g5v0d10v5 range), in edge runs at +-0.4 A with the body diodes conducting in the dead time; the excursions beyond the rails are printed (exc_above_v, exc_below_v) | at most 100 | 60.832 | % | ff_cold | 49.772 | 60.832 | met on the schematic |
| the power switches' worst gate-oxide voltage, \|VGS\| or the gate against the drain end where the drain acts as the source (reverse conduction with the gate on), against 5.5 V (the kit's documented g5v0d10v5 VGS range), in the same runs | at most 5.5 | 5.2424 | V | ff_cold | 4.6317 | 5.2424 | met on the schematic |
| R2-2: output pulse-width difference of the two halves fed from one input (CAL's in-phase drive), 3 sigma over 20 fixed mismatch seeds; the loop keeps it as offset (0.48 ns is 0.6 mV) | at most 0.48 | 0.23957 | ns | tt, 3sigma of 20 samples | -0.20611 | 0.23957 | met on the schematic |
| PWM comparator delay at 20 mV overdrive, inputs at VH - 1.2 V and VH + 1.2 V | at most 30 | 13.294 | ns | ss_hot | 9.3925 | 13.294 | met on the schematic |
| DR4: largest step of the trim DAC between adjacent codes | at most 1.5 | 1.0034 | LSB | ss_hot | 1.0013 | 1.0034 | met on the schematic |
| trim DAC span, I(IOP) - I(ION) from code 0 to code 255, signed: rising with the code; 1 uA is +-100 mV at the output | at least 0.98, at most 1.1 | 0.99138 | uA | ff_cold | 0.99138 | 0.99965 | met on the schematic |
| DR4: largest step of the trim DAC over 20 fixed mismatch seeds | at most 1.5 | 1.3117 | LSB | tt sample 14 | 1.0211 | 1.3117 | met on the schematic |
| DR3: wrong decisions of the sign comparator on +-1 mV changes after +-30 mV held offsets, with CM ripple | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| lsup and lsdn reach their rails at the corner's VDD and DVDD | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| DR9: lsup and lsdn reach their rails at DVDD 1.62 V with VDD 5.5 V, ss, -40 C (the latch pfets at their strongest against the pull-downs at their weakest) | at least 1 | 1 |  | ss_cold vdd=5.5 | 1 | 1 | met on the schematic |
| triangle mean minus VH at 50 % clock duty | at most 50 | 3.277 | mV | ff_cold | 1.882 | 3.277 | met on the schematic |
| DR1: the 20 kHz part of the triangle's carrier-period mean minus int2's output common mode, with 100 mV of 20 kHz ripple on the supply (psrr's whole-driver run, 3-sigma branch mismatch) | at most 5 | 4.0487 | mV | ss_cold | 2.819 | 4.0487 | met on the schematic |
| R2-2: output offset after the whole driver's calibration on 5 fixed mismatch seeds at tt (the locked row offset_mismatch reads the short trim bench's 20 seeds) | at most 2 | 1.2203 | mV | tt sample 4 | 0.18247 | 1.2203 | met on the schematic |
| R2-2: unmute pop (20 kHz fourth-order low-pass of OUTP - OUTN) on 5 fixed mismatch seeds at tt | at most 20 | 3.9045 | mV | tt sample 2 | 1.5037 | 3.9045 | met on the schematic |
| DR5: output offset after calibration with CLK at 45 % and at 55 % duty | at most 2 | 0.054024 | mV | tt duty=0.55 | 0.015901 | 0.054024 | met on the schematic |
| DR5: unmute pop (20 kHz fourth-order low-pass of OUTP - OUTN) with CLK at 45 % and at 55 % duty | at most 20 | 0.35462 | mV | tt duty=0.55 | 0.23162 | 0.35462 | met on the schematic |
| DR5: triangle mean minus VH with CLK at 45 % and at 55 % duty (the servo's integral path takes the clock's mean current) | at most 50 | 4.343 | mV | ff_cold duty=0.45 | 1.129 | 4.343 | met on the schematic |
| bias output current change for 100 mV of supply | at most 0.05 | 0.0059675 | % | ff_cold | 0.00070498 | 0.0059675 | met on the schematic |
| bias output current change for 100 mV of supply at ss, -40 C, VDD 5.5 V | at most 0.05 | 0.0047805 | % | ss_cold vdd=5.5 | 0.0047805 | 0.0047805 | met on the schematic |
| bias output current change for 100 mV of supply at ff, 125 C, VDD 4.5 V | at most 0.05 | 0.015837 | % | ff_cold temp=125 vdd=4.5 | 0.015837 | 0.015837 | met on the schematic |
| R2-1: int1's two-stage OTA, differential gain at 10 Hz in int1's network loaded by int2's R3/R4, outputs at CMREF; the closed-loop gain errs by 5/A1 | at least 60 | 74.7 | dB | ss_hot | 74.7 | 82.515 | met |
| R2-1: the same gain with the outputs held at +-1.5 V a side (3 V differential) by a slow bench servo's DC current into the summing nodes | at least 60 | 73.765 | dB | ss_hot | 73.765 | 80.929 | met |
| bandgap start-up: from the end of a 10 us VDD ramp from 0, from the zero-current state held by .ic at a steady VDD, and from the end of a 1 ms ramp, the worst time until VBG stays within 1 % of its operating point | at most 50 | 4.0148 | us | ss_hot | 1.4363 | 4.0148 | met on the schematic |
| R2-4: VBG's worst distance from its own 27 C value over -40..125 C (1 C steps) at the corner's process and supply, in % of the 27 C value | at most 1 | 0.40501 | % | ff_cold | 0.38875 | 0.40501 | met on the schematic |
| R2-4: VBG's change from VDD 4.5 to 5.5 V at the corner's temperature, in % of VBG at the corner's vdd | at most 0.2 | 0.0057768 | % | ss_hot | 0.0016446 | 0.0057768 | met on the schematic |
| the bandgap's supply current at the operating point (checked against the end of the zero-state start-up transient) | at most 50 | 17.535 | uA | ss_hot | 11.719 | 17.535 | met on the schematic |
