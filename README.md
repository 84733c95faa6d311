# achene-bridge

A filterless class-D bridge-tied-load speaker driver for the chime and warning-tone channel of an
automotive body controller, on SKY130 (g5v0d10v5 devices, res_high_po, cap_mim_m3_1). It drives an
8 ohm + 40 uH cabin speaker from the 5 V rail (4.5-5.5 V, -40..125 C) with a closed-loop gain of 4,
through a 250 kHz three-state (BD) modulator in a double-feedback loop of two first-order fully
differential integrators. At every power-up it trims its output offset by an 8-bit current DAC,
searched by successive approximation from a correlated-double-sampling sign comparator, so that no
DC heats the voice coil and unmute does not pop.

This is the first cut: every block as hand-written transistor-level SPICE, the calibration logic
(SystemVerilog) running inside the transistor simulation through ngspice's d_cosim, working at
typical. Corners, mismatch closure, the drawn first integrator, the real-number model, the logic's
own bench and flow come next; what is open stands in `signoff/pending`.

## Block diagram

```
 INP --[Tsw]-R1--+--------+      +----------+     +--------+    +---------+   OUTP
 INN --[Tsw]-R2--+ int1   |--R3--| int2     |-----| pwmcmp |-+--| hbridge |--+--->  8 ohm
                 | ota+C1 |--R4--| ota+C3   |-----| x2     | |  | x2      |  |     40 uH
      trimdac -->+--------+      +----------+     +--------+ |  +---------+  +--- OUTN
                  Rfb1,2 ^          Rfb3,4 ^          ^ tri   |  mux: in CAL/MUTED the P comparator
                         +------ OUTP/OUTN -+---------+       |       drives both halves
  calctl (SV, 1.8 V) --buf_2--> lsup x15 --> trim[7:0] rst1 rst2 run bren stb clk en (5 V)
        ^--- lsdn <-- signcmp (CDS of int1's output)    trigen <-- CLK;  bias, vcm (VCM pin, VH)
```

Blocks (one file each in `blocks/`, ports in `docs/blocks.md`): `ota`, `trimdac`, `int1`, `int2`,
`trigen`, `pwmcmp`, `signcmp`, `hbridge`, `bias`, `vcm`, `lsup`, `lsdn`; the top cell `achene`
(`blocks/achene.spice`) holds only instances, wiring and estimated wire loads. `calctl`
(`rtl/calctl.sv`) sequences EN -> START (16 clocks) -> CAL (8 steps of 1 reset + 6 integrate
clocks) -> MUTED or RUN.

## Results

RESULTS_TABLE

Bench run times (one core each, from the CI run below, with eight runs sharing the machine's eight
cores): `cal` (0.36 ms of the whole driver) about 9 minutes, `tone` (1.46 ms) about RUNTIME_TONE,
`psrr` (30 branch-mismatch decks and 0.22 ms of the whole driver at trtol 1) about RUNTIME_PSRR, the
block benches from seconds (`trimdac`, `lsup`) to 5 minutes (`hbridge`). The whole CI (`.ci/run` on
a clean clone) took CI_TIME, over the plan's 25 minutes: the whole driver simulates at about 1.5 s
per carrier microsecond (about 600 MOSFETs with the logic's kit buffers and 14 level shifters), not
the plan's 0.2 s.

## Running it

Tools the project needs: `signoff` (the sign-off command installed on this machine; only its last
line SIGNOFF PASS means signed off, and SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`), ngspice 45 with XSPICE d_cosim and Icarus Verilog 13 (`ivlng`), the SKY130 kit
under `$PDK_ROOT`, GNU make, and Python 3 with numpy, scipy and matplotlib (`requirements.txt`).

- `make demo`: the main job. Builds the logic for d_cosim, runs the `cal` and `tone` benches at
  typical (`signoff sim`), and plots the calibration (`docs/cal_tt.png`: EN, DONE, int1's ramps and
  the carrier-period average of OUTP - OUTN).
- `make test`: the tests. The project's own tests (pytest: measurements, netlist scaling, post
  scripts), then `signoff run` on each configuration in `signoff/`. `.ci/run` installs what it uses
  and runs exactly this.

Benches (`benches/`, plain ngspice decks; `signoff/achene.toml` lists them): `cal` (EN, calibration,
unmute), `tone` (calibration, small step, 1 kHz at 0.5 W), `psrr` (command: 30-seed branch mismatch
runs, a 3-sigma copy of the netlist, whole circuit with 20 kHz ripple), `int1`, `int2`, `trigen`
(loop gains), `startup` (bias start-up), `trimdac`, `pwmcmp`, `hbridge`, `signcmp`, `lsup`. Every
whole-circuit bench starts from the operating point with EN low and solves VCM there.

## Repository

`blocks/` circuits, `rtl/` calctl and its d_cosim wrapper, `benches/` decks and post scripts,
`scripts/` measurements (Python), `tests/` own tests (`tests/cases/` inputs, `tests/faults/` planted
faults), `signoff/` configuration, locked limits and the open items, `docs/` block ports, design
notes, the review table.
