// ------------------------------------------------------------------------------------------------
// two_flop.v
// One toggling flop on each of two clocks
// ------------------------------------------------------------------------------------------------
module two_flop (
    input  wire clk_a,
    input  wire clk_b,
    output reg  out_a,
    output reg  out_b
);

    initial begin
        out_a = 1'b0;
        out_b = 1'b0;
    end

    always @(posedge clk_a) out_a <= ~out_a;
    always @(posedge clk_b) out_b <= ~out_b;

endmodule
