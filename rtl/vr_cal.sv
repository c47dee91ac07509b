// Varith calibration search
`timescale 1ns/1ps

module vr_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       start,
    input  logic       cmp,
    input  logic       load,
    input  logic       sel,
    input  logic [7:0] code_in,
    input  logic [7:0] win_lo,
    input  logic [7:0] win_hi,
    output logic [7:0] trim,
    output logic [7:0] code,
    output logic       done,
    output logic       in_window,
    output logic       msel
);

    localparam logic [7:0] MIDSCALE = 8'h80;
    localparam logic [2:0] WAKE_PERIODS = 3'd6;

    logic [7:0] value;
    logic [7:0] trial;
    logic       busy;
    logic       reset_n;
    logic       slept;
    logic [2:0] waited;
    logic       awake;

    // Hold the search in reset while powered down
    assign reset_n = rst_n & ~pd;

    // Mark a power-down. The mark is set while pd is high and cleared as rst_n
    // rises with pd low, so rst_n clocks this one flip-flop, because slang maps
    // no flip-flop with two asynchronous controls. Static timing lists it as
    // unclocked. It changes only as the search enters or leaves reset.
    always_ff @(posedge rst_n or posedge pd) begin
        if (pd) begin
            slept <= 1'b1;
        end else begin
            slept <= 1'b0;
        end
    end

    // Count the wake-up periods after power-down
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            waited <= 3'd0;
        end else if (waited != WAKE_PERIODS) begin
            waited <= waited + 3'd1;
        end
    end
    assign awake = !slept || (waited == WAKE_PERIODS);

    // Search on the offset-binary value, one bit a clock
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            value <= MIDSCALE;
            trial <= 8'h00;
            busy  <= 1'b0;
            done  <= 1'b0;
        end else if (start && awake) begin
            value <= MIDSCALE;
            trial <= MIDSCALE;
            busy  <= 1'b1;
            done  <= 1'b0;
        end else if (load && awake) begin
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

    // Take the pair select with an accepted start or load. A search then runs
    // on one pair, and the pair on the pin is the one under the held code.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            msel <= 1'b0;
        end else if ((start || load) && awake) begin
            msel <= sel;
        end
    end

    // Map to the DAC and the tester
    assign trim = value;
    assign code = value ^ MIDSCALE;

    // Flag the final code against the window
    assign in_window = done && ($signed(code) >= $signed(win_lo)) && ($signed(code) <= $signed(win_hi));

endmodule
