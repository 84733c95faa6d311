# achene-bridge

A filterless class-D bridge-tied-load speaker driver for the chime and warning-tone channel of an
automotive body controller, on SKY130 (g5v0d10v5 devices, res_high_po, cap_mim_m3_1). It drives an
8 ohm + 40 uH cabin speaker from the 5 V rail (4.5-5.5 V, -40..125 C) with a closed-loop gain of 4,
through a 250 kHz three-state (BD) modulator in a double-feedback loop of two first-order fully
differential integrators. At every power-up it trims its output offset by an 8-bit current DAC,
searched by successive approximation from a correlated-double-sampling sign comparator, so that no
DC heats the voice coil and unmute does not pop.

Every block is hand-written transistor-level SPICE, and the calibration logic (SystemVerilog) runs
inside the transistor simulation through ngspice's d_cosim. The first integrator with its trim DAC
is drawn (Magic Tcl from the kit's generators; DRC 0, LVS match) and the benches simulate its
extraction. The bridge halves' last driver stages run from clamped gate-drive rails (`gdrail`)
set against the bandgap `bgr`, so the power switches' gates stay inside their documented 5.5 V at
5.5 V of supply. In the CI run of commit 74c9b1d (int1 extracted, every other block its schematic)
it calibrates in 311 us to within 0.55 mV (0.76 mV over 20 mismatch seeds), plays the 1 kHz tone at
0.5 W with a closed-loop gain of 3.983-3.993 (4 +- 3 %), and holds 55.6-66.5 dB of PSRR and 87-92 %
efficiency at every locked corner; with CLK at 45 and 55 % duty it still calibrates. Not met or not
built yet, all in `signoff/pending`: the real-number model, calctl's power-on reset (R3-2),
and CI's CPU budget.

## Block diagram

```
 INP --[Tsw]-R1--+--------+      +----------+     +--------+    +---------+   OUTP
 INN --[Tsw]-R2--+ int1   |--R3--| int2     |-----| pwmcmp |-+--| hbridge |--+--->  8 ohm
                 |ota2s+C1|--R4--| ota+C3   |-----| x2     | |  | x2      |  |     40 uH
      trimdac -->+--------+      +----------+     +--------+ |  +---------+  +--- OUTN
                  Rfb1,2 ^          Rfb3,4 ^          ^ tri   |  mux: in CAL/MUTED the P comparator
                         +------ OUTP/OUTN -+---------+       |       drives both halves
  calctl (SV, 1.8 V) --buf_2--> lsup x14 --> trim[7:0] rst1 rst2 run bren clk en (5 V)
        ^--- lsdn <-- signcmp (CDS of int1's output)    trigen <-- CLK;  bias, vcm (VCM pin, VH)
```

Blocks (one file each in `blocks/`, ports in `doc/blocks.md`): `ota`, `ota2s` (int1's), `trimdac`,
`int1`, `int2`, `trigen`, `pwmcmp`, `signcmp`, `hbridge` (with `gdrail`, its gate-drive rails),
`bias`, `vcm`, `lsup`, `lsdn`, `bgr`, `trimref` (the trim DAC's unit current, 2 VBG over a
res_high_po like Rfb's), `pgood` (supply supervision: UVLO, DVDD, the bandgap's ready flag, the VCM
window) and `vcmpre` (the VCM pin's precharge); the top cell
`achene` (`blocks/achene.spice`) holds only instances, wiring and estimated wire loads. `calctl`
(`rtl/calctl.sv`) sequences EN -> START (16 clocks) -> CAL (8 steps of 1 reset + 6 integrate
clocks) -> MUTED or RUN.

## Results

All figures below are from transistors: int1 (with its OTA and trim DAC) from its merged extraction
(`make extracted`), every other block from its schematic. They were made by one run of `.ci/run`
(`signoff run signoff/achene.toml`, then `signoff/int1.toml`) on a clean clone of commit 74c9b1d,
2026-12-21, at the locked corners tt (5 V, 27 C), ss_cold (4.5 V, -40 C), ss_hot (4.5 V, 125 C) and
ff_cold (5.5 V, -40 C) and over signoff's fixed mismatch seeds at tt; achene ended SIGNOFF OPEN and
int1 SIGNOFF PASS, exit 0, in 4021 s. Its own table is `doc/results.md` (signoff's spec/table.md of
that run, copied as it was written; signoff writes "on the schematic" for every row whose run had a
schematic cell in it). Later commits of the session change documents, signoff/pending, the plots
made from that run, and the Makefile's `crossings` target (it now rebuilds int1's extraction first;
CI does not run it). Rows not met, and every part not built yet, stand in `signoff/pending`, which
CI prints.

| row (specification) | limit | tt | worst over the corners or seeds | status |
|---|---|---|---|---|
| output offset after calibration | <= 2 mV | 0.057 mV | 0.55 mV (ff_cold) | met |
| offset over 20 mismatch seeds (`trim` bench, tt) | <= 2 mV | | 0.76 mV (seed 14) | met |
| offset before trim, 20 seeds (stretch, reported) | (<= 100 mV) | | 19.9 mV (seed 5) | reported |
| calibration time from EN | <= 350 us | 311 us | 311 us | met |
| unmute pop, 20 kHz 4th-order filter | <= 20 mV | 0.46 mV | 2.17 mV (ff_cold) | met |
| PSRR, 100 mV at 20 kHz, 3-sigma branch mismatch | >= 50 dB | 64.3 dB | 55.6 dB (ss_cold) | met |
| efficiency at 0.5 W, 1 kHz (0.495-0.498 W) | >= 75 % | 90.1 % | 87.2 % (ss_hot) | met |
| idle supply current (tt) | <= 3 mA | 1.19 mA | | met |
| closed-loop gain at 1 kHz (gain_typical, gain) | 3.88-4.12 | 3.990 | 3.983 (ss_hot) | met |
| loop overshoot after a 1 V output step | <= 20 % | 4.8 % | 7.1 % (ss_hot) | met |
| int1 (extracted) / int2 phase margin | >= 60 deg | | 79.2 (ff_cold) / 90.7 deg (ff_cold) | met |
| int1 (extracted) / int2 CMFB phase margin | >= 60 deg | | 98.7 (ss_cold) / 66.5 deg (ff_cold) | met |
| trigen phase margin | >= 60 deg | | 85.9 deg (ss_hot) | met |
| bias start-up | <= 20 us | | 0.13 us (ss_hot) | met |
| THD+N at 1 kHz, 0.5 W, model (doc/model.md; signoff sim, commit f9f603f) | <= 0.1 % | 0.020 % | 0.022 % (ff_cold) | met |
| model agreement on PSRR (doc/model.md; signoff sim psrr, commits f9f603f, bd932fa) | <= 3 dB | 0.59 dB | 9.87 dB (ss_cold) | open (pending) |
| logic bench failures; flow violations, setup and hold slack (slow and fast, 5 % derate) | 0; 0, >= 0, >= 0 ns | 0; 0, 99.37 ns, 0.159 ns | | met (`signoff sim`, commit e2daea0, RTL and model; 13 listed misses, R3-2) |

Project rows (the review's answers and the blocks' own limits, same run):

| project row | limit | worst | status |
|---|---|---|---|
| VCM error at the operating point with EN low (second review, case 4) | <= 10 mV | 0.044 mV (ss_hot) | met |
| bridge switch on-resistance | <= 0.6 ohm | 0.542 ohm (ss_hot) | met |
| dead time, shorter / longer edge (current-starved, R2-5) | 5-15 ns | 6.01 (ff_cold) / 12.22 ns (ss_hot) | met |
| EN falling: peak PVDD current over a normal edge's at the same load current (DR7) | <= 1.1 | 1.014 (ff_cold) | met |
| outputs with EN low, operating point and 10 ms (R2-5) | <= 0.1 V | 11 nV (ss_hot) | met |
| power switches' drain side, VDS and VGD over 11 V | <= 100 % | 61 % (ff_cold) | met |
| power switches' gate, VGS (documented to 5.5 V), clamped rails | <= 5.5 V | 5.24 V (ff_cold) | met |
| bridge halves' pulse-width difference, 3 sigma over 20 seeds (R2-2) | <= 0.48 ns | 0.24 ns | met |
| PWM comparator delay | <= 30 ns | 13.3 ns (ss_hot) | met |
| trim DAC largest step at the corners / over 20 seeds (DR4) | <= 1.5 LSB | 1.003 / 1.31 LSB | met |
| trim DAC span, signed | 0.98-1.1 uA | 0.991 uA (ff_cold) | met |
| int1's OTA gain (extracted), loaded / at +-1.5 V a side (R2-1) | >= 60 dB | 74.7 / 73.8 dB (ss_hot) | met |
| sign comparator wrong decisions (DR3) | 0 | 0 | met |
| level shifters reach their rails, also at DVDD 1.62 V with VDD 5.5 V, ss, -40 C (DR9) | 1 | 1 | met |
| triangle mean minus VH at 50 % duty | <= 50 mV | 3.3 mV (ff_cold) | met |
| triangle mean minus VH at 45 and 55 % duty (DR5) | <= 50 mV | 4.3 mV (ff_cold, 45 %) | met |
| cal's offset and pop with CLK at 45 and 55 % duty (DR5, tt) | 2 / 20 mV | 0.054 / 0.35 mV | met |
| triangle CM minus int2's output CM, 20 kHz ripple (DR1) | <= 5 mV | 4.05 mV (ss_cold) | met |
| cal's offset / pop on 5 fixed seeds at tt (R2-2) | 2 / 20 mV | 1.22 / 3.90 mV | met |
| bias current change for 100 mV of supply, at the corners and two crossings | <= 0.05 % | 0.016 % (ff, 125 C, 4.5 V) | met |
| int1 drawn: output CM ripple on the extraction (signoff/int1.toml; DRC 0, LVS match) | <= 100 mV | 65.0 mV (ff_cold) | met |
| bandgap start-up, worst of a 10 us ramp, the zero state and a 1 ms ramp | <= 50 us | 4.01 us (ss_hot) | met |
| bandgap VBG over -40..125 C at the corner's process and supply | <= 1 % | 0.405 % (ff_cold) | met |
| bandgap VBG change from 4.5 to 5.5 V | <= 0.2 % | 0.0058 % (ss_hot) | met |
| bandgap supply current | <= 50 uA | 17.5 uA (ss_hot) | met |

Added after that run, not yet in a CI run: the trim DAC's unit current from the bandgap (`trimref`,
R2-4). From `signoff sim signoff/achene.toml trimref --corner C --samples 0 -j 1` at the four
corners on commit c705e13 (schematic): the trim step at int1's output (ILSB x Rfb) within 0.62-0.66 %
over -40..125 C (row 1.5 %; the constant-gm unit current it replaces drifted from x0.72 to x1.46 of
its 25 C value) and 0.03-0.09 % over 4.5-5.5 V (1.5 %), the span 198.1-199.3 mV at the output
(196-220 mV), the reference's phase margin 84.3-87.1 deg (60), its off current at most 0.40 nA (10)
and its start 1.35-2.66 us after EN (20): all met. `cal` at tt and `trim` on seeds 1-2 with it met
their rows (offset 0.017 mV, code 128; 0.52-0.72 mV). Design notes, "trim reference";
`doc/trimref.png`.

Added after that run, not yet in a CI run: supply supervision (`pgood`, DR6, R3-2's DVDD sensing,
R3-5) and the VCM pin's precharge (`vcmpre`), wired into calctl's pok and vok in place of their DVDD
ties. From `signoff sim signoff/achene.toml pgood --corner C --samples 0 -j 1` at the four corners on
commit 9d04a8c (schematic): UVLO 4.22-4.24 V rising and 4.00-4.01 V falling (rows 4.34 and 3.95 V,
which leave the 3-sigma allowance of 3.8 % for VBG's mismatch inside 4.5 V), DVDD 1.50 V rising
(1.56), POK 12-22 us after VBG settles and never before, the VCM window 8.9-11.7 mV, VCM settled
1.8-2.9 ms after VDD from 0 V on its 1 uF (5 ms; the divider alone takes 100 ms), the precharge off in
RUN (at most 14 nA with 20 kHz ripple on VDD) and its loop's phase margin 90 deg, pgood's own
10.8-20.9 uA: all 18 rows met; over 20 seeds at tt every comparator switched once (UVLO rising
4.17-4.31 V). `cal` at tt with it met its rows (t_cal 311 us, offset 0.003 mV, idle current
1.253 mA). Design notes, "pgood"; doc/blocks.md, "pgood".

The power switches' gate row is met by clamped rails for hbridge's last driver stages
(`blocks/gdrail.spice`: VGH = min(PVDD, Vc), VGL = max(PGND, PVDD - Vc), Vc = 16.5/4 x the bandgap's
VBG = 5.07-5.10 V; design notes, Session 5): at 4.5 and 5.0 V the rails sit at PVDD and PGND with no
DC drop, so Ron at ss_hot stays 0.542 ohm, and at ff_cold the gates reach 5.24 V against 5.62 V
before the clamp. The crossings (`make crossings`, doc/crossings.md, on commit 74c9b1d) meet every
block row, switch_gate_voltage 4.63-5.26 V and int1's phase margin 67.4-79.3 deg on its extraction
(ota2s's nulling resistors lengthened from 3.3 to 4.65 kohm for the hot crossings, design notes,
Session 5).

The calibration at tt (`doc/cal_tt.png`, from that CI run's cal.dat): int1's ramps in the eight SAR
steps, DONE 311 us after EN, and the unmute transient of the carrier-period average of OUTP - OUTN.
The nominal run lands on code 128 (0.079 mV). Runs that end one code off (ss_cold: 129, 0.71 mV)
show a bridge mean of about 0.9 mV in one SAR step where the others read zero, the trtol-7
transient's edge placement, which the SAR trims in (design notes, Session 4).

![cal at tt](doc/cal_tt.png)

The tone at tt (`doc/tone_tt.png`, from that CI run's tone.dat): the 1 V step, then 1 kHz at 0.5 W
with the output at 3.99 x the input, and the bridge outputs in BD modulation. With the power
switches drawn as per-finger instances the outputs go 0.8-1.2 V beyond the rails in the dead time
at 0.4 A (hbridge bench; the first cut's 2 V came from single 5000-um instances, design notes).

![tone at tt](doc/tone_tt.png)

The offset is the DC that the loop holds: the mean of OUTP - OUTN over whole carrier periods plus
the charge int1's capacitors took in the window. At ngspice's trtol 7 the transient shows an idle
limit cycle that is numerical (doc/design-notes.md); the plain window mean is printed beside it as
offset_window_mv. PSRR runs at trtol 1, where that limit cycle is absent.

CPU of each bench in that run (`scripts/run_times.py`: the span of each run folder; one ngspice a
run, eight runs on the machine's eight cores, so a span is about one core's time, longer where the
cores were shared). int1 is simulated
from its merged extraction in every bench that takes it (cal, tone, psrr, trim, int1):

| bench | runs | CPU-minutes | longest run |
|---|---|---|---|
| trim (20 seeds, two passes) | 20 | 148.7 | 8.2 |
| tone (4 corners) | 4 | 115.3 | 32.8 |
| cal (4 corners, 5 seeds, 2 duties) | 11 | 87.6 | 11.6 |
| psrr (4 corners) | 4 | 68.5 | 19.1 |
| trigen, hbwidth, hbridge, bgr, startup, lsup, int2, trimdac, pwmcmp, signcmp, int1 | 91 | 23.1 | 1.3 |
| total of signoff/achene.toml's runs | 130 | 443.2 | |

The ngspice logs' own CPU times of the same runs add to 116 (trim), 114 (tone), 78 (cal) and 67
(psrr) minutes. Outside the run folders: `make layout` and `make extracted` (Magic, one core, a few
minutes), signoff's own extraction and LVS of int1 inside the achene run, and `signoff run
signoff/int1.toml` (DRC, LVS, extraction, int1_cell at three corners, the layout fault), whose
checks' own times add to about 10 minutes. The whole CI took 4021 s (67 minutes) on eight cores,
with a second job of two ngspice runs (`make crossings`) on the same machine for its first 35
minutes: the spans above are wall times of runs that shared the cores with it. It is far over the
200 CPU-minutes a 2-core machine allows (pending: ci_budget, with the levers tried and left).
Against the CI run of commit f2fd191 (323 CPU-minutes, eight cores, no second job): trim 149
against 85, tone 115 against 91 (ff_cold 32.8 against 24.4 minutes), cal 88 against 70, psrr 69
against 50. The bandgap and the gate-drive rails add about 60 transistors and 170 resistors to each
whole-driver deck; trim's seed 1 took 339 CPU-seconds of ngspice in this run against 256 in that
run, with 4.6 % more Newton iterations, and 272 in a run of the same commit's tree afterwards with
only two ngspice runs on the machine (`signoff sim ... trim --samples 2 -j 2`): most of this run's
rise is the shared cores, not the added devices.

## Layout of int1

The first integrator with its OTA and trim DAC is drawn by one Magic Tcl script from the kit's device
generators (`layout/int1.tcl`, `make layout`): the DAC's 478 unit cells in an array of mirrored,
interleaved rows between dummies, R1/R2/Rfb1/Rfb2 as 16 interleaved common-centroid units with
dummies, C1/C2 as a 4 x 4 common-centroid array of MIM units, the OTA's input pair and mirrors split
in A B B A, guard rings (design notes, Session 4). `signoff/int1.toml` judges it: DRC 0 in the kit's
KLayout deck and in Magic's full rules, LVS match, 772 x 752 um (581,290 um2), 25.7 pF of extracted
wiring capacitance, and one row on the extracted cell alone (output CM ripple, `benches/int1_cell.sp`:
56.0 mV at tt against 100 mV, design notes, Session 5).

The benches simulate int1's extraction with its parallel identical devices merged: `make extracted`
takes Magic's flat netlist (1592 devices: every DAC unit and finger its own) and writes it with each
set of parallel identical devices as one instance with m and mult = m (`scripts/merge_extracted.py`:
214 devices, every wiring capacitance kept), which both configurations name (`extracted`) and LVS
matches against the schematic. It gives the unmerged netlist's figures (int1_cell's at three
corners, the int1 bench's at tt) and, by its instances, the schematic's mismatch statistics (one
draw per DAC bit, DR10; no mismatch run made on it). One `cal` at tt with it in the whole driver
(`signoff sim signoff/achene.toml cal --corner tt --samples 0 --at duty=0.5 -j 1`) met cal's rows
(offset 0.014 mV, code 128) in 8.2 CPU-minutes, of which the transient 5.9 and Magic's extraction 2;
on Magic's unmerged netlist it took 19.5, and on the schematic (`--schematic`, same tree) 6.7.
int1_cell takes 15-30 s a corner instead of 7-13 minutes. The int1 bench cuts a copy of the
extracted netlist at the OTA's input gates and the CMFB sense gate (`benches/int1.py`): on the
extraction int1's phase margin is 79.2-83.4 deg over the corners and 67.4-79.3 deg at the five
crossings (schematic 88.4-103.5 at the corners), CMFB 98.7-111.9 deg (96.2-116.3 with the
crossings), the loaded gain at least 74.7 dB and 73.8 dB at +-1.5 V a side (ss_hot; 73.0 and
72.1 dB at ss_hot_rclow), all rows met (design notes, Session 4, and Session 5: int1 phase margin
at the hot crossings, with ota2s's nulling resistors at 4.65 kohm). The CI run above ran cal, trim, psrr and tone on the extraction.

![int1 layout](doc/int1_layout.png)

`doc/int1_layout.png`: made by `make layout-png` (`scripts/layout_png.py`, KLayout's Python module,
from build/layout/int1.gds of `make layout`); marker layers hidden.

## Running it

Tools the project needs: `signoff` (the sign-off command installed on this machine; only its last
line SIGNOFF PASS means signed off, and SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`), ngspice 45 with XSPICE d_cosim and Icarus Verilog 13 (`ivlng`), the SKY130 kit
under `$PDK_ROOT`, GNU make, Magic 8.3 (the layout), Yosys, OpenROAD and KLayout with
OpenROAD-flow-scripts in `$FLOW_HOME` (calctl's flow), and Python 3 with numpy, scipy and matplotlib
(`requirements.txt`); the layout's PNG and its tests use a Python with KLayout's module (`$PYTHON_EXE`).

- `make demo`: the main job. Builds the logic for d_cosim, runs the `cal` and `tone` benches at
  typical (`signoff sim`, about 6 and 21 CPU-minutes), and plots the calibration (`doc/cal_tt.png`: EN,
  DONE, int1's ramps and the carrier-period average of OUTP - OUTN) and the tone (`doc/tone_tt.png`).
- `make test`: the tests. The project's own tests (pytest: measurements, netlist scaling, post
  scripts, run times), then `signoff run` on each configuration in `signoff/` but the crossings'.
  `.ci/run` installs what it uses, runs exactly this, and then prints each bench's run time and the
  open items.
- `make layout`: int1's GDS from `layout/int1.tcl` (about 9 s of Magic), which `make test` builds
  before `signoff run signoff/int1.toml`; `make layout-png` redraws `doc/int1_layout.png`.
- `make extracted`: the netlist that the benches simulate for int1, build/merged/int1.spice (Magic's
  flat extraction through `signoff extract`, about 1.7 CPU-minutes, then `scripts/merge_extracted.py`);
  `make test` builds it before the signoff runs.
- `make trtol1` (outside CI; `J=2` runs two at a time): `cal` on mismatch seeds 1 to 9 and `tone` at
  tt with XSPICE's trtol at 1 instead of 7 (architecture, "Numerics"). Run in part in session 4
  (nominal and seeds 1-3, tone; seed 9 from a copy of a run's header), on the schematic; figures in
  the design notes ("Session 4: the merged design at tt, trtol 1"). At seed 9 trtol 1 and 7 agree
  within 0.006 mV of offset and on the code, and the tone's gain within 0.003 %.
- `make logic`: calctl's bench around the real-number model and its reset test in Icarus
  (`benches/logic.py`, the `logic` bench; 44 cases, about 15 CPU-seconds). `make flow`: calctl
  through the stock OpenROAD-flow-scripts on sky130_fd_sc_hd, slow and fast (`flow/run.py`, the
  `flow` bench; about 2 CPU-minutes, work folder build/flow). Both run in `make test` too.
- `make crossings` (outside CI): every block bench once at the five crossings of
  `signoff/crossings.toml` (ss at -40 C and 5.5 V, ff at 125 C and 4.5 V, ff with the passives high,
  ss cold and hot with the passives low), one `signoff sim` a case on 2 cores, and the table
  `doc/crossings.md` from signoff's row lines (`scripts/crossings.py`); about 20 minutes on 2 cores.
- `make coldhot` (outside CI; `J=2` runs two at a time): DR8's cold-to-hot run
  (`signoff/coldhot.toml`, `benches/coldhot.py`): the whole driver calibrated at 27 C on mismatch
  seeds 1 to `COLDHOT_SAMPLES` (3) at tt, then each seed's code held from RUN at 27 C and at 85 C
  (`benches/hold.sp`, trtol 1); about 8 CPU-minutes a seed; figures in the design notes ("trim
  reference").

Benches (`benches/`, plain ngspice decks; `signoff/achene.toml` lists them): `cal` (EN, START,
calibration, unmute, with the real calctl; also on 5 fixed mismatch seeds and with CLK at 45 and 55 %
duty), `tone` (from RUN: a bench module, `benches/run_hold.v`, holds calctl's RUN outputs at code
128; a 1 V output step, then one period of 1 kHz at 0.5 W), `psrr` (30-seed branch mismatch runs, a
3-sigma copy of the netlist, the whole circuit from RUN with 20 kHz ripple at trtol 1; also DR1's
tracking of the triangle's common mode), `trim` (int1 with its DAC, signcmp, calctl and the two real
bridge halves on the same board, 20 seeds), `int1`, `int2`, `trigen` (loop gains; int1 on its extraction, cut at its
OTA's gates by `benches/int1.py`, also its loaded gain at the operating point and at +-1.5 V a side; trigen also at 45 and 55 % duty), `startup` (bias start-up),
`trimdac`, `trimref` (the trim step at int1's output over -40..125 C and 4.5..5.5 V, the reference's
loop gain, off current and start), `pgood` (power-up with the 1 uF pin, the bandgap from its
zero state, DVDD, the VCM window, a slow supply and the UVLO's edges), `pwmcmp`, `hbridge` (switch resistance, dead time, EN low and EN falling, excursion and
device voltages), `hbwidth` (the two halves' width difference, 20 seeds at tt), `signcmp`, `lsup`.
A whole-circuit deck chooses the logic of the top cell's d_cosim instance by including
`benches/logic_calctl.spice` or `benches/logic_run_hold.spice`, and starts from the operating point
with EN low, where VCM is solved. `cal`, `tone`, `psrr` and `trim` are command benches that run
their decks in two passes (`benches/settled.py`): the operating point without ngspice's device
bypass, then the transient with bypass from a nodeset of it, checked against it at its first point
(bypass from scratch converges to a false state; design notes, Session 3). Transient decks run on
KLU (`klu pivrel=1e-2`; `cal` at pivrel 1e-3); `tone` loosens its own tolerances (reltol
2e-3), which its volt- and watt-sized figures allow and the microvolt rows of `cal` and `psrr` do
not. The whole-driver decks and `trim` share the board (`benches/board.spice`); the whole-driver
decks instantiate the top cell on it, `trim` its few blocks.

## Repository

`blocks/` circuits, `layout/` int1's Magic Tcl, `rtl/` calctl and its d_cosim wrapper, `flow/` calctl's
OpenROAD flow, `benches/` decks, post scripts, the bench logic module and calctl's benches (`benches/logic/`), `scripts/` measurements, plots and run times (Python), `tests/` own tests
(`tests/cases/` inputs, `tests/faults/` planted faults), `signoff/` configuration, locked limits and
the open items, `doc/` block ports (`blocks.md`), design notes (`design-notes.md`), the review table
(`design_review.rst`), the CI run's table (`results.md`) and plots.
