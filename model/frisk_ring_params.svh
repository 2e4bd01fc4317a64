// ------------------------------------------------------------------------------
// frisk_ring_params.svh    fitted model parameters, one set a corner
// ------------------------------------------------------------------------------

// Estimates from the trim and sensitivity figures, to be replaced by the fit.

`define FRISK_RING_TT \
    .VDD_FIT(1.80), \
    .TEMP_FIT(27.0), \
    .SENSE_NS_PER_KOHM(2.290000), \
    .SENSE_BOW_NS(0.0), \
    .REF_STAGE_NS(7.010000), \
    .FIXED_NS(0.0), \
    .TRIM_WEIGHT_0(0.009206), \
    .TRIM_WEIGHT_1(0.018412), \
    .TRIM_WEIGHT_2(0.036824), \
    .TRIM_WEIGHT_3(0.073648), \
    .TRIM_WEIGHT_4(0.147296), \
    .TRIM_WEIGHT_5(0.294592), \
    .PUSHING_PER_V(0.003900)

`define FRISK_RING_SS_COLD \
    .VDD_FIT(1.62), \
    .TEMP_FIT(-40.0), \
    .SENSE_NS_PER_KOHM(2.784000), \
    .SENSE_BOW_NS(0.0), \
    .REF_STAGE_NS(8.120000), \
    .FIXED_NS(0.0), \
    .TRIM_WEIGHT_0(0.009730), \
    .TRIM_WEIGHT_1(0.019460), \
    .TRIM_WEIGHT_2(0.038920), \
    .TRIM_WEIGHT_3(0.077840), \
    .TRIM_WEIGHT_4(0.155680), \
    .TRIM_WEIGHT_5(0.311360), \
    .PUSHING_PER_V(0.001200)

`define FRISK_RING_FF_HOT \
    .VDD_FIT(1.98), \
    .TEMP_FIT(125.0), \
    .SENSE_NS_PER_KOHM(1.848000), \
    .SENSE_BOW_NS(0.0), \
    .REF_STAGE_NS(5.940000), \
    .FIXED_NS(0.0), \
    .TRIM_WEIGHT_0(0.008683), \
    .TRIM_WEIGHT_1(0.017366), \
    .TRIM_WEIGHT_2(0.034732), \
    .TRIM_WEIGHT_3(0.069464), \
    .TRIM_WEIGHT_4(0.138928), \
    .TRIM_WEIGHT_5(0.277856), \
    .PUSHING_PER_V(0.006700)
