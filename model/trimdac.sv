// trimdac: the trim DAC of int1 (blocks/trimdac.spice) as real numbers.
//
// Ports (units):
//   vdd   in  real     analog supply (V); only its change from VDD0 enters, through PSR_FRAC
//   code  in  [7:0]    trim code, 128 = zero, B7 the MSB (calctl's trim)
//   half  in  logic    half-LSB cell on (int1 drives it with not RUN: on during calibration)
//   idiff out real     I(IOP) - I(ION) (A): the current into int1's summing node SA minus that into SB
//
// Equation (doc/blocks.md, trimdac):
//   idiff = ILSB * [ sum_k code[k] 2^k (1 + E_k) - 128 (1 + EF) - half (1 + EH)/2 ] * (1 + PSR_FRAC (vdd - VDD0))
// E_k is bit k's error as a fraction of its own weight (its cell's current error); EF the fixed
// mid-code cell's, which moves only the zero; EH the half cell's. With all errors zero the code
// 127 -> 128 step is 1 LSB; a 3-sigma carry of 1.5 LSB is, for example, E7 = +0.5/128 with the
// lower bits exact. PSR_FRAC is the fractional change of the whole transfer per volt of VDD.
// The DAC is combinational: its settling (tens of ns into the summing node) is far below the
// calibration's 24 us ramps and is left out.
`timescale 1ns / 1ps

module trimdac #(
    parameter real ILSB = 1.0e-6 / 256.0,  // A, one LSB (1 uA / 256 = 3.906 nA)
    parameter real E0 = 0.0, parameter real E1 = 0.0, parameter real E2 = 0.0,
    parameter real E3 = 0.0, parameter real E4 = 0.0, parameter real E5 = 0.0,
    parameter real E6 = 0.0, parameter real E7 = 0.0,
    parameter real EF = 0.0,        // fixed 128-unit cell, fraction
    parameter real EH = 0.0,        // half cell, fraction of its half LSB
    parameter real PSR_FRAC = 0.0,  // 1/V, fractional change of the transfer per volt of VDD
    parameter real VDD0 = 5.0       // V, supply at which the errors above hold
) (
    input  real        vdd,
    input  logic [7:0] code,
    input  logic       half,
    output real        idiff
);
  // a function of the inputs, continuously assigned, so the current holds from time 0
  function automatic real current(input logic [7:0] c, input logic h, input real v);
    real u;
    // an unknown code or half bit gives an unknown current (NaN), never a silent zero
    if ((^c === 1'bx) || (h !== 1'b0 && h !== 1'b1)) return 0.0 / 0.0;
    u = 0.0;
    if (c[0]) u = u + 1.0 * (1.0 + E0);
    if (c[1]) u = u + 2.0 * (1.0 + E1);
    if (c[2]) u = u + 4.0 * (1.0 + E2);
    if (c[3]) u = u + 8.0 * (1.0 + E3);
    if (c[4]) u = u + 16.0 * (1.0 + E4);
    if (c[5]) u = u + 32.0 * (1.0 + E5);
    if (c[6]) u = u + 64.0 * (1.0 + E6);
    if (c[7]) u = u + 128.0 * (1.0 + E7);
    u = u - 128.0 * (1.0 + EF);
    if (h) u = u - 0.5 * (1.0 + EH);
    return ILSB * u * (1.0 + PSR_FRAC * (v - VDD0));
  endfunction
  assign idiff = current(code, half, vdd);
endmodule
