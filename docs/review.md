# achene-bridge: design review table

Each finding of the plan's design review (DR1-DR10) and of the second review of the plan (cases 1-4),
with the test or run that answers it and its result, or the step that will. Figures name their run;
all are from the schematic (transistors, tt unless said) in the session's runs listed in README.md.

## First review (DR1-DR10)

| DR | finding | answered in the design by | test or run | result |
|---|---|---|---|---|
| DR1 | triangle CM follows supply ripple | `trigen` integrates against the unbypassed tap VH; int2's CMFB refers to VH (`vcm` makes VH) | `psrr` at every corner; project row on triangle CM tracking | see README results; the tracking row is pending (next step) |
| DR2 | PSRR budget did not add up | both networks built of equal 50 k units (Rfb = 4 units, R1 = 2 x 2 units) for matching | `psrr` scales both networks to 3 sigma from 30-seed runs and prints a, b, c of each | see README results |
| DR3 | int1 leaves reset holding its own offset | `signcmp` stores int1's output at reset release and decides on the change | `cal` (offset_mv); 20-seed `offset_mismatch` with `offset_untrimmed` beside it | see README results |
| DR4 | the SAR truncates | half-LSB cell on during decisions (HALF = not RUN), search clears a bit when the ramp rose | `trimdac` bench (steps over all codes); the logic bench with offsets between codes is step 3 | see README results; logic bench pending |
| DR5 | calibration drove the bridge from CLK | in START, CAL and MUTED int2 is held in reset (rst2 = not run) and the P-side `pwmcmp` drives both halves through each `hbridge`'s mux | `cal` at typical; CLK at 45 % and 55 % duty | `cal` at tt: see README; the duty runs are pending (next step) |
| DR6 | calibration before VDD and VCM are valid | calctl waits in IDLE for pok and vok and counts START from them; `pgood` and the precharge are the next step | `startup` with a VDD ramp and EN high | pending: `pgood` and precharge not built |
| DR7 | EN low could shoot through the bridge | EN (bren) enters each `hbridge` as a low request ahead of its non-overlap stage | `hbridge` bench: EN falling at several phases, peak PVDD current | see README results |
| DR8 | trim drifts with temperature, kept across MUTE | MUTE falling re-runs the 8 steps (calctl); a temperature-stable unit current is open (second review, case 2) | calibrate cold, measure hot (project row) | pending |
| DR9 | up-shifter at DVDD 1.62 V with VDD 5.5 V | `lsup` sized with the pull-down at least 3x the pull-up | `lsup` bench; the crossing ss/-40 C/1.62 V/5.5 V is run in the crossings run | `lsup` at tt: see README; the crossing is pending |
| DR10 | CI too long | DAC bits as binary cells with m; benches keep to their budgets | CI and bench times in README | see README |

## Second review (cases 1-4)

| case | finding | answer | status |
|---|---|---|---|
| 1 | a legal supply step moves VDD/2 away from the bypassed VCM and would drop pgood in mid-chime | calctl reads vok (VCM in its window) only while it waits to START; afterwards only pok (UVLO) returns it to IDLE | rule built in calctl; `pgood` itself and the supply-step run are pending |
| 2 | a constant-gm current can't hold I*Rfb over temperature | needs a temperature-stable reference through Rfb's poly | still open, listed in signoff/pending |
| 3 | START could time out while pgood holds the blocks off | bias follows EN alone (`bias` EN from the EN pin); START's 16 clocks count from pok and vok | built in calctl and the top; the power-up bench with 20 mV raw offset of each sign is pending with `pgood` |
| 4 | with EN low the feedback resistors pull VCM below mid-rail | int1's T-switches open both legs while BREN is low; benches solve VCM from the operating point with EN low | `cal` prints vcm_err_mv (VCM's error at the start) |
