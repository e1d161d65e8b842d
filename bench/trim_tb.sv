// ============================================================================
// trim_tb.sv  trim FSM searching on the fitted BLURO model
// ============================================================================

`timescale 1ns / 1ps

// Icarus takes only a literal for the model's string parameter, so the
// parameter file comes in as a macro (-DPARAMETER_FILE=\"path\").
`ifndef PARAMETER_FILE
`define PARAMETER_FILE "model.par"
`endif

module trim_tb;

    // ------------------------------------------------------------------------
    // Conditions and bounds
    // ------------------------------------------------------------------------
    localparam real REF_HALF_NS  = 1.0e9 / 32768.0 / 2.0;
    localparam real REF_PHASE_NS = 1234.567;
    localparam int  CLOCK_LIMIT  = 60000;
    localparam int  REF_LIMIT    = 400;

    real        vdd  = 1.2;
    real        temp = 27.0;
    logic       en;
    logic       stby;
    logic       clk;
    logic       rst_n;
    logic       start;
    logic       reference;
    logic [5:0] trim;
    logic       done;
    logic       fail;

    // ------------------------------------------------------------------------
    // Model and FSM
    // ------------------------------------------------------------------------
    bluro #(.PARAMETERS(`PARAMETER_FILE)) model (
        .vdd  (vdd),
        .temp (temp),
        .en   (en),
        .stby (stby),
        .trim (trim),
        .clk  (clk)
    );

    bluro_trim fsm (
        .clk       (clk),
        .rst_n     (rst_n),
        .start     (start),
        .reference (reference),
        .code_in   (12'h000),
        .load      (1'b0),
        .trim      (trim),
        .done      (done),
        .fail      (fail)
    );

    // ------------------------------------------------------------------------
    // Reference
    // ------------------------------------------------------------------------
    initial begin
        reference = 1'b0;
        #(REF_PHASE_NS);
        forever #(REF_HALF_NS) reference = ~reference;
    end

    // ------------------------------------------------------------------------
    // One trim
    // ------------------------------------------------------------------------
    // The wait ends on DONE or on whichever count runs out first, so a
    // stopped clock still ends the run through the reference count.
    initial begin
        en    = 1'b0;
        stby  = 1'b0;
        rst_n = 1'b0;
        start = 1'b0;
        #100;
        en = 1'b1;
        repeat (4) @(posedge clk);
        rst_n = 1'b1;
        repeat (4) @(posedge clk);
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;

        fork
            wait (done === 1'b1);
            repeat (CLOCK_LIMIT) @(posedge clk);
            repeat (REF_LIMIT) @(posedge reference);
        join_any
        disable fork;

        if (done !== 1'b1)
            $fatal(1, "trim_tb: no DONE within %0d clk cycles or %0d reference periods", CLOCK_LIMIT, REF_LIMIT);
        repeat (2) @(posedge clk);
        if ($isunknown({trim, fail}))
            $fatal(1, "trim_tb: unknown code %b or FAIL %b after DONE", trim, fail);

        $display("done = %0d", done);
        $display("fail = %0d", fail);
        $display("trim_code = %0d", trim);
        $display("model_frequency_hz = %.12e", model.frequency(trim, vdd, temp));
        $display("trim_time_us = %.3f", $realtime / 1000.0);
        $finish;
    end

endmodule
