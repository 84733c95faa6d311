// cal_tb: calctl's self-checking bench around the real-number model of the calibration path
// (benches/logic.py runs one case a simulation: +case=NAME; doc/design-notes.md, "calctl", has the
// test plan).
//
// Wiring as the top cell: calctl's trim drives int1's code (model/int1.sv, with the trim DAC
// model/trimdac.sv inside it, its half cell on while RUN is low), rst1 drives int1's RST and the
// sign comparator's track input (model/signcmp.sv, correlated double sampling on int1's OP, ON),
// run and bren drive int1's switches, signcmp's output is calctl's sign. int1's inputs sit at VCM.
// The offset to trim is set by the bench as a DC difference of the feedback inputs FBP - FBN (the
// bridge halves' pulse-width mismatch that the loop keeps), which int1 sees through Rfb alike in
// CAL and RUN: an offset of x LSB needs code 128 + x, whatever the switches do. The feedback
// inputs' common mode is VCM (CAL's in-phase halves, averaged). DAC bit errors come as parameters
// (benches/logic.py compiles a second copy with a 1.5 LSB step at mid code).
//
// Checks (every case; each prints CHECK lines, benches/logic.py sums the failures):
//   - invariants from the reset on: rst2 is the complement of run; run only with bren and done;
//     int1 released only with the bridge on; the trim code never moves while int1 integrates;
//     every release of int1 at a rising CLK edge, every return into reset during a calibration at
//     a falling one; no output unknown
//   - each calibration (architecture, "Sequence"): START of 16 clocks with the bridge on and int1
//     held, then step 0's reset clock; then exactly 8 steps, one release every 7 clocks, each
//     integrating 6 whole periods (low for 6.5 periods: released at a rising edge, back in reset at
//     the falling edge after the decision); DONE one step after the 8th release; from EN, DONE
//     within 350 us
//   - the final code against a reference successive approximation on the DAC's own equation with
//     the half cell, and in RUN the residual that int1's ramp shows within half an LSB plus the
//     DAC's largest step error (DR4)
`timescale 1ps / 1ps

module cal_tb;
  `include "checks.svh"

  // DAC errors (fractions of each cell's weight, as model/trimdac.sv); -P cal_tb.E7=... per build
  parameter real E0 = 0.0, E1 = 0.0, E2 = 0.0, E3 = 0.0, E4 = 0.0, E5 = 0.0, E6 = 0.0, E7 = 0.0;
  parameter real EF = 0.0, EH = 0.0;

  // the bench counts in ps (its timescale), prints in ns and us
  localparam time T = 4_000_000;          // CLK period (250 kHz)
  localparam real RFB = 200.0e3;          // int1's feedback resistors (model default)
  localparam real C = 40.0e-12;           // int1's capacitors (model default)
  localparam real ILSB = 1.0e-6 / 256.0;  // the DAC's LSB (model default)
  localparam real VCM = 2.5;
  localparam time T_CAL_MAX = 350_000_000;  // EN rising to DONE (architecture: limit 350 us)

  // ---- the circuit ----
  logic clk = 1'b0;
  logic en = 1'b0, mute = 1'b0, pok = 1'b1, vok = 1'b1;
  logic sign;
  logic [7:0] trim;
  logic rst1, run, rst2, bren, done;
  real vdd = 5.0, vss = 0.0, vcm = VCM;
  real fbp = VCM, fbn = VCM;
  real op, on, idac;
  wire [12:0] outs = {trim, rst1, run, rst2, bren, done};

  calctl dut (.clk, .en, .mute, .sign, .pok, .vok, .trim, .rst1, .run, .rst2, .bren, .done);

  // 10 ns model steps: a CAL ramp (24 us, a few mV) and the 30 ns comparator delay are far slower
  int1 #(.E0(E0), .E1(E1), .E2(E2), .E3(E3), .E4(E4), .E5(E5), .E6(E6), .E7(E7), .EF(EF), .EH(EH),
         .DT_NS(10.0)) u_int1 (
      .vdd(vdd), .vss(vss), .inp(vcm), .inn(vcm), .vcm(vcm), .fbp(fbp), .fbn(fbn),
      .run(run), .bren(bren), .rst(rst1), .code(trim), .op(op), .on(on), .idac(idac));

  signcmp #(.DT_NS(10.0)) u_cmp (.inp(op), .inn(on), .run(run), .trk(rst1), .out(sign));

  // ---- offsets and the reference search ----
  real offset_lsb = 0.0;                  // the offset to trim, in LSB: code 128 + offset_lsb nulls it
  task automatic set_offset(input real x);
    real dv;
    offset_lsb = x;
    dv = x * RFB * ILSB;                  // FBP - FBN
    fbp = VCM + dv / 2.0;
    fbn = VCM - dv / 2.0;
  endtask

  // the DAC's transfer in LSB, as model/trimdac.sv states it (half cell apart)
  function automatic real dac_lsb(input logic [7:0] c);
    real u;
    u = -128.0 * (1.0 + EF);
    if (c[0]) u += 1.0 * (1.0 + E0);
    if (c[1]) u += 2.0 * (1.0 + E1);
    if (c[2]) u += 4.0 * (1.0 + E2);
    if (c[3]) u += 8.0 * (1.0 + E3);
    if (c[4]) u += 16.0 * (1.0 + E4);
    if (c[5]) u += 32.0 * (1.0 + E5);
    if (c[6]) u += 64.0 * (1.0 + E6);
    if (c[7]) u += 128.0 * (1.0 + E7);
    return u;
  endfunction

  // successive approximation with the half cell on: a trial whose ramp rises (DAC above the offset
  // by more than the half cell) is too high and loses its bit
  function automatic logic [7:0] reference_code(input real x);
    logic [7:0] c;
    c = 8'd0;
    for (int k = 7; k >= 0; k--) begin
      c[k] = 1'b1;
      if (dac_lsb(c) - 0.5 * (1.0 + EH) - x > 0.0) c[k] = 1'b0;
    end
    return c;
  endfunction

  // the DAC's largest step between adjacent codes, in LSB
  function automatic real largest_step();
    real s, m;
    m = 0.0;
    for (int c = 0; c < 255; c++) begin
      s = dac_lsb(c + 1) - dac_lsb(c);
      if (s > m) m = s;
    end
    return m;
  endfunction

  // ---- CLK: a free-running half-period tick that toggles the clock only while clk_on ----
  bit clk_on = 1;
  always #(T / 2) if (clk_on) clk = ~clk;
  time last_rise = 0, last_fall = 0;
  int rises = 0;                           // rising edges since time zero
  always @(posedge clk) begin
    last_rise = $time;
    rises++;
  end
  always @(negedge clk) last_fall = $time;
  task automatic stop_clock();             // stopped low, a quarter period after a falling edge
    @(negedge clk);
    #(T / 4) clk_on = 0;
  endtask
  bit count_moves = 0;
  int moves = 0;
  always @(outs) if (count_moves) moves++;
  task automatic start_clock();
    clk_on = 1;
  endtask

  // ---- invariants, armed from the first reset ----
  localparam int NINV = 7;
  bit armed = 0;
  int inv_count[NINV];
  string inv_first[NINV];
  function automatic string inv_name(input int k);
    case (k)
      0: return "no_unknown_output";
      1: return "rst2_is_not_run";
      2: return "run_with_bren_and_done";
      3: return "release_with_bridge_on";
      4: return "trim_still_while_integrating";
      5: return "release_at_rising_edge";
      default: return "reset_at_falling_edge";
    endcase
  endfunction
  task automatic violation(input int k, input string detail);
    if (inv_count[k] == 0) inv_first[k] = $sformatf("%s at %0t ns", detail, $time / 1000);
    inv_count[k] += 1;
  endtask

  // read a picosecond after any output moves, when the time step has settled
  always @(outs) if (armed) begin
    #1;
    if ($isunknown(outs)) violation(0, $sformatf("outputs {trim,rst1,run,rst2,bren,done} = %b", outs));
    if (rst2 !== ~run) violation(1, $sformatf("run=%b rst2=%b", run, rst2));
    if (run === 1'b1 && (bren !== 1'b1 || done !== 1'b1))
      violation(2, $sformatf("run=%b bren=%b done=%b", run, bren, done));
    if (rst1 === 1'b0 && bren !== 1'b1) violation(3, "int1 released with the bridge off");
  end
  logic [7:0] trim_last;
  always @(trim) begin
    #1;
    if (armed && trim !== trim_last && rst1 !== 1'b1)
      violation(4, $sformatf("trim %0d -> %0d with rst1=%b", trim_last, trim, rst1));
    trim_last = trim;
  end
  bit in_cal = 0;                          // between a calibration's start and its DONE
  always @(negedge rst1) if (armed && $time != last_rise)
    violation(5, $sformatf("rst1 fell %0t ns after the rising edge", ($time - last_rise) / 1000));
  always @(posedge rst1) if (armed && in_cal && en === 1'b1 && pok === 1'b1 && $time != last_fall)
    violation(6, $sformatf("rst1 rose %0t ns after the falling edge", ($time - last_fall) / 1000));

  task automatic report_invariants();
    for (int k = 0; k < NINV; k++) begin
      if (inv_count[k] != 0) check(inv_name(k), 0, $sformatf("%0d times, first: %s", inv_count[k], inv_first[k]));
      else check(inv_name(k), armed, "held");
    end
  endtask

  // ---- a calibration's record: releases of int1 and its returns into reset ----
  time rel_t[0:31];
  time rst_t[0:31];
  int n_rel = 0, n_rst = 0;
  bit rec = 0;
  int rel_rises[0:31];                     // rising edges counted at each release
  always @(negedge rst1) if (rec && n_rel < 32) begin
    rel_t[n_rel] = $time;
    rel_rises[n_rel] = rises;
    n_rel++;
  end
  always @(posedge rst1) if (rec && n_rst < 32) begin rst_t[n_rst] = $time; n_rst++; end
  time bren_rise = 0;
  int bren_rise_n = 0;                     // rising edges counted at bren's rise
  always @(posedge bren) begin
    bren_rise = $time;
    bren_rise_n = rises;
  end

  // from now on: a calibration's record
  task automatic record_from_now();
    n_rel = 0;
    n_rst = 0;
    rec = 1;
    in_cal = 1;
  endtask

  // wait (bounded) for DONE to rise (first for it to fall, where `from_done`: a re-trim from
  // MUTED), then judge the record. with_start: a START of 16 clocks comes first (not in a re-trim);
  // with_timing: the steps' timing (not where CLK stopped mid-step). Returns DONE's rising edge
  // (0: no DONE).
  task automatic expect_calibration(input string tag, input int max_clocks, input bit from_done,
                                    input bit with_start, input bit with_timing, output time t_done);
    int n, nrel, j;
    bit ok, seen;
    string d;
    n = 0;
    seen = 0;
    if (from_done) begin
      while (done === 1'b1 && n < 5) begin
        @(posedge clk);
        #1 n++;
      end
      check({tag, "_done_falls"}, done === 1'b0, $sformatf("done=%b %0d clocks on", done, n));
      n = 0;
    end
    while (!seen && n < max_clocks) begin
      if (done === 1'b1) seen = 1;
      else begin
        @(posedge clk);
        #1 n++;
      end
    end
    rec = 0;
    in_cal = 0;
    // DONE's rising edge; DONE already high on entry (power-up) counts from this instant
    if (!seen) t_done = 0;
    else if (n == 0) t_done = $time;
    else t_done = last_rise;
    check({tag, "_done"}, seen, $sformatf("DONE after %0d clocks", n));
    if (!seen) return;
    // the releases before DONE (the release into RUN comes at DONE's edge and is not counted)
    nrel = n_rel;
    if (nrel > 0 && rel_t[nrel - 1] == t_done) nrel--;
    check({tag, "_8_steps"}, nrel == 8, $sformatf("%0d releases of int1 before DONE", nrel));
    if (nrel != 8) return;
    if (with_start) begin
      // 16 clocks of START, then step 0's reset clock: rising edges counted, CLK may stop in START
      check({tag, "_start_16_clocks"}, bren_rise <= rel_t[0] && rel_rises[0] - bren_rise_n == 17,
            $sformatf("bridge on for %0d rising edges before the first release (16 of START, 1 of reset)",
                      rel_rises[0] - bren_rise_n));
    end
    if (with_timing) begin
      ok = 1;
      d = "";
      for (int k = 0; k < 8; k++) begin
        if (k > 0 && rel_t[k] - rel_t[k - 1] != 7 * T) begin
          ok = 0;
          d = {d, $sformatf(" release %0d after %0.2f periods;", k, (rel_t[k] - rel_t[k - 1]) / (T * 1.0))};
        end
        // the first return into reset after this release
        j = 0;
        while (j < n_rst && rst_t[j] <= rel_t[k]) j++;
        if (j >= n_rst) begin
          ok = 0;
          d = {d, $sformatf(" step %0d never back in reset;", k)};
        end else if (rst_t[j] - rel_t[k] != 13 * T / 2) begin
          ok = 0;
          d = {d, $sformatf(" step %0d low for %0.2f periods;", k, (rst_t[j] - rel_t[k]) / (T * 1.0))};
        end
      end
      if (ok) d = "8 steps 7 periods apart, each low for 6.5 periods";
      check({tag, "_step_timing"}, ok, d);
      check({tag, "_done_after_last_step"}, t_done - rel_t[7] == 7 * T,
            $sformatf("DONE %0.2f periods after the 8th release", (t_done - rel_t[7]) / (T * 1.0)));
    end
  endtask

  // the code against the reference search, then (in RUN) the residual of int1's ramp
  task automatic expect_code(input string tag, input bit in_range);
    logic [7:0] ref_c;
    real v0, v1, res, bound, want, tol;
    ref_c = reference_code(offset_lsb);
    check({tag, "_code"}, trim === ref_c,
          $sformatf("trim %0d, reference %0d for an offset of %0.3f LSB", trim, ref_c, offset_lsb));
    if (run !== 1'b1) return;
    // int1 integrates the residual in RUN: 20 us of ramp from 2 us after the release
    #2_000_000 v0 = op - on;
    #20_000_000 v1 = op - on;
    res = (v1 - v0) / 20.0e-6 * C / ILSB;           // LSB
    want = dac_lsb(trim) - offset_lsb;
    // the model's own accuracy (finite gain, its time step): 0.02 LSB and 1 % of the residual
    tol = 0.02 + 0.01 * (want < 0.0 ? -want : want);
    check({tag, "_ramp_matches_code"}, (res - want) < tol && (want - res) < tol,
          $sformatf("residual %0.4f LSB from the ramp, %0.4f from the code", res, want));
    if (!in_range) return;
    bound = 0.5 + (largest_step() > 1.0 ? largest_step() - 1.0 : 0.0);
    check({tag, "_residual_dr4"}, res <= bound + 1e-3 && -res <= bound + 1e-3,
          $sformatf("residual %0.4f LSB (%0.3f mV at the output), bound %0.3f LSB", res,
                    res * RFB * ILSB * 1e3, bound));
  endtask

  // outputs of the reset mode (EN low or pok low): bridge off, int1 held, no RUN, no DONE
  task automatic expect_idle(input string tag, input bit trim_zero);
    check({tag, "_idle"}, bren === 1'b0 && run === 1'b0 && rst2 === 1'b1 && rst1 === 1'b1 && done === 1'b0 &&
                          (!trim_zero || trim === 8'd0),
          $sformatf("bren=%b run=%b rst1=%b rst2=%b done=%b trim=%0d", bren, run, rst1, rst2, done, trim));
  endtask

  task automatic expect_run(input string tag);
    check({tag, "_run"}, run === 1'b1 && bren === 1'b1 && rst1 === 1'b0 && done === 1'b1,
          $sformatf("run=%b bren=%b rst1=%b done=%b", run, bren, rst1, done));
  endtask

  task automatic expect_muted(input string tag);
    check({tag, "_muted"}, run === 1'b0 && bren === 1'b1 && rst1 === 1'b1 && done === 1'b1,
          $sformatf("run=%b bren=%b rst1=%b done=%b", run, bren, rst1, done));
  endtask

  // ---- stimulus ----
  task automatic clocks(input int n);
    repeat (n) @(posedge clk);
  endtask
  // between edges: a quarter period after the next rising edge
  task automatic after_rise();
    @(posedge clk);
    #(T / 4);
  endtask

  // EN from low (held over a rising edge, as the benches' operating point) to high, then a full
  // calibration: returns EN's rising time and DONE's
  task automatic enable(output time t_en);
    en = 1'b0;
    clocks(2);
    #(T / 4);
    armed = 1;
    record_from_now();
    en = 1'b1;
    t_en = $time;
  endtask

  task automatic calibrate(input string tag, input real x, input bit in_range);
    time t_en, t_done;
    set_offset(x);
    enable(t_en);
    expect_calibration(tag, 120, 0, 1, 1, t_done);
    if (t_done != 0) begin
      check({tag, "_t_cal"}, t_done - t_en <= T_CAL_MAX,
            $sformatf("DONE %0.1f us after EN", (t_done - t_en) / 1.0e6));
      expect_code(tag, in_range);
    end
  endtask

  // power-up with every register in a legal state of `s` (IDLE 0, START 1, CAL 2, MUTED 3, RUN 4)
  // and EN, pok, vok high: the registers are forced for 1 ps, then calctl runs on from them.
  // The names are calctl's own registers (rtl/calctl.sv); a change there changes this task.
  task power_up_in(input logic [2:0] s);   // static: force takes no automatic variables
    logic [7:0] code;
    logic [3:0] c, st;
    logic r, d, rel;
    code = 8'd0; c = 4'd0; st = 4'd0; r = 0; d = 0; rel = 0;
    if (s == 3'd1) c = 4'd7;                                              // START, 7 clocks in
    if (s == 3'd2) begin code = 8'b0111_0000; c = 4'd4; st = 4'd3; rel = 1; end  // CAL, step 3 integrating
    if (s == 3'd3) begin code = 8'h5a; d = 1; end                         // MUTED after a calibration
    if (s == 3'd4) begin code = 8'hc3; d = 1; r = 1; rel = 1; end         // RUN
    force dut.en_sync = 2'b11;
    force dut.mute_s = 2'b00;
    force dut.pok_s = 2'b11;
    force dut.vok_s = 2'b11;
    case (s)
      3'd1: force dut.state = dut.START;
      3'd2: force dut.state = dut.CAL;
      3'd3: force dut.state = dut.MUTED;
      3'd4: force dut.state = dut.RUN;
      default: force dut.state = dut.IDLE;
    endcase
    force dut.cnt = c;
    force dut.step = st;
    force dut.run = r;
    force dut.done = d;
    force dut.sign_q = 1'b0;
    force dut.rel_p = rel;
    force dut.rel_n = 1'b0;
    force dut.trim = code;
    #1;
    release dut.en_sync; release dut.mute_s; release dut.pok_s; release dut.vok_s;
    release dut.state; release dut.cnt; release dut.step; release dut.run; release dut.done;
    release dut.sign_q; release dut.rel_p; release dut.rel_n; release dut.trim;
  endtask

  // ---- the cases ----
  time t0, t1;
  logic [12:0] outs_held;
  logic [2:0] s;
  bit early;
  initial begin
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "cal_tb: no +case=NAME");
    clk_on = 1;

    // DR4: offsets at codes and between them, and beyond the range
    if (case_name == "code_128") calibrate("cal", 0.0, 1);
    else if (case_name == "code_165") calibrate("cal", 37.0, 1);
    else if (case_name == "code_91") calibrate("cal", -37.0, 1);
    else if (case_name == "code_255") calibrate("cal", 127.0, 1);
    else if (case_name == "code_0") calibrate("cal", -128.0, 1);
    else if (case_name == "between_165_3") calibrate("cal", 37.3, 1);
    else if (case_name == "between_91_7") calibrate("cal", -36.3, 1);
    else if (case_name == "between_128_45") calibrate("cal", 0.45, 1);
    else if (case_name == "between_128_55") calibrate("cal", 0.55, 1);
    else if (case_name == "between_0_4") calibrate("cal", -127.6, 1);
    else if (case_name == "beyond_top") calibrate("cal", 131.0, 0);
    else if (case_name == "beyond_bottom") calibrate("cal", -131.0, 0);
    // with the DAC build whose mid-code step is 1.5 LSB: offsets inside and beside that step
    else if (case_name == "step_inside") calibrate("cal", -0.4, 1);
    else if (case_name == "step_below") calibrate("cal", -1.3, 1);
    else if (case_name == "step_above") calibrate("cal", 0.9, 1);

    // EN: a second EN pulse after RUN calibrates again from the start
    else if (case_name == "en_again") begin
      calibrate("first", 20.0, 1);
      clocks(3);
      #(T / 4) en = 1'b0;
      #1 expect_idle("en_low", 1);
      set_offset(-50.0);
      calibrate("second", -50.0, 1);
    end

    // EN falling in START, in CAL and in RUN: at once to the reset mode, then a full calibration
    else if (case_name == "en_fall_start" || case_name == "en_fall_cal" || case_name == "en_fall_run") begin
      set_offset(12.0);
      enable(t0);
      if (case_name == "en_fall_start") clocks(12);
      if (case_name == "en_fall_cal") begin
        wait (n_rel == 4);
        #(3 * T);                          // step 3, mid-integration
      end
      if (case_name == "en_fall_run") begin
        wait (run === 1'b1);
        clocks(4);
      end
      #(T / 3) en = 1'b0;
      #1 expect_idle("en_fall", 1);
      clocks(3);
      expect_idle("en_low", 1);
      calibrate("after", 12.0, 1);
    end

    // pok falling in each state: back to the reset mode within 3 rising edges (2 of synchroniser),
    // trim held; pok rising again: a full START and calibration
    else if (case_name == "pok_fall_idle" || case_name == "pok_fall_start" || case_name == "pok_fall_cal" ||
             case_name == "pok_fall_muted" || case_name == "pok_fall_run") begin
      set_offset(-21.0);
      if (case_name == "pok_fall_idle") vok = 1'b0;   // EN high, waiting for VCM
      if (case_name == "pok_fall_muted") mute = 1'b1;
      enable(t0);
      if (case_name == "pok_fall_idle") clocks(10);
      if (case_name == "pok_fall_start") clocks(12);
      if (case_name == "pok_fall_cal") begin
        wait (n_rel == 5);
        #(2 * T);
      end
      if (case_name == "pok_fall_muted") begin
        wait (done === 1'b1);
        clocks(5);
      end
      if (case_name == "pok_fall_run") begin
        wait (run === 1'b1);
        clocks(4);
      end
      #(T / 3) pok = 1'b0;
      clocks(3);
      #1 expect_idle("pok_low", 0);
      clocks(5);
      expect_idle("pok_held_low", 0);
      set_offset(30.0);
      vok = 1'b1;
      mute = 1'b0;
      #(T / 3);
      record_from_now();
      pok = 1'b1;
      expect_calibration("after", 120, 0, 1, 1, t1);
      if (t1 != 0) expect_code("after", 1);
    end

    // vok late: EN high with VCM outside its window; nothing starts until vok, then 16 clocks
    else if (case_name == "vok_late") begin
      set_offset(5.0);
      vok = 1'b0;
      enable(t0);
      clocks(40);
      expect_idle("waiting", 1);
      check("no_release_before_vok", n_rel == 0, $sformatf("%0d releases before vok", n_rel));
      #(T / 3) vok = 1'b1;
      expect_calibration("after_vok", 120, 0, 1, 1, t1);
      if (t1 != 0) expect_code("after_vok", 1);
    end

    // vok falling after START has begun: read only while START waits, so calibration goes on
    else if (case_name == "vok_fall_cal") begin
      set_offset(-9.0);
      enable(t0);
      wait (n_rel == 2);
      #(T / 3) vok = 1'b0;
      expect_calibration("cal", 120, 0, 1, 1, t1);
      if (t1 != 0) expect_code("cal", 1);
      clocks(10);
      expect_run("stays");
    end

    // DR8: MUTE high through calibration holds MUTED (trim held, int1 in reset); the offset then
    // drifts, MUTE falls: DONE low, the 8 steps again on the new offset, then RUN
    else if (case_name == "mute_retrim") begin
      set_offset(40.0);
      mute = 1'b1;
      enable(t0);
      expect_calibration("first", 120, 0, 1, 1, t1);
      if (t1 != 0) expect_code("first", 1);
      clocks(20);
      expect_muted("held");
      check("held_code", trim === reference_code(40.0), $sformatf("trim %0d in MUTED", trim));
      set_offset(-17.3);
      clocks(5);
      #(T / 3);
      record_from_now();
      t0 = $time;
      mute = 1'b0;
      expect_calibration("retrim", 64, 1, 0, 1, t1);
      if (t1 != 0) begin
        // 8 steps (224 us), the final reset clock, 2 clocks of MUTE's synchroniser and the change
        // of state: 60 clocks, 240 us
        check("retrim_time", t1 - t0 <= 60 * T,
              $sformatf("DONE %0.1f us after MUTE fell (8 steps: 224 us)", (t1 - t0) / 1.0e6));
        expect_run("retrim");
        expect_code("retrim", 1);
      end
    end

    // MUTE rising in RUN: MUTED (no RUN, int1 in reset, DONE kept); falling: re-trim, then RUN
    else if (case_name == "mute_in_run") begin
      set_offset(3.0);
      enable(t0);
      expect_calibration("first", 120, 0, 1, 1, t1);
      clocks(10);
      #(T / 3) mute = 1'b1;
      clocks(4);                           // 2 of synchroniser, 1 to MUTED, int1 reset at the falling edge
      #1 expect_muted("muted");
      clocks(10);
      set_offset(8.0);
      #(T / 3);
      record_from_now();
      mute = 1'b0;
      expect_calibration("retrim", 64, 1, 0, 1, t1);
      if (t1 != 0) begin
        expect_run("retrim");
        expect_code("retrim", 1);
      end
    end

    // MUTE high for a while during CAL but low at its end: straight to RUN, no second search
    else if (case_name == "mute_pulse_in_cal") begin
      set_offset(-60.0);
      enable(t0);
      wait (n_rel == 3);
      #(T / 3) mute = 1'b1;
      #(5 * T) mute = 1'b0;
      expect_calibration("cal", 120, 0, 1, 1, t1);
      if (t1 != 0) begin
        #1 expect_run("cal");
        expect_code("cal", 1);
      end
    end

    // CLK stopped (low) for 100 us in START, mid-step in CAL, in MUTED and in RUN: no output moves
    // while it is stopped, and the sequence goes on when it starts again
    else if (case_name == "clk_stop_start" || case_name == "clk_stop_cal" || case_name == "clk_stop_muted" ||
             case_name == "clk_stop_run") begin
      set_offset(25.0);
      if (case_name == "clk_stop_muted") mute = 1'b1;
      enable(t0);
      if (case_name == "clk_stop_start") clocks(10);
      if (case_name == "clk_stop_cal") wait (n_rel == 6);
      if (case_name == "clk_stop_muted" || case_name == "clk_stop_run") begin
        wait (done === 1'b1);
        clocks(3);
      end
      stop_clock();
      outs_held = outs;
      moves = 0;
      count_moves = 1;
      #100_000_000 count_moves = 0;
      check("still_while_stopped", moves == 0 && outs === outs_held,
            $sformatf("%0d output changes in 100 us without CLK", moves));
      start_clock();
      if (case_name == "clk_stop_start" || case_name == "clk_stop_cal") begin
        expect_calibration("resumed", 120, 0, 1, case_name == "clk_stop_start", t1);
        if (t1 != 0) expect_code("resumed", 1);
      end else begin
        clocks(5);
        if (case_name == "clk_stop_run") expect_run("resumed");
        else expect_muted("resumed");
        check("resumed_code", trim === reference_code(25.0), $sformatf("trim %0d", trim));
      end
    end

    // R3-2: power-up with EN, pok and vok high and the registers in each legal state: no DONE and
    // no RUN without a full START and calibration, and then the right code
    else if (case_name == "powerup_idle" || case_name == "powerup_start" || case_name == "powerup_cal" ||
             case_name == "powerup_muted" || case_name == "powerup_run") begin
      s = 3'd0;
      if (case_name == "powerup_start") s = 3'd1;
      if (case_name == "powerup_cal") s = 3'd2;
      if (case_name == "powerup_muted") s = 3'd3;
      if (case_name == "powerup_run") s = 3'd4;
      set_offset(45.0);
      en = 1'b1;
      bren_rise = 0;
      record_from_now();
      power_up_in(s);
      #1 armed = 1;
      early = (done === 1'b1 || run === 1'b1);
      check("no_done_or_run_at_power_up", !early, $sformatf("done=%b run=%b at power-up", done, run));
      expect_calibration("first", 120, 0, 1, 1, t1);
      if (t1 != 0) expect_code("first", 1);
    end

    else $fatal(1, "cal_tb: unknown case %s", case_name);

    report_invariants();
    case_end();
  end

  // every run bounded by count: no case needs 400 clocks
  initial begin
    #(400 * T);
    $display("CASE %s TIMEOUT at %0t ns", case_name, $time / 1000);
    $fatal(1, "cal_tb: time-out");
  end
endmodule
