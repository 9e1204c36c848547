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
    input  logic        STBY_P,
    input  logic        STBY_A,
    output logic [15:0] MATCH
);

    logic [15:0] data [16];
    logic [15:0] care [16];
    logic [15:0] discharged;
    logic        sensing;
    int unsigned evaluation;
    int          seed;
    logic        periphery_off;
    logic        array_raised;
    realtime     periphery_moved = -1.0;
    realtime     array_moved     = -1.0;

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

    function automatic logic awake();
        awake = STBY_P === 1'b0 && STBY_A === 1'b0;
    endfunction

    function automatic logic [15:0] mismatches(input logic [15:0] search_key);
        for (int word = 0; word < 16; word++)
            mismatches[word] = |((data[word] ^ search_key) & care[word]);
    endfunction

    // Write the selected words, once a WRITE that falls on the edge that raises STBY_P has
    // come through its isolation gate.
    always @(WRITE or DIN or CIN or SEL or STBY_P or STBY_A) begin
        #0;
        if (WRITE !== 1'b0) begin
            for (int word = 0; word < 16; word++) begin
                if (SEL[word] === 1'b1 && WRITE === 1'b1 && awake()) begin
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
        if (SEARCH === 1'b1 && awake()) begin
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

    // The sense stages have no supply in standby. SEARCH reaches the array through an
    // isolation gate, so one that falls on the same edge is let settle first.
    always @(STBY_P or STBY_A) begin
        #0;
        if (SEARCH !== 1'b0 && !awake()) begin
            evaluation++;
            sensing = 1'b0;
            MATCH   = 'x;
        end
    end

    // Lose every word when the array is raised without the periphery off, or the periphery
    // comes back before the array is down. A move of both in the same instant counts as out
    // of order, whichever of the two the simulator updates first.
    always @(STBY_P or STBY_A) begin
        if (STBY_P !== periphery_off)
            periphery_moved = $realtime;
        if (STBY_A !== array_raised)
            array_moved = $realtime;

        if (array_raised === 1'b0 && STBY_A !== 1'b0 &&
            (STBY_P !== 1'b1 || periphery_moved == $realtime))
            forget_words();
        if (periphery_off === 1'b1 && STBY_P !== 1'b1 &&
            (STBY_A !== 1'b0 || array_moved == $realtime))
            forget_words();

        periphery_off = STBY_P;
        array_raised  = STBY_A;
    end

    task automatic forget_words();
        for (int word = 0; word < 16; word++) begin
            data[word] = 'x;
            care[word] = 'x;
        end
    endtask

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
