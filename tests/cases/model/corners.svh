// Corner macros as scripts/model_runs.py writes them, for two corners
`define KASOR_MODEL_TT .ZT_OHM(4000), .LSB_A(5e-07), .TRIM_BASE(53), .TRIM_REF(16)
`define KASOR_MODEL_NOISE_A_TT 4e-07
`define KASOR_MODEL_TRIM_TT 16
`define KASOR_MODEL_SS_COLD .ZT_OHM(4200), .LSB_A(4.2e-07), .TRIM_BASE(53), .TRIM_REF(16)
`define KASOR_MODEL_NOISE_A_SS_COLD 4e-07
