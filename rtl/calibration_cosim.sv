// =============================================================================
// calibration_cosim.sv    Vector ports of the calibration for d_cosim
// =============================================================================
// vlnggen orders ports by its own rule, so the logic is seen through exactly
// one input vector and one output vector.
module calibration_cosim (
    input  logic [3:0] inputs,    // {meta, done, rst_n, clk}
    output logic [8:0] outputs    // {cal_error, cal_done, res_neg, res_pos, code[4:0]}
);

    calibration core (
        .clk       (inputs[0]),
        .rst_n     (inputs[1]),
        .done      (inputs[2]),
        .meta      (inputs[3]),
        .code      (outputs[4:0]),
        .res_pos   (outputs[5]),
        .res_neg   (outputs[6]),
        .cal_done  (outputs[7]),
        .cal_error (outputs[8])
    );

endmodule
