// calctl: power-up offset calibration and mode control of achene-bridge.
//
// Clocked by the 250 kHz carrier clock CLK (1.8 V domain). Sequence (architecture, "Sequence"):
//   IDLE   EN low or pok low: bridge held low (bren = 0), int1/int2 held in reset, trim at 0.
//   START  16 clocks counted from the cycle after the supply is good and VCM has settled (pok and
//          vok): bias, CMFB and triangle settle while both halves switch in phase at 50 %.
//   CAL    8 successive-approximation steps of 1 reset clock + 6 integrate clocks. int1 is released
//          at a rising CLK edge, and the sign comparator's output is strobed into sign_q at the
//          rising edge 6 whole periods later; int1 goes back into reset at the next falling edge,
//          where the trim code moves (clear the tried bit if the ramp rose, then try the next bit).
//   MUTED  while MUTE is high after calibration: as CAL, trim held, DONE high.
//   RUN    both integrators released at a rising edge, B half on its own comparator, inputs on.
// A falling MUTE in MUTED re-runs the 8 steps (DONE low meanwhile), then RUN; MUTE rising in RUN
// returns to MUTED. EN low, or pok low at any time, returns to IDLE. vok (VCM inside its window) is
// read only while START waits: a later VCM excursion (a slow supply step) does not stop the driver.
//
// rst1 must rise at a falling edge and fall at a rising one, so int1's reset is the XOR of two
// toggle flops, one on each edge: rel = rel_p ^ rel_n, glitch-free since only one flop moves at an
// edge.
`timescale 1ns / 1ns

module calctl (
    input  logic       clk,    // carrier clock, 250 kHz
    input  logic       en,     // enable, asynchronous, high = on
    input  logic       mute,   // high: stay muted after calibration
    input  logic       sign,   // sign comparator: 1 = int1's output rose during the step
    input  logic       pok,    // supply above its undervoltage threshold
    input  logic       vok,    // VCM inside its settled window
    output logic [7:0] trim,   // trim DAC code, 128 = zero
    output logic       rst1,   // int1 held in reset (also the sign comparator's track phase)
    output logic       run,    // RUN: int2 released, B half on its own comparator, inputs on
    output logic       rst2,   // int2 held in reset: the complement of run, from its flop
    output logic       bren,   // bridge enabled (low: both halves low)
    output logic       done    // trim code final
);
  localparam int START_CLOCKS = 16;
  localparam int STEP_CLOCKS = 7;  // 1 reset + 6 integrate

  typedef enum logic [2:0] {IDLE, START, CAL, MUTED, RUN} state_t;

  // Reset synchroniser: EN low resets at once, release is synchronous to the rising edge.
  logic [1:0] en_sync;
  logic rst_n;
  always_ff @(posedge clk or negedge en)
    if (!en) en_sync <= 2'b00;
    else en_sync <= {en_sync[0], 1'b1};
  assign rst_n = en_sync[1];

  // Level inputs synchronised to the rising edge.
  logic [1:0] mute_s, pok_s, vok_s;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      mute_s <= 2'b00;
      pok_s  <= 2'b00;
      vok_s  <= 2'b00;
    end else begin
      mute_s <= {mute_s[0], mute};
      pok_s  <= {pok_s[0], pok};
      vok_s  <= {vok_s[0], vok};
    end
  wire mute_q = mute_s[1];
  wire pok_q = pok_s[1];
  wire vok_q = vok_s[1];

  state_t state;
  logic [3:0] cnt;   // clock within START or within a CAL step
  logic [3:0] step;  // CAL step 0..7; 8 = the final reset clock that applies bit 0's decision
  logic rel_p, rel_n;
  logic sign_q;      // the sign comparator's decision, strobed at the step's last rising edge
  wire rel = rel_p ^ rel_n;  // int1 released
  wire last_clock = (cnt == STEP_CLOCKS - 1);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      cnt   <= '0;
      step  <= '0;
      run   <= 1'b0;
      sign_q <= 1'b0;
      done  <= 1'b0;
      rel_p <= 1'b0;
    end else if (!pok_q) begin
      state <= IDLE;
      cnt   <= '0;
      step  <= '0;
      run   <= 1'b0;
      done  <= 1'b0;
      rel_p <= rel_p ^ rel;  // back into reset; rel_n must not move, so equalise here
    end else begin
      case (state)
        IDLE: if (vok_q) begin
          state <= START;
          cnt   <= '0;
        end
        START:
        if (cnt == START_CLOCKS - 1) begin
          state <= CAL;
          cnt   <= '0;
          step  <= '0;
          done  <= 1'b0;
        end else cnt <= cnt + 1'b1;
        CAL: begin
          if (step == 4'd8) begin
            // Final reset clock: bit 0's decision is applied at this clock's falling edge.
            done <= 1'b1;
            if (mute_q) state <= MUTED;
            else begin
              state <= RUN;
              run   <= 1'b1;
              rel_p <= ~rel_p;  // release both integrators at this rising edge
            end
          end else if (cnt == 0) begin
            cnt   <= 4'd1;
            rel_p <= ~rel_p;  // release int1: integrate for 6 whole periods
          end else if (last_clock) begin
            cnt  <= '0;
            step <= step + 1'b1;
            sign_q <= sign;  // decide at this rising edge; int1 resets at the falling edge
          end else cnt <= cnt + 1'b1;
        end
        MUTED: begin
          done <= 1'b1;
          if (!mute_q) begin
            state <= CAL;
            cnt   <= '0;
            step  <= '0;
            done  <= 1'b0;
          end
        end
        RUN:
        if (mute_q) begin
          state <= MUTED;
          run   <= 1'b0;
        end
        default: state <= IDLE;
      endcase
    end

  // Falling-edge side: int1 goes into reset, the sign is read and the trim code moves.
  wire want_reset = (state == START) || (state == MUTED) || (state == IDLE) ||
                    (state == CAL && cnt == 0);
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      rel_n <= 1'b0;
      trim  <= 8'd0;
    end else begin
      if (rel && want_reset) rel_n <= ~rel_n;
      if (state == CAL && cnt == 0) begin
        if (step == 0) trim <= 8'b1000_0000;  // first trial: mid code
        else begin : sar
          // The ramp rose (sign = 1): this trial code was too high, so clear the tried bit.
          logic [7:0] next;
          next = trim;
          if (sign_q) next[4'd8-step] = 1'b0;
          if (step < 4'd8) next[4'd7-step] = 1'b1;  // try the next bit
          trim <= next;
        end
      end
    end

  assign rst1 = ~rel;
  assign rst2 = ~run;
  assign bren = (state != IDLE);
endmodule
