`timescale 1ns/1ps

// cuasdac calibration controller for d_cosim

// d_cosim hands each vector over MSB first, so the first node of its input
// list is digital_in[3] (mode) and the first node of its output list is
// digital_out[13] (trim[5]).
module cuasdac_cal_cosim (
    input  logic [3:0]  digital_in,
    output logic [13:0] digital_out
);

    // Split the input vector
    logic clk_cal, rst_n, cmp, mode;

    assign {mode, cmp, rst_n, clk_cal} = digital_in;

    // Gather the output vector
    logic [5:0] trim;
    logic       sce, pat, sample, strobe, cmp_en, cal_done, mix, cal_fail;

    assign digital_out = {trim, sce, pat, sample, strobe, cmp_en, cal_done, mix, cal_fail};

    cuasdac_cal controller (
        .clk_cal  (clk_cal),
        .rst_n    (rst_n),
        .cmp      (cmp),
        .mode     (mode),
        .trim     (trim),
        .sce      (sce),
        .pat      (pat),
        .sample   (sample),
        .strobe   (strobe),
        .cmp_en   (cmp_en),
        .cal_done (cal_done),
        .cal_fail (cal_fail),
        .mix      (mix)
    );

endmodule
