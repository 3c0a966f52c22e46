// ring/core.v -- the small core of the umbrellapad demonstration ring:
// an 8-bit binary counter with asynchronous active-low reset, a count enable,
// a synchronous clear and a terminal-count flag (tc = 1 while q = 255).
// Synthesized by Yosys + ABC onto sky130_fd_sc_hd (umbrellapad.ring).
module core (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       en,
    input  wire       clr,
    output reg  [7:0] q,
    output wire       tc
);
    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            q <= 8'd0;
        else if (clr)
            q <= 8'd0;
        else if (en)
            q <= q + 8'd1;
    assign tc = &q;
endmodule
