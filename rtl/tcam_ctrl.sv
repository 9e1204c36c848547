// TCAM search controller

`timescale 1ns / 1ps

module tcam_ctrl (
    input  logic        clk,
    input  logic        rst_n,

    // user side
    input  logic        req_search,
    input  logic        req_write,
    input  logic [15:0] key,
    input  logic [15:0] din,
    input  logic [15:0] cin,
    input  logic [3:0]  waddr,
    input  logic        sleep,
    output logic        ready,
    output logic [3:0]  addr,
    output logic        hit,
    output logic        valid,

    // array and switch side
    output logic        SEARCH,
    output logic        WRITE,
    output logic [15:0] KEY,
    output logic [15:0] DIN,
    output logic [15:0] CIN,
    output logic [15:0] SEL,
    output logic        STBY_P,
    output logic        STBY_A,
    output logic        STBY_L,
    input  logic [15:0] MATCH
);

    logic       second_half;
    logic       all_written;
    logic       core_rst_n;
    logic       core_search;
    logic       core_write;
    logic [3:0] core_addr;
    logic       core_hit;
    logic       core_valid;
    logic       core_full;

    tcam_seq seq (
        .clk, .rst_n, .sleep, .ready, .addr, .hit, .valid,
        .second_half, .all_written, .core_rst_n,
        .core_search, .core_write, .core_addr, .core_hit, .core_valid, .core_full,
        .SEARCH, .WRITE, .STBY_P, .STBY_A, .STBY_L
    );

    tcam_core core (
        .clk, .rst_n(core_rst_n), .second_half, .ready, .all_written,
        .req_search, .req_write, .key, .din, .cin, .waddr,
        .addr(core_addr), .hit(core_hit), .valid(core_valid),
        .search(core_search), .write(core_write), .full(core_full),
        .KEY, .DIN, .CIN, .SEL, .MATCH
    );

`ifndef SYNTHESIS
    // Model VDDL for simulation: every register of the core is unknown while STBY_L is
    // high. Its reset input is forced inactive meanwhile, so that at STBY_L's fall the
    // held reset sets every register again, as it does while VDDL ramps.
    always @(STBY_L) begin
        if (STBY_L === 1'b1) begin
            force core.rst_n       = 1'b1;
            force core.op          = 'x;
            force core.last_op     = 'x;
            force core.launch      = 'x;
            force core.launch_key  = 'x;
            force core.launch_data = 'x;
            force core.key_hold    = 'x;
            force core.din_hold    = 'x;
            force core.cin_hold    = 'x;
            force core.sel_hold    = 'x;
            force core.written     = 'x;
            force core.last_full   = 'x;
            force core.addr        = 'x;
            force core.hit         = 'x;
            force core.valid       = 'x;
            force core.search      = 'x;
            force core.write       = 'x;
            force core.KEY         = 'x;
            force core.DIN         = 'x;
            force core.CIN         = 'x;
            force core.SEL         = 'x;
        end else begin
            release core.op;
            release core.last_op;
            release core.launch;
            release core.launch_key;
            release core.launch_data;
            release core.key_hold;
            release core.din_hold;
            release core.cin_hold;
            release core.sel_hold;
            release core.written;
            release core.last_full;
            release core.addr;
            release core.hit;
            release core.valid;
            release core.search;
            release core.write;
            release core.KEY;
            release core.DIN;
            release core.CIN;
            release core.SEL;
            release core.rst_n;
        end
    end
`endif

endmodule
