// ==============================================================================
// dumaq_gains.sv  --  the filter's gains per half tap: NORM x each gain
// ==============================================================================
`timescale 1ps/1ps

// Formats
//   norm       UQ0.20  tau/T_REF
//   gains      UQ14.2  fine LSB per REF period of error
//   products   UQ10.22 NORM x gain, fine LSB per tap of TDC offset
//
// The filter multiplies the TDC's offset by these products instead of
// multiplying by NORM and then by a gain, which takes one multiplier off its
// one-cycle path from the TDC word to the fine code. Integer products are
// associative, so its arithmetic is unchanged bit for bit.
//
// Each product is loaded at the same clock edge as the NORM and gain it is
// made of, from their next values, so in every cycle it equals the product
// of the registers as they stand: no filter update sees a stale product.
// Both gears' products are held, so a change of gear selects a product that
// is already current.

module dumaq_gains #(
    parameter logic [15:0] NORM_RESET          = 16'd2359,
    parameter logic [15:0] GAIN_P_WIDE_RESET   = 16'd31111,
    parameter logic [15:0] GAIN_I_WIDE_RESET   = 16'd4444,
    parameter logic [15:0] GAIN_P_NARROW_RESET = 16'd14222,
    parameter logic [15:0] GAIN_I_NARROW_RESET = 16'd356
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] norm_next,
    input  logic [15:0] gain_p_wide_next,
    input  logic [15:0] gain_i_wide_next,
    input  logic [15:0] gain_p_narrow_next,
    input  logic [15:0] gain_i_narrow_next,
    output logic [31:0] norm_gain_p_wide,
    output logic [31:0] norm_gain_i_wide,
    output logic [31:0] norm_gain_p_narrow,
    output logic [31:0] norm_gain_i_narrow
);

    // the registers' reset values, multiplied as the logic multiplies them
    localparam logic [31:0] P_WIDE_RESET   = 32'(NORM_RESET) * 32'(GAIN_P_WIDE_RESET);
    localparam logic [31:0] I_WIDE_RESET   = 32'(NORM_RESET) * 32'(GAIN_I_WIDE_RESET);
    localparam logic [31:0] P_NARROW_RESET = 32'(NORM_RESET) * 32'(GAIN_P_NARROW_RESET);
    localparam logic [31:0] I_NARROW_RESET = 32'(NORM_RESET) * 32'(GAIN_I_NARROW_RESET);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            norm_gain_p_wide   <= P_WIDE_RESET;
            norm_gain_i_wide   <= I_WIDE_RESET;
            norm_gain_p_narrow <= P_NARROW_RESET;
            norm_gain_i_narrow <= I_NARROW_RESET;
        end else begin
            norm_gain_p_wide   <= 32'(norm_next) * 32'(gain_p_wide_next);
            norm_gain_i_wide   <= 32'(norm_next) * 32'(gain_i_wide_next);
            norm_gain_p_narrow <= 32'(norm_next) * 32'(gain_p_narrow_next);
            norm_gain_i_narrow <= 32'(norm_next) * 32'(gain_i_narrow_next);
        end
    end

endmodule
