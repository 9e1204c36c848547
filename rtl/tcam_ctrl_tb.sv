// TCAM controller testbench

`timescale 1ns / 1ps

module tcam_ctrl_tb;

    localparam real HALF_NS           = 2.5;
    localparam int  RANDOM_SLOTS      = 2400;
    localparam int  RANDOM_SEED       = 20240611;
    localparam int  MINIMUM_COVERAGE  = 50;
    localparam int  MINIMUM_STOPS     = 10;
    localparam int  SLEEP_ODDS        = 16;
    localparam real TIME_LIMIT_NS     = 200000.0;

    typedef enum logic [2:0] {NONE, IDLE_OP, SEARCH_OP, WRITE_OP, SLEEP_OP} kind_t;
    typedef enum int {NO_GLITCH, GLITCH_SEARCH, GLITCH_WRITE} glitch_t;
    typedef enum int {RAISE_READY, RAISE_EARLY, RAISE_LATE, DATA_LATE} timing_t;

    typedef struct packed {
        kind_t       kind;
        logic [3:0]  waddr;
        logic [15:0] key;
        logic [15:0] din;
        logic [15:0] cin;
        logic [15:0] matching;
        logic        full;
    } operation_t;

    logic        clk          = 1'b0;
    logic        clock_enable = 1'b1;
    logic        rst_n;
    logic        req_search;
    logic        req_write;
    logic [15:0] key;
    logic [15:0] din;
    logic [15:0] cin;
    logic [3:0]  waddr;
    logic        sleep;
    logic        ready;
    logic [3:0]  addr;
    logic        hit;
    logic        valid;
    logic        SEARCH;
    logic        WRITE;
    logic [15:0] KEY;
    logic [15:0] DIN;
    logic [15:0] CIN;
    logic [15:0] SEL;
    logic        STBY_P;
    logic        STBY_A;
    logic        STBY_L;
    logic [15:0] MATCH;

    tcam_ctrl dut (
        .clk(clk), .rst_n(rst_n),
        .req_search(req_search), .req_write(req_write),
        .key(key), .din(din), .cin(cin), .waddr(waddr), .sleep(sleep),
        .ready(ready), .addr(addr), .hit(hit), .valid(valid),
        .SEARCH(SEARCH), .WRITE(WRITE), .KEY(KEY), .DIN(DIN), .CIN(CIN), .SEL(SEL),
        .STBY_P(STBY_P), .STBY_A(STBY_A), .STBY_L(STBY_L), .MATCH(MATCH)
    );

    tcam_array_model array (
        .SEARCH(SEARCH), .WRITE(WRITE), .KEY(KEY), .DIN(DIN), .CIN(CIN), .SEL(SEL),
        .STBY_P(STBY_P), .STBY_A(STBY_A), .MATCH(MATCH)
    );

    // A stopped clock holds its level, and every edge stays on the grid of HALF_NS.
    always #(HALF_NS)
        if (clock_enable)
            clk = ~clk;

    // figures
    int failures        = 0;
    int operations      = 0;
    int unknown_outputs = 0;
    int wake_ops        = 0;
    int floating_edges  = 0;

    // coverage
    int searches_valid   = 0;
    int searches_invalid = 0;
    int results_none     = 0;
    int results_one      = 0;
    int results_several  = 0;
    int writes_done      = 0;
    int idles_done       = 0;
    int searches_held    = 0;
    int held_taken       = 0;
    int glitches         = 0;
    int early_requests   = 0;
    int late_requests    = 0;
    int resets_applied   = 0;
    int sleeps_entered   = 0;
    int full_wakes       = 0;
    int wakes_abandoned  = 0;
    int standby_ops      = 0;
    int standby_held     = 0;
    int clock_stops      = 0;
    int clock_stops_high = 0;
    int core_losses      = 0;
    int core_losses_full = 0;

    // reference state
    logic        reset_applied   = 1'b0;
    logic        locked          = 1'b0;
    logic        lock_wait       = 1'b0;
    logic        in_second_half  = 1'b0;
    int          reset_edges     = 0;
    int          unlocked_edges  = 0;
    operation_t  current;
    operation_t  previous;
    logic [15:0] expected_key;
    logic [15:0] expected_din;
    logic [15:0] expected_cin;
    logic [15:0] board_data [16];
    logic [15:0] board_care [16];
    logic [15:0] written;
    logic        accepted_write;
    logic        accepted_search;
    logic        held_search;
    realtime     last_posedge = -1.0;
    realtime     last_negedge = -1.0;
    logic        launch_edge  = 1'b0;
    logic        result_edge  = 1'b0;
    logic        sample_edge  = 1'b0;
    event        sampled;
    logic [1:0]  depth        = 2'd0;
    logic        waking       = 1'b0;
    logic [1:0]  wake_depth   = 2'd0;
    int          wake_edges   = 0;
    realtime     clock_restarted;
    logic        core_on        = 1'b1;
    logic        search_barred  = 1'b0;
    realtime     core_moved     = -1.0;

    // requester state
    logic write_requested  = 1'b0;
    logic search_requested = 1'b0;
    logic sleep_planned    = 1'b0;
    logic sleep_level      = 1'b0;
    real  sleep_offset_ns  = 0.0;
    int   sleep_edges_left = 0;
    logic reset_due        = 1'b0;
    int   seed = RANDOM_SEED;

    task automatic fail(input string what);
        failures++;
        $display("FAIL %0.3f ns: %s", $realtime, what);
    endtask

    function automatic logic [15:0] ternary_match(input logic [15:0] search_key);
        for (int word = 0; word < 16; word++)
            ternary_match[word] = ((board_data[word] ^ search_key) & board_care[word]) == 16'h0000;
    endfunction

    function automatic logic [3:0] lowest_word(input logic [15:0] matching);
        for (int word = 0; word < 16; word++)
            if (matching[word])
                return 4'(word);
        return 4'd0;
    endfunction

    function automatic logic [15:0] random16();
        random16 = $random(seed);
    endfunction

    function automatic int random_below(input int limit);
        random_below = {$random(seed)} % limit;
    endfunction

    function automatic string kind_name(input kind_t kind);
        case (kind)
            IDLE_OP:   kind_name = "idle";
            SEARCH_OP: kind_name = "search";
            WRITE_OP:  kind_name = "write";
            SLEEP_OP:  kind_name = "standby";
            default:   kind_name = "post-reset";
        endcase
    endfunction

    function automatic operation_t empty_operation(input kind_t kind);
        empty_operation       = '0;
        empty_operation.kind  = kind;
    endfunction

    // Reference: sample requests and check each operation against its clock edges

    task automatic accept_operation();
        operation_t next;

        next = empty_operation(IDLE_OP);
        if (req_write === 1'b1) begin
            next.kind  = WRITE_OP;
            next.waddr = waddr;
            next.din   = din;
            next.cin   = cin;
            // Test each input alone, because Icarus 13 reports some concatenations wider
            // than 32 bits, such as {waddr, din, cin}, as unknown when every bit is known.
            if ($isunknown(waddr) || $isunknown(din) || $isunknown(cin))
                fail("testbench requested a write with unknown data");
            board_data[waddr] = din;
            board_care[waddr] = cin;
            written[waddr]    = 1'b1;
            writes_done++;
            if (req_search === 1'b1 && !held_search) begin
                held_search = 1'b1;
                searches_held++;
            end
        end else if (req_search === 1'b1) begin
            next.kind  = SEARCH_OP;
            next.key   = key;
            next.full  = &written;
            next.matching = ternary_match(key);
            if ($isunknown(key))
                fail("testbench requested a search with an unknown key");
            if (held_search)
                held_taken++;
            held_search = 1'b0;
            if (next.full) begin
                searches_valid++;
                if (next.matching == 16'h0000)
                    results_none++;
                else if ($onehot(next.matching))
                    results_one++;
                else
                    results_several++;
            end else begin
                searches_invalid++;
            end
        end else begin
            if (req_write !== 1'b0 || req_search !== 1'b0)
                fail("testbench left a request unknown");
            idles_done++;
        end

        accepted_write  = next.kind == WRITE_OP;
        accepted_search = next.kind == SEARCH_OP;
        previous = current;
        current  = next;
    endtask

    // No request is taken in standby, and a held one stays requested.
    task automatic skip_operation();
        accepted_write  = 1'b0;
        accepted_search = 1'b0;
        previous = current;
        current  = empty_operation(SLEEP_OP);
        standby_ops++;
        if (req_write === 1'b1 || req_search === 1'b1)
            standby_held++;
    endtask

    // The core loses its registers at full standby and comes back reset, with its launched
    // data at zero. Words written before it still count only if all 16 were.
    task automatic step_depth();
        if (sleep === 1'b1 && depth != 2'd3) begin
            if (depth == 2'd0)
                sleeps_entered++;
            depth = depth + 2'd1;
            if (depth == 2'd3) begin
                core_on       = 1'b0;
                search_barred = 1'b1;
                core_losses++;
                if (&written)
                    core_losses_full++;
                else
                    written = '0;
            end
        end else if (sleep === 1'b0 && depth != 2'd0) begin
            if (depth == 2'd3) begin
                expected_key = '0;
                expected_din = '0;
                expected_cin = '0;
            end
            if (depth == 2'd2 && !core_on)
                core_on = 1'b1;
            depth = depth - 2'd1;
            if (depth == 2'd0)
                search_barred = 1'b0;
        end
    endtask

    // Count the sampling edges of a wake up to the first one that ready marks. A sleep
    // raised again before then abandons the count.
    task automatic track_wake();
        if (waking) begin
            wake_edges++;
            if (ready === 1'b1) begin
                waking = 1'b0;
                if (wake_edges > wake_ops)
                    wake_ops = wake_edges;
                if (wake_depth == 2'd3) begin
                    full_wakes++;
                    if (wake_edges != 3)
                        fail($sformatf("wake from full standby took %0d operations, expected 3", wake_edges));
                end
            end else if (sleep === 1'b1) begin
                waking = 1'b0;
                wakes_abandoned++;
            end
        end else if (depth != 2'd0 && sleep === 1'b0) begin
            waking     = 1'b1;
            wake_depth = depth;
            wake_edges = 0;
        end
    endtask

    task automatic check_launch();
        logic [15:0] expected_sel;

        // the core's array outputs float while VDDL is off
        if (depth == 2'd3)
            return;

        expected_sel = (current.kind == WRITE_OP) ? 16'h0001 << current.waddr : 16'h0000;
        if (current.kind == SEARCH_OP)
            expected_key = current.key;
        if (current.kind == WRITE_OP) begin
            expected_din = current.din;
            expected_cin = current.cin;
        end

        if (SEL !== expected_sel)
            fail($sformatf("SEL = %h after the launch edge, expected %h", SEL, expected_sel));
        if (KEY !== expected_key)
            fail($sformatf("KEY = %h after the launch edge, expected %h", KEY, expected_key));
        if (DIN !== expected_din)
            fail($sformatf("DIN = %h after the launch edge, expected %h", DIN, expected_din));
        if (CIN !== expected_cin)
            fail($sformatf("CIN = %h after the launch edge, expected %h", CIN, expected_cin));
    endtask

    task automatic check_result();
        logic expected_valid;
        logic expected_hit;

        expected_valid = previous.kind == SEARCH_OP && previous.full;
        expected_hit   = |previous.matching;
        if (valid !== expected_valid)
            fail($sformatf("valid = %b after the %s operation, expected %b", valid,
                           kind_name(previous.kind), expected_valid));
        if (expected_valid && hit !== expected_hit)
            fail($sformatf("hit = %b for key %h, expected %b (matching words %h)", hit,
                           previous.key, expected_hit, previous.matching));
        if (expected_valid && expected_hit && addr !== lowest_word(previous.matching))
            fail($sformatf("addr = %0d for key %h, expected %0d (matching words %h)", addr,
                           previous.key, lowest_word(previous.matching), previous.matching));
    endtask

    // track the operation halves
    always @(posedge clk) begin
        last_posedge = $realtime;
        result_edge  = locked && !in_second_half;
        sample_edge  = locked && in_second_half;
        if (rst_n === 1'b0) begin
            reset_edges++;
            if (reset_edges >= 2) begin
                if (SEARCH !== 1'b1)
                    fail($sformatf("SEARCH = %b in reset, expected 1", SEARCH));
                if (WRITE !== 1'b0)
                    fail($sformatf("WRITE = %b in reset, expected 0", WRITE));
                if (ready !== 1'b0)
                    fail($sformatf("ready = %b in reset, expected 0", ready));
                if (valid !== 1'b0)
                    fail($sformatf("valid = %b in reset, expected 0", valid));
                if (SEL !== 16'h0000)
                    fail($sformatf("SEL = %h in reset, expected 0000", SEL));
                if (STBY_P !== 1'b0 || STBY_A !== 1'b0 || STBY_L !== 1'b0)
                    fail($sformatf("STBY_P = %b, STBY_A = %b, STBY_L = %b in reset, expected 0",
                                   STBY_P, STBY_A, STBY_L));
            end
        end else if (locked) begin
            if (in_second_half) begin
                if (previous.kind != NONE)
                    operations++;
                if ($isunknown(sleep))
                    fail("testbench left sleep unknown at a sampling edge");
                track_wake();
                if (depth == 2'd0)
                    accept_operation();
                else
                    skip_operation();
                step_depth();
                in_second_half = 1'b0;
                -> sampled;
            end else begin
                check_launch();
                in_second_half  = 1'b1;
            end
        end
    end

    // check the request and phase levels in the middle of each half
    always @(negedge clk) begin
        last_negedge = $realtime;
        launch_edge  = locked && !in_second_half;
        if (rst_n === 1'b1 && !locked && lock_wait) begin
            if (WRITE !== 1'b0 || SEL !== 16'h0000)
                fail($sformatf("WRITE = %b, SEL = %h before the first operation after reset", WRITE, SEL));
            if (STBY_P !== 1'b0 || STBY_A !== 1'b0)
                fail($sformatf("STBY_P = %b, STBY_A = %b before the first operation after reset", STBY_P, STBY_A));
            if (ready === 1'b1) begin
                locked          = 1'b1;
                lock_wait       = 1'b0;
                in_second_half  = 1'b1;
                current         = empty_operation(NONE);
                previous        = empty_operation(NONE);
                expected_key    = KEY;
                expected_din    = DIN;
                expected_cin    = CIN;
            end else if (++unlocked_edges == 6) begin
                fail("ready never rose after reset");
            end
        end else if (rst_n === 1'b1 && locked) begin
            if (ready !== (in_second_half && depth == 2'd0))
                fail($sformatf("ready = %b in the %s half at standby depth %0d", ready,
                               in_second_half ? "second" : "first", depth));
            if (STBY_P !== (depth >= 2'd2) || STBY_A !== (depth == 2'd3))
                fail($sformatf("STBY_P = %b, STBY_A = %b at standby depth %0d", STBY_P, STBY_A, depth));
            if (STBY_L !== (depth == 2'd3))
                fail($sformatf("STBY_L = %b at standby depth %0d", STBY_L, depth));
            if (!core_on && (addr !== 4'd0 || hit !== 1'b0 || valid !== 1'b0))
                fail($sformatf("addr = %0d, hit = %b, valid = %b with the core off, expected 0",
                               addr, hit, valid));
            if (!in_second_half) begin
                if (SEARCH !== 1'b0 || WRITE !== 1'b0)
                    fail($sformatf("SEARCH = %b, WRITE = %b in the first half", SEARCH, WRITE));
            end else begin
                check_result();
            end
            if (in_second_half && current.kind != NONE) begin
                if (SEARCH !== (current.kind == SEARCH_OP) || WRITE !== (current.kind == WRITE_OP))
                    fail($sformatf("SEARCH = %b, WRITE = %b in the second half of a %s operation",
                                   SEARCH, WRITE, kind_name(current.kind)));
            end
        end
    end

    // check that every output moves only on its own edge
    always @(SEARCH or WRITE or ready) begin
        if (rst_n === 1'b1 && $realtime != last_posedge)
            fail($sformatf("SEARCH, WRITE or ready moved off a rising edge (SEARCH = %b, WRITE = %b, ready = %b)",
                           SEARCH, WRITE, ready));
    end

    always @(STBY_L) begin
        core_moved = $realtime;
        if (STBY_L === 1'b1 && STBY_P !== 1'b1)
            fail($sformatf("STBY_L rose with STBY_P = %b", STBY_P));
    end

    always @(STBY_P) begin
        if (STBY_L === 1'b1 && STBY_P !== 1'b1)
            fail($sformatf("STBY_P = %b with STBY_L high", STBY_P));
    end

    // The core's array outputs float while VDDL is off and take their reset values as it
    // returns, both on a sampling edge.
    always @(KEY or DIN or CIN or SEL) begin
        if (rst_n === 1'b1 && !($realtime == last_negedge && launch_edge) &&
            !(STBY_L === 1'b1 || $realtime == core_moved))
            fail($sformatf("KEY, DIN, CIN or SEL moved off the launch edge (KEY = %h, DIN = %h, CIN = %h, SEL = %h)",
                           KEY, DIN, CIN, SEL));
    end

    // The isolation gates settle a step after STBY_L rises, so look once they have.
    always @(addr or hit or valid) begin
        #0;
        if (rst_n === 1'b1 && !($realtime == last_posedge && result_edge) &&
            !(STBY_L === 1'b1 && addr === 4'd0 && hit === 1'b0 && valid === 1'b0))
            fail($sformatf("addr, hit or valid moved off the end of a first half (addr = %0d, hit = %b, valid = %b)",
                           addr, hit, valid));
    end

    always @(STBY_P or STBY_A) begin
        if (rst_n === 1'b1 && !($realtime == last_posedge && sample_edge))
            fail($sformatf("STBY_P or STBY_A moved off a sampling edge (STBY_P = %b, STBY_A = %b)",
                           STBY_P, STBY_A));
    end

    // check the testbench's own sleep and clock rules
    always @(sleep) begin
        if ($realtime == last_posedge || $realtime == last_negedge)
            fail("testbench moved sleep on a clock edge");
    end

    always @(negedge sleep) begin
        if (!clock_enable)
            fail("testbench dropped sleep with the clock stopped");
        else if (clock_stops > 0 && $realtime - clock_restarted < 4 * HALF_NS)
            fail($sformatf("testbench dropped sleep %0.3f ns after the clock restarted, less than one operation",
                           $realtime - clock_restarted));
    end

    // count unknown outputs at every clock edge
    always @(negedge rst_n) begin
        if (rst_n === 1'b0) begin
            reset_applied = 1'b1;
            #0.1;
            if (STBY_P !== 1'b0 || STBY_A !== 1'b0)
                fail($sformatf("STBY_P = %b, STBY_A = %b just after reset fell, expected 0", STBY_P, STBY_A));
        end
    end

    task automatic count_unknown(input string name, input logic unknown, input string value);
        if (unknown) begin
            unknown_outputs++;
            $display("UNKNOWN %0.3f ns: %s = %s", $realtime, name, value);
        end
    endtask

    always @(posedge clk or negedge clk) begin
        if (reset_applied) begin
            count_unknown("ready", $isunknown(ready), $sformatf("%b", ready));
            count_unknown("addr", $isunknown(addr), $sformatf("%b", addr));
            count_unknown("hit", $isunknown(hit), $sformatf("%b", hit));
            count_unknown("valid", $isunknown(valid), $sformatf("%b", valid));
            count_unknown("SEARCH", $isunknown(SEARCH), $sformatf("%b", SEARCH));
            count_unknown("WRITE", $isunknown(WRITE), $sformatf("%b", WRITE));
            count_unknown("STBY_P", $isunknown(STBY_P), $sformatf("%b", STBY_P));
            count_unknown("STBY_A", $isunknown(STBY_A), $sformatf("%b", STBY_A));
            count_unknown("STBY_L", $isunknown(STBY_L), $sformatf("%b", STBY_L));

            // the core's array outputs float while the periphery is off
            if (STBY_P === 1'b1) begin
                if ($isunknown(KEY) || $isunknown(DIN) || $isunknown(CIN) || $isunknown(SEL))
                    floating_edges++;
            end else begin
                count_unknown("KEY", $isunknown(KEY), $sformatf("%h", KEY));
                count_unknown("DIN", $isunknown(DIN), $sformatf("%h", DIN));
                count_unknown("CIN", $isunknown(CIN), $sformatf("%h", CIN));
                count_unknown("SEL", $isunknown(SEL), $sformatf("%h", SEL));
            end
        end
    end

    // SEARCH and WRITE stay low from the core's loss of supply to the wake's third edge
    always @(posedge clk or negedge clk or SEARCH or WRITE) begin
        if (rst_n === 1'b1 && search_barred && (SEARCH !== 1'b0 || WRITE !== 1'b0))
            fail($sformatf("SEARCH = %b, WRITE = %b between STBY_L's rise and the wake", SEARCH, WRITE));
    end

    // Requester

    task automatic drop_requests(input logic drop_write, input logic drop_search);
        if (drop_write) begin
            req_write       = 1'b0;
            waddr           = 'x;
            din             = 'x;
            cin             = 'x;
            write_requested = 1'b0;
        end
        if (drop_search) begin
            req_search       = 1'b0;
            key              = 'x;
            search_requested = 1'b0;
        end
    endtask

    task automatic raise_requests(input logic new_write, input logic [3:0] write_address,
                                  input logic [15:0] write_data, input logic [15:0] write_care,
                                  input logic new_search, input logic [15:0] search_key);
        if (new_write) begin
            req_write       = 1'b1;
            waddr           = write_address;
            din             = write_data;
            cin             = write_care;
            write_requested = 1'b1;
        end
        if (new_search && !search_requested) begin
            req_search       = 1'b1;
            key              = search_key;
            search_requested = 1'b1;
        end
    endtask

    // Move sleep in the next slot, at the given time after its sampling edge.
    task automatic plan_sleep(input logic level, input real offset_ns);
        sleep_planned   = 1'b1;
        sleep_level     = level;
        sleep_offset_ns = offset_ns;
    endtask

    task automatic move_sleep(input logic level, input real offset_ns);
        #(offset_ns);
        sleep = level;
    endtask

    // draw a time inside a slot, on a 0.1 ns step and off the clock edges
    function automatic real random_offset();
        int tenths;

        tenths = 2 + random_below(97);
        if (tenths % 25 == 0)
            tenths++;
        random_offset = tenths / 10.0;
    endfunction

    // Run one operation slot, from just after one sampling edge to the next. A glitch is a
    // request raised and dropped again within the first half, which must not be taken.
    // RAISE_LATE and DATA_LATE move the request or its data after the middle of the ready
    // clock, to catch a controller that samples on the falling edge.
    task automatic slot(input logic new_write, input logic [3:0] write_address,
                        input logic [15:0] write_data, input logic [15:0] write_care,
                        input logic new_search, input logic [15:0] search_key,
                        input timing_t timing, input glitch_t glitch);
        logic move;

        move          = sleep_planned;
        sleep_planned = 1'b0;
        fork
            if (move)
                move_sleep(sleep_level, sleep_offset_ns);
            run_requests(new_write, write_address, write_data, write_care, new_search, search_key,
                         timing, glitch);
        join
    endtask

    task automatic run_requests(input logic new_write, input logic [3:0] write_address,
                                input logic [15:0] write_data, input logic [15:0] write_care,
                                input logic new_search, input logic [15:0] search_key,
                                input timing_t timing, input glitch_t glitch);
        logic early;
        logic fresh_search;
        logic glitch_search;
        logic glitch_write;

        early = timing == RAISE_EARLY;
        #1.0;
        drop_requests(accepted_write, accepted_search);
        fresh_search = new_search && !search_requested;

        // A write can stay requested through standby, and a glitch would drop it.
        glitch_search = glitch == GLITCH_SEARCH && !search_requested && !(early && new_search);
        glitch_write  = glitch == GLITCH_WRITE && !write_requested && !(early && new_write);
        if (glitch_search) begin
            req_search = 1'b1;
            key        = random16();
        end
        if (glitch_write) begin
            req_write = 1'b1;
            waddr     = random16();
            din       = random16();
            cin       = random16();
        end
        if (glitch_search || glitch_write)
            glitches++;

        if (early) begin
            raise_requests(new_write, write_address, write_data, write_care, new_search, search_key);
            if (new_write || new_search)
                early_requests++;
        end

        #2.5;
        drop_requests(glitch_write, glitch_search);

        #2.5;
        if (timing == RAISE_READY)
            raise_requests(new_write, write_address, write_data, write_care, new_search, search_key);
        if (timing == DATA_LATE) begin
            raise_requests(new_write, random16(), random16(), random16(), new_search, random16());
            if (new_write || new_search)
                late_requests++;
        end

        #2.5;
        if (timing == RAISE_LATE) begin
            raise_requests(new_write, write_address, write_data, write_care, new_search, search_key);
            if (new_write || new_search)
                late_requests++;
        end
        if (timing == DATA_LATE) begin
            if (new_write) begin
                waddr = write_address;
                din   = write_data;
                cin   = write_care;
            end
            if (fresh_search)
                key = search_key;
        end

        @(sampled);
    endtask

    task automatic idle_slot();
        slot(1'b0, 4'd0, 16'h0, 16'h0, 1'b0, 16'h0, RAISE_READY, NO_GLITCH);
    endtask

    task automatic write_slot(input logic [3:0] write_address, input logic [15:0] write_data,
                              input logic [15:0] write_care);
        slot(1'b1, write_address, write_data, write_care, 1'b0, 16'h0, RAISE_READY, NO_GLITCH);
    endtask

    task automatic search_slot(input logic [15:0] search_key);
        slot(1'b0, 4'd0, 16'h0, 16'h0, 1'b1, search_key, RAISE_READY, NO_GLITCH);
    endtask

    // Stop the clock for a while in full standby, high just after the sampling edge or low
    // just after the launch edge, and restart it on the grid. The slot ends at the next
    // sampling edge, and no request moves in it.
    task automatic stopped_slot(input logic stop_high, input real stop_ns);
        #1.0;
        drop_requests(accepted_write, accepted_search);
        if (!stop_high)
            #2.5;
        if (depth != 2'd3 || sleep !== 1'b1)
            fail($sformatf("testbench stopped the clock at standby depth %0d", depth));
        if (STBY_L !== 1'b1 || STBY_A !== 1'b1)
            fail($sformatf("clock stopped with STBY_L = %b, STBY_A = %b", STBY_L, STBY_A));
        clock_enable = 1'b0;
        #(stop_ns);
        clock_enable = 1'b1;
        @(clk);
        clock_restarted = $realtime;
        clock_stops++;
        if (stop_high)
            clock_stops_high++;
        @(sampled);
    endtask

    // Move sleep in an idle slot and run three slots, to full standby when it rises and to
    // the slot in which ready returns when it falls. A request raised in the next slot is
    // then taken at its closing edge.
    task automatic step_sleep(input logic level, input real offset_ns);
        plan_sleep(level, offset_ns);
        repeat (3)
            idle_slot();
        if (depth != (level ? 2'd3 : 2'd0))
            fail($sformatf("standby depth %0d three sampling edges after sleep %s", depth,
                           level ? "rose" : "fell"));
    endtask

    task automatic enter_standby(input real offset_ns);
        step_sleep(1'b1, offset_ns);
    endtask

    task automatic wake_up(input real offset_ns);
        step_sleep(1'b0, offset_ns);
    endtask

    // Assert reset at the given offset into a slot and hold it for some clocks. Every
    // request is dropped, and the words count as unwritten again. sleep keeps its level.
    task automatic apply_reset(input real offset_ns, input int clocks);
        #(offset_ns);
        rst_n            = 1'b0;
        locked           = 1'b0;
        lock_wait        = 1'b0;
        reset_edges      = 0;
        held_search      = 1'b0;
        written          = '0;
        accepted_write   = 1'b0;
        accepted_search  = 1'b0;
        depth            = 2'd0;
        waking           = 1'b0;
        core_on          = 1'b1;
        search_barred    = 1'b0;
        resets_applied++;
        drop_requests(1'b1, 1'b1);

        repeat (clocks) @(posedge clk);
        #1.3;
        rst_n          = 1'b1;
        lock_wait      = 1'b1;
        unlocked_edges = 0;
        @(sampled);
    endtask

    task automatic fill_words(input logic [15:0] base);
        for (int word = 0; word < 16; word++)
            write_slot(4'(word), base ^ {4'(word), 4'(word), 4'(word), 4'(word)}, 16'hffff);
    endtask

    // Random slots

    function automatic logic [15:0] random_care();
        if (random_below(40) == 0)
            random_care = 16'h0000;
        else
            random_care = random16() | random16();
    endfunction

    task automatic random_slot();
        logic        new_write;
        logic        new_search;
        logic [3:0]  write_address;
        logic [15:0] write_data;
        logic [15:0] write_care;
        logic [15:0] search_key;
        timing_t     timing;
        glitch_t     glitch;
        int          choice;
        int          word;

        // now and then stop the clock in full standby
        if (sleep === 1'b1 && depth == 2'd3 && sleep_edges_left >= 2 && random_below(4) == 0) begin
            stopped_slot(random_below(2), 2.5 * random_below(40) + 0.5 + random_below(10) / 10.0);
            sleep_edges_left--;
            return;
        end

        // choose the requests
        new_write  = 1'b0;
        new_search = 1'b0;
        choice     = random_below(100);
        if (search_requested) begin
            new_write = choice < 15;
        end else if (!(&written)) begin
            new_write  = choice < 60;
            new_search = choice >= 50 && choice < 80;
        end else begin
            new_write  = choice < 45;
            new_search = choice >= 30 && choice < 80;
        end
        if (write_requested)
            new_write = 1'b0;

        // prefer unwritten words until all 16 are written
        write_address = random16();
        if (!(&written) && random_below(4) != 0)
            while (written[write_address])
                write_address = write_address + 4'd1;
        word       = random_below(16);
        write_data = random_below(3) == 0 ? board_data[word] : random16();
        if ($isunknown(write_data))
            write_data = random16();
        write_care = random_care();

        // derive the key from a stored word, or draw it
        word   = random_below(16);
        choice = random_below(100);
        if (choice < 55)
            search_key = (board_data[word] & board_care[word]) | (random16() & ~board_care[word]);
        else if (choice < 70)
            search_key = board_data[word] ^ (16'h0001 << random_below(16));
        else
            search_key = random16();
        if ($isunknown(search_key))
            search_key = random16();

        // choose the request timing
        case (random_below(10))
            0, 1, 2: timing = RAISE_EARLY;
            3:       timing = RAISE_LATE;
            4:       timing = DATA_LATE;
            default: timing = RAISE_READY;
        endcase
        case (random_below(8))
            0:       glitch = GLITCH_SEARCH;
            1:       glitch = GLITCH_WRITE;
            default: glitch = NO_GLITCH;
        endcase

        // now and then hold sleep for 1 to 12 sampling edges
        if (sleep === 1'b1 && sleep_edges_left == 0) begin
            plan_sleep(1'b0, random_offset());
        end else if (sleep === 1'b0 && random_below(SLEEP_ODDS) == 0) begin
            sleep_edges_left = 1 + random_below(12);
            plan_sleep(1'b1, random_offset());
        end

        slot(new_write, write_address, write_data, write_care, new_search, search_key, timing, glitch);
        if (sleep === 1'b1 && sleep_edges_left > 0)
            sleep_edges_left--;
    endtask

    task automatic report();
        $display("[tb] %0d writes, %0d idles, %0d searches valid, %0d invalid",
                 writes_done, idles_done, searches_valid, searches_invalid);
        $display("[tb] valid results: %0d none, %0d one word, %0d several words",
                 results_none, results_one, results_several);
        $display("[tb] %0d searches held behind a write, %0d of them taken later",
                 searches_held, held_taken);
        $display("[tb] %0d glitch requests, %0d early and %0d late requests, %0d resets",
                 glitches, early_requests, late_requests, resets_applied);
        $display("[tb] %0d sleeps entered, %0d operations in standby (%0d with a request held)",
                 sleeps_entered, standby_ops, standby_held);
        $display("[tb] %0d full wakes, %0d wakes abandoned", full_wakes, wakes_abandoned);
        $display("[tb] %0d clock stops, %0d of them high", clock_stops, clock_stops_high);
        $display("[tb] %0d core power-downs, %0d with every word written", core_losses, core_losses_full);
        $display("[tb] %0d clock edges with the core's array outputs floating", floating_edges);
        $display("failures = %0d", failures);
        $display("operations = %0d", operations);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("wake_ops = %0d", wake_ops);
    endtask

    // stop a stalled run
    initial begin
        #(TIME_LIMIT_NS);
        fail("testbench stalled, time limit reached");
        report();
        $finish;
    end

    initial begin
        for (int word = 0; word < 16; word++) begin
            board_data[word] = 'x;
            board_care[word] = 'x;
        end
        written = '0;
        current  = empty_operation(NONE);
        previous = empty_operation(NONE);
        rst_n      = 1'bx;
        req_search = 1'bx;
        req_write  = 1'bx;
        key        = 'x;
        din        = 'x;
        cin        = 'x;
        waddr      = 'x;
        sleep      = 1'bx;

        // reset with every input unknown
        $display("[tb] reset with every input unknown");
        #1.0;
        rst_n = 1'b0;
        resets_applied++;
        repeat (4) @(posedge clk);
        #1.3;
        drop_requests(1'b1, 1'b1);
        sleep = 1'b0;
        #1.0;
        rst_n     = 1'b1;
        lock_wait = 1'b1;
        @(sampled);

        $display("[tb] search before any word is written");
        search_slot(16'h1234);
        idle_slot();

        $display("[tb] search accepted before the 16th write");
        for (int word = 0; word < 15; word++)
            write_slot(4'(word), 16'ha500 ^ {4'(word), 4'(word), 4'(word), 4'(word)}, 16'hffff);
        search_slot(16'ha500 ^ 16'h3333);
        write_slot(4'd15, 16'ha500 ^ 16'hffff, 16'hffff);
        search_slot(16'ha500 ^ 16'h3333);
        search_slot(16'ha500 ^ 16'hffff);
        idle_slot();

        $display("[tb] search, write, idle, search");
        search_slot(16'ha500 ^ 16'h5555);
        write_slot(4'd5, 16'h0ff0, 16'hf00f);
        idle_slot();
        search_slot(16'ha500 ^ 16'h5555);
        search_slot(16'h0bb0);
        idle_slot();

        $display("[tb] simultaneous write and search");
        slot(1'b1, 4'd2, 16'hbeef, 16'hffff, 1'b1, 16'hbeef, RAISE_READY, NO_GLITCH);
        idle_slot();
        slot(1'b1, 4'd4, 16'hcafe, 16'hff00, 1'b1, 16'hca00, RAISE_EARLY, NO_GLITCH);
        slot(1'b1, 4'd6, 16'hcafe, 16'hffff, 1'b0, 16'h0, RAISE_READY, NO_GLITCH);
        idle_slot();
        if (held_search)
            fail("a search held behind a write was never taken");

        $display("[tb] requests in the wrong half");
        slot(1'b0, 4'd0, 16'h0, 16'h0, 1'b0, 16'h0, RAISE_READY, GLITCH_SEARCH);
        slot(1'b0, 4'd0, 16'h0, 16'h0, 1'b0, 16'h0, RAISE_READY, GLITCH_WRITE);
        idle_slot();
        slot(1'b0, 4'd0, 16'h0, 16'h0, 1'b1, 16'hbeef, RAISE_EARLY, NO_GLITCH);
        idle_slot();
        slot(1'b1, 4'd7, 16'h7777, 16'h0ff0, 1'b0, 16'h0, RAISE_EARLY, GLITCH_SEARCH);
        idle_slot();
        search_slot(16'h5775);

        $display("[tb] multiple matches");
        write_slot(4'd3, 16'h9c3a, 16'hffff);
        write_slot(4'd9, 16'h9c3a, 16'hffff);
        write_slot(4'd12, 16'h9c00, 16'hff00);
        search_slot(16'h9c3a);
        search_slot(16'h9c11);
        write_slot(4'd1, 16'h0000, 16'h0000);
        search_slot(16'h9c3a);
        search_slot(16'h1111);
        write_slot(4'd1, 16'h1111, 16'hffff);
        write_slot(4'd3, 16'h3333, 16'hffff);
        search_slot(16'h9c3a);
        write_slot(4'd9, 16'h9999, 16'hffff);
        search_slot(16'h9c3a);
        idle_slot();

        $display("[tb] reset during a search");
        search_slot(16'h9c3a);
        apply_reset(6.3, 3);
        search_slot(16'h9c3a);
        fill_words(16'h4e21);
        search_slot(16'h4e21 ^ 16'h7777);

        $display("[tb] reset during a write");
        write_slot(4'd8, 16'h8888, 16'hffff);
        apply_reset(7.1, 2);
        search_slot(16'h4e21 ^ 16'h7777);
        fill_words(16'h0f1e);
        search_slot(16'h0f1e ^ 16'h2222);

        $display("[tb] reset in the first half with a request held");
        slot(1'b0, 4'd0, 16'h0, 16'h0, 1'b1, 16'h0f1e, RAISE_READY, NO_GLITCH);
        #1.0;
        drop_requests(accepted_write, accepted_search);
        raise_requests(1'b0, 4'd0, 16'h0, 16'h0, 1'b1, 16'h0f1e);
        apply_reset(1.0, 4);
        fill_words(16'h6d5c);
        search_slot(16'h6d5c ^ 16'h4444);
        idle_slot();

        $display("[tb] sleep raised together with a search");
        plan_sleep(1'b1, 7.2);
        search_slot(16'h6d5c ^ 16'h3333);
        if (current.kind != SEARCH_OP)
            fail("search raised together with sleep was not taken");
        repeat (4)
            idle_slot();

        $display("[tb] wake followed at once by a search");
        wake_up(4.2);
        search_slot(16'h6d5c ^ 16'h7777);
        if (current.kind != SEARCH_OP)
            fail("search raised as ready returned was not taken");
        idle_slot();

        $display("[tb] sleep raised together with a write");
        plan_sleep(1'b1, 2.1);
        write_slot(4'd3, 16'h3c3c, 16'hff00);
        if (current.kind != WRITE_OP)
            fail("write raised together with sleep was not taken");
        repeat (4)
            idle_slot();

        $display("[tb] wake followed at once by a write");
        wake_up(8.9);
        write_slot(4'd6, 16'h6c6c, 16'hffff);
        if (current.kind != WRITE_OP)
            fail("write raised as ready returned was not taken");
        search_slot(16'h3c00);
        search_slot(16'h6c6c);
        idle_slot();

        $display("[tb] sleep raised during a write");
        write_slot(4'd8, 16'h8181, 16'hffff);
        plan_sleep(1'b1, 4.0);
        repeat (4)
            idle_slot();
        wake_up(6.6);
        search_slot(16'h8181);
        idle_slot();

        $display("[tb] sleep held for one sampling edge");
        plan_sleep(1'b1, 5.6);
        idle_slot();
        plan_sleep(1'b0, 1.2);
        idle_slot();
        search_slot(16'h6d5c ^ 16'h9999);
        if (current.kind != SEARCH_OP)
            fail("search after a one-edge sleep was not taken");
        idle_slot();

        $display("[tb] sleep held for two sampling edges");
        plan_sleep(1'b1, 9.3);
        idle_slot();
        idle_slot();
        plan_sleep(1'b0, 0.4);
        idle_slot();
        idle_slot();
        search_slot(16'h6d5c ^ 16'hbbbb);
        if (current.kind != SEARCH_OP)
            fail("search after a two-edge sleep was not taken");
        idle_slot();

        $display("[tb] search held through standby");
        enter_standby(3.3);
        slot(1'b0, 4'd0, 16'h0, 16'h0, 1'b1, 16'h8181, RAISE_EARLY, NO_GLITCH);
        idle_slot();
        wake_up(7.7);
        if (!search_requested)
            fail("search held through standby was dropped");
        idle_slot();
        if (current.kind != SEARCH_OP)
            fail("search held through standby was not taken at the first ready edge");
        idle_slot();

        $display("[tb] clock stopped high in standby, restarted one operation before sleep falls");
        enter_standby(6.4);
        slot(1'b1, 4'd10, 16'ha1a1, 16'hffff, 1'b0, 16'h0, RAISE_READY, NO_GLITCH);
        stopped_slot(1'b1, 41.3);
        wake_up(2.8);
        idle_slot();
        if (current.kind != WRITE_OP)
            fail("write held through a clock stop was not taken at the first ready edge");
        search_slot(16'ha1a1);
        idle_slot();

        $display("[tb] clock stopped low in standby, restarted one operation before sleep falls");
        enter_standby(0.9);
        stopped_slot(1'b0, 23.7);
        wake_up(5.3);
        search_slot(16'h6d5c ^ 16'hdddd);
        idle_slot();

        $display("[tb] reset while asleep, sleep held through it");
        enter_standby(1.7);
        idle_slot();
        apply_reset(4.4, 3);
        idle_slot();
        idle_slot();
        if (depth != 2'd3)
            fail($sformatf("standby depth %0d after a reset with sleep held, expected 3", depth));
        wake_up(6.1);

        // The words count as unwritten, and a reset in full standby leaves the model's
        // contents unknown, so every search key below matches a word written since.
        $display("[tb] standby entered before every word is written");
        for (int word = 0; word < 8; word++)
            write_slot(4'(word), 16'h1b3d ^ {4'(word), 4'(word), 4'(word), 4'(word)}, 16'hffff);
        enter_standby(8.1);
        idle_slot();
        wake_up(3.9);
        search_slot(16'h1b3d ^ 16'h2222);
        for (int word = 8; word < 15; word++)
            write_slot(4'(word), 16'h1b3d ^ {4'(word), 4'(word), 4'(word), 4'(word)}, 16'hffff);
        search_slot(16'h1b3d ^ 16'h2222);
        write_slot(4'd15, 16'h1b3d ^ 16'hffff, 16'hffff);
        search_slot(16'h1b3d ^ 16'h2222);
        for (int word = 0; word < 8; word++)
            write_slot(4'(word), 16'h1b3d ^ {4'(word), 4'(word), 4'(word), 4'(word)}, 16'hffff);
        search_slot(16'h1b3d ^ 16'h2222);
        idle_slot();

        $display("[tb] clock stopped one operation after the third entry edge");
        enter_standby(2.6);
        idle_slot();
        stopped_slot(1'b0, 57.5);
        wake_up(7.4);
        search_slot(16'h1b3d ^ 16'h2222);
        idle_slot();

        $display("[tb] repeated sleeps with some words written");
        apply_reset(3.7, 2);
        for (int round = 0; round < 6; round++) begin
            for (int word = 0; word < 3 + 2 * round; word++)
                write_slot(4'(word), 16'h2c4e ^ {4'(round), 4'(word), 4'(word), 4'(round)}, 16'hffff);
            enter_standby(1.1 + round);
            wake_up(8.8 - round);
            search_slot(16'h2c4e);
        end
        fill_words(16'h2c4e);
        search_slot(16'h2c4e ^ 16'h1001);
        idle_slot();
        $display("[tb] directed cases done, %0d failures", failures);

        $display("[tb] random slots, seed %0d", RANDOM_SEED);
        for (int count = 1; count <= RANDOM_SLOTS; count++) begin
            // hold a reset back until the macro is awake
            if (count == 800 || count == 1700)
                reset_due = 1'b1;
            if (reset_due && sleep === 1'b0 && depth == 2'd0) begin
                reset_due = 1'b0;
                apply_reset(0.5 + random_below(90) / 10.0, 2 + random_below(3));
            end else begin
                random_slot();
            end
            if (count % 400 == 0)
                $display("[tb] %0d of %0d random slots, %0d operations checked, %0d failures",
                         count, RANDOM_SLOTS, operations, failures);
        end

        // Wake and drain the last operations. The first idle slot keeps a restarted clock
        // running for one operation before sleep falls.
        idle_slot();
        if (sleep === 1'b1)
            plan_sleep(1'b0, random_offset());
        repeat (6)
            idle_slot();
        if (held_search)
            fail("a search held behind a write was never taken");
        if ((write_requested && !accepted_write) || (search_requested && !accepted_search))
            fail("a request was still held at the end of the run");
        if (reset_due)
            fail("a random reset was never applied");
        if (full_wakes == 0)
            fail("no wake from full standby");
        if (core_losses_full < MINIMUM_STOPS || core_losses - core_losses_full < MINIMUM_STOPS)
            fail($sformatf("%0d core power-downs with every word written and %0d without, below %0d",
                           core_losses_full, core_losses - core_losses_full, MINIMUM_STOPS));

        // check coverage
        if (results_none < MINIMUM_COVERAGE || results_one < MINIMUM_COVERAGE ||
            results_several < MINIMUM_COVERAGE || searches_held < MINIMUM_COVERAGE ||
            glitches < MINIMUM_COVERAGE || early_requests < MINIMUM_COVERAGE ||
            late_requests < MINIMUM_COVERAGE || sleeps_entered < MINIMUM_COVERAGE ||
            full_wakes < MINIMUM_COVERAGE || clock_stops < MINIMUM_STOPS ||
            searches_invalid < 10)
            fail($sformatf("coverage below %0d in some class", MINIMUM_COVERAGE));

        report();
        $finish;
    end

endmodule
