// ==============================================================================
// dumaq_ctrl.sv  --  DUMAQ control logic at the reference clock
// ==============================================================================
`timescale 1ps/1ps

module dumaq_ctrl #(
    parameter int          NTAP                = 32,
    parameter int          BLANK_READS         = 1,
    parameter logic [3:0]  M_RESET             = 4'd10,
    parameter logic [5:0]  BAND_RESET          = 6'd32,
    parameter logic [10:0] FINE_RESET          = 11'd1024,
    parameter logic [15:0] NORM_RESET          = 16'd2359,
    // g and k at the design gain of 48 ppm per fine LSB (UQ14.2 fine LSB per
    // REF period of error): wide 0.35 and 0.05, narrow 0.148 and 0.0037
    parameter logic [15:0] GAIN_P_WIDE_RESET   = 16'd29167,
    parameter logic [15:0] GAIN_I_WIDE_RESET   = 16'd4167,
    parameter logic [15:0] GAIN_P_NARROW_RESET = 16'd12333,
    parameter logic [15:0] GAIN_I_NARROW_RESET = 16'd308,
    parameter logic [5:0]  CONTROL_RESET       = 6'd0,
    parameter logic [15:0] SETTLE_RESET        = 16'd50,
    parameter logic [15:0] TIMEOUT_RESET       = 16'd150
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [NTAP-1:0]  th,
    input  logic [4:0]       c,
    input  logic             stale,
    input  logic             reg_we,
    input  logic [3:0]       reg_addr,
    input  logic [15:0]      reg_wdata,
    output logic [15:0]      reg_rdata,
    output logic             en,
    output logic [5:0]       band,
    output logic [10:0]      fine,
    output logic [3:0]       m,
    output logic             rst_div,
    output logic             sel_ck,
    output logic             lock
);

    localparam int          CODE_BITS     = $clog2(NTAP) + 1;
    localparam int          SWITCH_CYCLES = 2;
    localparam int          FINE_CYCLES   = 3;
    localparam int          WINDOW_CYCLES = 16;
    localparam int          NORM_WORDS    = 64;
    localparam int          GAIN_WINDOW   = NORM_WORDS;
    localparam int          GAIN_FRAC     = 14;
    localparam int          MAX_COARSE    = 6;
    localparam int          MAX_SEARCH    = 2;
    localparam int          LOCK_CYCLES   = 32;

    // Acquisition's bounds
    // The shortest acquisition: ACQUIRE's first read is blanked (BLANK_READS)
    // and lock is declared on the 32nd consecutive read in the lock window
    // (LOCK_CYCLES), so lock comes at the earliest on ACQUIRE's 33rd REF cycle,
    // the cycle on which a TIMEOUT of 33 ends the attempt. A TIMEOUT under that
    // ends every attempt before lock can be declared, and the recovery would
    // run again and again; the register ignores such a write.
    // An attempt that times out reruns the coarse search, the normalisation and
    // the gain calibration before the next. The third consecutive timeout
    // without a lock between (the first attempt and two recoveries, each from a
    // fresh calibration) stops in FAILED with step 6: the fault does not go
    // away with calibration, and the host must act.
    localparam logic [15:0] TIMEOUT_MIN   = 16'(BLANK_READS + LOCK_CYCLES);
    localparam logic [1:0]  MAX_ACQUIRE   = 2'd3;
    localparam logic [3:0]  COARSE_M      = 4'd10;
    localparam logic [10:0] FINE_MID      = 11'd1024;
    localparam logic [10:0] FINE_TOP      = 11'd2047;

    // Gain calibration at M = 10's band
    // The divm clock counts N0 over NORMALISE's 64 words with the fine code
    // at 0 and N2047 over 64 cycles at 2047, so the DCO's gain per LSB is
    // (N2047 - N0) / (2047 x 64 x 10) against 2 M f_REF, and each gain is
    // its reset value x 48 ppm / that gain = reset x ratio, with
    //   ratio = 48e-6 x 2047 x 64 x 10 / (N2047 - N0), UQ2.14 from the divider.
    // One count is 2.2 % of the span at slow (about 46 counts), 1.2 % at fast.
    // A span outside half to twice the design's 62.9 counts (a gain under 24
    // or over 96 ppm per LSB, a dead fine DAC) cannot be calibrated.
    localparam logic [34:0] GAIN_NUMERATOR = 35'd1030289;
    localparam logic [11:0] SPAN_MIN       = 12'd32;
    localparam logic [11:0] SPAN_MAX       = 12'd125;

    // Sequencer states (STATUS[10:7])
    typedef enum logic [3:0] {
        IDLE      = 4'd0,
        SETTLE    = 4'd1,
        COARSE    = 4'd2,
        NORMALISE = 4'd3,
        SEARCH    = 4'd4,
        ACQUIRE   = 4'd5,
        LOCKED    = 4'd6,
        FAILED    = 4'd7,
        GAIN      = 4'd8
    } state_t;

    // Steps inside COARSE, NORMALISE, GAIN and SEARCH
    typedef enum logic [2:0] {
        WAIT    = 3'd0,
        MEASURE = 3'd1,
        FIT     = 3'd2,
        PREDICT = 3'd3,
        DECIDE  = 3'd4,
        DIVIDE  = 3'd5,
        SCALE   = 3'd6
    } step_t;

    // Failed steps (STATUS[6:4])
    localparam logic [2:0] FAIL_COUNTER   = 3'd1;
    localparam logic [2:0] FAIL_COARSE    = 3'd2;
    localparam logic [2:0] FAIL_NORMALISE = 3'd3;
    localparam logic [2:0] FAIL_SEARCH    = 3'd4;
    localparam logic [2:0] FAIL_GAIN      = 3'd5;
    localparam logic [2:0] FAIL_ACQUIRE   = 3'd6;

    state_t               state;
    step_t                step;
    logic [15:0]          count;
    logic [15:0]          attempt;
    logic [1:0]           timeouts;
    logic [3:0]           windows;
    logic [3:0]           m_applied;
    logic [5:0]           band_search;
    logic [4:0]           expected;
    logic [9:0]           window_acc;
    logic [9:0]           window_sum;
    logic [10:0]          norm_count;
    logic [10:0]          gain_count;
    logic                 gain_store;
    logic [1:0]           gain_select;
    logic [15:0]          gain_result;
    logic [19:0]          scale;
    logic                 model_valid;
    logic                 from_bypass;
    logic                 failed;
    logic [2:0]           fail_step;
    logic                 predict_start;
    logic                 divide_start;
    logic                 band_store;
    logic                 norm_store;
    logic                 norm_clear;
    logic                 tracking;
    logic                 lost;

    logic                 restart;
    logic                 gear_forced;
    logic                 gear_forced_wide;
    logic                 sel_ck_force;
    logic                 bypass;
    logic                 band_forced;
    logic [3:0]           m_register;
    logic [5:0]           band_register;
    logic [10:0]          fine_preset;
    logic [15:0]          norm;
    logic [15:0]          gain_p_wide;
    logic [15:0]          gain_i_wide;
    logic [15:0]          gain_p_narrow;
    logic [15:0]          gain_i_narrow;
    logic [15:0]          norm_next;
    logic [15:0]          gain_p_wide_next;
    logic [15:0]          gain_i_wide_next;
    logic [15:0]          gain_p_narrow_next;
    logic [15:0]          gain_i_narrow_next;
    logic [31:0]          norm_gain_p_wide;
    logic [31:0]          norm_gain_i_wide;
    logic [31:0]          norm_gain_p_narrow;
    logic [31:0]          norm_gain_i_narrow;
    logic [15:0]          settle_cycles;
    logic [15:0]          timeout_cycles;
    logic [15:0]          status;

    logic [CODE_BITS-1:0] code_now;
    logic [CODE_BITS-1:0] code;
    logic [4:0]           cycle_count;
    logic                 settled;
    logic                 held;
    logic                 at_rail;
    logic                 wide;
    logic [15:0]          inverse;
    logic [9:0]           target;
    logic [9:0]           margin;
    logic                 predict_busy;
    logic                 predict_done;
    logic [5:0]           predicted_band;
    logic [9:0]           predicted_sum;
    logic                 too_fast;
    logic                 too_slow;
    logic [10:0]          span_sum;
    logic [10:0]          gap_sum;
    logic [6:0]           bad_words;
    logic                 divide_busy;
    logic                 divide_done;
    logic                 divide_overflow;
    logic [15:0]          quotient;
    logic [9:0]           window_next;
    logic [9:0]           window_error;
    logic [4:0]           expected_next;
    logic [10:0]          preset;
    logic [11:0]          span;
    logic                 span_plausible;
    logic [1:0]           gain_index;
    logic [15:0]          gain_reset;
    logic [31:0]          gain_product;
    logic [17:0]          gain_scaled;

    dumaq_regs #(
        .M_RESET             (M_RESET),
        .BAND_RESET          (BAND_RESET),
        .FINE_RESET          (FINE_RESET),
        .NORM_RESET          (NORM_RESET),
        .GAIN_P_WIDE_RESET   (GAIN_P_WIDE_RESET),
        .GAIN_I_WIDE_RESET   (GAIN_I_WIDE_RESET),
        .GAIN_P_NARROW_RESET (GAIN_P_NARROW_RESET),
        .GAIN_I_NARROW_RESET (GAIN_I_NARROW_RESET),
        .CONTROL_RESET       (CONTROL_RESET),
        .SETTLE_RESET        (SETTLE_RESET),
        .TIMEOUT_RESET       (TIMEOUT_RESET),
        .TIMEOUT_MIN         (TIMEOUT_MIN)
    ) registers (
        .clk            (clk),
        .rst_n          (rst_n),
        .reg_we         (reg_we),
        .reg_addr       (reg_addr),
        .reg_wdata      (reg_wdata),
        .reg_rdata      (reg_rdata),
        .status         (status),
        .fine           (fine),
        .code           (7'(code)),
        .band_in_use    (band),
        .window_sum     (window_sum),
        .band_store     (band_store),
        .band_result    (band_search),
        .norm_store     (norm_store),
        .norm_result    (quotient),
        .gain_store     (gain_store),
        .gain_select    (gain_select),
        .gain_result    (gain_result),
        .restart        (restart),
        .gear_forced    (gear_forced),
        .gear_wide      (gear_forced_wide),
        .sel_ck_force   (sel_ck_force),
        .bypass         (bypass),
        .band_forced    (band_forced),
        .m              (m_register),
        .band           (band_register),
        .fine_preset    (fine_preset),
        .norm           (norm),
        .gain_p_wide    (gain_p_wide),
        .gain_i_wide    (gain_i_wide),
        .gain_p_narrow  (gain_p_narrow),
        .gain_i_narrow  (gain_i_narrow),
        .norm_next          (norm_next),
        .gain_p_wide_next   (gain_p_wide_next),
        .gain_i_wide_next   (gain_i_wide_next),
        .gain_p_narrow_next (gain_p_narrow_next),
        .gain_i_narrow_next (gain_i_narrow_next),
        .settle_cycles  (settle_cycles),
        .timeout_cycles (timeout_cycles)
    );

    // The filter's gains per tap, NORM x each gain of both gears, loaded
    // with the registers they are made of
    dumaq_gains #(
        .NORM_RESET          (NORM_RESET),
        .GAIN_P_WIDE_RESET   (GAIN_P_WIDE_RESET),
        .GAIN_I_WIDE_RESET   (GAIN_I_WIDE_RESET),
        .GAIN_P_NARROW_RESET (GAIN_P_NARROW_RESET),
        .GAIN_I_NARROW_RESET (GAIN_I_NARROW_RESET)
    ) loop_gains (
        .clk                (clk),
        .rst_n              (rst_n),
        .norm_next          (norm_next),
        .gain_p_wide_next   (gain_p_wide_next),
        .gain_i_wide_next   (gain_i_wide_next),
        .gain_p_narrow_next (gain_p_narrow_next),
        .gain_i_narrow_next (gain_i_narrow_next),
        .norm_gain_p_wide   (norm_gain_p_wide),
        .norm_gain_i_wide   (norm_gain_i_wide),
        .norm_gain_p_narrow (norm_gain_p_narrow),
        .norm_gain_i_narrow (norm_gain_i_narrow)
    );

    // ------------------------------------------------------------------
    // Frequency detector: divm-clock count, band model, band prediction
    // ------------------------------------------------------------------
    dumaq_count counter (
        .clk      (clk),
        .rst_n    (rst_n),
        .c        (c),
        .expected (expected),
        .count    (cycle_count),
        .invalid  ()
    );

    dumaq_band_table model_table (
        .ratio_band   (6'd0),
        .inverse_band (band_search),
        .ratio        (),
        .inverse      (inverse)
    );

    dumaq_predict predictor (
        .clk       (clk),
        .rst_n     (rst_n),
        .start     (predict_start),
        .scale     (scale),
        .target    (target),
        .busy      (predict_busy),
        .done      (predict_done),
        .band      (predicted_band),
        .predicted (predicted_sum),
        .too_fast  (too_fast),
        .too_slow  (too_slow)
    );

    // Target: M divm clocks a REF cycle, over the window
    assign target      = {2'b00, m_applied, 4'b0000};
    assign margin      = (target >> 5) > 10'd2 ? target >> 5 : 10'd2;
    assign window_next = window_acc + {5'd0, cycle_count};
    assign window_error = (window_next > target) ? window_next - target : target - window_next;

    // Per-cycle count expected at the predicted band, for the unwrap
    always_comb begin
        if (predicted_sum + 10'd8 >= 10'd512)
            expected_next = 5'd31;
        else
            expected_next = 5'((predicted_sum + 10'd8) >> 4);
    end

    // ------------------------------------------------------------------
    // Normalisation: CK half period in taps, then tau/T_REF
    // ------------------------------------------------------------------
    dumaq_norm #(.NTAP(NTAP)) normaliser (
        .clk       (clk),
        .rst_n     (rst_n),
        .clear     (norm_clear),
        .sample    (state == NORMALISE && step == MEASURE),
        .taps      (th),
        .span_sum  (span_sum),
        .gap_sum   (gap_sum),
        .bad_words (bad_words)
    );

    // tau / T_REF = (T_DCO / 2) / (taps a half period) / T_REF
    //             = 16 gaps / (norm_count span), in UQ0.20
    // norm_count is the divm-clock count over the same 64 words, so the
    // DCO's frequency and the words come from the same cycles. In GAIN the
    // same divider gives the gain ratio.
    dumaq_divide #(.NUM_BITS(35), .DEN_BITS(22), .QUOTIENT_BITS(16)) divider (
        .clk         (clk),
        .rst_n       (rst_n),
        .start       (divide_start),
        .numerator   (state == GAIN ? GAIN_NUMERATOR : {gap_sum, 24'd0}),
        .denominator (state == GAIN ? 22'(span) : 22'(norm_count) * 22'(span_sum)),
        .busy        (divide_busy),
        .done        (divide_done),
        .overflow    (divide_overflow),
        .quotient    (quotient)
    );

    // ------------------------------------------------------------------
    // Gain calibration: span of counts, and one gain a cycle
    // ------------------------------------------------------------------
    assign span           = {1'b0, gain_count} - {1'b0, norm_count};
    assign span_plausible = !span[11] && span >= SPAN_MIN && span <= SPAN_MAX;

    assign gain_index = count[1:0];

    always_comb begin
        case (gain_index)
            2'd0:    gain_reset = GAIN_P_WIDE_RESET;
            2'd1:    gain_reset = GAIN_I_WIDE_RESET;
            2'd2:    gain_reset = GAIN_P_NARROW_RESET;
            default: gain_reset = GAIN_I_NARROW_RESET;
        endcase
    end

    // reset x ratio, rounded; clamped to the register (the span's bounds keep
    // the ratio under 2, so the clamp is a guard)
    assign gain_product = 32'(gain_reset) * 32'(quotient);
    assign gain_scaled  = 18'((gain_product + (32'd1 << (GAIN_FRAC - 1))) >> GAIN_FRAC);

    // ------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------
    // Every wait is a counted number of REF cycles: SETTLE, the count
    // windows, the normalisation words, and TIMEOUT from the start of
    // acquisition. An M write is only stored until SEARCH; from SEARCH on it
    // restarts the search with the latest value, and lock needs the applied
    // M to equal the register.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= IDLE;
            step          <= WAIT;
            count         <= '0;
            attempt       <= '0;
            timeouts      <= '0;
            windows       <= '0;
            m_applied     <= COARSE_M;
            band_search   <= BAND_RESET;
            expected      <= 5'd5;
            window_acc    <= '0;
            window_sum    <= '0;
            norm_count    <= '0;
            scale         <= '0;
            model_valid   <= 1'b0;
            from_bypass   <= 1'b0;
            failed        <= 1'b0;
            fail_step     <= '0;
            predict_start <= 1'b0;
            divide_start  <= 1'b0;
            band_store    <= 1'b0;
            norm_store    <= 1'b0;
            norm_clear    <= 1'b0;
            gain_count    <= '0;
            gain_store    <= 1'b0;
            gain_select   <= '0;
            gain_result   <= '0;
        end else begin
            predict_start <= 1'b0;
            divide_start  <= 1'b0;
            band_store    <= 1'b0;
            norm_store    <= 1'b0;
            norm_clear    <= 1'b0;
            gain_store    <= 1'b0;

            if (restart) begin
                state     <= SETTLE;
                count     <= '0;
                timeouts  <= '0;
                failed    <= 1'b0;
                fail_step <= '0;
            end else begin
                case (state)

                    IDLE: begin
                        state <= SETTLE;
                        count <= '0;
                    end

                    SETTLE: begin
                        count <= count + 16'd1;
                        if (count + 16'd1 >= settle_cycles) begin
                            if (bypass) begin
                                state       <= ACQUIRE;
                                m_applied   <= m_register;
                                band_search <= band_register;
                                from_bypass <= 1'b1;
                                model_valid <= 1'b0;
                                count       <= '0;
                                attempt     <= '0;
                            end else begin
                                state       <= COARSE;
                                step        <= WAIT;
                                count       <= '0;
                                windows     <= '0;
                                m_applied   <= COARSE_M;
                                band_search <= 6'd0;
                                expected    <= 5'd5;
                                from_bypass <= 1'b0;
                            end
                        end
                    end

                    // Coarse search at M = 10: band 0 first, then the bands
                    // that the refitted cap model predicts, until it predicts
                    // the band just measured.
                    COARSE, SEARCH: begin
                        case (step)
                            WAIT: begin
                                count <= count + 16'd1;
                                if (count + 16'd1 >= SWITCH_CYCLES) begin
                                    step       <= MEASURE;
                                    count      <= '0;
                                    window_acc <= '0;
                                end
                            end
                            MEASURE: begin
                                window_acc <= window_next;
                                count      <= count + 16'd1;
                                if (count + 16'd1 >= WINDOW_CYCLES) begin
                                    window_sum <= window_next;
                                    windows    <= windows + 4'd1;
                                    step       <= FIT;
                                end
                            end
                            FIT: begin
                                if (state == COARSE && windows == 4'd1 && window_sum < 10'd16) begin
                                    state     <= FAILED;
                                    failed    <= 1'b1;
                                    fail_step <= FAIL_COUNTER;
                                end else if (state == COARSE && windows == 4'd1 && window_sum > target + margin) begin
                                    state     <= FAILED;
                                    failed    <= 1'b1;
                                    fail_step <= FAIL_COARSE;
                                end else begin
                                    scale         <= 20'(({16'd0, window_sum} * {10'd0, inverse}) >> 5);
                                    model_valid   <= 1'b1;
                                    predict_start <= 1'b1;
                                    step          <= PREDICT;
                                end
                            end
                            PREDICT: begin
                                if (predict_done)
                                    step <= DECIDE;
                            end
                            DECIDE: begin
                                if (windows == 4'd0) begin
                                    // first prediction of a search: always measured
                                    band_search <= predicted_band;
                                    expected    <= expected_next;
                                    step        <= WAIT;
                                    count       <= '0;
                                end else if (predicted_band == band_search
                                             || windows >= (state == COARSE ? MAX_COARSE[3:0] : MAX_SEARCH[3:0])) begin
                                    if ((band_search == 6'd63 && window_sum + margin < target)
                                        || (band_search == 6'd0 && window_sum > target + margin)) begin
                                        state     <= FAILED;
                                        failed    <= 1'b1;
                                        fail_step <= state == COARSE ? FAIL_COARSE : FAIL_SEARCH;
                                    end else if (state == COARSE) begin
                                        state      <= NORMALISE;
                                        step       <= WAIT;
                                        count      <= '0;
                                        norm_clear <= 1'b1;
                                    end else begin
                                        if (predicted_band != band_search && !too_fast && !too_slow)
                                            band_search <= predicted_band;
                                        state      <= ACQUIRE;
                                        band_store <= 1'b1;
                                        count      <= '0;
                                        attempt    <= '0;
                                    end
                                end else begin
                                    band_search <= predicted_band;
                                    expected    <= expected_next;
                                    step        <= WAIT;
                                    count       <= '0;
                                end
                            end
                            default: step <= WAIT;
                        endcase

                        // a new M during the search restarts it
                        if (state == SEARCH && m_register != m_applied) begin
                            state     <= SEARCH;
                            m_applied <= m_register;
                            windows   <= '0;
                            count     <= '0;
                            if (model_valid) begin
                                predict_start <= 1'b1;
                                step          <= PREDICT;
                            end else begin
                                expected <= 5'(m_register);
                                step     <= WAIT;
                            end
                        end
                    end

                    // Normalisation near 1 GHz: 64 words of CK, then divide.
                    // The fine code is at 0, so the count is gain's N0.
                    NORMALISE: begin
                        case (step)
                            WAIT: begin
                                count <= count + 16'd1;
                                if (count + 16'd1 >= FINE_CYCLES) begin
                                    step       <= MEASURE;
                                    count      <= '0;
                                    norm_count <= '0;
                                end
                            end
                            MEASURE: begin
                                count      <= count + 16'd1;
                                norm_count <= norm_count + {6'd0, cycle_count};
                                if (count + 16'd1 >= NORM_WORDS)
                                    step <= DECIDE;
                            end
                            DECIDE: begin
                                if (gap_sum == '0 || bad_words > 7'(NORM_WORDS / 2)) begin
                                    state     <= FAILED;
                                    failed    <= 1'b1;
                                    fail_step <= FAIL_NORMALISE;
                                end else begin
                                    divide_start <= 1'b1;
                                    step         <= DIVIDE;
                                end
                            end
                            DIVIDE: begin
                                if (divide_done) begin
                                    if (divide_overflow || quotient == '0) begin
                                        state     <= FAILED;
                                        failed    <= 1'b1;
                                        fail_step <= FAIL_NORMALISE;
                                    end else begin
                                        norm_store <= 1'b1;
                                        state      <= GAIN;
                                        step       <= WAIT;
                                        count      <= '0;
                                    end
                                end
                            end
                            default: step <= WAIT;
                        endcase
                    end

                    // Gain calibration: 64 cycles at fine 2047, the ratio,
                    // then the four gains, one a cycle
                    GAIN: begin
                        case (step)
                            WAIT: begin
                                count <= count + 16'd1;
                                if (count + 16'd1 >= FINE_CYCLES) begin
                                    step       <= MEASURE;
                                    count      <= '0;
                                    gain_count <= '0;
                                end
                            end
                            MEASURE: begin
                                count      <= count + 16'd1;
                                gain_count <= gain_count + {6'd0, cycle_count};
                                if (count + 16'd1 >= GAIN_WINDOW)
                                    step <= DECIDE;
                            end
                            DECIDE: begin
                                if (!span_plausible) begin
                                    state     <= FAILED;
                                    failed    <= 1'b1;
                                    fail_step <= FAIL_GAIN;
                                end else begin
                                    divide_start <= 1'b1;
                                    step         <= DIVIDE;
                                end
                            end
                            DIVIDE: begin
                                if (divide_done) begin
                                    if (divide_overflow || quotient == '0) begin
                                        state     <= FAILED;
                                        failed    <= 1'b1;
                                        fail_step <= FAIL_GAIN;
                                    end else begin
                                        step  <= SCALE;
                                        count <= '0;
                                    end
                                end
                            end
                            SCALE: begin
                                gain_store  <= 1'b1;
                                gain_select <= gain_index;
                                gain_result <= gain_scaled > 18'hFFFF ? 16'hFFFF : gain_scaled[15:0];
                                count       <= count + 16'd1;
                                if (gain_index == 2'd3) begin
                                    state         <= SEARCH;
                                    m_applied     <= m_register;
                                    windows       <= '0;
                                    count         <= '0;
                                    predict_start <= 1'b1;
                                    step          <= PREDICT;
                                end
                            end
                            default: step <= WAIT;
                        endcase
                    end

                    // Divider released, wide gear, then narrow, then lock
                    ACQUIRE: begin
                        count   <= count + 16'd1;
                        attempt <= attempt + 16'd1;
                        if (m_register != m_applied) begin
                            state       <= SEARCH;
                            m_applied   <= m_register;
                            windows     <= '0;
                            count       <= '0;
                            from_bypass <= 1'b0;
                            if (model_valid) begin
                                predict_start <= 1'b1;
                                step          <= PREDICT;
                            end else begin
                                expected <= 5'(m_register);
                                step     <= WAIT;
                            end
                        end else if (held) begin
                            state      <= LOCKED;
                            count      <= '0;
                            timeouts   <= '0;
                            window_acc <= '0;
                            expected   <= 5'(m_applied);
                        end else if (attempt + 16'd1 >= timeout_cycles) begin
                            from_bypass <= 1'b0;
                            if (timeouts + 2'd1 >= MAX_ACQUIRE) begin
                                state     <= FAILED;
                                failed    <= 1'b1;
                                fail_step <= FAIL_ACQUIRE;
                            end else begin
                                state       <= COARSE;
                                step        <= WAIT;
                                count       <= '0;
                                windows     <= '0;
                                timeouts    <= timeouts + 2'd1;
                                m_applied   <= COARSE_M;
                                band_search <= 6'd0;
                                expected    <= 5'd5;
                            end
                        end
                    end

                    // Locked: count windows watch the frequency, a write of M hops
                    LOCKED: begin
                        window_acc <= window_next;
                        count      <= count + 16'd1;
                        if (count + 16'd1 >= WINDOW_CYCLES) begin
                            window_sum <= window_next;
                            window_acc <= '0;
                            count      <= '0;
                        end
                        if (lost) begin
                            state       <= COARSE;
                            step        <= WAIT;
                            count       <= '0;
                            windows     <= '0;
                            m_applied   <= COARSE_M;
                            band_search <= 6'd0;
                            expected    <= 5'd5;
                            from_bypass <= 1'b0;
                        end else if (m_register != m_applied) begin
                            state       <= SEARCH;
                            m_applied   <= m_register;
                            windows     <= '0;
                            count       <= '0;
                            from_bypass <= 1'b0;
                            if (model_valid) begin
                                predict_start <= 1'b1;
                                step          <= PREDICT;
                            end else begin
                                expected <= 5'(m_register);
                                step     <= WAIT;
                            end
                        end
                    end

                    // Safe state: DCO on at the band register, divider held
                    FAILED: begin
                        band_search <= band_register;
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

    // Loss of lock, armed only in LOCKED
    // A window off by one count is the counter's edge meeting the sampling
    // instant, so at least two counts and more than 1 % are needed.
    assign lost = state == LOCKED && (at_rail
                  || (count + 16'd1 >= WINDOW_CYCLES && window_error >= 10'd2
                      && 16'(window_error) * 16'd100 > 16'(target)));

    assign tracking = (state == ACQUIRE && count >= BLANK_READS[15:0]) || state == LOCKED;

    // ------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------
    assign en      = state != IDLE;
    assign rst_div = !(state == ACQUIRE || state == LOCKED);
    assign sel_ck  = sel_ck_force || state == NORMALISE;
    assign preset  = state == NORMALISE ? 11'd0
                   : state == GAIN      ? FINE_TOP
                   : from_bypass        ? fine_preset : FINE_MID;
    assign m       = m_applied;
    assign band    = band_forced ? band_register : band_search;
    assign lock    = state == LOCKED && m_register == m_applied;

    // Phase code
    // A stale read means FB rose just before this REF edge, while REF was
    // low along the whole line: whatever the word holds as it settles, its
    // code is 0 (FB early). Reading it so keeps the correction's sign and
    // never counts such a read as in the lock window.
    dumaq_tdc_decode #(.NTAP(NTAP)) decode (
        .taps (th),
        .code (code_now)
    );

    assign code = stale ? '0 : code_now;

    // Gear
    assign wide = gear_forced ? gear_forced_wide : !settled;

    // Loop filter
    dumaq_filter #(.NTAP(NTAP), .FINE_RESET(FINE_MID)) filter (
        .clk         (clk),
        .rst_n       (rst_n),
        .load        (!tracking),
        .update      (tracking),
        .preset      (preset),
        .code        (code),
        .norm_gain_p (wide ? norm_gain_p_wide : norm_gain_p_narrow),
        .norm_gain_i (wide ? norm_gain_i_wide : norm_gain_i_narrow),
        .fine        (fine)
    );

    dumaq_lock #(.NTAP(NTAP), .LOCK_CYCLES(LOCK_CYCLES)) detector (
        .clk     (clk),
        .rst_n   (rst_n),
        .clear   (!tracking),
        .update  (tracking),
        .code    (code),
        .fine    (fine),
        .settled (settled),
        .held    (held),
        .at_rail (at_rail)
    );

    assign status = {tracking, m_applied, state, fail_step, failed, wide, settled, lock};

endmodule
