// ==============================================================================
// dumaq_regs.sv  --  control and status registers
// ==============================================================================
`timescale 1ps/1ps

module dumaq_regs #(
    parameter logic [3:0]  M_RESET          = 4'd10,
    parameter logic [5:0]  BAND_RESET       = 6'd32,
    parameter logic [10:0] FINE_RESET       = 11'd1024,
    parameter logic [15:0] NORM_RESET       = 16'd2359,
    parameter logic [15:0] GAIN_P_WIDE_RESET   = 16'd31111,
    parameter logic [15:0] GAIN_I_WIDE_RESET   = 16'd4444,
    parameter logic [15:0] GAIN_P_NARROW_RESET = 16'd14222,
    parameter logic [15:0] GAIN_I_NARROW_RESET = 16'd356,
    parameter logic [2:0]  CONTROL_RESET    = 3'd0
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
    output logic        restart,
    output logic        gear_forced,
    output logic        gear_wide,
    output logic        sel_ck_force,
    output logic [3:0]  m,
    output logic [5:0]  band,
    output logic [10:0] fine_preset,
    output logic [15:0] norm,
    output logic [15:0] gain_p_wide,
    output logic [15:0] gain_i_wide,
    output logic [15:0] gain_p_narrow,
    output logic [15:0] gain_i_narrow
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

    logic write_control;

    assign write_control = reg_we && reg_addr == CONTROL;

    // Writes
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            {sel_ck_force, gear_wide, gear_forced} <= CONTROL_RESET;
            m             <= M_RESET;
            band          <= BAND_RESET;
            fine_preset   <= FINE_RESET;
            norm          <= NORM_RESET;
            gain_p_wide   <= GAIN_P_WIDE_RESET;
            gain_i_wide   <= GAIN_I_WIDE_RESET;
            gain_p_narrow <= GAIN_P_NARROW_RESET;
            gain_i_narrow <= GAIN_I_NARROW_RESET;
            restart       <= 1'b0;
        end else begin
            restart <= write_control && reg_wdata[3];
            if (reg_we) begin
                case (reg_addr)
                    CONTROL:       {sel_ck_force, gear_wide, gear_forced} <= reg_wdata[2:0];
                    DIVIDE:        m             <= reg_wdata[3:0];
                    BAND:          band          <= reg_wdata[5:0];
                    FINE_PRESET:   fine_preset   <= reg_wdata[10:0];
                    NORM:          norm          <= reg_wdata;
                    GAIN_P_WIDE:   gain_p_wide   <= reg_wdata;
                    GAIN_I_WIDE:   gain_i_wide   <= reg_wdata;
                    GAIN_P_NARROW: gain_p_narrow <= reg_wdata;
                    GAIN_I_NARROW: gain_i_narrow <= reg_wdata;
                    default: ;
                endcase
            end
        end
    end

    // Reads
    always_comb begin
        case (reg_addr)
            CONTROL:       reg_rdata = {13'd0, sel_ck_force, gear_wide, gear_forced};
            DIVIDE:        reg_rdata = {12'd0, m};
            BAND:          reg_rdata = {10'd0, band};
            FINE_PRESET:   reg_rdata = {5'd0, fine_preset};
            NORM:          reg_rdata = norm;
            GAIN_P_WIDE:   reg_rdata = gain_p_wide;
            GAIN_I_WIDE:   reg_rdata = gain_i_wide;
            GAIN_P_NARROW: reg_rdata = gain_p_narrow;
            GAIN_I_NARROW: reg_rdata = gain_i_narrow;
            STATUS:        reg_rdata = status;
            FINE:          reg_rdata = {5'd0, fine};
            CODE:          reg_rdata = {9'd0, code};
            default:       reg_rdata = 16'd0;
        endcase
    end

endmodule
