// calctl_cosim: calctl with one input vector and one output vector, the form that ngspice's
// d_cosim (Icarus, simulation="ivlng") connects in the whole-circuit benches.
//   in  = {vok, pok, sign, mute, en, clk}                       (d_cosim maps a vector MSB first)
//   out = {rst2, done, bren, run, rst1, trim[7:0]}
`timescale 1ns / 1ns

module calctl_cosim (
    input  logic [5:0]  in,
    output logic [12:0] out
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
      .done(out[11]),
      .rst2(out[12])
  );
endmodule
