// Wake-up timer testbench

`timescale 1ns / 1ps

module wakeup_timer_tb;

    localparam PERIOD = 5000;

    reg clk = 1'b0;
    reg reset_n = 1'b0;
    reg enable = 1'b0;
    reg load = 1'b0;
    reg [15:0] load_value = 16'd0;
    reg [15:0] window_open = 16'd0;
    reg [15:0] window_length = 16'd0;
    wire [15:0] count;
    wire window;

    wakeup_timer dut (
        .clk(clk), .reset_n(reset_n), .enable(enable), .load(load), .load_value(load_value),
        .window_open(window_open), .window_length(window_length), .count(count), .window(window)
    );

    always #(PERIOD / 2) clk = ~clk;

    // reference model, updated on the rising edges that the enable or a load lets through
    reg [15:0] expected_count = 16'd0;
    reg expected_window = 1'b0;
    reg [15:0] reference_next;
    integer checks = 0;
    integer mismatches = 0;
    integer wraps = 0;
    integer opens = 0;
    integer closes = 0;

    always @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            expected_count <= 16'd0;
            expected_window <= 1'b0;
        end else if (enable || load) begin
            reference_next = load ? load_value : expected_count + 16'd1;
            if (expected_count == 16'hffff && !load)
                wraps = wraps + 1;
            if (!expected_window && ((reference_next - window_open) < window_length))
                opens = opens + 1;
            if (expected_window && !((reference_next - window_open) < window_length))
                closes = closes + 1;
            expected_count <= reference_next;
            expected_window <= (reference_next - window_open) < window_length;
        end
    end

    // count the gated clock's edges while the enable is low
    reg idle = 1'b0;
    integer idle_edges = 0;
    always @(posedge dut.gated_clk)
        if (idle)
            idle_edges = idle_edges + 1;

    // compare in the middle of each low phase
    always @(negedge clk) begin
        #(PERIOD / 4);
        checks = checks + 1;
        if (count !== expected_count || window !== expected_window) begin
            mismatches = mismatches + 1;
            $display("MISMATCH at %0t: count %0d window %b, expected %0d and %b",
                     $time, count, window, expected_count, expected_window);
        end
    end

    // drive inputs just after a rising edge, so that they hold for a whole cycle
    task cycles(input integer number);
        integer index;
        begin
            for (index = 0; index < number; index = index + 1)
                @(posedge clk);
            #1;
        end
    endtask

    task phase(input [8*40-1:0] name);
        $display("phase: %0s at count %0d", name, count);
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // hold reset for three cycles
        #1 phase("reset");
        cycles(3);
        reset_n = 1'b1;

        // count up from zero with no window
        phase("counting from zero");
        enable = 1'b1;
        cycles(20);

        // a window from count 30 for 4 counts
        phase("window from 30 for 4");
        window_open = 16'd30;
        window_length = 16'd4;
        cycles(20);

        // load a few counts below the wrap, the window across it
        phase("load 65530, window across the wrap");
        window_open = 16'd65533;
        window_length = 16'd5;
        load_value = 16'd65530;
        load = 1'b1;
        cycles(1);
        load = 1'b0;
        cycles(12);

        // hold every bit still with the enable low
        phase("enable low");
        enable = 1'b0;
        idle = 1'b1;
        cycles(10);
        idle = 1'b0;

        // load with the enable low, then count on
        phase("load while idle");
        load_value = 16'd65534;
        window_open = 16'd0;
        window_length = 16'd1;
        load = 1'b1;
        cycles(1);
        load = 1'b0;
        cycles(5);
        enable = 1'b1;
        cycles(6);

        // a window of no length never opens
        phase("window of no length");
        window_length = 16'd0;
        cycles(8);

        // reset in the middle of a count
        phase("reset while counting");
        #(PERIOD / 3) reset_n = 1'b0;
        cycles(2);
        reset_n = 1'b1;
        cycles(4);

        $display("checks %0d, mismatches %0d, wraps %0d, window opened %0d and closed %0d times",
                 checks, mismatches, wraps, opens, closes);
        $display("gated clock edges while idle %0d", idle_edges);
        if (mismatches == 0 && wraps == 2 && opens == 3 && closes == 3 && idle_edges == 0)
            $display("PASS wakeup_timer_tb");
        else
            $display("FAIL wakeup_timer_tb");
        $finish;
    end

endmodule
