// TCAM controller sequencer, always on

`timescale 1ns / 1ps

module tcam_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sleep,
    output logic       ready,
    output logic [3:0] addr,
    output logic       hit,
    output logic       valid,

    // core side
    output logic       second_half,
    output logic       all_written,
    output logic       core_rst_n,
    input  logic       core_search,
    input  logic       core_write,
    input  logic [3:0] core_addr,
    input  logic       core_hit,
    input  logic       core_valid,
    input  logic       core_full,

    // array and switch side
    output logic       SEARCH,
    output logic       WRITE,
    output logic       STBY_P,
    output logic       STBY_A,
    output logic       STBY_L
);

    logic hold;
    logic core_on;
    logic run;
    logic next_p;
    logic next_a;
    logic full_seen;

    // Standby is a thermometer code {hold, STBY_P, STBY_A}: sleep shifts a one in from the
    // awake end at every sampling edge, and a low sleep shifts it back out.
    assign next_p = sleep ? hold : STBY_A;
    assign next_a = sleep && STBY_P;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            second_half <= 1'b0;
            hold        <= 1'b0;
            STBY_P      <= 1'b0;
            STBY_A      <= 1'b0;
            core_on     <= 1'b1;
            run         <= 1'b1;
            all_written <= 1'b0;
        end else if (second_half) begin
            second_half <= 1'b0;
            hold        <= sleep || STBY_P;
            STBY_P      <= next_p;
            STBY_A      <= next_a;
            all_written <= all_written || full_seen;

            // The core goes off with STBY_A and comes out of reset only with VDDP, one
            // operation after VDDL returns.
            if (core_on)
                core_on <= !next_a;
            else
                core_on <= !next_p;
        end else begin
            second_half <= 1'b1;

            // SEARCH and WRITE close once the periphery is off and open half an operation
            // after the wake, when the core's reset value of SEARCH has been cleared.
            if (run)
                run <= !STBY_P;
            else
                run <= !hold;
        end
    end

    assign STBY_L     = STBY_A;
    assign core_rst_n = rst_n && core_on;
    assign ready      = second_half && run && !hold;

    // Isolation from the core, which floats while VDDL is off. Every gate is a kit AND
    // (a NAND and an inverter), so that a floating input finds no path from VDD to VSS.
    sg13g2_and2_1 iso_search (.X(SEARCH),    .A(core_search),  .B(run));
    sg13g2_and2_1 iso_write  (.X(WRITE),     .A(core_write),   .B(run));
    sg13g2_and2_1 iso_addr0  (.X(addr[0]),   .A(core_addr[0]), .B(core_on));
    sg13g2_and2_1 iso_addr1  (.X(addr[1]),   .A(core_addr[1]), .B(core_on));
    sg13g2_and2_1 iso_addr2  (.X(addr[2]),   .A(core_addr[2]), .B(core_on));
    sg13g2_and2_1 iso_addr3  (.X(addr[3]),   .A(core_addr[3]), .B(core_on));
    sg13g2_and2_1 iso_hit    (.X(hit),       .A(core_hit),     .B(core_on));
    sg13g2_and2_1 iso_valid  (.X(valid),     .A(core_valid),   .B(core_on));
    sg13g2_and2_1 iso_full   (.X(full_seen), .A(core_full),    .B(core_on));

endmodule
