// signcmp: the correlated double sampling sign comparator (blocks/signcmp.spice) as real numbers.
//
// Ports (units):
//   inp, inn in  real   int1's outputs OP, ON (V)
//   run      in  logic  RUN: the comparator is biased off and OUT sits high (as the transistors do:
//                       O4 pulled low, so the buffered decision reads VDD)
//   trk      in  logic  track (int1's reset RST): while high the comparator follows inp - inn;
//                       as it falls it stores inp - inn (the CDS sample)
//   out      out logic  1 while inp - inn has risen since trk fell (after TPD_NS), 0 if it fell
//
// Equation: out = [ (inp - inn) - (inp - inn)|trk fell + VRES ] > 0, delayed by TPD_NS.
// VRES is what the double sampling leaves, input-referred (stage 2's switch charge and offset over
// stage 1's gain, and kT/C: about 0.1 mV in the architecture's offset budget); NOISE_V is an rms
// sample noise drawn at each trk fall (kT/C of the 1 pF sampling capacitors, about 64 uV a side),
// from SEED. While trk is high the stored value follows the input, so the difference is zero and
// out shows the sign of VRES alone: calctl reads out only at the end of the 6th integrate clock.
// The model samples its inputs every DT_NS (the comparator's own 20 ns decision filter is
// slower than that step); its decision therefore moves at most DT_NS after the input crosses.
`timescale 1ns / 1ps

module signcmp #(
    parameter real VRES = 0.0,     // V, residual input-referred offset after CDS
    parameter real NOISE_V = 0.0,  // V rms, sampling noise drawn at each trk fall
    parameter integer SEED = 1,
    parameter real TPD_NS = 30.0,  // ns, decision delay (stages and the 20 ns RC filter)
    parameter real DT_NS = 5.0     // ns, the model's sampling step
) (
    input  real  inp,
    input  real  inn,
    input  logic run,
    input  logic trk,
    output logic out
);
  real stored;
  real noise;
  integer seed_v;
  logic dec;
  initial begin
    stored = 0.0;
    noise = 0.0;
    seed_v = SEED;
    dec = 1'b0;
    out = 1'b0;
  end

  // the CDS sample, taken as trk falls
  always @(negedge trk) begin
    stored = inp - inn;
    if (NOISE_V > 0.0) noise = NOISE_V * $dist_normal(seed_v, 0, 1000) / 1000.0;
  end

  always #(DT_NS) begin
    if (trk === 1'b1) stored = inp - inn;
    dec = ((inp - inn) - stored + VRES + noise) > 0.0;
  end

  always @* begin
    if (run === 1'b1) out <= #(TPD_NS) 1'b1;
    else if (run === 1'b0) out <= #(TPD_NS) dec;
    else out <= #(TPD_NS) 1'bx;
  end
endmodule
