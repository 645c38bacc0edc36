// ==============================================================================
// dumaq_norm.sv  --  CK half period in taps from sel_ck words
// ==============================================================================
`timescale 1ps/1ps

module dumaq_norm #(
    parameter int NTAP = 32
) (
    input  logic            clk,
    input  logic            rst_n,
    input  logic            clear,
    input  logic            sample,
    input  logic [NTAP-1:0] taps,
    output logic [10:0]     span_sum,
    output logic [10:0]     gap_sum,
    output logic [6:0]      bad_words
);

    localparam logic [NTAP-1:0] INVERTED_TAPS = {(NTAP/2){2'b10}};

    logic [NTAP-1:0] level;
    logic [NTAP-2:0] edges;
    logic [5:0]      edge_count;
    logic [4:0]      first;
    logic [4:0]      last;

    assign level = taps ^ INVERTED_TAPS;
    assign edges = level[NTAP-1:1] ^ level[NTAP-2:0];

    // Transitions of the word: count, first and last place
    // With CK in the line, adjacent transitions of either polarity lie half
    // a CK period apart, so (last - first) / (count - 1) is that half period
    // in taps, free of CK's duty error once many words are summed.
    always_comb begin
        edge_count = '0;
        first      = '0;
        last       = '0;
        for (int i = NTAP - 2; i >= 0; i--)
            if (edges[i])
                first = 5'(i);
        for (int i = 0; i < NTAP - 1; i++) begin
            edge_count = edge_count + {5'd0, edges[i]};
            if (edges[i])
                last = 5'(i);
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            span_sum  <= '0;
            gap_sum   <= '0;
            bad_words <= '0;
        end else if (clear) begin
            span_sum  <= '0;
            gap_sum   <= '0;
            bad_words <= '0;
        end else if (sample) begin
            if (edge_count >= 6'd2) begin
                span_sum <= span_sum + 11'(last - first);
                gap_sum  <= gap_sum + 11'(edge_count - 6'd1);
            end else begin
                bad_words <= bad_words + 7'd1;
            end
        end
    end

endmodule
