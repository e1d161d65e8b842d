// ============================================================================
// bluro.sv  real-number model of the BLURO clock macro
// ============================================================================
//   f = f0 (1 + kv dV + kv2 dV^2) (1 + k1 dT + k2 dT^2) (1 + kvt dV dT + kvtt dV dT^2)
//       / (1 + x + a5 b5 c5 (x - c5))
//   x = sum_i b_i c_i,  dV = V - 1.2,  dT = T - 27,  each k of the law is k + kx x

`timescale 1ns / 1ps

module bluro #(
    parameter string PARAMETERS = "bluro.par"
) (
    input  real        vdd,
    input  real        temp,
    input  logic       en,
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

    // One "name value" pair a line; blank lines and lines from # are skipped.
    initial begin : read_parameters
        integer handle;
        integer count;
        reg [8*256-1:0] line;
        reg [8*16-1:0]  name;
        real            value;
        reg [8*16-1:0]  extra;
        reg [19:0]      seen;
        reg [19:0]      earlier;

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
                "f0":    begin f0    = value; seen[0]  = 1; end
                "c0":    begin c[0]  = value; seen[1]  = 1; end
                "c1":    begin c[1]  = value; seen[2]  = 1; end
                "c2":    begin c[2]  = value; seen[3]  = 1; end
                "c3":    begin c[3]  = value; seen[4]  = 1; end
                "c4":    begin c[4]  = value; seen[5]  = 1; end
                "c5":    begin c[5]  = value; seen[6]  = 1; end
                "a5":    begin a5    = value; seen[7]  = 1; end
                "kv":    begin kv    = value; seen[8]  = 1; end
                "kv2":   begin kv2   = value; seen[9]  = 1; end
                "k1":    begin k1    = value; seen[10] = 1; end
                "k2":    begin k2    = value; seen[11] = 1; end
                "kvt":   begin kvt   = value; seen[12] = 1; end
                "kvtt":  begin kvtt  = value; seen[13] = 1; end
                "kvx":   begin kvx   = value; seen[14] = 1; end
                "kv2x":  begin kv2x  = value; seen[15] = 1; end
                "k1x":   begin k1x   = value; seen[16] = 1; end
                "k2x":   begin k2x   = value; seen[17] = 1; end
                "kvtx":  begin kvtx  = value; seen[18] = 1; end
                "kvttx": begin kvttx = value; seen[19] = 1; end
                default: $fatal(1, "bluro: unknown parameter %0s in %0s", name, PARAMETERS);
            endcase
            if (seen == earlier)
                $fatal(1, "bluro: %0s given twice in %0s", name, PARAMETERS);
        end
        $fclose(handle);
        if (seen != 20'hfffff)
            $fatal(1, "bluro: %0s lacks parameters (found mask %b)", PARAMETERS, seen);
        if (f0 <= 0.0)
            $fatal(1, "bluro: f0 must be positive in %0s", PARAMETERS);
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
    // Clock
    // ------------------------------------------------------------------------
    // Each half period takes the inputs at its start. An unknown code or en
    // gives an unknown clk, so a bench sees an unset trim register, and clk
    // leaves x at the first half period with a known code. A supply or
    // temperature outside the specified range also gives x, with an error,
    // because the fitted law does not hold there.
    initial clk = 1'b0;

    function automatic bit in_range(input real supply, input real celsius);
        return supply >= 1.08 - 1e-9 && supply <= 1.32 + 1e-9
            && celsius >= -20.0 - 1e-9 && celsius <= 85.0 + 1e-9;
    endfunction

    always begin
        wait (en === 1'b1);
        fork
            forever begin
                if (!in_range(vdd, temp)) begin
                    $error("bluro: vdd %f V or temp %f C outside 1.08 to 1.32 V and -20 to 85 C", vdd, temp);
                    clk = 1'bx;
                    @(vdd or temp);
                end else begin
                    #(0.5e9 / frequency(trim, vdd, temp));
                    if ($isunknown(trim))
                        clk = 1'bx;
                    else
                        clk = (clk === 1'b1) ? 1'b0 : 1'b1;
                end
            end
            wait (en !== 1'b1);
        join_any
        disable fork;
        clk = (en === 1'b0) ? 1'b0 : 1'bx;
    end

    // en unknown or low while the clock is stopped
    always @(en)
        if (en !== 1'b1)
            clk = (en === 1'b0) ? 1'b0 : 1'bx;

endmodule
