// TCAM controller core, on the switched supply

`timescale 1ns / 1ps

module tcam_core (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        second_half,
    input  logic        ready,
    input  logic        all_written,

    // user side
    input  logic        req_search,
    input  logic        req_write,
    input  logic [15:0] key,
    input  logic [15:0] din,
    input  logic [15:0] cin,
    input  logic [3:0]  waddr,
    output logic [3:0]  addr,
    output logic        hit,
    output logic        valid,

    // sequencer side
    output logic        search,
    output logic        write,
    output logic        full,

    // array side
    output logic [15:0] KEY,
    output logic [15:0] DIN,
    output logic [15:0] CIN,
    output logic [15:0] SEL,
    input  logic [15:0] MATCH
);

    localparam logic [1:0] IDLE  = 2'd0;
    localparam logic [1:0] FIND  = 2'd1;
    localparam logic [1:0] STORE = 2'd2;

    logic [1:0]  op;
    logic [1:0]  last_op;
    logic        launch;
    logic        launch_key;
    logic        launch_data;
    logic [15:0] key_hold;
    logic [15:0] din_hold;
    logic [15:0] cin_hold;
    logic [15:0] sel_hold;
    logic [15:0] written;
    logic        last_full;

    assign full = &written;

    // Accept a request and close the previous operation at the start of the first half.
    // The launch flags hold for the first half only, so the falling-edge registers need
    // no decoding: the half-period path to them is one flip-flop and a multiplexer.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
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
            last_full   <= 1'b0;
            addr        <= '0;
            hit         <= 1'b0;
            valid       <= 1'b0;
            search      <= 1'b1;
            write       <= 1'b0;
        end else if (second_half) begin
            last_op     <= op;
            last_full   <= all_written;
            launch      <= 1'b1;
            launch_key  <= ready && req_search && !req_write;
            launch_data <= ready && req_write;
            sel_hold    <= ready && req_write ? 16'(1) << waddr : '0;
            search      <= 1'b0;
            write       <= 1'b0;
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
            // Reset leaves search high until the first half ends, so every latch is
            // transparent at power-up; the sequencer holds it off the array after a wake.
            launch      <= 1'b0;
            launch_key  <= 1'b0;
            launch_data <= 1'b0;
            search      <= op == FIND;
            write       <= op == STORE;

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
