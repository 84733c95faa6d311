// run_hold: bench stimulus in calctl's place for the benches that start in RUN (tone, psrr), with
// the same d_cosim ports as rtl/calctl_cosim.sv. From EN on it holds calctl's RUN outputs: both
// integrators released, the B half on its own comparator, inputs connected, DONE high, trim code
// 128. Code 128 is what calibration returns for a die without transistor mismatch, so the benches
// reach RUN without the 0.3 ms calibration, which is the cal bench's job. CODE sets another held
// code (iverilog -Prun_hold.CODE=N): psrr holds a 3-sigma code, so that the trim DAC's own supply
// sensitivity is in its figure (R2-4).
//   in  = {vok, pok, sign, mute, en, clk}
//   out = {rst2, done, bren, run, rst1, trim[7:0]}
// EN low gives calctl's IDLE outputs (integrators in reset, bridge off), with the trim held at 128.
`timescale 1ns / 1ns

module run_hold #(
    parameter logic [7:0] CODE = 8'd128
) (
    input  wire [5:0]  in,
    output wire [12:0] out
);
  wire en = in[1];
  assign out = {~en, en, en, en, ~en, CODE};
endmodule
