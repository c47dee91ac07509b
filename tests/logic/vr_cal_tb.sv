// Calibration logic testbench
`timescale 1ns/1ps

module vr_cal_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       pd = 1'b0;
    logic       start = 1'b0;
    logic       cmp = 1'b0;
    logic       load = 1'b0;
    logic       sel = 1'b0;
    logic [7:0] code_in = 8'h00;
    logic [7:0] win_lo = 8'h80;
    logic [7:0] win_hi = 8'h7f;
    logic [7:0] trim;
    logic [7:0] code;
    logic       done;
    logic       in_window;
    logic       msel;
    integer     failures = 0;
    real        balance = 0.0;

    vr_cal dut (.*);

    always #5 clk = ~clk;

    // Comparator stand-in: VOUT is above VREF while u lies below the balance point
    always @(negedge clk) cmp <= (real'(trim) < balance);

    task automatic check(input string what, input logic [7:0] got, input logic [7:0] want);
        if (got !== want) begin
            $display("FAIL %s: got %0d, want %0d", what, got, want);
            failures = failures + 1;
        end
    endtask

    task automatic load_code(input logic [7:0] value);
        @(negedge clk) begin load = 1'b1; code_in = value; end
        @(negedge clk) load = 1'b0;
    endtask

    task automatic search(input real point);
        balance = point;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        wait (done === 1'b1);
        @(negedge clk);
    endtask

    initial begin
        // Reset state
        #12;
        check("trim in reset", trim, 8'd128);
        check("code in reset", code, 8'd0);
        check("done in reset", {7'd0, done}, 8'd0);
        rst_n = 1'b1;

        // Code to trim mapping
        load_code(8'h80);
        check("trim for code -128", trim, 8'd0);
        load_code(8'h00);
        check("trim for code 0", trim, 8'd128);
        load_code(8'h7f);
        check("trim for code +127", trim, 8'd255);
        check("code after load", code, 8'h7f);

        // Searches end below the balance point
        search(172.6);
        check("search to 172.6", trim, 8'd172);
        check("code of 172", code, 8'd44);
        search(3.4);
        check("search to 3.4", trim, 8'd3);
        search(127.5);
        check("search to 127.5", trim, 8'd127);
        search(300.0);
        check("search above range", trim, 8'd255);
        search(-20.0);
        check("search below range", trim, 8'd0);

        // Search time: start plus eight decisions
        balance = 90.5;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        repeat (7) @(negedge clk);
        check("done before the eighth decision", {7'd0, done}, 8'd0);
        @(negedge clk);
        check("done after the eighth decision", {7'd0, done}, 8'd1);
        check("search to 90.5", trim, 8'd90);

        // Window flag on the final code
        win_lo = 8'hf6;
        win_hi = 8'h0a;
        load_code(8'h0a);
        check("in window at the upper edge", {7'd0, in_window}, 8'd1);
        load_code(8'h0b);
        check("outside above the window", {7'd0, in_window}, 8'd0);
        load_code(8'hf6);
        check("in window at the lower edge", {7'd0, in_window}, 8'd1);
        load_code(8'hf5);
        check("outside below the window", {7'd0, in_window}, 8'd0);

        // Pair select taken with start, held through the search and while done is high
        balance = 200.3;
        @(negedge clk) begin start = 1'b1; sel = 1'b1; end
        @(negedge clk) start = 1'b0;
        check("msel after start with SEL high", {7'd0, msel}, 8'd1);
        repeat (3) @(negedge clk);
        sel = 1'b0;
        wait (done === 1'b1);
        @(negedge clk);
        check("msel after SEL fell mid-search", {7'd0, msel}, 8'd1);
        check("search with SEL changed mid-search", trim, 8'd200);
        sel = 1'b1;
        repeat (2) @(negedge clk);
        sel = 1'b0;
        repeat (2) @(negedge clk);
        check("msel after SEL changed while done is high", {7'd0, msel}, 8'd1);
        check("done after SEL changed", {7'd0, done}, 8'd1);

        // Pair select taken with load
        @(negedge clk) begin load = 1'b1; code_in = 8'h11; sel = 1'b0; end
        @(negedge clk) begin load = 1'b0; sel = 1'b1; end
        check("msel after load with SEL low", {7'd0, msel}, 8'd0);
        check("trim after load with SEL low", trim, 8'd145);
        @(negedge clk) begin load = 1'b1; code_in = 8'hee; end
        @(negedge clk) begin load = 1'b0; sel = 1'b0; end
        check("msel after load with SEL high", {7'd0, msel}, 8'd1);
        check("trim after load with SEL high", trim, 8'd110);

        // Start and load together: start wins and takes SEL
        balance = 60.5;
        @(negedge clk) begin start = 1'b1; load = 1'b1; code_in = 8'h30; sel = 1'b0; end
        @(negedge clk) begin start = 1'b0; load = 1'b0; sel = 1'b1; end
        check("done after start and load together", {7'd0, done}, 8'd0);
        check("msel after start and load together", {7'd0, msel}, 8'd0);
        wait (done === 1'b1);
        @(negedge clk);
        check("search after start and load together", trim, 8'd60);

        // Asynchronous reset mid-search
        balance = 30.2;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        repeat (3) @(negedge clk);
        #2 rst_n = 1'b0;
        #1 check("trim after reset mid-search", trim, 8'd128);
        check("msel after reset", {7'd0, msel}, 8'd0);
        rst_n = 1'b1;

        if (failures == 0) $display("PASS vr_cal_tb");
        else $display("FAIL vr_cal_tb: %0d checks failed", failures);
        $finish;
    end

endmodule
