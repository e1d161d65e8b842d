// ============================================================================
// bluro_trim.sv  trim search and code register of BLURO
// ============================================================================

// The REF pin is named reference because ref is a SystemVerilog keyword.
module bluro_trim #(
    parameter int unsigned TYPICAL_CODE = 26
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        reference,
    input  logic [11:0] code_in,
    input  logic        load,
    output logic [5:0]  trim,
    output logic        done,
    output logic        fail
);

    localparam int COUNT_WIDTH = 13;
    localparam int TARGET      = 2500;
    localparam int TOLERANCE   = 15;
    localparam int PERIODS     = 32;
    localparam int TIMEOUT     = 256;

    localparam logic [3:0] FINAL_STEP     = 4'd6;
    localparam logic [3:0] NEIGHBOUR_STEP = 4'd7;
    localparam logic [3:0] CONFIRM_STEP   = 4'd8;

    typedef enum logic [1:0] {IDLE, ALIGN, SETTLE, COUNT} state_t;

    state_t                 state;
    logic [3:0]             step;
    logic [4:0]             periods;
    logic [COUNT_WIDTH-1:0] count;
    logic [COUNT_WIDTH-1:0] final_distance;
    logic [7:0]             watchdog;
    logic                   upward;

    // ------------------------------------------------------------------------
    // Reset, reference and start synchronisers
    // ------------------------------------------------------------------------
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= '0;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    logic ref_meta, ref_sync, ref_last;
    logic ref_rise;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) {ref_last, ref_sync, ref_meta} <= '0;
        else          {ref_last, ref_sync, ref_meta} <= {ref_sync, ref_meta, reference};

    assign ref_rise = ref_sync & ~ref_last;

    // A trim begins on the rising edge of start, so a start held past done
    // does not begin another.
    logic start_meta, start_sync, start_last;
    logic start_rise;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) {start_last, start_sync, start_meta} <= '0;
        else          {start_last, start_sync, start_meta} <= {start_sync, start_meta, start};

    assign start_rise = start_sync & ~start_last;

    // ------------------------------------------------------------------------
    // Window result
    // ------------------------------------------------------------------------
    logic                   window_end;
    logic                   fast;
    logic [COUNT_WIDTH-1:0] distance;
    logic [5:0]             probe;
    logic [5:0]             searched;
    logic                   stored_valid;

    assign window_end = state == COUNT && ref_rise && periods == 5'(PERIODS - 1);
    assign fast       = count > COUNT_WIDTH'(TARGET);
    assign distance   = fast ? count - COUNT_WIDTH'(TARGET) : COUNT_WIDTH'(TARGET) - count;

    // Bit under test, and the code once it is kept or dropped with the next
    // bit set for its own window
    assign probe    = 6'b100000 >> step;
    assign searched = ((fast ? trim : trim & ~probe) | (probe >> 1));

    assign stored_valid = code_in[11:6] == ~code_in[5:0];

    // ------------------------------------------------------------------------
    // Search
    // ------------------------------------------------------------------------
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state          <= IDLE;
            step           <= '0;
            periods        <= '0;
            count          <= '0;
            final_distance <= '0;
            watchdog       <= '0;
            upward         <= 1'b0;
            trim           <= 6'(TYPICAL_CODE);
            done           <= 1'b0;
            fail           <= 1'b0;
        end else if (state == IDLE) begin
            if (start_rise) begin
                state    <= ALIGN;
                step     <= '0;
                watchdog <= '0;
                trim     <= 6'b100000;
                done     <= 1'b0;
                fail     <= 1'b0;
            end else if (load) begin
                if (stored_valid)
                    trim <= code_in[5:0];
                done <= 1'b1;
                fail <= !stored_valid;
            end
        end else if (!ref_rise && watchdog == 8'(TIMEOUT - 1)) begin
            // no REF edge for 256 cycles
            state <= IDLE;
            trim  <= 6'(TYPICAL_CODE);
            done  <= 1'b1;
            fail  <= 1'b1;
        end else begin
            watchdog <= ref_rise ? '0 : watchdog + 8'd1;

            if (state == COUNT && count != '1)
                count <= count + 1'b1;

            // The window after each code change starts one REF period late,
            // so the first clk cycles at the new code are never counted.
            case (state)
                ALIGN:
                    if (ref_rise)
                        state <= SETTLE;
                SETTLE:
                    if (ref_rise) begin
                        state   <= COUNT;
                        count   <= COUNT_WIDTH'(1);
                        periods <= '0;
                    end
                COUNT:
                    if (ref_rise)
                        periods <= periods + 5'd1;
                default: ;
            endcase

            if (window_end) begin
                state <= SETTLE;
                step  <= step + 4'd1;

                case (step)
                    // final code, then the neighbour across the target
                    FINAL_STEP: begin
                        final_distance <= distance;
                        upward         <= fast;
                        if (fast && trim != 6'd63)
                            trim <= trim + 6'd1;
                        else if (!fast && trim != 6'd0)
                            trim <= trim - 6'd1;
                        else
                            step <= CONFIRM_STEP;
                    end

                    // keep the nearer of the two
                    NEIGHBOUR_STEP:
                        if (distance >= final_distance)
                            trim <= upward ? trim - 6'd1 : trim + 6'd1;

                    // The latched code is measured once more and judged on
                    // that window alone, because a stall or a lost REF edge
                    // in either earlier window can make the farther code look
                    // nearer and within the tolerance.
                    CONFIRM_STEP: begin
                        state <= IDLE;
                        done  <= 1'b1;
                        fail  <= distance > COUNT_WIDTH'(TOLERANCE);
                    end

                    default:
                        trim <= searched;
                endcase
            end
        end
    end

endmodule
