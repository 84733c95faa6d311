# achene-bridge

A filterless class-D bridge-tied-load speaker driver for the chime and warning-tone channel of an
automotive body controller, on SKY130 (g5v0d10v5 devices, res_high_po, cap_mim_m3_1). It drives an
8 ohm + 40 uH cabin speaker from the 5 V rail (4.5-5.5 V, -40..125 C) with a closed-loop gain of 4,
through a 250 kHz three-state (BD) modulator in a double-feedback loop of two first-order fully
differential integrators. At each rise of EN (held low until the supplies are up: calctl has no
power-on reset yet) it trims its output offset by an 8-bit current DAC, searched by successive
approximation from a correlated-double-sampling sign comparator, so that no DC heats the voice
coil and unmute does not pop.

Every block is hand-written transistor-level SPICE, and the calibration logic (SystemVerilog) runs
inside the transistor simulation through ngspice's d_cosim. The first integrator with its trim DAC
is drawn (Magic Tcl from the kit's generators; DRC 0, LVS match) and the benches simulate its
extraction. The bridge halves' last driver stages run from clamped gate-drive rails (`gdrail`)
set against the bandgap `bgr`, which also sets the trim DAC's unit current (`trimref`: the trim
step holds within 0.66 % from -40 to 125 C) and the supply supervision (`pgood`: UVLO, DVDD, the
bandgap's ready flag, the VCM window, with the VCM pin's precharge `vcmpre`). A real-number
SystemVerilog model (`model/`), fitted from block benches at each corner, gives THD+N and follows the
transistors' PSRR within 2.1 dB; calctl has its own self-checking bench around the model and goes
through the kit's stock OpenROAD flow. In the CI run of commit 7e92776 (int1 extracted, every other
block its schematic) it calibrates in 311 us to within 0.78 mV (0.75 mV over 20 mismatch seeds),
plays the 1 kHz tone at 0.5 W with a closed-loop gain of 3.983-3.992 (4 +- 3 %) and 0.014-0.028 %
THD+N on the model, and holds 54.5-56.1 dB of PSRR with the trim at a 3-sigma code and 87-92 %
efficiency at every locked corner; signoff ends SIGNOFF PASS. Not met or not built yet, all in
`signoff/pending`: the whole-driver power-up and supply-step runs, calctl's power-on reset (R3-2),
and CI's CPU budget on a slower machine.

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

All figures below are from one run of `.ci/run` (`signoff run signoff/achene.toml`, then
`signoff/int1.toml`) on a clean clone of commit 7e92776, 2026-12-22, at the locked corners tt (5 V,
27 C), ss_cold (4.5 V, -40 C), ss_hot (4.5 V, 125 C) and ff_cold (5.5 V, -40 C) and over signoff's
fixed mismatch seeds at tt. Transistor figures: int1 (with its OTA and trim DAC) from its merged
extraction (`make extracted`), every other block from its schematic (signoff writes "on the
schematic" for every row whose run had a schematic cell in it). Model figures: the real-number
model fitted from block benches at the same corner in the same run. Logic figures: the RTL around the
model, and its OpenROAD flow. Both configurations ended SIGNOFF PASS (achene: 78 of 78 rows, 3 of 3
planted faults caught; int1: DRC, LVS, extraction, its row and its layout fault), exit 0, in 1825 s.
signoff's own table of the run is `doc/results.md`; the datasheet (`doc/datasheet.md`) has every row
at every corner with its margin and source. Later commits change documents, signoff/pending, the
plots made from that run, and `scripts/run_times.py` (it had read psrr's run time wrongly; the CPU
table below is its corrected reading of the same run). What no row judges yet, and every part not
built, stands in `signoff/pending`, which CI prints: the whole-driver power-up and supply-step runs
(DR6, second review case 1), calctl's power-on reset (R3-2), the trim step's drift over mismatch,
the cold-to-hot run at 30 mV of raw offset, and CI's CPU budget on a slower machine.

| row (specification) | limit | tt | worst over the corners or seeds | status |
|---|---|---|---|---|
| output offset after calibration | <= 2 mV | 0.003 mV | 0.78 mV (ss_cold) | met |
| offset over 20 mismatch seeds (`trim` bench, tt) | <= 2 mV | | 0.75 mV (seed 12) | met |
| offset before trim, 20 seeds (stretch, reported) | (<= 100 mV) | | 15.9 mV (seed 18) | reported |
| calibration time from EN | <= 350 us | 311 us | 311 us | met |
| unmute pop, 20 kHz 4th-order filter | <= 20 mV | 0.36 mV | 1.41 mV (ss_cold) | met |
| PSRR, 100 mV at 20 kHz, 3-sigma branch mismatch, trim held at code 168 (R2-4) | >= 50 dB | 54.5 dB | 54.5 dB (tt; 56.1 ff_cold) | met |
| efficiency at 0.5 W, 1 kHz | >= 75 % | 90.0 % | 87.2 % (ss_hot) | met |
| idle supply current (tt) | <= 3 mA | 1.25 mA | | met |
| THD+N at 1 kHz, 0.5 W, model (stretch 0.03 %) | <= 0.1 % | 0.019 % | 0.028 % (ss_cold) | met |
| model PSRR against the transistors' at the same corner and mismatch | <= 3 dB | 2.02 dB | 2.07 dB (ss_cold) | met |
| model PSRR (stretch, reported) | (>= 60 dB) | 52.4 dB | 52.4 dB (tt) | missed (stretch) |
| closed-loop gain at 1 kHz (gain_typical, gain) | 3.88-4.12 | 3.990 | 3.983 (ss_hot) | met |
| loop overshoot after a 1 V output step (trtol 7) | <= 20 % | 14.4 % | 14.4 % (tt; 2.0-5.2 % elsewhere) | met |
| int1 (extracted) / int2 phase margin | >= 60 deg | | 79.2 (ff_cold) / 90.7 deg (ff_cold) | met |
| int1 (extracted) / int2 CMFB phase margin | >= 60 deg | | 98.7 (ss_cold) / 66.5 deg (ff_cold) | met |
| trigen phase margin | >= 60 deg | | 85.9 deg (ss_hot) | met |
| bias start-up | <= 20 us | | 0.13 us (ss_hot) | met |
| logic bench failures (44 cases; 13 listed misses, R3-2) | 0 | 0 | | met |
| flow violations; setup and hold slack (slow and fast, 5 % derate) | 0; >= 0 ns | 0; 99.37, 0.159 ns | | met |

The overshoot at tt rose from 4.8 % in the run of commit 74c9b1d to 14.4 % here with no change to
the loop: the trtol-7 transient's carrier-period means wobble by about 0.1 V (the third review,
R3-4, which moves the row to a step deck at trtol 1). The PSRR row now holds the trim at the 3-sigma
code 168, not 128: 54.5-56.1 dB against 55.6-66.5 dB at code 128 in the earlier run, the loss being
the 31 mV that the held code keeps at the output with no raw offset to cancel, against the bridge's
and the triangle's supplies (design notes, "psrr at a 3-sigma trim code").

Project rows (the reviews' answers and the blocks' own limits; the datasheet lists each at every
corner): every one is met in the same run. Among them, new since the run of commit 74c9b1d:
- the trim DAC's unit current from the bandgap (`trimref`, R2-4): the trim step at int1's output
  within 0.62-0.66 % over -40..125 C and 0.03-0.09 % over 4.5-5.5 V (rows 1.5 %), the span
  198.1-199.3 mV (196-220), its loop's phase margin 84.3-87.1 deg, its off current at most 0.40 nA
  and its start at most 2.66 us after EN;
- supply supervision (`pgood`, DR6, R3-2's DVDD sensing, R3-5) and the VCM precharge (`vcmpre`),
  wired into calctl's pok and vok: UVLO 4.22-4.24 V rising and 4.00-4.01 V falling (rows 4.34 and
  3.95 V, which leave 3.8 % for VBG's mismatch at 3 sigma), DVDD 1.50 V rising, POK 12-22 us after
  VBG settles and never before, the VCM window 8.9-11.7 mV, VCM settled 1.8-2.9 ms after VDD from
  0 V on its 1 uF (5 ms; the divider alone takes 100 ms), the precharge off in RUN (at most 0.2 uA)
  and VCM's 20 kHz attenuation at least 21,100 (1000), pgood's own 10.8-20.9 uA;
- and, as before: VCM at the EN-low operating point within 0.93 mV of VDD/2, switch resistance
  0.542 ohm (ss_hot), dead time 6.01-12.22 ns, the EN-falling current ratio 1.014, the power gates at
  5.24 V (ff_cold) against 5.5 V, the halves' width difference 0.22 ns at 3 sigma, comparator delay
  13.3 ns, DAC steps 1.003 LSB at the corners and 1.31 LSB over 20 seeds, int1's loaded OTA gain
  74.7 dB, cal's 5 seeds (offset 0.49 mV, pop 4.5 mV) and CLK at 45 and 55 % duty (0.072 / 0.30
  mV), DR1's tracking 4.15 mV, the bandgap's four rows, int1's drawn cell (signoff/int1.toml).

The block currents in RUN (`make currents` on commit 7e92776, outside CI) add to 1.25 mA at tt and
0.86-1.31 mA at the corners; the datasheet lists each block's.

The calibration at tt (`doc/cal_tt.png`, from that CI run's cal.dat): EN, DONE 311 us after EN,
int1's ramps in the eight SAR steps, and the carrier-period average of OUTP - OUTN across unmute;
the nominal run lands on code 128 (0.003 mV).

![cal at tt](doc/cal_tt.png)

The tone at tt (`doc/tone_tt.png`, from that CI run's tone.dat): the 1 V step, then 1 kHz at 0.5 W
with the output at 3.99 x the input, and the bridge outputs in BD modulation.

![tone at tt](doc/tone_tt.png)

The offset is the DC that the loop holds: the mean of OUTP - OUTN over whole carrier periods plus
the charge int1's capacitors took in the window. At ngspice's trtol 7 the transient shows an idle
limit cycle that is numerical (doc/design-notes.md); the plain window mean is printed beside it as
offset_window_mv. PSRR runs at trtol 1, where that limit cycle is absent.

CPU of each bench in that run (`scripts/run_times.py` as corrected after it, on the run's folders:
the span of each run folder; one ngspice a run, at most eight runs on the machine's eight cores, so a
span is about one core's time). int1 is simulated from its merged extraction in every bench that
takes it (cal, tone, psrr, trim, int1):

| bench | runs | CPU-minutes | longest run |
|---|---|---|---|
| tone (4 corners) | 4 | 47.8 | 13.5 |
| psrr (4 corners, with the model's part) | 4 | 37.8 | 9.9 |
| trim (20 seeds, two passes) | 20 | 36.7 | 2.3 |
| cal (4 corners, 5 seeds, 2 duties) | 11 | 34.8 | 3.6 |
| model (4 corners) | 4 | 2.7 | 0.7 |
| flow, logic | 2 | 1.9 | 1.7 |
| trigen, trimref, bgr, hbwidth, pgood, hbridge, lsup, startup, int2, trimdac, pwmcmp, signcmp, int1 | 99 | 14.6 | 0.8 |
| total of signoff/achene.toml's runs | 144 | 176.4 | |

Outside the run folders: `make layout` and `make extracted` (about 1 CPU-minute), the three planted
faults' reruns (133 s) and `signoff run signoff/int1.toml` (DRC, LVS, extraction, int1_cell at three
corners, the layout fault; about 5 minutes): about 185 CPU-minutes in all, and 1825 s (30 minutes) of
wall time on eight cores. A second clean-clone run of the final commit (edebf11: the same benches,
only scripts/run_times.py and documents changed) on the same machine, also green (SIGNOFF PASS for
both configurations, 1869 s), read 199.0 CPU-minutes of spans (tone 52.0, psrr 45.2, trim 45.2,
cal 38.1): the same work varies by 13 % between two runs on one machine, and with the 8 or so
minutes outside the run folders it reaches 200 CPU-minutes even here. The same work took
about 3.5 times the CPU on another machine of this kind (architecture, Revision 3: the run of commit
74c9b1d, 443 CPU-minutes, where the run of commit 1587b05 on a faster one took 118), so on such a
machine it would be about 620 (pending: ci_budget). Against that run of commit 1587b05 (another
machine, so only a rough guide): tone 47.8 against 32.9 minutes, psrr 37.8 against 18.9 (the model's
part and its three hbridge decks, about 1 minute a corner, and the code 168), cal 34.8 against 24.5,
trim 36.7 against 32.7; the whole-driver decks now carry trimref, pgood and vcmpre.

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
- `make currents` (outside CI): each block's supply current in the whole driver in RUN at the four
  corners (`signoff/currents.toml`, `benches/currents.py`; about 1.5 CPU-minutes a corner); the
  datasheet's block-current table.
- `make model-records` (outside CI; `CORNER=tt` by default): the model bench at one corner, then the
  real-number model's THD+N against output power and PSRR against ripple frequency
  (`scripts/model_records.py`, `doc/model_records.png`; about 5 CPU-minutes; doc/model.md).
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
device voltages), `hbwidth` (the two halves' width difference, 20 seeds at tt), `signcmp`, `lsup`,
`model` (short block decks through signoff's header and netlist, the fits, and the real-number model
in Icarus: THD+N at 1 kHz and 0.5 W; `psrr` runs the same fits for its model figures), `logic`
(calctl's bench around the model and its reset test) and `flow` (calctl through OpenROAD).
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

`blocks/` circuits, `model/` the real-number SystemVerilog model, `layout/` int1's Magic Tcl, `rtl/` calctl and its d_cosim wrapper, `flow/` calctl's
OpenROAD flow, `benches/` decks, post scripts, the bench logic module and calctl's benches (`benches/logic/`), `scripts/` measurements, plots and run times (Python), `tests/` own tests
(`tests/cases/` inputs, `tests/faults/` planted faults), `signoff/` configuration, locked limits and
the open items, `doc/` the datasheet (`datasheet.md`), block ports (`blocks.md`), the model
(`model.md`), design notes (`design-notes.md`), the review table (`design_review.rst`), the CI run's
table (`results.md`) and plots.
