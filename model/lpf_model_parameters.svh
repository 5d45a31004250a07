// Filter model parameters

`ifndef LPF_MODEL_PARAMETERS_SVH
`define LPF_MODEL_PARAMETERS_SVH

// Declare every parameter of lpf_model, at its design value. The benches
// declare the same list, so that the driver can set each one from the top.
`define LPF_MODEL_PARAMETERS \
    parameter int  code_ref = 8, \
    parameter real exponent = 0.9, \
    parameter real r_fixed  = 10.0, \
    parameter real r_lsb    = 1.0, \
    parameter real vcm      = 0.9, \
    parameter real c1       = 8.0e-12, \
    parameter real c2       = 4.0e-12, \
    parameter real cp1      = 1.5e-13, \
    parameter real cp2      = 2.5e-13, \
    parameter real gm1      = 3.55e-5, \
    parameter real lag1_deg = 1.1, \
    parameter real go1      = 3.0e-7, \
    parameter real is1      = 8.8e-6, \
    parameter real vs1      = 0.45, \
    parameter real gcm1     = 0.0, \
    parameter real gcm1_deg = 160.0, \
    parameter real gm2      = 3.55e-5, \
    parameter real lag2_deg = 1.1, \
    parameter real go2      = 3.0e-7, \
    parameter real is2      = 8.8e-6, \
    parameter real vs2      = 0.45, \
    parameter real gcm2     = 0.0, \
    parameter real gcm2_deg = 160.0

// Pass a bench's parameters on to its lpf_model instance
`define LPF_MODEL_OVERRIDES \
    .code_ref(code_ref), .exponent(exponent), .r_fixed(r_fixed), .r_lsb(r_lsb), .vcm(vcm), \
    .c1(c1), .c2(c2), .cp1(cp1), .cp2(cp2), \
    .gm1(gm1), .lag1_deg(lag1_deg), .go1(go1), .is1(is1), .vs1(vs1), .gcm1(gcm1), .gcm1_deg(gcm1_deg), \
    .gm2(gm2), .lag2_deg(lag2_deg), .go2(go2), .is2(is2), .vs2(vs2), .gcm2(gcm2), .gcm2_deg(gcm2_deg)

`endif
