// ==============================================================================
// dumaq_predict.sv  --  band for a target count from the cap model
// ==============================================================================
`timescale 1ps/1ps

// scale     UQ10.10  counts in 16 REF cycles at band 0, mid-scale fine
// ratio     UQ3.11   f(b) / f(0) from the band table
// product   UQ13.21  predicted counts in 16 REF cycles at band b

module dumaq_predict (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [19:0] scale,
    input  logic [9:0]  target,
    output logic        busy,
    output logic        done,
    output logic [5:0]  band,
    output logic [9:0]  predicted,
    output logic        too_fast,
    output logic        too_slow
);

    localparam int P_BITS = 34;

    typedef enum logic [1:0] {IDLE, FIRST, BISECT, CHOOSE} phase_t;

    phase_t            phase;
    logic [5:0]        index;
    logic [5:0]        lower;
    logic [2:0]        position;
    logic [13:0]       ratio;
    logic [P_BITS-1:0] product;
    logic [P_BITS-1:0] lower_product;
    logic [P_BITS-1:0] goal;
    logic [P_BITS-1:0] chosen;

    dumaq_band_table table_lookup (
        .ratio_band   (index),
        .inverse_band (6'd0),
        .ratio        (ratio),
        .inverse      ()
    );

    assign product = P_BITS'(scale) * P_BITS'(ratio);
    assign goal    = P_BITS'(target) << 21;

    always_comb begin
        case (phase)
            FIRST:   index = 6'd0;
            BISECT:  index = lower | (6'd1 << position);
            CHOOSE:  index = (lower == 6'd63) ? lower : lower + 6'd1;
            default: index = 6'd0;
        endcase
    end

    logic upper;

    assign upper  = lower != 6'd63 && lower_product <= goal && product - goal < goal - lower_product;
    assign chosen = upper ? product : lower_product;

    // Largest band at or below the goal, then the nearer of it and the next
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase         <= IDLE;
            lower         <= '0;
            position      <= '0;
            lower_product <= '0;
            band          <= '0;
            predicted     <= '0;
            too_fast      <= 1'b0;
            too_slow      <= 1'b0;
            done          <= 1'b0;
        end else begin
            done <= 1'b0;
            case (phase)
                IDLE: if (start) phase <= FIRST;
                FIRST: begin
                    lower         <= '0;
                    lower_product <= product;
                    too_fast      <= product > goal;
                    position      <= 3'd5;
                    phase         <= BISECT;
                end
                BISECT: begin
                    if (product <= goal) begin
                        lower         <= index;
                        lower_product <= product;
                    end
                    if (position == 3'd0)
                        phase <= CHOOSE;
                    else
                        position <= position - 3'd1;
                end
                CHOOSE: begin
                    band      <= upper ? index : lower;
                    predicted <= 10'((chosen + (P_BITS'(1) << 20)) >> 21);
                    too_slow  <= lower == 6'd63 && lower_product < goal;
                    done      <= 1'b1;
                    phase     <= IDLE;
                end
                default: phase <= IDLE;
            endcase
        end
    end

    assign busy = phase != IDLE;

endmodule
