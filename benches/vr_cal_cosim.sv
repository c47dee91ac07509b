// Calibration logic for d_cosim
`timescale 1ns/1ps

// One input and one output vector, because d_cosim maps ports by position.
module vr_cal_cosim (
    input  logic [30:0] inputs,
    output logic [18:0] outputs
);

    vr_cal search (
        .clk       (inputs[0]),
        .rst_n     (inputs[1]),
        .pd        (inputs[29]),
        .start     (inputs[2]),
        .cmp       (inputs[3]),
        .load      (inputs[4]),
        .sel       (inputs[30]),
        .code_in   (inputs[12:5]),
        .win_lo    (inputs[20:13]),
        .win_hi    (inputs[28:21]),
        .trim      (outputs[7:0]),
        .code      (outputs[15:8]),
        .done      (outputs[16]),
        .in_window (outputs[17]),
        .msel      (outputs[18])
    );

endmodule
