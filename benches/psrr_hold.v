// psrr_hold: bench stimulus for the psrr bench, in calctl's place (same d_cosim ports as
// rtl/calctl_cosim.sv). From EN on it holds calctl's RUN outputs with the trim code at 128, the
// code that calibration returns for a die without transistor mismatch (the psrr bench mismatches
// only the integrators' passives), so the bench reaches RUN without the 0.3 ms calibration.
//   in  = {vok, pok, sign, mute, en, clk}
//   out = {rst2, done, bren, run, rst1, trim[7:0]}
`timescale 1ns / 1ns

module psrr_hold (
    input  wire [5:0]  in,
    output wire [12:0] out
);
  wire en = in[1];
  assign out = {~en, en, en, en, ~en, 8'd128};
endmodule
