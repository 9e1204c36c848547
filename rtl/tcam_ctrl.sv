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

    // array side
    output logic        SEARCH,
    output logic        WRITE,
    output logic [15:0] KEY,
    output logic [15:0] DIN,
    output logic [15:0] CIN,
    output logic [15:0] SEL,
    output logic        STBY_P,
    output logic        STBY_A,
    input  logic [15:0] MATCH
);

    typedef enum logic [1:0] {IDLE, FIND, STORE} op_t;

    logic        second_half;
    op_t         op;
    op_t         last_op;
    logic        launch;
    logic        launch_key;
    logic        launch_data;
    logic [15:0] key_hold;
    logic [15:0] din_hold;
    logic [15:0] cin_hold;
    logic [15:0] sel_hold;
    logic [15:0] written;
    logic        op_full;
    logic        last_full;
    logic [1:0]  depth;
    logic [1:0]  next_depth;

    // One operation is two clocks. The clock whose closing edge starts an operation is
    // the second half of the one before, and ready marks it while the macro is awake.

    // Standby deepens one step an operation while sleep is sampled high and comes back one
    // step an operation while it is low: 0 awake, 1 no request taken, 2 periphery off, 3 array raised.
    // Every closing edge of a second half samples sleep, so a falling sleep is seen with
    // ready low, and the step through depth 1 completes the operation in flight on entry.
    always_comb begin
        next_depth = depth;
        if (sleep && depth != 2'd3)
            next_depth = depth + 2'd1;
        else if (!sleep && depth != 2'd0)
            next_depth = depth - 2'd1;
    end

    // Accept a request and close the previous operation at the start of the first half.
    // The launch flags hold for the first half only, so the falling-edge registers need
    // no decoding: the half-period path to them is one flip-flop and a multiplexer.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            second_half <= 1'b0;
            ready       <= 1'b0;
            depth       <= 2'd0;
            STBY_P      <= 1'b0;
            STBY_A      <= 1'b0;
            op          <= IDLE;
            last_op     <= IDLE;
            launch      <= 1'b0;
            launch_key  <= 1'b0;
            launch_data <= 1'b0;
            key_hold    <= '0;
            din_hold    <= '0;
            cin_hold    <= '0;
            sel_hold    <= '0;
            written     <= '0;
            op_full     <= 1'b0;
            last_full   <= 1'b0;
            addr        <= '0;
            hit         <= 1'b0;
            valid       <= 1'b0;
            SEARCH      <= 1'b1;
            WRITE       <= 1'b0;
        end else if (second_half) begin
            second_half <= 1'b0;
            ready       <= 1'b0;
            depth       <= next_depth;
            STBY_P      <= next_depth[1];
            STBY_A      <= next_depth == 2'd3;
            last_op     <= op;
            last_full   <= op_full;
            op_full     <= &written;
            launch      <= 1'b1;
            launch_key  <= ready && req_search && !req_write;
            launch_data <= ready && req_write;
            sel_hold    <= ready && req_write ? 16'(1) << waddr : '0;
            SEARCH      <= 1'b0;
            WRITE       <= 1'b0;
            if (ready && req_write) begin
                op       <= STORE;
                din_hold <= din;
                cin_hold <= cin;
                written[waddr] <= 1'b1;
            end else if (ready && req_search) begin
                op       <= FIND;
                key_hold <= key;
            end else begin
                op <= IDLE;
            end
        end else begin
            // the idle slot after reset leaves SEARCH high, so every latch stays transparent
            second_half <= 1'b1;
            ready       <= depth == 2'd0;
            launch      <= 1'b0;
            launch_key  <= 1'b0;
            launch_data <= 1'b0;
            if (op == FIND)
                SEARCH <= 1'b1;
            if (op == STORE)
                WRITE <= 1'b1;

            // Register the last search's result at the end of the first half: LAT has been
            // low since its start and opens only after SEARCH rises through the phase driver.
            valid <= (last_op == FIND) && last_full;
            if (last_op == FIND) begin
                addr <= lowest(MATCH);
                hit  <= |MATCH;
            end
        end
    end

    // launch the data in the middle of the first half, after every phase has closed
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            KEY <= '0;
            DIN <= '0;
            CIN <= '0;
            SEL <= '0;
        end else begin
            if (launch_key)
                KEY <= key_hold;
            if (launch_data) begin
                DIN <= din_hold;
                CIN <= cin_hold;
            end
            if (launch)
                SEL <= sel_hold;
        end
    end

    function automatic logic [3:0] lowest(input logic [15:0] match);
        lowest = '0;
        for (int word = 15; word >= 0; word--)
            if (match[word])
                lowest = 4'(word);
    endfunction

endmodule
