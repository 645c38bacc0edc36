// ==============================================================================
// reset_tb.sv  --  every output known from reset through lock
// ==============================================================================
`timescale 1ps/1ps

// Reset, then a start from the reset codes in bypass at M = 7 with TIMEOUT at
// its floor (33, the shortest acquisition), lock, a hop to M = 5 and lock
// again, 400 REF cycles from reset's release in all; then every register
// address is read and written back with what it read. The counter
// steps each cycle by the count that the divider gives at the M in use, and
// the TDC word toggles between codes 16 and 15, the lock point's two reads.
// Every output bit is checked at each REF cycle's fall and after each address
// is set. Prints unknown_outputs, lock_cycle (REF rises from reset's release
// to lock), hop_lock_cycles, lock_drops and sweep_changes; reset_bench.sh
// fails unless the last two are 0.

module reset_tb;

    localparam int          OUTPUT_BITS = 1 + 6 + 11 + 4 + 1 + 1 + 1 + 16;
    localparam int          RUN_CYCLES  = 400;
    localparam int          HOP_CYCLE   = 200;
    localparam logic [3:0]  M_START     = 4'd7;
    localparam logic [3:0]  M_HOP       = 4'd5;
    localparam logic [15:0] BYPASS      = 16'h0010;
    localparam logic [31:0] INVERTED    = 32'hAAAA_AAAA;   // odd taps carry REF inverted
    localparam logic [3:0]  CONTROL     = 4'h0;
    localparam logic [3:0]  DIVIDE      = 4'h1;
    localparam logic [3:0]  TIMEOUT     = 4'hE;
    localparam logic [15:0] TIMEOUT_MIN = 16'd33;     // the shortest acquisition
    localparam logic [3:0]  STATUS      = 4'h9;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [31:0] th = 32'h0000_FFFF ^ INVERTED;
    logic [4:0]  c = 5'b01010;
    logic        stale = 1'b0;
    logic        reg_we = 1'b0;
    logic [3:0]  reg_addr = STATUS;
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
    int                     count_value;
    int                     code;
    int                     cycle;
    int                     lock_cycle;
    int                     hop_lock_cycles;
    int                     lock_drops;
    int                     sweep_changes;
    logic                   in_hop;
    logic [15:0]            first_read [16];
    logic [15:0]            second_read [16];

    dumaq_ctrl dut (.*);

    assign outputs = {en, band, fine, m, rst_div, sel_ck, lock, reg_rdata};

    always #10000 clk = !clk;

    task automatic check();
        for (int i = 0; i < OUTPUT_BITS; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown[i] = 1'b1;
    endtask

    // Johnson counter state of value v, odd stages inverted
    function automatic logic [4:0] johnson(input int v);
        logic [4:0] bits;
        bits = '0;
        for (int k = 0; k < 5; k++)
            if (v <= 5 ? k < v : k >= v - 5)
                bits[k] = 1'b1;
        return bits ^ 5'b01010;
    endfunction

    // TDC word of a code: taps 0 to code - 1 passed by REF
    function automatic logic [31:0] word(input int n);
        return ((32'd1 << n) - 32'd1) ^ INVERTED;
    endfunction

    // One REF cycle from a fall to the next: the plant's inputs for the next
    // rise, a write if asked for, then the checks
    task automatic step(input logic we, input logic [3:0] addr, input logic [15:0] data);
        count_value = (count_value + int'(m)) % 10;
        c           = johnson(count_value);
        code        = code == 16 ? 15 : 16;
        th          = word(code);
        reg_we      = we;
        reg_addr    = we ? addr : STATUS;
        reg_wdata   = data;
        @(negedge clk);
        reg_we   = 1'b0;
        reg_addr = STATUS;
        cycle++;
        #1000;
        check();
        if (lock === 1'b1 && lock_cycle < 0)
            lock_cycle = cycle;
        if (in_hop && lock === 1'b1 && m === M_HOP) begin
            in_hop          = 1'b0;
            hop_lock_cycles = cycle - HOP_CYCLE;
        end
        if (lock_cycle >= 0 && !in_hop && lock !== 1'b1)
            lock_drops++;
    endtask

    initial begin
        unknown         = '0;
        count_value     = 0;
        code            = 16;
        cycle           = 0;
        lock_cycle      = -1;
        hop_lock_cycles = -1;
        lock_drops      = 0;
        sweep_changes   = 0;
        in_hop          = 1'b0;

        // Reset
        #100 rst_n = 1'b0;
        #1000;
        check();
        repeat (3) @(posedge clk);
        #1000;
        check();
        @(negedge clk);
        rst_n = 1'b1;
        #1000;
        check();

        // M, bypass, TIMEOUT at its floor, then the run past lock and a hop:
        // with every read in the lock window, each acquisition locks on the
        // last cycle that the floor allows
        step(1'b1, DIVIDE, 16'(M_START));
        step(1'b1, CONTROL, BYPASS);
        step(1'b1, TIMEOUT, TIMEOUT_MIN);
        while (cycle < RUN_CYCLES) begin
            if (cycle == HOP_CYCLE - 1) begin
                in_hop = 1'b1;
                step(1'b1, DIVIDE, 16'(M_HOP));
            end else begin
                step(1'b0, STATUS, 16'd0);
            end
        end

        // Every address: read, then written back with what it read (a
        // read-only or unused address ignores the write), then read again;
        // one address a REF cycle
        for (int address = 0; address < 16; address++) begin
            reg_addr = 4'(address);
            #1000;
            check();
            first_read[address] = reg_rdata;
            step(1'b1, 4'(address), reg_rdata);
        end
        for (int address = 0; address < 16; address++) begin
            reg_addr = 4'(address);
            #1000;
            check();
            second_read[address] = reg_rdata;
            step(1'b0, STATUS, 16'd0);
            // rw registers keep their value; STATUS, FINE, CODE and WINDOW move by themselves
            if (address != 9 && address != 10 && address != 11 && address != 13
                && second_read[address] !== first_read[address]) begin
                $display("address %0h reads %0h after the write-back of %0h", address, second_read[address],
                         first_read[address]);
                sweep_changes++;
            end
        end
        repeat (32)
            step(1'b0, STATUS, 16'd0);

        for (int i = 0; i < OUTPUT_BITS; i++)
            if (unknown[i])
                $display("unknown output bit %0d", i);
        unknown_outputs = $countones(unknown);
        $display("cycles = %0d", cycle);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (lock_cycle >= 0)
            $display("lock_cycle = %0d", lock_cycle);
        else
            $display("no lock in %0d REF cycles", cycle);
        if (hop_lock_cycles >= 0)
            $display("hop_lock_cycles = %0d", hop_lock_cycles);
        else
            $display("no lock after the hop to M = %0d", M_HOP);
        $display("lock_drops = %0d", lock_drops);
        $display("sweep_changes = %0d", sweep_changes);
        $finish;
    end

endmodule
