// Latch-based clock gate

`timescale 1ns/1ps

module clock_gate (
    input  logic clk,
    input  logic rst_n,
    input  logic enable,
    output logic clk_gated
);

    logic enable_latched;

    // transparent while clk is low; reset opens the gate so the reset state is clocked in
    always_latch begin
        if (!rst_n)
            enable_latched = 1'b1;
        else if (!clk)
            enable_latched = enable;
    end

    assign clk_gated = clk & enable_latched;

endmodule
