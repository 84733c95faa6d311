# achene-bridge: design review table

Each finding of the plan's design review (DR1-DR10) and of the second review of the plan (cases 1-4),
with the test or run that answers it and its result, or the step that will. Figures are from the
schematic (transistors), from the CI run that README.md names, unless a row says otherwise.

## First review (DR1-DR10)

| DR | finding | answered in the design by | test or run | result |
|---|---|---|---|---|
| DR1 | triangle CM follows supply ripple | `trigen` integrates against the unbypassed tap VH; int2's CMFB refers to VH (`vcm` makes VH) | `psrr` at every corner; project row on triangle CM tracking | psrr 61.2-63.8 dB at the four corners; the tracking row with ripple is pending (review_tracking) |
| DR2 | PSRR budget did not add up | both networks built of equal 50 k units (Rfb = 4 units, R1 = 2 x 2 units) for matching | `psrr` scales both networks to 3 sigma from 30-seed runs and prints a, b, c of each | 3 sigma: a = 0.056 %, b = -0.060 %, c = 0.006 % (int1), a3 = 0.070 %, b3 = -0.059 %, c3 = 0.008 % (int2); psrr 61.3 dB at tt |
| DR3 | int1 leaves reset holding its own offset | `signcmp` stores int1's output at reset release and decides on the change | `cal` (offset_mv); 20-seed `offset_mismatch` with `offset_untrimmed` beside it; `signcmp` bench | 20 seeds: offset at most 1.14 mV after trim, 0.4-18.8 mV before; signcmp 0 wrong decisions over 10 seeds |
| DR4 | the SAR truncates | half-LSB cell on during decisions (HALF = not RUN), search clears a bit when the ramp rose | `trimdac` bench (steps over all codes); the logic bench with offsets between codes is step 3 | largest step 1.003 LSB at the corners, 1.55 LSB on one of 20 seeds (pending); logic bench pending |
| DR5 | calibration drove the bridge from CLK | in START, CAL and MUTED int2 is held in reset (rst2 = not run) and the P-side `pwmcmp` drives both halves through each `hbridge`'s mux | `cal` at typical; CLK at 45 % and 55 % duty | cal: code 128 at every corner without mismatch, the bridge's CAL difference below 0.04 mV; the duty runs are pending (review_duty) |
| DR6 | calibration before VDD and VCM are valid | calctl waits in IDLE for pok and vok and counts START from them; `pgood` and the precharge are the next step | `startup` with a VDD ramp and EN high | pending: `pgood` and precharge not built |
| DR7 | EN low could shoot through the bridge | EN (bren) enters each `hbridge` as a low request ahead of its non-overlap stage | `hbridge` bench: EN falling at several phases, peak PVDD current | no gate overlap; peak current 1.34-1.47 x the load current (limit 1.1), from the drivers' gate charge: pending |
| DR8 | trim drifts with temperature, kept across MUTE | MUTE falling re-runs the 8 steps (calctl); a temperature-stable unit current is open (second review, case 2) | calibrate cold, measure hot (project row) | pending |
| DR9 | up-shifter at DVDD 1.62 V with VDD 5.5 V | `lsup` sized with the pull-down at least 3x the pull-up | `lsup` bench; the crossing ss/-40 C/1.62 V/5.5 V is run in the crossings run | `lsup` levels at the four corners; a scratch operating-point deck gave the pull-down 5.1 x the pull-up at the crossing (not a row); the crossings run is pending |
| DR10 | CI too long | DAC bits as binary cells with m `mult`; benches keep to their budgets | CI and bench times in README | missed: about 1.5 s per simulated us, not 0.2 s; CI time in README |

## Second review (cases 1-4)

The four cases of the second review, and what the design does about each, are in
`doc/design_review.rst`: case 1 built in the logic (pgood pending), case 2 open, case 3 built in the
logic and the top cell (power-up run pending), case 4 fixed (row vcm_at_start).
