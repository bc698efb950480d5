module bc_seq (
    input  logic       clk,
    input  logic       rst_n,

    input  logic       enable,
    input  logic       n16_select,
    input  logic       band_force,
    input  logic       trim_force,
    input  logic       clk_force,
    input  logic [6:0] band_preset,
    input  logic [5:0] trim_preset,

    output logic       band_start,
    input  logic [6:0] band_code,
    input  logic       band_next,
    input  logic       band_done,
    input  logic       band_fail,

    output logic       trim_start,
    input  logic [5:0] trim_code,
    input  logic       trim_done,
    input  logic       trim_fail,

    output logic       sample,
    output logic       sign_enable,
    output logic       lock_clear,
    input  logic       lock,
    input  logic       lost,
    input  logic       slow,
    input  logic       fast,
    input  logic       range_high,
    input  logic       range_low,
    input  logic       pfd_clear,

    output logic [2:0] state,
    output logic       locked,
    output logic       lol_event,
    output logic       cal_fail,
    output logic       trim_failed,

    output logic [6:0] band,
    output logic [5:0] trim,
    output logic       n16,
    output logic       inj_en,
    output logic       cp_en,
    output logic       lf_preset,
    output logic       hold,
    output logic       pfd_rst,
    output logic       div_rst_n,
    output logic       clk_en
);

    localparam logic [2:0] RESET    = 3'd0;
    localparam logic [2:0] BAND     = 3'd1;
    localparam logic [2:0] LOCKING  = 3'd2;
    localparam logic [2:0] TRIM     = 3'd3;
    localparam logic [2:0] LOCKED   = 3'd4;
    localparam logic [2:0] RELOCK   = 3'd5;
    localparam logic [2:0] CAL_FAIL = 3'd6;

    // the ring is held in cycle 0 of a restart and launched by the reference edge that ends cycle 1.
    // its first reading reaches the synchronised error bits in cycle 5, and the first reading after
    // the pump has acted arrives in cycle 13
    localparam int LAUNCH       = 2;
    localparam int FIRST_SAMPLE = 5;
    localparam int BAND_SAMPLES = 16;
    localparam int CP_DELAY     = 8;
    localparam int PUMP_SAMPLE  = LAUNCH + CP_DELAY + 3;
    localparam int TIMEOUT      = 256;
    localparam int RETRIES      = 3;
    localparam int RELOCK_STEPS = 2;

    logic [8:0]        since_restart;
    logic [8:0]        dwell;
    logic [1:0]        timeouts;
    logic signed [2:0] band_offset;
    logic              preset_vctrl;
    logic              pfd_hold;
    logic [2:0]        cleared;

    logic [2:0]        state_next;
    logic              restart;
    logic              preset_next;
    logic [6:0]        band_value;
    logic [5:0]        trim_value;
    logic signed [2:0] offset_value;
    logic [1:0]        timeouts_value;
    logic              start_band;
    logic              start_trim;
    logic              lol_value;
    logic              cal_fail_value;
    logic              trim_failed_value;
    logic              settled;
    logic              clear_now;
    logic              masked;

    logic [8:0]        since_next;
    logic              parked_next;
    logic              restarting_next;
    logic              injecting_next;

    assign settled    = since_restart >= FIRST_SAMPLE;
    assign band_start = start_band;
    assign trim_start = start_trim;

    // state transitions

    always_comb begin
        state_next        = state;
        restart           = 1'b0;
        preset_next       = preset_vctrl;
        band_value        = band;
        trim_value        = trim;
        offset_value      = band_offset;
        timeouts_value    = timeouts;
        start_band        = 1'b0;
        start_trim        = 1'b0;
        lol_value         = 1'b0;
        cal_fail_value    = cal_fail;
        trim_failed_value = trim_failed;

        if (state == RESET) begin
            band_value        = band_preset;
            trim_value        = trim_preset;
            timeouts_value    = '0;
            cal_fail_value    = 1'b0;
            trim_failed_value = 1'b0;
        end

        if (!enable) begin
            state_next = RESET;
        end else begin
            case (state)
                RESET: begin
                    restart     = 1'b1;
                    preset_next = 1'b1;
                    if (band_force) begin
                        state_next = LOCKING;
                    end else begin
                        state_next = BAND;
                        start_band = 1'b1;
                    end
                end

                BAND: begin
                    if (band_next || band_done) begin
                        band_value = band_code;
                        restart    = 1'b1;
                    end
                    if (band_done) begin
                        preset_next = 1'b1;
                        if (band_fail) begin
                            state_next     = CAL_FAIL;
                            cal_fail_value = 1'b1;
                        end else begin
                            state_next = LOCKING;
                        end
                    end
                end

                LOCKING: begin
                    if (lock && settled) begin
                        if (trim_force) begin
                            state_next = LOCKED;
                        end else begin
                            state_next = TRIM;
                            start_trim = 1'b1;
                        end
                    end else if (dwell == TIMEOUT - 1) begin
                        if (timeouts == RETRIES - 1) begin
                            state_next     = CAL_FAIL;
                            cal_fail_value = 1'b1;
                        end else begin
                            timeouts_value = timeouts + 2'd1;
                            restart        = 1'b1;
                            preset_next    = 1'b1;
                            if (!band_force) begin
                                state_next = BAND;
                                start_band = 1'b1;
                            end
                        end
                    end
                end

                TRIM: begin
                    trim_value = trim_code;
                    if (trim_done) begin
                        state_next        = LOCKED;
                        trim_failed_value = trim_fail;
                    end
                end

                LOCKED: begin
                    timeouts_value = '0;
                    // a loss of lock during TRIM arrives here with lock already low and no second pulse
                    if (lost || !lock) begin
                        state_next   = RELOCK;
                        restart      = 1'b1;
                        preset_next  = 1'b0;
                        offset_value = '0;
                        lol_value    = 1'b1;

                        // vctrl stays where it was, so the step leaves the ring one band step off, well
                        // inside the select window, where a preset to vmid would leave up to the whole
                        // fine range
                        if (range_high && !band_force && band != 7'd0) begin
                            band_value   = band - 7'd1;
                            offset_value = -3'sd1;
                        end else if (range_low && !band_force && band != 7'd127) begin
                            band_value   = band + 7'd1;
                            offset_value = 3'sd1;
                        end
                    end
                end

                RELOCK: begin
                    if (lock && settled) begin
                        state_next = LOCKED;
                    end else if (slow && settled && !band_force && band_offset != -RELOCK_STEPS && band != 7'd0) begin
                        band_value   = band - 7'd1;
                        offset_value = band_offset - 3'sd1;
                        restart      = 1'b1;
                        preset_next  = 1'b1;
                    end else if (fast && settled && !band_force && band_offset != RELOCK_STEPS && band != 7'd127) begin
                        band_value   = band + 7'd1;
                        offset_value = band_offset + 3'sd1;
                        restart      = 1'b1;
                        preset_next  = 1'b1;
                    end else if (((slow || fast) && settled) || dwell == TIMEOUT - 1) begin
                        restart     = 1'b1;
                        preset_next = 1'b1;
                        if (!band_force) begin
                            state_next = BAND;
                            start_band = 1'b1;
                        end
                    end
                end

                CAL_FAIL: ;

                default: state_next = RESET;
            endcase
        end
    end

    // mode outputs, registered from the next state

    assign since_next      = restart ? 9'd0 : (&since_restart ? since_restart : since_restart + 9'd1);
    assign parked_next     = state_next == RESET || state_next == CAL_FAIL;
    assign restarting_next = state_next == BAND || state_next == LOCKING || state_next == RELOCK;
    assign injecting_next  = state_next == LOCKING || state_next == TRIM || state_next == LOCKED || state_next == RELOCK;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state         <= RESET;
            since_restart <= '0;
            dwell         <= '0;
            timeouts      <= '0;
            band_offset   <= '0;
            preset_vctrl  <= 1'b1;
            band          <= 7'd64;
            trim          <= 6'd32;
            n16           <= 1'b1;
            cal_fail      <= 1'b0;
            trim_failed   <= 1'b0;
            lol_event     <= 1'b0;
            lock_clear    <= 1'b1;
            hold          <= 1'b1;
            pfd_hold      <= 1'b1;
            inj_en        <= 1'b0;
            cp_en         <= 1'b0;
            lf_preset     <= 1'b1;
            clk_en        <= 1'b0;
        end else begin
            state         <= state_next;
            since_restart <= since_next;
            dwell         <= (state_next != state || (state == LOCKING && restart)) ? 9'd0 :
                             (&dwell ? dwell : dwell + 9'd1);
            timeouts      <= timeouts_value;
            band_offset   <= offset_value;
            preset_vctrl  <= preset_next;
            band          <= band_value;
            trim          <= trim_value;
            if (state == RESET) n16 <= n16_select;
            cal_fail      <= cal_fail_value;
            trim_failed   <= trim_failed_value;
            lol_event     <= lol_value;
            lock_clear    <= restart || parked_next || state_next == BAND;

            hold      <= parked_next || (restarting_next && since_next == 0);
            pfd_hold  <= parked_next || (restarting_next && since_next < LAUNCH);
            inj_en    <= injecting_next;
            cp_en     <= state_next == TRIM || state_next == LOCKED ||
                         ((state_next == LOCKING || state_next == RELOCK) && since_next >= LAUNCH + CP_DELAY);
            lf_preset <= state_next == RESET || state_next == BAND || state_next == CAL_FAIL ||
                         (injecting_next && preset_next && since_next < LAUNCH);
            clk_en    <= state_next == LOCKED || clk_force;
        end

    // readings

    always_comb
        case (state)
            BAND:            sample = settled && since_restart < FIRST_SAMPLE + BAND_SAMPLES;
            LOCKING, RELOCK: sample = settled && !masked;
            TRIM, LOCKED:    sample = !masked;
            default:         sample = 1'b0;
        endcase

    assign masked    = cleared[2];

    // a run of one sign counts only once the pump acts, so that RELOCK steps the band for an error
    // that the loop fails to pull, not for one that it has not started on
    assign sign_enable = state == TRIM || state == LOCKED ||
                         ((state == LOCKING || state == RELOCK) && since_restart >= PUMP_SAMPLE);
    assign clear_now = pfd_clear && injecting_next && state_next == state && settled;
    assign locked    = lock && (state == TRIM || state == LOCKED);

    // the reading of the reference edge that a clear covers reaches sample three cycles later
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) cleared <= '0;
        else        cleared <= {cleared[1:0], clear_now};

    // div_rst_n is released on the falling ref_clk edge before the launch. The held ring follows refp,
    // so its last falling edge has clocked the divider by then, and the launch is the first edge counted
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) div_rst_n <= 1'b0;
        else        div_rst_n <= !(state == RESET || state == CAL_FAIL ||
                                   ((state == BAND || state == LOCKING || state == RELOCK) && since_restart < LAUNCH - 1));

    // pfd_rst moves on the falling ref_clk edge, half a cycle away from the reference and fbg edges.
    // it is released after the launching edge and before the first fbg edge, and a clear always
    // spans a whole pair of edges
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) pfd_rst <= 1'b1;
        else        pfd_rst <= pfd_hold || clear_now;

endmodule
