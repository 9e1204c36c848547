module blk (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] din,
    output logic       copy,
    output logic [1:0] dout,
    output logic       zero,
    output logic       \flag$out
);
endmodule
