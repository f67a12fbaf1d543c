// =============================================================================
// mudsense_ctl_reset_tb.sv -- reset and unknown-state test of the sequencer
// =============================================================================

`timescale 1ns / 1ps

module mudsense_ctl_reset_tb;

    localparam realtime PERIOD = 100.0;
    localparam int      SHOWN  = 20;

    logic clk = 1'b0;
    logic rstn;
    logic test;
    logic sense_on;
    logic ground_on;
    bit   clock_running = 1'b0;

    mudsense_ctl dut (
        .clk       (clk),
        .rstn      (rstn),
        .test      (test),
        .sense_on  (sense_on),
        .ground_on (ground_on)
    );

    always #(PERIOD / 2) if (clock_running) clk = !clk;

    int failures = 0;
    int samples  = 0;
    int edges    = 0;

    task automatic fail(input string message);
        failures++;
        if (failures <= SHOWN)
            $display("FAIL at %0.3f ns: %s", $realtime, message);
    endtask

    task automatic expect_ground(input string where);
        if (ground_on !== 1'b1 || sense_on !== 1'b0)
            fail($sformatf("ATEST not grounded %s: sense_on %b ground_on %b", where, sense_on, ground_on));
    endtask

    always @(posedge clk) edges++;

    // -------------------------------------------------------------------------
    // Sampling
    // -------------------------------------------------------------------------
    // Samples fall 1 ps after each whole nanosecond, where every input and
    // clock event of this test has settled, starting with the end of time zero.
    // Each output is tested on its own because Icarus 13 reports the
    // concatenation of two known one-bit variables as unknown.
    initial begin : sampler
        #0.001;
        forever begin
            samples++;
            if ($isunknown(sense_on) || $isunknown(ground_on))
                fail($sformatf("unknown output: sense_on %b ground_on %b", sense_on, ground_on));
            if (rstn === 1'b0)
                expect_ground("while RSTN is low");
            #1;
        end
    end

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------
    task automatic wait_edges(input int count);
        repeat (count) @(posedge clk);
    endtask

    initial begin : drive
        int start;

        // power-up: RSTN low and TEST undriven, no clock
        rstn = 1'b0;
        test = 1'bz;
        #100 test = 1'b1;
        #40  test = 1'b0;
        #70  test = 1'b1;
        #90;
        if (edges != 0) fail("a clock edge came before the first checks");
        expect_ground("before any clock edge");

        // clocked reset, then release between two edges with TEST high
        clock_running = 1'b1;
        wait_edges(3);
        #30 rstn = 1'b1;
        wait_edges(1);
        #1 expect_ground("one edge after RSTN rose");
        wait_edges(1);
        #1 expect_ground("two edges after RSTN rose");
        wait_edges(8);
        #1 if (sense_on !== 1'b1) fail("sense_on not high ten edges after release with TEST high");

        // TEST pulses around the synchroniser's latency
        #20  test = 1'b0;
        #30  test = 1'b1;
        wait_edges(6);
        #45  test = 1'b0;
        #100 test = 1'b1;
        wait_edges(3);
        #10  test = 1'b0;
        wait_edges(1);
        #60  test = 1'b1;
        wait_edges(12);
        #1 if (sense_on !== 1'b1) fail("sense_on not high after the TEST pulses");

        // RSTN pulse between two edges in sense mode
        #20 rstn = 1'b0;
        #0.01 expect_ground("at once when RSTN fell between edges");
        #40 rstn = 1'b1;
        wait_edges(2);
        #1 expect_ground("two edges after a short RSTN pulse");
        wait_edges(8);
        #1 if (sense_on !== 1'b1) fail("sense_on not high after the short RSTN pulse");

        // RSTN with the clock stopped in sense mode
        @(negedge clk);
        clock_running = 1'b0;
        start = edges;
        #500 rstn = 1'b0;
        #0.01 expect_ground("at once when RSTN fell with the clock stopped");
        #300 test = 1'b0;
        #200 test = 1'b1;
        if (edges != start) fail("the clock ran while it was stopped");
        clock_running = 1'b1;
        wait_edges(4);
        #30 rstn = 1'b1;
        wait_edges(12);
        #1 if (sense_on !== 1'b1) fail("sense_on not high after the stopped-clock reset");

        // back to ground through the break
        test = 1'b0;
        wait_edges(12);
        #1 expect_ground("with TEST low after the break");

        // both switches closed with TEST high and no reset, as after a
        // power-up with RSTN already high; the next edge must open them
        test = 1'b1;
        wait_edges(12);
        @(negedge clk);
        force dut.sense_on = 1'b1;
        force dut.ground_on = 1'b1;
        #1;
        release dut.sense_on;
        release dut.ground_on;
        wait_edges(1);
        #1 if (sense_on === 1'b1 && ground_on === 1'b1)
            fail("both switches closed one edge after an unreset power-up state");
        wait_edges(2);
        #1 if (sense_on !== 1'b1 || ground_on !== 1'b0)
            fail("not in test mode three edges after an unreset power-up state");

        $display("samples = %0d", samples);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
