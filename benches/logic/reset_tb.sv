// reset_tb: calctl's reset test in Icarus (benches/logic.py runs one case a simulation: +case=NAME).
//
// calctl starts from power-up with every register unknown (Icarus starts every variable at X; no
// register is preset). After a reset has been applied, no output (trim[7:0], rst1, run, rst2, bren,
// done) may carry X or Z for the rest of the run: through the reset, START, the 8 CAL steps and
// into RUN. The check is armed 1 ns (the timescale's resolution) after the reset is applied, that is
// after EN's falling edge (or pok's), or, where the reset is held from time zero and no edge occurs,
// 1 ns after the first rising CLK edge; from then it reads the outputs at that instant and at every
// change of any of them. Before that instant the outputs may be unknown (power-up).
//
// Cases (CLK 250 kHz, MUTE low, vok high; the sign input from an ideal comparator of the trim code
// against TARGET, so the search must end on TARGET):
//   en_fall_running    EN unknown at power-up, falls at 5.3 us between clock edges, rises 3 clocks later
//   en_fall_stopped    as above with CLK stopped (low) from power-up: the reset must act with no clock
//   en_fall_from_high  EN high from power-up (tied to DVDD), calctl clocked for 20 periods in an
//                      unknown state, then EN falls between edges for 3 clocks
//   en_low_from_zero   EN low from time zero (no falling edge): armed at the first rising CLK edge
//   pok_low_from_zero  EN high from power-up, pok low from time zero for 10 clocks (R3-2: pgood's
//                      "not good" while DVDD rises, as calctl's asynchronous reset): armed at the
//                      first rising CLK edge
//   pok_fall_from_high EN and pok high from power-up, clocked 20 periods, then pok low for 3 clocks
`timescale 1ns / 1ns

module reset_tb;
  `include "checks.svh"

  localparam time T = 4000;            // CLK period, ns
  localparam logic [7:0] TARGET = 8'd91;
  localparam int RUN_WITHIN = 120;     // clocks from the reset's release to RUN (2 + 16 + 57 + margin)

  logic clk = 1'b0;
  logic en, mute, sign, pok, vok;
  logic [7:0] trim;
  logic rst1, run, rst2, bren, done;

  calctl dut (.clk, .en, .mute, .sign, .pok, .vok, .trim, .rst1, .run, .rst2, .bren, .done);

  // the sign comparator stood in by an ideal one: the ramp rises when the trial code is above TARGET
  assign sign = (trim > TARGET);

  // CLK: held low while stopped, toggling every half period while running
  bit clk_on = 0;
  always begin
    wait (clk_on);
    #(T / 2) clk = ~clk;
  end

  // X/Z watch on every output from x_from on
  wire [12:0] outs = {trim, rst1, run, rst2, bren, done};
  time x_from = '1;
  bit x_seen = 0;
  time x_time;
  logic [12:0] x_value;
  task automatic x_look();
    if (!x_seen && $time >= x_from && $isunknown(outs)) begin
      x_seen = 1;
      x_time = $time;
      x_value = outs;
    end
  endtask
  always @(outs) x_look();
  task automatic arm(input time at);
    x_from = at;
    $display("CASE %s armed at %0t ns", case_name, at);
    #(at - $time) x_look();
  endtask

  task automatic first_rise_arm();
    @(posedge clk);
    arm($time + 1);
  endtask

  // after the reset's release: RUN within RUN_WITHIN clocks with DONE high and the code at TARGET,
  // then 5 more clocks; then the X/Z verdict
  task automatic finish_case();
    int n;
    string detail;
    n = 0;
    while (run !== 1'b1 && n < RUN_WITHIN) begin
      @(posedge clk);
      n++;
    end
    repeat (5) @(posedge clk);
    check("reaches_run", run === 1'b1 && done === 1'b1,
          $sformatf("run=%b done=%b after %0d clocks", run, done, n));
    check("code", trim === TARGET, $sformatf("trim=%0d, %0d expected", trim, TARGET));
    if (x_seen)
      detail = $sformatf("outputs {trim,rst1,run,rst2,bren,done}=%b at %0t ns (armed at %0t ns)",
                         x_value, x_time, x_from);
    else detail = $sformatf("none unknown from %0t ns to %0t ns", x_from, $time);
    check("no_x_after_reset", !x_seen && x_from != '1, detail);
    case_end();
  endtask

  initial begin
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "reset_tb: no +case=NAME");
    mute = 1'b0;
    vok = 1'b1;
    pok = 1'b1;
    if (case_name == "en_fall_running") begin
      clk_on = 1;
      #5300 en = 1'b0;
      arm($time + 1);
      repeat (3) @(posedge clk);
      #700 en = 1'b1;
      finish_case();
    end
    else if (case_name == "en_fall_stopped") begin
      #1000 en = 1'b0;
      arm($time + 1);
      #10000 clk_on = 1;
      repeat (3) @(posedge clk);
      #700 en = 1'b1;
      finish_case();
    end
    else if (case_name == "en_fall_from_high") begin
      en = 1'b1;
      clk_on = 1;
      repeat (20) @(posedge clk);
      #700 en = 1'b0;
      arm($time + 1);
      repeat (3) @(posedge clk);
      #700 en = 1'b1;
      finish_case();
    end
    else if (case_name == "en_low_from_zero") begin
      en = 1'b0;
      clk_on = 1;
      first_rise_arm();
      repeat (3) @(posedge clk);
      #700 en = 1'b1;
      finish_case();
    end
    else if (case_name == "pok_low_from_zero") begin
      en = 1'b1;
      pok = 1'b0;
      clk_on = 1;
      first_rise_arm();
      repeat (9) @(posedge clk);
      #700 pok = 1'b1;
      finish_case();
    end
    else if (case_name == "pok_fall_from_high") begin
      en = 1'b1;
      clk_on = 1;
      repeat (20) @(posedge clk);
      #700 pok = 1'b0;
      arm($time + 1);
      repeat (3) @(posedge clk);
      #700 pok = 1'b1;
      finish_case();
    end
    else $fatal(1, "reset_tb: unknown case %s", case_name);
  end

  // a bound on every run by count: no case needs 200 clocks
  initial begin
    #(200 * T);
    $display("CASE %s TIMEOUT at %0t ns", case_name, $time);
    $fatal(1, "reset_tb: time-out");
  end
endmodule
