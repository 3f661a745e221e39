// Reset test: every output of ondaq_ctrl must be 0 or 1 in reset and after it
`timescale 1ps / 1fs

module reset_tb;
    logic clk = 1'b0, rst_n = 1'bx;
    logic psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [3:0] paddr = '0;
    logic [7:0] pwdata = '0;
    logic ck_div, bgood, mode, cmpout, vctl_lo, vctl_hi;
    logic [13:0] half_count;

    wire [7:0] prdata;
    wire pready, pslverr, en, rstn, hold, chop, cmpclk, count_run, count_rstn;
    wire [4:0] band, icp;
    wire [5:0] trk;
    wire [1:0] frc, msel, sel;
    wire [3:0] dtrimi, strimi, dtrimq, strimq;

    ondaq_ctrl dut (.*);

    wire [73:0] outputs = {prdata, pready, pslverr, en, rstn, band, trk, icp, frc, hold, count_run, count_rstn,
                           msel, dtrimi, strimi, dtrimq, strimq, sel, chop, cmpclk};

    integer errors = 0;
    integer checks = 0;

    task automatic check(input string phase);
        checks = checks + 1;
        if ($isunknown(outputs)) begin
            errors = errors + 1;
            if (errors <= 10)
                $display("unknown output %s at %0t ps: %b", phase, $time, outputs);
        end
    endtask

    always #2000 clk = ~clk;

    initial begin
        // analog inputs unknown or floating while reset is held
        {ck_div, bgood, mode, cmpout, vctl_lo, vctl_hi} = 6'bxzxzxz;
        half_count = 14'bxzxzxzxzxzxzxz;
        rst_n = 1'b0;
        #1;
        check("at time zero in reset");
        repeat (4) begin
            @(negedge clk);
            check("in reset, inputs unknown");
        end
        #700 ck_div = 1'b1;
        #500 ck_div = 1'b0;
        check("in reset, ck_div toggled");

        // defined inputs, reset released
        {ck_div, bgood, mode, cmpout, vctl_lo, vctl_hi} = 6'b000000;
        half_count = '0;
        @(negedge clk);
        rst_n = 1'b1;
        repeat (40) begin
            @(negedge clk);
            check("after reset, bgood low");
        end
        bgood = 1'b1;
        repeat (200) begin
            @(negedge clk);
            check("after reset, bgood high, ck_div still");
        end

        // a bus read of every address
        for (int address = 0; address < 16; address++) begin
            @(negedge clk);
            psel = 1'b1; pwrite = 1'b0; paddr = 4'(address);
            @(negedge clk);
            penable = 1'b1;
            check("APB read");
            @(negedge clk);
            psel = 1'b0; penable = 1'b0;
        end

        // reset asserted again mid-run
        rst_n = 1'b0;
        #1;
        check("reset asserted mid-run");
        @(negedge clk);
        check("in second reset");

        $display("reset test: %0d checks, %0d with an unknown output", checks, errors);
        if (errors == 0) $display("RESET PASS");
        else             $display("RESET FAIL");
        $finish;
    end
endmodule
