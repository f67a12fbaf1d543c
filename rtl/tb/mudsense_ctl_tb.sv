// =============================================================================
// mudsense_ctl_tb.sv -- random self-checking testbench of the sequencer
// =============================================================================

`timescale 1ps / 1ps

module mudsense_ctl_tb;

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------
    localparam int     CYCLES      = 200000;
    localparam int     WARM_UP     = 20;
    localparam int     SHOWN       = 20;
    localparam longint PERIOD      = 100_000;
    localparam longint FIRST_EDGE  = PERIOD / 2;
    localparam longint EDGE_GUARD  = 1_000;
    localparam longint SAMPLE_LAG  = 500;
    localparam int     TEST_SEED   = 32'h2545_f491;
    localparam int     RESET_SEED  = 32'h6c07_8965;

    logic clk  = 1'b0;
    logic rstn = 1'b1;
    logic test = 1'b0;
    logic sense_on;
    logic ground_on;

    mudsense_ctl dut (
        .clk       (clk),
        .rstn      (rstn),
        .test      (test),
        .sense_on  (sense_on),
        .ground_on (ground_on)
    );

    always #(PERIOD / 2) clk = !clk;

    int     failures = 0;
    int     checks   = 0;
    int     cycles   = 0;
    bit     armed    = 1'b0;
    longint reset_fall_time = -1;

    task automatic fail(input string message);
        failures++;
        if (failures <= SHOWN)
            $display("FAIL at %0t ps: %s", $time, message);
    endtask

    // -------------------------------------------------------------------------
    // Random times
    // -------------------------------------------------------------------------
    function automatic int unsigned next_random(inout int unsigned state);
        state ^= state << 13;
        state ^= state >> 17;
        state ^= state << 5;
        return state;
    endfunction

    function automatic longint random_below(inout int unsigned state, input longint limit);
        return longint'(next_random(state)) % limit;
    endfunction

    // An input that moves on a clock edge races the flops in simulation, so
    // every event is pushed at least EDGE_GUARD away from the edges.
    function automatic longint off_edge(input longint at);
        longint phase = (at + FIRST_EDGE) % PERIOD;
        if (phase < EDGE_GUARD)          return at + EDGE_GUARD - phase;
        if (phase > PERIOD - EDGE_GUARD) return at + PERIOD - phase + EDGE_GUARD;
        return at;
    endfunction

    function automatic longint next_edge_after(input longint at);
        return at - (at + FIRST_EDGE) % PERIOD + PERIOD;
    endfunction

    // -------------------------------------------------------------------------
    // TEST stimulus
    // -------------------------------------------------------------------------
    // Short waits make pulses that the synchroniser swallows or passes for a
    // single cycle, middle ones land in the break, long ones let the mux settle.
    initial begin : drive_test
        automatic int unsigned state = TEST_SEED;
        longint                wait_time;
        forever begin
            case (next_random(state) % 10)
                0, 1, 2, 3: wait_time = 1_000 + random_below(state, 200_000);
                4, 5, 6, 7: wait_time = 200_000 + random_below(state, 600_000);
                default:    wait_time = 1_000_000 + random_below(state, 4_000_000);
            endcase
            wait_time = off_edge($time + wait_time) - $time;
            #(wait_time) test = !test;
        end
    end

    // -------------------------------------------------------------------------
    // RSTN stimulus
    // -------------------------------------------------------------------------
    int async_pulses = 0;

    initial begin : drive_reset
        automatic int unsigned state = RESET_SEED;
        longint                fall_time;
        longint                rise_time;
        longint                edge_time;

        // A two-state simulation starts every flop at 0 and gives the reset
        // chain no falling edge, so the chain is clocked out of that state and
        // nothing is checked before the first RSTN fall.
        #(WARM_UP * PERIOD + PERIOD / 4);
        armed = 1'b1;

        forever begin
            fall_time = $time;
            reset_fall_time = fall_time;
            rstn = 1'b0;

            edge_time = next_edge_after(fall_time);
            case (next_random(state) % 4)
                0, 1: begin
                    if (edge_time - fall_time > 3 * EDGE_GUARD) begin
                        rise_time = fall_time + EDGE_GUARD
                                  + random_below(state, edge_time - fall_time - 2 * EDGE_GUARD);
                        async_pulses++;
                    end else begin
                        rise_time = off_edge(edge_time + PERIOD / 2);
                    end
                end
                2:       rise_time = off_edge(fall_time + PERIOD + random_below(state, 4 * PERIOD));
                default: rise_time = off_edge(fall_time + 10 * PERIOD + random_below(state, 40 * PERIOD));
            endcase
            #(rise_time - fall_time) rstn = 1'b1;

            fall_time = off_edge($time + PERIOD / 10 + random_below(state, 300 * PERIOD));
            #(fall_time - $time);
        end
    end

    // -------------------------------------------------------------------------
    // Reference model
    // -------------------------------------------------------------------------
    // The sequencer acts from the third edge after RSTN rises and sees TEST
    // two edges late, reading ground for edges before it started. A change of
    // selection opens both switches, and the switch selected two edges later
    // closes.
    typedef enum {GROUND, SENSE, OPEN} mode_t;

    mode_t  mode = GROUND;
    int     released_edges = 0;
    bit     seen_last = 1'b0;
    bit     seen_before = 1'b0;
    int     open_edges = 0;
    bit     opened_from_sense = 1'b0;
    int     breaks = 0;
    int     returns = 0;
    int     changes_in_break = 0;

    always @(negedge rstn) begin
        mode           = GROUND;
        released_edges = 0;
        seen_last      = 1'b0;
        seen_before    = 1'b0;
    end

    always @(posedge clk) begin
        bit selected;
        if (rstn) begin
            released_edges++;
            if (released_edges > 2) begin
                selected    = seen_before;
                seen_before = seen_last;
                seen_last   = test;

                case (mode)
                    GROUND, SENSE: begin
                        if (selected != (mode == SENSE)) begin
                            opened_from_sense = (mode == SENSE);
                            mode       = OPEN;
                            open_edges = 0;
                            breaks++;
                        end
                    end
                    OPEN: begin
                        open_edges++;
                        if (open_edges == 2) begin
                            mode = selected ? SENSE : GROUND;
                            if (selected == opened_from_sense) returns++;
                        end
                    end
                endcase
            end
        end
    end

    always @(test) if (mode == OPEN) changes_in_break++;

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------
    bit last_sense     = 1'b0;
    bit last_ground    = 1'b1;
    bit reset_between  = 1'b0;
    int open_samples   = 0;

    task automatic compare_model();
        checks++;
        if (sense_on !== (mode == SENSE) || ground_on !== (mode == GROUND))
            fail($sformatf("sense_on %b ground_on %b, model %s", sense_on, ground_on, mode.name()));
        if (sense_on && ground_on)
            fail("both switches closed");
        if ((!rstn || released_edges <= 2) && !(ground_on === 1'b1 && sense_on === 1'b0))
            fail("ATEST not grounded in reset");
    endtask

    // break-before-make, judged on the outputs alone
    task automatic check_break();
        bit both_open = !sense_on && !ground_on;
        if (reset_between) begin
            open_samples = 0;
        end else if (both_open) begin
            open_samples++;
            if (open_samples > 2) fail("both switches open for more than two cycles");
        end else begin
            if (open_samples == 1)
                fail("a switch closed one cycle after the break began");
            if (open_samples == 0 && ((sense_on && last_ground) || (ground_on && last_sense)))
                fail("the mux changed over with no break");
            open_samples = 0;
        end
        last_sense    = sense_on;
        last_ground   = ground_on;
        reset_between = 1'b0;
    endtask

    always @(posedge clk) begin
        #(SAMPLE_LAG);
        if (armed) begin
            compare_model();
            check_break();
            cycles++;
            if (cycles == CYCLES) finish_run();
        end
    end

    always @(negedge rstn) begin
        reset_between = 1'b1;
        #(SAMPLE_LAG / 5);
        if (armed) compare_model();
    end

    // Flop outputs move only on a clock edge or on the reset's assertion.
    always @(sense_on or ground_on) begin
        if (armed) begin
            if (sense_on && ground_on)
                fail("both switches closed");
            if (($time + FIRST_EDGE) % PERIOD != 0 && $time != reset_fall_time)
                fail("an output moved away from a clock edge and a reset");
        end
    end

    // -------------------------------------------------------------------------
    // Verdict
    // -------------------------------------------------------------------------
    task automatic finish_run();
        $display("cycles = %0d", cycles);
        $display("checks = %0d", checks);
        $display("breaks = %0d", breaks);
        $display("returns = %0d", returns);
        $display("changes_in_break = %0d", changes_in_break);
        $display("async_reset_pulses = %0d", async_pulses);
        if (breaks == 0)           fail("no break was exercised");
        if (returns == 0)          fail("no break closed the switch that it opened");
        if (changes_in_break == 0) fail("TEST never moved during a break");
        if (async_pulses == 0)     fail("no RSTN pulse fell between two edges");
        $display("failures = %0d", failures);
        $finish;
    endtask

endmodule
