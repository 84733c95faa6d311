// int1: the outer integrator of the double-feedback loop (blocks/int1.spice) as real numbers.
//
// Ports (units; polarity as doc/blocks.md, "Differential integrator polarity"):
//   vdd, vss  in  real       analog supply and ground (V): the output swing, and the amplifier's
//                            supply-to-differential path PSR
//   inp, inn  in  real       inputs (V), through the input T-switches and R1, R2
//   vcm       in  real       the bypassed mid-rail (V): the shunt legs' target and the CMFB reference
//   fbp, fbn  in  real       the bridge outputs OUTP, OUTN (V), through Rfb2 to SB and Rfb1 to SA
//   run       in  logic      RUN: series switches on (inputs connected), trim DAC's half cell off
//   bren      in  logic      bridge enabled: while high and RUN low, R1/R2's outer ends sit on vcm;
//                            while low (and RUN low) both legs are open and R1, R2 carry nothing
//   rst       in  logic      RST: reset switches short C1 (ON-SA) and C2 (OP-SB)
//   code      in  [7:0]      trim code into the trim DAC (128 = zero), HALF = not run
//   op, on    out real       outputs (V); op - on is the differential output
//   idac      out real       the trim DAC's I(IOP) - I(ION) (A), for benches to read
//
// Half circuits (thesis "Analysis and Design of Switching Amplifiers for Smartphones", section
// 3.3.1, with its branch mismatch): R1 = (1-a)R, R2 = (1+a)R, Rfb1 = (1-b)Rfb, Rfb2 = (1+b)Rfb,
// C1 = (1-c)C, C2 = (1+c)C; R1, Rfb1 and C1 meet at SA, R2, Rfb2 and C2 at SB.
//   i_SA = (xp - SA)/R1 + (fbn - SA)/Rfb1 + I_IOP      (xp: R1's outer end)
//   i_SB = (xn - SB)/R2 + (fbp - SB)/Rfb2 + I_ION
//   q1 = C1 (on - SA), q2 = C2 (op - SB):  dq1/dt = -i_SA - q1/(RRST C1) while rst, likewise q2
//   amplifier: one pole, tau_a = A0/(2 pi GBW):  tau_a dvd/dt = A0 (SA - SB + vos) - vd,  vd = op - on
//   vos = VOS + PSR (vdd - VDD0) + PSRD dvdd/dt: input-referred offset and supply-to-differential path
//   idac = the trim DAC's I(IOP) - I(ION) + DACG (vdd - VDD0) + DACC dvdd/dt: its supply path at
//   mid code (the difference of its two outputs' responses, zero for a symmetric netlist; the
//   model bench fits it, with PSR and PSRD, at 20 kHz on the netlist that signoff gives, int1's
//   extraction with its own small asymmetries)
//   CMFB holds (op + on)/2 at vcm; each output stays within [vss + VSAT, vdd - VSAT].
// With A0 large this is d(op - on)/dt = [(inp - inn)/R - (fbp - fbn)/Rfb + idac]/C.
// The trim DAC's common-mode part (on ION only) is not modelled: only the difference reaches
// the output.
//
// Time base: a fixed step DT_NS. The summing-node charges q1, q2 advance by forward Euler
// (their fastest time constant is C (R || Rfb) = 1.6 us, or RRST C = 0.12 us in reset, which is
// taken exactly by an exponential step); the amplifier's fast mode (-(A0+1)/tau_a, 2 pi GBW)
// advances by its exact exponential toward its quasi-static value, so any step is stable and a
// step of a few ns keeps the carrier ripple (4 us period) to well under a percent. Outputs are
// written with nonblocking assignments, so every block of the model reads the others' values of
// the previous step, whatever order the simulator wakes them in.
`timescale 1ns / 1ps

module int1 #(
    parameter real R = 50.0e3,       // ohm, R1 = R2 design value
    parameter real RFB = 200.0e3,    // ohm, Rfb1 = Rfb2 design value
    parameter real C = 40.0e-12,     // F, C1 = C2 design value
    parameter real A_MIS = 0.0,      // a: R branch mismatch, fraction
    parameter real B_MIS = 0.0,      // b: Rfb branch mismatch, fraction
    parameter real C_MIS = 0.0,      // c: C branch mismatch, fraction
    parameter real RSW = 100.0,      // ohm, input series switch (the T-switch's series leg)
    parameter real RSH = 1.5e3,      // ohm, input shunt leg to vcm (CAL: R1 + RSH, not R1 + RSW)
    parameter real RRST = 3.0e3,     // ohm, reset switch
    parameter real A0 = 1.0e4,       // V/V, amplifier DC gain loaded by int2 (ota2s: 74-83 dB)
    parameter real GBW = 20.0e6,     // Hz, amplifier unity-gain frequency
    parameter real VSAT = 0.5,       // V, output headroom to either rail
    parameter real VOS = 0.0,        // V, amplifier input-referred offset (+ moves op - on up)
    parameter real PSR = 0.0,        // V/V, input-referred differential change per volt of vdd
    parameter real PSRD = 0.0,       // V/(V/s), the same per rate of change of vdd (its phase at 20 kHz)
    parameter real VDD0 = 5.0,       // V, supply at which VOS holds
    // the trim DAC's parameters (model/trimdac.sv)
    parameter real ILSB = 1.0e-6 / 256.0,
    parameter real E0 = 0.0, parameter real E1 = 0.0, parameter real E2 = 0.0,
    parameter real E3 = 0.0, parameter real E4 = 0.0, parameter real E5 = 0.0,
    parameter real E6 = 0.0, parameter real E7 = 0.0,
    parameter real EF = 0.0, parameter real EH = 0.0,
    parameter real DAC_PSR = 0.0,
    parameter real DACG = 0.0,       // A/V, the trim DAC's difference current per volt of vdd at mid code
    parameter real DACC = 0.0,       // A/(V/s), the same per rate of change of vdd
    parameter real DT_NS = 5.0       // ns, the model's time step
) (
    input  real        vdd,
    input  real        vss,
    input  real        inp,
    input  real        inn,
    input  real        vcm,
    input  real        fbp,
    input  real        fbn,
    input  logic       run,
    input  logic       bren,
    input  logic       rst,
    input  logic [7:0] code,
    output real        op,
    output real        on,
    output real        idac
);
  localparam real PI = 3.14159265358979;
  localparam real R1 = (1.0 - A_MIS) * R;
  localparam real R2 = (1.0 + A_MIS) * R;
  localparam real RF1 = (1.0 - B_MIS) * RFB;
  localparam real RF2 = (1.0 + B_MIS) * RFB;
  localparam real C1 = (1.0 - C_MIS) * C;
  localparam real C2 = (1.0 + C_MIS) * C;
  localparam real DT = DT_NS * 1.0e-9;
  localparam real TAU_A = A0 / (2.0 * PI * GBW);
  // the amplifier's fast mode over one step
  localparam real KA = (A0 + 1.0) / TAU_A;

  real q1, q2, vd, vsa, vsb, ia, ib, xa, xb, ga, gb, vt, vos, vmax, e1, e2, tr1, tr2;
  real idac_w, idac_s, vdd_prev, dvdt;
  logic first;

  trimdac #(
      .ILSB(ILSB), .E0(E0), .E1(E1), .E2(E2), .E3(E3), .E4(E4), .E5(E5), .E6(E6), .E7(E7),
      .EF(EF), .EH(EH), .PSR_FRAC(DAC_PSR), .VDD0(VDD0)
  ) u_dac (
      .vdd(vdd), .code(code), .half(~run), .idiff(idac_w)
  );

  initial begin
    q1 = 0.0;
    q2 = 0.0;
    vd = 0.0;
    op = 2.5;
    on = 2.5;
    idac = 0.0;
    first = 1'b1;
    vdd_prev = 0.0;
  end

  always #(DT_NS) begin
    // an unknown input (NaN: an unknown code, an unset supply) leaves the states unknown until
    // the reset switches close, which clear them as the circuit's would
    if (rst === 1'b1 && (q1 != q1 || q2 != q2 || vd != vd)) begin
      q1 = 0.0; q2 = 0.0; vd = 0.0;
    end
    // the supply's rate of change over the last step (zero at the first step)
    dvdt = first ? 0.0 : (vdd - vdd_prev) / DT;
    vdd_prev = vdd;
    first = 1'b0;
    idac_s = idac_w + DACG * (vdd - VDD0) + DACC * dvdt;
    // summing nodes from the charges and the outputs of the last step
    vsa = (vcm - vd / 2.0) - q1 / C1;
    vsb = (vcm + vd / 2.0) - q2 / C2;
    // R1/R2's outer ends: series switch (RUN), shunt to vcm (BREN and not RUN), or open
    if (run === 1'b1) begin
      xa = inp; xb = inn; ga = 1.0 / (R1 + RSW); gb = 1.0 / (R2 + RSW);
    end else if (bren === 1'b1) begin
      xa = vcm; xb = vcm; ga = 1.0 / (R1 + RSH); gb = 1.0 / (R2 + RSH);
    end else begin
      xa = vcm; xb = vcm; ga = 0.0; gb = 0.0;
    end
    // currents into SA and SB; the DAC's difference split as +idac/2 into SA, -idac/2 into SB
    ia = (xa - vsa) * ga + (fbn - vsa) / RF1 + idac_s / 2.0;
    ib = (xb - vsb) * gb + (fbp - vsb) / RF2 - idac_s / 2.0;
    if (rst === 1'b1) begin
      // q' = -i - q/tau: exact over the step for constant i
      tr1 = RRST * C1; tr2 = RRST * C2;
      e1 = $exp(-DT / tr1); e2 = $exp(-DT / tr2);
      q1 = q1 * e1 - ia * tr1 * (1.0 - e1);
      q2 = q2 * e2 - ib * tr2 * (1.0 - e2);
    end else begin
      q1 = q1 - ia * DT;
      q2 = q2 - ib * DT;
    end
    // amplifier: vd relaxes toward its quasi-static value A0 x/(A0+1), x = SA - SB + vos with the
    // vd dependence taken out (SA - SB = -vd - q1/C1 + q2/C2)
    vos = VOS + PSR * (vdd - VDD0) + PSRD * dvdt;
    vt = A0 * (-q1 / C1 + q2 / C2 + vos) / (A0 + 1.0);
    vd = vt + (vd - vt) * $exp(-KA * DT);
    // output swing: each side within VSAT of its rail, around the CM at vcm
    vmax = 2.0 * ((vdd - VSAT - vcm) < (vcm - vss - VSAT) ? (vdd - VSAT - vcm) : (vcm - vss - VSAT));
    if (vmax < 0.0) vmax = 0.0;
    if (vd > vmax) vd = vmax;
    if (vd < -vmax) vd = -vmax;
    op <= vcm + vd / 2.0;
    on <= vcm - vd / 2.0;
    idac <= idac_s;
  end
endmodule
