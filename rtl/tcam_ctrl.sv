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
    output logic        ready,
    output logic [3:0]  addr,
    output logic        hit,
    output logic        valid,

    // array side
    output logic        SEARCH,
    output logic        WRITE,
    output logic [15:0] KEY,
    output logic [15:0] DIN,
    output logic [15:0] CIN,
    output logic [15:0] SEL,
    input  logic [15:0] MATCH
);

    typedef enum logic [1:0] {IDLE, FIND, STORE} op_t;

    logic        second_half;
    op_t         op;
    op_t         last_op;
    logic [15:0] key_hold;
    logic [15:0] din_hold;
    logic [15:0] cin_hold;
    logic [3:0]  waddr_hold;
    logic [15:0] written;
    logic        op_full;
    logic        last_full;

    // One operation is two clocks. The clock whose closing edge starts an operation is
    // the second half of the one before, and ready marks it.
    assign ready = second_half;

    // accept a request and close the previous operation
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            second_half <= 1'b0;
            op          <= IDLE;
            last_op     <= IDLE;
            key_hold    <= '0;
            din_hold    <= '0;
            cin_hold    <= '0;
            waddr_hold  <= '0;
            written     <= '0;
            op_full     <= 1'b0;
            last_full   <= 1'b0;
            SEARCH      <= 1'b1;
            WRITE       <= 1'b0;
        end else if (second_half) begin
            second_half <= 1'b0;
            last_op     <= op;
            last_full   <= op_full;
            op_full     <= &written;
            SEARCH      <= 1'b0;
            WRITE       <= 1'b0;
            if (req_write) begin
                op         <= STORE;
                din_hold   <= din;
                cin_hold   <= cin;
                waddr_hold <= waddr;
                written[waddr] <= 1'b1;
            end else if (req_search) begin
                op       <= FIND;
                key_hold <= key;
            end else begin
                op <= IDLE;
            end
        end else begin
            // the idle slot after reset leaves SEARCH high, so every latch stays transparent
            second_half <= 1'b1;
            if (op == FIND)
                SEARCH <= 1'b1;
            if (op == STORE)
                WRITE <= 1'b1;
        end
    end

    // Launch the data in the middle of the first half, after every phase has closed, and
    // register the last search's result while LAT is low.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            KEY   <= '0;
            DIN   <= '0;
            CIN   <= '0;
            SEL   <= '0;
            addr  <= '0;
            hit   <= 1'b0;
            valid <= 1'b0;
        end else if (!second_half) begin
            if (op == FIND)
                KEY <= key_hold;
            if (op == STORE) begin
                DIN <= din_hold;
                CIN <= cin_hold;
            end
            SEL <= (op == STORE) ? 16'(1) << waddr_hold : '0;

            valid <= (last_op == FIND) && last_full;
            if (last_op == FIND) begin
                addr <= lowest(MATCH);
                hit  <= |MATCH;
            end
        end
    end

    function automatic logic [3:0] lowest(input logic [15:0] match);
        lowest = '0;
        for (int word = 15; word >= 0; word--)
            if (match[word])
                lowest = 4'(word);
    endfunction

endmodule
