* lsup: 1.8 V to 5 V level shifter (DVDD 1.62-1.98 V, VDD 4.5-5.5 V), seven devices, no static current.
* A comes from a sky130_fd_sc_hd__buf_2 on DVDD. The complement needs no inverter: MN2 has its gate
* on DVDD and its source on A, so it conducts (Vgs = DVDD) exactly when A is low and is off
* (Vgs = 0) when A is high. Cross-coupled PMOS latch on VDD, output inverter Y = not X.
*   A high: MN1 pulls X low -> MP2 on -> XB high -> MP1 off -> Y = VDD.
*   A low:  MN2 pulls XB low through the buffer's nfet -> MP1 on -> X high -> Y = 0.
* DVDD absent: A = 0 and both nfets are off. At VDD power-up MC1 holds XB at VSS while the latch
* pfets come on, so X rises, MP1 latches it and Y comes up low (benches/lsup.sp, every corner).
* Limitation: if DVDD is lost while Y is high, Y stays high until DVDD returns and the logic's
* reset drives A low (simulated at tt: Y still high 2 ms later). Catching that needs a ratioed
* DVDD detector with static current in each shifter, or a 5 V-side pgood, which this cell omits.
* DR9: pull-down >= 3x pull-up at DVDD 1.62 V, VDD 5.5 V, ss, -40 C: nfet W/L = 8 at Vgs = 1.62 V
* against pfet W/L = 0.28 at Vgs = 5.5 V: 5.1x in current at Vds = 2.75 V by simulation.
.subckt lsup DVDD VDD VSS A Y
* input pull-downs: W/L = 4/0.5 so 0.7 V of overdrive at ss/-40 C still beats the latch pfet 3x
XMN1 X  A    VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2 XB DVDD A   VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* latch pfets: minimum width, L = 1.5 um: weak enough for DR9, strong enough for < 20 ns rise of X
XMP1 X  XB   VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=1.5 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP2 XB X    VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=1.5 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* output inverter: pfet 2x the nfet width for a balanced edge into a few gate loads
XMP3 Y  X    VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN3 Y  X    VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* power-up bias: 2x2 um gate (about 7 fF) from XB to VSS, so XB lags VDD and the latch starts
* with X high (Y low) when DVDD is absent
XMC1 VSS XB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends lsup
