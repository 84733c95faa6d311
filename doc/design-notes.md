# achene-bridge: design notes

Each design failure met, with its cause and fix, newest session last. Figures are from the schematic
(transistors) at tt unless a note says otherwise: from `signoff sim` runs of the named bench, from
scratch decks where a note says so, and from the CI run that README.md names.

## Session 1: first cut of the whole driver at typical

### Blocks
- **MIM `MF=` is ignored.** The kit's cap_mim_m3_1 model multiplies only with `m`, so `MF=` silently
  gave one unit's capacitance. Fix: one instance a unit (C1 = 8 x 5 pF units), convention corrected in
  doc/blocks.md.
- **`m=` alone kept one unit's mismatch.** The kit divides the Vth sigma by sqrt(l*w*mult), and `m`
  leaves `mult=1`, so an m=128 DAC bit drew one unit's sigma: steps up to 6.8 LSB and non-monotonic
  over seeds. Fix: `m=N mult=N` on every bit cell.
- **L = 32 um has no nfet_g5v0d10v5 bin** (L max 20.2 um): the half-LSB cell became two L = 16 um
  units in series.
- **int2's CMFB phase margin 58.5 deg, CM ripple 100 mV.** The unbypassed 150 k VH let the CMFB pair's
  gate capacitance couple the tail node into CMREF. Fix: 1 pF to VDD plus 1 pF to VSS on CMREF inside
  the OTA (VDD/2 for AC, so VH still tracks the supply as DR1 needs).
- **int1's CM ripple 92 mV** against 100 mV with the bridge's CM current: ripple goes as I/G_cm, not as
  load capacitance. Fix: a wider CMFB pair (gm/Id about 16) and output branches from 35 to 45 uA; that
  cost CM phase margin at ff_cold (61.5 deg), restored with 4 pF output load caps.
- **OTA output CM 6 mV high**: the CMFB pair's drains saw unequal loads. Fix: a dummy diode on the
  sense side.
- **DAC 127->128 step 0.948 LSB** from the 24 mV drop across the MSB switch. Fix: switch widths scale
  with bit weight.
- **DAC LSB 2.5 % low** from the splitter's drain-voltage difference. Fix: IB diode of 79 units, not 80.
- **DAC zero point sigma 8 LSB** from a weak-inversion splitter device. Fix: splitter units W = 4,
  L = 8 um (sigma 5.4 LSB over 20 seeds).
- **int1 series switches 215-260 ohm**, a signal-dependent gain term. Fix: N 20 / P 60 um, 94-107 ohm.
- **pwmcmp decision gain too low** (35 V/V with L = 0.5 um mirrors): at +-20 mV the decision node sat at
  1.6-3.0 V and the first inverter drew 337 uA. Fix: mirrors at L = 1 um; rail-to-rail, 138 uA.
- **hbridge gates overlapped** (dead time -0.4 / 1.1 ns): the non-overlap gates sensed the other power
  gate at their own threshold while the power gates' edges were slow. Fix: two L = 3 um inverters
  with 290 fF of MIM in each request path: 6.3 / 8.6 ns.
- **trigen servo**: a proportional servo's static error times bandwidth is fixed, about 16 kV/s at 5 %
  duty error, so 50 mV would need a 320 kHz loop. Fix: proportional plus integral servo (T-network and
  a gm-C with a divided output); its filter capacitors go to VDD and VSS, not to the unbypassed VH.

### Benches and tools
- **An XSPICE device cuts ngspice's trtol to 1.** With calctl's d_cosim in the circuit, the whole
  driver took 2300 time points (51 s) for 12 us. Fix: `.option xtrtol=7` (signoff/achene.toml) and a
  50 ns largest step: about 0.9 s per simulated us.
- **Bench measures lost or empty**: a vector made with `let` after an AC run vanishes when `tran`
  switches plots; `.param` expressions in a `meas ... val=` inside `.control` are not evaluated;
  `v(vdd)` after AC is complex; a node left out of `.save` reads empty. Fix: echo each figure right
  after its analysis, measure on `let` vectors, keep supply values in shell variables, save what is read.
- **signoff ships only the cells that a deck instantiates**, so a block's inner subcircuits (the
  loop-breaking variants) were missing. Fix: each block bench instantiates the real cell too.
- **d_cosim maps a vector port MSB first**: with bit 0 listed first the clock landed on vok and every
  output stayed unknown. Fix: calctl_cosim's ports listed MSB first in the top cell.
- **The sign comparator's flip-flop lost its state in the whole driver** (20-seed cal run, seed 3: a
  ramp of +9.8 mV decided as "fell", code 136 where about 130 was right, offset 3.2 mV). The decision
  (D) was right before the strobe, the flip-flop took it, and lost it about 1.9 us later, when the
  bridge switched, before calctl read it half a clock after the strobe. The block bench had run at
  trtol 1 and gear, which hid it; at the whole circuit's numerics (trap, trtol 7, 50 ns steps) the
  bench made 1-2 errors in 5 on every seed. Fix: calctl strobes the comparator's output into its own
  register at the decision edge, the flip-flop and the STB line are gone, and the signcmp bench runs
  at the whole circuit's numerics with calctl's timing (0 errors in 10 seeds).
- **An idle limit cycle that the transient makes**: at trtol 7 with 50 ns steps, ngspice computes the
  two comparators' edges as simultaneous whenever they lie within about 15 ns, a dead zone around
  zero differential that turns the double-integrator loop into a limit cycle of +-20 to 50 mV per
  carrier period at idle (a loop-only deck: edges 0.00 ns apart with 15 mV between int2's outputs;
  at trtol 1 the same deck gives smooth 2-3 ns edges). Ten periods' plain mean then wanders by mV
  (2.2 and 14.9 mV over seeds). Fix: the offset is the DC that the loop holds, the window mean plus
  int1's charge change (tau1 x change of int1's period-averaged output / window): across trtol 1, 2,
  3 and 7 the same deck gives -2.9 to -3.2 mV by it, against -1.1 to -4.6 mV by the plain mean. The
  plain mean is printed beside it (offset_window_mv). PSRR (0.25 ns of pulse width for 300 uV) runs
  at trtol 1.
- **d_cosim reported "time reversal in Icarus Shim VPI"** (ss_cold cal, 28-76 ps back after a rejected
  step), which voids the run: the shim counts in the Verilog precision, 1 ps. Fix: calctl's timescale
  precision 1 ns, far below its 4 us clock.
- **The tone's 25 mV step gave 100 mV at the output**, inside the transient's dead zone: its overshoot
  would be numerical. Fix: a 250 mV step (1 V out, a fifth of the range), ended when the sine starts
  so that its DC (0.125 W) stays out of the efficiency period.
- **psrr bench decks**: `print x = expr` is no ngspice syntax (the branch values came out empty), and a
  command bench's netlist holds only the project's cells, so the kit's buf_2 was missing. Fix: `let`
  then `print`; the bench takes buf_2 from the kit's SPICE itself. Calibration made each psrr run
  0.45 ms at trtol 1; the psrr deck now holds calctl's RUN outputs with a bench module (code 128,
  which calibration returns when only passives are mismatched) and reaches RUN at once.
- **The psrr figure read 33.5 dB from a measurement fault**: tone() resampled the record on 4096
  points, 24 ns apart over two ripple periods, and the idle bridge's pulses are a few ns wide, so
  their area aliased into the 20 kHz bin (2.1 mV where the carrier-period average showed 0.1 mV).
  Fix: tone() integrates over the record's own points, and lowpass4() averages each 5 ns step instead
  of sampling it; a test with 3 +- 1 ns pulses catches the old way (4.9 mV for 1.25 mV). The same
  psrr run then reads 61.3 dB at tt (86 uV at the output).
- **The first psrr window started inside RUN's settling** (4 mV at 50 us, 0.5 mV at 80 us): the 20 kHz
  bin took part of that decay. Fix: the window starts at 120 us, where the decay is below 10 uV.

### Misses still open (signoff/pending)
- **Closed-loop gain 3.78, not 4** (tt; 3.76-3.79 at the corners; a static error: the 250 mV step gives
  0.944 V). In steady state int2's summing nodes balance only if int1's output carries the whole
  output signal (R3 = Rfb3), so int1's summing nodes sit Vout/A1 off, and
  Vout = 4 Vin - 5 Vout/A1: with A1 = 94 (int1's OTA, 39.5 dB loaded by int2's 200 k, as the int1 bench's
  ota_gain_db showed) that is 5.3 % low, as measured. The block bench's figure of merit (phase margin)
  passed and hid it; the gain row needs A1 >= 60 dB loaded. Fix for the next attempt: a second gain
  stage in int1's OTA, or R3 = Rfb3 ten times larger with C3 ten times smaller (tau3 kept). Attempt 1
  of 3 recorded here; not changed yet, since each tone run takes about 50 minutes.
- **Dead time 3.55 ns at ff_cold** (limit 5-15 ns; 14.8 ns at ss_hot): the non-overlap delay is two
  slow inverters into MIM, which scales with the process and the supply about 4 to 1 across the
  corners, wider than the window's 3 to 1. A delay from a bias current (constant over corners to the
  current's spread) is the likely fix; not done.
- **EN falling: peak PVDD current 1.34-1.47 x the load current** (limit 1.1) at every corner, worst
  when EN falls mid-pulse with 50-60 mA in the load. No gate overlaps: the excess is the drivers
  charging the power gates (about 10 and 30 pF). The row as the review wrote it counts that charge;
  a smaller last driver stage or a slower turn-off would lower it. Not done.
- **Bridge outputs overshoot the rails by up to 2 V at 0.35 A** (tone at tt: OUTN to PVDD + 2 V, OUTP
  to -1.7 V at edges): in the dead time the load current flows in the switches' body diodes. Not yet
  checked on a finer time step, nor against the devices' ratings and latch-up; open.
- **Trim DAC step 1.55 LSB on one of 20 seeds** (limit 1.5 at 3 sigma; the others 1.02-1.5): the
  splitter's output unit sets the zero-code spread and the MSB transition. Not done. (Met in Session 3:
  the bit cells' unit, not the splitter; see "Session 3: trim DAC".)

## Session 2: int1's two-stage OTA

The fix of the gain miss (R2-1): int1's amplifier is now `ota2s` (blocks/ota2s.spice), a two-stage
Miller OTA; int2 keeps `ota`. Sizes were found with scratch decks (not committed) on the kit's
combined models with signoff's headers and .spiceinit; the figures below are from `signoff sim` runs
of the int1 bench (benches/int1.sp) on the schematic, one run a corner.

### Block
- **First sizing left the output CM 9-10 mV low** (scratch). The second-stage NMOS (L = 1, copying
  L = 1 loads at 2.5x) carried 56.5 uA by channel-length modulation (2.5 V against the loads' 1 V),
  while the PMOS sources, 5x the CMFB diode, give about 52 uA with the CMFB pair balanced: the pair sat
  unbalanced. Fix: both copy ratios set so that the pair balances at the operating point (second stage
  3.5x of the loads, PMOS sources 7x of the CMFB diode, same fingers); the output CM is now 0.3-7.1 mV
  from CMREF over the corners.
- **Input offset sigma 2.5 mV** (16 mismatch seeds at tt, scratch) with a W = 80 input pair (pfet Vth
  sigma 12 mV.um) and L = 1 loads that counted 0.6 of their mismatch at the input: 3 sigma about 37 mV
  at the driver's output, more than the first cut's. Fix: W = 160 pair, L = 2 loads in strong inversion
  (gm a third of gm1), the second stage at L = 2 to copy them: sigma 1.3 mV (30 seeds at tt, mean
  0.5 mV), about 19 mV at the output at 3 sigma. The systematic offset is zero by symmetry (the gates'
  difference at the bench's operating point is below 1 pV at every corner).
- **Phase margin 67 deg at ss_hot after that change** (scratch) (L = 2 second stage: less gm2, more gate
  capacitance on X/Y), with 4.0 pF and 2.6 kohm. Fix: 4.6 pF Miller capacitors and 3.3 kohm nulling
  resistors: 84-102 deg. A larger nulling resistor (4.1 kohm) gave more degrees but a shelf of |T|
  just under 0 dB that moved the crossover at ss_cold from 16 to 26 MHz: not taken.
- **The first stage's own CM loop had 52 deg** (scratch break at the loads' gate node M, which holds
  ~90 fF of gates behind 1 Mohm, against the Miller capacitance on X/Y). Fix: 0.3 pF across each 2 Mohm
  sense resistor: 102-107 deg over the corners. This inner loop is not broken by the int1 bench.
- **CM ripple 74 mV at tt with 2 x 56 uA in the second stage** (scratch; met, but 26 % from the limit): the CM
  loop's transconductance is the PMOS sources' current times the CMFB pair's gm/Id over 2, and the pair
  was already at gm/Id 20. Fix: 2 x 72 uA: 33-62 mV over the corners, 225 uA in all at tt.

### Bench
- **The DC servo first had the wrong sign.** From INP to OP the integrator is non-inverting at DC (C1
  open), so the servo was positive feedback: the operating point at 0 V was still a solution and
  looked right, the one at 3 V was railed. Fix: the sign, and a test at both targets.
- **The swing run's operating point failed at ss_cold** (a linear servo could push the inputs by volts;
  Newton stopped at railed, unconverged values), and an AC run solves its own operating point, so the
  `op` printed before it need not be the one it used. Fix: the servo moves the inputs by at most
  +-10 mV (tanh), and every AC figure is printed only if the output devices' own Vds after that AC run
  show the outputs where they should be (3.000 V differential for the swing gain).
- **The ripple transient stalled** (over 10 minutes, step collapsed after 20 us) at ss_cold and then at
  tt: the loop-break copy was left with its differential break open (80 dB open loop behind 1 F and
  1 MH), or with every break at 1 MH and 1 F. Fix: before the transient the copy's IB goes to 0 and its
  breaks are closed; the int1 bench takes 13-16 s of CPU a corner.
- **`<` and `&` inside `let` are shell syntax to ngspice's control language**: the checks came out as
  missing vectors and every figure was withheld. Fix: `lt`, `gt` and `and`.
- **Scratch decks without signoff's .spiceinit** (`ngbehavior=hsa`) read the output CM 3.3 mV where the
  bench read 7.1 mV (ss_cold), and the gains 0.1-0.4 dB apart. Fix: scratch decks use the same
  .spiceinit.

### Figures of the int1 bench (signoff sim, schematic)
One `signoff sim signoff/achene.toml int1 --corner C` run a corner, schematic, no mismatch. Loads:
int2's R3/R4 (kit poly units, at the corner's resistance) to VH and 1 pF; gains at 10 Hz.

| corner | pm_deg | ugf_mhz | cmfb_pm_deg | cmfb_ugf_mhz | ota_gain_db | ota_gain_swing_db | cm_ripple_mv | cm_offset_mv | ota_iq_ua |
|---|---|---|---|---|---|---|---|---|---|
| tt | 85.9 | 12.0 | 117.7 | 10.0 | 81.2 | 79.5 | 53.7 | 1.1 | 224.9 |
| ss_cold | 102.1 | 15.1 | 109.8 | 14.8 | 79.9 | 79.4 | 32.9 | 7.1 | 218.5 |
| ss_hot | 83.7 | 8.2 | 122.1 | 7.5 | 74.7 | 73.7 | 45.8 | 6.9 | 224.4 |
| ff_cold | 86.6 | 16.6 | 113.3 | 13.3 | 82.5 | 80.9 | 62.0 | 0.3 | 227.2 |

Limits: pm_deg and cmfb_pm_deg >= 60 (locked rows), both gains >= 60 dB (project rows int1_ota_gain
and int1_ota_gain_swing), cm_ripple_mv <= 100: all met. The lowest gain is at ss_hot (73.7 dB at
+-1.5 V), not at ss_cold (79.4 dB): gm falls with temperature (crossover 8.2 MHz against 15.1). With
A1 >= 73.7 dB the gain error 5/A1 is below 0.011 %. The bench takes 13-16 s of CPU a corner. Curves: doc/int1_ota2s_loop.png
(`scripts/plots.py loop` on the four runs' int1_loop.dat and int1_cmloop.dat).

Scratch checks (decks not committed, signoff's headers and .spiceinit):
- Reset (RST high, C1/C2 shorted, the OTA a follower through the switches): PM 84.5-102.8 deg,
  crossover 8.3-16.9 MHz.
- First stage's CM loop, broken at M: PM 102.4-106.6 deg, crossover 1.4-2.9 MHz.
- Start-up from EN low (IB and IBD stepping 0 -> 10 uA in 0.1 us, int1 cell with its closed loops):
  the output CM overshoots by 0.34-0.49 V and settles to CMREF within about 2 us at every corner; the
  differential ends below 16 uV.
- Input offset over 30 mismatch seeds at tt (the kit's mismatch switch on): sigma 1.3 mV, largest
  2.5 mV; output CM offset sigma 3.8 mV.

### Whole driver with ota2s
- `signoff sim signoff/achene.toml cal --corner tt --samples 0` (one run, 9.4 CPU-minutes): t_cal_us
  311, offset_mv 8.2e-05, pop_mv 4.2e-06, iq_ma 1.067 (first cut 1.094: ota2s draws 225 uA against
  ota's 246), trim_code 128, offset_raw_mv 0.032, vcm_err_mv 0.0013; all its rows met. int1's outputs
  in that record (cal.dat): after the start-up both stay within 2.40-2.61 V; in the SAR steps int1
  ramps by 162, 81, 40, 19, 9 and 4 mV, each halving the last (the first cut's first ramp was about
  140 mV: the folded cascode's summing nodes sat Vout/A1 off and leaked through R1 || Rfb), and each reset
  empties C1/C2 within about 0.3 us with no ringing; the output CM carries about +-25 mV of the bridge's
  square.
- Closed-loop gain, scratch deck only (the cal deck with calctl's model pointed at
  benches/psrr_hold.v, which holds RUN at code 128 from EN; 180 us at tt, 6.2 CPU-minutes): the input
  stepped to +0.5 V and then -0.5 V differential at the pins (+-2 V out), 7 whole carrier periods
  each after 30 us of settling: gain 3.991 by the loop-corrected mean of the cal post (int1's charge
  change included), 4.009 by the plain window mean (the idle limit cycle of the transient's numerics
  moves a 7-period mean by several mV). The first cut read 3.784 in the tone bench at tt. This is not
  the tone bench (being reworked), so the gain rows stay pending until it runs.

## Session 2: run time

Figures from `signoff sim ... --corner tt --samples 0` runs of the named bench on a machine shared
with other runs (3 to 6 ngspice runs on 8 cores; CPU times of the same run vary by about 10 %), and
from scratch decks where a note says so.

### Solver
- **`bypass=1` gives a false operating point.** With `klu bypass=1` (and with `bypass=1` alone on
  Sparse) the operating point with EN low ended, after true gmin stepping, with every logic node near
  mid-rail (kit buffers at 0.65 V with their inputs at 0 V), both bridge halves conducting (OUTP =
  OUTN = 3.56 V, 2.0 A from PVDD, 0.67 A from VDD) and VCM 41 mV low, at all four corners (op-only
  scratch decks cut from the cal deck). `klu` alone and Sparse agree on the right state to 1e-8 V.
  In the cal run the transient recovered before EN (t_cal, offset and trim code as with Sparse), but
  vcm_err_mv read 41 mV against 10, and a bench with no such row would start from it unseen. Cause:
  bypass skips devices whose terminal voltages barely moved, as they barely move between gmin steps,
  so Newton stops on stale device currents. ngspice's `option` in a .control section sets the
  default task, not the one a `tran` runs, so bypass can't be switched on after the operating point;
  bypass with source stepping (gminsteps=0) hung in its transient op, and with `optran` gave an
  operating point that was not the DC solution (VDD current 143 uA against 26 uA). Fix: no bypass.
- **KLU stopped the tone at the sine's peak** ("Timestep too small" at 330.566 us, node
  xdut.xhbn.xma3n dbody: the last driver of the N half's PMOS gate, while OUTN swings 1.5 V above
  PVDD in the dead time with 0.36 A in the load, the open bridge_overshoot item). Sparse ran through
  the same deck; KLU with `itl4=40` stopped at the same time to the ns (no iteration limit was
  reached before it). Cause, as far as these runs show: KLU's pivot threshold (pivrel 1e-3; KLU has
  no absolute pivot tolerance) let a poor pivot through at that stiff point. Fix: `pivrel=1e-2` with
  KLU, which ran through it at no cost in CPU (below); its operating points match Sparse's at all
  four corners.
- The [spice] options are now `reltol=1e-3 xtrtol=7 klu pivrel=1e-2`. No bench runs `.noise`,
  which KLU breaks (int1, int2 and trigen run `ac`, trimdac `dc`, psrr `op` and `ac` in its branch
  decks). psrr builds its decks from $SIGNOFF_HEADER, whose `.option` line carries the same options
  (its whole-circuit deck shows "Using KLU" at xtrtol 1).

cal at tt, old options against new: CPU of the whole `signoff sim` (user + system), run in pairs at
the same time so that each pair shares one load (rows 1-2, 3-4, 5-6).

| options | CPU | offset_mv | offset_window_mv | t_cal_us | pop_mv | iq_ma | trim_code | vcm_err_mv |
|---|---|---|---|---|---|---|---|---|
| reltol=1e-3 xtrtol=7 (Sparse, old) | 501 s | 0.00036 | 5.0e-10 | 311.00 | 1.0e-7 | 1.0941 | 128 | 0.0013 |
| + klu bypass=1 | 265 s | 0.00016 | 0.00014 | 311.00 | 1.9e-4 | 1.0901 | 128 | **41.0** (false operating point) |
| + klu | 383 s | 0.00035 | 2.3e-5 | 311.00 | 2.8e-5 | 1.0887 | 128 | 0.0013 |
| + klu pivrel=1e-2 | 381 s | 0.00038 | 0.00046 | 311.00 | 2.4e-5 | 1.0883 | 128 | 0.0013 |
| reltol=1e-3 xtrtol=7 (Sparse, old) | 538 s | as row 1 | | | | | | |
| + klu pivrel=1e-2 (kept) | 403 s | as row 4 | | | | | | |

Each set of options gives the same figures on every run. Against Sparse, KLU with pivrel=1e-2 takes
0.75 of the CPU (not the 0.55 planned with bypass); the figures agree within 0.0003 mV of offset,
0.0005 mV of window mean, 0.006 mA of idle current and 0.00002 mV of pop, against margins of 2 mV,
20 mV and 3 mA; t_cal and the trim code are the same.

### tone from RUN
- **A deck's `.model` does not override one from an include**: ngspice keeps the first definition
  of a model name and says nothing (a scratch deck: a resistor model with rsh=1 in an include, rsh=2
  in the deck after it, took the include's; placed before it, the deck's). Fix: the top cell no
  longer defines achene_calctl; each whole-circuit deck includes benches/logic_calctl.spice (cal) or
  logic_run_hold.spice (tone), and psrr refuses a top cell that defines it.
- **RUN's settling is the triangle's DC servo, about 90 us from EN.** With benches/run_hold.v the
  loop runs from EN, while trigen's servo starts with the bias: at tt the triangle's mean rises 1.3 V
  above VH 20 us after EN, both halves sit low from 18 to 38 us (0 % duty), the mean is 150 mV off at
  70 us and within 5 mV of VH from 94 us (a scratch tone run, inputs at VCM to 100 us). The planned
  1.05 ms in all (step about 15 us after RUN, one sine period from 50 us) would have taken both the
  step and the first sine periods while the bridge was clamped. Fix: the step at 100 us, its window
  40 us (5 x tau1), the sine from 140 us starting at the step's level (no second settling), one
  period measured from 140 us: 1.141 ms in all. In the real sequence START barely covers this
  settling: at tt CAL's first step releases int1 at 93 us (cal.dat), when the triangle's mean is
  still about 10 mV off VH, settled by the step's decision at 117 us (common mode only; the cal
  figures are as before). Noted for the designers; at slower corners the margin is not known.
- **The step response at trtol 7 is mostly the numerical limit cycle**: the carrier-period average
  wanders by +-30 mV around its final value, so overshoot_pct over windows of 20 to 60 us from one
  run reads 0.9 to 7.0 %. The figure is printed as before; the trtol-1 rerun of the Revision 2
  numerics note is what judges the loop.
- **`scipy` was missing** on this machine, so the first cal post failed (ModuleNotFoundError):
  installed requirements.txt with pip; .ci/run installs it into its own venv already.
- **The tone takes 37 CPU-minutes at tt, over the 25 a run may take** (2196 s for 1.141 ms, with 4
  to 6 runs on the machine's 8 cores). Its figures: gain 3.785 (the open gain miss; the first cut's
  CI run read 3.784), pout_w 0.448, eff_pct 89.9, overshoot_pct 4.2; RUN 3.5 ns after EN, the
  output 0.9 mV of DC over the measured period, the bridge outputs 2.1-2.3 V beyond the rails in the
  dead time at 0.365 A (bridge_overshoot). Cause: in RUN with load current each time point costs
  about 38 ms against cal's 27 ms. `rusage all` on the first 330 us: 80 % of the CPU is device
  evaluation, 7.2 Newton iterations per time point, 24 % of the time points rejected (truncation
  error, not the iteration limit: itl4=40 left the run unchanged), 47 accepted points per us. Not
  fixed: bypass, the planned lever for device evaluation, is out (above); what is left is a bench or
  circuit decision (signoff/pending, ci_budget).
- **hbridge is the one block bench over a CPU-minute a corner** (307 s at tt): its transient forces a
  0.2 ns largest step over 10.3 us (at least 51,500 time points) with six switching halves. Not
  changed here: its dead-time and EN-fall figures rest on that resolution, and Revision 2 replans
  the bench (dead time from a current, an excursion run at 1 ns steps, 20 seeds of width mismatch).
- **Other solver settings do not buy the tone's budget back** (scratch copies of the tt tone deck cut
  to 300 us, `rusage all`, five runs side by side on the shared machine; CPU of ngspice alone):
  as kept, 496 s, 13363 accepted and 4095 rejected time points, 7.0 Newton iterations a point;
  `itl4=30` (and with `itl3=8`) the same iterations to the count, 512 and 515 s; `reltol=2e-3` 446 s
  (-10 %); a 200 ns largest step 583 s (+18 %: more rejected points); `abstol=1e-10` 480 s,
  with `vntol=1e-5` 451 s, `abstol=1e-9 vntol=1e-5 chgtol=1e-13` 431 s (-13 %). None is taken: the
  gains are small against the 25 % the budget needs, and each loosens a tolerance that the offset and
  pop rows (tens of uV, nA of trim current) rest on. The run time stays open (ci_budget).

## Session 2: the gain with ota2s, at the corners

`signoff sim signoff/achene.toml tone --corner C --samples 0` on the merged design (int1 on ota2s,
tone from RUN, KLU with pivrel=1e-2), schematic, one run a corner:

| corner | gain | pout_w | eff_pct | overshoot_pct | CPU (min) |
|---|---|---|---|---|---|
| tt | 3.990 | 0.497 | 90.0 | 6.7 | 37 |
| ss_cold | 3.989 | 0.497 | 91.3 | 1.7 | 37 |
| ss_hot | 3.984 | 0.495 | 86.9 | 6.7 | 34 |
| ff_cold | 3.992 | 0.498 | 91.9 | 9.4 | 41 |

- **Closed-loop gain (attempt 2 of the first cut's miss): met.** 3.984-3.992 against 3.88-4.12, from
  3.755-3.793 with the folded cascode. What is left, 0.2-0.4 %, is mostly the loop's own transfer:
  the double feedback makes the outer zero (rho/tau1, 20 kHz) a closed-loop pole, H(s) = 4 /
  (1 + s tau1/rho + s^2 tau1 tau3/(G_PWM rho)), so at 1 kHz |H| = 4/sqrt(1 + (2 pi 1k x 8 us)^2) =
  3.995 with 2.9 deg of lag, as the tone shows; the band edge is near 20 kHz by design (architecture,
  "Loop").
- The efficiency row is now measured at 0.495-0.498 W (the first cut's 0.45 W came from the gain
  miss), so its pending row is gone.
- overshoot_pct spreads 1.7-9.4 % over the corners, which the numerical idle limit cycle at trtol 7
  dominates (note above); the trtol-1 rerun (pending: trtol1_rerun) is what should judge the loop.
- psrr at tt with ota2s (`signoff sim`, 15 CPU-minutes): 60.95 dB (86 -> 90 uV at the output; the
  first cut read 61.3 dB); cal at ss_cold: t_cal 311 us, offset 0.00002 mV, pop 0.00000002 mV, idle
  current 0.70 mA, code 128.

### KLU crawled through the cal deck at tt
- **The clean-clone CI run of commit 3f1d0e5 timed out on cal at tt** (30 minutes, the default
  limit; the other three corners took 9-10 minutes). With int1 on ota2s and `klu pivrel=1e-2`,
  ngspice crawled through the first microseconds after the operating point: a copy of the deck cut
  to 30 us had not finished after 6 CPU-minutes, where Sparse 1.3 took 51 s, KLU with pivrel 1e-3
  43 s and with pivrel 1e-1 45 s (about 1100 accepted points each). No error, no message: the run
  just did not advance. So each pivrel value of KLU fails one deck here (1e-3 stopped the first
  cut's tone at its sine's peak, 1e-2 this one) and Sparse has failed none. Fix: cal runs on Sparse
  (`.option sparse` in the deck, which ngspice takes over the configuration's `klu`; its log says
  "Using SPARSE 1.3"); tone and psrr stay on KLU with pivrel=1e-2, which ran them through at all
  four corners. The cost is about 2 CPU-minutes a corner. Not found: why KLU stalls there.

## Session 3: trim DAC

The fix of the trim DAC's step over the mismatch seeds (pending row trim_step_mismatch, DR4). Only
`trimdac` changed; its ports, DR10's binary cells with `m=N mult=N` and DR4's half-LSB cell stay. Runs:
`signoff sim signoff/achene.toml trimdac --corner C --samples 0` at the four corners and `--corner tt
--samples 20`, schematic; the unit-level figures are from scratch decks (not committed) built on
signoff's own decks and .spiceinit.

### Block
- **The largest step over the seeds was the bit cells' unit mismatch, not the splitter.** On seed 15
  (first cut, signoff sim trimdac at tt) the largest step is the 127->128 carry, 1.547 LSB. The bit
  cells' own currents on that seed (scratch DC on that seed's deck) give 1.542 LSB: unit currents of
  b7 +0.21 %, b6 -0.20 %, b5 -0.25 %, b4 -0.59 % about the mean unit, so 128 units of b7 stood 0.27
  LSB high and the 127 below it 0.27 LSB low. The XN splitter's current-dependent division (0.945 of
  its nominal at code 1, 0.977 at code 255 on that seed) adds 0.005 LSB to that step. Over the 20
  seeds the carry from the cells alone had sigma 0.30 LSB. Cause: a single W=1 L=16 unit at 127 nA
  runs at gm/Id 8.3 /V with the kit's Vth sigma of 8.2 mV/sqrt(16) = 2.05 mV: 1.59-1.71 % a unit
  (scratch Monte Carlo, 3 x 600 separate units off one diode, tt), against the 1.04 % that sqrt(255)
  x sigma <= 0.5/3 LSB allows. Fix: every unit (diode, bits, fixed cell, bias copy, half cell) is two
  W=1 L=16 in series, an L = 32 device: 0.86-0.90 % in the same Monte Carlo, carry sigma 0.14 LSB
  (1.43 LSB at 3 sigma). Near strong inversion a unit's sigma goes about as 1/(L sqrt(Iu)), so length
  is the lever: a longer single device stops at the model's 20.2 um (W=1 L=20: 1.26 %, 200 units), and
  current alone would need about three times the DAC's 46 uA (W=2 L=16 at twice Iu: 1.15 %, 200 units).
- **Two W=0.5 L=16 in series (the first cut's gate area, 0.91-0.95 %) broke the int1 bench.** With
  them the DAC's own rows were met (20 seeds 1.02-1.32 LSB), but in `signoff sim ... int1 --corner tt`
  the swing run's operating point failed dynamic gmin, true gmin and source stepping, and the
  transient op settled on a false state (outputs 2.39 V apart at 1.20 V common mode against 3 V at
  2.5 V), so int1_ota_gain_swing was not measured, and the run took 205 CPU-seconds against 40. The
  same deck with W=1 stacked units converges on the first gmin stepping. Cause not found beyond that:
  the swing run holds its outputs through a 1 F servo, and W=0.5 puts the units in the kit's narrowest
  bin (0.42-0.75 um). Fix: W = 1, the first cut's width, at twice its gate area (about 15,400 um2 of
  DAC unit gate against 7,700). The int1 bench then gives the Session 2 figures to the printed digit
  at all four corners (pm 85.9/102.1/83.7/86.6 deg, ota_gain_swing 79.5/79.4/73.7/80.9 dB at
  tt/ss_cold/ss_hot/ff_cold), no stepping failures, 31-52 CPU-seconds a corner.
- Headroom of the stacked unit (scratch DC on signoff's trimdac decks, code 255): the upper device's
  Vds 0.39 V against Vdsat 0.14 V at ff_cold, 0.47/0.15 V ss_cold, 0.52/0.18 V tt, 0.70/0.23 V ss_hot;
  the diode (IB) sits at 1.12 V at tt, 1.19 V at ss_cold. The old comment that XP/XN sit at 0.9-1.3 V
  was wrong for the first cut too: XN is 0.60-0.85 V at tt (codes 255 to 1), 0.46 V at ff_cold.
- The planted polarity fault's patch had the bias lines as context, which changed: it is regenerated
  with the same two swapped lines and the same description; `git apply --check` takes it, and in a
  copy of the worktree it makes trim_span read -0.991 to -1.000 uA at the four corners (missed at all
  four), 7 CPU-seconds.

### Figures (signoff sim trimdac, schematic)

| corner | dac_step_max_lsb | dac_step_min_lsb | dac_fs_ua | dac_half_lsb | dac_idd_ua | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 1.0013 | 0.9844 | 0.9960 | 0.479 | 46.2 | 3.1 |
| ss_cold | 1.0013 | 0.9843 | 0.9957 | 0.477 | 45.8 | 2.8 |
| ss_hot | 1.0034 | 0.9884 | 0.9996 | 0.482 | 45.7 | 3.1 |
| ff_cold | 1.0018 | 0.9774 | 0.9914 | 0.476 | 47.5 | 3.1 |

First cut, for comparison: largest step 1.001-1.003, span 0.988 uA at ff_cold, 46.2 uA at tt.
Over the 20 seeds at tt (one run of tt and 20 samples, 26 CPU-seconds, about 1.2 s a sample): largest
step 1.021-1.312 LSB (seed 14; seed 15 now 1.067), row trim_step_mismatch met, so its pending row is
gone. The carry alone over those seeds: mean 0.99, sigma 0.16 LSB (0.14 expected from the units),
0.61-1.31 LSB. Still spread by mismatch but under no row: the span 0.960-1.040 uA (sigma 1.8 %; in a
scratch split of the W=0.5 attempt's seeds the units gave 0.16 % of it, the XN splitter's division the
rest), the smallest step 0.61 LSB, the zero code -10.9 to +7.3 LSB (the calibration
takes it out). Not run: cal, tone, psrr (whole driver, as asked) and the trim bench (not built). Open
as before: the unit current's temperature drift (trim_temperature).

## Session 3: hbridge

The half bridge after Revision 2: a current-starved dead time from an always-on PVDD resistor, EN
still a low request ahead of the non-overlap stage, and a bench rebuilt as short transients from
their own operating points (blocks/hbridge.spice, benches/hbridge.sp, benches/hbwidth.sp). Figures:
`signoff sim signoff/achene.toml hbridge --corner C -j 1`, one run a corner, schematic; CPU is the
whole `signoff sim` (user + system) on the shared machine.

| corner | ron_ohm | dead_ns min / max | en_ipeak_ratio | en_low_v | exc above / below PVDD, PGND (V) | drain_use_pct | gate_max_v | shoot_through_a | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.374 | 8.52 / 9.59 | 1.000 | 2.6e-9 | 1.12 / 0.92 | 55.6 | 5.15 | 0.0022 | 13.3 |
| ss_cold | 0.337 | 10.09 / 11.05 | 1.000 | 5.8e-10 | 1.19 / 1.02 | 51.8 | 4.63 | 1.2e-6 | 10.1 |
| ss_hot | 0.542 | 10.90 / 12.19 | 0.999 | 1.1e-8 | 0.97 / 0.78 | 49.8 | 4.71 | 0.0020 | 9.3 |
| ff_cold | 0.291 | 5.93 / 6.81 | 1.003 | 1.1e-8 | 1.20 / 1.01 | 60.9 | **5.62** | 0.0011 | 8.5 |

Limits: Ron <= 0.6 ohm, dead time 5-15 ns, en_ipeak_ratio <= 1.1 (DR7), en_low_v <= 0.1 V (R2-5),
drain side <= 100 % of 11 V, gate <= 5.5 V. Dead times are over both halves, rising and falling
edges, at +0.4, 0 and -0.4 A of speaker current. The EN-falling ratio is within 0.3 % of 1 in every
case (mid-pulse, 1 ns after the output's rising edge; in the middle of the dead time the high side
never turns on and the ratio is 0.04-0.11). The power switches' own overlap current is 1 uA to
2.2 mA (shoot_through_a), 0.2 uA to 0.24 mA in the EN runs.

`signoff sim signoff/achene.toml hbwidth -j 1` (20 mismatch seeds at tt, schematic, 103 CPU-s in
all): width difference of the two halves fed from one input, -0.256 to +0.175 ns, sigma 91 ps
(rising edges 57 ps, falling 57 ps between the halves), 3 sigma about the mean 0.271 ns against
0.48 ns. Largest step 0.05 ns: on seeds 1 and 4 the difference moves 1-2 ps against 0.025 ns.

Whole driver, one scratch run only (a copy of tone.sp cut to 60 us at tt, not committed; `signoff
sim`, 70 CPU-s; the same deck with the session-2 cell beside it): with EN low (0-6 us) both outputs
sit within 5 uV of PGND, PVDD draws 77 uA (the two cells' reference legs; 0 before) and VDD 29 uA.
From RUN the halves switch in phase (no input, BD idle) with the same 20 edges as the old cell
(crossings within 0.07 us of each other; the deck's steps there reach 100 ns): duty 0.42 (6-20 us), held low while the triangle's servo overshoots (20-40 us), 0.21
(40-60 us, still settling). Mean currents over 44-60 us: VDD 0.918 mA (0.915), PVDD 0.234 mA
(0.156: the two 39 uA references), DVDD 0. At the first edges after EN the outputs go 0.90 V above
PVDD and 0.48 V below PGND (old cell 0.37 / 0.27 V) with no load current; at the whole driver's
steps (trtol 7, 100 ns) later edges are taken in one time point, so that deck does not resolve
excursions: the block bench does (0.5-0.6 V at zero current, from the gates' Cgd onto the floating
output in the dead time).

### Dead time from a current into a capacitor (Revision 2; first cut 3.55-14.8 ns)
- Design: each request NOR's rising edge opens a switch under a long-L nfet mirror of IREF =
  (PVDD - VGS)/80 k (res_high_po from PVDD into a W/L = 6/8 diode, always on: 39 uA at tt, 27-53 uA
  over the corners), which discharges an nfet gate-oxide capacitor from PVDD to an inverter's
  threshold. Gate oxide rather than MIM: the kit moves MIM +-11.5 % with the cap corner, in the
  same sense as res_high_po (+-14 %) and the transistors, and gives the 5 V oxide no corner; the
  first try (L = 5.5 um) gave 5.5-9.9 ns over the corners (1.8 to 1; one half into 8 ohm to
  PGND, scratch deck). Tuned by the
  capacitor's length (6 um wide): 7.6 um.
- **Gmin stepping failed on the EN-low operating point** of two halves with the speaker between
  them (source stepping then found it): the delay node, once fired, was held low only by the 40 uA
  mirror. Fix: a keeper under the switch, gated by the detector's output (MHQ, MLQ), the "keeper
  through the same break-before-make sensing" of R2-5; dynamic or true gmin stepping now converges
  (the EN-high operating point with 0.5 A in the load needed source stepping with the old cell
  too). The keeper sharpens the detector's edge and took 0.7-1.2 ns off the dead time (5.04 ns at
  ff_cold), so the capacitor went from 6.5 to 7.6 um.
- **The low-side gate reached 0.9 V on a hard rising edge** (Cgd of the 5000 um nfet, output at 6
  V/ns, a 24 um pull-down): 41 mA through both switches at tt. Fix: the low side's last stage 48/96
  um (first 12/24), the high side's pull-up 256 um (and its predriver nfet 24 um), which also keeps
  PG's dip on a hard falling edge away from PON's threshold: 10-17 mA, then 1-2 mA with the finger
  fix below.
- **The transient stalled at ss_cold in the dead time at 0.4 A** (time step down to 1e-19 s and
  still accepted, no error: the run never ended; KLU pivrel 1e-2 and Sparse both, on different runs;
  gear gave "Timestep too small"). The internal body node of the 5000 um nfet sat at 2.5 V: the kit's
  g5v0d10v5 model has a fixed 50 ohm body network per instance (rbodymod 1, rbpb = rbdb = ... = 50),
  so one instance with nf = 100 passes the impact-ionisation current of all its fingers through one
  finger's body resistance. Fix: every multi-finger device is per-finger instances with m (one model
  evaluation, each copy with its own body network) and the kit's mult, so the mismatch area stays
  the whole device's. Ron is the same to 1e-5 ohm; the stall is gone at every corner on both
  solvers; and the outputs' excursion at 0.4 A fell from 2.0 V to 0.8-1.2 V: the "1.45 V at 0.4 A"
  of the body diodes (first cut, a scratch DC sweep) was this artefact. Not checked: whether the
  same artefact is behind the KLU crawls of cal and tone above (the tone's stall was at a driver's
  dbody node).

### The bench (was 5 CPU-minutes a corner, now 8-13 s)
- Six switching halves over 10.3 us at a 0.2 ns largest step became one pair of halves and ten
  transients of 80-100 ns, each from its own operating point, at 0.2 ns: the speaker's current at an
  edge is set by a bench source in series with it (VLB) and the operating point, so the EN-falling
  edges and the normal edges they are compared with see the same load current (0.400-0.403 A).
  At tt, against 0.1 ns, the dead times move 0.07 ns at most and the excursions 0.011 V; at 1 ns
  the excursions stay within 0.01 V but the dead times move up to 1.3 ns (scratch copies of the
  deck with the step changed).
- **The first overlap figure counted reverse conduction**: ngspice's @m[id] is the channel current's
  magnitude, so min(pfet, nfet) also caught both channels carrying the load current into or out of
  OUT beyond a rail (0.19 A at tt). Fix: counted only while OUT lies between PGND and PVDD.
- **Vectors made with `let` vanish with their plot** once the next `tran` runs, and `if $x eq 'str'`
  compares vectors named by the string. Fix: the figures that outlive a run live in the const plot
  (`let const.x = ...`), loops count with numbers.
- A `meas ... at=` the last time point failed at ff_cold ("out of interval"): the output check
  moved 1 ns inside the window.

### Power-switch voltages (the first cut's bridge_overshoot)
- Ratings: the kit's documentation (skywater-pdk, rules/device-details, nfet_g5v0d10v5 and
  pfet_g5v0d10v5, "operating voltages where SPICE models are valid"): |VDS| 0-11 V, |VGS| 0-5.5 V,
  |VBS| 0-5.5 V; the model files under $PDK_ROOT carry no limits for these devices.
- Drain side met: |VDS| up to 6.70 V and VGD with the gate off up to 6.67 V at ff_cold (61 % of
  11 V); the drain-body junctions' reverse bias is |VDS|; their forward bias is the excursion,
  0.78-1.20 V at 0.4 A (latch-up from that injection is the layout's matter: guard rings, not
  drawn yet).
- **Gate side missed at ff_cold: 5.62 V against 5.5 V** (pending: switch_gate_voltage). The drivers
  run from PVDD, 5.5 V at that corner, so |VGS| is 5.5 V by design; the last stage's input edge
  couples 7 mV more onto the held gate (5.507 V; the stronger last stages of this session raised it
  from 4 mV); and with 0.4 A flowing backwards through an on switch (the load current half of each
  period) the gate sits I x Ron = 0.11 V above the drain end, which then acts as the source. Not
  tried yet: a gate-drive clamp (a supply for the last stages that follows PVDD up to about 5.2 V),
  which must cost no drop at 4.5 V, where Ron has 10 % left (0.542 ohm at ss_hot).

## Session 3: run time

Scratch decks cut from signoff's tt decks, and `signoff sim ... --corner tt --samples 0` runs, all
schematic, on the machine shared with CI and other runs (8 to 13 ngspice runs on 8 cores; runs
compared with each other ran side by side).

- **Bypass after the operating point: the session 2 note was half wrong.** `option bypass=1` in a
  .control section after `op` does reach the next `tran`; what defeats it is that `tran` solves its
  own operating point again, from scratch, with bypass on: a scratch deck (`option bypass=0`, `op`,
  `option bypass=1`, `tran` to 30 us) started its transient from the false state (OUTP = OUTN =
  3.556 V, 2.05 A from PVDD, 0.67 A from VDD) after a correct `op`. Fix: two passes in one bench
  (benches/settled.py, tests/test_settled.py): the operating point without bypass, `print all`, a
  `.nodeset` of every node of the top cell (371 at tt), then the deck with bypass and those
  nodesets. From them the bypassed operating point converged in 16 iterations, every node within
  7.6 uV of the bypass-free one. The bench checks the transient's first point against pass 1
  (outputs within 1 mV, supply pins within 1 uA + 1 %) and fails on a false start.
- **KLU takes no nodeset on a node between ideal sources** ("KLU mode cannot create a new element"):
  the bench's icm/stpp/stpn nodes. Fix: nodesets on the top cell's nodes only (xdut.*).
- **cal, tone and psrr are command benches now** (benches/cal.py, tone.py, psrr.py), since a deck
  bench runs one ngspice; the decks stay plain decks (cal.sp, tone.sp), and the command passes
  signoff's parameters again after the deck's defaults, as signoff does in its own decks.
- Measured, tone deck cut to 400 us at tt, the two side by side: 1361 s without bypass, 963 s with
  it (0.71), the same 19,000 accepted time points and 180,000 iterations; the carrier-period means
  of OUTP - OUTN agree within the trtol-7 wander (up to 66 mV at 2.7 V).
- cal deck cut to 60 us at tt, three side by side: Sparse 224 s; Sparse with bypass 168 s; KLU at
  pivrel 1e-3 with bypass 92 s, int1's output and VCM within 10 uV of the Sparse run. cal now runs
  on KLU with its own `.option pivrel=1e-3` (the header's 1e-2 is the tone's).
- Whole benches, signoff sim at tt with bypass: cal t_cal 311 us, offset 0.00019 mV (0.00038 before),
  pop 3.0e-6 mV (2.4e-5), idle current 1.070 mA (1.088), code 128, VCM error 0.0013 mV (the same),
  in 5.8 minutes against 12-14; psrr 60.84 dB (60.95 before; with the stacked trim-DAC units of this
  session) in 12.4 minutes on the loaded machine; tone (first hbridge) gain 3.9899, pout 0.497 W,
  efficiency 89.97 %, overshoot 7.4 % (3.990, 0.497, 90.0, 6.7 before) in about 27 minutes.
- **The tone was still over 25 minutes a run.** With this session's hbridge (per-finger power
  devices) and bypass it took 24.5 minutes at tt; with the tone's own looser tolerances (reltol
  2e-3, abstol 1 nA, vntol 10 uV, chgtol 1e-13; its figures are volts, watts and a 1 V step) 20.8
  minutes, with 0.69 of the time points: gain 3.9900 against 3.9902, efficiency 90.13 against
  90.12 %, pout 0.4971 W both, overshoot 3.2 against 3.5 %. Taken for the tone only; cal and psrr
  keep the header's tolerances, which their microvolt figures need.

### DR5 found a servo that could not serve
- **The triangle's mean sat 1.38 V above VH with CLK at 45 % duty (1.37 V below at 55 %)**, the new
  row triangle_cm_duty (signoff sim trigen at tt, --at duty=0.45,0.55, schematic); a scratch run to
  600 us showed it settled there, with the integral node VI 84 mV above VH. Cause: trigen's integral
  path is a gm-C whose OTA (0.5 uA tail, 1:16 output mirrors) delivers about 31 nA at most, while in
  steady state it must drive the whole DC correction, (D - 0.5) VDD / R = 0.5 uA at 45 % (0.55 uA at
  5.5 V), through Rs into the summing node: Cs carries no DC. At 50 % duty nothing is asked of it,
  so no earlier row saw it. Fix: see "Session 3: trigen at 45 and 55 % duty".
- **cal passed DR5's duty runs on a bridge that did not switch.** signoff sim cal at tt with duty
  0.45 and 0.55 (schematic) printed offset 0.0003 and 0.0009 mV, pop 3e-8 mV, code 128: with the
  triangle 1.4 V off VH both halves sat at PGND (45 %) or PVDD (55 %) from EN to the end, so OUTP -
  OUTN was zero by construction. Fix: cal_post.py fails a run in which either half crosses VDD/2
  fewer than 1.5 times a carrier period in CAL's SAR steps or in RUN's window (tests/test_posts.py:
  each half stuck low or high, and a half that stops in RUN).
- **With this session's hbridge the nominal cal at tt lands one code lower**: code 127, offset 0.79
  mV, window mean 0.98 mV, raw offset 0.48 mV, pop 0.94 mV (signoff sim cal at tt, 5 seeds, duty
  0.5), against code 128, 0.0002 mV, 0.02 mV and 3e-6 mV with the first hbridge. The halves are
  wired alike in CAL (both through INA, SEL low) and in RUN (both through INB), so a systematic
  width difference of the cell is not expected; 0.48 mV of raw offset is 0.38 ns of width, under
  what trtol 7 resolves at 50-100 ns steps (architecture, "Numerics"). Not found yet; the offset
  row holds (2 mV), and `make trtol1` is the run that would tell.
- cal on 5 fixed seeds at tt (project rows cal_offset_seeds, cal_pop_seeds): offset 0.16-0.75 mV,
  pop 1.25-3.42 mV, raw offset 7.0-18.5 mV, codes 113-153 (same run).
- psrr at ff_cold (signoff sim, schematic): 61.36 dB, triangle tracking 0.77 mV (tt: 60.84 dB,
  1.43 mV).

## Session 3: trim bench

The short bench of the 20 mismatch seeds (R2-2; benches/trim.sp, benches/trim_post.py, tests in
tests/test_trim_post.py): int1 (ota2s, trimdac) loaded by int2's R3/R4 into summing nodes held at
VH, signcmp into lsdn, bias, vcm, calctl through the top cell's d_cosim instance with its kit
buffers and the 12 shifters these blocks take, and FBP/FBN from the two real hbridge halves, both
muxes fed by one bench square (cmpp: 0/VDD, 50 %, 5 ns edges, 1 us after the CLK edges) into
8 ohm + 40 uH. Board as benches/board.spice. From the operating point with EN low through START and
CAL into RUN, then 5 carrier periods of RUN with int1 open loop at the final code (339 us in all).
offset_mv is Rfb x int1's residual current there, as the loop would hold it: the window mean of
OUTP - OUTN plus tau1 times int1's change per unit time (measure.loop_mean); offset_raw_mv the same
in the first SAR step (code 128) plus Rfb x ILSB/2 for the half-LSB cell; tau1 = 200.0 k x 40.00 pF
(the schematic's units with the kit's typical models: Rfb 199.99 k from a scratch op at 27 C, C1 from
sw_cap_mim_ca and dw).

Figures below are from the schematic (transistors): `signoff sim signoff/achene.toml trim --corner
tt --samples 0`, then `--samples 20 -j 1` (one ngspice at a time), on a machine shared with CI and
two other jobs' runs (load 4 to 13 on 8 cores, so CPU times vary by 10-20 %).

### Failures and fixes
- **A figure from int1's ramp alone would have hidden the bridge's share** (found writing the post,
  before the first run). In CAL int1 integrates I - W/Rfb, where W is the mean of OUTP - OUTN that
  the halves' width mismatch leaves; the SAR nulls exactly that, so the ramp at the final code reads
  near zero whatever W is, while RUN's loop holds Rfb x I, which is W plus the SAR's residual (R2-2).
  Fix: offset_mv is the loop mean (window mean of OUTP - OUTN plus int1's ramp, as cal's offset),
  taken in a RUN window (half-LSB cell off, input switches as in RUN, halves still in phase), and
  offset_bridge_mv prints W there alone. The post's known answer is 0.1 mV; a swapped sign reads
  0.9, a doubled tau1 0.3.
- **The first deck took 311 CPU-s at tt** (one run, machine at load 12), twice the 2.5 minutes a
  seed planned. Cause (rusage, run.log): 75 % of the CPU is device evaluation, 4.1 Newton iterations
  a point, 22408 time points (17739 accepted) for 344 us. Of the accepted points the bridge edges
  took 59 % (about 62 each: the non-overlap chain and the power gates over about 60 ns at 0.02-0.5 ns
  steps), the CLK edges 20 % (21 each), the 100 ns steps between them 21 %. About 420 MOSFETs, a
  fifth each in the 15 kit buffers (90), the 12 shifters (84) and the two halves (84). Fix, in part:
  the square starts 4 periods before CAL's first release, not at BREN (in START int1 is in reset and
  the real cmpp follows a triangle still settling; the post checks that the bridge switches in the 3
  periods before the first step), and the RUN window is 5 periods: 269 CPU-s at tt (-14 %), figures
  unchanged (offset_mv 8.2e-5, offset_raw_mv 0.0321, code 128, t_cal_us 311). Still not met: 5463
  CPU-s for the 20 seeds (91 CPU-minutes, 4.6 a seed) against the 50 planned; pending ci_budget.
  Not taken: bypass (false operating point, session 2), a largest step over 100 ns, trtol above 7,
  fewer blocks than R2-2's list.
- **The CLK and RST2 shifters and int2, trigen and pwmcmp are left out**; the bias outputs they
  took end in 10 uA nfet diodes of their sizes, and int2's summing nodes sit on an ideal copy of VH
  (in CAL int2 is a follower on CMREF = VH). What that leaves out: the CLK shifter's load on the
  clock buffer (ps of calctl's clock), int2's summing-node ripple (tens of mV into 200 k, common
  mode to int1's outputs).
- **The bridge's share at trtol 7 is the transient's, not the halves'.** Seed 9's RUN window at
  trtol 7 showed W of 1.1-1.2 mV a period from 325 us on (-0.05 mV before): OUTN's rising edge 1.05-
  1.11 ns behind OUTP's, where it had been within 7 ps, with no change of stimulus; W in CAL spreads
  -0.33 to +0.33 mV over the seeds and moves from step to step in one seed. Cause: the halves' edges,
  ps apart, fall on steps of 0.02-0.5 ns that the truncation error sets at trtol 7 (the XSPICE
  devices' xtrtol, as in the whole-circuit benches), and the two outputs' crossings are computed up
  to about 1 ns apart. The same seed rerun at trtol 1 (a scratch copy of its run.sp with xtrtol=1,
  ngspice alone; 544 s user): W +0.005 to +0.006 mV in all 8 steps and in RUN, rising edges 47 ps
  apart in every period; offset_mv 0.0894 (0.0958 at trtol 7), offset_raw_mv 10.855 (10.855), code
  141 (141), t_cal 311.0 us. What is left: offset_mv takes whatever W the transient gave in CAL,
  since the SAR trims it in (offset_mv is self-consistent: the loop mean counts what int1
  integrated), so the 20 figures carry up to a few tenths of a mV of the transient's numerics,
  against a 2 mV limit. Not fixed in the bench: trtol 1 doubles its CPU (about 180 CPU-minutes for
  the 20 seeds). offset_bridge_mv is printed for what it is, not as the halves' mismatch; that
  figure is the hbridge seeds bench's at fine steps (pending: hbridge_width_seeds).

### Results over 20 seeds (signoff sim trim at tt, samples 1-20, schematic)
offset_mismatch met: 0.006-0.573 mV (limit 2 mV; mean 0.225, sigma 0.147; worst seed 17).
offset_untrimmed (stretch, reported): 0.57-18.67 mV (sigma 5.9 mV; seed 17). t_cal_us 311.0 on
every seed. Columns: offset_mv, offset_raw_mv, trim_code; W in CAL (mean OUTP - OUTN over the 8 SAR
steps, signed) and |W| in the RUN window (offset_bridge_mv); the trim step Rfb x ILSB from a straight
line through the 8 SAR steps' loop means (scratch fit of the same trim.dat, not a bench figure);
ngspice's CPU (user + system from /proc at its end; (a): the monitor started after seed 1, whose
own timer read 219 s).

| seed | offset mV | raw mV | code | W CAL mV | W RUN mV | step mV | CPU s |
|---|---|---|---|---|---|---|---|
| 1 | 0.068 | 7.30 | 136 | +0.008 | 0.006 | 0.903 | about 220 (a) |
| 2 | 0.154 | 1.52 | 126 | -0.064 | 0.040 | 0.631 | 298 |
| 3 | 0.278 | 3.22 | 133 | -0.044 | 0.172 | 0.717 | 297 |
| 4 | 0.230 | 9.89 | 116 | -0.178 | 0.001 | 0.840 | 278 |
| 5 | 0.015 | 12.38 | 144 | -0.035 | 0.013 | 0.790 | 273 |
| 6 | 0.402 | 17.82 | 105 | -0.326 | 0.047 | 0.763 | 284 |
| 7 | 0.299 | 17.36 | 150 | +0.133 | 0.212 | 0.783 | 280 |
| 8 | 0.206 | 3.08 | 124 | +0.030 | 0.051 | 0.717 | 258 |
| 9 | 0.096 | 10.86 | 141 | -0.015 | 0.853 | 0.855 | 272 |
| 10 | 0.065 | 15.30 | 151 | +0.051 | 0.152 | 0.683 | 345 |
| 11 | 0.272 | 8.35 | 118 | -0.008 | 0.020 | 0.784 | 272 |
| 12 | 0.310 | 2.02 | 131 | +0.330 | 0.038 | 0.788 | 256 |
| 13 | 0.203 | 4.92 | 122 | -0.034 | 0.653 | 0.793 | 255 |
| 14 | 0.429 | 7.90 | 138 | -0.040 | 0.174 | 0.758 | 223 |
| 15 | 0.006 | 1.91 | 126 | -0.023 | 0.003 | 0.802 | 251 |
| 16 | 0.315 | 7.50 | 119 | -0.021 | 0.038 | 0.824 | 260 |
| 17 | 0.573 | 18.67 | 156 | -0.052 | 0.039 | 0.659 | 258 |
| 18 | 0.146 | 0.57 | 127 | -0.014 | 0.225 | 0.737 | 264 |
| 19 | 0.322 | 0.78 | 126 | -0.014 | 0.087 | 0.719 | 277 |
| 20 | 0.116 | 9.95 | 115 | -0.053 | 0.038 | 0.752 | 269 |

The whole `signoff sim` of the 20 seeds: 5412 s user + 51 s system (/usr/bin/time), 95 minutes of
wall clock.

Largest step, 100 ns against 50 ns (`signoff sim ... trim --corner tt --samples 2 --at tmax=50n
-j 1`; the record's largest step was 50 ns): seed 1 offset_mv 0.06766 / 0.06764, offset_raw_mv
7.29893 / 7.29894, code 136 / 136; seed 2 0.15380 / 0.15400, 1.52335 / 1.52306, 126 / 126; t_cal_us
311.0 in all four runs. offset_bridge_mv moved more (seed 1 0.0062 / 0.0153, seed 2 0.0404 /
0.0518): the RUN window's W is the transient's (failure above), and offset_mv counts it together
with int1's ramp, so it stays. CPU at 50 ns: 331 s (seed 1) and 269 s (seed 2), 18 % more accepted
points (18625 against 15770 on seed 2).

### What the records show (scratch analysis of the 20 runs' trim.dat, not bench figures)
- **The trim step spreads with mismatch**: Rfb x ILSB from the SAR steps is 0.631-0.903 mV over the
  seeds (mean 0.765, sigma 0.066, 8.7 %), against 0.781 mV designed: the splitter's output unit
  scales the whole DAC. The search does not care (it is closed on int1's ramp), but the span moves
  with it: +-100 mV becomes about +-74 mV at 3 sigma low, against a raw offset of 18.7 mV at most
  here. The trimdac bench's trim_span row is at nominal only; for the trimdac's owners.
- **The rounding point moves with the half-LSB cell**: at the final code, Rfb x I in the RUN window
  minus the same in CAL (the half cell off, plus whatever else RUN changes) is +0.09 to +0.58 mV
  over the seeds (mean 0.34, against the design's 0.39); both carry the transient's W (failure
  above), so part of that spread is numerical (the two largest, seeds 6 and 4, have the largest W
  in CAL). Seed 17, the worst (W about -0.05 mV in CAL and in RUN): that difference was 0.10 mV
  against a 0.66 mV step, so the search rounds 0.10 mV above the step's lower code instead of half
  a step: at code 157 int1's ramp (half cell on) rose by an output-referred 0.04 mV, the search
  cleared the bit, and RUN holds 0.57 mV at 156, where 157 would have held about 0.09 mV.
  offset_raw_mv adds the design half LSB (0.39 mV), so it errs by up to about 0.3 mV on these seeds.
- **The halves' width difference** is not what W shows at trtol 7 (failure above): one seed at
  trtol 1 read +0.005 mV in every step and in RUN, about 4 ps of width.
- **KLU's pivot threshold is not what holds the trim bench back**: with `.option pivrel=1e-3` in
  the deck (as cal has) it took 304 CPU-s at tt without mismatch against 269 on the header's 1e-2
  (signoff sim trim at tt, schematic, a copy of the deck; offset 8.2e-5 mV, code 128 both). The two
  passes with bypass (benches/settled.py) are the next lever for it; its deck is flat (no xdut
  instance), so the nodeset filter would need another rule for the nodes between ideal sources.
- **PSRR at ss_cold fell to 57.5 dB** (133 uV of 20 kHz at the output; signoff sim psrr at ss_cold,
  schematic, this session's hbridge and trim DAC, two passes with bypass), against 60.78 dB in the
  CI run of commit ff20748 (first hbridge, Sparse-free KLU without bypass); ss_hot 62.50 dB (63.68),
  tt 60.84 (60.95), ff_cold 61.36 (61.04). Triangle tracking (DR1) 2.80 mV at ss_cold, 1.40 ss_hot.
  The row holds (50 dB). Not yet separated: the new dead time's current comes from PVDD through a
  resistor, so supply ripple moves the dead time, whose effect on the output depends on the load
  current's sign; the bypass passes could also move a 100 uV figure. A psrr run without bypass at
  ss_cold would tell them apart.
- **The nominal cal's code 127 came from the triangle's slow start, not from the bridge.** The
  redesigned trigen of branch `tri` (PI servo with an active-RC integral path, crossover 21 kHz,
  reset while IB is absent; its own notes are on that branch), copied into a scratch worktree of
  this session's design, gave at tt: code 128, offset 0.0073 mV, window mean 1.3e-5 mV, raw 0.0175
  mV, pop 0.012 mV; with CLK at 45 % duty offset 0.0017 mV, pop 0.012 mV; at 55 % 0.0017 mV and
  0.27 mV, code 128 both (signoff sim cal at tt, schematic). With the first trigen the same design
  read code 127 and 0.79 mV: the first SAR decision came while the triangle's mean was still
  settling (start_settling). Not merged in this session: tone and psrr, and cal at the other
  corners, have not run with it.
- **Review of the CI run's cal waveform at tt** (doc/cal_tt.png, commit 0341218, schematic): EN at
  6 us, DONE at 317 us. int1's ramp in the first SAR step (93-117 us) is flat within a few mV: the
  nominal raw offset, 0.48 mV, is under one LSB (0.78 mV at the output), so that decision rests on
  the triangle's leftover settling and the numerics, and the search ends on code 127. The second
  step ramps to -160 mV in 24 us, as a 64-LSB step should (50 mV of output offset over tau1 = 8 us);
  the later steps halve in turn. After RUN the carrier-period mean of OUTP - OUTN swings up to
  +-15 mV for about 20 us, which is the trtol-7 idle limit cycle of Revision 2's "Numerics" rather
  than a loop transient; the 20 kHz-filtered pop reads 0.94 mV. Not a failure of a row; the open
  item is start_settling.
## Session 3: trigen at 45 and 55 % duty

The triangle's DC servo, rebuilt so that its mean holds VH with CLK at 45 and 55 % duty (DR5;
rows triangle_cm_duty and triangle_cm). Only `trigen` and its bench changed; the cell's ports are
the same. Figures: `signoff sim signoff/achene.toml trigen --corner C --samples 0 -j 1 --at
duty=0.45,0.5,0.55` at the four corners, schematic; comparisons with the first cut and the
mismatch, gm and shape figures are from scratch decks (not committed) built on signoff's decks,
.spiceinit and corner headers. Not run: cal, tone, psrr (whole driver).

### The failure, checked
- **The first cut's integral path was a starved gm-C, not an integrator** (Session 3's reading of
  the duty runs, confirmed). Scratch run of the first cut at 45 %, tt, 500 us: the mean settles 1.372 V above VH
  (3.872 V), F 0.915 V above VH, so the OTA's pair is fully steered (its tail node at 1.95 V), VI
  2.584 V; the clock's mean current is 0.503 uA, of which 0.457 uA flows through the 3 M
  proportional path and 42 nA through Rs (84 mV across 2 M; the 1:16 copies give 31 nA nominal,
  42 nA with the output's larger drain voltage). Cause: Cs carries no DC, so the whole correction
  passes the OTA's output into Rs, and the OTA's DC gain into Rs is gm x Rs ~ 0.9 anyway: it is
  neither an integrator nor able to carry 0.5 uA. Fix: below.

### Block
- **Integral path: an active-RC integrator and a separate transconductor.** Ri (4 M) from F into
  the virtual ground N of amplifier A (VH on its + gate), Ci (7.2 pF) from N to VI: the state sits
  on Ci, VI drives only a gate. Gm2, a degenerated nfet pair (VI against VH, two 0.75 uA tails,
  Rd2 1.15 M, cascoded pfet mirror), turns VH - VI into the current at S: 1.28 uS at tt (1.08
  ss_hot, 1.50 ff_cold), steering +-1.05 uA (ss_hot) to +-1.28 uA (ff_cold) against the 0.41-0.61
  uA its corner needs. A: nfet pair on 1 uA, gain 560-680, VI from VH - 1.1 V up (scratch DC at the
  four corners). Supply +3.4 to +3.7 uA.
- **A gm-C integral path, tried first, had 56 mV of offset sigma.** A degenerated OTA (1.33 uS,
  linear to 0.6 V) with 1:16 cascoded output copies into Cs met every row at every corner and
  duty (2.3-7.5 mV), but over 20 mismatch seeds at tt (scratch op, CLK at VDD/2) TRI - VH had sigma
  55.6 mV, 9 seeds beyond 50 mV (the first cut: 23.4 mV). Cause: the integral must stay linear over
  about 0.6 V at F to learn a 45 % clock at the loop's rate, and with a transconductor that range
  is bought with degeneration, so a copy mismatch of a few % (W = 1 um outputs at 68 nA) is that
  fraction of 0.4 V at F, x1.5 at TRI. Fix: the active-RC integrator above, whose V-to-I is a
  resistor with no bias current: sigma 4.5 mV, mean 2.1 mV over the same 20 seeds.
- **Unequal drain voltages made systematic offsets** in both transconductors: the gm-C's copies
  (one output at VI ~VH, the other at 0.9 V) were 4 % apart, 27 mV at F; Gm2's plain pfet mirror
  (output at VH, diode at VDD - 1.1 V) and short pair gave 15-20 % more current at S, so VI sat
  0.1 V below VH and every start from VI = VH began 0.15 uA off: a 141 mV dip 27 us after EN and
  103 us to settle at ss_hot, 50 %. Fix: cascoded mirrors (gates on PB, the diode's gate taken
  above its cascode) and a long pair (W/L 32/8): Gm2 gives 2-3 nA at VI = VH.
- **The servo's crossover doubled, 10.6 to 21 kHz** (Ra 0.4 M, Rb 1 M, Cf 2 x 3.1 pF: pole 96
  kHz; zero about wc/3): with the first PI at 10.6 kHz a 45 % clock took 140 us at tt to settle
  (its slow poles sit near wc/2 at best), past CAL's first step at 93 us of the record (87 us after EN). Costs: the servo's ripple
  through Rb bends the ramps 6 mV pp off a straight line at tt (1 mV in the first cut; scratch copy
  of the bench, falling ramp at 121 us), and its reactive current steepens them 1.6 %, which C
  (5.08 pF) takes back. The servo's phase margin is 58.5-58.9 deg at the four corners.
- **The start from EN dragged the triangle.** With IB absent, the amplifier's X floats and M5 pulled
  TRI and S down (TRI 0.47 V at the operating point), so at EN the mean started 2 V below VH.
  Fix: RST (a long pfet stack against an nfet on IB's gate, about 1 uA) shorts C and Ci and holds X
  low while IB is absent; VH drives only gates (the gm-C version's VI-VH switch is gone). At 50 %
  the mean still rises 0.23 V in the first 10 us after EN at tt: F lags the clock's mean, which
  starts only 5 us before EN in the bench (as on the board).

### Bench
- The transient runs 60 periods (241 us) and reads the final 10; tri_settle_us (from the clock's
  first edge, the cell biased from the operating point) and, in a second copy fed by the real bias
  cell with EN at 6 us, tri_en_settle_us and tri_en_cm_mv: the last period mean more than 5 mV from
  the final window's, from running integrals on a 20 ns grid. A mean still moving after 180 us is
  not printed. tri_cm_mv is a magnitude now (tri_cm_signed_mv keeps the sign); tri_idd_ua is the
  cell's VDD pin; the servo's loop gain (servo_fc_khz, servo_pm_deg) comes from a copy with a
  series voltage injection at TS. The record trigen.dat feeds `scripts/plots.py trigen`
  (doc/trigen_settle.png).
- **The loop-gain copies stalled the transient** (401 us had not finished after 15 CPU-minutes):
  copy 1's 1 kH between S and SG rings with S's few pF near 5 kHz while the loop is open, and an
  L/C break at TS carried the servo's DC current. Fix: `alter` takes copy 1's L and C out before the
  transient; the servo's break is a series voltage source.
- **pm_deg read 440 deg at ff_cold**: with the integral, the amplifier loop's phase at 100 Hz is
  -179 deg, where cph's unwrapping starts on either side of the cut. Fix: the margin is the
  principal phase of -T at the crossover (both loops).
- `let const.x = ...` fails unless x already exists in the const plot; the first full run of the
  new deck was void at all corners for it.

### Figures (signoff sim trigen, schematic, 10 uA ideal IB in copy 1)

| corner | duty | pm_deg | tri_cm_mv | tri_vpp_v | tri_settle_us | tri_en_settle_us | tri_en_cm_mv | tri_idd_ua | servo fc (kHz) / pm (deg) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.45 | 87.9 | 4.02 | 2.015 | 72 | 67 | 4.02 | 77.3 | 20.8 / 58.7 |
| tt | 0.50 | 87.9 | 2.96 | 2.036 | 20 | 59 | 2.96 | 76.8 | |
| tt | 0.55 | 87.9 | 2.02 | 2.015 | 68 | 71 | 2.01 | 76.3 | |
| ss_cold | 0.45 | 95.7 | 2.70 | 1.502 | 84 | 83 | 3.08 | 73.7 | 17.6 / 58.5 |
| ss_cold | 0.50 | 95.7 | 1.88 | 1.517 | 20 | 71 | 2.16 | 73.3 | |
| ss_cold | 0.55 | 95.7 | 1.13 | 1.502 | 80 | 87 | 1.31 | 72.8 | |
| ss_hot | 0.45 | 85.9 | 4.00 | 1.384 | 96 | 91 | 3.87 | 75.9 | 15.9 / 58.9 |
| ss_hot | 0.50 | 85.9 | 2.85 | 1.398 | 24 | 75 | 2.76 | 75.6 | |
| ss_hot | 0.55 | 85.9 | 1.87 | 1.384 | 92 | 87 | 1.80 | 75.2 | |
| ff_cold | 0.45 | 89.1 | 4.34 | 2.943 | 56 | 55 | 4.46 | 81.0 | 27.4 / 58.6 |
| ff_cold | 0.50 | 89.1 | 3.28 | 2.974 | 36 | 47 | 3.37 | 80.3 | |
| ff_cold | 0.55 | 89.1 | 2.31 | 2.944 | 52 | 55 | 2.36 | 79.7 | |

CPU: 62-86 s for the three runs of a corner (about 21-29 s a run). The first cut in the same bench
(scratch copy of the deck with the first-cut cell, 50 %): tri_en_settle_us 143 / 171 / 187 / 91,
tri_vpp_v 2.041 / 1.527 / 1.409 / 2.949, tri_idd_ua 73.2 / 69.6 / 72.2 / 76.6 (tt / ss_cold / ss_hot
/ ff_cold), and at 45 % its mean settles 1.50 V off VH; the tone record's 94 us after EN at tt
(Session 2) is a different start (the whole driver's operating point), so the comparison is the
bench's. From EN every corner and duty is within 5 mV of its final mean by 91 us after EN (ss_hot,
45 %), which is 97 us in a record with EN at 6 us: 4 us after CAL's first release at 93 us of the
record, 87 us after EN (cal at tt). (This paragraph first compared 91 us after EN with 93 us of the
record; corrected in Session 4, see "Session 4: trigen in the whole driver".) The whole driver was
not rerun here. Vpp moved -0.8 to +0.8 % from the
first cut; the rows' limits did not move.

## Session 4: trigen in the whole driver

Branch `tri` (trigen's PI servo, Session 3: "trigen at 45 and 55 % duty") merged into main (merge
commit 93aa265). Runs on the merged design, schematic, `signoff sim signoff/achene.toml BENCH --corner
tt,ss_cold,ss_hot,ff_cold --samples 0` (--out build/signoff/m-tone, m-cal, m-psrr, m-trigen), on the
8-core machine shared with three other jobs. With --corner the duty rows' runs are made at all
four corners (12 cal runs), not only where the rows ask for them.

| corner | tone gain | pout W | eff % | overshoot % | cal offset mV | pop mV | code | psrr dB | tracking mV |
|---|---|---|---|---|---|---|---|---|---|
| tt | 3.9900 | 0.4971 | 90.13 | 12.1 | 0.0073 | 0.012 | 128 | 60.70 | 3.52 |
| ss_cold | 3.9884 | 0.4965 | 91.30 | 12.6 | 0.78 | 1.32 | 129 | 59.57 | 4.06 |
| ss_hot | 3.9838 | 0.4955 | 87.21 | 7.8 | 0.0032 | 0.0000015 | 128 | 60.63 | 4.03 |
| ff_cold | 3.9924 | 0.4976 | 91.78 | 14.0 | 0.023 | 0.073 | 128 | 61.22 | 2.64 |

cal at 45 / 55 % duty (rows cal_duty_offset, cal_duty_pop): offset 0.0017 / 0.0017 mV (tt), 0.14 /
0.15 (ss_cold), 0.0094 / 0.0069 (ss_hot), 0.45 / 0.014 (ff_cold); pop at most 1.21 mV (ff_cold,
45 %); codes 128 except ff_cold 45 % (129). trigen bench (m-trigen): triangle_cm_duty 1.13-4.34 mV,
triangle_cm 1.88-3.28 mV, PM 85.9-95.7 deg. All rows met; pending rows triangle_cm_duty,
cal_duty_offset, cal_duty_pop and start_settling removed.

- **Overshoot rose from 3.2-10.3 % to 7.8-14.0 %** (limit 20 %). Not a servo effect that the
  record shows: the carrier-period means of OUTP - OUTN after the 1 V step wobble by up to +-0.1 V
  from period to period in the CI record of commit 0341218 (old servo, tt) as in this one (periods
  from 100 us plus 0-3 us: 1.049, 0.878, 1.099 in the old record; 1.100, 0.912 in the new), the
  output edges moving by up to 80 ns from one period to the next as the ripple-fed loop settles.
  The row takes the largest period mean, so it reads one sample of that wobble: the figure is the
  loop's period-to-period pattern plus trtol-7 numerics rather than a step response's single
  overshoot. (Scratch reading of tone.dat, /work/scratch/s4/step2.py, not committed.)
- **ss_cold and ff_cold at 45 % ended one code high** (129: 0.78 and 0.45 mV). Reading int1's ramp
  step by step (scratch script on cal.dat): the bridge mean W, zero within 0.03 mV in the other
  steps, reads +0.90 mV in ss_cold's last SAR step and +0.88 mV in ff_cold's sixth, a period-level
  edge misplacement of the trtol-7 transient (Session 3: "The bridge's share at trtol 7 is the
  transient's"), and the SAR trims it in. Not a circuit fault found; both are inside the 2 mV row;
  `make trtol1` is the run that would show it (pending trtol1_rerun).
- **start_settling closed.** The servo is within 5 mV of its final mean 47-91 us after EN (trigen
  bench, the worst ss_hot at 45 %), which is up to 4 us after CAL's first release (87 us after EN).
  The triangle's mean is common to both halves' comparators, so in CAL (both halves driven in phase)
  it moves both pulse widths alike and leaves W, which the SAR nulls, untouched; the first step
  decides the MSB against a +-50 mV threshold. In the runs above every nominal cal at 50 % duty
  landed on code 128 or, at ss_cold, one code off for the reason above. Session 3's trigen note
  compared 91 us after EN with 93 us of the record; corrected there.
- **Tracking (DR1) took less margin**: 2.64-4.06 mV against 5 mV (Session 3's servo 0.77-2.80 mV).
  The faster servo (crossover 16-27 kHz) answers the 20 kHz ripple on VH with its own phase lag;
  PSRR rose to 59.6-61.2 dB (57.5-62.5 before).

### switch_gate_voltage: attempts (still missed, 5.62 V at ff_cold against 5.5 V)
- **What has to move.** At ff_cold (PVDD 5.5 V) the held gate sits 7 mV beyond the rail (the last
  driver stage's input edge through its Miller capacitance) and the reverse-conducting switch adds
  I x Ron = 0.11 V at 0.4 A. Even with no Ron the 7 mV alone breaks 5.5 V, so the drive level
  itself must sit at least about 0.13 V inside PVDD at 5.5 V, while at 4.5 V (ss_hot, Ron 0.542
  against 0.6 ohm: 10 % left) it may lose at most about 0.15 V (Ron rises roughly as
  (4.5 - VT) / (4.5 - VT - drop), VT about 1 V).
- **Attempt 1, a native source follower as the low-side driver's rail** (scratch operating points,
  nfet_05v0_nvt, W 1000 um, L 0.9 um, drain and gate on PVDD, /work/scratch/s4/nvt, not committed).
  With the body on PGND (the native device has no well of its own to isolate) the drop is 0.58-0.75 V
  at 0.1 mA and 0.90-0.96 V at 10 mA over tt, ff -40 C, ss 125 C, ss -40 C, ff 125 C: at 4.5 V the
  gate would reach 3.9 V or less, Ron about 20 % up, over the 0.6 ohm row. With the body on the
  source (not drawable for this device) the drop would have been 0.02-0.21 V at 0.1 mA, the right
  size; recorded only as the reason the idea looked possible. Not taken.
- **What is left**: a clamped rail for the last stages, min(PVDD, about 5.3 V), set against a
  reference: the bandgap of the next step (bgr) is the first on-chip reference that can set it.
  The rail must carry the power gates' charge (about 10 pF and 30 pF at 5 V a side, each edge) from
  a pass device fast enough not to stretch the dead time. Attempts 2 and 3 wait for bgr.
## Session 4: crossings

The specification's crossings, outside CI: `make crossings` runs every block bench once (hbwidth on
2 mismatch seeds, the least that signoff sim takes; the other mismatch rows not at all) at five
corners of signoff/crossings.toml that the ranges allow and no locked corner pairs: ss at -40 C
and VDD 5.5 V (DVDD 1.62 V, DR9's case), ff at 125 C and 4.5 V (DVDD 1.62 V, passives low), ff_cold
with the passives high, ss_cold and ss_hot with the passives low. That file includes
signoff/achene.toml and adds only corners; `make test` leaves it out, so CI runs no crossing
corner, and gains only the three project rows below (level_shifters_dr9, bias_supply_cold_5v5,
bias_supply_hot_4v5: one lsup and two startup runs). doc/crossings.md is the table of the last run
(commit 5fb190d, schematic; 13.9 minutes on 2 cores, 27 CPU-minutes; a run of commit 7ce95ea with
the same figures took 19.9 minutes on a busier machine). The first run, on the blocks of commit
93aa265 (the same `signoff sim` commands), missed bias_supply at four crossings, could not measure trigen at one, and missed
switch_gate_voltage at the two with VDD 5.5 V; every other row was met at every crossing.
Whole-driver benches (cal, tone, psrr, trim) were not run at the crossings, nor with the bias cell
changed below. Scratch figures below come from DC decks on signoff's corner headers (not committed,
not bench figures).

### bias: supply sensitivity at four crossings
- **Failure**: bias_supply (startup.ib_dsupply_pct, limit 0.05 %) read 0.063 % (ss_cold_hv),
  0.132 % (ff_hot_lv), 0.070 % (ff_cold_rchigh) and 0.853 % (ss_hot_rclow) in the first run; the
  locked corners read 0.003-0.041 % (ff_cold the worst).
- **Cause, hot at 4.5 V**: the crossings with low poly run the core at 9-10 uA a branch (outputs
  17-19 uA). MPB, the W/L 1/4 diode that sets VPC, then has |Vgs| 2.6-2.9 V, so VPC is 1.6-1.9 V,
  and MNC2B, gated from VPC, pulled X2 to 0.05 V (ss_hot_rclow) and 0.12 V (ff_hot_lv) above A2
  against MNC2's Vdsat of 0.49 and 0.28 V: MNC2 sat in triode and MN2 lost its cascode (scratch DC
  0.93 % and 0.11 %).
- **Cause, cold at 5.5 V**: the L = 1 um pfet cascodes MPC1 (core, branch 1) and MCO1-7 (outputs)
  held 3.9-4.1 V, and the models' impact-ionisation current of those drains, which adds to the
  drain current, rose with VDD: MCO1 2.85 to 4.12 nA and MPC1 1.6 to 2.3 nA from 5.5 to 5.6 V at
  ss_cold_hv (0.02 % each of its current), MCO1 4.9 to 6.9 nA and MPC1 2.5 to 3.5 nA at
  ff_cold_rchigh (scratch DC op).
- **Fix (blocks/bias.spice)**: MNC2B's gate on its drain VP (a level shift: X2 = VP - Vgs, MNC2
  0.8-2.3 V over all nine cases); a second pfet cascode under MPC1 (MPD1) and under each output's
  MCO (MCV1-7), gates on A1 (MN1's drain, 0.3-0.8 V), so MPC1 and MCO hold 2.7 V at 5.5 V, -40 C (0.7 V at
  ss_hot_rclow) and MPD1 and MCV 1.1-1.4 V. Tried first: the second cascodes' gates on VN, which left
  MCO 0.04 V above Vdsat at ss_hot_rclow (scratch DC 0.052 %); A1 gives it 0.3 V more. Cascoding
  the line generators MP3 and MN4 as well made the cold 5.5 V cases worse (scratch DC 0.062 and
  0.099 % against 0.051 and 0.068 %: their L = 1 cascodes then held the 4 V), so they stay as they
  were. Cost: 8 devices; the output stays within 0.1 % from 0 to 2.7 V at every case (scratch DC
  sweep), above the loads' 0.7-1.6 V.
- **Figures, startup bench at the four corners** (`signoff sim signoff/achene.toml startup trigen
  --corner tt,ss_cold,ss_hot,ff_cold --samples 0`, schematic), before / after:

| corner | ib_dsupply_pct | t_start_us | ib_ua | t_hold_us | idd_ua |
|---|---|---|---|---|---|
| tt | 0.0067 / 0.0040 | 0.042 / 0.110 | 10.024 / 10.017 | 1.084 / 1.085 | 92.97 / 92.92 |
| ss_cold | 0.0032 / 0.0046 | 0.119 / 0.115 | 6.367 / 6.363 | 1.320 / 1.322 | 60.13 / 60.09 |
| ss_hot | 0.0037 / 0.0007 | 0.173 / 0.134 | 11.355 / 11.348 | 1.975 / 1.974 | 104.29 / 104.22 |
| ff_cold | 0.0408 / 0.0060 | 0.071 / 0.086 | 9.196 / 9.183 | 0.593 / 0.594 | 87.25 / 87.14 |

- **Figures at the crossings** (first run / `make crossings`): ib_dsupply_pct 0.063 / 0.0048
  (ss_cold_hv), 0.132 / 0.0158 (ff_hot_lv), 0.070 / 0.0116 (ff_cold_rchigh), 0.0064 / 0.0072
  (ss_cold_rclow), 0.853 / 0.0224 (ss_hot_rclow); t_start_us 0.090-0.194 / 0.094-0.106. The
  outputs' current spans 5.8 uA (ff_cold_rchigh) to 19.0 uA (ss_hot_rclow) at the crossings,
  against 6.4-11.4 uA at the four corners; every block that takes it met its rows there.
- **Kept as rows** (signoff/achene.toml): bias_supply_cold_5v5 (ss_cold at VDD 5.5 V, 0.0048 %) and
  bias_supply_hot_4v5 (ff_cold at 4.5 V, 125 C, 0.0158 %), `signoff sim signoff/achene.toml lsup
  startup --samples 0`. The two passive crossings cannot be rows: a row's `at` sets parameters, not
  the corner's res and cap models, and a corner added to achene.toml would run every row there. They
  stay in `make crossings`.
- The trigen bench's EN copy, fed by the bias cell, gave the same figures within 0.003 mV and 4 us
  (tri_en_settle_us 47 to 43 us at ff_cold); the whole driver was not rerun with the new cell.

### trigen bench: no phase margin at ss_cold_rclow
- **Failure**: pm_deg found no crossover at ss_cold_rclow, so the run was void (trigen_phase_margin,
  triangle_cm, triangle_cm_duty not measured). After the bias change the same happened at ss_hot,
  a locked corner.
- **Cause, in the bench**: the deck's operating point fails its Newton steps (gmin and source
  stepping) at every corner, and ngspice then takes a transient operating point. In it the 1 F of
  loop-gain copy 1's break holds SG near where it starts, so at these two cases the copy ended with
  TRI at VDD (4.496 V) and X at 0: its loop read -29 dB at 1 kHz. The cell was fine: its DC solved
  alone at ss_cold_rclow (scratch, source stepping) puts TRI 1.8 mV from VH, and the bench's own
  transient copies settled there (tri_cm_mv 1.88, tri_en_cm_mv 1.87).
- **Fix (benches/trigen.sp)**: a .nodeset of copy 1's S, SG and TRI at VDD/2, with which source
  stepping completes (ss_cold_rclow: pm_deg 86.0); and no margins printed unless both loop-gain
  copies sit within 0.1 V of VH at the operating point (a "trigen bench error" line instead, so the
  rows fail). With plain ngspice settings (no hsa compatibility mode) the nodeset does not rescue
  the operating point at ss_cold_rclow, and the check then withholds the margins (scratch).
- **Figures, trigen at the four corners** (same command, after both fixes): pm_deg 87.861, 95.653,
  85.855, 89.138 (before 85.854 at ss_hot, the rest equal); tri_cm_mv, tri_vpp_v, servo_fc_khz and
  servo_pm_deg equal to three digits. At the crossings: pm_deg 77.7-100.4, triangle_cm 1.9-3.3 mV,
  triangle_cm_duty at most 4.5 mV (doc/crossings.md). ss_cold_rclow is a passive crossing: not a
  row, it stays in `make crossings`.

### Listed, not mended
- switch_gate_voltage 5.62 V at ss_cold_hv and ff_cold_rchigh: the gate drivers run from PVDD at
  5.5 V, the cause of the row already pending at ff_cold (Session 3); its pending row carries these
  figures.
  (Session 5: mended by the clamped gate-drive rails; 5.256 and 5.245 V in the crossings run of
  commit 74c9b1d.)

### Seen at the crossings, not rows
- DR9's case (ss_cold_hv): lsup reaches its rails, delay 1.14 ns, and holds Y low with DVDD absent;
  kept as the project row level_shifters_dr9 (ss_cold at VDD 5.5 V).
- The triangle is 2.62 V pp at ss_cold_rclow (VH +- 1.31 V); pwmcmp's delay row is read at VH +-
  1.2 V (ff_cold already has 2.97 V pp).
- trigen's mean settles 99 us after EN at ff_cold_rchigh with CLK at 45 and 55 % duty, after CAL's
  first step at 93 us (cal at tt): the start_settling item.
## Session 4: run time

Runs: `signoff sim signoff/achene.toml BENCH --corner tt ... -j 1 --out build/signoff/cpu-*` and scratch
reruns of the decks those runs wrote (ngspice alone, one thread, signoff's .spiceinit through
SPICE_USERINIT_DIR, OMP_NUM_THREADS=1), all schematic, at tt, on the machine shared with other
jobs (load 3 to 10 on 8 cores). CPU is ngspice's user + system time (the two-pass benches now end
every log with it, from the child's rusage); time points and Newton iterations are rusage's.

- **CPU time is a noisy measure here; Newton iterations are not.** Two reruns of one tone deck cut
  to 280 us, identical to the iteration (98,789 iterations, 7,488 time points: an `itl4=5` copy, see
  below), took 386 and 236 CPU-s; seed 1 of the trim bench, the same deck, 221 CPU-s in one run and
  269 in another. Every CPU ratio below is from runs side by side unless it says otherwise, and the
  iteration counts, which repeat exactly, are given beside it.

### trim in two passes
- **trim is a command bench now** (benches/trim.py on settled.run_bench, as cal): its operating point
  with EN low without device bypass, then the transient with bypass from a nodeset of it, checked at
  its first point (outputs, VDD and PVDD pin currents and every recorded node; trim.sp now records
  i(VIVDD) and i(VIPVDD) for it). Its `cell` list is the blocks it instantiates.
- **The nodeset filter** took the top cell's nodes (xdut.*), which a flat deck has none of. Rule now
  (settled.nodesets, settled.device_nodes): every node inside an instance, and each of the deck's own
  top-level nodes that a resistor, capacitor, inductor, diode, transistor or instance touches; not a
  node that only ideal sources touch (the bench's icm between EICM and VSIGP/VSIGN), on which KLU
  cannot make the nodeset's matrix element. On trim at tt: 332 nodesets, 244 inside instances. The
  whole-driver decks get their board nodes too (tone 416 against 392).
- **trim.sp includes benches/board.spice.** Its board lines were board.spice's at 50 % duty and no
  ripple (VSUP's sine term is zero, VCLK's high time duty x tclk - 5 ns = tclk/2 - 5 ns); its inputs now
  go through the same 0 V VSIGP/VSIGN sources as cal's. What trim needed that board.spice did not
  give: a board without the top cell. board.spice instantiated XDUT (achene), which trim, without
  int2, trigen and pwmcmp, cannot take. Fix: the XDUT line moved into cal.sp, tone.sp and psrr's deck.
- **The Session 3 table is not this commit's trim.** Seeds 1-3 in two passes read codes 129, 125,
  128 and raw offsets 0.46, 1.66, 0.29 mV, against 136, 126, 133 and 7.30, 1.52, 3.22 mV in "Session 3:
  trim bench". That table was made on the trim branch before the stacked trim-DAC units and the
  per-finger hbridge were merged (at code 128 the DAC's unit mismatch is part of the raw offset), so
  the comparison below is with this commit's one-pass deck bench, rerun on the same seeds (its
  composed run.sp with signoff's sample header lines: MC_MM_SWITCH=1, seed N).
- **A rerun without the logic's model ran on without calctl.** The first scratch reruns of the seed
  decks lacked the link to calctl_cosim.vvp that signoff makes in a run folder; ngspice printed
  "mismatched XSPICE/co-simulator input counts: 6/0", ran the whole transient with no logic, and
  exited 0 (8,500 time points instead of 13,400). Fix: settled.run_ngspice fails a run on that line
  (settled.BAD_LOG, tests/test_settled.py); the reruns were redone with the link.
- **KLU's pivot threshold 1e-3 does not pay on trim.** Side by side at tt (two passes): pivrel 1e-3
  162 CPU-s and 87,311 iterations, the header's 1e-2 147 CPU-s and 84,117; on seed 1 both 269 CPU-s
  (91,825 and 92,447 iterations). trim stays on the header's 1e-2.

Figures (offset_mv, offset_raw_mv in mV; t_cal_us 311.00 in every run):

| run | CPU | iterations | offset | raw | code | bridge |
|---|---|---|---|---|---|---|
| tt, one pass (deck bench, commit 93aa265; cpu-trim-base) | 251 s (one run) | 80,411 | 0.00008 | 0.0185 | 128 | 0.00000 |
| tt, two passes, pivrel 1e-3 (cpu-trim-2p) | 137 s (one run; 162 beside 1e-2) | 87,311 | 0.0049 | 0.0203 | 128 | 0.0003 |
| tt, two passes, pivrel 1e-2 (scratch rerun) | 147 s (beside 1e-3) | 84,117 | 0.0037 | 0.0167 | 128 | 0.0001 |
| tt, the committed bench (two passes, pivrel 1e-2; cpu-trim-final-tt) | 196 s (one run) | 84,261 | 0.0054 | 0.0172 | 128 | 0.0001 |
| seed 1, one pass / two passes | 377 / 269 s (side by side) | 90,616 / 92,447 | 0.344 / 0.564 | 0.465 / 0.464 | 128 / 129 | 0.587 / 0.057 |
| seed 2, one pass / two passes | 244 / 194 s (not side by side) | 83,925 / 82,958 | 0.263 / 0.259 | 1.662 / 1.659 | 125 / 125 | 0.074 / 0.042 |
| seed 3, one pass / two passes | 273 / 211 s (not side by side) | 95,138 / 93,447 | 0.243 / 0.245 | 0.292 / 0.292 | 128 / 128 | 0.003 / 0.006 |

(two passes: the committed bench, `signoff sim ... trim --corner tt --samples 3 -j 3 --out
build/signoff/cpu-trim-final-s3`, 644 CPU-s for the three; one pass: scratch reruns, three at once.)
The two passes take 0.71 of the CPU (seed 1 side by side) with the same iterations to 2 %: bypass
halves the device evaluation (load time 85-90 s against 190 s at tt), as on the tone in Session 3.
The figures hold: offset_mv moved 0.005 mV at tt, 0.02 mV on seeds 2 and 3, and 0.22 mV on seed 1,
whose raw offset (0.46 mV) sits at the search's rounding point (the half-LSB cell's 0.39 mV): there
the last bit turned from 128 to 129, a quarter LSB either side, against the 2 mV limit (worst of the
CI run's 20 seeds 0.75 mV). offset_bridge_mv is the trtol-7 transient's (Session 3) and moved most.
For the 20 seeds of CI, 0.71 of the CI run's 106 CPU-minutes is about 75.

- **The tone's reltol (2e-3) on trim: 0.7 of the CPU, and a seed two codes off.** At tt (scratch
  rerun beside the committed deck): 178 against 249 CPU-s, 58,550 against 84,117 iterations, offset
  0.0128 mV, code 128. On seeds 1-3 (`signoff sim ... trim --samples 3 -j 3` in a copy of this commit
  with `.option reltol=2e-3` in trim.sp): 62,711-68,454 iterations against 82,958-93,447, seeds 1
  and 3 as before (0.585 and 0.262 mV, codes 129 and 128), but seed 2 ended on code 127 with 1.017 mV
  against code 125 with 0.259 mV: the search's decisions rest on int1's ramp of a few mV over 24 us,
  and a 2 LSB error takes 0.76 mV of the 2 mV row's 1.25 mV margin (CI's worst seed 0.75 mV). Not
  taken.

### psrr on settled.run_ngspice
- psrr's own runner is gone: its 30 branch decks and both passes go through settled.run_ngspice,
  which also fails on "Transient op" and a co-simulator that did not load. Its deck instantiates the
  top cell itself (above) and prints rusage.
- **pivrel 1e-3 does not keep its figure.** The psrr transient at tt (scratch reruns of the deck of
  `signoff sim psrr --corner tt`, build/signoff/cpu-psrr-base, side by side): pivrel 1e-2 with the old
  nodesets (xdut.* only) 60.70 dB (92.2 uV at the output), 789 CPU-s, 205,264 iterations; pivrel
  1e-3 54.48 dB (188.7 uV), 859 CPU-s, 216,430 iterations. The bench as committed (pivrel 1e-2, new
  nodesets) read 62.61 dB (74.1 uV), triangle tracking 3.62 mV (3.52 mV with the old nodesets), in
  606 CPU-s (not side by side). psrr keeps 1e-2.
- What these runs show of psrr itself: three runs that differ only in solver details (the nodesets
  on 24 board nodes, the pivot threshold) read 74, 92 and 189 uV at 20 kHz, 54.5-62.6 dB against the
  50 dB row. The figure carries a numerical spread of that size at trtol 1 and 50 ns steps; the row
  holds by 4.5 dB in the worst of them. Not fixed here (no solver setting was found that removes it).

### settled's dropped cards
- Pass 1 dropped the '+' continuation lines only after a .save, so a continued .tran (or .meas,
  .print) left its tail appended to the line before it. Now every dropped card (.save, analyses,
  .meas/.print/.plot/.four/.probe, .end) takes its continuation lines, .control blocks go whole, and a
  .control without .endc fails (tests/test_settled.py: test_every_dropped_card_takes_its_continuations,
  test_unclosed_control_fails).

### tone and cal: where the time goes
Baselines (this commit's benches, `signoff sim ... --corner tt --samples 0`, build/signoff/cpu-tone-base
and cpu-cal-base): the tone 1,177 CPU-s, 28,664 accepted and 3,883 rejected time points, 463,117
Newton iterations (16 an accepted point), device evaluation 72 % of the analysis, KLU factor 17 %;
cal 262 CPU-s, 13,292 and 2,155 points, 96,271 iterations (7.2 a point). For comparison trim 6.4 and
psrr 5.5 iterations a point. Figures: tone gain 3.9898, pout 0.4971 W, efficiency 90.13 %, overshoot
15.9 %; cal offset 0.0042 mV, code 128, t_cal 311.0 us, pop 0.45 mV, idle current 1.137 mA (at 45 and
55 % duty 0.00001 and 0.0003 mV, pops 0.001 and 1e-7 mV).

- **The tone's overshoot reads 12-16 % at this commit, against 3.2 % in the CI run of 0341218.** The
  same tone from a copy of commit 93aa265 (HEAD of this session's start: old nodesets, the top cell in
  board.spice) read 12.1 % (gain 3.9900, pout 0.4971 W, efficiency 90.13 %); this session's deck 15.9 %.
  The carrier-period mean of OUTP - OUTN wanders +-100 mV around its 1 V final value from 8 us after
  the step (the trtol-7 idle limit cycle, architecture "Numerics"), so the figure is the transient's
  and moves with any change of numerics; the CI run predates the merge of branch tri (trigen's new
  servo). It holds the 20 % row by 4 points. Any lever that moves the tone's numerics moves this figure at
  random within that band; `make trtol1` is still the run that judges the loop (pending
  trtol1_rerun).
- **itl4 does nothing here: ngspice raises the transient iteration limit to 100.** (NIiter: "some
  convergence issues that get resolved by increasing max iter".) A tone copy with `itl4=5` ran to
  the same iteration count as without. So a time point whose Newton fails costs 100 or more
  iterations before the step is cut by 8. The tone's record shows step ratios of exactly 1/4 and 1/8
  (a failed attempt after the step doubled) 657 times and 1/32 and 1/64 (two failures) 225 times:
  about 880 failed attempts, at least 88,000 iterations (19 % of the run); of the 657 single
  failures 592 are in the sine part, and 656 lie within 300 ns of an output crossing (536 within
  100 ns).
- **A bridge edge with load current costs hundreds of iterations.** One hbridge half alone (scratch
  deck: 250 kHz square at 80 %, 40 uH + 8 ohm to 2.5 V, 0.19 A, the tone's tolerances, 100 ns
  ceiling): 6.7 iterations a point over 40 us; by runs ending every 0.25 us, the falling edge (high
  side off, the current into the low side's body diode) took 461 iterations in 30 points, the rising
  edge 199 in 26, and the steps between edges about 3 a point. On that deck no option moved it much:
  trtol 3 +16 %, 1 +95 %; tmax 50 n +11 %, 200 n -4 %; gmin 1e-10 -9 %; rshunt 1e9 -9 %; Sparse -3 %;
  Sparse with bypass -14 %; pivrel 1e-3 +1 %; xmu 0.45 -8 %; maxord 1 +197 % (iterations).
- **Not the logic.** The tone deck to 100 us with calctl's d_cosim, its bridges and buffers replaced
  by PWL sources at RUN's levels: 24,179 iterations against 24,148.
- **Not bypass.** To 280 us without bypass: 96,109 iterations against 98,789 with it (bypass makes an
  iteration cheaper, not fewer).

Levers measured on the tone deck cut to 300 us (7,223 accepted points to there; CPU in seconds,
runs side by side where marked with the same letter):

| setting | iterations | accepted | rejected | CPU |
|---|---|---|---|---|
| as committed (100 ns ceiling) | 107,779 | 7,223 | 885 | 215 (a) |
| 50 ns ceiling | 100,127 | 9,717 | 756 | 272 |
| 30 ns ceiling | 95,399 | 13,073 | 571 | 214 |
| 20 ns ceiling | 94,585 | 17,369 | 426 | 221 (a) |
| 10 ns ceiling | 124,994 | 32,064 | 429 | 336 (a) |
| KLU pivrel 1e-3 | 107,926 | 7,209 | 883 | 299 |
| method=gear | 132,818 | 9,675 | 3,271 | 339 |
| gmin 1e-10 | 108,277 | 7,246 | 874 | 236 |
| rshunt 1e9 | 114,960 | 7,433 | 979 | 244 |

A lower ceiling trades Newton failures for time points: 12 % fewer iterations at 20 ns cost 2.4 times
the points and 3 % more CPU side by side. None is taken.

cal (the whole deck, three side by side): 50 ns ceiling (as committed) 248 CPU-s, 96,271
iterations, 13,292 points; 100 ns 255 CPU-s, 100,691, 10,444, offset 0.0008 mV, pop 0.002 mV, code
128; 25 ns 295 CPU-s, 110,925, 20,733, offset 0.0040 mV, pop 0.36 mV, code 128. Half its points sit
at the 50 ns ceiling and a third within 60 ns of a CLK edge (24 points an edge: the pulse's
breakpoints cut the step to a tenth), but neither ceiling buys CPU. With reltol 2e-3 (the tone's)
it took 87,717 iterations (0.91; offset 0.0057 mV, pop 1e-6 mV, idle current 1.148 mA, code 128): not
taken for 9 %, since cal's offsets rest on nA of trim current and the SAR's last decision.

What is left for tone and cal is not numerics: the tone's 4 corners of 1.14 ms (the sine period it
measures is 1 ms of it), cal's 11 runs (4 corners, 5 seeds, 2 duties).

## Session 4: int1 layout

int1 (int1.spice with ota2s.spice and trimdac.spice) drawn flat by one Magic Tcl script,
`layout/int1.tcl` (`make layout`, about 9 s of Magic: build/layout/int1.gds), from the kit's device
generators (`magic::gencell_makecell sky130::...`). Devices keep the schematic's sizes; where a
schematic device has m or nf, the layout has the same total width as fingers or separate units.

### Floorplan and wiring
- **Trim DAC unit array** (bottom left): 478 units of two W=1 L=16 devices in series (one nf=2
  generator cell: drain strip, mid strip, VSS strip; the mid strips of a bit are joined as in the
  schematic, where each bit is one upper and one lower device of m units) plus the half cell (nf=4:
  four devices in series), 8 units a row between two dummies (gate, drain, mid and source on VSS),
  a dummy row above and below: 62 rows. Each group's rows stand in mirrored pairs about the array's
  middle, interleaved (bit 7 and the fixed mid-code cell 8 pairs each, bit 6 4, the IBD diode 5 with
  7 units in one row, bit 5 2, bit 4 and the bias sink 1 each), bits 0-3 and the half cell in the two
  middle rows: each group's centroid is the array's centre. Gates are on a metal1 rail under each
  row, joined left of the array to IBD. A p-tap stripe in every channel (latch-up) and a p-tap ring.
- **Device rows** above it: the DAC's switches, splitters and bias devices, the OTA (input pair
  XM2/XM3 and the output sources XM8/XM9 each as two halves in A B B A; the loads XM4/XM5 and the
  CMFB pair XM11/XM12 likewise; every MOSFET with the generator's own guard ring), the OTA's poly
  resistors and MIM capacitors, and int1_net's logic and switches (NMOS and PMOS rows apart, one
  n-well over each PMOS row).
- **Resistor array**: R1, R2, Rfb1, Rfb2 as their 16 units of 437.7 um x 2.85 um, interleaved in a
  sequence whose second half mirrors the first (F1 R1 F2 R2 F1 R1 F2 R2 | R2 F2 R1 F1 R2 F2 R1 F1),
  two dummies (both ends on VSS) each side, p-tap ring.
- **Capacitor array**: C1 and C2 as 8 MIM units of 49.85 um each in a 4 x 4 common centroid
  (A B B A / B A A B / B A A B / A B B A); no dummy units. Each unit reaches the channel beside it
  that carries its own nets (C1 channels 0, 2, 4; C2 channels 1, 3), top plate on metal4, bottom
  plate on metal3.
- **Wiring** is a fixed scheme, not a router: each terminal drops a metal2 stub to a metal3 track of
  its net in the channel above its row (sources, drains, capacitor plates) or below it (gates, guard
  rings, resistor ends), and tracks run right to one vertical metal2 spine per net; the capacitor
  array's four nets cross the resistor array on metal4. Ports are labelled on their spines' tops.

### Failures met, with cause and fix
- **Generator trap, snaked poly resistor.** `res_high_po_0p35` with `snake 1` draws the end contacts
  with no li or metal1 on them (and in another scale); the 3015 um and 2000 um CM-sense resistors
  are drawn instead as 30 x 100.5 um and 20 x 100 um straight segments (`nx`) joined in series by
  metal1. LVS merges series resistors, so they match the schematic's single devices.
- **Generator trap, MIM size.** The MIM generator's check clamps w and l to 30 um; the schematic's
  49.85 um (C1/C2 units) and 48 um (Miller) capacitors are drawn through `gencell_makecell`, which
  draws without that check. Both DRC decks pass them.
- **Generator trap, fingers.** A generator MOSFET with nf > 1 leaves its fingers' gate contacts and
  its source and drain strips unconnected; the script joins the lower gate bars in metal1 and gives
  each strip a stub. The same property makes the DAC unit: nf=2 is two devices in series.
- **First DRC: 31 rules failed** (`signoff run signoff/int1.toml --only drc,lvs`). Causes and fixes:
  the script's own p-tap rings had contact lines meeting at the corners (licon.2, li.3, li.5):
  contact lines now stop 1.2 um short of the corners, with li 0.1 um past their ends; the DAC row
  that holds the half cell is longer than the others and ran through the ring (nsdm/psdm overlap,
  diff/tap.3, poly.7 and more, all at one place): the ring now follows the rows' real right edge;
  the dummy units' gate tie left a 0.11 um notch in metal1 under the strip's via (m1.2, 141 in
  KLayout, 423 in Magic): the tie now reaches the via; the resistor array's ring touched the
  resistor heads (poly.9, 128): moved 0.6 um off; a metal3 track 1 um under an OTA capacitor's plate
  (capm.11 wants 1.34 um to unrelated metal3, capm.2b_a 1.2 um): the capacitor row keeps 1.6 um
  below its plate; 1596 n-diffusions of the unit array lay farther than 15 um from a p-tap (LU.2, in
  Magic only): a p-tap stripe in each channel of the array, joined to the ring.
- **First LVS: ports VSS, FBN and OP shorted.** The resistor array's upper tracks (metal3) lay at the
  height of the device rows' top channel and crossed its tracks where both run past the spines. The
  resistor array now stands with its tracks above the rows' top channel, and the capacitor array's
  metal4 lines above those. Then LVS matched.
- **Extraction: Magic's perimeter capacitance of the MIM units.** Magic adds about 214 fF between the
  plates of a 49.85 um MIM unit (a lone unit extracted in a scratch cell) beside the kit's device, so
  the extraction carries 1967 fF of wiring across C1 (ON-SA) and 1918 fF across C2 (OP-SB): the
  simulated integrating capacitance is 4.9 % above the schematic's 40 pF (tau1 about 8.4 us, not 8),
  and the two sides differ by 0.12 % of C. Not corrected in the sizes.
- **The int1 bench cannot run on the extraction.** It instantiates int1's two halves (int1_net,
  ota2s_core, ota2s_cms) to break the loops inside; the extraction is one flat int1 ("unknown subckt
  int1_net"). signoff/int1.toml's row reads a new bench, `benches/int1_cell.sp`: the whole cell as one
  instance, the int1 bench's ripple run. With int1's layout key in achene.toml the int1 bench's four
  rows (int1_phase_margin and int1_cmfb_phase_margin, locked; int1_ota_gain, int1_ota_gain_swing) get
  no value at all (`signoff sim signoff/achene.toml int1 --corner tt --out build/signoff/lay-int1`):
  the loop breaks need a bench that cuts the extracted netlist's nets (as psrr scales a copy of it by
  net names), or the schematic halves beside the extraction; not done.

### Figures (extracted layout unless said otherwise)
- Size: 772.35 x 752.45 um (Magic's bounding box); `int1.area_um2` = 581,290 um2
  (`signoff run signoff/int1.toml --only drc,lvs`, layout of commit a83d7a3). The DAC's unit array
  with its ring is 374 x 366 um (a quarter of it); the device rows above it use little of their
  width, and the spines, the resistor array and the capacitor array fill the rest.
- DRC: 0 errors in the kit's KLayout deck (sky130A_mr.drc, FEOL and BEOL, one thread) and 0 in
  Magic's drc(full); antennas and density not run (signoff's notes). LVS: match (Magic's flat
  extraction against the three schematic files; the dummies, shorted, are dropped). Same run.
- Extracted netlist (`signoff extract signoff/int1.toml int1`, build/extracted/int1.spice): 1592
  devices (the three schematic files hold 130 device lines, several with m or nf) and 25,748 fF of wiring
  capacitance (`int1.wiring_fF`, pex check). The largest shares: IBD to VSS 6,718 fF (the unit
  array's gate rails and poly), C1's and C2's parallel 1,967 and 1,918 fF (above), the DAC's bit 7
  and mid-code drains about 675 fF each to VSS, VDD to VSS 632 fF.
- `int1_cell` at tt (`signoff sim signoff/int1.toml int1_cell --corner tt`): output CM ripple
  56.4 mV extracted, 53.7 mV on the schematic (`--schematic`); cell VDD current with IB and IBD
  274.1 uA both.
- The planted layout fault (tests/faults/int1_swapped_units.patch: R1b's and R2b's upper ends
  exchanged) fails LVS: `signoff run signoff/int1.toml --only faults` passed its faults check
  (the patched copy's LVS failed), 201 s.
- The whole configuration, `signoff run signoff/int1.toml -j 1` (layout of commit a83d7a3, worktree
  of commit 8bd20f2): SIGNOFF PASS (lock, drc, lvs, pex, spec, faults). Its row on the extracted
  cell: output CM ripple 56.4 mV at tt, 34.5 mV at ss_cold, 65.4 mV at ff_cold (limit 100); CM
  offset 1.09 / 7.44 / -0.09 mV; cell current 274.1 / 267.3 / 278.7 uA. CPU 24.7 minutes by
  `/usr/bin/time` (user and system of the command and the children it waited for); 25 minutes of
  wall time on a busy machine: DRC 17 minutes (3.6 in the first run, on a quieter machine), the
  three int1_cell runs on the extraction 7.4 (tt), 12.2 (ss_cold) and 13.4 minutes (ff_cold) of wall
  time, two at once despite `-j 1`.

### The whole driver on the extracted int1: one cal at tt
`signoff sim signoff/achene.toml cal --corner tt --samples 0 --at duty=0.5 -j 1 --out
build/signoff/lay-cal`, with `layout = "build/layout/int1.gds"` in achene.toml's [[cell]] int1 (the
other 12 cells schematic; `--at duty=0.5` makes it one run, the nominal duty, instead of the three that
the duty rows would add): t_cal_us 311, offset_mv 0.0020, offset_raw_mv 0.068, pop_mv 0.00010,
trim_code 128, iq_ma 1.1228, vcm_err_mv 0.0013; all of cal's rows met. CPU (`/usr/bin/time`, one
ngspice at a time on a machine busy with other runs): 19.5 CPU-minutes for the command, of which
Magic's extraction about 1.7, the operating-point pass 0.5 and the transient 17.7 (14,265 time
points). The schematic's cal at tt takes about 5.5 CPU-minutes (README's table): the extracted int1
makes the whole-driver transient about 3.2 times slower. The cause is the device count: every DAC
unit and finger is its own MOSFET in Magic's netlist (1592 devices in int1 against about 500 MOSFETs
in the whole schematic driver). With int1's layout in every whole-driver bench, CI's 306
CPU-minutes would grow by roughly 2 to 3 times on cal, tone, psrr and trim. A lever not tried: the
project's own extraction (`extracted = "path"`, which signoff accepts if it matches the schematic and
keeps at least half of Magic's capacitance) with each bit's parallel units merged back into one
device of m units, as the schematic has them.
- The last commit of the session adds int1's layout key to achene.toml on its own, as the records
  above stand: from it on every whole-driver bench simulates the extraction (at about 3 times the
  transient CPU, untested as a whole), and the int1 bench's four rows have no value (pending).

### The merged extraction: int1 as cheap to simulate as its schematic
Magic's flat netlist of int1 holds 1592 devices because every DAC unit, finger and resistor unit is
drawn as its own device; the schematic writes them as instances with m. `scripts/merge_extracted.py`
(`make extracted`: `signoff extract signoff/int1.toml int1 -D int1_netlist= --to build/magic`, then the
merge into build/merged/int1.spice) writes each set of parallel identical devices (same model, w, l
and nf, same gate and bulk, same pair of source/drain nets either way round; MIM units with the same
plate order; resistors with the same ends and body) as one instance with m and mult = m, their ad,
as, pd and ps as the units' mean, and adds wiring capacitors between the same two nets. Both
configurations name it (`extracted = "$int1_netlist"`), and signoff's lvs matches it against the
schematic beside Magic's own netlist.
- Result on the layout of commit a83d7a3: 1592 devices as 214 (the DAC's bits as one upper and one
  lower instance each with m = mult = 2^k, the IB diode m = 79, the splitters' dumps m = 31, the OTA's
  input pair 8 fingers of w = 20 each side, the 282 shorted dummy units one device); 1388 wiring
  capacitors kept as they were (Magic writes no two between the same nets), 25,748.5 fF in all.
  `signoff run signoff/int1.toml --only lvs,pex -j 1`: lvs pass (130 devices and 22 ports match),
  pex 2.575e4 fF of wiring, 2 minutes.
- **Failure met: `signoff extract` wrote the project's netlist.** With `extracted` set, `signoff
  extract` writes the netlist that `extracted` names (normalised, "extracted by the project") to
  build/extracted/int1.spice, not Magic's: the merge would have read its own output. Fix: the path
  is the var int1_netlist; the Makefile empties it (-D int1_netlist=), which gives Magic's netlist,
  and writes it to build/magic (--to) apart from signoff's folder.
- Same circuit: the int1 bench (below) on Magic's unmerged netlist and on the merged one gave the
  same figures to all printed digits at tt (PM 69.1353 deg at 9.84929 MHz, CMFB PM 111.422 deg, gain
  81.2602 dB, swing gain 79.5617 dB, cell current 271.192 uA), in 35.7 s and 3.1 s of CPU (scratch runs
  of benches/int1.py on build/magic/int1.spice and on signoff's copy of build/merged/int1.spice, with
  signoff's tt header); int1_cell gave the unmerged netlist's figures at its three corners (below); the
  operating point of the whole driver in cal at tt matched the unmerged run's within 0.1 nA in the
  supply currents (cal_op_all.txt of build/signoff/lay-cal and lay-cal2).
- Mismatch (DR10: one draw per bit is the intended statistics): the merged DAC has exactly the
  schematic's instances, each bit's upper and lower device with m = mult = 2^k, the mid-code cell and
  the IB diode likewise, so a mismatch sample draws once per instance with sigma / sqrt(w l mult), as
  the schematic does. Magic's unmerged netlist drew once per unit device (two for each of the 478
  unit cells): the same
  spread of each bit's sum to first order, but not DR10's statistics, and each seed lands elsewhere.
  The OTA's fingers merge to the schematic's area as well (8 x 20 um x 1 um, mult 8, against W = 160
  nf = 8); the MIM units of C1 and C2 become one instance of m = mult = 8 each, where the schematic
  draws 8 units: the same spread of C1's sum. No mismatch run was made on the merged netlist.

### cal at tt on the merged extraction
`signoff sim signoff/achene.toml cal --corner tt --samples 0 --at duty=0.5 -j 1 --out
build/signoff/lay-cal2` (the set-up of commit 2118c4e; `/usr/bin/time`): 8.2
CPU-minutes for the command (490 s user and system at 99 % of a core, on a machine busy with other
runs), of which Magic's extraction and the two LVS matches about 2.0, the operating-point pass 0.3,
the transient 5.9 (14,437 time points). Beside it:

| run | netlist of int1 | CPU-minutes, command / transient | time points | offset_mv | offset_raw_mv | pop_mv | trim_code | iq_ma |
|---|---|---|---|---|---|---|---|---|
| build/signoff/lay-cal | Magic's, 1592 devices | 19.5 / 17.7 | 14,265 | 0.0020 | 0.068 | 0.00010 | 128 | 1.1228 |
| build/signoff/lay-cal2 | merged, 214 devices | 8.2 / 5.9 | 14,437 | 0.0141 | 0.054 | 0.00082 | 128 | 1.1368 |
| build/signoff/lay-cal-sch (`--schematic`) | schematic | 6.7 / about 6.4 | 13,208 | 0.0073 | 0.0175 | 0.0125 | 128 | 1.1495 |

All three: t_cal_us 311, vcm_err_mv 0.0013, every cal row met. The schematic run is of the same tree
(`signoff sim ... --schematic --out build/signoff/lay-cal-sch`, 6.7 CPU-minutes with no extraction;
README's 5.5 is the CI run of commit 0341218 on another load). The merged extraction's transient
costs what the schematic's does; the command's extra 2 minutes are Magic's extraction, which every
`signoff sim` and `signoff run` of achene.toml repeats once. The offsets and pops differ by microvolts
between the three; iq_ma differs by up to 27 uA (2.4 %) although the operating points agree within
0.1 nA: it is the mean over whole carrier periods of a transient at trtol 7 whose idle limit cycle is
numerical (README), not traced further.

### The int1 bench on the drawn cell
The int1 bench now runs on the netlist that signoff gives for int1: `benches/int1.py` (a command
bench) takes int1 from $SIGNOFF_NETLIST, flattens it if it is the schematic (`scripts/loopcut.py`,
with the extraction's net names: x1/n as x1_n), moves the gates of the OTA's input pair off sa/sb
onto new nets ga/gb and the CMFB sense device's gate off xota_sns onto gs, and runs benches/int1.sp
on that copy (int1_brk, its six extra ports the cut nets and the moved gates). The rows keep their
meaning: the same breaks (1 MH, 1 F, the lost gate capacitance copied onto the return node), the
OTA's gain v(out)/v(gate) at 10 Hz with int2's R3/R4 as load, at the outputs' CMREF and at +-1.5 V a
side. The ripple run left this bench: int1_cell holds it (signoff/int1.toml, three corners), and
the OTA's own supply current is no longer apart (cell_iq_ua, the whole cell with IB and IBD).
Failures met on the way:
- **The op's vectors were gone in the checks.** The checks that read the operating point were
  vectors of the op plot, which the next `ac` replaced ("vector ok_ac is not available"), so every
  figure was refused. Fix: each check is kept as a variable (`set ok_ac = $&ok_dc`).
- **The first cut's servo failed the operating point.** Its integrator (1 uS into 1 F, moving INP-INN
  through a tanh limit) saturated the tanh at Newton's first guesses; gmin and source stepping
  failed and a transient op ended with the servo's 1 F unsettled (outputs at 2.22 V, CM check failed),
  on the merged extraction with Sparse and on the schematic's swing run (2.39 V instead of 3 V), while
  other orderings converged. Fix: a linear servo that acts at DC: FBP/FBN at VH -+ 0.5 x (OUTP - OUTN
  - VTGT) through 100 k, AC ground through 1 F (its share of T about 2 % at 1 Hz, falling as 1/f).
  With 1 MH in place of the 100 k (no share of T at all) the CM loop's AC solution came out as noise
  above 30 kHz with Sparse on the schematic.
- **KLU put a false resonance into T.** With the first cut's servo and signoff's KLU (pivrel 1e-2)
  the schematic gave PM 86.0 deg and CMFB PM 113.4 deg, |T| at 100 MHz -3 dB against -19 dB, against
  Sparse's 85.9 and 117.7 deg (which the old bench on the schematic also gives). With the linear
  servo both solvers agree to 5 digits on the schematic and on the extraction; the deck sets Sparse.
- Check on the schematic: the new bench on the flattened schematic gives the old bench's figures
  (PM 85.91 deg, CMFB PM 117.69 deg, gain 81.24 dB, swing gain 79.54 against 79.53 dB at tt), so the
  flattening and the cut are the old breaks.

Figures (`signoff sim signoff/achene.toml int1 --samples 0 -j 1 --out build/signoff/lay-int1c`,
merged extraction; `--schematic --out build/signoff/lay-int1c-sch` for the schematic), tt / ss_cold /
ss_hot / ff_cold:

| figure | extracted | schematic |
|---|---|---|
| pm_deg (>= 60) | 69.1 / 83.2 / 69.0 / 68.3 | 85.9 / 102.1 / 83.7 / 86.6 |
| ugf_mhz | 9.85 / 12.15 / 6.91 / 13.35 | 11.96 / 15.07 / 8.18 / 16.65 |
| cmfb_pm_deg (>= 60) | 111.4 / 103.7 / 115.4 / 107.6 | 117.7 / 109.8 / 122.1 / 113.3 |
| cmfb_ugf_mhz | 6.71 / 9.94 / 5.15 / 8.62 | 9.99 / 14.80 / 7.45 / 13.26 |
| ota_gain_db (>= 60) | 81.26 / 79.95 / 74.70 / 82.52 | 81.24 / 79.92 / 74.67 / 82.48 |
| ota_gain_swing_db (>= 60) | 79.56 / 79.43 / 73.77 / 80.93 | 79.54 / 79.40 / 73.74 / 80.89 |
| cell_iq_ua | 271.2 / 263.6 / 269.6 / 275.3 | 271.2 / 264.3 / 270.1 / 274.6 |

All four rows are met on the extraction; 118 s of CPU for the four corners, of which Magic's
extraction about 100 s (each corner's ngspice run a few seconds).
- **The drawn OTA loses 15-19 deg of phase margin** (the worst 68.3 deg at ff_cold against 86.6 on
  the schematic). Scratch runs of the tt deck with groups of wiring capacitors taken out (merged
  extraction): none at all 86.5 deg (the devices alone, near the schematic's 85.9); without those on
  the first stage's outputs x and y 76.5 deg (without only the 149 fF from x to y: 72.3 deg); without those on sa and sb
  (2.8 pF each, 1.97 pF of it the MIM units' perimeter across C1) 75.8 deg; without those on OP and ON
  73.6 deg; the four cross-couplings x-ON, y-OP, y-zp, x-zn (60-65 fF each) 70.2 deg. The margin is
  spread over the wiring, not one net; the row holds with 8 deg to spare. Not changed here.

### int1_cell and int1.toml's run time
On the merged netlist int1_cell's 32 us transient takes 15 s (tt), 30 s (ss_cold) and 29 s (ff_cold)
of ngspice (`signoff sim signoff/int1.toml int1_cell -j 1 --out build/signoff/lay-cell3`: run.sp to
run.log; 163 s of CPU for the command with Magic's extraction), against 7.4-13.4 minutes on Magic's
netlist, with the same figures: CM ripple 56.356 / 34.464 / 65.359 mV, CM offset 1.09 / 7.439 /
-0.089 mV, cell current 274.07 / 267.32 / 278.67 uA. The row and its bench are unchanged; no
shorter transient was needed. The planted fault is still caught by lvs on Magic's extraction of the
patched layout (`signoff run signoff/int1.toml --only faults -j 1`: pass, 238 s, "res_high_po: 12 in
the layout, 10 in the schematic").
- The whole configuration on the merged extraction, `signoff run signoff/int1.toml -j 1` (the files of
  commit bf47934): SIGNOFF PASS (lock, pex, lvs: Magic's netlist and the merged one, drc, spec,
  faults); CM ripple 56.356 / 34.464 / 65.359 mV at tt / ss_cold / ff_cold (limit 100). 11.1
  CPU-minutes by `/usr/bin/time` (659 s user, 8 s system; 11.2 minutes of wall time on a busy
  machine), against 24.7 with Magic's unmerged netlist. signoff printed pex 144 s, lvs 152 s, drc 533 s,
  spec 560 s and faults 108 s, which add up to more than the run's wall time.

## Session 4: the merged design at tt, trtol 1

Runs on main after the merges (trigen, crossings' bias cell, run time, int1's layout), schematic
unless a line says extracted, `signoff sim signoff/achene.toml BENCH --corner tt --samples 0 -j 1`.

- **psrr could not run on int1's extraction**: benches/psrr.py found int1's network (R, Rfb, C of
  each summing node) in the subcircuit int1_net, which a flat extraction does not have. Fix:
  psrr.resolve_networks takes each network from its own subcircuit where the netlist has one and
  from the flat cell otherwise (the merged extraction keeps the net names sa, sb); tests in
  tests/test_psrr_networks.py. On the extraction at tt (build/signoff/x-psrr): psrr 63.86 dB
  (schematic 60.70 the same day), tracking 3.73 mV (3.52), 3-sigma a1 0.053 %, b1 -0.063 %, c1
  0.0078 % (schematic 0.056, -0.060, 0.0059: the drawn units' kit mismatch, with the extraction's
  unit count per branch).
- trim on the extraction at tt (build/signoff/x-trim): offset 0.0169 mV, raw 0.032 mV, code 128,
  t_cal 311 us.
- **The tone's step moved from 94 to 34 us after RUN** (1.081 ms in all instead of 1.141, 5 % of the
  tone's CPU): with trigen's PI servo both halves switch from 2 us after EN and the carrier-period
  mean of OUTP - OUTN stays within +-30 mV of zero from EN (tone records of the four corners with
  the step at 100 us). At tt (build/signoff/m-tone2, schematic, started before the layout's merge):
  gain 3.9899 (3.9900 with the step at 100 us), pout 0.4971 W (0.4971), efficiency 90.13 %
  (90.13), overshoot 8.4 % (12.1: the period-to-period wobble of Session 4's trigen note).
- **trtol 1 beside trtol 7** (architecture, "Numerics"). `make trtol1 J=2` ran cal at tt nominal and
  on seeds 1-3 (build/signoff/trtol1-cal) and was then stopped by hand (killing make took its
  signoff sim with it), so seeds 4-9 did not run. Seed 9 was run alone from a copy of seed 3's run
  header with `.option seed=9`, once at trtol 1 and once at 7, by benches/cal.py with signoff's
  environment variables (build/signoff/trtol1-seed9, trtol7-seed9; scratch, not a signoff run).

| run (cal, tt, schematic) | trtol | offset mV | raw mV | pop mV | code |
|---|---|---|---|---|---|
| nominal | 1 | 0.0165 | 0.018 | 0.0059 | 128 |
| nominal (m-cal, Session 4 merge of trigen) | 7 | 0.0073 | 0.018 | 0.012 | 128 |
| seed 1 | 1 | 0.247 | 3.01 | 2.36 | 124 |
| seed 2 | 1 | 0.495 | 8.92 | 1.14 | 141 |
| seed 3 | 1 | 0.188 | 3.77 | 3.27 | 123 |
| seed 9 | 1 | 0.104 | 11.05 | 2.20 | 142 |
| seed 9 | 7 | 0.110 | 11.22 | 1.76 | 142 |

  Seeds 1-3 at trtol 7 are in the CI run that README names (cal_offset_seeds). At seed 9 the two
  trtol settings agree within 0.006 mV of offset and on the code; the first cut's 1.7 mV difference
  between the offset estimate and the window mean is not seen here.

  The tone at tt and trtol 1 (build/signoff/trtol1-tone, schematic, step at 100 us as the deck was
  when it started, after the crossings' bias merge): gain 3.9901, pout 0.4971 W, efficiency 90.03 %,
  overshoot 6.0 %; at trtol 7 (m-tone, before that merge) 3.9900, 0.4971 W, 90.13 %, 12.1 %. The
  rows' figures agree within 0.003 % of gain and 0.1 point of efficiency; the overshoot halves,
  which supports reading the trtol-7 figure as the loop's period-to-period wobble plus the
  simulator's edge placement. It took about 47 minutes of wall time on the shared machine.

## Session 4: the clean-clone CI run of commit f2fd191

`.ci/run` on a clean clone (empty HOME), int1 from its merged extraction, every other block from
its schematic: achene SIGNOFF OPEN (every failure on signoff/pending), int1 SIGNOFF PASS, exit 0,
2948 s on eight cores; README's results and CPU tables and doc/results.md come from it.

- **The seeds' offsets rose on the extraction**: trim's 20 seeds 0.034-1.14 mV (seed 10; 0.09-0.75
  on the schematic in the run of 0341218), cal's 5 seeds 0.17-1.29 mV (seed 5; 0.16-0.75). The
  extraction draws the kit's mismatch on its own instances (the merged units per bit and per
  resistor), so the seeds are other draws: raw offsets 0.82-12.5 mV against 0.57-19.9. Seed 5 ends
  on code 144 with 1.29 mV, about 1.6 LSB, more than DR4's half LSB plus the step error. Read step
  by step (scratch script on the CI run's cal.dat, as in Session 4's trigen note): the bridge mean W
  in the eight SAR steps reads -0.64, +0.57, -0.09, -0.86, +0.04, +0.90, +1.03 mV from the second
  step on, changing sign from step to step with the same two halves and the same drive, so it is
  the trtol-7 transient's edge placement, not the halves' mismatch, and the SAR integrates it with
  each step's residual (0.78 mV a code). At 45 % duty on the same run W reads zero after the first
  step. Both rows hold (2 mV), but the numerics take up to about 1.3 mV of that margin on this
  seed; `cal` at trtol 1 would double its CPU (Session 3, trim bench), which the budget does not
  have. Open (design notes only; no row misses).
- The trtol-1 seeds of `make trtol1` ran on the schematic, so CI's seeds 1-3 (extraction, trtol 7:
  offset 0.17 / 0.25 / 0.36 mV, raw 0.22 / 7.01 / 4.93 mV, codes 129 / 117 / 134) are not the same
  draws as theirs (raw 3.01 / 8.92 / 3.77 mV); seed 9's pair (schematic, trtol 1 and 7) is the
  like-for-like comparison.
- Tone overshoot 3.2-14.6 % (ff_cold), PSRR 59.6-64.7 dB, tracking 2.72-4.08 mV, cal at 45 / 55 %
  duty 0.80 / 0.041 mV (45 % on code 127).

### A reviewer's reading of the CI run's records (commit f2fd191, tt, int1 extracted)
- cal (doc/cal_tt.png): EN at 6 us, START to 93 us with int1 in reset (its output within a few mV,
  with the reset edges' 20 mV kicks), then the eight SAR ramps halving from 150 mV, DONE at 317 us
  (311 us after EN), code 128. After RUN the carrier-period mean of OUTP - OUTN swings to +15 and
  -22 mV for about 15 us and settles: the trtol-7 idle limit cycle of the architecture's
  "Numerics"; through the 20 kHz filter the pop reads 0.20 mV. No failure.
- tone (doc/tone_tt.png): at 700-720 us, with about 0.35 A in the load, the high output sits
  0.15 V under PVDD where its switch sources current and 0.1 V over PVDD where the current flows
  back through the on switch, the low output 0.1-0.15 V off PGND likewise (I x Ron, 0.3-0.4 ohm at
  tt); the edges carry the dead-time excursions beyond the rails (up to about 1 V, the hbridge
  bench's 0.78-1.20 V at 0.4 A) on the output whose current flows into the body diode. The reverse
  conduction is what puts the held gates 0.11 V beyond 5.5 V at ff_cold (switch_gate_voltage). The
  carrier-period mean follows 4 x the input within the period-to-period wobble. No new failure.

## Session 5: bgr

The bandgap reference `blocks/bgr.spice` and its bench `benches/bgr.sp` (doc/blocks.md, "bgr").
Figures are from the schematic: "scratch" marks decks run by hand on the kit's combined models with
the corner's process, passives, supply and temperature set by hand (not signoff's runs); every other
figure is from `signoff sim signoff/achene.toml bgr --corner C --samples 0 -j 1 --out
build/signoff/bgr-C`.

### Failures met, with cause and fix
- **Eight PNPs as one instance with `mult=8` were one PNP.** The kit's
  sky130_fd_pr__pnp_05v5_W3p40L3p40 takes `mult` only into its mismatch sigma; its device line has
  no area factor. With equal emitters VB sat I R1 above VA, so the amplifier could only cut the
  current, and the start-up device held the core at 1.35 uA and VBG at 0.92 V, falling 1.2 mV/C
  (scratch, tt). Fix: Q2 is eight separate instances (3 x 3 around Q1 when drawn).
- **Supply change 0.09-0.26 % from 4.5 to 5.5 V without cascodes** (scratch; ss, 125 C over the 0.2
  % limit). The loop holds VA = VB and so MP1's and MP2's currents, but MP3's drain sits at VBG,
  0.5-0.7 V above MP1's, and MN2S's drain was VG: their currents follow VDD through the 5 V devices'
  output conductance (the amplifier's input moved only 60 uV, so MP3's current against MP1's moved
  about 0.36 % per V, inferred from VBG's 3.2 mV at ss, 125 C). Fix: MPC1-MPC4 on VC, one diode
  (MPDC, in the master branch) below VG: 0.005-0.05 % in scratch runs, 0.0016-0.0058 % at the four
  corners in the final cut.
- **A quarter-size master (W = 1 um) put about 5 mV of droop into VBG at ff, 125 C** (temperature
  figure 0.58 % at tt and 0.87 % at ff_cold, against 0.42 % with a full-size master; scratch). It
  was to save 2.3 uA: with MN2S sized to the same current density the nominal offset is zero, but
  the narrow pfet's threshold shifts with temperature, so its current against the branches' does
  too, and that became an input offset. Fix: the master is the branches' unit and MN2S two units of
  the load's.
- **R2/R1 from unit counts.** Tuned as single resistors the best ratio of lengths was 729/75, but
  each resistor has two heads whose temperature coefficient is not the body's, so the ratio of
  identical units is what holds: 19.5 units against 2 gave 0.45 %, 19 gave 0.54 %, 19 + 1/3 (three
  in parallel) 0.36-0.38 % (scratch, four corners); 0.39-0.41 % in signoff's runs.
- **Start-up took 25-27 us.** The first start-up pulled VC (the cascode line) down while VS was
  high, and MS3, gated by VBG, let VS fall as soon as VBG passed about 0.85 V. By then the core ran
  at a fraction of its current with MN2S still off (V1 at 0.1-0.8 V), and V1 had to be charged by
  the starved amplifier's tens of nA into CC: VBG crept at 0.86-0.93 V for 25 us, the start-up
  kicked again, and only then did the loop take over (scratch, tt). Fix: MS1 is a follower from VDD
  onto V1, so the kick lifts the amplifier's output and MN2S pulls the mirror on: 2.5 us at tt,
  1.4-4.0 us at the corners.
- **The bench's .ic named the port, `xbd.vbg`**, which ngspice reports as a non-existent node, and
  signoff voids a run on any ngspice error. Fix: the deck's own net `vbgd`.
- **Under mismatch every seed failed to start.** The bench compared the ramp cases' VBG with case
  D's operating point, but each of the three instances draws its own mismatch (about 2 % sigma at
  the time), so the 1 % band missed them (`--samples 5`, every seed). Fix: A's and C's sources carry
  vdd as their DC value, so the operating point gives each instance its own VBG, and each is
  measured against it.
- **VBG's spread, sigma 30 mV (2.5 %) over 30 scratch seeds at tt**, first sizes (input pair 16/8,
  load 2/8, mirror 4/4 um). The amplifier's offset reaches VBG times 1 + R2/R1 = 10.7 and MP3
  against MP1 times 0.53 V per unit of current error. Fix: pair 32/16, load 4/16, mirror 8/8 um:
  sigma 15 mV (1.25 %, scratch), 1.216-1.247 V over signoff's 5 seeds at tt; loop phase margin from
  86-87 to 72-76 deg (scratch loop-break runs). The temperature figure stays 0.39-0.46 % over those
  seeds.

### Checked
- The bench with the start-up device removed (scratch, tt) printed no figure and said that cases D,
  A and C did not start and that the operating point is not where the transient settles.
- The operating point and the zero-state transient's end agree within 0.1 % in VBG and supply
  current at every corner (the bench's own check).

### Open (no row misses)
- **VBG overshoots during the start**: 1.76-3.04 V for about 1 us (vbg_peak_v; ff_cold from the zero
  state the highest, 1.6-1.85 V after the 10 us ramp). The amplifier's output current grows with the
  core's, so V1 passes its operating point before VB reaches VA. Tried in scratch decks: a weaker
  kick (MS1 L = 20 um) 1.65-2.65 V; sensing the amplifier's load diode D1 instead of VBG, no change;
  both, 1.70-2.82 V. Not adopted. The regulators that take VBG see it at power-up only.
- **VBG's absolute spread** (sigma about 1.25 %) is for pgood's UVLO to budget or trim; the trim
  DAC's step depends only on VBG's drift (R2-4).
- The block is not drawn, not wired into the top cell and not run at the crossings.

## Session 5: switch_gate_voltage, attempt 2

Clamped supplies for hbridge's two last driver stages (blocks/gdrail.spice, instantiated in
blocks/hbridge.spice, which gains the port VREF): VGH = min(PVDD, Vc) feeds the low side's last
stage (the power nfet's gate high level), VGL = max(PGND, PVDD - Vc) the high side's (the power
pfet's gate low level), Vc = VREF x 17/4 = 5.10 V at VREF 1.2 V. The benches take an ideal 1.2 V
VREF. Figures are schematic; "bench" figures come from `signoff sim signoff/achene.toml hbridge
--corner C --samples 0 -j 1 --out build/signoff/gd-C` on the final cell, "scratch" figures from
decks under /work/scratch/gdrail (not committed) on signoff's corner headers.

### Topology and sizes
- VGH: a 200 um pfet pass device PVDD -> VGH under an error amplifier A1 (FB = VGH x 4/17 of 17
  res_high_po units against VREF). VGL: a 100 um nfet pass device VGL -> PGND under A2, which holds
  the tap N of a VGH-VGL divider at M = PVDD/2, so VGH + VGL = PVDD: VGL = PVDD - Vc once VGH
  regulates, PGND while VGH sits at PVDD. Only 1:1 and 13:4 ratios of matched units, and VREF
  drives gates only. N sits 0.4 % towards VGH (one short unit), so that in dropout A2 asks for VGL
  about 40 mV under PGND and its pass device is fully on whatever its offset; at 5.5 V that adds
  about 40 mV to the pfet's gate drive.
- A1 and A2: current-mirror OTAs with pfet inputs (A1's inputs near 1.2 V, A2's near PVDD/2), so
  that the pass gates swing to either rail: fully on in dropout, off above. 1.6 and 0.8 uA tails.
- Each rail: a MOS rail capacitor (VGH 40 pF of nfet oxide to PGND, VGL 100 pF of pfet oxide to
  PVDD) that gives the power gate's charge on an edge, and a Miller capacitor from the rail to its
  pass gate (10 and 20 pF MIM): the loops' compensation, and the path that turns a rail's dip
  straight into pass-gate drive, so that the rail comes back to its level without the slow
  amplifier moving.
- Bias from hbridge's always-on VBN (R2-5), never the bias block. Static PVDD current of the rails
  12.6-27.2 uA a half, 19.0 uA at tt (scratch operating points with EN low, the cell against the
  cell of commit b02155f at each corner's supply).

### Failures met, with cause and fix
- **A2 sat 17-40 mV off balance**: at 5.5 V N read 2.732 V against M = 2.75 V at tt (VGL 0.313 V
  instead of about 0.35 V; 40 mV off at ff_cold), and A1's output stopped at 1.71 V in dropout at
  ff_cold (scratch operating points). Cause: the OTAs' mirrors at L = 2 um: the 5 V devices' output
  conductance moved the output mirror's current 25 % between its diode's VDS and the output's, a
  gain of a few tens. Fix: L = 8 um on every mirror, the input pairs W/L 16/1: N within 5-8 mV of M
  and FB within 1-2 mV of VREF over the corners at 5.5 V, A1's output 0.09-0.16 V over PGND in
  dropout at 5.0 V.
- **The rails overshot their DC level after each edge** (scratch run of six carrier periods at
  ff_cold, both halves switching at 250 kHz into the speaker, 0.14-0.64 A): VGH 36 mV above its
  operating point, VGL 36 mV under, the gates 5.29 V. Cause: while a rail dips (VGH by 0.9 V for
  about 100 ns when the nfet gate charges, VGL up by 0.7 V when the pfet gate discharges) the
  amplifier sees a large error and winds its full tail current into the Miller capacitor, so after
  the rail is back the pass device carries too much for a few hundred ns. Fix: the tails halved
  (3.2 -> 1.6 uA, 1.6 -> 0.8 uA) and the Miller capacitors doubled (5 -> 10 pF, 10 -> 20 pF):
  VGH +17 mV, VGL -19 mV, the gates 5.261 V. On top of the doubled Miller capacitors, a 200 pF VGL rail capacitor or
  twice the bleed current through the VGL pass device gained 12 mV or less (scratch, same run).
- **With VREF absent the low side could not turn on**: at VREF = 0 VGH fell to 11 mV at 5.0 V (tt,
  scratch operating point), so with EN low nothing would hold the outputs at PGND (R2-5), e.g.
  before the bandgap is up. Fix: a VREF sense (MVS against a 0.4 uA pull-up) pulls A1's output to
  PGND while VREF is under its threshold, 0.68-0.91 V over the corners (scratch DC sweep at 5.5 V):
  VGH = PVDD, VGL = PGND with VREF = 0 at every corner; at VREF 1.164 V the sense node sits at 4-6 mV
  (released). Between that threshold and 1.2 V the rails regulate to VREF x 17/4 (4.25 V at 1.0 V).
- **The whole-driver benches stop**: blocks/achene.spice and benches/trim.sp instantiate hbridge
  with seven ports, and ngspice stops at "unknown subckt" (`signoff sim signoff/achene.toml cal
  --corner tt`). Open: wired with the bandgap (signoff/pending lists their rows).

### Figures (bench, schematic; old = commit b02155f, rerun this session into build/signoff/gd-base-C)
| corner | gate_max_v old / new | ron_ohm old / new | dead_ns min / max, new (old) | en_ipeak_ratio new (old) | en_low_v new | drain_use_pct new (old) | vgh_v / vgl_v | vgh_over_v / vgl_under_v |
|---|---|---|---|---|---|---|---|---|
| tt | 5.150 / 5.150 | 0.3744 / 0.3744 | 8.58 / 9.60 (8.52 / 9.59) | 1.005 (1.000) | 2.6e-9 | 55.6 (55.6) | 5.000 / 0.00006 | 0.006 / 0.002 |
| ss_cold | 4.632 / 4.632 | 0.3374 / 0.3374 | 10.10 / 11.07 (10.09 / 11.05) | 1.012 (1.000) | 5.8e-10 | 51.8 (51.8) | 4.500 / 0.00004 | 0.005 / 0.002 |
| ss_hot | 4.710 / 4.710 | 0.5423 / 0.5424 | 10.92 / 12.22 (10.90 / 12.19) | 1.012 (0.999) | 1.1e-8 | 49.8 (49.8) | 4.500 / 0.00006 | 0.005 / 0.002 |
| ff_cold | **5.620** / 5.268 | 0.2905 / 0.2969 | 6.00 / 6.94 (5.93 / 6.81) | 1.013 (1.003) | 1.1e-8 | 60.8 (60.9) | 5.105 / 0.347 | 0.008 / 0.003 |

- gate_max_v at ff_cold is now the pfet's reverse-conducting gate: PVDD - VGL = 5.153 V plus
  I x Ron = 0.116 V at 0.4 A (vgd_p_on_max_v 5.268; the nfet's 5.227 V). At tt, ss_cold and ss_hot
  the rails sit at PVDD and PGND (vgh_v, vgl_v): Ron, gate and drain figures move by 0.01 % or
  less, the dead times by 0.07 ns or less; the EN-falling ratio rises to 1.005-1.013 (the rail
  capacitors' recharge adds to the peak), and the overlap current falls (shoot_through_a 0.55 mA,
  0.13 uA, 0.88 mA, 9.9 uA at tt, ss_cold, ss_hot, ff_cold; was 2.2 mA, 1.2 uA, 2.0 mA, 1.1 mA).
  Ron at ff_cold rises 2.2 % (the nfet's gate at 5.10 V instead of 5.5 V); the row's corner, ss_hot,
  is unchanged.
- vgh_over_v and vgl_under_v (the rails beyond their operating point in the 100 ns edge runs) stay
  under 8 mV. In the scratch run of six carrier periods at ff_cold (0.14-0.64 A) the rails reach
  VGH 5.122 V (+17 mV), VGL 0.328 V (-19 mV), the gates 5.261 V; the dips, in the safe direction:
  VGH to 4.23 V, VGL to 1.05 V, recovered in a few hundred ns.
- Crossings (`signoff sim signoff/crossings.toml hbridge --corner xing_X --samples 0 -j 1 --out
  build/signoff/gd-xing-X`): every hbridge row met; gate_max_v 5.274 V at ss -40 C 5.5 V res/cap
  high (was 5.620), 5.269 V at ff -40 C 5.5 V res/cap high (was 5.620), 4.699 V at ff 125 C 4.5 V;
  Ron 0.312 / 0.297 / 0.509 ohm.
- hbwidth (`signoff sim signoff/achene.toml hbwidth --corner tt --samples 20 -j 1`): 3 sigma
  0.216 ns against 0.48 ns (sigma 73 ps; Session 3: 0.271 ns).
- VREF at 1.2 V +- 3 % (scratch copies of the bench runs above with VREF changed): at 1.236 V
  (Vc 5.25 V) ff_cold reads gate_max_v 5.422 V, VGH 5.258 V, Ron 0.294 ohm, dead time 6.05-6.84 ns;
  the six-period scratch run 5.417 V. At 1.164 V (Vc 4.95 V) tt regulates: VGH 4.951 V, Ron 0.3760
  ohm (+0.4 %), gate_max_v 5.143 V; ff_cold 5.115 V, Ron 0.2999. ss_cold and ss_hot (4.5 V) do not
  move at either end (Ron 0.3374 / 0.5424 ohm).
- Mismatch (scratch operating points, 20 seeds at tt with the kit's mismatch on): at 5.5 V VGH
  5.097 V, sigma 16 mV (5.054-5.120), VGL 0.353 V, sigma 22 mV (0.319-0.406); at 5.0 V every seed in
  dropout. Not run: mismatch at ff_cold. Stacked by hand at ff_cold, VREF +3 % (+0.15 V) and 3 sigma
  of VGL at tt (+0.065 V) on the bench's 5.268 V come to about 5.49 V: little margin if a 3 % reference and
  a 3-sigma half meet at the fast cold corner; a trimmed bandgap or Vc at 5.0 V (then tt regulates
  slightly) would widen it.
- Loop stability: 20 uA load steps on each rail at 5.5 V (scratch, one half static, four corners):
  no ringing; the rails move 50-100 mV and settle in 1-4 us (the loops are slow by design: the
  edges are taken by the rail capacitors and the Miller paths). No AC loop gain or phase margin was
  measured.
- Not done: layout; the whole driver with the rails (cal, tone, psrr, trim: VREF not wired); a
  switching run between 5.0 and 5.2 V, where the loops leave dropout.

## Session 5: the gate-drive clamp on the bandgap (switch_gate_voltage, attempt 2 wired)

The top cell instantiates `bgr` (XBGR, on VDD/VSS) and its VBG drives both halves' VREF; the trim
bench does the same, and the hbridge and hbwidth benches now take a real `bgr` on their own copy
of the supply instead of an ideal 1.2 V. Figures: `signoff sim signoff/achene.toml BENCH --corner C
--samples 0 -j 1 --out build/signoff/s5-...`, commit 142f843, schematic (int1 on its merged
extraction in the whole-driver benches).

- **Vc lowered from 17/4 to 16.5/4 of VREF.** The clamp was sized against an ideal 1.2 V; the
  bandgap gives 1.230-1.236 V at the four corners (bgr bench), which would have put Vc at
  5.23-5.25 V. VBG's mismatch (sigma 15 mV at tt, bgr's notes) times 4.1 and the clamp's own (VGH
  sigma 16 mV, attempt 2's scratch seeds) add about 0.2 V at 3 sigma, and the gates sit about
  0.12-0.16 V above Vc at 0.4 A of reverse current: at 17/4 a 3-sigma part at ff_cold would have
  reached about 5.55 V. At 16.5/4 (the top string 12 units and a half unit) Vc is 5.07-5.10 V;
  the 3-sigma estimate is about 5.44 V. At tt (5.0 V) the rails stay in dropout (VGH 4.9998 V).
- **hbridge with the real bandgap** (s5-hb-C): gate_max_v 5.150 (tt), 4.632 (ss_cold), 4.710
  (ss_hot), **5.242 V (ff_cold**, was 5.620 before the clamp); Ron 0.374 / 0.337 / 0.542 / 0.297 ohm;
  dead time 6.01-12.22 ns; EN-falling ratio 1.005-1.014; EN-low outputs at most 11 nV; drain use
  at most 60.8 %; at ff_cold VGH 5.079 V and VGL 0.374 V. Every hbridge row met at the four corners.
- **hbwidth**, 20 seeds at tt with the real bandgap (each seed draws its own VBG too): 3 sigma
  0.240 ns against 0.48 (s5-hbw).
- **Crossings** (`make crossings` on commit 142f843, doc/crossings.md): switch_gate_voltage met at
  all five, 5.256 V at ss_cold_hv and 5.245 V at ff_cold_rchigh (were 5.620); the bgr rows met at
  all five. New misses: int1_phase_margin on the merged extraction, 55.40 deg at ff_hot_lv and
  54.81 deg at ss_hot_rclow (the earlier crossings run was on int1's schematic). The table script
  also had to read signoff's row lines without a netlist name ("met: ...", which signoff prints for
  the int1 command bench on its own cut of the extraction): it stopped on them until mended
  (scripts/crossings.py, with a test).
- **Whole driver at one corner each** (s5-tone-ffc, s5-psrr-tt, s5-trim): tone at ff_cold, where the
  clamp regulates through the whole tone: gain 3.9925, efficiency 91.57 %, overshoot 7.6 %, pout
  0.498 W (CI f2fd191: 3.983-3.993, 87.2-91.8 %); its transient took 1644 CPU-seconds (27.4
  minutes, on a machine running 7-8 other ngspice runs; 24.4 minutes in CI f2fd191). psrr at tt
  62.2 dB, DR1 tracking 3.65 mV. trim seeds 1-2: offset 0.165 mV, raw 1.07-1.20 mV, t_cal 311 us.

### cal's operating point failed with the bandgap in the driver
- **Failure**: `signoff sim ... cal --corner tt` stopped in pass 1 at tt and at both duties: the
  plain `op` of the EN-low driver failed, gmin and source stepping failed, ngspice's transient
  operating point ran twice and ended with "Too many analog/event-driven solution alternations"
  (610 CPU-seconds). The tone's operating point at ff_cold (EN high, from RUN) and trim's (EN low,
  pivrel 1e-2) converged.
- **Cause, narrowed by scratch copies of the failing pass-1 deck, run with signoff's .spiceinit**
  (ngbehavior hsa; without it the same deck converged, so the first scratch runs without it told
  nothing): the deck as run fails; the same deck with KLU's pivrel at 1e-2 (the header's) instead
  of cal's own 1e-3 converges in about a minute; with pivrel 1e-3 and VBG an ideal 1.2357 V source
  instead of the bandgap it converges too. So it is the bandgap's loop (its start-up and
  two-state core) in Newton's first iterations, at the tighter pivoting threshold.
- **Fix**: `settled.operating_point` takes .option cards for pass 1 only, and cal.py passes
  `pivrel=1e-2` there; the transient keeps cal's 1e-3 (which the deck needs for its speed), and
  settled's start check still holds the transient's first point to that operating point (a
  different state fails the bench). pivrel is the LU's pivoting threshold, not a tolerance: the
  point it converges to is the same within reltol.

## Session 5: int1 phase margin at the hot crossings

- **Failure**: `make crossings` (commit 142f843, merged extraction) read int1.pm_deg 55.40 deg at
  ff_hot_lv (ff, 125 C, VDD 4.5 V, passives low) and 54.81 deg at ss_hot_rclow (ss, 125 C, 4.5 V,
  passives low) against the row's 60 deg; the four locked corners read 68.3-83.2 deg. Reproduced on
  the layout of commit 957b720 (`signoff sim signoff/crossings.toml int1 --corner xing_ss_hot_rclow
  --samples 0 -j 1 --out build/signoff/pm-base-ss_hot_rclow`, and the same for xing_ff_hot_lv): the
  same figures to 5 digits.
- **Cause: the drawn cell's wiring capacitance, spread over the OTA's nets, on a schematic margin
  that is already smallest there.** The schematic gives 69.2 deg (ss_hot_rclow) and 70.1 deg
  (ff_hot_lv) (`--schematic --out build/signoff/pm-sch-X`). Scratch copies of the bench's composed
  deck of each crossing (int1.sp of the runs above) with classes of int1_brk's wiring capacitors
  taken out, run by plain ngspice with signoff's .spiceinit (not committed; extracted), pm_deg
  ss_hot_rclow / ff_hot_lv:

| wiring capacitors taken out | pm_deg | ugf_mhz |
|---|---|---|
| none (the bench's figure) | 54.81 / 55.40 | 7.79 / 8.02 |
| all 1388 (the merged devices alone) | 69.57 / 70.63 | 9.60 / 9.90 |
| every one on the first stage's outputs x, y (82; 483 and 499 fF) | 61.03 / 61.85 | 8.23 / 8.47 |
| only x-y (149 fF) | 57.31 / 58.01 | 7.95 / 8.19 |
| every one on the summing nodes sa, sb (111; 0.8 pF each besides C1's perimeter) | 60.29 / 61.04 | 8.40 / 8.67 |
| only C1/C2's MIM perimeter (on-sa 1967 fF, op-sb 1918 fF) | 54.90 / 55.49 | 7.78 / 8.01 |
| every one on the outputs op, on (119) | 58.61 / 59.28 | 8.49 / 8.75 |
| the cross-couplings x-on, y-op, y-zp, x-zn (4; 35-65 fF) | 55.87 / 56.49 | 7.92 / 8.16 |
| on the CMFB mirror vcp, vcd (50) | 55.19 / 55.80 | 7.82 / 8.06 |
| on the first stage's CM node m (38) | 55.59 / 56.21 | 7.84 / 8.08 |

  The merge's device changes cost nothing (69.6 deg with no wiring against the schematic's 69.2).
  No single wire holds the loss: the first stage's outputs (6.2-6.5 deg), the summing nodes (5.5-5.6)
  and the outputs (3.8-3.9) each take a share, as at tt (Session 4: int1 layout). The two hot
  crossings are where the schematic's own margin is smallest (about 70 deg against 83.7-102.1 at the
  locked corners), so the same 15 deg of wiring takes them below 60 deg.
- **Mend (blocks/ota2s.spice, layout/int1.tcl)**: the nulling resistors XRZ1/XRZ2 from 13 to 19 um
  of 1.41 um poly, 3.27 to 4.65 kohm at tt (3.91 to 5.56 kohm at ss_hot; scratch op of the lone
  resistor on signoff's headers). Nothing else changes: Cc, the currents and every other device
  stay, so the gain rows, the noise and the offset do not move. Scratch sweep on the composed decks
  of the nine cases (Rz length in um, Cc side in um; pm_deg ss_hot_rclow / ff_hot_lv, then the worst
  of the cold cases):

| Rz, Cc | ss_hot_rclow | ff_hot_lv | ss_cold | ff_cold_rchigh | ss_cold_hv |
|---|---|---|---|---|---|
| 13, 48 (as drawn) | 54.81 | 55.40 | 83.18 | 84.13 | 83.72 |
| 13, 52 | 58.97 | 59.67 | | | |
| 13, 56 | 62.73 | 63.53 | | | |
| 16, 48 | 61.38 | 62.15 | 86.34 | 82.91 | 85.23 |
| 17, 48 | 63.47 | 64.28 | 84.99 | 79.96 | 83.17 |
| 18, 48 | 65.49 | 66.34 | 82.53 | 76.38 | 80.15 |
| 19, 48 | 67.44 | 68.31 | 79.34 | 72.60 | 76.63 |
| 20, 48 | 69.32 | 70.19 | 75.81 | 68.87 | 72.96 |
| 21, 48 | 71.11 | 71.97 | 72.23 | 65.32 | 69.38 |

  A longer Rz moves the zero lower and the crossover up at cold with high poly (24 MHz at
  ff_cold_rchigh with 19 um), where the margin falls; 19 um balances the two ends. A larger Cc alone
  (56 um, 6.3 pF, 36 % more area) reaches only 62.7 deg and slows the loop; Rz costs 6 um of poly.
- **Figures after the mend** (layout redrawn, `make layout extracted`; merged extraction):
  `signoff sim signoff/achene.toml int1 --corner tt,ss_cold,ss_hot,ff_cold --samples 0 -j 1 --out
  build/signoff/pm-rz19-lock` and `signoff sim signoff/crossings.toml int1 --corner
  xing_ss_cold_hv,xing_ff_hot_lv,xing_ff_cold_rchigh,xing_ss_cold_rclow,xing_ss_hot_rclow --samples
  0 -j 1 --out build/signoff/pm-rz19-xing2`; every row of the bench met in both runs:

| case | pm_deg (was) | ugf_mhz | cmfb_pm_deg (was) | ota_gain_db | ota_gain_swing_db |
|---|---|---|---|---|---|
| tt | 81.65 (69.14) | 12.61 | 108.25 (111.42) | 81.26 | 79.56 |
| ss_cold | 79.35 (83.18) | 20.37 | 98.69 (103.72) | 79.95 | 79.43 |
| ss_hot | 83.38 (69.04) | 8.50 | 111.94 (115.44) | 74.70 | 73.77 |
| ff_cold | 79.22 (68.25) | 17.25 | 104.86 (107.58) | 82.52 | 80.93 |
| xing_ss_cold_hv | 76.64 (83.72) | 22.11 | 96.21 (101.25) | 80.04 | 79.69 |
| xing_ff_hot_lv | 68.31 (55.40) | 8.62 | 116.31 (116.88) | 76.63 | 74.41 |
| xing_ff_cold_rchigh | 72.61 (84.13) | 24.09 | 99.43 (104.79) | 84.79 | 82.87 |
| xing_ss_cold_rclow | 79.28 (66.82) | 14.83 | 103.92 (106.51) | 78.20 | 77.67 |
| xing_ss_hot_rclow | 67.45 (54.81) | 8.28 | 114.90 (115.77) | 72.96 | 72.05 |

  The gains and cell_iq_ua (263.6-275.3 uA) are unchanged to the printed digits. Schematic at the
  four corners (`--schematic --out build/signoff/pm-rz19-sch`): pm_deg 103.46 / 88.45 / 102.78 /
  102.42, crossover 17.5 / 38.4 / 10.8 / 25.4 MHz (ss_cold's 38 MHz is the shelf of |T| near 0 dB
  that Session 2 saw with 4.1 kohm; its margin holds), cmfb_pm_deg 103.5-117.2 deg.
- **The drawn cell's checks after the mend**: `signoff run signoff/int1.toml -j 2 --out
  build/signoff/pm-int1` (blocks and layout of commit 1f4e104): SIGNOFF PASS (lock,
  pex, lvs of Magic's netlist and of the merged one, drc, spec, faults); the bounding box and
  int1.area_um2 (581,290 um2) unchanged, wiring 25,747.6 fF (was 25,748.5); int1_cell's CM ripple
  56.03 / 34.25 / 64.99 mV at tt / ss_cold / ff_cold (was 56.36 / 34.46 / 65.36; limit 100), CM offset
  1.087 / 7.439 / -0.089 mV, cell current 274.07 / 267.32 / 278.67 uA. 10.4 CPU-minutes (617 s user,
  8 s system by `/usr/bin/time`), 7.3 minutes of wall time; signoff printed drc 318 s, spec 188 s,
  faults 119 s, lvs 117 s, pex 110 s. doc/int1_layout.png remade (`make layout-png`).
- **Failure met in the checking**: a first `signoff sim signoff/crossings.toml int1` of the five
  crossings, started beside the locked corners' run just after `make layout extracted`, printed the
  pre-change figures (55.40 and 54.81 deg, the rest equal to the base runs to 5 digits) and left no
  folder at its --out (build/signoff/pm-rz19-xing); the same command run alone, to another folder
  (pm-rz19-xing2), gave the figures above and kept its folder. Not traced; the figures above are the
  second run's only.
- Not run here: cal, trim, tone and psrr with the new Rz (the change moves int1's loop above the audio
  band only; CI reruns them), int1's mismatch, and `make crossings` for the other blocks.

### The crossings again (commit 74c9b1d)
`make crossings` on commit 74c9b1d (schematic, int1 on its merged extraction rebuilt with the 19 um
nulling resistors, the bandgap and the clamped rails in place; doc/crossings.md): every row met at
all five crossings, the bgr rows included. switch_gate_voltage 4.63-5.26 V; int1_phase_margin
67.45-79.28 deg (ss_hot_rclow lowest). A first attempt of this run started on the int1 extraction
left in build/ from before the resistor change (make crossings did not rebuild it) and was
stopped; the run above followed `make layout extracted`. Fix: the crossings target now depends on
`extracted`.

## Session 5: the clean-clone CI run of commit 74c9b1d

`.ci/run` on a clean clone in an empty HOME, eight cores, a crossings job of two ngspice runs beside
it for its first 35 minutes: exit 0 in 4021 s; achene SIGNOFF OPEN (48 of 54 spec items, the six
failures all on signoff/pending: the model, the logic bench and the flow), int1 SIGNOFF PASS.
int1 from its merged extraction (19 um nulling resistors), every other block from its schematic.
Against the run of commit f2fd191 (doc/results.md then and now):
- switch_gate_voltage met: 4.63-5.24 V (was 5.62 V at ff_cold, missed).
- offset 0.015-0.55 mV at the corners (ff_cold, code not read here; was up to 0.71), 0.006-0.76 mV
  over trim's 20 seeds (was up to 1.14), 0.18-1.22 mV over cal's 5 seeds, 0.016-0.054 mV at 45 and
  55 % duty; untrimmed up to 19.9 mV (seed 5; was 12.45 at seed 16). Each seed now also draws the
  bandgap's and the rails' devices; the seeds' int1 draws were not compared device by device with
  the earlier run's, so the move of the untrimmed figure is not separated.
- pop up to 2.17 mV (ff_cold; limit 20); the cal plot at tt shows the period mean of OUTP - OUTN
  jumping by about 15 mV at 355 us in RUN, the trtol-7 limit cycle of Session 4's notes.
- PSRR 55.6-66.5 dB (ss_cold lowest; was 59.6-64.7). Within the 54.5-62.6 dB that the same figure
  spread over solver settings alone in Session 4 (psrr's notes); circuit and numerics not separated.
- overshoot 2.4-7.1 % (was 3.2-14.6 %); gain 3.983-3.993 and efficiency 87.2-91.6 % as before;
  idle current 1.19 mA at tt (was 1.14: the bandgap's 16 uA and the two halves' rails, 19 uA each
  with their dividers).
- CPU: 443 minutes of run-folder spans (was 323): README's table and pending ci_budget.
  trim's seed 1 afterwards with only two ngspice runs on the machine (`signoff sim signoff/achene.toml
  trim --corner tt --samples 2 -j 2`, same tree): 272 ngspice CPU-seconds and the same 98,018 Newton
  iterations as in CI's 339 s (f2fd191's CI: 256 s, 93,724): the devices added cost about 2 % a
  iteration, the shared cores most of the rest.

### A reviewer's reading of the CI run's cal record (commit 74c9b1d, tt, int1 extracted)
From build/signoff/achene/spec/cal/tt/cal.dat of that run: with EN low (1 us) VCM sits at
2.5000 V, the outputs at PGND, VDD draws 34 uA (the bandgap's 16 uA, VCM's divider) and PVDD
116 uA (the two halves' dead-time references and gate-drive rails); int1's outputs rest at 0.32 V
with its bias off. In START, CAL and RUN int1's output common mode stays at 2.48-2.52 V against
VCM 2.5000 V, VDD draws 0.93-1.03 mA, and PVDD 0.08-0.17 mA idle in CAL with both halves in phase.
The unmute and RUN period means are in the plot (doc/cal_tt.png). Nothing outside its range.
The cal fix above (pass 1 at pivrel 1e-2) mends the bench's numerics, not the bandgap: the
bandgap's own start-up is judged by its bgr rows, and the start check keeps the transient on the
operating point found.

## Whole driver: block currents (currents bench)

`benches/currents.py` (signoff/currents.toml, `make currents`, outside CI) gives each instance of the
top cell its own zero-volt sensor on each supply in the bench's copy of the netlist and averages
them over 10 carrier periods in RUN with the inputs at VCM. Failures met while building it
(commit de5b169's parent, tt, int1 extracted):
- **The operating point with EN low failed with the sensors in** ("Too many analog/event-driven
  solution alternations" after gmin and source stepping and two transient operating points, 226 s
  of CPU), where the same circuit without them converges in every CI run. 61 zero-volt sources
  changed nothing physical, only the matrix's structure and KLU's pivots: the whole driver's
  operating point with EN low sits close to the edge of what the solver finds. This is the same
  symptom as the failing mismatch draws of the third review (R3-6), and is noted here for that
  work. Fix for this bench only: pass 1 solves the circuit without the sensors, and the transient
  with them starts from that point (the start check holds it there).
- **"doAnalyses: out of memory" at the transient's start.** With every device behind a sensor, the
  board's VDD and DVDD pins became nodes between ideal sources only, and a nodeset on such a node
  stops KLU (benches/settled.py says the same of the bench's icm). Fix: the bench drops the
  nodesets of those two pins (`isolated_nodesets`, with a test).
- The sensors add up to the pins' own currents within 1 % + 1 uA, or the bench fails: at tt
  1.2005 mA in all (VDD 923 uA, PVDD 277 uA, DVDD 0.02 uA) against cal's 1.19 mA idle current in
  the CI run of 74c9b1d. 78 CPU-seconds at tt.

## calctl

calctl (rtl/calctl.sv) is unchanged by the work below: its bench, reset test and flow found no bug
to mend. Figures from `python3 benches/logic.py`, `python3 flow/run.py` and `signoff sim
signoff/achene.toml logic|flow --corner tt -j 1` on commits db17312 and e2daea0 (the RTL and the
real-number model of the calibration path, model/int1.sv, trimdac.sv, signcmp.sv; no transistors),
and a clean clone of e2daea0 (2026-12-21).

### The flow (flow/config.mk, flow/constraint.sdc, flow/run.py; bench `flow`)
- The kit's stock OpenROAD-flow-scripts on sky130_fd_sc_hd, SystemVerilog through Yosys's built-in
  slang frontend, CORNERS = slow fast (ss 100 C 1.60 V and ff -40 C 1.95 V: the kit has no 125 C
  view; DVDD is 1.62-1.98 V), HOLD_SLACK_MARGIN 0.1 ns, 5 % early and late derates in the SDC.
  The SDC: 4 us clock at 50 % with 250 ns of setup uncertainty (the 45-55 % duty moves the falling
  edge by 200 ns, plus 50 ns of jitter); sign timed against the rising edge; en, mute, pok and vok
  asynchronous (two-flop synchronisers): a 100 ns path bound from the pin, no hold check.
- 168 cells after synthesis (32 flops), 242 instances after the flow (23 timing-repair buffers),
  die 68 x 68 um at 40 % utilisation.
- Figures (extracted parasitics of the routed block, OpenRCX): violations 0 (routing DRC, antenna
  nets and pins, placement, slew, capacitance, fanout, setup and hold counts, flow errors);
  setup_slack_ns 99.37 (slow: the 100 ns bound on mute; the worst clocked path, the rst1 output,
  1147.6 ns; recovery 1949.5 ns); hold_slack_ns 0.159 (fast: mute's synchroniser, flop to flop;
  slow 0.635). Each corner's worst endpoints come from a hook in the flow's final report
  (flow/corners.tcl, POST_FINAL_REPORT_TCL), checked against the flow's own worst slacks.
- Run time: 125 CPU-seconds (113 user, 12 system), 98 s on 2 cores (NUM_CORES=2), from nothing in
  the run folder.
- **The stock global route drops a clock's waveform.** A first SDC gave the clock 45 % high time
  (-waveform); ORFS's global-route step (write_ref_sdc.tcl, which writes a reference SDC) recreates
  the clock with its period alone, so from 5_1_grt.sdc on the clock was at 50 %. Fix: no
  waveform; the duty's 200 ns are setup uncertainty on every path.
- **check_setup listed the synchronisers' first flops as unconstrained** while the asynchronous
  inputs had only the path bound. Fix: a zero input delay on them as well, the bound overriding it.

### The reset test (benches/logic/reset_tb.sv)
Every register starts unknown (Icarus's X; nothing preset). After a reset has been applied no
output (trim, rst1, run, rst2, bren, done) may be X or Z through START, the 8 steps and into RUN.
The check is armed 1 ns after EN's falling edge (or pok's), or, where EN is low from time zero and
has no edge, 1 ns after the first rising CLK edge, and from then reads the outputs at that instant
and at every change. With EN low from time zero the RTL's clear, written on EN's falling edge,
sees no edge; the flops clear at the first rising edge, where en_sync loads 0 and rst_n falls (a
real flop's clear is a level). Cases: EN falling with CLK running, with CLK stopped from power-up,
after 20 clocks with EN high from power-up, EN low from time zero; all pass. pok low from time zero
and pok falling after EN-high power-up leave rst1, run, rst2 unknown (pok is a synchronous input,
trim and int1's release flops are not cleared by it): listed misses until R3-2.

### The bench around the model (benches/logic/cal_tb.sv, benches/logic.py; bench `logic`)
calctl drives model/int1.sv (its trim DAC inside) and model/signcmp.sv as in the top cell. The
offset to trim is a DC difference FBP - FBN (x LSB needs code 128 + x through Rfb alike in CAL
and RUN). A reference successive approximation on the DAC's own equation with the half cell gives
the expected code; int1's ramp in RUN gives the residual. Invariants held in every case: rst2 =
not run; run only with bren and done; int1 released only with the bridge on; trim still while
int1 integrates; releases at rising edges, returns into reset at falling ones during a
calibration; no unknown output. Each calibration: 17 rising edges from the bridge's start to the
first release (16 of START, 1 reset clock), 8 releases 7 periods apart, each low 6.5 periods,
DONE 7 periods after the 8th, DONE within 350 us of EN (311 us).
Cases (44, 636 checks): offsets at codes (128, 165, 91, 255, 0) and between (165.3, 91.7, 128.45,
128.55, 0.4), beyond the range both ways; a DAC build with a 1.5 LSB step at mid code (E7 =
0.5/128), offsets inside and beside it (residual up to 0.60 LSB against 1.0); EN again after RUN;
EN falling in START, CAL and RUN; pok falling in IDLE, START, CAL, MUTED and RUN; vok late, vok
falling in CAL; MUTE held through CAL then falling after the offset moved (DR8: DONE low, 8 steps,
the new code, RUN within 60 clocks), MUTE rising in RUN, a MUTE pulse inside CAL; CLK stopped
100 us in START, mid-step, in MUTED and in RUN (no output moves; it goes on after); power-up in
each legal state with EN high (R3-2, the registers forced for 1 ps).
- Result: failures 0, 13 listed misses, all R3-2 (signoff/pending: logic_powerup): started in
  START the bridge is on for 10 rising edges before the first release, not 17 (a short START); in
  CAL 5 releases then DONE with code 127 for 173; in MUTED DONE is high at power-up and the code stays 90; in RUN
  DONE and RUN at power-up with code 195. Power-up in IDLE passes.
- Run time: 14 CPU-seconds for all cases (the model at 10 ns steps).
- A scratch mutation run (each edit of rtl/calctl.sv alone, not kept): the SAR bit cleared on the
  wrong sign 76 failures, sign inverted 76, 8 clocks a step 68, 7 steps 75, LSB never tried 36,
  START 15 clocks 33, MUTE's re-trim removed 8, vok ignored 2, RUN ignoring MUTE 5, int1 held in
  reset in RUN 15. The planted fault is the LSB one (tests/faults/calctl_last_bit.patch).
- **START of 15 clocks passed the first bench.** It asked for at least 16 periods of bridge before
  the first release, which the reset clock of step 0 made up. Fix: exactly 17 rising edges (16
  of START, 1 of reset), counted as edges so that a stopped CLK in START does not stretch them.
- **An exact tie failed the code check.** At an offset of -17.5 LSB the trial code 111 gives a zero
  ramp, and the model's rounding decided either way (110 against the reference's 111). Fix: offsets
  keep at least 0.05 LSB from a decision (-17.3).
- **Icarus 13 ran every case as the first.** A `case` on a string variable compared nothing
  (vvp printed "%cmp/u operand width mismatch" and went on, exit status 0), and a `?:` between
  two $sformatf strings gave an empty string. Fix: if/else on strings; benches/logic.py fails a run
  on any such error line, on a missing END line or a tally that disagrees with its CHECK lines.
- Seen, not a fault: MUTE rising in RUN drops run at a rising edge and puts int1 into reset at the
  next falling edge (rst1 rises only at falling edges), so int1 runs in CAL's configuration for half
  a period first; the mute_in_run case checks MUTED 4 clocks after MUTE.

## model
The real-number model (model/, doc/model.md), its bench (benches/model.py, benches/model_*.sp,
scripts/model_fit.py) and psrr's model part. Figures from `signoff sim signoff/achene.toml model`
and `... psrr` at each corner (`--samples 0 -j 1`, build/signoff/model-model-C, model-psrr3-C) on
commit f9f603f unless a line says otherwise; scratch runs are named as such and not committed.

### Calibration path (first part, commit e23eb1f)
- **An unknown trim code froze int1's states at NaN.** A bench that raised EN before any CLK edge
  left calctl's outputs unknown (its asynchronous clear is edge-modelled, pending logic_bench), the
  trim DAC gave NaN for the unknown code, and the integrator's charges kept it after the code was
  known. Fix: an unknown code gives NaN on purpose (never a silent zero), and int1's states clear
  while RST is high, as the reset switches clear the capacitors; the bench holds EN low over a CLK
  edge.
- **What the model shows of CAL against RUN (model only, not run on transistors):** in CAL R1's outer
  end sits on VCM through the shunt leg (RSH), in RUN on the input through the series leg (RSW,
  about 100 ohm), so the OTA's offset current that the trim cancels is VOS/(R1 + RSH) in CAL and
  VOS/(R1 + RSW) in RUN: the trimmed output keeps about VOS x Rfb x RSH/R1^2, 0.36 mV for 3 mV of
  VOS at RSH = 1.5 k (the model's default, not fitted). The shunt leg's resistance (nfet W 2, pfet
  W 4 at VCM) is not measured yet; a scratch run of the model at VOS = 3 mV landed on code 110
  against the 109 that RUN wants.

### Model
- **`tri` is a net type in SystemVerilog**: the triangle's ports are `vtri`.
- **A fixed step alone quantised the PWM**: at the triangle's 1 V/us a 5 ns step is 5 mV of
  comparator input. The comparators interpolate each crossing and schedule the edge at its time
  plus the delay (1 ps), the triangle takes the clock's edges at their times, and the bridge gives
  its exact mean over each step. What is left is the blocks' one-step lag: THD+N at tt 0.0203 % at
  5 ns, 0.0188 % at 2.5 ns, 0.0182 % at 1.25 ns (scratch, commit 1683738): 5 ns reads high.
- **int2's amplifier is no one-pole amplifier in its network**: a least-squares pole fit failed on
  it (residual 1.0): the folded cascode's output resistance against C4 and the summing node's 100 k
  makes a pole near 1 kHz and a zero near 50 kHz. Fix: A0 from the DC gain, GBW from the stretch at
  -90 deg above the pole; the model's gain between them is high by up to 4.5 times, at gains over
  200 (its loop's errors stay under 1/200). The small-signal PSRR with int2's measured gain at 20
  kHz in place of the one-pole value moved 0.02 dB.
- **int2's C3 read 19.4 pF from the summing node's admittance**, against 33 pF drawn: the folded
  cascode's output is no AC short, so C3's far end moved. Fix: the deck writes V(sa) and V(on) for 1 A
  into sa, and the fit solves 1 = V(sa) G + j w C3 (V(sa) - V(on)): 33.6 pF at tt. int1's C1 the same
  way: 43.2 pF (its extraction's 40 pF and wiring).
- **The trim DAC's single bits did not add up**: bit weights measured one at a time gave a 127 to
  128 carry of 1.54 LSB, while the trimdac bench reads 1.003 LSB: the cells' drains move with the
  total current. Fix: 16 codes (0, 255, every carry) fitted by least squares; the carries are the
  deck's own currents (1.001 LSB at tt).
- **The trigen deck's clock at a fixed 5 V made its mean ride 150 mV on 100 mV of supply ripple**:
  on the chip the clock comes from lsup, between VSS and VDD. Fix: the clock pattern times v(vdd).
  Then the triangle's mean lags VH by 1.8 mV at -79 deg for 100 mV (tt), TRI_TAUTRK 0.29 us.
- **trigen's operating point failed at ss_cold under signoff but not by hand**: signoff's .spiceinit
  (SPICE_USERINIT_DIR: one thread, `ngbehavior=hsa`) changes ngspice's convergence; with it the op
  failed in gmin and source stepping and ended in a transient op (VI, the integral servo's state, has
  no DC path but the servo loop). Fix: nodesets on TRI, VH, S, F, N and VI at VDD/2. Scratch runs
  that should match signoff set SPICE_USERINIT_DIR to a run folder's spice/ and OMP_NUM_THREADS=1.
- **signoff runs `python3` from PATH**: without /work/venv/bin first, psrr's import of scipy
  (scripts/measure.py) failed; CI puts its venv first.

### PSRR agreement
- **Attempt at tt without int1's supply paths: 61.11 dB against the transistors' 64.26 (3.15 dB).**
  The model agreed with the small-signal analysis (61.38 dB) and with the architecture's budget
  (int1's network 75 uV, int2's 57 uV). Scratch transistor runs at tt with one network mismatched
  at a time (benches/psrr.py's deck, build/model_try/split_*, commit 1683738's tree) did not add up
  to the full run: subtracting gave a part with no mismatch at all, 64.4 uV at 32 deg, and network
  parts of 72 uV (int1) and 59 uV (int2) that match the model's 74 and 55 uV within 13 deg. The part
  without mismatch is the trim DAC's: at code 128 its two outputs answer VDD differently (436 pA of
  difference for 100 mV at 20 kHz, int1's deck on int1's extraction), 87 uV through Rfb; the OTA's
  own path is 0.2 nV/mV. Fix: int1's deck applies 1 V of AC to VDD at 20 kHz and the model takes the
  DAC's difference current (DACG, DACC) and the OTA's input-referred path (PSR, PSRD). Then the
  model's part without mismatch is 66.2 uV at 32 deg, and tt reads 63.67 against 64.26 dB (0.59 dB);
  ss_hot 0.15 dB, ff_cold 0.13 dB. The DAC's path is the largest single part of tt's PSRR: it bears
  on psrr_code (R2-4) too.
- **ss_cold, attempt 1: 65.49 dB (model) against 55.63 dB (transistors), 9.87 dB.** The transistors'
  165 uV is not a sum of parts there: scratch runs at ss_cold with no mismatch (71.6 uV at -25 deg),
  int1's alone (34.3 uV at 103 deg) and int2's alone (91.1 uV at -34 deg) give network parts that
  do not add up to the full run's 165.5 uV at 49 deg. The carrier-period means of OUTP - OUTN carry
  0.46-0.60 mV rms besides the 20 kHz line (tt: 0.075 mV), in bursts of +-1-2 mV over two adjacent
  periods: the bridge halves' edges, 0.2-1.5 ns apart at idle, move by about a nanosecond from
  period to period. Over the two ripple periods that psrr reads, that reaches the 20 kHz bin.
- **ss_cold, attempt 2 (model): the dead time's supply path.** The dead time's current comes from
  PVDD through a resistor (hbridge), so the ripple moves it, most at ss_cold (an estimate: -0.23 of
  the dead time per volt). Put into the model's bridge at that and at ten times that value
  (scratch, params of the ss_cold psrr run): 53.1 -> 53.4 and 56.4 uV. Not the cause; not kept.
- **ss_cold, attempt 3: the transistors' figure against their own time step.** benches/psrr.py's
  deck at ss_cold with the transient's largest step at 10 ns instead of 50 ns (scratch, the same
  3-sigma mismatch, signoff's .spiceinit; 314 against 263 ngspice CPU-seconds): 61.89 dB (80.4 uV at
  100 deg) against the bench's 55.63 dB (165.5 uV at 49 deg), so the model's 65.49 dB (53.1 uV at
  108 deg, the same at model steps of 5, 2.5 and 1.25 ns) is 3.60 dB from it. At tt the same change
  moved the transistors' figure by 0.04 dB (64.30 against 64.26). Without mismatch at ss_cold the
  10 ns step read 68.7 uV at 28 deg (50 ns: 71.6 uV at -25 deg) against the model's 62.6 uV at 22
  deg, and the bursts stayed (0.46 mV rms of carrier-period means besides the line): at ss_cold the
  20 kHz figure of a two-period window moves with the solver by more than the 3 dB the row allows,
  and whether the nanosecond edge jitter is the circuit's or the solver's is not separated (a third
  step, or reltol, was not run). Left open in signoff/pending with the bench's figure.

### PSRR at code 168 (R2-4): the bridge's dead time at a DC load current
With the psrr bench holding code 168 (commit cd7e89b) the model read 62.31 dB against the
transistors' 54.11 dB at tt (8.20 dB; build/signoff/upsr-psrr0-tt, commit 6c1e739's tree), and
7-8 dB at the other corners in the run that found it. The cause is not the trim DAC's unit current
(section "psrr at a 3-sigma trim code"): the output sits at 31 mV, so the two halves' duties differ
by 0.6 % and about 3.9 mA of DC flows in the load; PVDD's ripple acts on that offset at the bridge
and VDD's through the triangle's Vpp, and the two nearly cancel. Split by supply (scratch: the
bench's deck with one source quiet; for the model a copy of model/tb_achene.sv with the ripple on one
supply, on the same run's fitted parameters):

| 20 kHz part of OUTP - OUTN for 100 mV, tt | PVDD alone | VDD alone | both |
|---|---|---|---|
| transistors | 469 uV at 126 deg | 300 uV at -42 deg | 183 uV at 111 deg (bench 197 uV) |
| model, fits of commit 6c1e739 (COUT 30 pF, TDT fixed) | 306 at 126 | 238 at -47 | 77 at 102 |
| model, TDT_K -0.155 /V only | 348 at 125 | not run | 119 at 108 |
| model, TDT_K and COUT 10 pF | 460 at 120 | 275 at -54 | 193 at 111 |
| model, TDT_K and COUT 7.3 pF (fitted) | 534 at 117 | 305 at -54 | 240 at 105 |

- **Attempt 1 (not kept alone): the dead time's supply slope.** The non-overlap delay is a current
  from PVDD through a resistor: model_hbridge's deck at PVDD 4.9 / 5.0 / 5.1 V reads TDT 9.779 /
  9.624 / 9.481 ns at tt (-0.155 of it per volt; ss_cold -0.143, ss_hot -0.145, ff_cold -0.286).
  With a DC load current one edge of each half waits the dead time and the other does not, so its 20 kHz change is a differential
  error at the bridge. Fix: model/hbridge.sv's TDT_K, fitted by benches/model.py from the deck at
  -+0.1 V (model_fit.fit_supply_slope). Alone it took the model's PVDD part from 306 to 348 uV,
  the whole from 62.3 to 58.5 dB (scratch, 4.4 dB from the transistors). Its bench runs
  (build/signoff/upsr-psrr1-C) read the hbridge deck after attempt 2's runs had been added in a
  form that failed (their settings read vectors of the op plot after a transient): transistor
  figures only, 54.11 dB at tt and 55.72 dB at ss_cold.
- **Attempt 2: OUT's capacitance in the dead time.** COUT was the model's default, 30 pF, never
  fitted; it sets how far a small load current slews OUT while both switches are off, and so the
  area that the dead time takes from a pulse. At 0.3 A (the deck's edges) it does not show. New
  runs 5 and 6 of model_hbridge.sp at 4 mA: OUT slews linearly at 0.55 V/ns between 0.95 and 0.05
  of PVDD, 7.3 pF (7.1-7.6 pF over bands from 0.6-0.4 to 0.95-0.05; ss_cold 7.4, ss_hot 7.4,
  ff_cold 5.9 pF); fitted as HB_COUT (model_fit.fit_cout). With both, the psrr bench (`signoff sim
  signoff/achene.toml psrr --corner C --samples 0 -j 1 --out build/signoff/upsr-psrr2-C`, the tree
  of commit 1d58609, whose lo and hi hbridge decks still carried the slew runs, cut in that
  commit: the same TDT) reads

  | corner | transistors, psrr_db (out uV) | model, model_psrr_db (out uV) | model_error_db (limit 3) | small-signal, dB |
  |---|---|---|---|---|
  | tt | 54.11 (197.1) | 52.43 (239.1) | 1.68 | 62.78 |
  | ss_cold | 55.72 (163.6) | 53.89 (202.1) | 1.83 | 64.13 |
  | ss_hot | 55.40 (169.8) | 55.70 (164.1) | 0.30 | 65.23 |
  | ff_cold | 56.22 (154.6) | 54.16 (195.9) | 2.06 | 60.99 |

  Kept. The small-signal analysis (psrr_linear) leaves out the dead time, as it says, so it stays
  near the model's old figure. The stretch row psrr_model_stretch (60 dB, model, gates nothing) is
  missed now at tt and ss_cold: it was met only while the model missed the transistors' 54 dB.
  model_agreement is met at the four corners at code 168 (CPU of the model part 25-32 s against
  13-15 s: the hbridge deck runs three times). The model bench's THD+N at tt moved from 0.0202 to
  0.0186 % with COUT 7.3 pF, its decks took 29.4 CPU-seconds against 13.4 (signoff sim model,
  build/signoff/upsr-model2-tt, commit 1d58609); the other corners' model bench was not rerun.
- What is left: the model's PVDD part is 14 % over the transistors' (534 against 469 uV) and its
  VDD part 2 % (305 against 300): the transistor bridge's turn-off is not a step (OUT kicks to
  5.19 V before it slews) and the dead time's slope is fitted at 0.3 A, not at 4 mA; not separated.


## psrr at a 3-sigma trim code (R2-4)

The psrr bench holds the trim at code 168 (40 LSB above the middle: the 3-sigma raw offset of the
architecture's budget, 31 mV) instead of 128, in the transistor run (benches/run_hold.v's CODE,
built by the bench with `-Prun_hold.CODE=168`) and in the model's (int1's fit deck holds the same
code while it reads the trim DAC's supply path). Runs: `signoff sim signoff/achene.toml psrr
--corner C --samples 0 -j 1`, int1 extracted, every other block schematic.
- **The 3-sigma code costs about 12 dB of PSRR.** With the DAC's unit current from bias's IB7 (commit
  a7c5a59's tree): 52.58 dB at tt (64.26 at code 128 in the model's runs of commit f9f603f; the
  output's 20 kHz part 235 uV against 61 uV) and 52.91 dB at ss_cold (55.63 at code 128). With the
  unit current from `trimref` (the bandgap's VBG over a res_high_po, a scratch merge of that block):
  54.11 dB at tt (197 uV). The row (>= 50 dB) holds at both, with 2.6-4.1 dB left.
  With trimref merged (commit 6c1e739's tree) at the four corners: 54.11 (tt), 55.72 (ss_cold),
  55.40 (ss_hot) and 56.22 dB (ff_cold).
- **Cause: the output's 31 mV offset against the bridge's and the triangle's supplies, not the
  DAC's unit current.** A first reading put it on the unit current (0.5 % of it per 100 mV would
  give the 140-170 uV); measured, it moves 67 times less. Runs on commit 6c1e739's tree, int1
  extracted, signoff's headers and .spiceinit (scratch decks, not committed):
  - AC, 1 V on VDD at 20 kHz, bias, bgr, trimref and trimdac as in the top cell, the DAC's outputs
    on quiet sources at VDD/2, for 100 mV: VBG 0.0032 % (tt) / 0.0044 % (ss_cold), IOUT 0.0075 % /
    0.0076 % (trimref's row of the same figure: 0.0075 %), I(IOP) - I(ION) 10.7 / 10.5 pA at code
    128 and 36.0 / 44.6 pA at code 168 (38.6 / 45.5 pA with the DAC on an ideal 10 uA). The unit
    current's share at code 168 is 156 nA x 0.0075 % = 12 pA, 2.4 uV at the output.
  - The psrr bench's whole-driver deck at tt (build/signoff/upsr-psrr0-tt's deck, a 0 V probe in
    series with IBT): IOUT's 20 kHz part 1.13 nA of 10.0 uA (0.011 %), VBG's 89 uV (0.007 %). The
    output read 183 uV at 111 deg from the ripple (the bench itself, without the probe: 197 uV).
  - The same deck with the ripple on one supply (the other source quiet): PVDD alone 469 uV at 126
    deg, VDD alone 300 uV at -42 deg; they add (as vectors) to the 183 uV. At code 168 with no raw
    offset to cancel, the loop holds OUTP - OUTN at 31 mV (read: 31.4 mV), a duty difference of the
    two halves of 0.6 %: PVDD's ripple scales the bridge's output by it (0.62 mV for 100 mV) and
    VDD's scales the triangle's Vpp (2.02 % for 2 % of VDD, the feed-forward), which takes it back;
    the loop leaves about half (VDD) and three quarters (PVDD) of each at 20 kHz, and the two do
    not cancel.
  The 3-sigma code thus costs PSRR only because the bench holds it without the raw offset it is
  there to cancel: in a calibrated die the output sits near zero at any code, and what the code
  adds is the DAC's own difference current (36-45 pA for 100 mV at code 168 on the schematic,
  about 8 uV). Planting the raw offset that code 168 cancels (for example a 3-sigma OTA offset in
  int1) would make the bench read the die's case; not done here (the bench is R2-4's as reviewed).
- **No circuit change.** The finding asked for the unit current's 20 kHz rejection in trimref or
  bgr to be improved; both are 60-70 times below what the loss needs, so a filter or cascode
  there would not move psrr. The psrr row (>= 50 dB) holds: 54.11 dB at tt, 55.72 dB at ss_cold
  (signoff sim psrr, this tree, build/signoff/upsr-psrr1-C).
- **The model's part:** see "model", "PSRR at code 168".

## trim reference

`blocks/trimref.spice` (R2-4, DR8): the trim DAC's unit current as 2 VBG over RREF, five
res_high_po_2p85 units (Rfb's poly and width, l = 432.7 um, 247 k), made outside int1 and fed in at
IBD, so int1's drawn cell stays as it is. A pfet-input amplifier and a Miller-compensated nfet stage
drive a follower that holds RREF's top at VBG; the follower's current is the master of a wide-swing
cascoded pfet mirror whose 2x copy is IOUT (10.0 uA at tt). IB7 (10 uA) biases it and enables it,
so it is off with the bias block. Bench `trimref` (`benches/trimref.sp`): bias, bgr, trimref and
trimdac as wired in the top cell, the DAC's outputs held at VDD/2, a copy of Rfb at the same
temperature, the step ILSB x Rfb at codes 0 and 255 over -40..125 C (5 C steps and 27 C) and
4.5-5.5 V (0.1 V steps); the loop gain on a second instance of the core broken at the amplifier's
feedback gate; EN low; the start after EN. Figures from the schematic: `signoff sim
signoff/achene.toml trimref --corner C --samples 0 -j 1 --out build/signoff/tref-trimref-C`, commit
c705e13 (rerun on 1b01ecb for the plot's records, same figures); "scratch" marks hand-run decks on
signoff's headers and .spiceinit.

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| IOUT into the DAC (uA) | 10.003 | 9.044 | 8.292 | 11.992 |
| trim step ILSB x Rfb (mV) / span (mV, row 196-220) | 0.7814 / 199.26 | 0.7767 / 198.06 | 0.7811 / 199.17 | 0.7769 / 198.11 |
| step over -40..125 C, worst from 27 C (%, row 1.5) | 0.633 | 0.617 | 0.617 | 0.658 |
| step over 4.5-5.5 V, worst from 5.0 V (%, row 1.5) | 0.052 | 0.031 | 0.092 | 0.039 |
| loop gain at 1 Hz (dB) / unity gain (kHz) / phase margin (deg, row 60) | 99.2 / 779 / 85.9 | 102.8 / 549 / 86.2 | 94.2 / 606 / 84.3 | 101.2 / 1023 / 87.1 |
| VR - VBG (mV) | -0.043 | -0.030 | -0.085 | -0.022 |
| IOUT with EN low (nA, row 10) | 0.015 | 0.009 | 0.395 | 0.013 |
| start after EN, within 1 % (us, row 20) | 1.35 | 2.66 | 1.40 | 1.40 |
| IOUT's change for 100 mV of 20 kHz on VDD (%) | 0.0075 | 0.0076 | 0.016 | 0.032 |
| supply current with IOUT (uA) | 24.5 | 19.2 | 22.3 | 28.0 |
| bench run, wall span on a shared machine (s) | 36 | 44 | 39 | 32 |

ss_cold and ss_hot share the temperature sweep (same process, passives and supply). What is left of
the drift at tt (scratch split of the same sweep): VBG's bow (-0.39 % at -40 C from its 27 C value)
and the DAC's own ratio, span over IB, which rises 0.43 % from -40 to 125 C; RREF against Rfb's copy
moves no more than VBG. The constant-gm unit current that it replaces (IB7 straight into the DAC, the
same bench otherwise, scratch): step 0.562 / 0.776 / 0.986 / 1.131 mV at -40 / 25 / 85 / 125 C at
tt, x0.72 to x1.46 of its 25 C value (the review's x0.71 and x1.46).

Over signoff's five mismatch seeds at tt (`--samples 5`, commit c705e13): IOUT 9.79-10.29 uA, VR -
VBG -2.9 to +5.1 mV (sigma 3.3 mV, the amplifier's offset), the span 193.4-202.3 mV (sigma 3.5 mV:
VBG's and the amplifier's spread; seed 5 is under trim_span_output's 196 mV, a row judged at the
corners only), the temperature figure 0.45-0.93 % (sigma 0.20), supply 0.044-0.060 %, phase
margin 83.3-86.6 deg. The temperature figure grows with mismatch (scratch split of seeds 1 and 5):
the DAC's span over IB rises 0.77-0.81 % from -40 to 125 C on those seeds against 0.43 % nominal,
VBG's own curve barely changes. A plausible cause, not separated further: the DAC's 1:31 splitters
run in weak inversion, where a threshold mismatch scales the span by exp(dVth/(n VT)), a factor that
changes with temperature. Not judged over 20 seeds (signoff/pending: trim_temperature_seeds).

`doc/trimref.png`: `python3 scripts/plots.py trimref doc/trimref.png tt=build/signoff/tref-trimref-tt/spec/trimref/tt ...`
(each corner's run folder of the runs on 1b01ecb).

### The trim span in uA follows the poly, by design
With IOUT = 2 VBG/RREF the DAC's span in uA moves with the poly's corner and temperature, as Rfb
does: 0.83 to 1.20 times nominal at the corners, so the trimdac bench's span row (0.98-1.1 uA) could
not hold if that bench took its current from trimref, and no RREF would fix it (the window is 11 %
wide, the poly's corners +-14 %). What the row stands for, +-100 mV at int1's output, is ILSB x Rfb
x 255, which holds: 198.1-199.3 mV at the corners. So `trimdac` keeps its bench source of 10 uA
(trim_span, trim_step and trim_step_mismatch read the DAC's own ratio, unchanged: 0.996 uA at tt)
and the new row trim_span_output reads the span at the output with the DAC fed by trimref. RREF
(l = 432.7 um instead of Rfb's 437.7) sets IOUT to 10.0 uA at tt, so the DAC runs at its designed
current there.

### Failures met, with cause and fix
- **The first loop had no phase margin.** The amplifier's output drove an nfet that sank the
  mirror's master, and RREF took a 2x copy: a second gain stage (about 12: gm x 2 x 247 k) whose
  node, RREF's top, makes a second pole (247 k and about 0.5 pF: near 1.3 MHz, estimated). With 1 pF
  from the amplifier's output to VSS the loop crossed unity at 4.7 MHz with -12 deg (scratch, tt); by
  the same estimate about 190 pF would have put the crossing low enough. Fix: RREF's top held by a follower (no voltage gain of its own), driven by a two-stage
  amplifier with its Miller capacitor across the second stage: 84-87 deg at the corners.
- **Without a nulling resistor the Miller loop had 35-45 deg** (1 to 4 pF, scratch, tt): the
  right-half-plane zero gm/CC of a 15 uS stage sits near the crossing. Fix: RZ = 71 k (about 1/gm,
  68 k at tt) in series with 2 pF.
- **One weak diode for the cascode line left the master near triode.** A W/L = 1/8 pfet diode on
  an eighth of IB gave the mirror's lower devices 0.23 V at ss_cold and the cascodes 0.29 V at
  ss_hot, and IOUT moved 0.8 % with that diode's length at ss_cold (scratch): its overdrive grew with
  temperature and with IB's 1.8x, the mirror's did not. Fix: two stacked W/L = 8/1 diodes near weak
  inversion: 0.82-1.07 V and 0.40-0.45 V at the corners; with stacked diodes of W = 2, 4 or 8 um
  IOUT is the same within 0.01 %.
- **The temperature sweeps took 50 s each.** At 1 C steps every point re-evaluates every device's
  temperature parameters, and with the bandgap in the deck about a fifth of the points fell back
  to gmin stepping (more iterations: itl2 200 or 500 made it slower). Fix: one nested sweep, the
  code inside and the temperature outside (34 temperature changes for both codes), in 5 C steps plus
  27 C: 22 s.
- **A nested DC sweep skips a plot name** (dc1 then dc3), so the deck's references to earlier plots
  by name found nothing. Fix: scalars are carried as control variables, and the record reads the
  sweep's plot through $curplot.
- **signoff gave the bench no trimref_core**: it includes a cell's file only when the deck
  instantiates the cell by its own name. Fix: the DUT is `trimref` itself, as the top cell has it,
  and the loop is taken on a second instance of the core.
- **Scratch decks without signoff's .spiceinit** (ngbehavior hsa) gave other operating points and
  other mismatch draws (seed 5's VBG at -40 C 1.2375 against 1.2135 V): every scratch figure here is from a
  folder with that .spiceinit.

### In the driver
`cal` at tt (`signoff sim signoff/achene.toml cal --corner tt --samples 0 --at duty=0.5 -j 1 --out
build/signoff/tref-cal-tt`, commit c705e13, int1 extracted, every other block its schematic): every
row met, offset 0.017 mV, code 128, raw 0.057 mV, t_cal 311 us, pop 1.02 mV, idle current 1.224 mA
(about 30 uA above the 74c9b1d CI run's 1.19 mA); 217 CPU-seconds. `trim` on seeds 1-2 (`signoff sim
signoff/achene.toml trim --corner tt --samples 2 -j 1 --out build/signoff/tref-trim`, same commit):
offset 0.52 and 0.72 mV (limit 2), raw 6.58 and 14.40 mV, codes 110-120, t_cal 311 us; 262
CPU-seconds for both. The trim bench's seeds draw otherwise than before (trimref's devices come
before int1's in the deck), so these are new dies, not the earlier seeds 1 and 2. Not run with
trimref: tone, psrr, cal at the other corners, the crossings, the currents bench, an extraction of
trimref (not drawn).

### Calibrated at 27 C, held at 85 C (DR8, R2-4)
`make coldhot J=2` (`signoff sim signoff/coldhot.toml coldhot --corner tt --samples 3 -j 2 --out
build/signoff/coldhot`, commit 1b01ecb, int1 extracted, every other block its schematic): for each of
signoff's mismatch seeds 1-3 the whole driver calibrates at 27 C (cal's deck and figures, trtol 7 as
in CI), then runs from RUN with run_hold holding the code it found, at 27 C and at 85 C (trtol 1).
Offsets as cal's (loop mean over 10 whole carrier periods from 60 us after RUN), signed drift = hot
minus cold. Row cold_hot_offset (at most 2 mV) met on all three:

| seed | raw mV (code 128) | code | cal's offset mV | held at 27 C mV | held at 85 C mV | drift mV |
|---|---|---|---|---|---|---|
| 1 | 1.49 | 125 | 0.0015 | 0.098 | 0.213 | +0.116 |
| 2 | 10.02 | 114 | 0.401 | 0.358 | 1.067 | -0.709 |
| 3 | 13.81 | 147 | 0.153 | 0.116 | 0.176 | -0.060 |

The largest raw offset of the three seeds is 13.8 mV (seed 3), not the 30 mV of the review's case,
which is about 3 sigma: no seed of the three comes near it, and more seeds cost about 8 CPU-minutes
each (24.6 CPU-minutes for the three, 16.9 minutes of wall time on two cores). The held halves
agreed within 0.016 mV in every run (the bench's settle check, limit 0.1 mV). The held run at 27 C
reads within 0.04-0.10 mV of cal's own offset at 27 C (same code, trtol 1 against 7, from RUN
against after CAL).
- **The hot offset is the die's own drift, not the trim's.** Seed 2 held at code 128 (scratch, this
  bench's hold deck on seed 2's header at trtol 1): +10.666 mV at 27 C, +9.956 mV at 85 C, a drift of
  -0.710 mV; held at its code 114 the drift is -0.709 mV. So the trim's 14 codes moved by 0.001 mV
  from 27 to 85 C (the trimref bench's step at tt is +0.10 % at 85 C: 0.011 mV for 14 codes); with
  the constant-gm unit current, x1.27 at 85 C, they would have moved about 2.9 mV (scratch estimate
  from that bench's curve). What is left, 0.71 mV for 10.7 mV of raw offset on seed 2 but 0.06 mV
  for 13.8 mV on seed 3, depends on where a die's offset comes from; its source is not separated
  (candidates: int1's OTA offset, the bridge halves' width difference, the DAC's zero code). At the
  review's 30 mV such a die could drift about 2 mV, which the offset budget (0.45 mV for the trim's
  drift) does not hold: kept open in signoff/pending (review_cold_hot).
- Not run: DR8's own case (calibrate at -40 C, unmute at 125 C), the pop when a hot die unmutes
  (MUTE's re-trim is calctl's, tested in the logic bench), other corners.

When this branch meets pgood's, whose bandgap gains a port (RDY), the bgr instance lines of
blocks/achene.spice, benches/trim.sp and benches/trimref.sp take it.

## pgood

`blocks/pgood.spice` (UVLO, DVDD, bandgap ready, VCM window), bgr's new RDY flag, bench
`benches/pgood.sp` (doc/blocks.md, "pgood", for function and figures). "Scratch" marks decks run by
hand on the kit's combined models with the corner set by hand (tt, ss_cold, ss_hot, ff_cold and
ff_hot, the last a crossing); other figures are from `signoff sim signoff/achene.toml pgood --corner
C --samples 0 -j 1`, commit 9d04a8c, schematic, unless a commit is named.

### Failures met, with cause and fix
- **Against a sagging bandgap the UVLO read a 3 V supply as good.** The bandgap regulates only above
  3.5-3.9 V of VDD (its 1 % point; the master branch needs VDD - 3.6 V on VC); below it VBG sags to
  0.4-1.1 V at 2-3.5 V of VDD, and VDD x 0.29 exceeds it from 1 V up to 2.5-3.5 V (scratch 1 ms ramps
  of bgr alone at the five corners). A VBG-above-a-threshold check cannot tell 1.0 V (sagging, at
  125 C) from 1.18 V (a good part at -3 sigma) with a device threshold. Fix: a ready flag in bgr.
  Tried first: a replica of the output branch with 190 mV less headroom, read as "VBGR above VBG":
  no, the sag is the core's (VC at VSS, the loop open: VA - VB 10-70 mV, V1 0.4-1.2 V above D1), not
  the output branch's, and the replica stayed above VBG all the way down. Then V1 against D1 through
  one-size nfets with a mirror ratio of 8: at 125 C (ss and ff) RDY read ready from 2.9-3.2 V, where
  V1's overdrive on the long, narrow device did not beat eight times the reference current; with a
  ratio of 2 RDY comes at 3.67-3.84 V rising and goes at 3.60-3.80 V falling, VBG within 1-5 % there
  (scratch, five corners), and POK on a 0.6 ms supply ramp comes at 4.38-4.48 V (pok_rise_slow_v).
- **A switched precharge broke the operating point.** The first precharge was a pfet from VDD and
  an nfet to VSS through 2.7 k of poly, commanded by the window comparators: a bang-bang loop around
  the pin with no solution outside the window. A bench case with the precharge armed failed
  dynamic and true gmin and source stepping and fell back to a transient operating point (scratch,
  tt). Fix: vcmpre, a rectified transconductor whose current fades to zero at REF: a linear loop;
  every case converges (true gmin stepping for the whole bench, as the whole driver already needed
  before pgood: the EN-low point of the cal deck at tt takes true gmin stepping with and without it,
  scratch).
- **A settled latch flipped under microsecond steps.** The precharge was first armed until VCM
  entered the window (a NOR latch set by VOK, cleared while POK was low). With 0.3-2 us steps the
  latch flipped with no input moving and then hung at mid-rail (sq 2.52 V) for hundreds of us: an
  implicit step longer than the latch's regeneration time makes its metastable point attractive
  (scratch, tt; not at 20 ns steps; 0.2 pF on each side did not help). Fix: no latch; the precharge
  is off while calctl's BREN is high, so calctl's flops hold the state.
- **Hysteresis by a tap mux made the window comparators chatter.** Switching a comparator's input
  between taps 4 mV apart kicked the tap (600 k Thevenin) by more than the hysteresis; the lower
  comparator switched three times on a 0.1 mV/us ramp (scratch, tt). Fix: no hysteresis on the
  window: VCM crosses an edge once at the precharge's pace and settles 10 mV inside.
- **The trapezoidal rule rang on the pin.** 1 uF with 30 mOhm is a 30 ns time constant under 2 us
  steps; the ringing grew through the logic (scratch, tt). Fix: the bench runs Gear.
- **The bench crawled at ss_cold.** At KLU's pivot threshold 1e-2 (the header's) the run did not pass
  0.53 ms in 15 CPU-minutes once case C's bandgap came into regulation, while each case alone ran in
  seconds; at 1e-3 or with Sparse it passed. Device bypass halved the time at tt but gave a false
  operating point at ss_hot (VCM 0.68 V off, 57 mA) and missed edges at ss_cold. Fix: pivrel 1e-3,
  no bypass; and three cases instead of five (each case's edges cost every other case's devices a
  time point): 70 to 15 CPU-seconds a corner.
- **vcmpre settled 3.4-5.2 mV below its REF** (scratch DC sweeps at the five corners, after its
  mirrors' L went from 4 to 8 um; 5.1 mV at tt before). The rectifiers' copies sit at unequal drain
  voltages (MNA2 near VDD, MPC3 near VSS). Fix: REF is a tap 4 mV above VDD/2.
- **VBG moved 19 mV when DVDD went.** The DVDD comparator's tail moved by volts and its input gate
  kicked VBG, which also sets the bridge halves' gate-drive clamp. Fix: the comparators read VBG
  through 1 Mohm onto 2 pF: 6.0 mV at tt, 4.8-7.6 mV at the corners (vbg_kick_mv; 13 mV through
  100 k, scratch).
- **VOK dipped for 0.3 us as BREN rose.** vcmpre's tail switching kicked REF, whose neighbours are
  the window's taps (scratch, tt). Fix: 2 pF on REF. calctl no longer reads VOK then, but the row
  counts every edge.

- **Over 20 mismatch seeds at tt four more things showed** (`signoff sim signoff/achene.toml pgood
  --corner tt --samples 20`, commit 6bb34d6): (1) on three seeds the UVLO comparator switched three
  times at its falling edge: its flip kicked the bare tap (1 Mohm, a few hundred fF) back through the
  input gate; fix: 2 pF on the UVLO and DVDD taps. (2) The window's edges spread with a sigma of
  about 2 mV (inner edge down to 5.4 mV, outer up to 15.0 mV, against rows of 5 and 15): fix, the
  window's comparators got 512 um2 pairs and 128 um2 loads (pgood_cmpw); the UVLO and DVDD ones kept
  their 128 um2 pairs, since 512 um2 there kicked VBG by 20 mV instead of 7 when DVDD went. (3) On
  four seeds VOK dipped for a few us as BREN rose, with VCM 7 mV inside the window: vcmpre's tail,
  switched off by BREN, kicked REF and its neighbouring taps; fix, vcmpre's pair and rectifiers stay
  biased (about 16 uA) and BREN only ties the output gates to their rails. (4) On one seed (16) the
  operating point failed gmin and source stepping (case A, BREN high): the unbiased pair left
  vcmpre's inner nodes without a DC path; the same fix mends it (seed 16's case A converges with true
  gmin stepping, scratch).
- **With 2 pF on the tap the UVLO's output still bounced once at its falling edge on two of 20 seeds**
  (seeds 11 and 18, commit bcbd751): the divider's switch now moves the tap only as fast as its 2 us,
  and the comparator sat near its threshold meanwhile. Fix: a fast hysteresis inside the UVLO and
  DVDD comparators, about 36 nA into the first stage's output while the output is high (a few mV
  at the input). With 108 nA the UVLO's falling edge moved 50 mV lower at tt; the window's
  comparators, which never bounced, have none (with 108 nA there they stuck high). Seeds 11 and 18
  then switch once each (scratch). Also on seed 14 the bench's operating point, with case C at 0 V
  of supply, failed and fell back to a transient one that printed 0 uA for pgood's current: case C's
  supply now carries its corner's value for the operating point, and the bench prints no figure
  unless VBG and pgood's current there are those of a settled part.

### Tolerance and mismatch
The thresholds' 3-sigma tolerance is designed as 3.8 % (VBG's 1.25 % sigma dominating; divider
units of 297 um2 and comparator offsets add 0.05 % and 0.08 %): the rows hold the nominal thresholds
at every corner inside the spec's edges less that allowance (uvlo_rising 4.34 V, uvlo_falling
3.95 V, dvdd_rising 1.56 V). Over 20 seeds at tt (`signoff sim signoff/achene.toml pgood --corner tt
--samples 20 -j 1`, commit 9d04a8c, 412 CPU-seconds): UVLO rising 4.17-4.31 V (sigma 34 mV, 0.8 %:
the bench's three bandgaps draw their own seeds), falling 3.95-4.07 V, DVDD rising 1.47-1.53 V, the
window's edges 7.2-13.2 mV from VDD/2, VCM settled in 1.7-2.6 ms, POK 14-16 us after VBG, chatter 0
and a settled operating point on every seed. Not run: mismatch at the other corners.

### In the whole driver
- `cal` at tt (`signoff sim signoff/achene.toml cal --corner tt --samples 0 --at duty=0.5 -j 1`,
  commit 9d04a8c, int1 extracted): every row met, t_cal 311 us as before (POK and VOK are high at the
  EN-low operating point, so START still counts from EN), offset 0.003 mV, pop 0.36 mV, idle current
  1.253 mA, vcm_at_start 0.07 mV; 258 CPU-seconds.
- The EN-low operating point of the cal deck alone (scratch, int1's merged extraction, the header's
  KLU pivrel 1e-2, no bypass): converged by true gmin stepping, as before pgood, at the four corners
  and on seeds 1-8 at tt, with POK and VOK high at calctl's inputs and VCM within 3.2 mV of VDD/2
  (the precharge holds it at REF there, EN being low). Not run: tone, psrr and trim's 20 seeds with
  pgood in the top cell. trim's deck has no pgood, but its bandgap gained RDY: `signoff sim
  signoff/achene.toml trim --corner tt --samples 2 -j 2` (commit bd2e231, 229 CPU-seconds) met its
  rows, offset 0.41-0.49 mV on seeds 1-2 (0.52-0.72 mV before RDY in trimref's notes: the four added
  devices draw from the same seeds, so the other devices' draws are not those of that run).

### Open
- POK as calctl's asynchronous reset (R3-2) and the whole-driver power-up and supply-step runs
  (signoff/pending: pgood_reset, review_powerup, review_supply_step).
- Not run: crossings, extraction, noise.

## vcm

The pin's precharge is `blocks/vcmpre.spice` (its own cell; `vcm` is unchanged), figures in
doc/blocks.md, "pgood". From 0 V the 1 uF pin reaches VOK 1.8-2.9 ms after VDD (vcm_settle_ms),
against 100 ms from the divider. Off, the divider's 20 kHz attenuation is 21100-29800 (vcm_atten,
limit 1000) and the precharge's largest current with 100 mV of 20 kHz ripple on VDD 6-14 nA
(pre_ripple_ua), with VCM driven 20 mV either side 2-204 nA (pre_run_ua, the most at ss_hot). At
125 C its off leakage moves VCM's operating point by 1.0 mV (ss_hot, vcm_op_mv). Off it still draws
about 10 uA (its pair stays biased, design notes above); the idle current of `cal` at tt came to
1.253 mA (`signoff sim signoff/achene.toml cal --corner tt --samples 0 --at duty=0.5`, commit
9d04a8c, int1 extracted), 1.228 mA with the first cut of pgood and vcmpre (commit 6bb34d6): pgood
15 uA, vcmpre 10 uA and bgr's flag 0.65 uA are the static part; the rest of the difference between
runs was not separated.

## Run time: the clean-clone CI run of commit 7e92776

`.ci/run` on a clean clone in an empty HOME, eight cores, nothing else running for most of it (a
few block-current runs of `make currents` shared the cores for its first two minutes): exit 0 in
1825 s; achene SIGNOFF PASS (78 of 78 rows, 3 of 3 faults), int1 SIGNOFF PASS.
- **run_times misread the command benches with work folders of their own.** It took a bench's run
  folders to be the lowest folders that hold files; psrr's model part, the model bench and the flow
  now write into folders below their run's, so psrr read 12 runs and 1.1 minutes (its model's
  hbridge decks) instead of 4 runs and 37.8 minutes. Fix: a run is the folder directly below its
  bench, its span over every file below it (scripts/run_times.py, with a test of such a run).
- Against the run of commit 1587b05 on another machine of this kind (not the same machine, so a
  rough guide only; architecture, Revision 3, "Run time as a ratio"): tone 47.8 against 32.9 CPU-minutes, psrr 37.8 against
  18.9, cal 34.8 against 24.5, trim 36.7 against 32.7. psrr's model part takes about 1 minute a
  corner with its three hbridge decks; the whole-driver decks carry trimref, pgood and vcmpre.
- **The tone's overshoot at tt read 14.4 %** (4.8 % in the run of commit 74c9b1d; 2.0-5.2 % at the
  other corners here), with no change to the loop: the trtol-7 transient's carrier-period means
  wobble by about 0.1 V, which the third review (R3-4) answers with a step deck at trtol 1. Not
  separated here.
- A reading of the cal record at tt (doc/cal_tt.png): DONE at 311 us, code 128, the carrier-period
  mean of OUTP - OUTN at zero but for blips of about 2 mV at the unmute and in one SAR step, the
  trtol-7 limit cycle of the cal notes; int1's ramps halve step by step as the search closes.

## Whole driver: a 5.0 to 4.9 V supply step in RUN (second review, case 1)

One scratch run, not committed as a bench: the cal deck of the CI run of commit 7e92776 at tt (its
expanded deck with signoff's header, int1 extracted, every other block schematic, and its nodeset
file), with its `.control` changed to `stop when time = 340u`, `tran 5n 440u 0 50n`, `alter
@vsup[sin] = [ 4.9 0 20k 0 ]`, `resume`: the board's 5 V source steps to 4.9 V 29 us after DONE,
in RUN, through the board's 50 mOhm and decoupling. Read from its record:
- DONE stays at 1.800 V, RUN (run5) stays high (4.87-4.93 V, the new supply), calctl's POK input
  stays at 1.800 V: the UVLO (4.00-4.01 V falling) does not trip, and the driver goes on.
- calctl's VOK input falls to 0 V: VH follows the step at once and VCM, on its 1 uF through the
  100 k divider, does not, so VCM leaves the 10 mV window; calctl reads VOK only while it waits to
  start, so nothing happens, as designed.
- The output's carrier-period mean (4 periods) moves by up to 4.1 mV at 380 us and is back within
  0.1 mV of zero at 400-420 us; the VDD pin draws 0.96 mA after the step.
Not done: a bench or make target that runs it (the board's supply has no step of its own; the
run used ngspice's stop, alter and resume), the other corners, a slower step, and a pop figure
through the 20 kHz filter.

### A reviewer's reading of the CI run's tone and cal records (commit 7e92776, tt, int1 extracted)
From build/signoff/achene/spec/tone/tt/tone.dat and cal/tt/cal.dat of that run (read by a short
script over scripts/measure.py, after 80 us):
- The bridge outputs reach 1.11 V above PVDD and 0.92 V below PGND in the dead time at up to
  0.384 A of load current, the body diodes' forward drop, as the hbridge bench's excursion rows
  hold (switch_drain_voltage 60.8 % at ff_cold). PVDD dips 17 mV at the pin under the 0.5 W tone.
- The bridge common mode's carrier-period mean stays at 2.40-2.60 V (BD modulation around PVDD/2);
  the load draws 110 mA mean from PVDD, the analog 0.97 mA from VDD.
- In cal, VCM holds 2.4999 V throughout, and int1's output common mode 2.46-2.55 V against it.
Nothing outside its range; no failure met in this reading.
