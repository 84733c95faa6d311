// calctl_cosim: calctl with one input vector and one output vector, the form that ngspice's
// d_cosim (Icarus, simulation="ivlng") connects in the whole-circuit benches.
//   in  = {vok, pok, sign, mute, en, clk}                       (d_cosim maps a vector MSB first)
//   out = {rst2, done, stb, bren, run, rst1, trim[7:0]}
`timescale 1ns / 1ps

module calctl_cosim (
    input  logic [5:0]  in,
    output logic [13:0] out
);
  calctl u_calctl (
      .clk (in[0]),
      .en  (in[1]),
      .mute(in[2]),
      .sign(in[3]),
      .pok (in[4]),
      .vok (in[5]),
      .trim(out[7:0]),
      .rst1(out[8]),
      .run (out[9]),
      .bren(out[10]),
      .stb (out[11]),
      .done(out[12]),
      .rst2(out[13])
  );
endmodule
