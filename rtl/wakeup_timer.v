// Wake-up timer

`timescale 1ns / 1ps

module wakeup_timer (
    input  wire        clk,
    input  wire        reset_n,
    input  wire        enable,
    input  wire        load,
    input  wire [15:0] load_value,
    input  wire [15:0] window_open,
    input  wire [15:0] window_length,
    output reg  [15:0] count,
    output reg         window,
    output wire        gated_clock
);

    // Sample the gate's enable while the clock is low, so that the gated clock never glitches.
    // Only this flop sees the free clock, and it toggles only when enable or load changes.
    reg gate_enable;
    wire gated_clk = clk & gate_enable;

    // The gated clock leaves the timer too, so that the shared-rail bench can load the clock
    // network that it drives.
    assign gated_clock = gated_clk;

    always @(negedge clk or negedge reset_n) begin
        if (!reset_n)
            gate_enable <= 1'b0;
        else
            gate_enable <= enable | load;
    end

    // next count and whether it lies in the window, modulo 2^16
    wire [15:0] next_count = load ? load_value : count + 16'd1;
    wire [15:0] since_open = next_count - window_open;
    wire next_window = since_open < window_length;

    // count and window on the gated clock
    always @(posedge gated_clk or negedge reset_n) begin
        if (!reset_n) begin
            count <= 16'd0;
            window <= 1'b0;
        end else begin
            count <= next_count;
            window <= next_window;
        end
    end

endmodule
