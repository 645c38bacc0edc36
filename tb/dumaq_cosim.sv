// ==============================================================================
// dumaq_cosim.sv  --  dumaq_ctrl wrapped for ngspice d_cosim
// ==============================================================================
`timescale 1ps/1ps

// Icarus's shim keeps each port in one 32-bit VPI word, so the single input
// vector is carried by three ports of at most 32 bits and the output vector by
// two. The ports are taken in this order, most significant bit first, so the
// SPICE instance lists the nodes exactly as the concatenations below read.

module dumaq_cosim #(
    parameter int          NTAP                = 32,
    parameter int          SETTLE_CYCLES       = 50,
    parameter int          BLANK_READS         = 1,
    parameter logic [3:0]  M_RESET             = 4'd10,
    parameter logic [5:0]  BAND_RESET          = 6'd32,
    parameter logic [10:0] FINE_RESET          = 11'd1024,
    parameter logic [15:0] NORM_RESET          = 16'd2359,
    parameter logic [15:0] GAIN_P_WIDE_RESET   = 16'd31111,
    parameter logic [15:0] GAIN_I_WIDE_RESET   = 16'd4444,
    parameter logic [15:0] GAIN_P_NARROW_RESET = 16'd14222,
    parameter logic [15:0] GAIN_I_NARROW_RESET = 16'd356,
    parameter logic [2:0]  CONTROL_RESET       = 3'd0,
    parameter bit          TRACE               = 1'b0
) (
    input  logic [7:0]   control_in,
    input  logic [31:0]  taps_in,
    input  logic [20:0]  bus_in,
    output logic [24:0]  state_out,
    output logic [15:0]  bus_out
);

    logic        clk;
    logic        rst_n;
    logic        stale;
    logic [4:0]  c;
    logic        reg_we;
    logic [3:0]  reg_addr;
    logic [15:0] reg_wdata;
    logic        en;
    logic [5:0]  band;
    logic [10:0] fine;
    logic [3:0]  m;
    logic        rst_div;
    logic        sel_ck;
    logic        lock;

    assign {clk, rst_n, stale, c}        = control_in;
    assign {reg_we, reg_addr, reg_wdata} = bus_in;
    assign state_out = {lock, sel_ck, rst_div, en, m, fine, band};

    dumaq_ctrl #(
        .NTAP                (NTAP),
        .SETTLE_CYCLES       (SETTLE_CYCLES),
        .BLANK_READS         (BLANK_READS),
        .M_RESET             (M_RESET),
        .BAND_RESET          (BAND_RESET),
        .FINE_RESET          (FINE_RESET),
        .NORM_RESET          (NORM_RESET),
        .GAIN_P_WIDE_RESET   (GAIN_P_WIDE_RESET),
        .GAIN_I_WIDE_RESET   (GAIN_I_WIDE_RESET),
        .GAIN_P_NARROW_RESET (GAIN_P_NARROW_RESET),
        .GAIN_I_NARROW_RESET (GAIN_I_NARROW_RESET),
        .CONTROL_RESET       (CONTROL_RESET)
    ) core (
        .clk       (clk),
        .rst_n     (rst_n),
        .th        (taps_in),
        .c         (c),
        .stale     (stale),
        .reg_we    (reg_we),
        .reg_addr  (reg_addr),
        .reg_wdata (reg_wdata),
        .reg_rdata (bus_out),
        .en        (en),
        .band      (band),
        .fine      (fine),
        .m         (m),
        .rst_div   (rst_div),
        .sel_ck    (sel_ck),
        .lock      (lock)
    );

    // Per-cycle trace for the benches
    // Written 1 ps after the edge: the code read at this edge and the fine
    // code, gear and lock that it produced.
    int trace_file;

    initial begin
        if (TRACE) begin
            trace_file = $fopen("loop_trace.txt", "w");
            $fdisplay(trace_file, "# time_ns state code fine wide lock");
        end
    end

    always @(posedge clk) begin
        if (TRACE && rst_n) begin
            #1;
            $fdisplay(trace_file, "%0.3f %0d %0d %0d %0d %0d", $realtime / 1000.0,
                      core.state, core.filter.code, fine, core.wide, lock);
        end
    end

endmodule
