// ==============================================================================
// reset_tb.sv  --  every output known after reset
// ==============================================================================
`timescale 1ps/1ps

module reset_tb;

    localparam int OUTPUT_BITS = 1 + 6 + 11 + 4 + 1 + 1 + 1 + 16;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [31:0] th = 32'hAAAA_AAAA;
    logic [4:0]  c = 5'd0;
    logic        stale = 1'b0;
    logic        reg_we = 1'b0;
    logic [3:0]  reg_addr = 4'd0;
    logic [15:0] reg_wdata = 16'd0;
    logic [15:0] reg_rdata;
    logic        en;
    logic [5:0]  band;
    logic [10:0] fine;
    logic [3:0]  m;
    logic        rst_div;
    logic        sel_ck;
    logic        lock;

    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] unknown;
    int                     unknown_outputs;

    dumaq_ctrl #(.SETTLE_RESET(16'd4)) dut (.*);

    assign outputs = {en, band, fine, m, rst_div, sel_ck, lock, reg_rdata};

    always #10000 clk = !clk;

    task automatic check();
        for (int i = 0; i < OUTPUT_BITS; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown[i] = 1'b1;
    endtask

    // Reset, then every register address and a run of cycles
    initial begin
        unknown = '0;
        #100 rst_n = 1'b0;
        #1000;
        check();
        repeat (3) @(posedge clk);
        #1000;
        check();
        rst_n = 1'b1;
        for (int address = 0; address < 16; address++) begin
            @(negedge clk);
            reg_addr = 4'(address);
            #1000;
            check();
        end
        repeat (16) begin
            @(negedge clk);
            check();
        end
        for (int i = 0; i < OUTPUT_BITS; i++)
            if (unknown[i])
                $display("unknown output bit %0d", i);
        unknown_outputs = $countones(unknown);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
