// Known-answer bench of the model's calibration path (model/int1.sv, trimdac.sv, signcmp.sv):
// int1 in CAL (run low, bren high, inputs and feedback at vcm) released from reset with trim codes
// 128, 130 and 126; the ramp over 24 us must be idac x 24 us / C, signcmp must show its sign.
`timescale 1ns / 1ps
module model_cal_tb;
  real vdd = 5.0, vss = 0.0, vcm = 2.5;
  logic run = 0, bren = 1, rst = 1;
  logic [7:0] code = 8'd128;
  real op, on, idac;
  logic sign;
  int1 #(.VOS(0.0)) u1 (.vdd(vdd), .vss(vss), .inp(vcm), .inn(vcm), .vcm(vcm), .fbp(vcm), .fbn(vcm),
      .run(run), .bren(bren), .rst(rst), .code(code), .op(op), .on(on), .idac(idac));
  signcmp u2 (.inp(op), .inn(on), .run(run), .trk(rst), .out(sign));
  real v0, v1;
  integer k;
  initial begin
    for (k = 0; k < 3; k = k + 1) begin
      code = (k == 0) ? 8'd128 : (k == 1) ? 8'd130 : 8'd126;
      rst = 1;
      #4000;
      v0 = op - on;
      rst = 0;
      #24000;
      v1 = op - on;
      $display("code=%0d idac_A=%e reset_out_V=%e ramp_V=%e sign=%b", code, idac, v0, v1 - v0, sign);
    end
    $finish;
  end
endmodule
