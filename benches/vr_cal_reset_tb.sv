// Calibration logic reset test
`timescale 1ns/1ps

module vr_cal_reset_tb;

    logic       clk = 1'bx;
    logic       rst_n = 1'bx;
    logic       start = 1'bx;
    logic       cmp = 1'bx;
    logic       load = 1'bx;
    logic [7:0] code_in = 8'hxx;
    logic [7:0] win_lo = 8'hxx;
    logic [7:0] win_hi = 8'hxx;
    logic [7:0] trim;
    logic [7:0] code;
    logic       done;
    logic       in_window;
    integer     unknowns = 0;

    vr_cal dut (.*);

    // Count output bits that are X or Z
    task automatic count(input string when);
        logic [17:0] outputs;
        outputs = {in_window, done, code, trim};
        for (int bit_index = 0; bit_index < 18; bit_index++) begin
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
                unknowns++;
            end
        end
        $display("%s: in_window %b done %b code %b trim %b", when, in_window, done, code, trim);
    endtask

    initial begin
        // Assert reset with every other input unknown and no clock edge
        #3 rst_n = 1'b0;
        #2 count("reset, inputs unknown");

        // Run the clock in reset with the inputs still unknown
        repeat (3) begin
            #5 clk = 1'b0;
            #5 clk = 1'b1;
        end
        count("reset, clock running");

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
