// Wake-up timer gate-level bench

`timescale 1ns / 1ps

module wakeup_timer_gates_tb;

    // 200 kHz, the ring VCO's frequency
    localparam real PERIOD = 5000.0;
    localparam [15:0] LOAD_VALUE = 16'd65530;
    localparam [15:0] WINDOW_OPEN = 16'd65533;
    localparam [15:0] WINDOW_LENGTH = 16'd6;
    localparam integer AVERAGE_COUNTS = 256;

    reg clk = 1'b0;
    reg reset_n = 1'b0;
    reg enable = 1'b0;
    reg load = 1'b0;
    reg [15:0] load_value = LOAD_VALUE;
    reg [15:0] window_open = WINDOW_OPEN;
    reg [15:0] window_length = WINDOW_LENGTH;
    wire [15:0] count;
    wire window;

    wakeup_timer timer (
        .clk(clk),
        .reset_n(reset_n),
        .enable(enable),
        .load(load),
        .load_value(load_value),
        .window_open(window_open),
        .window_length(window_length),
        .count(count),
        .window(window)
    );

    always #(PERIOD / 2.0) clk = ~clk;

    // The dump covers the whole run, one count across the full carry, or the average run after the wrap.
    // Each dump window starts on a falling clock edge and spans whole periods, so it holds one rising edge a count.
    reg [1023:0] vcd_file;
    reg [1023:0] part;
    integer errors = 0;
    integer counts = 0;
    integer window_opens = -1;
    integer window_closes = -1;
    reg [15:0] expected;

    // window expected from the count
    function in_window(input [15:0] value);
        reg [15:0] since_open;
        begin
            since_open = value - WINDOW_OPEN;
            in_window = since_open < WINDOW_LENGTH;
        end
    endfunction

    // check one count after its rising edge
    task check_count;
        begin
            if (count !== expected) begin
                $display("FAIL count %0d, expected %0d", count, expected);
                errors = errors + 1;
            end
            if (window !== in_window(expected)) begin
                $display("FAIL window %b at count %0d", window, count);
                errors = errors + 1;
            end
        end
    endtask

    // count one rising edge, changing the inputs a quarter period after it
    task step;
        begin
            @(posedge clk);
            #(PERIOD / 4.0);
            expected = expected + 16'd1;
            counts = counts + 1;
            check_count;
            if (window === 1'b1 && window_opens < 0)
                window_opens = count;
            if (window === 1'b0 && window_opens >= 0 && window_closes < 0)
                window_closes = count;
        end
    endtask

    task start_dump;
        begin
            $display("dumping %0s to %0s from %0.1f us", part, vcd_file, $realtime / 1000.0);
            $dumpfile(vcd_file);
            $dumpvars(0, timer);
        end
    endtask

    initial begin

        // options
        if (!$value$plusargs("vcd=%s", vcd_file))
            vcd_file = "build/timer/wakeup_timer_gates.vcd";
        if (!$value$plusargs("part=%s", part))
            part = "run";
        if (part != "run" && part != "carry" && part != "average") begin
            $display("FAIL unknown part %0s", part);
            $finish;
        end
        if (part == "run")
            start_dump;

        // reset for two periods
        $display("reset");
        repeat (2)
            @(posedge clk);
        #(PERIOD / 4.0);
        reset_n = 1'b1;

        // load a few counts below the wrap
        // The gate opens on the falling edge after load rises, so the load takes the rising edge after that.
        $display("loading %0d, window from %0d for %0d counts", LOAD_VALUE, WINDOW_OPEN, WINDOW_LENGTH);
        @(posedge clk);
        #(PERIOD / 4.0);
        enable = 1'b1;
        load = 1'b1;
        @(posedge clk);
        #(PERIOD / 4.0);
        load = 1'b0;
        expected = LOAD_VALUE;
        check_count;

        // count up to the last count before the wrap
        while (expected != 16'hffff)
            step;
        $display("count %0d at %0.1f us", count, $realtime / 1000.0);

        // one count across the full carry
        @(negedge clk);
        if (part == "carry")
            start_dump;
        step;
        $display("count %0d after the full carry at %0.1f us", count, $realtime / 1000.0);
        if (part == "carry") begin
            @(negedge clk);
            #1;
            finish_run;
        end

        // counts after the wrap, long enough for an average count
        @(negedge clk);
        if (part == "average")
            start_dump;
        repeat (AVERAGE_COUNTS)
            step;
        @(negedge clk);
        #1;
        finish_run;
    end

    // report and stop
    task finish_run;
        begin
            $display("%0d counts, window opened at %0d and closed at %0d", counts, window_opens, window_closes);
            // the carry part stops before the window closes
            if (window_opens != WINDOW_OPEN || (part != "carry" && window_closes != (WINDOW_OPEN + WINDOW_LENGTH) % 65536)) begin
                $display("FAIL window edges");
                errors = errors + 1;
            end
            if (errors == 0)
                $display("GATE-LEVEL BENCH PASS");
            else
                $display("GATE-LEVEL BENCH FAIL with %0d errors", errors);
            $finish;
        end
    endtask

endmodule
