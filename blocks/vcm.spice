* vcm: mid-rail references for achene-bridge.
*   VCM: VDD/2 through two matched 200 k res_high_po legs to the VCM pin, which is bypassed off
*        chip (1 uF in the benches: tau = 100 k x 1 uF = 100 ms). Each leg is four 50 k unit
*        segments drawn as separate instances, so step 2 can interleave them common-centroid.
*   VH:  VDD/2 from a separate, unbypassed 2 x 300 k divider: it follows VDD ripple at once, so
*        the triangle generator and int2's CMFB ride the same mid-rail (DR1). Gate loads only.
* Always on while VDD is present: 12.5 uA (VCM) + 8.3 uA (VH) at 5 V.
* Unit: res_high_po at W = 1.41 um, about 320 ohm/sq body + heads: L = 219 um gives 50.0 k.
.subckt vcm VDD VSS VCM VH
* VCM upper leg (VDD to VCM), 4 x 50 k
XRA1 VDD  ca1 VSS sky130_fd_pr__res_high_po_1p41 l=219
XRA2 ca1  ca2 VSS sky130_fd_pr__res_high_po_1p41 l=219
XRA3 ca2  ca3 VSS sky130_fd_pr__res_high_po_1p41 l=219
XRA4 ca3  VCM VSS sky130_fd_pr__res_high_po_1p41 l=219
* VCM lower leg (VCM to VSS), 4 x 50 k, same unit so the ratio holds at every corner
XRB1 VCM  cb1 VSS sky130_fd_pr__res_high_po_1p41 l=219
XRB2 cb1  cb2 VSS sky130_fd_pr__res_high_po_1p41 l=219
XRB3 cb2  cb3 VSS sky130_fd_pr__res_high_po_1p41 l=219
XRB4 cb3  VSS VSS sky130_fd_pr__res_high_po_1p41 l=219
* VH divider, 2 x 300 k as 3 x 100 k units per leg (W = 1.41 um, L = 440 um); unbypassed on
* purpose: Thevenin 150 k against a few pF of gate load is a pole near 1 MHz, far above 20 kHz
XRC1 VDD  cc1 VSS sky130_fd_pr__res_high_po_1p41 l=440
XRC2 cc1  cc2 VSS sky130_fd_pr__res_high_po_1p41 l=440
XRC3 cc2  VH  VSS sky130_fd_pr__res_high_po_1p41 l=440
XRD1 VH   cd1 VSS sky130_fd_pr__res_high_po_1p41 l=440
XRD2 cd1  cd2 VSS sky130_fd_pr__res_high_po_1p41 l=440
XRD3 cd2  VSS VSS sky130_fd_pr__res_high_po_1p41 l=440
.ends vcm
