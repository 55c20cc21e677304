// seatherm controller lockstep test

`timescale 1ns/1ps

module tb_lockstep;

    logic        CLK = 1'b0;
    logic        RST_N = 1'b1;
    logic        START = 1'b0;
    logic [1:0]  OSR = 2'd0;
    logic        D = 1'b0;

    wire         run, done, bs;
    wire  [14:0] count;
    wire         reference_run, reference_done, reference_bs;
    wire  [14:0] reference_count;

    int cycles = 300000;
    int checks = 0;
    int mismatches = 0;
    int starts = 0;
    int conversions = 0;
    int resets = 0;

    seatherm_ctrl dut (
        .CLK(CLK), .RST_N(RST_N), .START(START), .OSR(OSR), .D(D),
        .RUN(run), .COUNT(count), .DONE(done), .BS(bs)
    );

    seatherm_ctrl_ungated reference (
        .CLK(CLK), .RST_N(RST_N), .START(START), .OSR(OSR), .D(D),
        .RUN(reference_run), .COUNT(reference_count), .DONE(reference_done), .BS(reference_bs)
    );

    always #500 CLK = ~CLK;

    // Compare every pin, and count an unknown output as a mismatch
    task automatic compare(input string where);
        logic [17:0] outputs;
        logic [17:0] expected;
        outputs = {run, done, bs, count};
        expected = {reference_run, reference_done, reference_bs, reference_count};
        checks++;
        if (outputs !== expected || (^outputs) === 1'bx) begin
            mismatches++;
            if (mismatches <= 10)
                $display("  FAIL: %s, t = %0t: RUN DONE BS COUNT %b %b %b %0d, ungated %b %b %b %0d",
                         where, $time, run, done, bs, count,
                         reference_run, reference_done, reference_bs, reference_count);
        end
    endtask

    always @(negedge CLK) begin
        #10;
        compare("after a falling edge");
    end

    always @(posedge CLK) begin
        #300;
        compare("in phase 1");
    end

    always @(posedge reference_done)
        conversions++;

    // Random inputs in phase 1: mostly short conversions, some restarts, START pulses
    // shorter than a clock period, and resets at any time in the cycle
    initial begin
        void'($value$plusargs("cycles=%d", cycles));
        $display("seatherm_ctrl lockstep test against the ungated controller, %0d cycles", cycles);

        #1;
        RST_N = 1'b0;
        #700;
        RST_N = 1'b1;

        for (int k = 0; k < cycles; k++) begin
            @(posedge CLK);
            #100;
            D = $urandom_range(7) < 3;
            if (START && $urandom_range(3) == 0)
                START = 1'b0;
            else if (!START && $urandom_range(299) == 0) begin
                START = 1'b1;
                starts++;
            end
            if ($urandom_range(49) == 0)
                OSR = $urandom_range(19) == 0 ? 2'($urandom_range(3)) : 2'($urandom_range(1));
            if ($urandom_range(999) == 0) begin
                START = 1'b1;
                #200;
                START = 1'b0;
            end
            if ($urandom_range(19999) == 0) begin
                #($urandom_range(799));
                RST_N = 1'b0;
                #($urandom_range(1500, 1));
                RST_N = 1'b1;
                resets++;
            end
            if (k % 100000 == 99999)
                $display("%0d cycles, %0d conversions", k + 1, conversions);
        end

        $display("%0d starts, %0d conversions, %0d resets", starts, conversions, resets);
        if (conversions < cycles / 1000)
            $fatal(1, "only %0d conversions ended, too few to judge", conversions);
        $display("%0d checks, %0d mismatches", checks, mismatches);
        if (mismatches != 0)
            $fatal(1, "the controller differs from the ungated one");
        $finish;
    end

endmodule
