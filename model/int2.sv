// int2: the inner integrator of the double-feedback loop (blocks/int2.spice) as real numbers.
//
// Ports (units; polarity as doc/blocks.md, "Differential integrator polarity"):
//   vdd, vss  in  real   analog supply and ground (V): output swing and the amplifier's PSR path
//   inp, inn  in  real   int1's outputs OP, ON (V), through R3 to SA and R4 to SB
//   vh        in  real   the unbypassed mid-rail VH (V): the CMFB reference (the triangle's too)
//   fbp, fbn  in  real   the bridge outputs OUTP, OUTN (V), through Rfb4 to SB and Rfb3 to SA
//   rst       in  logic  RST: shorts C3 (ON-SA) and C4 (OP-SB)
//   op, on    out real   outputs (V), to the PWM comparators
//
// Half circuits with the thesis's branch mismatch ("Analysis and Design of Switching Amplifiers
// for Smartphones", section 3.3.1; here a3, b3, c3): R3 = (1-a3)R, R4 = (1+a3)R, Rfb3 = (1-b3)Rfb,
// Rfb4 = (1+b3)Rfb, C3 = (1-c3)C, C4 = (1+c3)C.
//   i_SA = (inp - SA)/R3 + (fbn - SA)/Rfb3,  i_SB = (inn - SB)/R4 + (fbp - SB)/Rfb4
//   q3 = C3 (on - SA), q4 = C4 (op - SB): dq/dt = -i (- q/(RRST C) in reset)
//   amplifier: tau_a dvd/dt = A0 (SA - SB + vos) - vd, tau_a = A0/(2 pi GBW), vos = VOS + PSR (vdd - VDD0)
//   CMFB holds (op + on)/2 at vh + CM_OFS; each output within [vss + VSAT, vdd - VSAT].
// Time base: as int1 (model/int1.sv): fixed step DT_NS, forward Euler for the charges, the
// amplifier's fast mode by its exact exponential, outputs by nonblocking assignment.
`timescale 1ns / 1ps

module int2 #(
    parameter real R = 200.0e3,     // ohm, R3 = R4 design value
    parameter real RFB = 200.0e3,   // ohm, Rfb3 = Rfb4 design value
    parameter real C = 33.0e-12,    // F, C3 = C4 design value
    parameter real A_MIS = 0.0,     // a3
    parameter real B_MIS = 0.0,     // b3
    parameter real C_MIS = 0.0,     // c3
    parameter real RRST = 3.0e3,    // ohm, reset switch
    parameter real A0 = 100.0,      // V/V, folded cascode's DC gain (gate loads only)
    parameter real GBW = 30.0e6,    // Hz
    parameter real VSAT = 0.5,      // V, output headroom to either rail
    parameter real VOS = 0.0,       // V, input-referred offset
    parameter real PSR = 0.0,       // V/V, input-referred differential change per volt of vdd
    parameter real VDD0 = 5.0,      // V
    parameter real CM_OFS = 0.0,    // V, output CM minus vh
    parameter real DT_NS = 5.0
) (
    input  real  vdd,
    input  real  vss,
    input  real  inp,
    input  real  inn,
    input  real  vh,
    input  real  fbp,
    input  real  fbn,
    input  logic rst,
    output real  op,
    output real  on
);
  localparam real PI = 3.14159265358979;
  localparam real R3 = (1.0 - A_MIS) * R;
  localparam real R4 = (1.0 + A_MIS) * R;
  localparam real RF3 = (1.0 - B_MIS) * RFB;
  localparam real RF4 = (1.0 + B_MIS) * RFB;
  localparam real C3 = (1.0 - C_MIS) * C;
  localparam real C4 = (1.0 + C_MIS) * C;
  localparam real DT = DT_NS * 1.0e-9;
  localparam real KA = (A0 + 1.0) / (A0 / (2.0 * PI * GBW));

  real q3, q4, vd, vsa, vsb, ia, ib, vt, vos, vmax, e3, e4, tr3, tr4, cm;

  initial begin
    q3 = 0.0;
    q4 = 0.0;
    vd = 0.0;
    op = 2.5;
    on = 2.5;
  end

  always #(DT_NS) begin
    if (rst === 1'b1 && (q3 != q3 || q4 != q4 || vd != vd)) begin
      q3 = 0.0; q4 = 0.0; vd = 0.0;
    end
    cm = vh + CM_OFS;
    vsa = (cm - vd / 2.0) - q3 / C3;
    vsb = (cm + vd / 2.0) - q4 / C4;
    ia = (inp - vsa) / R3 + (fbn - vsa) / RF3;
    ib = (inn - vsb) / R4 + (fbp - vsb) / RF4;
    if (rst === 1'b1) begin
      tr3 = RRST * C3; tr4 = RRST * C4;
      e3 = $exp(-DT / tr3); e4 = $exp(-DT / tr4);
      q3 = q3 * e3 - ia * tr3 * (1.0 - e3);
      q4 = q4 * e4 - ib * tr4 * (1.0 - e4);
    end else begin
      q3 = q3 - ia * DT;
      q4 = q4 - ib * DT;
    end
    vos = VOS + PSR * (vdd - VDD0);
    vt = A0 * (-q3 / C3 + q4 / C4 + vos) / (A0 + 1.0);
    vd = vt + (vd - vt) * $exp(-KA * DT);
    vmax = 2.0 * ((vdd - VSAT - cm) < (cm - vss - VSAT) ? (vdd - VSAT - cm) : (cm - vss - VSAT));
    if (vmax < 0.0) vmax = 0.0;
    if (vd > vmax) vd = vmax;
    if (vd < -vmax) vd = -vmax;
    op <= cm + vd / 2.0;
    on <= cm - vd / 2.0;
  end
endmodule
