// hbridge: one half of the BTL bridge (blocks/hbridge.spice) as real numbers.
//
// Ports (units):
//   pvdd, pgnd  in  real   bridge supply and ground (V)
//   ina, inb    in  logic  comparator outputs: the half follows ina while sel is low, inb while high
//   sel         in  logic  RUN (the B half takes its own comparator)
//   en          in  logic  bridge enabled (BREN): low is a low request ahead of the non-overlap stage
//   iout        in  real   current out of OUT into the load (A), the load's value of the last step
//   out         out real   OUT (V), averaged over the last step
//
// Switching: a change of the request r = en & (sel ? inb : ina) at time te turns the conducting
// switch off at te + TOFF_NS (the mux, NAND and drivers) and the other on at te + TOFF_NS + TDT_NS
// (the current-starved non-overlap delay); a newer change cancels what an older one has not done
// yet. On: OUT = pvdd - RON_H iout (high side) or pgnd - RON_L iout (low side). Both off (dead
// time): the load current slews OUT's capacitance COUT, dv/dt = -iout/COUT, until a body diode
// clamps it at pgnd - VF or pvdd + VF; with a small current OUT stays where it was.
// Time base: the switch states change at exact event times (1 ps precision); the output is the
// exact mean of OUT over each step DT_NS, so the pulse areas that the integrators and the load
// see carry no step quantisation (the step only delays them by up to one step).
`timescale 1ns / 1ps

module hbridge #(
    parameter real RON_H = 0.35,    // ohm, high-side switch with its metal
    parameter real RON_L = 0.35,    // ohm, low-side switch with its metal
    parameter real TOFF_NS = 3.0,   // ns, request to the conducting switch off
    parameter real TDT_NS = 8.0,    // ns, dead time (both off)
    parameter real VF = 0.8,        // V, body diode drop at the load current
    parameter real COUT = 30.0e-12, // F, OUT's capacitance in the dead time
    parameter real DT_NS = 5.0
) (
    input  real  pvdd,
    input  real  pgnd,
    input  logic ina,
    input  logic inb,
    input  logic sel,
    input  logic en,
    input  real  iout,
    output real  out
);
  localparam integer LOW = 0, HIGH = 1, OFF = 2;
  integer st, gen;
  real v, t_last, acc;
  logic r;
  initial begin
    st = LOW;
    gen = 0;
    v = 0.0;
    t_last = 0.0;
    acc = 0.0;
    out = 0.0;
  end

  // OUT's mean over [t_last, t] in the present state, and OUT at t
  task automatic advance(input real t);
    real dt, vc, slope, tc;
    dt = (t - t_last) * 1.0e-9;
    if (dt > 0.0) begin
      if (st == HIGH) begin
        v = pvdd - RON_H * iout;
        acc = acc + v * dt;
      end else if (st == LOW) begin
        v = pgnd - RON_L * iout;
        acc = acc + v * dt;
      end else begin
        slope = -iout / COUT;
        vc = (slope < 0.0) ? pgnd - VF : pvdd + VF;
        if (slope == 0.0) acc = acc + v * dt;
        else begin
          tc = (vc - v) / slope;  // time to the clamp
          if (tc < 0.0) tc = 0.0;  // already beyond it: clamp at once
          if (tc >= dt) begin
            acc = acc + (v + 0.5 * slope * dt) * dt;
            v = v + slope * dt;
          end else begin
            acc = acc + (v + 0.5 * slope * tc) * tc + vc * (dt - tc);
            v = vc;
          end
        end
      end
    end
    t_last = t;
  endtask

  always_comb r = (en === 1'b1) && ((sel === 1'b1) ? (inb === 1'b1) : (ina === 1'b1));

  // one change of the request: its own frame (automatic), so overlapping changes keep their own
  // generation number and the newest one wins
  task automatic switch_to(input logic target, input integer g);
    #(TOFF_NS);
    if (g == gen && st != OFF && st != (target ? HIGH : LOW)) begin
      advance($realtime);
      st = OFF;
    end
    #(TDT_NS);
    if (g == gen && st != (target ? HIGH : LOW)) begin
      advance($realtime);
      st = target ? HIGH : LOW;
    end
  endtask

  always @(r) begin
    gen = gen + 1;
    fork
      switch_to(r, gen);
    join_none
  end

  always #(DT_NS) begin
    advance($realtime);
    out <= acc / (DT_NS * 1.0e-9);
    acc = 0.0;
  end
endmodule
