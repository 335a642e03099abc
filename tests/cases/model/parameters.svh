// Written by scripts/model.py from the block runs at corner tt
`define KASOR_MODEL_PARAMETERS \
    .ZT_OHM(4000), \
    .POLE1_HZ(3e+08), \
    .POLE2_HZ(7e+08), \
    .OFFSET_A(1e-06), \
    .LSB_A(5e-07), \
    .HYSTERESIS_A(2e-06), \
    .FAST_HYSTERESIS_A(1.5e-06), \
    .DELAY_NS(1), \
    .TRIM_BASE(53), \
    .TRIM_REF(16)
`define KASOR_MODEL_NOISE_A 4e-07
`define KASOR_MODEL_TRIM 26
