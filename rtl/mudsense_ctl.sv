// =============================================================================
// mudsense_ctl.sv -- test mux sequencer, break-before-make
// =============================================================================

`timescale 1ns / 1ps

module mudsense_ctl (
    input  logic clk,
    input  logic rstn,
    input  logic test,
    output logic sense_on,
    output logic ground_on
);

    // -------------------------------------------------------------------------
    // Reset synchroniser
    // -------------------------------------------------------------------------
    // RSTN asserts at once and releases on a clock edge, so the sequencer's
    // own flops never see a reset removal close to the clock.
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn) reset_sync <= 2'b00;
        else       reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // -------------------------------------------------------------------------
    // TEST synchroniser
    // -------------------------------------------------------------------------
    logic [1:0] test_sync;
    logic       test_mode;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) test_sync <= 2'b00;
        else          test_sync <= {test_sync[0], test};
    end

    assign test_mode = test_sync[1];

    // -------------------------------------------------------------------------
    // Sequencer
    // -------------------------------------------------------------------------
    // The switch enables are the state flops themselves, so they never
    // glitch. Both low is the break, which lasts exactly two cycles and then
    // closes the switch that TEST selects at that moment. Both high can only
    // come from a power-up with RSTN already high, and opens both at the next
    // edge.
    logic break_done;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            sense_on   <= 1'b0;
            ground_on  <= 1'b1;
            break_done <= 1'b0;
        end else if (sense_on || ground_on) begin
            if ((sense_on && ground_on) || test_mode != sense_on) begin
                sense_on  <= 1'b0;
                ground_on <= 1'b0;
            end
            break_done <= 1'b0;
        end else if (break_done) begin
            sense_on   <= test_mode;
            ground_on  <= !test_mode;
            break_done <= 1'b0;
        end else begin
            break_done <= 1'b1;
        end
    end

endmodule
