// ==============================================================================
// dumaq_count.sv  --  divm-clock count per REF cycle
// ==============================================================================
`timescale 1ps/1ps

module dumaq_count (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [4:0]  c,
    input  logic [4:0]  expected,
    output logic [4:0]  count,
    output logic        invalid
);

    logic [3:0] value;
    logic [3:0] previous;
    logic [3:0] step;
    logic [3:0] expected_mod;
    logic [4:0] offset;

    // Johnson state to 0..9
    // The odd stages of the counter are inverted; after undoing that the
    // state holds min(v, 5) ones from bit 0 for v <= 5 and ones from bit
    // v-5 upward above it.
    always_comb begin
        invalid = 1'b0;
        case (c ^ 5'b01010)
            5'b00000: value = 4'd0;
            5'b00001: value = 4'd1;
            5'b00011: value = 4'd2;
            5'b00111: value = 4'd3;
            5'b01111: value = 4'd4;
            5'b11111: value = 4'd5;
            5'b11110: value = 4'd6;
            5'b11100: value = 4'd7;
            5'b11000: value = 4'd8;
            5'b10000: value = 4'd9;
            default: begin
                value   = previous;
                invalid = 1'b1;
            end
        endcase
    end

    // Over an illegal read the count is taken as expected, and the previous
    // value is advanced by it, so that the next legal read's step is one
    // cycle's and not two cycles' aliased into one.
    logic [4:0] advanced;

    assign advanced = {1'b0, previous} + {1'b0, expected_mod};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            previous <= '0;
        else if (invalid)
            previous <= advanced >= 5'd10 ? 4'(advanced - 5'd10) : advanced[3:0];
        else
            previous <= value;
    end

    // Steps this cycle, modulo 10
    assign step = (value >= previous) ? value - previous : value + 4'd10 - previous;

    // Unwrap around the expected count
    // The counter aliases every 10 edges, so the count is taken as the one
    // within -5..+4 of what the caller expects this cycle.
    logic signed [6:0] signed_count;
    logic [4:0]        low_bits;

    always_comb begin
        expected_mod = 4'(expected % 5'd10);
        offset = (step >= expected_mod) ? 5'(step - expected_mod) : 5'(step + 4'd10 - expected_mod);
        signed_count = $signed({2'b00, expected}) + $signed({2'b00, offset})
                       - ((offset >= 5'd5) ? 7'sd10 : 7'sd0);
    end

    assign low_bits = signed_count[4:0];
    assign count    = invalid ? expected : (signed_count < 0) ? 5'd0 : low_bits;

endmodule
