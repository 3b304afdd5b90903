// Clock path and test mux

`timescale 1ps / 1ps

module clock_path (
    input  logic run,
    input  logic force_set,
    input  logic force_clear,
    input  logic sel0,
    input  logic sel1,
    output logic clk_in,
    output logic clk_gated,
    output logic ck200,
    output logic [1:0] test_sel
);

    // Clock input, 400 MHz
    initial clk_in = 1'b0;
    always #1250 clk_in = ~clk_in;

    // Synchronise run, cleared while run is low
    logic [1:0] run_sync;

    always_ff @(posedge clk_in or negedge run)
        if (!run)
            run_sync <= 2'b00;
        else
            run_sync <= {run_sync[0], 1'b1};

    // Gate the clock
    // The latch is open only while clk_in is low, so a change of run never cuts a pulse short.
    logic enable;

    always_latch
        if (!clk_in)
            enable = run_sync[1];

    assign clk_gated = clk_in & enable;

    // Divide by two with asynchronous forces
    always_ff @(posedge clk_gated or posedge force_set or posedge force_clear)
        if (force_clear)
            ck200 <= 1'b0;
        else if (force_set)
            ck200 <= 1'b1;
        else
            ck200 <= ~ck200;

    // Test mux
    // Bit c is high while channel c's transmission gate to test_out is closed.
    assign test_sel = {sel1, sel0};

endmodule
