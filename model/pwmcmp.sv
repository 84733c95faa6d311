// pwmcmp: the PWM comparator (blocks/pwmcmp.spice) as real numbers.
//
// Ports (units):
//   inp, inn  in  real   int2's output (P or N side) and the triangle (V)
//   out       out logic  1 while inp - inn > VOS, TPD_R_NS after an upward crossing and TPD_F_NS
//                        after a downward one
//
// Edge timing: the inputs are sampled every DT_NS, and a crossing between two samples is placed by
// linear interpolation; the output edge is then scheduled at that time plus the delay, with the
// simulator's 1 ps precision. So the PWM edges are not quantised to the step: at the triangle's
// 1 V/us a 5 ns step would be 5 mV of input error, -46 dB of a 1 V signal, far above the 0.03 %
// THD+N that the model must resolve; interpolation leaves the curvature of the inputs within a
// step, under 1 uV here. The samples read at a step are the values that the other blocks wrote at
// the step before (nonblocking), so a crossing lies between 2 and 1 steps back: a delay under
// 2 x DT_NS would have to be scheduled in the past. Such an edge is placed at once and counted
// in late_edges, which a bench must read as a failure of its step size.
`timescale 1ns / 1ps

module pwmcmp #(
    parameter real VOS = 0.0,       // V, input-referred offset
    parameter real TPD_R_NS = 10.0, // ns, delay of the rising output edge
    parameter real TPD_F_NS = 10.0, // ns, delay of the falling output edge
    parameter real DT_NS = 5.0
) (
    input  real  inp,
    input  real  inn,
    output logic out
);
  real d, d_prev, f, tc, t_fire;
  integer late_edges;
  logic state;
  initial begin
    d_prev = 0.0;
    late_edges = 0;
    state = 1'b0;
    out = 1'b0;
  end
  always #(DT_NS) begin
    d = inp - inn - VOS;
    if ((d > 0.0) != state) begin
      // crossing between the previous sample (2 steps back) and this one (1 step back)
      f = (d_prev == d) ? 1.0 : d_prev / (d_prev - d);
      if (f < 0.0) f = 0.0;
      if (f > 1.0) f = 1.0;
      tc = $realtime - 2.0 * DT_NS + f * DT_NS;
      state = (d > 0.0);
      t_fire = tc + (state ? TPD_R_NS : TPD_F_NS) - $realtime;
      if (t_fire < 0.0) begin
        late_edges = late_edges + 1;
        t_fire = 0.0;
      end
      out <= #(t_fire) state;
    end
    d_prev = d;
  end
endmodule
