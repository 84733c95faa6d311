<!-- Written by signoff run (build/signoff/achene/spec/table.md) in the CI run (.ci/run) of commit 7e92776 on a clean clone, 2026-12-22; copied unchanged. int1 simulated from its merged extraction (layout/int1.tcl, make extracted); every other block from its schematic (transistors); the model rows from the real-number model fitted at each corner; the logic rows from the RTL and its flow. -->

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output offset after calibration, \|mean(OUTP - OUTN)\| over whole carrier periods, inputs at VCM, transistors | at most 2 | 0.78149 | mV | ss_cold | 0.0033657 | 0.78149 | met on the schematic |
| output offset after calibration over 20 fixed mismatch seeds at typical, transistors: the short bench of the first integrator, trim DAC and sign comparator with the logic that runs them | at most 2 | 0.75365 | mV | tt sample 12 | 0.025088 | 0.75365 | met on the schematic |
| output offset before trim, reported over 20 mismatch seeds; the trim spans +-100 mV | at most 100 | 15.878 | mV | tt sample 18 | 0.0064273 | 15.878 | met on the schematic (stretch) |
| from EN rising to DONE rising, transistors | at most 350 | 311 | us | ss_cold | 311 | 311 | met on the schematic |
| peak of OUTP - OUTN through a 20 kHz fourth-order low-pass across unmute, transistors | at most 20 | 1.4117 | mV | ss_cold | 0.36229 | 1.4117 | met on the schematic |
| 100 mV of 20 kHz ripple on the 5 V rail, 3-sigma branch mismatch from short benches, inputs at VCM, transistors | at least 50 | 54.45 | dB | tt | 54.45 | 56.108 | met on the schematic |
| 0.5 W of 1 kHz into 8 ohm + 40 uH, load power over all supply power in one period, transistors | at least 75 | 87.156 | % | ss_hot | 87.156 | 91.501 | met on the schematic |
| all supply current, unmuted, inputs at VCM, averaged from a transient, transistors | at most 3 | 1.2527 | mA | tt | 1.2527 | 1.2527 | met on the schematic |
| THD+N at 1 kHz and 0.5 W in a 20 kHz band, real-number model fitted from block benches at the same corner | at most 0.1 | 0.027592 | % | ss_cold | 0.013501 | 0.027592 | met on the schematic |
| THD+N at 1 kHz and 0.5 W, model | at most 0.03 | 0.027592 | % | ss_cold | 0.013501 | 0.027592 | met on the schematic (stretch) |
| PSRR at 20 kHz with 3-sigma branch mismatch, model | at least 60 | 52.429 | dB | tt | 52.429 | 55.7 | missed on the schematic (stretch) |
| \|model PSRR - transistor PSRR\| at the same corner and mismatch | at most 3 | 2.0713 | dB | ss_cold | 1.091 | 2.0713 | met on the schematic |
| closed-loop gain at 1 kHz, whole driver after calibration, transistors | at least 3.88, at most 4.12 | 3.9896 | V/V | tt | 3.9896 | 3.9896 | met on the schematic |
| closed-loop gain at 1 kHz, whole driver after calibration, transistors | at least 3.88, at most 4.12 | 3.9831 | V/V | ss_hot | 3.9831 | 3.9922 | met on the schematic |
| modulator loop stability: overshoot of the carrier-period average of OUTP - OUTN after a small input step | at most 20 | 14.376 | % | tt | 2.0151 | 14.376 | met on the schematic |
| first integrator's amplifier in its own network, differential loop | at least 60 | 79.219 | deg | ff_cold | 79.219 | 83.376 | met |
| first integrator's amplifier, common-mode feedback loop | at least 60 | 98.692 | deg | ss_cold | 98.692 | 111.94 | met |
| second integrator's amplifier in its own network, differential loop | at least 60 | 90.666 | deg | ff_cold | 90.666 | 91.306 | met on the schematic |
| second integrator's amplifier, common-mode feedback loop | at least 60 | 66.501 | deg | ff_cold | 66.501 | 70.813 | met on the schematic |
| triangle generator's integrating amplifier in its own network | at least 60 | 85.855 | deg | ss_hot | 85.855 | 95.653 | met on the schematic |
| self-biased reference within 5% of its final current after EN or a supply ramp, worst case, from a transient | at most 20 | 0.1339 | us | ss_hot | 0.086417 | 0.1339 | met on the schematic |
| failed checks of the self-checking calibration-logic bench and its reset test | at most 0 | 0 |  | tt | 0 | 0 | met |
| routing, DRC and antenna violations of the calibration logic after the stock OpenROAD flow on sky130_fd_sc_hd | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack at the slow and fast corners with a 5% derate | at least 0 | 99.375 | ns | tt | 99.375 | 99.375 | met |
| worst hold slack at the slow and fast corners with a 5% derate | at least 0 | 0.1587 | ns | tt | 0.1587 | 0.1587 | met |
| second review, case 4: VCM's error from VDD/2 at the operating point with EN low, solved by the bench, not preset | at most 10 | 0.93009 | mV | ff_cold | 0.068197 | 0.93009 | met on the schematic |
| on-resistance of one bridge switch (the worse of high and low side) | at most 0.6 | 0.54236 | ohm | ss_hot | 0.29739 | 0.54236 | met on the schematic |
| non-overlap of the power gates, shorter of the two output edges | at least 5 | 6.008 | ns | ff_cold | 6.008 | 10.916 | met on the schematic |
| non-overlap of the power gates, longer of the two output edges | at most 15 | 12.219 | ns | ss_hot | 6.9086 | 12.219 | met on the schematic |
| DR7: a half's peak PVDD current when EN falls (mid-pulse, 1 ns after its output's rising edge, inside that edge's dead time) over a normal edge's peak at the same load current (0.4 A); the power switches' own overlap current is printed beside it (en_shoot_through_a) | at most 1.1 | 1.0141 |  | ff_cold | 1.0047 | 1.0141 | met on the schematic |
| R2-5: both outputs' distance from PGND with EN low, the worse of the operating point and 10 ms later (nothing switches; the bias block is off, the dead-time current comes from the cell's own PVDD resistor) | at most 0.1 | 1.0805e-08 | V | ss_hot | 5.7962e-10 | 1.0805e-08 | met on the schematic |
| worst \|VDS\|, \|VGD\| and drain-body reverse bias of the power switches over 11 V (the kit's documented g5v0d10v5 range), in edge runs at +-0.4 A with the body diodes conducting in the dead time; the excursions beyond the rails are printed (exc_above_v, exc_below_v) | at most 100 | 60.832 | % | ff_cold | 49.772 | 60.832 | met on the schematic |
| the power switches' worst gate-oxide voltage, \|VGS\| or the gate against the drain end where the drain acts as the source (reverse conduction with the gate on), against 5.5 V (the kit's documented g5v0d10v5 VGS range), in the same runs | at most 5.5 | 5.2424 | V | ff_cold | 4.6317 | 5.2424 | met on the schematic |
| R2-2: output pulse-width difference of the two halves fed from one input (CAL's in-phase drive), 3 sigma over 20 fixed mismatch seeds; the loop keeps it as offset (0.48 ns is 0.6 mV) | at most 0.48 | 0.22487 | ns | tt, 3sigma of 20 samples | -0.20864 | 0.22487 | met on the schematic |
| PWM comparator delay at 20 mV overdrive, inputs at VH - 1.2 V and VH + 1.2 V | at most 30 | 13.294 | ns | ss_hot | 9.3925 | 13.294 | met on the schematic |
| DR4: largest step of the trim DAC between adjacent codes | at most 1.5 | 1.0034 | LSB | ss_hot | 1.0013 | 1.0034 | met on the schematic |
| trim DAC span, I(IOP) - I(ION) from code 0 to code 255, signed: rising with the code; 1 uA is +-100 mV at the output | at least 0.98, at most 1.1 | 0.99138 | uA | ff_cold | 0.99138 | 0.99965 | met on the schematic |
| DR4: largest step of the trim DAC over 20 fixed mismatch seeds | at most 1.5 | 1.3117 | LSB | tt sample 14 | 1.0211 | 1.3117 | met on the schematic |
| R2-4: the trim step at int1's output (ILSB x Rfb, the DAC fed by trimref from the bandgap, Rfb's copy at the same temperature), its worst distance from its 27 C value over -40..125 C at the corner's process and supply | at most 1.5 | 0.65775 | % | ff_cold | 0.61718 | 0.65775 | met on the schematic |
| R2-4: the same step's worst distance from its value at 5.0 V over VDD 4.5..5.5 V at the corner's process and temperature | at most 1.5 | 0.092462 | % | ss_hot | 0.030531 | 0.092462 | met on the schematic |
| the trim span at int1's output, 255 x ILSB x Rfb, with the DAC fed by trimref: trim_span's 0.98-1.1 uA times Rfb's 200 k. With the unit current VBG over Rfb's poly the span in uA follows the poly's corner and temperature as Rfb does (about 8-12 uA into the DAC at the corners); trim_span holds the DAC's own ratio at its design 10 uA | at least 196, at most 220 | 198.06 | mV | ss_cold | 198.06 | 199.26 | met on the schematic |
| R3-3: phase margin of trimref's loop (VR held at VBG), broken at the amplifier's feedback gate | at least 60 | 84.301 | deg | ss_hot | 84.301 | 87.093 | met on the schematic |
| trimref's output into the DAC with EN low (bias off), at most a thousandth of its 10 uA: off as the bias block's IB7 is | at most 10 | 0.39542 | nA | ss_hot | 0.00913 | 0.39542 | met on the schematic |
| from EN rising, with the bias off before and the bandgap running, until trimref's output stays within 1 % of its operating point (START gives 64 us before the first SAR step) | at most 20 | 2.6583 | us | ss_cold | 1.3521 | 2.6583 | met on the schematic |
| DR3: wrong decisions of the sign comparator on +-1 mV changes after +-30 mV held offsets, with CM ripple | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| lsup and lsdn reach their rails at the corner's VDD and DVDD | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| DR9: lsup and lsdn reach their rails at DVDD 1.62 V with VDD 5.5 V, ss, -40 C (the latch pfets at their strongest against the pull-downs at their weakest) | at least 1 | 1 |  | ss_cold vdd=5.5 | 1 | 1 | met on the schematic |
| triangle mean minus VH at 50 % clock duty | at most 50 | 3.277 | mV | ff_cold | 1.882 | 3.277 | met on the schematic |
| DR1: the 20 kHz part of the triangle's carrier-period mean minus int2's output common mode, with 100 mV of 20 kHz ripple on the supply (psrr's whole-driver run, 3-sigma branch mismatch) | at most 5 | 4.1539 | mV | ss_hot | 2.5758 | 4.1539 | met on the schematic |
| R2-2: output offset after the whole driver's calibration on 5 fixed mismatch seeds at tt (the locked row offset_mismatch reads the short trim bench's 20 seeds) | at most 2 | 0.49312 | mV | tt sample 5 | 0.030134 | 0.49312 | met on the schematic |
| R2-2: unmute pop (20 kHz fourth-order low-pass of OUTP - OUTN) on 5 fixed mismatch seeds at tt | at most 20 | 4.4765 | mV | tt sample 3 | 0.84216 | 4.4765 | met on the schematic |
| DR5: output offset after calibration with CLK at 45 % and at 55 % duty | at most 2 | 0.071858 | mV | tt duty=0.45 | 0.0042639 | 0.071858 | met on the schematic |
| DR5: unmute pop (20 kHz fourth-order low-pass of OUTP - OUTN) with CLK at 45 % and at 55 % duty | at most 20 | 0.3025 | mV | tt duty=0.55 | 0.24973 | 0.3025 | met on the schematic |
| DR5: triangle mean minus VH with CLK at 45 % and at 55 % duty (the servo's integral path takes the clock's mean current) | at most 50 | 4.343 | mV | ff_cold duty=0.45 | 1.129 | 4.343 | met on the schematic |
| bias output current change for 100 mV of supply | at most 0.05 | 0.0059675 | % | ff_cold | 0.00070498 | 0.0059675 | met on the schematic |
| bias output current change for 100 mV of supply at ss, -40 C, VDD 5.5 V | at most 0.05 | 0.0047805 | % | ss_cold vdd=5.5 | 0.0047805 | 0.0047805 | met on the schematic |
| bias output current change for 100 mV of supply at ff, 125 C, VDD 4.5 V | at most 0.05 | 0.015837 | % | ff_cold temp=125 vdd=4.5 | 0.015837 | 0.015837 | met on the schematic |
| R2-1: int1's two-stage OTA, differential gain at 10 Hz in int1's network loaded by int2's R3/R4, outputs at CMREF; the closed-loop gain errs by 5/A1 | at least 60 | 74.7 | dB | ss_hot | 74.7 | 82.515 | met |
| R2-1: the same gain with the outputs held at +-1.5 V a side (3 V differential) by a slow bench servo's DC current into the summing nodes | at least 60 | 73.765 | dB | ss_hot | 73.765 | 80.929 | met |
| bandgap start-up: from the end of a 10 us VDD ramp from 0, from the zero-current state held by .ic at a steady VDD, and from the end of a 1 ms ramp, the worst time until VBG stays within 1 % of its operating point | at most 50 | 4.0287 | us | ss_hot | 1.4314 | 4.0287 | met on the schematic |
| R2-4: VBG's worst distance from its own 27 C value over -40..125 C (1 C steps) at the corner's process and supply, in % of the 27 C value | at most 1 | 0.40501 | % | ff_cold | 0.38875 | 0.40501 | met on the schematic |
| R2-4: VBG's change from VDD 4.5 to 5.5 V at the corner's temperature, in % of VBG at the corner's vdd | at most 0.2 | 0.0057768 | % | ss_hot | 0.0016446 | 0.0057768 | met on the schematic |
| the bandgap's supply current at the operating point (checked against the end of the zero-state start-up transient) | at most 50 | 18.229 | uA | ss_hot | 12.132 | 18.229 | met on the schematic |
| DR6: the UVLO's rising threshold (VDD where its comparator's output rises on a 3 V/ms ramp), at most 4.5 V less the 3-sigma allowance of 3.8 % (0.16 V: VBG's mismatch, sigma 1.25 %, with the divider's and the comparator's), so that a part at 3 sigma still reads the 4.5 V range as good | at most 4.34 | 4.2411 | V | tt | 4.2178 | 4.2411 | met on the schematic |
| DR6: the UVLO's falling threshold, at least 3.95 V, so that with the 3-sigma allowance (0.15 V) a part stops above 3.8 V, where the bandgap that the thresholds read still holds 1 % at the four corners (it does down to 3.52-3.79 V) | at least 3.95 | 3.9962 | V | ff_cold | 3.9962 | 4.0141 | met on the schematic |
| DR6: the UVLO's rising less its falling threshold, at least 100 mV (the supply ripple that psrr applies is 100 mV peak): the rising one above the falling one with room | at least 100 | 221.62 | mV | ff_cold | 221.62 | 237.53 | met on the schematic |
| R3-5: VDD when POK reaches calctl on a supply rising in 0.6 ms, through the range (2-3.8 V) where the bandgap sags and a comparison against VBG alone would read the supply as good | at least 4 | 4.3822 | V | ff_cold | 4.3822 | 4.48 | met on the schematic |
| R3-2: the DVDD threshold (rising), at most 1.62 V less its 3-sigma allowance (3.8 %, 0.06 V), so that POK reads good inside the 1.62-1.98 V range | at most 1.56 | 1.5045 | V | tt | 1.4948 | 1.5045 | met on the schematic |
| R3-2: the DVDD threshold (falling), at least 1.40 V: with its 3-sigma allowance the logic is reset before DVDD is 0.3 V below its range (the kit's cells are characterised from 1.60 V) | at least 1.4 | 1.4412 | V | ff_cold | 1.4412 | 1.4452 | met on the schematic |
| R3-5: POK at calctl's input rises at least 5 us after VBG has last been outside 1 % of its final value, from a 20 us VDD ramp and from the bandgap's zero-current state (its overshoot to 1.8-3 V and its 0 V before the start) | at least 5 | 11.911 | us | ff_cold | 11.911 | 21.55 | met on the schematic |
| R3-5: calctl's POK and VOK inputs at their highest while VDD is absent (DVDD present) and until the bandgap has settled, against calctl's threshold of DVDD/2 | at most 0.2 | 3.4724e-08 | V | ss_hot | 5.0333e-09 | 3.4724e-08 | met on the schematic |
| R3-2: POK and VOK on the 5 V side at their highest while DVDD is absent with VDD present | at most 0.2 | 4.4892e-08 | V | ss_hot | 7.9486e-09 | 4.4892e-08 | met on the schematic |
| R3-3: transitions of pgood's comparators (UVLO and DVDD with hysteresis by positive feedback, the window's two), POK and VOK beyond the one each stimulus asks for, on slow ramps | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| DR6: the larger distance from VDD/2 at which VCM leaves VOK's window (about 10 mV) | at most 15 | 11.671 | mV | ff_cold | 9.714 | 11.671 | met on the schematic |
| DR6: the smaller distance from VDD/2 at which VCM enters VOK's window, at least 5 mV: wider than VCM's own error at its operating point (vcm_at_start) and the precharge's offset (about 2 mV sigma) | at least 5 | 8.863 | mV | ss_hot | 8.863 | 10.982 | met on the schematic |
| DR6: from VDD's arrival at the corner's supply to VOK at calctl's input with the 1 uF pin precharged from 0 V (the divider alone: 100 ms) | at most 5 | 2.874 | ms | ss_cold | 1.8241 | 2.874 | met on the schematic |
| budget (VCM ripple): VDD over VCM at 20 kHz with the 1 uF bypass and the precharge present and off (BREN high), A >= 1000 | at least 1000 | 21113 |  | ff_cold | 21113 | 29840 | met on the schematic |
| budget (VCM ripple): the precharge's largest current into the pin with BREN high and 100 mV peak of 20 kHz ripple on VDD | at most 1 | 0.01399 | uA | ss_hot | 0.0059726 | 0.01399 | met on the schematic |
| the precharge's largest current into the pin with BREN high while VCM is driven 20 mV either side of VDD/2 | at most 1 | 0.20347 | uA | ss_hot | 0.0021072 | 0.20347 | met on the schematic |
| R3-3: phase margin of the precharge's loop (its transconductance into the pin's 1 uF, divider and ESR), 20 mV below VDD/2 | at least 60 | 89.51 | deg | ff_cold | 89.51 | 89.943 | met on the schematic |
| pgood's own supply current, settled (1 % of the 3 mA idle limit) | at most 30 | 20.907 | uA | ff_cold | 10.802 | 20.907 | met on the schematic |
