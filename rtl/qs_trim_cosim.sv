// ============================================================================
// qs_trim_cosim.sv    Trim logic with scalar ports for d_cosim
// ============================================================================

`timescale 1ns/1ps

module qs_trim_cosim (
    input  wire clk, rst_n, rsel,
    input  wire rd0, rd1, rd2, rd3, rd4, rd5, rd6, rd7,
    input  wire rd8, rd9, rd10, rd11, rd12, rd13, rd14, rd15,
    output wire t_sel, t_en, t_we, t_pat, tc0, tc1, trim_done, trim_fail
);

    qs_trim core (
        .clk       (clk),
        .rst_n     (rst_n),
        .rsel      (rsel),
        .rdata     ({rd15, rd14, rd13, rd12, rd11, rd10, rd9, rd8,
                     rd7, rd6, rd5, rd4, rd3, rd2, rd1, rd0}),
        .trim_sel  (t_sel),
        .trim_en   (t_en),
        .trim_we   (t_we),
        .trim_pat  (t_pat),
        .code      ({tc1, tc0}),
        .trim_done (trim_done),
        .trim_fail (trim_fail)
    );

endmodule
