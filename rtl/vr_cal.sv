// Varith calibration search
`timescale 1ns/1ps

module vr_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp,
    input  logic       load,
    input  logic [7:0] code_in,
    input  logic [7:0] win_lo,
    input  logic [7:0] win_hi,
    output logic [7:0] trim,
    output logic [7:0] code,
    output logic       done,
    output logic       in_window
);

    localparam logic [7:0] MIDSCALE = 8'h80;

    logic [7:0] value;
    logic [7:0] trial;
    logic       busy;

    // Search on the offset-binary value, one bit a clock
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            value <= MIDSCALE;
            trial <= 8'h00;
            busy  <= 1'b0;
            done  <= 1'b0;
        end else if (start) begin
            value <= MIDSCALE;
            trial <= MIDSCALE;
            busy  <= 1'b1;
            done  <= 1'b0;
        end else if (load) begin
            value <= code_in ^ MIDSCALE;
            trial <= 8'h00;
            busy  <= 1'b0;
            done  <= 1'b1;
        end else if (busy) begin
            // A high comparator means VOUT is still above VREF, so the trial bit stays.
            value <= ((value & ~trial) | (cmp ? trial : 8'h00)) | (trial >> 1);
            trial <= trial >> 1;
            if (trial == 8'h01) begin
                busy <= 1'b0;
                done <= 1'b1;
            end
        end
    end

    // Map to the DAC and the tester
    assign trim = value;
    assign code = value ^ MIDSCALE;

    // Flag the final code against the window
    assign in_window = done && ($signed(code) >= $signed(win_lo)) && ($signed(code) <= $signed(win_hi));

endmodule
