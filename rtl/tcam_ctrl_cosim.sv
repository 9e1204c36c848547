// tcam_ctrl for ngspice d_cosim

`timescale 1ns / 1ps

// The bench sees the ports as fixed vectors, so no simulator can reorder them. ngspice's
// Icarus shim carries at most 32 bits a port, so each direction is split into words of 32,
// and bit 0 of the last word is the last node of its list in the deck.
module tcam_ctrl_cosim (
    input  wire  [31:0] in_0,
    input  wire  [31:0] in_1,
    input  wire  [8:0]  in_2,
    output logic [31:0] out_0,
    output logic [31:0] out_1,
    output logic [11:0] out_2
);

    logic [72:0] in;
    logic [75:0] out;

    assign in = {in_0, in_1, in_2};
    assign {out_0, out_1, out_2} = out;

    tcam_ctrl ctrl (
        .clk        (in[72]),
        .rst_n      (in[71]),
        .req_search (in[70]),
        .req_write  (in[69]),
        .sleep      (in[68]),
        .key        (in[67:52]),
        .din        (in[51:36]),
        .cin        (in[35:20]),
        .waddr      (in[19:16]),
        .MATCH      (in[15:0]),
        .ready      (out[75]),
        .addr       (out[74:71]),
        .hit        (out[70]),
        .valid      (out[69]),
        .SEARCH     (out[68]),
        .WRITE      (out[67]),
        .STBY_P     (out[66]),
        .STBY_A     (out[65]),
        .STBY_L     (out[64]),
        .KEY        (out[63:48]),
        .DIN        (out[47:32]),
        .CIN        (out[31:16]),
        .SEL        (out[15:0])
    );

endmodule
