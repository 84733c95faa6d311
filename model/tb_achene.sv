// tb_achene: the model's board (benches/board.spice as real numbers) for the model benches.
//   supply: a source TB_VDD + TB_RIPPLE sin(2 pi TB_FRIP t) from TB_TRIP_NS, to each pin through
//           the board's 50 mohm with its decoupling beside the pin: 10 uF with 10 mohm ESR on PVDD,
//           1 uF on VDD (first-order networks of the source, advanced exactly over each step; the
//           pins' own currents through the 50 mohm are left out)
//   inputs: common mode on the model's VCM pin, +-TB_AMP/2 sin(2 pi TB_FSIG t) a side from
//           TB_TSIG_NS (differential amplitude TB_AMP), through the board's 100 ohm into 50 k
//           (in the model's R, so not added here: 0.2 %, the gain's to fit)
//   clock:  250 kHz, 50 %, first rising edge at time 0; EN high from time 0 (RUN_HOLD) or from
//           TB_TEN_NS (calctl)
//   load:   8 ohm + 40 uH from OUTP to OUTN, i' = (v - R i)/L advanced exactly over each step
//           with the bridge's step means
// Record: from TB_TMEAS_NS, TB_NREC steps of DT_NS, one line each, to TB_FILE: OUTP - OUTN (V, the
// step mean), VDD (V), the load current (A), (OUTP + OUTN)/2 (V), and the triangle minus int2's
// output common mode (V, DR1's tracking).
`timescale 1ns / 1ps
`include "params.svh"
`include "bench.svh"

module tb_achene;
  localparam real PI = 3.14159265358979;
  localparam real DT = `DT_NS * 1.0e-9;
  real vdd, vss, pvdd, pgnd, inp, inn, iload, outp, outn, vcm, t, vsig, ei, vsrc, vcp, vcv, ep, ev;
  logic clk, en, mute, done;
  integer fd, n;

  achene #(.RUN_HOLD(`TB_RUN_HOLD), .TRIM_CODE(`TB_TRIM)) dut (
      .vdd(vdd), .vss(vss), .pvdd(pvdd), .pgnd(pgnd), .inp(inp), .inn(inn), .iload(iload),
      .clk(clk), .en(en), .mute(mute), .outp(outp), .outn(outn), .vcm(vcm), .done(done));

  initial begin
    vdd = `TB_VDD; pvdd = `TB_VDD; vss = 0.0; pgnd = 0.0;
    inp = `TB_VDD / 2.0; inn = `TB_VDD / 2.0; iload = 0.0;
    mute = 1'b0;
    en = (`TB_RUN_HOLD != 0);
    clk = 1'b1;
    ei = $exp(-DT * `TB_RLOAD / `TB_LLOAD);
    vcp = `TB_VDD; vcv = `TB_VDD;
    ep = $exp(-DT / (0.06 * 10.0e-6));
    ev = $exp(-DT / (0.05 * 1.0e-6));
    n = 0;
    fd = $fopen(`TB_FILE, "w");
    if (fd == 0) begin
      $display("tb_achene error: cannot open the record file");
      $finish;
    end
  end

  // 250 kHz clock, high first
  always #(2000.0) clk = ~clk;

  initial if (`TB_RUN_HOLD == 0) #(`TB_TEN_NS) en = 1'b1;

  // supplies, inputs and load, stepped with the model (values of the step before, as the blocks)
  always #(`DT_NS) begin
    t = $realtime * 1.0e-9;
    vsrc = `TB_VDD + ((t >= `TB_TRIP_NS * 1.0e-9) ? `TB_RIPPLE * $sin(2.0 * PI * `TB_FRIP * (t - `TB_TRIP_NS * 1.0e-9)) : 0.0);
    // PVDD: 50 mohm into 10 uF + 10 mohm (the pin is the capacitor's voltage plus its ESR's drop)
    vcp = vsrc + (vcp - vsrc) * ep;
    pvdd = vcp + (vsrc - vcp) * (0.01 / 0.06);
    // VDD: 50 mohm into 1 uF
    vcv = vsrc + (vcv - vsrc) * ev;
    vdd = vcv;
    vsig = (t >= `TB_TSIG_NS * 1.0e-9) ? `TB_AMP * $sin(2.0 * PI * `TB_FSIG * (t - `TB_TSIG_NS * 1.0e-9)) : 0.0;
    inp = vcm + vsig / 2.0;
    inn = vcm - vsig / 2.0;
    // the load over the step that the bridge's means describe
    iload = (outp - outn) / `TB_RLOAD + (iload - (outp - outn) / `TB_RLOAD) * ei;
    if ($realtime >= `TB_TMEAS_NS && n < `TB_NREC) begin
      $fwrite(fd, "%.10e %.8e %.8e %.8e %.8e\n", outp - outn, vdd, iload, (outp + outn) / 2.0,
              dut.vtri - (dut.o2p + dut.o2n) / 2.0);
      n = n + 1;
      if (n == `TB_NREC) begin
        $fclose(fd);
        $display("tb_achene: %0d records; late comparator edges %0d %0d", n, dut.u_cmpp.late_edges,
                 dut.u_cmpn.late_edges);
        $finish;
      end
    end
  end
endmodule
