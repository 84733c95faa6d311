// trigen: the 250 kHz triangle carrier (blocks/trigen.spice) as real numbers.
//
// Ports (units):
//   vdd, vss  in  real   analog supply and ground (V): the clock swings vss..vdd (5 V-shifted CLK)
//   vh        in  real   the unbypassed mid-rail VH (V), the integrator's reference
//   clk       in  logic  carrier clock (high = vdd); TRI falls while it is high, so TRI peaks at
//                        the clock's rising edges
//   vtri       out real   the triangle (V)
//
// Equation (an active-RC integrator of the clock against VH; the summing node held at VH):
//   vtri = vh_t + u,  TAU_TRK dvh_t/dt = vh - vh_t,  du/dt = -KSLOPE (v_clk - vh)/(R C) - f/TAU_P,  TAU_F df/dt = (u - OFS) - f
// so Vpp = KSLOPE x (vdd - vss) T / (4 R C) = 0.4 KSLOPE x (vdd - vss) with R C = 2.5 us: the
// supply feed-forward (G_PWM = VDD/Vpp = 2.5/KSLOPE at every supply). f is the proportional
// servo's sense through its filter pole (TAU_F, 96 kHz) and TAU_P its crossover (21 kHz); OFS
// the servo's offset (the triangle's mean minus VH). vh_t is VH as the triangle's mean follows it:
// the transistors' triangle lags a 20 kHz ripple on VH by a few degrees (its amplifier's and
// servo's response), TAU_TRK fitted from a trigen deck with supply ripple. The integral servo, which only learns a clock
// duty other than 50 %, is left out: the model's clock is exact.
// Time base: fixed step DT_NS; the clock's edges are taken at their exact times (the fraction of
// the step that the clock spent high), so the slopes carry no step-size jitter.
`timescale 1ns / 1ps

module trigen #(
    parameter real RC = 2.5e-6,      // s, the integrator's R x C
    parameter real KSLOPE = 1.0,     // slope factor (the transistors' ramps are a little steeper)
    parameter real OFS = 0.0,        // V, mean of vtri minus vh
    parameter real TAU_P = 7.6e-6,   // s, proportional servo (1.5 M x 5.08 pF)
    parameter real TAU_F = 1.66e-6,  // s, the servo's filter pole
    parameter real TAU_TRK = 0.0,   // s, lag of the triangle's mean behind VH
    parameter real U0 = 0.0,         // V, vtri - vh at time 0 (set by a bench to start on a peak)
    parameter real DT_NS = 5.0
) (
    input  real  vdd,
    input  real  vss,
    input  real  vh,
    input  logic clk,
    output real  vtri
);
  localparam real DT = DT_NS * 1.0e-9;
  real u, f, fh, t_edge, t_now, vclk_avg, vht;
  logic started;
  initial begin
    u = U0;
    f = 0.0;
    t_edge = -1.0;
    started = 1'b0;
    vtri = 2.5 + U0;
  end
  always @(clk) t_edge = $realtime;
  always #(DT_NS) begin
    t_now = $realtime;
    // fraction of the last step that the clock spent high (at most one edge a step)
    if (t_edge > t_now - DT_NS && t_edge <= t_now)
      fh = (clk === 1'b1) ? (t_now - t_edge) / DT_NS : (t_edge - (t_now - DT_NS)) / DT_NS;
    else fh = (clk === 1'b1) ? 1.0 : 0.0;
    vclk_avg = vss + fh * (vdd - vss);
    u = u - DT * (KSLOPE * (vclk_avg - vh) / RC + f / TAU_P);
    f = f + DT * ((u - OFS) - f) / TAU_F;
    if (!started || TAU_TRK <= 0.0) vht = vh;
    else vht = vh + (vht - vh) * $exp(-DT / TAU_TRK);
    started = 1'b1;
    vtri <= vht + u;
  end
endmodule
