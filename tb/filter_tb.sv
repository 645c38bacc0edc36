// ==============================================================================
// filter_tb.sv  --  decode, filter sign, rails and lock on fixed codes
// ==============================================================================
`timescale 1ps/1ps

module filter_tb;

    localparam int NTAP = 32;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [31:0] th;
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

    int decode_errors = 0;
    int sign_errors = 0;
    int wraps = 0;
    int lock_cycles = -1;
    int stale_errors = 0;
    int boundary_errors = 0;
    int window_errors = 0;
    longint integral_previous;
    int fine_previous;
    int fine_late;
    int fine_rail_high;
    int fine_rail_low;
    int restart_seen = 0;

    // Calibration bypassed from reset, and no timeout, so the filter tracks
    // fixed codes for as long as the bench holds them; the wide gear's
    // integral gain fixed here for the boundary check's arithmetic
    dumaq_ctrl #(
        .SETTLE_RESET      (16'd2),
        .CONTROL_RESET     (6'b01_0000),
        .TIMEOUT_RESET     (16'hFFFF),
        .GAIN_I_WIDE_RESET (16'd4444)
    ) dut (.*);

    always #10000 clk = !clk;

    // Tap word of a code, odd taps inverted as on the line
    function automatic logic [31:0] word(int code);
        logic [31:0] level;
        level = '0;
        for (int i = 0; i < NTAP; i++)
            level[i] = i < code;
        return level ^ 32'hAAAA_AAAA;
    endfunction

    task automatic cycles(int count);
        repeat (count) @(posedge clk);
        #1000;
    endtask

    initial begin
        th = word(16);
        #100 rst_n = 1'b0;
        #25000 rst_n = 1'b1;

        // Decode of every code
        for (int code = 0; code <= NTAP; code++) begin
            th = word(code);
            #1;
            if (dut.code_now != code)
                decode_errors++;
        end
        th = word(16);
        wait (dut.tracking);

        // The read is a tap boundary: code 16 adds half a tap to the
        // integrator and code 15 takes half a tap off, exactly (wide gear at
        // the reset NORM 2359 and the bench's GAIN_I_WIDE 4444: (+-2359 x 4444) >>> 7)
        cycles(1);
        integral_previous = dut.filter.integral;
        cycles(1);
        if (dut.filter.integral - integral_previous != 64'sd81901)
            boundary_errors++;
        th = word(15);
        cycles(1);
        integral_previous = dut.filter.integral;
        cycles(1);
        if (dut.filter.integral - integral_previous != -64'sd81902)
            boundary_errors++;

        // FB late: fine rises every cycle
        th = word(20);
        fine_previous = fine;
        repeat (10) begin
            cycles(1);
            if (fine <= fine_previous)
                sign_errors++;
            fine_previous = fine;
        end
        fine_late = fine;

        // FB early: fine falls every cycle
        th = word(12);
        cycles(1);
        fine_previous = fine;
        repeat (10) begin
            cycles(1);
            if (fine >= fine_previous)
                sign_errors++;
            fine_previous = fine;
        end

        // Held late: the integrator stops at the top rail
        th = word(NTAP);
        fine_previous = fine;
        repeat (400) begin
            cycles(1);
            if (!dut.tracking)
                restart_seen = 1;
            if (dut.tracking && fine < fine_previous && fine_previous > 1500)
                wraps++;
            if (dut.tracking)
                fine_previous = fine;
            if (restart_seen)
                break;
        end
        fine_rail_high = fine_previous;

        // Stale read: FB came just before REF, so it reads as early
        wait (dut.tracking);
        cycles(2);
        th = word(16);
        cycles(2);
        stale = 1'b1;
        th = word(30);
        fine_previous = fine;
        cycles(3);
        if (fine >= fine_previous)
            stale_errors++;
        stale = 1'b0;

        // Held early: bottom rail
        th = word(0);
        restart_seen = 0;
        fine_previous = fine;
        repeat (400) begin
            cycles(1);
            if (!dut.tracking)
                restart_seen = 1;
            if (dut.tracking && fine > fine_previous && fine_previous < 500)
                wraps++;
            if (dut.tracking)
                fine_previous = fine;
            if (restart_seen)
                break;
        end
        fine_rail_low = fine_previous;

        // Outside the window (codes 14 to 17): no lock
        wait (dut.tracking);
        th = word(13);
        repeat (40) begin
            cycles(1);
            if (lock)
                window_errors++;
        end
        th = word(18);
        repeat (40) begin
            cycles(1);
            if (lock)
                window_errors++;
        end

        // In the window, both ends: lock after 32 reads
        for (int cycle = 1; cycle <= 64; cycle++) begin
            th = word(cycle % 2 ? 14 : 17);
            cycles(1);
            if (lock && lock_cycles < 0)
                lock_cycles = cycle;
        end

        $display("decode_errors = %0d", decode_errors);
        $display("sign_errors = %0d", sign_errors);
        $display("fine_late = %0d", fine_late);
        $display("fine_rail_high = %0d", fine_rail_high);
        $display("fine_rail_low = %0d", fine_rail_low);
        $display("wraps = %0d", wraps);
        $display("stale_errors = %0d", stale_errors);
        $display("boundary_errors = %0d", boundary_errors);
        $display("window_errors = %0d", window_errors);
        $display("lock_cycles = %0d", lock_cycles);
        $finish;
    end

endmodule
