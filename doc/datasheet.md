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
- Offset trimmed at every power-up by an 8-bit current DAC searched by successive approximation from a
  correlated-double-sampling sign comparator: output offset within 2 mV, calibration within 350 us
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
| EN | input | 1.8 V | low: bias off, both outputs at PGND, logic in reset |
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
| EN rising to DONE rising | 311 us (limit 350) | schematic, int1 extracted, every corner (see Results) |
| START | 16 clocks | calctl |
| one SAR step | 7 clocks (28 us) | calctl |

## Results

RUN_NOTE

### The specification's rows (locked)

Worst value at each locked corner, the worst overall with where it was (a corner, a mismatch
sample or an `at` point), and the margin to the limit in the row's unit (positive when met).

<!-- figures:locked -->
<!-- /figures:locked -->

### The project's rows (the design reviews' answers and the blocks' own limits)

<!-- figures:project -->
<!-- /figures:project -->

## Block currents

BLOCK_CURRENTS

## Layout

int1 (the first integrator with its two-stage OTA and the 8-bit trim DAC) is drawn by one Magic Tcl
script from the kit's device generators (`layout/int1.tcl`): 772 x 752 um (581,290 um2), DRC 0 in the
kit's KLayout deck and in Magic's full rules, LVS match (signoff/int1.toml). Every other block is a
schematic: no area is given for them.

![int1 layout](int1_layout.png)

## Plots

PLOTS
