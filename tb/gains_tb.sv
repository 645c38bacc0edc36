// ==============================================================================
// gains_tb.sv  --  the filter on registered NORM x gain against NORM, then gain
// ==============================================================================
`timescale 1ps/1ps

// The register file, the loop's gains and the filter as the controller wires
// them, against a reference that keeps its own NORM and gains and computes
// each term the earlier way, (offset x norm) x gain, from the values the
// registers hold in that cycle. Random codes, host writes and calibration
// stores of NORM and the gains, loads, updates and gear changes, from a
// fixed seed; every cycle's integral and fine code must match. The updates
// whose integral meets either rail are counted, so that the clamps are run.

module gains_tb;

    localparam int  NTAP   = 32;
    localparam int  CYCLES = 200000;
    localparam int  SEED   = 20261225;
    localparam int  FRAC   = 16;
    localparam int  SHIFT  = 7;
    localparam logic [10:0] FINE_RESET = 11'd1024;
    localparam logic [15:0] NORM_RESET          = 16'd2359;
    localparam logic [15:0] GAIN_P_WIDE_RESET   = 16'd29167;
    localparam logic [15:0] GAIN_I_WIDE_RESET   = 16'd4167;
    localparam logic [15:0] GAIN_P_NARROW_RESET = 16'd12333;
    localparam logic [15:0] GAIN_I_NARROW_RESET = 16'd308;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        reg_we = 1'b0;
    logic [3:0]  reg_addr = 4'd0;
    logic [15:0] reg_wdata = 16'd0;
    logic        norm_store = 1'b0;
    logic [15:0] norm_result = 16'd0;
    logic        gain_store = 1'b0;
    logic [1:0]  gain_select = 2'd0;
    logic [15:0] gain_result = 16'd0;
    logic        load = 1'b1;
    logic        update = 1'b0;
    logic [10:0] preset = FINE_RESET;
    logic [5:0]  code = 6'd16;
    logic        wide = 1'b1;

    logic [15:0] norm_next, gain_p_wide_next, gain_i_wide_next, gain_p_narrow_next, gain_i_narrow_next;
    logic [31:0] norm_gain_p_wide, norm_gain_i_wide, norm_gain_p_narrow, norm_gain_i_narrow;
    logic [10:0] fine;

    dumaq_regs #(
        .NORM_RESET          (NORM_RESET),
        .GAIN_P_WIDE_RESET   (GAIN_P_WIDE_RESET),
        .GAIN_I_WIDE_RESET   (GAIN_I_WIDE_RESET),
        .GAIN_P_NARROW_RESET (GAIN_P_NARROW_RESET),
        .GAIN_I_NARROW_RESET (GAIN_I_NARROW_RESET)
    ) registers (
        .clk (clk), .rst_n (rst_n), .reg_we (reg_we), .reg_addr (reg_addr), .reg_wdata (reg_wdata),
        .reg_rdata (), .status (16'd0), .fine (fine), .code (7'd0), .band_in_use (6'd0),
        .window_sum (10'd0), .band_store (1'b0), .band_result (6'd0),
        .norm_store (norm_store), .norm_result (norm_result),
        .gain_store (gain_store), .gain_select (gain_select), .gain_result (gain_result),
        .restart (), .gear_forced (), .gear_wide (), .sel_ck_force (), .bypass (), .band_forced (),
        .m (), .band (), .fine_preset (), .norm (), .gain_p_wide (), .gain_i_wide (),
        .gain_p_narrow (), .gain_i_narrow (),
        .norm_next (norm_next), .gain_p_wide_next (gain_p_wide_next),
        .gain_i_wide_next (gain_i_wide_next), .gain_p_narrow_next (gain_p_narrow_next),
        .gain_i_narrow_next (gain_i_narrow_next),
        .settle_cycles (), .timeout_cycles ()
    );

    dumaq_gains #(
        .NORM_RESET          (NORM_RESET),
        .GAIN_P_WIDE_RESET   (GAIN_P_WIDE_RESET),
        .GAIN_I_WIDE_RESET   (GAIN_I_WIDE_RESET),
        .GAIN_P_NARROW_RESET (GAIN_P_NARROW_RESET),
        .GAIN_I_NARROW_RESET (GAIN_I_NARROW_RESET)
    ) loop_gains (.*);

    dumaq_filter #(.NTAP(NTAP), .FINE_RESET(FINE_RESET)) filter (
        .clk         (clk),
        .rst_n       (rst_n),
        .load        (load),
        .update      (update),
        .preset      (preset),
        .code        (code),
        .norm_gain_p (wide ? norm_gain_p_wide : norm_gain_p_narrow),
        .norm_gain_i (wide ? norm_gain_i_wide : norm_gain_i_narrow),
        .fine        (fine)
    );

    // ------------------------------------------------------------------
    // Reference: its own registers and the earlier arithmetic
    // ------------------------------------------------------------------
    int                clamps_low = 0;
    int                clamps_high = 0;
    logic [15:0]       ref_norm, ref_gain [4];
    longint            ref_integral;
    int                ref_fine;

    function automatic longint shifted(longint value);
        return value >>> SHIFT;
    endfunction

    // the earlier filter: error = offset x norm in 24 signed bits, then x gain
    task automatic reference_update(input int offset, input logic [15:0] gain_p,
                                    input logic [15:0] gain_i);
        logic signed [23:0] error;
        longint proportional, step, next, sum, rounded;
        error        = 24'(offset * longint'(ref_norm));
        proportional = shifted(longint'(error) * longint'(gain_p));
        step         = shifted(longint'(error) * longint'(gain_i));
        next         = ref_integral + step;
        if (next < 0) begin
            next = 0;
            clamps_low++;
        end else if (next > (longint'(2047) <<< FRAC)) begin
            next = longint'(2047) <<< FRAC;
            clamps_high++;
        end
        sum     = next + proportional + (longint'(1) <<< (FRAC - 1));
        rounded = sum >>> FRAC;
        if (rounded < 0)
            rounded = 0;
        else if (rounded > 2047)
            rounded = 2047;
        ref_integral = next;
        ref_fine     = int'(rounded);
    endtask

    int mismatches = 0;
    int cycles = 0;
    int updates = 0;
    int updates_after_change = 0;
    int updates_after_gear_change = 0;
    int loads = 0;
    logic changed = 1'b0;
    logic gear_changed = 1'b0;
    int index;
    int seed;

    always #10000 clk = !clk;

    function automatic logic [15:0] random_value();
        case ($urandom % 8)
            0:       return 16'h0000;
            1:       return 16'hFFFF;
            default: return 16'($urandom);
        endcase
    endfunction

    initial begin
        seed = SEED;
        void'($urandom(seed));
        ref_norm     = NORM_RESET;
        ref_gain[0]  = GAIN_P_WIDE_RESET;
        ref_gain[1]  = GAIN_I_WIDE_RESET;
        ref_gain[2]  = GAIN_P_NARROW_RESET;
        ref_gain[3]  = GAIN_I_NARROW_RESET;
        ref_integral = longint'(FINE_RESET) <<< FRAC;
        ref_fine     = FINE_RESET;
        #100 rst_n = 1'b0;
        #25000 rst_n = 1'b1;
        @(negedge clk);

        for (int cycle = 0; cycle < CYCLES; cycle++) begin
            // Stimulus for the next rising edge, set on the falling one
            code        = 6'($urandom % (NTAP + 1));
            load        = ($urandom % 16) == 0;
            update      = !load && ($urandom % 8) != 0;
            preset      = 11'($urandom);
            if (($urandom % 6) == 0) begin
                wide         = !wide;
                gear_changed = 1'b1;
            end
            norm_store  = ($urandom % 8) == 0;
            norm_result = random_value();
            gain_store  = ($urandom % 6) == 0;
            gain_select = 2'($urandom);
            gain_result = random_value();
            reg_we      = ($urandom % 4) == 0;
            reg_addr    = ($urandom % 2) ? 4'(4 + $urandom % 5) : 4'($urandom);
            reg_wdata   = random_value();
            #1;

            // Reference at the same rising edge: the filter reads the
            // registers as they stand, then they take this cycle's writes
            @(posedge clk);
            if (load) begin
                ref_integral = longint'(preset) <<< FRAC;
                ref_fine     = preset;
                loads++;
            end else if (update) begin
                reference_update(2 * int'(code) - (NTAP - 1),
                                 wide ? ref_gain[0] : ref_gain[2],
                                 wide ? ref_gain[1] : ref_gain[3]);
                updates++;
                if (changed)
                    updates_after_change++;
                if (gear_changed)
                    updates_after_gear_change++;
            end
            changed = 1'b0;
            if (norm_store) begin
                ref_norm = norm_result;
                changed  = 1'b1;
            end
            if (gain_store) begin
                ref_gain[gain_select] = gain_result;
                changed = 1'b1;
            end
            if (reg_we && reg_addr >= 4'd4 && reg_addr <= 4'd8) begin
                index = int'(reg_addr) - 5;
                if (reg_addr == 4'd4)
                    ref_norm = reg_wdata;
                else
                    ref_gain[index] = reg_wdata;
                changed = 1'b1;
            end

            @(negedge clk);
            gear_changed = 1'b0;
            cycles++;
            if (fine != 11'(ref_fine) || filter.integral != ref_integral)
                mismatches++;
        end

        $display("cycles = %0d", cycles);
        $display("updates = %0d", updates);
        $display("loads = %0d", loads);
        $display("updates_after_change = %0d", updates_after_change);
        $display("updates_after_gear_change = %0d", updates_after_gear_change);
        $display("clamps_low = %0d", clamps_low);
        $display("clamps_high = %0d", clamps_high);
        $display("mismatches = %0d", mismatches);
        $finish;
    end

endmodule
