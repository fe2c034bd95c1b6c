// Mapping check design: registers, a latch and a gated clock, with no logic between them
module bank (
    input  wire       clk,
    input  wire       rst_n,
    input  wire [3:0] d,
    input  wire       hold_en,
    input  wire       hold_d,
    input  wire       gate_en,
    input  wire       scan_en,
    input  wire [1:0] gated_d,
    output reg  [3:0] bank_q,
    output reg        hold_q,
    output reg  [1:0] gated_q
);
    wire gated_clk;

    // register bank
    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            bank_q <= 4'b0;
        else
            bank_q <= d;

    // latch, transparent high
    always @*
        if (hold_en)
            hold_q = hold_d;

    // gated clock
    sg13g2_slgcp_1 clock_gate (
        .CLK(clk),
        .GATE(gate_en),
        .SCE(scan_en),
        .GCLK(gated_clk)
    );

    always @(posedge gated_clk or negedge rst_n)
        if (!rst_n)
            gated_q <= 2'b0;
        else
            gated_q <= gated_d;
endmodule
