<!-- Written by signoff run (build/signoff/achene/spec/table.md) in the CI run of commit 1090507 on a clean clone, 2026-12-20; copied unchanged. Schematic (transistors), no layout. -->

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output offset after calibration, \|mean(OUTP - OUTN)\| over whole carrier periods, inputs at VCM, transistors | at most 2 | 0.0040591 | mV | ss_hot | 0.00020523 | 0.0040591 | met on the schematic |
| output offset after calibration over 20 fixed mismatch seeds at typical, transistors | at most 2 | 1.1424 | mV | tt sample 1 | 0.012658 | 1.1424 | met on the schematic |
| output offset before trim, reported over 20 mismatch seeds; the trim spans +-100 mV | at most 100 | 18.782 | mV | tt sample 9 | 0.39049 | 18.782 | met on the schematic (stretch) |
| from EN rising to DONE rising, transistors | at most 350 | 311 | us | ss_cold | 311 | 311 | met on the schematic |
| peak of OUTP - OUTN through a 20 kHz fourth-order low-pass across unmute, transistors | at most 20 | 3.906e-05 | mV | ff_cold | 4.0897e-08 | 3.906e-05 | met on the schematic |
| 100 mV of 20 kHz ripple on the 5 V rail, 3-sigma branch mismatch from short benches, inputs at VCM, transistors | at least 50 | 61.171 | dB | ss_cold | 61.171 | 63.768 | met on the schematic |
| 0.5 W of 1 kHz into 8 ohm + 40 uH, load power over all supply power in one period, transistors | at least 75 | 86.75 | % | ss_hot | 86.75 | 91.767 | met on the schematic |
| all supply current, unmuted, inputs at VCM, averaged from a transient, transistors | at most 3 | 1.0941 | mA | tt | 1.0941 | 1.0941 | met on the schematic |
| THD+N at 1 kHz and 0.5 W in a 20 kHz band, real-number model fitted from block benches at the same corner | at most 0.1 |  | % |  |  |  | not measured |
| THD+N at 1 kHz and 0.5 W, model | at most 0.03 |  | % |  |  |  | not measured (stretch) |
| PSRR at 20 kHz with 3-sigma branch mismatch, model | at least 60 |  | dB |  |  |  | not measured (stretch) |
| \|model PSRR - transistor PSRR\| at the same corner and mismatch | at most 3 |  | dB |  |  |  | not measured |
| closed-loop gain at 1 kHz, whole driver after calibration, transistors | at least 3.88, at most 4.12 | 3.7841 | V/V | tt | 3.7841 | 3.7841 | missed on the schematic |
| closed-loop gain at 1 kHz, whole driver after calibration, transistors | at least 3.88, at most 4.12 | 3.7554 | V/V | ss_cold | 3.7554 | 3.7933 | missed on the schematic |
| modulator loop stability: overshoot of the carrier-period average of OUTP - OUTN after a small input step | at most 20 | 14.087 | % | ss_hot | 6.2746 | 14.087 | met on the schematic |
| first integrator's amplifier in its own network, differential loop | at least 60 | 92.722 | deg | ss_cold | 92.722 | 93.484 | met on the schematic |
| first integrator's amplifier, common-mode feedback loop | at least 60 | 69.228 | deg | ff_cold | 69.228 | 73.472 | met on the schematic |
| second integrator's amplifier in its own network, differential loop | at least 60 | 90.666 | deg | ff_cold | 90.666 | 91.306 | met on the schematic |
| second integrator's amplifier, common-mode feedback loop | at least 60 | 66.501 | deg | ff_cold | 66.501 | 70.813 | met on the schematic |
| triangle generator's integrating amplifier in its own network | at least 60 | 80.107 | deg | ss_hot | 80.107 | 88.256 | met on the schematic |
| self-biased reference within 5% of its final current after EN or a supply ramp, worst case, from a transient | at most 20 | 0.17345 | us | ss_hot | 0.042298 | 0.17345 | met on the schematic |
| failed checks of the self-checking calibration-logic bench and its reset test | at most 0 |  |  |  |  |  | not measured |
| routing, DRC and antenna violations of the calibration logic after the stock OpenROAD flow on sky130_fd_sc_hd | at most 0 |  |  |  |  |  | not measured |
| worst setup slack at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| second review, case 4: VCM's error from VDD/2 at the operating point with EN low, solved by the bench, not preset | at most 10 | 0.043422 | mV | ss_hot | 0.0004573 | 0.043422 | met on the schematic |
| on-resistance of one bridge switch (the worse of high and low side) | at most 0.6 | 0.5423 | ohm | ss_hot | 0.29052 | 0.5423 | met on the schematic |
| non-overlap of the power gates, shorter of the two output edges | at least 5 | 3.552 | ns | ff_cold | 3.552 | 11.574 | missed on the schematic |
| non-overlap of the power gates, longer of the two output edges | at most 15 | 14.823 | ns | ss_hot | 5.484 | 14.823 | met on the schematic |
| DR7: peak PVDD current over the load current when EN falls at several phases, 1 ns after an edge among them | at most 1.1 | 1.4685 |  | ff_cold | 1.3418 | 1.4685 | missed on the schematic |
| PWM comparator delay at 20 mV overdrive, inputs at VH - 1.2 V and VH + 1.2 V | at most 30 | 13.294 | ns | ss_hot | 9.3925 | 13.294 | met on the schematic |
| DR4: largest step of the trim DAC between adjacent codes | at most 1.5 | 1.0034 | LSB | ss_hot | 1.001 | 1.0034 | met on the schematic |
| trim DAC span, I(IOP) - I(ION) from code 0 to code 255, signed: rising with the code; 1 uA is +-100 mV at the output | at least 0.98, at most 1.1 | 0.98801 | uA | ff_cold | 0.98801 | 0.99964 | met on the schematic |
| DR4: largest step of the trim DAC over 20 fixed mismatch seeds | at most 1.5 | 1.5473 | LSB | tt sample 15 | 1.0186 | 1.5473 | missed on the schematic |
| DR3: wrong decisions of the sign comparator on +-1 mV changes after +-30 mV held offsets, with CM ripple | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| lsup and lsdn reach their rails at the corner's VDD and DVDD | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| triangle mean minus VH at 50 % clock duty | at most 50 | 6.774 | mV | ff_cold | 4.798 | 6.774 | met on the schematic |
| bias output current change for 100 mV of supply | at most 0.05 | 0.040844 | % | ff_cold | 0.0032357 | 0.040844 | met on the schematic |
