// ==============================================================================
// dumaq_filter.sv  --  PI loop filter with saturating integrator
// ==============================================================================
`timescale 1ps/1ps

// Formats
//   norm      UQ0.20  tau/T_REF
//   error     SQ2.21  phase error in REF periods
//   gains     UQ14.2  fine LSB per REF period of error
//   norm_gain UQ10.22 NORM x gain, fine LSB per tap of TDC offset
//   integral  UQ11.16 fine code with fraction
//
// The read is a tap boundary: e = (code - 16 + 1/2) tau/T_REF, so the lock
// point is the 15/16 boundary and no code reads zero. The offset is counted
// in half taps, 2 code - 31 (-31 to +33), which keeps the half exact: the
// error is (2 code - 31) norm in units of 2^-21 REF periods.
//
// Each term is error x gain = offset x (norm x gain): the products NORM x
// gain come registered (dumaq_gains), current in every cycle, so the clocked
// path holds one multiplier, the offset's. At most 33 x (2^32 - 1) < 2^38 in
// magnitude before the shift, so 44 signed bits hold each term exactly.

module dumaq_filter #(
    parameter int          NTAP       = 32,
    parameter logic [10:0] FINE_RESET = 11'd1024
) (
    input  logic                   clk,
    input  logic                   rst_n,
    input  logic                   load,
    input  logic                   update,
    input  logic [10:0]            preset,
    input  logic [$clog2(NTAP):0]  code,
    input  logic [31:0]            norm_gain_p,
    input  logic [31:0]            norm_gain_i,
    output logic [10:0]            fine
);

    localparam int MID     = NTAP / 2;
    localparam int FRAC    = 16;
    localparam int SHIFT   = 23 - FRAC;
    localparam int WIDTH   = 44;
    localparam logic signed [WIDTH-1:0] RAIL = 44'sd2047 <<< FRAC;
    localparam logic signed [WIDTH-1:0] HALF = 44'sd1 <<< (FRAC - 1);

    logic signed [7:0]        offset;
    logic signed [WIDTH-1:0]  proportional;
    logic signed [WIDTH-1:0]  step;
    logic signed [WIDTH-1:0]  integral;
    logic signed [WIDTH-1:0]  integral_sum;
    logic signed [WIDTH-1:0]  integral_next;
    logic signed [WIDTH-1:0]  output_sum;
    logic signed [WIDTH-1:0]  rounded;

    // Offset in half taps
    assign offset = $signed(8'({code, 1'b0})) - $signed(8'(2 * MID - 1));

    // Proportional and integral terms: offset x (norm x gain)
    assign proportional = (offset * $signed({1'b0, norm_gain_p})) >>> SHIFT;
    assign step         = (offset * $signed({1'b0, norm_gain_i})) >>> SHIFT;

    // Integrator clamps at the rails and never wraps
    assign integral_sum = integral + step;

    always_comb begin
        if (integral_sum < 0)
            integral_next = '0;
        else if (integral_sum > RAIL)
            integral_next = RAIL;
        else
            integral_next = integral_sum;
    end

    // Output code, rounded and clamped
    // The sum takes the unclamped integral, so that the clamp is not in
    // series with it; the code is the same. The integral (always within its
    // rails) passes the bottom rail only on a negative offset, whose
    // proportional term is then at most zero, so the sum rounds to 0 or
    // below; it passes the top only on a positive offset, and the sum
    // rounds to 2047 or above. The output's clamp takes both to the rail.
    always_comb begin
        output_sum = integral + step + proportional + HALF;
        rounded    = output_sum >>> FRAC;
        if (rounded < 0)
            rounded = '0;
        else if (rounded > 44'sd2047)
            rounded = 44'sd2047;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integral <= {{(WIDTH - 11 - FRAC){1'b0}}, FINE_RESET, {FRAC{1'b0}}};
            fine     <= FINE_RESET;
        end else if (load) begin
            integral <= {{(WIDTH - 11 - FRAC){1'b0}}, preset, {FRAC{1'b0}}};
            fine     <= preset;
        end else if (update) begin
            integral <= integral_next;
            fine     <= rounded[10:0];
        end
    end

endmodule
