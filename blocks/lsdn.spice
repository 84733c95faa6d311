* lsdn: 5 V to 1.8 V level shifter. Input A swings VSS..VDD from a 5 V block; two inverters on DVDD.
* The 5 V input may sit on a DVDD-side gate: g5v0d10v5 oxide takes 5.5 V, and the first pfet is
* then cut off hard (Vgs = DVDD - VDD > 0). No static current.
.subckt lsdn VDD DVDD VSS A Y
* first inverter: pfet at Vgs = 1.62 V (ss) has little overdrive, so 3x the nfet width
XMP1 AB A  DVDD DVDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN1 AB A  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output inverter into 1.8 V logic (a few standard-cell inputs)
XMP2 Y  AB DVDD DVDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN2 Y  AB VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends lsdn
