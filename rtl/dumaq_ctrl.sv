// ==============================================================================
// dumaq_ctrl.sv  --  DUMAQ control logic at the reference clock
// ==============================================================================
`timescale 1ps/1ps

module dumaq_ctrl #(
    parameter int          NTAP                = 32,
    parameter int          SETTLE_CYCLES       = 50,
    parameter int          BLANK_READS         = 1,
    parameter logic [3:0]  M_RESET             = 4'd10,
    parameter logic [5:0]  BAND_RESET          = 6'd32,
    parameter logic [10:0] FINE_RESET          = 11'd1024,
    parameter logic [15:0] NORM_RESET          = 16'd2359,
    parameter logic [15:0] GAIN_P_WIDE_RESET   = 16'd31111,
    parameter logic [15:0] GAIN_I_WIDE_RESET   = 16'd4444,
    parameter logic [15:0] GAIN_P_NARROW_RESET = 16'd14222,
    parameter logic [15:0] GAIN_I_NARROW_RESET = 16'd356,
    parameter logic [2:0]  CONTROL_RESET       = 3'd0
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

    localparam int CODE_BITS = $clog2(NTAP) + 1;

    // Sequencer states
    localparam logic [1:0] IDLE   = 2'd0;
    localparam logic [1:0] SETTLE = 2'd1;
    localparam logic [1:0] BLANK  = 2'd2;
    localparam logic [1:0] TRACK  = 2'd3;

    logic [1:0]           state;
    logic [15:0]          count;
    logic                 restart;
    logic                 gear_forced;
    logic                 gear_forced_wide;
    logic                 sel_ck_force;
    logic                 settled;
    logic                 lost;
    logic                 wide;
    logic                 tracking;
    logic [CODE_BITS-1:0] code_now;
    logic [CODE_BITS-1:0] code;
    logic [10:0]          fine_preset;
    logic [15:0]          norm;
    logic [15:0]          gain_p_wide;
    logic [15:0]          gain_i_wide;
    logic [15:0]          gain_p_narrow;
    logic [15:0]          gain_i_narrow;
    logic [15:0]          status;

    dumaq_regs #(
        .M_RESET             (M_RESET),
        .BAND_RESET          (BAND_RESET),
        .FINE_RESET          (FINE_RESET),
        .NORM_RESET          (NORM_RESET),
        .GAIN_P_WIDE_RESET   (GAIN_P_WIDE_RESET),
        .GAIN_I_WIDE_RESET   (GAIN_I_WIDE_RESET),
        .GAIN_P_NARROW_RESET (GAIN_P_NARROW_RESET),
        .GAIN_I_NARROW_RESET (GAIN_I_NARROW_RESET),
        .CONTROL_RESET       (CONTROL_RESET)
    ) registers (
        .clk           (clk),
        .rst_n         (rst_n),
        .reg_we        (reg_we),
        .reg_addr      (reg_addr),
        .reg_wdata     (reg_wdata),
        .reg_rdata     (reg_rdata),
        .status        (status),
        .fine          (fine),
        .code          (7'(code)),
        .restart       (restart),
        .gear_forced   (gear_forced),
        .gear_wide     (gear_forced_wide),
        .sel_ck_force  (sel_ck_force),
        .m             (m),
        .band          (band),
        .fine_preset   (fine_preset),
        .norm          (norm),
        .gain_p_wide   (gain_p_wide),
        .gain_i_wide   (gain_i_wide),
        .gain_p_narrow (gain_p_narrow),
        .gain_i_narrow (gain_i_narrow)
    );

    // Start-up sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state   <= IDLE;
            count   <= '0;
            en      <= 1'b0;
            rst_div <= 1'b1;
        end else if (restart || lost) begin
            state   <= SETTLE;
            count   <= '0;
            en      <= 1'b1;
            rst_div <= 1'b1;
        end else begin
            case (state)
                IDLE: begin
                    state <= SETTLE;
                    en    <= 1'b1;
                end
                SETTLE: begin
                    count <= count + 16'd1;
                    if (count + 16'd1 >= SETTLE_CYCLES[15:0]) begin
                        state   <= BLANK;
                        count   <= '0;
                        rst_div <= 1'b0;
                    end
                end
                BLANK: begin
                    count <= count + 16'd1;
                    if (count + 16'd1 >= BLANK_READS[15:0])
                        state <= TRACK;
                end
                default: ;
            endcase
        end
    end

    assign tracking = state == TRACK;
    assign sel_ck   = sel_ck_force;

    // Phase code, held while the read may meet an FB edge
    dumaq_tdc_decode #(.NTAP(NTAP)) decode (
        .taps (th),
        .code (code_now)
    );

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            code <= CODE_BITS'(NTAP / 2);
        else if (!stale)
            code <= code_now;
    end

    // Gear
    assign wide = gear_forced ? gear_forced_wide : !settled;

    // Loop filter on the code read at this edge
    dumaq_filter #(.NTAP(NTAP), .FINE_RESET(FINE_RESET)) filter (
        .clk    (clk),
        .rst_n  (rst_n),
        .load   (!tracking),
        .update (tracking),
        .preset (fine_preset),
        .code   (stale ? code : code_now),
        .norm   (norm),
        .gain_p (wide ? gain_p_wide : gain_p_narrow),
        .gain_i (wide ? gain_i_wide : gain_i_narrow),
        .fine   (fine)
    );

    dumaq_lock #(.NTAP(NTAP)) detector (
        .clk     (clk),
        .rst_n   (rst_n),
        .clear   (!tracking),
        .update  (tracking),
        .code    (stale ? code : code_now),
        .fine    (fine),
        .settled (settled),
        .lock    (lock),
        .lost    (lost)
    );

    assign status = {c, 6'd0, state, wide, settled, lock};

endmodule
