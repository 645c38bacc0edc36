// ==============================================================================
// dumaq_cosim.sv  --  dumaq_ctrl wrapped for ngspice d_cosim
// ==============================================================================
`timescale 1ps/1ps

// Icarus's shim keeps each port in one 32-bit VPI word, so the single input
// vector is carried by three ports of at most 32 bits and the output vector by
// two. The ports are taken in this order, most significant bit first, so the
// SPICE instance lists the nodes exactly as the concatenations below read.

module dumaq_cosim #(
    parameter int NTAP  = 32,
    parameter bit TRACE = 1'b0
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

    assign {clk, rst_n, stale, c} = control_in;
    assign state_out = {lock, sel_ck, rst_div, en, m, fine, band};

    // ------------------------------------------------------------------
    // Host: register writes from host_writes.txt
    // ------------------------------------------------------------------
    // One write a REF cycle from the first rising edge after reset, as a
    // host restarting the clock from stored codes would make them. Lines
    // hold "ADDR DATA" in hex; any other line (a # comment) is skipped.
    // Without the file the register bus follows bus_in.
    localparam int MAX_WRITES = 64;

    logic [3:0]  host_addr [MAX_WRITES];
    logic [15:0] host_data [MAX_WRITES];
    int          host_count;
    int          host_next;
    logic        host_we;

    initial begin
        int    file;
        int    fields;
        int    addr;
        int    data;
        string line;
        host_count = 0;
        file = $fopen("host_writes.txt", "r");
        if (file != 0) begin
            while (!$feof(file) && host_count < MAX_WRITES) begin
                line = "";
                void'($fgets(line, file));
                if (line.len() > 0) begin
                    fields = $sscanf(line, "%h %h", addr, data);
                    if (fields == 2) begin
                        host_addr[host_count] = 4'(addr);
                        host_data[host_count] = 16'(data);
                        host_count++;
                    end
                end
            end
            $fclose(file);
            $display("host: %0d register writes", host_count);
        end
    end

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            host_next <= 0;
        else if (host_next < host_count)
            host_next <= host_next + 1;
    end

    assign host_we   = rst_n && host_next < host_count;
    assign reg_we    = host_we ? 1'b1 : bus_in[20];
    assign reg_addr  = host_we ? host_addr[host_next] : bus_in[19:16];
    assign reg_wdata = host_we ? host_data[host_next] : bus_in[15:0];

    dumaq_ctrl #(.NTAP(NTAP)) core (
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

    // ------------------------------------------------------------------
    // Per-cycle trace for the benches
    // ------------------------------------------------------------------
    // Written 1 ps after the edge: the code read at this edge and what it
    // produced.
    int trace_file;

    initial begin
        if (TRACE) begin
            trace_file = $fopen("loop_trace.txt", "w");
            $fdisplay(trace_file, "# time_ns state code fine wide lock tracking band m");
        end
    end

    always @(posedge clk) begin
        if (TRACE && rst_n) begin
            #1;
            $fdisplay(trace_file, "%0.3f %0d %0d %0d %0d %0d %0d %0d %0d", $realtime / 1000.0,
                      core.state, core.code, fine, core.wide, lock, core.tracking, band, m);
            $fflush(trace_file);
        end
    end

endmodule
