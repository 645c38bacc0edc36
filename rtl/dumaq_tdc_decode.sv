// ==============================================================================
// dumaq_tdc_decode.sv  --  TDC tap word to phase code
// ==============================================================================
`timescale 1ps/1ps

module dumaq_tdc_decode #(
    parameter int NTAP = 32
) (
    input  logic [NTAP-1:0]        taps,
    output logic [$clog2(NTAP):0]  code
);

    // Tap polarity
    // Tap i is the line's output after i+1 stages; the odd taps carry REF
    // inverted. This mask is the one place that knows it.
    localparam logic [NTAP-1:0] INVERTED_TAPS = {(NTAP/2){2'b10}};

    logic [NTAP-1:0]       level;
    logic [$clog2(NTAP):0] ones;

    assign level = taps ^ INVERTED_TAPS;

    // Thermometer count
    // A REF rising edge inside the line leaves ones from tap 0 onward, so the
    // code is the count of ones (tolerant of a bubble). When tap 0 is low the
    // rising edge has not arrived, or REF's falling edge is in the line: FB
    // is early and the code is 0.
    always_comb begin
        ones = '0;
        for (int i = 0; i < NTAP; i++)
            ones = ones + {{$clog2(NTAP){1'b0}}, level[i]};
    end

    assign code = level[0] ? ones : '0;

endmodule
