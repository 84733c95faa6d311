// Default parameters of the real-number model (model/achene.sv): the design values of
// doc/blocks.md and architecture.md, not a fit. The model bench (benches/model.py) writes its own
// params.svh, fitted at the corner, into its run folder and puts that folder first on the include
// path. Units: SI (ohm, F, V, A, Hz, s) except the *_NS times (ns).
`ifndef ACHENE_MODEL_PARAMS
`define ACHENE_MODEL_PARAMS
`define DT_NS 5.0
`define VDD0 5.0
`define VCM_K 0.5
`define VH_K 0.5
`define VCM_R 100.0e3
`define VCM_CBYP 1.0e-6
`define VH_TAU 20.0e-9
`define VCM_V0 2.5
`define INT1_R 50.0e3
`define INT1_RFB 200.0e3
`define INT1_C 40.0e-12
`define INT1_A 0.0
`define INT1_B 0.0
`define INT1_CM 0.0
`define INT1_RSW 100.0
`define INT1_RSH 1.5e3
`define INT1_A0 1.0e4
`define INT1_GBW 20.0e6
`define INT1_VSAT 0.3
`define INT1_VOS 0.0
`define INT1_PSR 0.0
`define INT1_PSRD 0.0
`define INT1_DACG 0.0
`define INT1_DACC 0.0
`define DAC_ILSB 3.90625e-9
`define DAC_E0 0.0
`define DAC_E1 0.0
`define DAC_E2 0.0
`define DAC_E3 0.0
`define DAC_E4 0.0
`define DAC_E5 0.0
`define DAC_E6 0.0
`define DAC_E7 0.0
`define DAC_EF 0.0
`define DAC_EH 0.0
`define INT2_R 200.0e3
`define INT2_RFB 200.0e3
`define INT2_C 33.0e-12
`define INT2_A 0.0
`define INT2_B 0.0
`define INT2_CM 0.0
`define INT2_A0 100.0
`define INT2_GBW 30.0e6
`define INT2_VSAT 0.5
`define INT2_VOS 0.0
`define INT2_PSR 0.0
`define INT2_CMOFS 0.0
`define TRI_RC 2.5e-6
`define TRI_KSLOPE 1.0
`define TRI_OFS 0.0
`define TRI_TAUTRK 0.0
`define TRI_U0 1.0
`define CMP_VOS 0.0
`define CMP_TPDR 10.0
`define CMP_TPDF 10.0
`define HB_RONH 0.35
`define HB_RONL 0.35
`define HB_TOFF 3.0
`define HB_TDT 8.0
`define HB_VF 0.8
`define HB_COUT 30.0e-12
`endif
