// TCAM array behavioural model

`timescale 1ns / 1ps

module tcam_array_model #(
    parameter real         EVAL_NS = 1.4,
    parameter int unsigned SEED    = 32'h7cab_0001
) (
    input  logic        SEARCH,
    input  logic        WRITE,
    input  logic [15:0] KEY,
    input  logic [15:0] DIN,
    input  logic [15:0] CIN,
    input  logic [15:0] SEL,
    output logic [15:0] MATCH
);

    logic [15:0] data [16];
    logic [15:0] care [16];
    logic [15:0] discharged;
    logic        sensing;
    int unsigned evaluation;
    int          seed;

    // fill the array at power-up
    initial begin
        seed = SEED;
        for (int word = 0; word < 16; word++) begin
            data[word] = $random(seed);
            care[word] = $random(seed);
        end
        discharged = '0;
        sensing    = 1'b0;
        evaluation = 0;
        MATCH      = 'x;
    end

    function automatic logic [15:0] mismatches(input logic [15:0] search_key);
        for (int word = 0; word < 16; word++)
            mismatches[word] = |((data[word] ^ search_key) & care[word]);
    endfunction

    // write the selected words
    always @(WRITE or DIN or CIN or SEL) begin
        if (WRITE !== 1'b0) begin
            for (int word = 0; word < 16; word++) begin
                if (SEL[word] === 1'b1 && WRITE === 1'b1) begin
                    data[word] = DIN;
                    care[word] = CIN;
                end else if (SEL[word] !== 1'b0) begin
                    data[word] = 'x;
                    care[word] = 'x;
                end
            end
        end
    end

    task automatic settle(input int unsigned started);
        #(EVAL_NS);
        if (evaluation == started) begin
            sensing = 1'b1;
            MATCH   = ~discharged;
        end
    endtask

    // Start every evaluate with all MATCH bits high, because the latch opens together
    // with EVAL and SO of a mismatching word takes EVAL_NS to rise.
    always @(SEARCH) begin
        evaluation++;
        if (SEARCH === 1'b1) begin
            discharged = mismatches(KEY);
            sensing    = 1'b0;
            MATCH      = '1;
            fork
                settle(evaluation);
            join_none
        end else if (SEARCH === 1'b0) begin
            sensing = 1'b0;
        end else begin
            sensing = 1'b0;
            MATCH   = 'x;
        end
    end

    // A search-line edge during evaluate discharges every word that compares the bit, and a
    // discharged line stays low until the next precharge.
    always @(KEY) begin
        if (SEARCH === 1'b1) begin
            discharged = discharged | mismatches(KEY);
            if (sensing)
                MATCH = ~discharged;
        end
    end

endmodule
