// ============================================================================
// bluro.sv  real-number model of the BLURO clock macro
// ============================================================================
//   f = f0 (1 + kv dV + kv2 dV^2) (1 + k1 dT + k2 dT^2) (1 + kvt dV dT + kvtt dV dT^2)
//       / (1 + x + a5 b5 c5 (x - c5))
//   x = sum_i b_i c_i,  dV = V - 1.2,  dT = T - 27,  each k of the law is k + kx x
//
//   first rise after a stop = max(t_en + wake_pd, t_stby + wake_sb), then phases of 1 / 2f
//   t_en the last rise of en, t_stby the last fall of stby with en high, counted after t_en
//   a stop request, en low or stby high, ends clk at the end of a high phase

`timescale 1ns / 1ps

module bluro #(
    parameter string PARAMETERS = "bluro.par"
) (
    input  real        vdd,
    input  real        temp,
    input  logic       en,
    input  logic       stby,
    input  logic [5:0] trim,
    output logic       clk
);

    // ------------------------------------------------------------------------
    // Parameters of one corner
    // ------------------------------------------------------------------------
    real f0;
    real c [0:5];
    real a5;
    real kv,   kv2,   k1,   k2,   kvt,   kvtt;
    real kvx,  kv2x,  k1x,  k2x,  kvtx,  kvttx;
    real wake_pd, wake_sb;

    // One "name value" pair a line; blank lines and lines from # are skipped.
    initial begin : read_parameters
        integer handle;
        integer count;
        reg [8*256-1:0] line;
        reg [8*16-1:0]  name;
        real            value;
        reg [8*16-1:0]  extra;
        reg [21:0]      seen;
        reg [21:0]      earlier;

        seen   = 0;
        handle = $fopen(PARAMETERS, "r");
        if (handle == 0)
            $fatal(1, "bluro: cannot open %0s", PARAMETERS);
        while ($fgets(line, handle) != 0) begin
            name  = 0;
            extra = 0;
            count = $sscanf(line, "%s %f %s", name, value, extra);
            if (count <= 0 || is_comment(name))
                continue;
            if (count != 2)
                $fatal(1, "bluro: unreadable line in %0s: %0s", PARAMETERS, line);
            earlier = seen;
            case (name)
                "f0":      begin f0      = value; seen[0]  = 1; end
                "c0":      begin c[0]    = value; seen[1]  = 1; end
                "c1":      begin c[1]    = value; seen[2]  = 1; end
                "c2":      begin c[2]    = value; seen[3]  = 1; end
                "c3":      begin c[3]    = value; seen[4]  = 1; end
                "c4":      begin c[4]    = value; seen[5]  = 1; end
                "c5":      begin c[5]    = value; seen[6]  = 1; end
                "a5":      begin a5      = value; seen[7]  = 1; end
                "kv":      begin kv      = value; seen[8]  = 1; end
                "kv2":     begin kv2     = value; seen[9]  = 1; end
                "k1":      begin k1      = value; seen[10] = 1; end
                "k2":      begin k2      = value; seen[11] = 1; end
                "kvt":     begin kvt     = value; seen[12] = 1; end
                "kvtt":    begin kvtt    = value; seen[13] = 1; end
                "kvx":     begin kvx     = value; seen[14] = 1; end
                "kv2x":    begin kv2x    = value; seen[15] = 1; end
                "k1x":     begin k1x     = value; seen[16] = 1; end
                "k2x":     begin k2x     = value; seen[17] = 1; end
                "kvtx":    begin kvtx    = value; seen[18] = 1; end
                "kvttx":   begin kvttx   = value; seen[19] = 1; end
                "wake_pd": begin wake_pd = value; seen[20] = 1; end
                "wake_sb": begin wake_sb = value; seen[21] = 1; end
                default:   $fatal(1, "bluro: unknown parameter %0s in %0s", name, PARAMETERS);
            endcase
            if (seen == earlier)
                $fatal(1, "bluro: %0s given twice in %0s", name, PARAMETERS);
        end
        $fclose(handle);
        if (seen != 22'h3fffff)
            $fatal(1, "bluro: %0s lacks parameters (found mask %b)", PARAMETERS, seen);
        if (f0 <= 0.0)
            $fatal(1, "bluro: f0 must be positive in %0s", PARAMETERS);
        if (wake_pd <= 0.0 || wake_sb <= 0.0)
            $fatal(1, "bluro: wake_pd and wake_sb must be positive in %0s", PARAMETERS);
    end

    function automatic bit is_comment(input reg [8*16-1:0] word);
        integer index;
        for (index = 15; index >= 0; index = index - 1)
            if (word[8*index +: 8] != 0)
                return word[8*index +: 8] == "#";
        return 0;
    endfunction

    // ------------------------------------------------------------------------
    // Frequency in Hz
    // ------------------------------------------------------------------------
    function automatic real frequency(input logic [5:0] code, input real supply, input real celsius);
        real x;
        real dv;
        real dt;
        real supply_term;
        real temperature_term;
        real cross_term;
        integer bit_index;
        x = 0.0;
        for (bit_index = 0; bit_index < 6; bit_index = bit_index + 1)
            if (code[bit_index])
                x = x + c[bit_index];
        dv = supply - 1.2;
        dt = celsius - 27.0;
        supply_term      = 1.0 + (kv + kvx * x) * dv + (kv2 + kv2x * x) * dv * dv;
        temperature_term = 1.0 + (k1 + k1x * x) * dt + (k2 + k2x * x) * dt * dt;
        cross_term       = 1.0 + (kvt + kvtx * x) * dv * dt + (kvtt + kvttx * x) * dv * dt * dt;
        return f0 * supply_term * temperature_term * cross_term
               / (1.0 + x + (code[5] ? a5 * c[5] * (x - c[5]) : 0.0));
    endfunction

    // ------------------------------------------------------------------------
    // Stop requests and wake times
    // ------------------------------------------------------------------------
    // Power-up counts as a rise of en at time 0. The clock waits on
    // request_changed, not on the pins, so that it reads the times only once
    // they are updated.
    realtime en_rise   = 0.0;
    realtime stby_fall = -1.0;
    logic    en_last;
    logic    stby_last;
    event    request_changed;

    always @(en or stby) begin
        if (en === 1'b1 && en_last !== 1'b1)
            en_rise = $realtime;
        if (stby === 1'b0 && stby_last === 1'b1 && en === 1'b1)
            stby_fall = $realtime;
        en_last   = en;
        stby_last = stby;
        -> request_changed;
    end

    function automatic bit stop_request();
        return en !== 1'b1 || stby !== 1'b0;
    endfunction

    // in ns, the module's time unit
    function automatic realtime wake_time();
        realtime from_power_down;
        realtime from_standby;
        from_power_down = en_rise + wake_pd * 1e9;
        from_standby    = stby_fall + wake_sb * 1e9;
        if (stby_fall >= en_rise && from_standby > from_power_down)
            return from_standby;
        return from_power_down;
    endfunction

    // ------------------------------------------------------------------------
    // Clock
    // ------------------------------------------------------------------------
    // Each phase takes the inputs at its start. An unknown code gives an
    // unknown clk, so a bench sees an unset trim register, and clk leaves x
    // at the first phase with a known code. A supply or temperature outside
    // the specified range also gives x, with an error, because the fitted law
    // does not hold there. An unknown en or stby is a stop request, and clk
    // is x while it lasts.
    function automatic bit in_range(input real supply, input real celsius);
        return supply >= 1.08 - 1e-9 && supply <= 1.32 + 1e-9
            && celsius >= -20.0 - 1e-9 && celsius <= 85.0 + 1e-9;
    endfunction

    function automatic real half_period();
        return 0.5e9 / frequency(trim, vdd, temp);
    endfunction

    function automatic logic level(input logic value);
        return $isunknown(trim) ? 1'bx : value;
    endfunction

    // Waits for a time in ns, or less when en or stby changes first
    bit reached;

    task automatic hold(input realtime length);
        reached = 1'b0;
        fork
            begin
                #(length);
                reached = 1'b1;
            end
            @(request_changed);
        join_any
        disable fork;
    endtask

    // Whole phases from a rise until a stop is taken. A stop request ends a
    // high phase at its normal end and a low phase at once.
    task automatic run();
        logic high;
        high = 1'b1;
        forever begin
            if (!in_range(vdd, temp)) begin
                $error("bluro: vdd %f V or temp %f C outside 1.08 to 1.32 V and -20 to 85 C", vdd, temp);
                clk  = 1'bx;
                high = 1'b0;
                @(vdd or temp or request_changed);
            end else if (high) begin
                clk = level(1'b1);
                #(half_period());
                high = 1'b0;
            end else begin
                clk = level(1'b0);
                if (stop_request())
                    return;
                hold(half_period());
                if (!reached)
                    return;
                high = 1'b1;
            end
        end
    endtask

    // stopped, until a run request has stood to its wake time
    always begin
        clk = ($isunknown(en) || $isunknown(stby)) ? 1'bx : 1'b0;
        if (stop_request())
            @(request_changed);
        else begin
            hold(wake_time() > $realtime ? wake_time() - $realtime : 0.0);
            if (reached)
                run();
        end
    end

endmodule
