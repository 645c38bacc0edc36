// ==============================================================================
// dumaq_divide.sv  --  sequential restoring divider
// ==============================================================================
`timescale 1ps/1ps

module dumaq_divide #(
    parameter int NUM_BITS      = 34,
    parameter int DEN_BITS      = 21,
    parameter int QUOTIENT_BITS = 16
) (
    input  logic                      clk,
    input  logic                      rst_n,
    input  logic                      start,
    input  logic [NUM_BITS-1:0]       numerator,
    input  logic [DEN_BITS-1:0]       denominator,
    output logic                      busy,
    output logic                      done,
    output logic                      overflow,
    output logic [QUOTIENT_BITS-1:0]  quotient
);

    localparam int WIDTH = NUM_BITS + DEN_BITS + 1;

    logic [WIDTH-1:0]                 remainder;
    logic [WIDTH-1:0]                 divisor;
    logic [$clog2(QUOTIENT_BITS)-1:0] position;
    logic [WIDTH-1:0]                 trial;

    assign trial = divisor << position;

    // One quotient bit a cycle, most significant first
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            remainder <= '0;
            divisor   <= '0;
            position  <= '0;
            quotient  <= '0;
            busy      <= 1'b0;
            done      <= 1'b0;
            overflow  <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                remainder <= WIDTH'(numerator);
                divisor   <= WIDTH'(denominator);
                position  <= $clog2(QUOTIENT_BITS)'(QUOTIENT_BITS - 1);
                quotient  <= '0;
                overflow  <= denominator == '0
                             || WIDTH'(numerator) >= (WIDTH'(denominator) << QUOTIENT_BITS);
                busy      <= 1'b1;
            end else if (busy) begin
                if (remainder >= trial) begin
                    remainder          <= remainder - trial;
                    quotient[position] <= 1'b1;
                end
                if (position == '0) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end else begin
                    position <= position - 1'b1;
                end
            end
        end
    end

endmodule
