// ==============================================================================
// dumaq_regs.sv  --  control and status registers
// ==============================================================================
`timescale 1ps/1ps

module dumaq_regs #(
    parameter logic [3:0]  M_RESET             = 4'd10,
    parameter logic [5:0]  BAND_RESET          = 6'd32,
    parameter logic [10:0] FINE_RESET          = 11'd1024,
    parameter logic [15:0] NORM_RESET          = 16'd2359,
    parameter logic [15:0] GAIN_P_WIDE_RESET   = 16'd31111,
    parameter logic [15:0] GAIN_I_WIDE_RESET   = 16'd4444,
    parameter logic [15:0] GAIN_P_NARROW_RESET = 16'd14222,
    parameter logic [15:0] GAIN_I_NARROW_RESET = 16'd356,
    parameter logic [5:0]  CONTROL_RESET       = 6'd0,
    parameter logic [15:0] SETTLE_RESET        = 16'd50,
    parameter logic [15:0] TIMEOUT_RESET       = 16'd150,
    // the shortest acquisition in REF cycles (dumaq_ctrl derives it)
    parameter logic [15:0] TIMEOUT_MIN         = 16'd33
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        reg_we,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,
    input  logic [15:0] status,
    input  logic [10:0] fine,
    input  logic [6:0]  code,
    input  logic [5:0]  band_in_use,
    input  logic [9:0]  window_sum,
    input  logic        band_store,
    input  logic [5:0]  band_result,
    input  logic        norm_store,
    input  logic [15:0] norm_result,
    input  logic        gain_store,
    input  logic [1:0]  gain_select,
    input  logic [15:0] gain_result,
    output logic        restart,
    output logic        gear_forced,
    output logic        gear_wide,
    output logic        sel_ck_force,
    output logic        bypass,
    output logic        band_forced,
    output logic [3:0]  m,
    output logic [5:0]  band,
    output logic [10:0] fine_preset,
    output logic [15:0] norm,
    output logic [15:0] gain_p_wide,
    output logic [15:0] gain_i_wide,
    output logic [15:0] gain_p_narrow,
    output logic [15:0] gain_i_narrow,
    // the same five registers' values after this clock edge
    output logic [15:0] norm_next,
    output logic [15:0] gain_p_wide_next,
    output logic [15:0] gain_i_wide_next,
    output logic [15:0] gain_p_narrow_next,
    output logic [15:0] gain_i_narrow_next,
    output logic [15:0] settle_cycles,
    output logic [15:0] timeout_cycles
);

    // Addresses
    localparam logic [3:0] CONTROL       = 4'h0;
    localparam logic [3:0] DIVIDE        = 4'h1;
    localparam logic [3:0] BAND          = 4'h2;
    localparam logic [3:0] FINE_PRESET   = 4'h3;
    localparam logic [3:0] NORM          = 4'h4;
    localparam logic [3:0] GAIN_P_WIDE   = 4'h5;
    localparam logic [3:0] GAIN_I_WIDE   = 4'h6;
    localparam logic [3:0] GAIN_P_NARROW = 4'h7;
    localparam logic [3:0] GAIN_I_NARROW = 4'h8;
    localparam logic [3:0] STATUS        = 4'h9;
    localparam logic [3:0] FINE          = 4'hA;
    localparam logic [3:0] CODE          = 4'hB;
    localparam logic [3:0] SETTLE        = 4'hC;
    localparam logic [3:0] WINDOW        = 4'hD;
    localparam logic [3:0] TIMEOUT       = 4'hE;

    logic [5:0] control;

    assign {band_forced, bypass, sel_ck_force, gear_wide, gear_forced} = {control[5:4], control[2:0]};

    // NORM and the gains, whose next values the loop's gains are taken from:
    // a calibration store, overridden by a host write in the same cycle
    always_comb begin
        norm_next          = norm;
        gain_p_wide_next   = gain_p_wide;
        gain_i_wide_next   = gain_i_wide;
        gain_p_narrow_next = gain_p_narrow;
        gain_i_narrow_next = gain_i_narrow;
        if (norm_store)
            norm_next = norm_result;
        if (gain_store) begin
            case (gain_select)
                2'd0: gain_p_wide_next   = gain_result;
                2'd1: gain_i_wide_next   = gain_result;
                2'd2: gain_p_narrow_next = gain_result;
                2'd3: gain_i_narrow_next = gain_result;
            endcase
        end
        if (reg_we) begin
            case (reg_addr)
                NORM:          norm_next          = reg_wdata;
                GAIN_P_WIDE:   gain_p_wide_next   = reg_wdata;
                GAIN_I_WIDE:   gain_i_wide_next   = reg_wdata;
                GAIN_P_NARROW: gain_p_narrow_next = reg_wdata;
                GAIN_I_NARROW: gain_i_narrow_next = reg_wdata;
                default: ;
            endcase
        end
    end

    // Writes
    // Calibration stores its band, tau/T_REF and gains in the same registers
    // that a host writes, so a host can read them back and restart from them.
    // A DIVIDE write outside M = 5 to 10 is ignored, and so is a TIMEOUT
    // write under the shortest acquisition, which no attempt could outlast.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            control        <= CONTROL_RESET;
            m              <= M_RESET;
            band           <= BAND_RESET;
            fine_preset    <= FINE_RESET;
            norm           <= NORM_RESET;
            gain_p_wide    <= GAIN_P_WIDE_RESET;
            gain_i_wide    <= GAIN_I_WIDE_RESET;
            gain_p_narrow  <= GAIN_P_NARROW_RESET;
            gain_i_narrow  <= GAIN_I_NARROW_RESET;
            settle_cycles  <= SETTLE_RESET;
            timeout_cycles <= TIMEOUT_RESET;
            restart        <= 1'b0;
        end else begin
            restart <= reg_we && reg_addr == CONTROL && reg_wdata[3];
            if (band_store && !band_forced)
                band <= band_result;
            norm          <= norm_next;
            gain_p_wide   <= gain_p_wide_next;
            gain_i_wide   <= gain_i_wide_next;
            gain_p_narrow <= gain_p_narrow_next;
            gain_i_narrow <= gain_i_narrow_next;
            if (reg_we) begin
                case (reg_addr)
                    CONTROL:       control        <= {reg_wdata[5:4], 1'b0, reg_wdata[2:0]};
                    DIVIDE:        if (reg_wdata >= 16'd5 && reg_wdata <= 16'd10)
                                       m <= reg_wdata[3:0];
                    BAND:          band           <= reg_wdata[5:0];
                    FINE_PRESET:   fine_preset    <= reg_wdata[10:0];
                    SETTLE:        settle_cycles  <= reg_wdata;
                    TIMEOUT:       if (reg_wdata >= TIMEOUT_MIN)
                                       timeout_cycles <= reg_wdata;
                    default: ;
                endcase
            end
        end
    end

    // Reads
    always_comb begin
        case (reg_addr)
            CONTROL:       reg_rdata = {10'd0, control};
            DIVIDE:        reg_rdata = {12'd0, m};
            BAND:          reg_rdata = {10'd0, band_in_use};
            FINE_PRESET:   reg_rdata = {5'd0, fine_preset};
            NORM:          reg_rdata = norm;
            GAIN_P_WIDE:   reg_rdata = gain_p_wide;
            GAIN_I_WIDE:   reg_rdata = gain_i_wide;
            GAIN_P_NARROW: reg_rdata = gain_p_narrow;
            GAIN_I_NARROW: reg_rdata = gain_i_narrow;
            STATUS:        reg_rdata = status;
            FINE:          reg_rdata = {5'd0, fine};
            CODE:          reg_rdata = {9'd0, code};
            SETTLE:        reg_rdata = settle_cycles;
            WINDOW:        reg_rdata = {6'd0, window_sum};
            TIMEOUT:       reg_rdata = timeout_cycles;
            default:       reg_rdata = 16'd0;
        endcase
    end

endmodule
