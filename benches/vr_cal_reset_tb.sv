// Calibration logic reset test
`timescale 1ns/1ps

module vr_cal_reset_tb;

    logic       clk = 1'bx;
    logic       rst_n = 1'bx;
    logic       pd = 1'bx;
    logic       start = 1'bx;
    logic       cmp = 1'bx;
    logic       load = 1'bx;
    logic       sel = 1'bx;
    logic [7:0] code_in = 8'hxx;
    logic [7:0] win_lo = 8'hxx;
    logic [7:0] win_hi = 8'hxx;
    logic [7:0] trim;
    logic [7:0] code;
    logic       done;
    logic       in_window;
    logic       msel;
    integer     unknowns = 0;
    integer     wake_failures = 0;
    integer     select_failures = 0;

    vr_cal dut (.*);

    // Count output bits that are X or Z
    task automatic count(input string when);
        logic [18:0] outputs;
        outputs = {msel, in_window, done, code, trim};
        for (int bit_index = 0; bit_index < 19; bit_index++) begin
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
                unknowns++;
            end
        end
        $display("%s: msel %b in_window %b done %b code %b trim %b", when, msel, in_window, done, code, trim);
    endtask

    // Give one clock period, rising edge in the middle, inputs changed while low
    task automatic period;
        #5 clk = 1'b1;
        #5 clk = 1'b0;
    endtask

    // Hold start high across one clock edge, then give one more period
    task automatic start_pulse;
        start = 1'b1;
        period();
        start = 1'b0;
        period();
    endtask

    // Compare trim and done with what a step should leave
    task automatic expect_state(input string when, input logic [7:0] want_trim, input logic want_done);
        if (trim !== want_trim || done !== want_done) begin
            $display("wake-up FAILED %s: trim %b done %b, expected trim %b done %b",
                when, trim, done, want_trim, want_done);
            wake_failures++;
        end else begin
            $display("wake-up %s: trim %b done %b as expected", when, trim, done);
        end
    endtask

    // Compare the registered pair select with what a step should leave
    task automatic expect_select(input string when, input logic want_msel);
        if (msel !== want_msel) begin
            $display("select FAILED %s: msel %b, expected %b", when, msel, want_msel);
            select_failures++;
        end else begin
            $display("select %s: msel %b as expected", when, msel);
        end
    endtask

    // Drive every input but the clock and the resets to a known idle level
    task automatic idle_inputs;
        start = 1'b0;
        load = 1'b0;
        sel = 1'b0;
        cmp = 1'b0;
        code_in = 8'd5;
        win_lo = 8'hf6;
        win_hi = 8'h0a;
    endtask

    initial begin
        // Assert reset with every other input unknown and no clock edge
        #3 rst_n = 1'b0;
        #2 count("reset, inputs unknown");
        expect_select("in reset", 1'b0);

        // Run the clock in reset with the inputs still unknown
        repeat (3) begin
            #5 clk = 1'b0;
            #5 clk = 1'b1;
        end
        count("reset, clock running");
        expect_select("in reset with the clock running", 1'b0);

        // Leave reset powered up and start a search on the second pair. SEL
        // falling during the search changes nothing.
        #5 clk = 1'b0;
        pd = 1'b0;
        idle_inputs();
        rst_n = 1'b1;
        sel = 1'b1;
        start_pulse();
        sel = 1'b0;
        period();
        expect_select("search started with SEL high", 1'b1);

        // Power down in the middle of the search with every other input unknown
        {start, load, cmp, code_in, win_lo, win_hi} = 'x;
        #1 pd = 1'b1;
        #1 count("power-down mid-search, inputs unknown");
        repeat (3) period();
        count("power-down, clock running");
        expect_select("power-down", 1'b0);

        // Wake up: start is ignored at the first and the sixth edge, and so is
        // SEL. With cmp low a search takes trim from 128 to 64 on the edge after
        // its start.
        idle_inputs();
        sel = 1'b1;
        pd = 1'b0;
        #1 count("after power-down");
        start_pulse();
        expect_state("start at the first edge", 8'd128, 1'b0);
        expect_select("start with SEL high at the first edge", 1'b0);
        repeat (3) period();
        start_pulse();
        expect_state("start at the sixth edge", 8'd128, 1'b0);
        expect_select("start with SEL high at the sixth edge", 1'b0);

        // Power down briefly without a clock edge, then start at the seventh edge
        #1 pd = 1'b1;
        #1 pd = 1'b0;
        repeat (6) period();
        start_pulse();
        expect_state("start at the seventh edge", 8'd64, 1'b0);
        expect_select("start with SEL high at the seventh edge", 1'b1);
        count("search after wake-up");

        // Power down again with rst_n pulsed low inside it. Load is ignored for
        // six edges and taken at the seventh.
        #1 pd = 1'b1;
        #1 rst_n = 1'b0;
        period();
        rst_n = 1'b1;
        period();
        expect_select("power-down with a reset inside", 1'b0);
        pd = 1'b0;
        load = 1'b1;
        repeat (6) begin
            period();
            expect_state("load in the wake-up time", 8'd128, 1'b0);
            expect_select("load with SEL high in the wake-up time", 1'b0);
        end
        period();
        load = 1'b0;
        expect_state("load at the seventh edge", 8'd133, 1'b1);
        expect_select("load with SEL high at the seventh edge", 1'b1);
        count("load after wake-up");

        // A reset alone leaves no wake-up time
        #1 rst_n = 1'b0;
        #1 rst_n = 1'b1;
        expect_select("after a reset", 1'b0);
        start_pulse();
        expect_state("start at the first edge after a reset", 8'd64, 1'b0);
        expect_select("start with SEL high at the first edge after a reset", 1'b1);

        // Drop SEL with neither start nor load, then reset
        sel = 1'b0;
        repeat (3) period();
        expect_select("SEL low with neither start nor load", 1'b1);
        #1 rst_n = 1'b0;
        #1 count("reset after a search");
        expect_select("reset after a search", 1'b0);

        $display("wake_failures = %0d", wake_failures);
        $display("select_failures = %0d", select_failures);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
