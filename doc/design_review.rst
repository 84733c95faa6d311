Design review table
===================

Every finding of the reviews of the plan, with its failing case, its severity, what the design does
about it, the test or run that answers it, and that test's result. Three rounds: the first review
of the plan (DR1-DR10), the second review's cases (1-4), and the review after the first cut
(R2-1 to R2-5). Open parts stand in ``signoff/pending``. Figures are from the schematic
(transistors, no layout yet) unless a row says otherwise; the run that made each is named in the
row ("CI run" is the clean-clone run that README.md names; "first-cut CI run" is the earlier run of
commit 1090507).

Severity: *high* breaks a binding row of the specification; *medium* breaks a project row or a
mode of operation; *low* costs margin or time.

First review (DR1-DR10)
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 24 20 22

   * - DR
     - finding and failing case
     - severity
     - fix in the design
     - test or run
     - result
   * - DR1
     - The triangle's common mode follows the supply ripple; fails ``psrr`` at every corner.
     - high
     - ``trigen`` integrates against the unbypassed tap VH; int2's CMFB refers to VH (``vcm`` makes
       VH).
     - ``psrr`` at every corner; project row "triangle CM minus int2 output CM <= 5 mV with 100 mV of
       20 kHz ripple".
     - psrr: see README's table (CI run). Tracking row triangle_tracking (from ``psrr``'s
       whole-driver run, ``signoff sim``, schematic): with session 4's ``trigen`` (PI servo,
       crossover 16-27 kHz) 3.52 mV at tt, 4.06 ss_cold, 4.03 ss_hot, 2.64 ff_cold, met (session 3's
       servo: 1.43 / 2.80 / 1.40 / 0.77 mV); PSRR 59.6-61.2 dB in the same runs.
   * - DR2
     - The PSRR budget did not add up; fails with 3-sigma branch mismatch.
     - high
     - Both networks built of equal 50 k units (Rfb = 4 units, R1 = 2 x 2 units), about 5000 um2
       a resistor.
     - ``psrr`` scales both networks to 3 sigma from 30-seed runs and prints a, b, c of each.
     - First-cut CI run, 3 sigma: a = 0.056 %, b = -0.060 %, c = 0.006 % (int1); a3 = 0.070 %,
       b3 = -0.059 %, c3 = 0.008 % (int2).
   * - DR3
     - int1 leaves reset holding its own offset; fails the 20-seed offset row.
     - high
     - ``signcmp`` stores int1's output at reset release and decides on the change (correlated
       double sampling).
     - ``cal`` (offset_mv); the 20-seed rows ``offset_mismatch`` and ``offset_untrimmed`` on the
       ``trim`` bench; ``signcmp`` bench.
     - ``signoff sim`` of ``trim`` at tt, 20 seeds (schematic): 0.006-0.573 mV after trim (limit
       2 mV), 0.57-18.7 mV before; met. First-cut CI run (whole driver, 20 seeds): at most 1.14 mV
       after trim; signcmp 0 wrong decisions.
   * - DR4
     - The SAR truncates; fails every calibration by up to one step.
     - high
     - A half-LSB cell is on during decisions (HALF = not RUN); the search clears a bit when the ramp
       rose.
     - ``trimdac`` bench (steps over all codes, 20 seeds); the logic bench with offsets at and
       between codes.
     - Largest step 1.003 LSB at the corners; 1.31 LSB over 20 seeds (CI run of commit 74c9b1d).
       Logic bench (``benches/logic.py``, calctl around the model's calibration path): every final
       code equals an independent reference search and the residual offset stays within half an
       LSB plus the DAC's step error, also with a 1.5 LSB step at mid code; 0 failures (``signoff
       sim logic``, commit e2daea0).
   * - DR5
     - Calibration drove the bridge from CLK; fails with CLK at 45 % or 55 % duty.
     - medium
     - In START, CAL and MUTED int2 is held in reset and the P-side ``pwmcmp`` drives both halves
       through each ``hbridge``'s selector.
     - ``cal`` at every corner; ``cal`` with CLK at 45 % and 55 % duty.
     - cal: see README's table. Duty runs built (session 3: rows cal_duty_offset, cal_duty_pop,
       triangle_cm_duty): they found ``trigen``'s integral servo unable to carry a 5 % duty error
       (the triangle 1.38 V off VH at 45 %, so the bridge never switched and cal's first figures
       read a vacuous zero; cal_post now fails such a run). ``trigen``'s servo redesigned as a PI
       loop (session 4 merge): the triangle's mean within 4.3 mV of VH at 45, 50 and 55 % duty at the
       four corners (``signoff sim trigen``, schematic); ``cal`` at 45 and 55 % duty at all four
       corners (``signoff sim cal``, schematic, 8 runs): offset at most 0.45 mV (ff_cold, 45 %), pop
       at most 1.21 mV, met.
   * - DR6
     - Calibration could run before VDD and VCM are valid; fails with EN tied high at power-up.
     - high
     - calctl waits for pok and vok and counts START from them; ``pgood`` (UVLO about 4.24 / 4.03 V,
       DVDD, the bandgap's ready flag, a 10 mV VCM window) drives them through ``lsdn``; ``vcmpre``
       precharges the VCM pin while calctl holds the bridge off.
     - ``pgood`` bench (power-up with the 1 uF pin, slow supply, UVLO and DVDD edges, window); the
       whole driver's power-up with EN high.
     - ``pgood`` met at the four corners (``signoff sim pgood``, schematic, 18 rows): UVLO 4.22-4.24 V
       rising, 4.00-4.01 V falling, VCM settled 1.8-2.9 ms after VDD. The whole-driver power-up is
       not run (pending: review_powerup).
   * - DR7
     - EN low could shoot through the bridge; fails when EN falls mid-pulse at ff_cold.
     - high
     - EN (bren) enters each ``hbridge`` as a low request ahead of its non-overlap stage.
     - ``hbridge`` bench: EN falling mid-pulse, 1 ns after an output edge and inside its dead time,
       at 0.4 A: peak PVDD current over a normal edge's at the same load current (R2), with the
       switches' own overlap current beside it.
     - Met (``signoff sim hbridge``, schematic, four corners): 0.999-1.003 against 1.1; overlap
       current at most 0.24 mA (first cut, over the load current: 1.34-1.47).
   * - DR8
     - The trim drifts with temperature and was kept across MUTE; fails calibrating cold and playing
       hot.
     - medium
     - MUTE falling re-runs the 8 steps (calctl); the unit current is 2 VBG over a res_high_po
       like Rfb's (``trimref``, case 2, R2-4).
     - Calibrate cold, measure offset and pop hot (project row).
     - In part: calibrated at 27 C and held at 85 C (``make coldhot``, row cold_hot_offset, outside
       CI), seeds 1-3 at tt: 0.18-1.07 mV against 2 mV, the trim's own drift about 0.001 mV; raw
       offsets only up to 13.8 mV, the die's own offset drift left (pending: review_cold_hot).
   * - DR9
     - The up-shifter was never checked at DVDD 1.62 V with VDD 5.5 V at ss, -40 C.
     - medium
     - ``lsup`` sized with the pull-down at least 3 x the pull-up at that crossing.
     - ``lsup`` bench at the four corners; the crossing in the crossings run, and a project row
       (level_shifters_dr9: ss_cold at VDD 5.5 V).
     - Levels met at the four corners (first-cut CI run) and at every crossing of ``make
       crossings`` (doc/crossings.md, schematic); level_shifters_dr9 met (signoff sim lsup).
   * - DR10
     - CI would take too long.
     - low
     - DAC bits as binary cells with ``m`` and ``mult``; tone reaches RUN through a bench module;
       KLU for the transient decks but ``cal``.
     - CI time and each bench's CPU-minutes in README.
     - See README's CPU table (CI run).

Second review (cases 1-4)
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 24 20 22

   * - case
     - finding and failing case
     - severity
     - fix in the design
     - test or run
     - result
   * - 1
     - A small supply step drops pgood in mid-chime: in RUN a legal VDD step moves VDD/2 at once while
       the bypassed VCM pin follows in about 100 ms, so a VCM-window check would stop the driver; the
       20 kHz ripple of the PSRR bench would trip it too.
     - medium
     - calctl reads the VCM window (vok) only while it waits to start; after that only undervoltage
       (pok) returns it to reset.
     - A 5.0 to 4.9 V step in RUN.
     - The logic and ``pgood`` are built (UVLO falling 4.00-4.01 V, so 4.9 V keeps POK high;
       ``vcmpre`` is off in RUN). One scratch run at tt (the CI run's cal deck of commit 7e92776 with
       the supply stepped at 340 us, schematic with int1 extracted): DONE, RUN and POK stay high, VOK
       falls and is not read, the output's mean moves up to 4.1 mV and settles; no bench or make
       target yet, other corners not run (pending: review_supply_step).
   * - 2
     - A constant-gm current cannot keep the trim over temperature: I x Rfb rises roughly with
       absolute temperature, so a trim set cold is worth about 1.7 times as much hot.
     - high
     - ``trimref``: 2 VBG over a res_high_po like Rfb's into int1's IBD (R2-4).
     - ``trimdac`` step at -40 and 125 C, 4.5 and 5.5 V; calibrate at 27 C, measure at 85 C.
     - Met at the four corners (``trimref`` bench, schematic): the step within 0.62-0.66 % over
       -40..125 C and 0.03-0.09 % over 4.5-5.5 V against 1.5 %; over 5 seeds 0.45-0.93 % (pending:
       trim_temperature_seeds); the cold-to-hot run under DR8.
   * - 3
     - START could time out while pgood holds the blocks off, so calibration would begin with bias and
       triangle unsettled.
     - medium
     - The bias follows EN alone (the EN pin through its level shifter); calctl counts its 16 start
       clocks only once pok and vok are both high.
     - Power-up with EN high and 20 mV of raw offset of each sign.
     - The logic and ``pgood`` are built; the whole-driver run is not (pending: review_powerup).
   * - 4
     - With EN low the feedback resistors pull VCM down: with the bridge held low and R1/R2 on VCM,
       each branch loads the VCM divider with 250 k to ground.
     - high
     - int1's input T-switches open both legs while the bridge is held low; every whole-circuit
       bench solves VCM from its operating point with EN low instead of presetting it.
     - Project row ``vcm_at_start`` (cal).
     - See README's project rows (CI run).

Review after the first cut (R2-1 to R2-5)
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 24 20 22

   * - R2
     - finding and failing case
     - severity
     - fix in the design
     - test or run
     - result
   * - R2-1
     - R3 < Rfb3 cannot mend the gain: A1 x Rfb3/R3 is bounded by gm1 x Rfb3, about 100; raising
       Rfb3 and tau1 shrinks CAL's ramp tenfold. Fails ``gain`` at tt.
     - high
     - int1's OTA is a two-stage amplifier (``ota2s``), loaded gain >= 60 dB at +-1.5 V a side.
     - ``int1`` prints ota_gain_db and ota_gain_swing_db (project rows); ``tone`` prints the gain at
       every corner.
     - Met (CI run): loaded gain 74.7-82.5 dB at the operating point and 73.7-80.9 dB at +-1.5 V a
       side over the four corners (ss_hot lowest); closed-loop gain 3.984-3.992, from 3.755-3.793
       with the folded cascode.
   * - R2-2
     - The short ``trim`` bench would miss the bridge's share of the offset (the halves' width
       difference in CAL), and without seeds the pop row cannot fail.
     - high
     - ``trim`` drives FBP/FBN from the two real ``hbridge`` halves; ``hbridge`` prints the halves'
       width difference over 20 seeds; ``cal`` keeps 5 seeds at tt.
     - ``trim`` (20 seeds), ``hbwidth`` (20 seeds), ``cal`` seeds.
     - ``trim`` built (``signoff sim`` at tt, 20 seeds, schematic): offset 0.006-0.573 mV with
       the halves in it. At trtol 7 their width difference is the transient's (up to 0.33 mV in
       CAL); one seed at trtol 1 read 0.005 mV (design notes, session 3). ``hbwidth`` met
       (``signoff sim``, schematic, 20 seeds at tt): 3 sigma 0.27 ns against 0.48 ns. ``cal`` on 5
       fixed seeds at tt (project rows cal_offset_seeds, cal_pop_seeds; ``signoff sim``,
       schematic): offset 0.16-0.75 mV, pop 1.25-3.42 mV.
   * - R2-3
     - The CPU budget did not close: CI would pass 120 minutes on a 2-core machine.
     - medium
     - KLU (``klu pivrel=1e-2``; ``cal`` at pivrel 1e-3); ``tone`` from RUN through a bench module
       (1.081 ms since session 4's trigen lets the bridge idle from EN); the 20 seeds in the short
       ``trim`` bench; session 3: ``cal``, ``tone`` and ``psrr`` in two passes, the operating
       point without device bypass and the transient with bypass from a nodeset of it (bypass from
       scratch gives a false state), and the tone's own looser tolerances; session 4: ``trim`` in
       two passes, int1's extraction merged (parallel identical devices as one with m).
     - README's CPU table from the clean-clone run.
     - Not met: CI is 443 CPU-minutes of run-folder spans in the CI run of commit 74c9b1d (eight
       cores partly shared with a crossings job; 323 in the run of f2fd191 before the bandgap and
       the gate-drive rails; README's table; pending: ci_budget); the longest run is the tone at
       ff_cold, 32.8 minutes (24.4 in the run of f2fd191).
   * - R2-4
     - A +-10 % trim tempco leaves several mV after a cold-to-hot change; ``psrr`` at code 128 misses
       the DAC's supply sensitivity.
     - high
     - A temperature-stable unit current from a bandgap over Rfb's poly (step 3); ``psrr`` at a
       3-sigma code.
     - ``trimdac`` over temperature and supply; calibrate at 27 C, measure at 85 C; ``psrr`` at code
       88 or 168.
     - Unit current built and met at the four corners (``trimref`` rows; pending:
       trim_temperature_seeds); cold-to-hot run under DR8. ``psrr`` holds code 168 in RUN (transistors
       and model, commit cd7e89b on): 54.1-56.2 dB at the four corners against 64.3 dB at code 128
       at tt (``signoff sim psrr``, commit 6c1e739's tree, schematic with int1 extracted), met. The loss
       is the 31 mV that the code holds at the output with no raw offset to cancel, against the
       bridge's and the triangle's supplies; the unit current moves 0.0075 % for 100 mV (design
       notes, psrr at a 3-sigma trim code).
   * - R2-5
     - A dead time from the bias current leaves the EN-low outputs undriven.
     - high
     - The dead-time current from an always-on PVDD resistor in each ``hbridge`` (a current into a
       gate-oxide capacitor), with a keeper behind the delay gated by its own detector.
     - Both outputs within 0.1 V of PGND at the EN-low operating point and after 10 ms (every
       corner); dead time 5-15 ns at every corner.
     - Met (``signoff sim hbridge``, schematic): outputs at most 11 nV from PGND; dead time
       5.93-12.19 ns over the corners and +-0.4 A.
   * - R2 (bridge excursion)
     - Architecture, Revision 2, "Bridge excursion": the devices' terminal voltages against the
       g5v0d10v5 ratings. With the drivers on PVDD the power gates see 5.5 V at 5.5 V of supply,
       and 0.11 V more against the drain end that acts as the source while 0.4 A flows backwards
       through an on switch: 5.62 V at ff_cold against the documented 5.5 V.
     - high
     - The last driver stages run from clamped rails (``gdrail`` in each ``hbridge``): VGH =
       min(PVDD, Vc), VGL = max(PGND, PVDD - Vc), Vc = 16.5/4 x the bandgap's VBG (5.07-5.10 V);
       at 4.5-5.0 V the pass devices sit fully on (no DC drop), and with VREF absent the rails fall
       back to PVDD and PGND (EN-low outputs still held).
     - ``hbridge`` at 1 ns-or-finer steps and +-0.4 A: excursion beyond each rail, drain use
       against 11 V, gate_max_v against 5.5 V (project rows), at the four corners; the crossings
       with 5.5 V (``make crossings``).
     - Met (``signoff sim hbridge``, schematic, with the real bgr): gate 4.63-5.24 V (5.24 at
       ff_cold, was 5.62); Ron at ss_hot 0.542 ohm, unchanged; drain use at most 60.8 %. Design
       notes, Session 5.
