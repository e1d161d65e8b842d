// ============================================================================
// fsm_tb.sv  self-checking testbench of the trim FSM
// ============================================================================

`timescale 1ps / 1ps

module fsm_tb;

    // Nine windows of 32 REF periods, each after one settling period, and up
    // to two periods to align with REF after the start
    localparam int  MAX_PERIODS    = 9 * 33 + 2;
    localparam int  RUN_CYCLES     = 60000;
    localparam int  TIMEOUT_CYCLES = 256;
    localparam time REF_PHASE      = 64'd7_777_777;
    localparam time TIME_LIMIT     = 64'd60_000_000_000;
    localparam time BUSY_START     = 64'd2_500_000_000;
    localparam time BUSY_LOAD      = 64'd1_000_000_000;
    localparam time RESET_AT       = 64'd1_500_000_000;
    localparam time IDLE_WAIT      = 64'd1_200_000_000;
    localparam int  START_EDGES    = 3;
    localparam int  HOLD_CYCLES    = 3000;

    // ------------------------------------------------------------------------
    // Macro model and FSM
    // ------------------------------------------------------------------------
    real         vdd  = 1.2;
    real         temp = 27.0;
    logic        en;
    logic        stby;
    logic        clk;
    logic        rst_n;
    logic        start;
    logic        reference;
    logic [11:0] code_in;
    logic        load;
    logic [5:0]  trim;
    logic        done;
    logic        fail;

    bluro #(.PARAMETERS("bluro.par")) macro (
        .vdd, .temp, .en, .stby, .trim, .clk
    );

    bluro_trim dut (
        .clk, .rst_n, .start, .reference, .code_in, .load, .trim, .done, .fail
    );

    // ------------------------------------------------------------------------
    // Case settings
    // ------------------------------------------------------------------------
    string       case_name;
    string       scenario;
    longint      ref_half;
    logic [63:0] clear_mask;
    logic [63:0] set_mask;
    logic [63:0] typical_mask;
    int          other_code;
    logic [11:0] word;
    int          drop;
    int          stall_after;
    longint      stall_delay;
    longint      stall;
    int          standby_after;
    longint      standby_delay;
    longint      standby;
    int          extra_periods;
    int          busy;

    initial begin
        if (!$value$plusargs("case=%s", case_name)) case_name = "unnamed";
        if (!$value$plusargs("scenario=%s", scenario)) scenario = "";
        if (!$value$plusargs("ref_half=%d", ref_half)) ref_half = 0;
        if (!$value$plusargs("clear=%h", clear_mask)) clear_mask = '0;
        if (!$value$plusargs("set=%h", set_mask)) set_mask = '0;
        if (!$value$plusargs("typical=%h", typical_mask)) typical_mask = '0;
        if (!$value$plusargs("code=%d", other_code)) other_code = 0;
        if (!$value$plusargs("word=%h", word)) word = '1;
        if (!$value$plusargs("drop=%d", drop)) drop = 0;
        if (!$value$plusargs("stall_after=%d", stall_after)) stall_after = 0;
        if (!$value$plusargs("stall_delay=%d", stall_delay)) stall_delay = 0;
        if (!$value$plusargs("stall=%d", stall)) stall = 0;
        if (!$value$plusargs("standby_after=%d", standby_after)) standby_after = 0;
        if (!$value$plusargs("standby_delay=%d", standby_delay)) standby_delay = 0;
        if (!$value$plusargs("standby=%d", standby)) standby = 0;
        if (!$value$plusargs("extra_periods=%d", extra_periods)) extra_periods = 0;
        if (!$value$plusargs("busy=%d", busy)) busy = 0;
        if (ref_half <= 0)
            $fatal(1, "fsm_tb: no REF half period (+ref_half)");
    end

    // ------------------------------------------------------------------------
    // Reference and counters
    // ------------------------------------------------------------------------
    // REF runs at a fixed phase. A dropped edge keeps REF low for one period.
    logic ref_on = 1'b0;
    logic dropped = 1'b0;
    int   ref_rises = 0;
    int   ref_at_start = 0;
    int   cycles = 0;
    int   cycles_at_start = 0;

    initial begin
        reference = 1'b0;
        wait (ref_half > 0);
        #(REF_PHASE);
        forever begin
            if (ref_on) begin
                ref_rises++;
                if (drop > 0 && ref_rises - ref_at_start == drop)
                    dropped = 1'b1;
                else
                    reference = 1'b1;
            end
            #(ref_half);
            reference = 1'b0;
            #(ref_half);
        end
    end

    always @(posedge clk)
        cycles++;

    // Count of every window
    always @(posedge clk)
        if (dut.window_end)
            $display("step %0d  code %0d  count %0d  REF rise %0d", dut.step, trim, dut.count,
                     ref_rises - ref_at_start);

    initial begin
        #(TIME_LIMIT);
        finish(1'b0, "simulation time limit reached");
    end

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    int        unknowns = 0;
    logic [5:0] typical;
    logic      ended = 1'b0;

    task automatic count_unknowns();
        for (int index = 0; index < 6; index++)
            if ($isunknown(trim[index]))
                unknowns++;
        if ($isunknown(done))
            unknowns++;
        if ($isunknown(fail))
            unknowns++;
    endtask

    task automatic finish(input logic passed, input string reason);
        if (!ended) begin
            ended = 1'b1;
            $display("unknowns after reset: %0d", unknowns);
            $display("%s  %-18s %s", passed ? "PASS" : "FAIL", case_name, reason);
            $finish;
        end
    endtask

    function automatic string state_text();
        return $sformatf("code %0d, DONE %b, FAIL %b", trim, done, fail);
    endfunction

    // ------------------------------------------------------------------------
    // Stimulus steps
    // ------------------------------------------------------------------------
    // Reset from time 0, so the code register is set before the model's
    // first half period; an unknown code would stop its clock for good.
    task automatic power_on();
        rst_n   = 1'b0;
        en      = 1'b0;
        stby    = 1'b0;
        start   = 1'b0;
        load    = 1'b0;
        code_in = '0;
        #1000;
        count_unknowns();
        en = 1'b1;
        repeat (8) @(posedge clk);
        #1000 rst_n = 1'b1;
        repeat (4) @(posedge clk);
        #1000;
        count_unknowns();
        typical = trim;
    endtask

    // Requests are driven between edges and dropped after the edge that
    // takes them. Start passes a two-flop synchroniser and an edge detector,
    // so the FSM takes it on the third rising clk edge after it rises.
    task automatic raise_start();
        @(negedge clk);
        start = 1'b1;
        repeat (START_EDGES) @(posedge clk);
        ref_at_start = ref_rises;
        #1000;
        cycles_at_start = cycles;
    endtask

    task automatic trim_start();
        raise_start();
        start = 1'b0;
    endtask

    task automatic load_word(input logic [11:0] value);
        @(negedge clk);
        code_in = value;
        load    = 1'b1;
        @(posedge clk);
        #1000;
        load = 1'b0;
    endtask

    function automatic logic [11:0] stored(input int code);
        return {~6'(code), 6'(code)};
    endfunction

    // Waits for DONE, one clk edge at a time, for at most limit edges after
    // the edge that took the start
    task automatic wait_done(input int limit, output logic seen);
        seen = done === 1'b1;
        while (!seen && cycles - cycles_at_start < limit) begin
            @(posedge clk);
            #1000;
            seen = done === 1'b1;
        end
    endtask

    // ------------------------------------------------------------------------
    // Scenarios
    // ------------------------------------------------------------------------
    logic       busy_error = 1'b0;
    string      busy_reason = "";
    logic [5:0] busy_before;

    // Stall, standby and busy requests run beside the search once it has
    // started
    logic search_started = 1'b0;
    logic stalled = 1'b0;
    logic stood_by = 1'b0;
    logic busy_made = 1'b0;

    initial begin
        wait (search_started && stall > 0);
        wait (ref_rises - ref_at_start == stall_after);
        #(stall_delay);
        en = 1'b0;
        #(stall);
        en = 1'b1;
        stalled = 1'b1;
    end

    initial begin
        wait (search_started && standby > 0);
        wait (ref_rises - ref_at_start == standby_after);
        #(standby_delay);
        stby = 1'b1;
        #(standby);
        stby = 1'b0;
        stood_by = 1'b1;
    end

    // A high phase may end in standby, but clk must not rise there
    int standby_rises = 0;

    always @(posedge clk)
        if (stby === 1'b1)
            standby_rises++;

    initial begin
        wait (search_started && busy != 0);
        #(BUSY_START);
        @(negedge clk);
        start = 1'b1;
        repeat (START_EDGES) @(posedge clk);
        #1000;
        start = 1'b0;
        if (done !== 1'b0) begin
            busy_error  = 1'b1;
            busy_reason = "DONE after a start while busy";
        end
        #(BUSY_LOAD);
        @(negedge clk);
        busy_before = trim;
        load_word(stored(other_code));
        if (done !== 1'b0 || (trim === 6'(other_code) && busy_before !== 6'(other_code))) begin
            busy_error  = 1'b1;
            busy_reason = "load taken while busy";
        end
        busy_made = 1'b1;
    end

    logic search_done;
    logic search_passed;
    int   search_periods;

    // The latched code and FAIL against the outcomes of the search
    function automatic logic outcome_passed();
        if (fail === 1'b1)
            return set_mask[trim] === 1'b1;
        else if (fail === 1'b0)
            return clear_mask[trim] === 1'b1;
        else
            return 1'b0;
    endfunction

    // Waits for the search's DONE and counts its REF periods
    task automatic search_end();
        wait_done(RUN_CYCLES, search_done);
        search_periods = ref_rises - ref_at_start;
        if (!search_done) begin
            $display("unfinished");
            finish(1'b0, $sformatf("no DONE within %0d clk cycles", RUN_CYCLES));
        end
    endtask

    task automatic run_search();
        power_on();
        ref_on = 1'b1;
        trim_start();
        search_started = 1'b1;

        search_end();

        search_passed = outcome_passed();

        if ((drop > 0 && !dropped) || (stall > 0 && !stalled) || (standby > 0 && !stood_by)
                || (busy != 0 && !busy_made))
            finish(1'b0, {"the disturbance was not applied before DONE, ", state_text()});
        else if (busy_error)
            finish(1'b0, {busy_reason, ", ", state_text()});
        else if (standby_rises > 0)
            finish(1'b0, $sformatf("clk rose %0d times with stby high, %s", standby_rises, state_text()));
        else if (search_periods > MAX_PERIODS + extra_periods)
            finish(1'b0, $sformatf("%s after %0d REF periods, over %0d", state_text(), search_periods,
                                   MAX_PERIODS + extra_periods));
        else if (!search_passed)
            finish(1'b0, $sformatf("%s, not an outcome of the search on the model (FAIL clear %h, set %h)",
                                   state_text(), clear_mask, set_mask));
        else
            finish(1'b1, $sformatf("%s after %0d REF periods", state_text(), search_periods));
    endtask

    task automatic run_reset_code();
        power_on();
        if (done !== 1'b0 || fail !== 1'b0)
            finish(1'b0, {"after reset ", state_text()});
        else if (typical_mask[trim] !== 1'b1)
            finish(1'b0, $sformatf("reset code %0d is not a trim of the typical set (%h)", trim, typical_mask));
        else
            finish(1'b1, {"after reset ", state_text()});
    endtask

    // Reset halfway through the second window, then a load, which only an
    // idle FSM takes
    logic [5:0] held;

    task automatic run_reset_window();
        power_on();
        ref_on = 1'b1;
        trim_start();
        #(RESET_AT);
        rst_n = 1'b0;
        #1000;
        count_unknowns();
        if (trim !== typical || done !== 1'b0 || fail !== 1'b0)
            finish(1'b0, {"in reset ", state_text()});
        repeat (4) @(posedge clk);
        #1000 rst_n = 1'b1;
        repeat (4) @(posedge clk);
        #1000;
        count_unknowns();
        #(IDLE_WAIT);
        held = trim;
        if (held !== typical || done !== 1'b0 || fail !== 1'b0)
            finish(1'b0, {"1.2 ms after reset ", state_text()});
        load_word(stored(other_code));
        if (trim !== 6'(other_code) || done !== 1'b1 || fail !== 1'b0)
            finish(1'b0, {"load after reset gave ", state_text()});
        else
            finish(1'b1, $sformatf("reset to code %0d and idle, then loaded code %0d", held, trim));
    endtask

    logic timed_out;

    task automatic run_ref_none();
        power_on();
        trim_start();
        wait_done(TIMEOUT_CYCLES, timed_out);
        if (!timed_out)
            finish(1'b0, $sformatf("no DONE within %0d clk cycles", TIMEOUT_CYCLES));
        else if (fail !== 1'b1 || trim !== typical)
            finish(1'b0, {"after the time-out ", state_text()});
        else
            finish(1'b1, $sformatf("%s after %0d clk cycles", state_text(), cycles - cycles_at_start));
    endtask

    task automatic run_load_good();
        power_on();
        load_word(stored(other_code));
        if (trim !== 6'(other_code) || done !== 1'b1 || fail !== 1'b0)
            finish(1'b0, {"one clk cycle after the load ", state_text()});
        else
            finish(1'b1, {"one clk cycle after the load ", state_text()});
    endtask

    task automatic run_load_bad();
        power_on();
        load_word(stored(other_code));
        load_word(word);
        if (trim !== 6'(other_code) || done !== 1'b1 || fail !== 1'b1)
            finish(1'b0, $sformatf("word %h after code %0d gave %s", word, other_code, state_text()));
        else
            finish(1'b1, $sformatf("word %h kept %s", word, state_text()));
    endtask

    task automatic run_start_clears();
        power_on();
        load_word('1);
        if (done !== 1'b1 || fail !== 1'b1)
            finish(1'b0, {"erased word gave ", state_text()});
        trim_start();
        if (done !== 1'b0 || fail !== 1'b0)
            finish(1'b0, {"at the third clk edge after start rose ", state_text()});
        else
            finish(1'b1, "DONE and FAIL cleared at the third clk edge after start rose");
    endtask

    // Start held high through the trim and 3000 clk cycles past DONE, longer
    // than one window would need to begin a second trim and clear DONE
    logic       holding = 1'b0;
    logic       done_risen = 1'b0;
    int         done_falls = 0;
    int         idle_exits = 0;
    logic       was_idle = 1'b1;
    logic [5:0] held_code;
    logic       held_fail;

    always @(posedge done)
        if (holding)
            done_risen = 1'b1;

    always @(negedge done)
        if (holding && done_risen)
            done_falls++;

    always @(dut.state) begin
        if (was_idle && dut.state != dut.IDLE)
            idle_exits++;
        was_idle = dut.state == dut.IDLE;
    end

    task automatic run_start_held();
        power_on();
        ref_on = 1'b1;
        holding = 1'b1;
        raise_start();

        search_end();
        held_code = trim;
        held_fail = fail;
        search_passed = outcome_passed();

        repeat (HOLD_CYCLES) @(posedge clk);
        #1000;
        @(negedge clk);
        start = 1'b0;
        holding = 1'b0;
        repeat (2 * START_EDGES) @(posedge clk);
        #1000;

        if (done_falls > 0)
            finish(1'b0, $sformatf("DONE fell %0d times with start held, %s", done_falls, state_text()));
        else if (idle_exits != 1)
            finish(1'b0, $sformatf("the FSM left IDLE %0d times, %s", idle_exits, state_text()));
        else if (done !== 1'b1 || trim !== held_code || fail !== held_fail)
            finish(1'b0, $sformatf("code %0d, FAIL %b at DONE became %s", held_code, held_fail, state_text()));
        else if (search_periods > MAX_PERIODS)
            finish(1'b0, $sformatf("%s after %0d REF periods, over %0d", state_text(), search_periods, MAX_PERIODS));
        else if (!search_passed)
            finish(1'b0, $sformatf("%s, not an outcome of the search on the model (FAIL clear %h, set %h)",
                                   state_text(), clear_mask, set_mask));
        else
            finish(1'b1, $sformatf("%s, start held %0d clk cycles past DONE", state_text(), HOLD_CYCLES));
    endtask

    initial begin
        wait (ref_half > 0);
        // Icarus compares strings in if, not in case
        if      (scenario == "search")       run_search();
        else if (scenario == "reset_code")   run_reset_code();
        else if (scenario == "reset_window") run_reset_window();
        else if (scenario == "ref_none")     run_ref_none();
        else if (scenario == "load_good")    run_load_good();
        else if (scenario == "load_bad")     run_load_bad();
        else if (scenario == "start_clears") run_start_clears();
        else if (scenario == "start_held")   run_start_held();
        else $fatal(1, "fsm_tb: unknown scenario '%0s'", scenario);
    end

endmodule
