// vcm: the mid-rail references (blocks/vcm.spice) as real numbers, with the board's VCM bypass.
//
// Ports (units):
//   vdd, vss  in  real  analog supply and ground (V)
//   vcm       out real  the VCM pin (V): K_VCM x (vdd - vss) through the divider's Thevenin
//                       resistance R_VCM into the off-chip bypass C_BYP (a first-order low-pass:
//                       the supply ripple's attenuation A = |1 + j w R_VCM C_BYP|, 12600 at 20 kHz
//                       with 100 k and 1 uF)
//   vh        out real  the unbypassed tap VH (V): K_VH x (vdd - vss) through TAU_VH (150 k against
//                       a few pF of gate load, a pole near 1 MHz)
// Both states advance by their exact exponential over the fixed step DT_NS.
`timescale 1ns / 1ps

module vcm #(
    parameter real K_VCM = 0.5,      // divider ratio of VCM
    parameter real K_VH = 0.5,       // divider ratio of VH
    parameter real R_VCM = 100.0e3,  // ohm, Thevenin resistance of the VCM divider (2 x 200 k)
    parameter real C_BYP = 1.0e-6,   // F, the board's bypass on the VCM pin
    parameter real TAU_VH = 150.0e-9,// s, VH's own pole
    parameter real VCM0 = 2.5,       // V, VCM at time 0 (the settled operating point)
    parameter real DT_NS = 5.0
) (
    input  real vdd,
    input  real vss,
    output real vcm,
    output real vh
);
  localparam real DT = DT_NS * 1.0e-9;
  real xc, xh, ec, eh;
  initial begin
    xc = VCM0;
    xh = VCM0;
    vcm = VCM0;
    vh = VCM0;
    ec = $exp(-DT / (R_VCM * C_BYP));
    eh = $exp(-DT / TAU_VH);
  end
  always #(DT_NS) begin
    xc = (vss + K_VCM * (vdd - vss)) + (xc - (vss + K_VCM * (vdd - vss))) * ec;
    xh = (vss + K_VH * (vdd - vss)) + (xh - (vss + K_VH * (vdd - vss))) * eh;
    vcm <= xc;
    vh <= xh;
  end
endmodule
