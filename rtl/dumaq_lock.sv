// ==============================================================================
// dumaq_lock.sv  --  phase window, gear shift and fine-rail detection
// ==============================================================================
`timescale 1ps/1ps

module dumaq_lock #(
    parameter int NTAP         = 32,
    parameter int WINDOW       = 2,
    parameter int SHIFT_CYCLES = 8,
    parameter int LOCK_CYCLES  = 32,
    parameter int RAIL_CYCLES  = 8
) (
    input  logic                   clk,
    input  logic                   rst_n,
    input  logic                   clear,
    input  logic                   update,
    input  logic [$clog2(NTAP):0]  code,
    input  logic [10:0]            fine,
    output logic                   settled,
    output logic                   held,
    output logic                   at_rail
);

    // Window symmetric about the 15/16 boundary that the read locks on:
    // codes 14 to 17, |code + 1/2 - 16| <= 1.5 taps, the phase within two
    // taps of the lock point. At the fast corner (tau 38 ps) the model's
    // locked reads span 14 to 17 at the DCO's noise; 13 to 18 would count
    // reads three taps off as settled.
    localparam int                   CODE_BITS = $clog2(NTAP) + 1;
    localparam logic [CODE_BITS-1:0] LOW       = CODE_BITS'(NTAP / 2 - WINDOW);
    localparam logic [CODE_BITS-1:0] HIGH      = CODE_BITS'(NTAP / 2 + WINDOW - 1);

    logic       in_window;
    logic       rail;
    logic [5:0] window_count;
    logic [3:0] rail_count;

    assign in_window = code >= LOW && code <= HIGH;
    assign rail      = (fine == 11'd0) || (fine == 11'd2047);
    assign held      = update && in_window && window_count >= LOCK_CYCLES[5:0] - 6'd1;
    assign at_rail   = rail_count == RAIL_CYCLES[3:0];

    // Consecutive cycles in the window
    // The count runs on across the gear shift, which changes only the
    // proportional gain.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            window_count <= '0;
            settled      <= 1'b0;
        end else if (clear) begin
            window_count <= '0;
            settled      <= 1'b0;
        end else if (update) begin
            if (!in_window)
                window_count <= '0;
            else if (window_count != LOCK_CYCLES[5:0])
                window_count <= window_count + 6'd1;
            if (in_window && window_count == SHIFT_CYCLES[5:0] - 6'd1)
                settled <= 1'b1;
        end
    end

    // Fine code held at a rail
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            rail_count <= '0;
        else if (clear || (update && !rail))
            rail_count <= '0;
        else if (update && rail_count != RAIL_CYCLES[3:0])
            rail_count <= rail_count + 4'd1;
    end

endmodule
