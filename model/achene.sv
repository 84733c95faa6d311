// achene: the real-number model of the whole driver, wired as the top cell (blocks/achene.spice).
//
// Ports (units):
//   vdd, vss, pvdd, pgnd  in  real   supplies (V)
//   inp, inn              in  real   inputs (V), common mode VCM (the board's sources follow vcm)
//   iload                 in  real   load current out of OUTP into the speaker and back into OUTN (A)
//   clk, en, mute         in  logic  250 kHz carrier clock, enable, mute (calctl's inputs)
//   outp, outn            out real   bridge outputs (V), each the mean over the last model step
//   vcm                   out real   the VCM pin (V), bypassed by the board's C_BYP (vcm block)
//   done                  out logic  trim code final
// RUN_HOLD = 1 replaces calctl by the hold that benches/run_hold.v is for the transistor benches:
// from EN on, RUN with the trim at TRIM_CODE (default 128); RUN_HOLD = 0 runs rtl/calctl.sv.
// Every block's parameters are passed down as `defines from the fit (model/params_default.svh, or the
// bench's own file first on the include path).
`timescale 1ns / 1ps
`include "params.svh"

module achene #(
    parameter integer RUN_HOLD = 1,
    parameter integer TRIM_CODE = 128
) (
    input  real  vdd,
    input  real  vss,
    input  real  pvdd,
    input  real  pgnd,
    input  real  inp,
    input  real  inn,
    input  real  iload,
    input  logic clk,
    input  logic en,
    input  logic mute,
    output real  outp,
    output real  outn,
    output real  vcm,
    output logic done
);
  real vh, o1p, o1n, o2p, o2n, vtri, idac;
  logic [7:0] trim;
  logic rst1, run, rst2, bren, sign, cmpp, cmpn;

  generate
    if (RUN_HOLD) begin : g_hold
      assign trim = TRIM_CODE[7:0];
      assign rst1 = ~en;
      assign run = en;
      assign rst2 = ~en;
      assign bren = en;
      assign done = en;
    end else begin : g_calctl
      calctl u_calctl (.clk(clk), .en(en), .mute(mute), .sign(sign), .pok(1'b1), .vok(1'b1),
                       .trim(trim), .rst1(rst1), .run(run), .rst2(rst2), .bren(bren), .done(done));
    end
  endgenerate

  vcm #(.K_VCM(`VCM_K), .K_VH(`VH_K), .R_VCM(`VCM_R), .C_BYP(`VCM_CBYP), .TAU_VH(`VH_TAU),
        .VCM0(`VCM_V0), .DT_NS(`DT_NS))
      u_vcm (.vdd(vdd), .vss(vss), .vcm(vcm), .vh(vh));

  int1 #(.R(`INT1_R), .RFB(`INT1_RFB), .C(`INT1_C), .A_MIS(`INT1_A), .B_MIS(`INT1_B), .C_MIS(`INT1_CM),
         .RSW(`INT1_RSW), .RSH(`INT1_RSH), .A0(`INT1_A0), .GBW(`INT1_GBW), .VSAT(`INT1_VSAT),
         .VOS(`INT1_VOS), .PSR(`INT1_PSR), .PSRD(`INT1_PSRD), .DACG(`INT1_DACG), .DACC(`INT1_DACC),
         .VDD0(`VDD0), .ILSB(`DAC_ILSB),
         .E0(`DAC_E0), .E1(`DAC_E1), .E2(`DAC_E2), .E3(`DAC_E3), .E4(`DAC_E4), .E5(`DAC_E5),
         .E6(`DAC_E6), .E7(`DAC_E7), .EF(`DAC_EF), .EH(`DAC_EH), .DT_NS(`DT_NS))
      u_int1 (.vdd(vdd), .vss(vss), .inp(inp), .inn(inn), .vcm(vcm), .fbp(outp), .fbn(outn),
              .run(run), .bren(bren), .rst(rst1), .code(trim), .op(o1p), .on(o1n), .idac(idac));

  int2 #(.R(`INT2_R), .RFB(`INT2_RFB), .C(`INT2_C), .A_MIS(`INT2_A), .B_MIS(`INT2_B), .C_MIS(`INT2_CM),
         .A0(`INT2_A0), .GBW(`INT2_GBW), .VSAT(`INT2_VSAT), .VOS(`INT2_VOS), .PSR(`INT2_PSR),
         .VDD0(`VDD0), .CM_OFS(`INT2_CMOFS), .DT_NS(`DT_NS))
      u_int2 (.vdd(vdd), .vss(vss), .inp(o1p), .inn(o1n), .vh(vh), .fbp(outp), .fbn(outn),
              .rst(rst2), .op(o2p), .on(o2n));

  trigen #(.RC(`TRI_RC), .KSLOPE(`TRI_KSLOPE), .OFS(`TRI_OFS), .TAU_TRK(`TRI_TAUTRK), .U0(`TRI_U0), .DT_NS(`DT_NS))
      u_tri (.vdd(vdd), .vss(vss), .vh(vh), .clk(clk), .vtri(vtri));

  pwmcmp #(.VOS(`CMP_VOS), .TPD_R_NS(`CMP_TPDR), .TPD_F_NS(`CMP_TPDF), .DT_NS(`DT_NS))
      u_cmpp (.inp(o2p), .inn(vtri), .out(cmpp));
  pwmcmp #(.VOS(`CMP_VOS), .TPD_R_NS(`CMP_TPDR), .TPD_F_NS(`CMP_TPDF), .DT_NS(`DT_NS))
      u_cmpn (.inp(o2n), .inn(vtri), .out(cmpn));

  signcmp #(.DT_NS(`DT_NS)) u_sign (.inp(o1p), .inn(o1n), .run(run), .trk(rst1), .out(sign));

  // in CAL and MUTED (run low) the P-side comparator drives both halves
  hbridge #(.RON_H(`HB_RONH), .RON_L(`HB_RONL), .TOFF_NS(`HB_TOFF), .TDT_NS(`HB_TDT), .VF(`HB_VF),
            .COUT(`HB_COUT), .DT_NS(`DT_NS))
      u_hbp (.pvdd(pvdd), .pgnd(pgnd), .ina(cmpp), .inb(cmpp), .sel(run), .en(bren), .iout(iload),
             .out(outp));
  hbridge #(.RON_H(`HB_RONH), .RON_L(`HB_RONL), .TOFF_NS(`HB_TOFF), .TDT_NS(`HB_TDT), .VF(`HB_VF),
            .COUT(`HB_COUT), .DT_NS(`DT_NS))
      u_hbn (.pvdd(pvdd), .pgnd(pgnd), .ina(cmpp), .inb(cmpn), .sel(run), .en(bren), .iout(-iload),
             .out(outn));
endmodule
