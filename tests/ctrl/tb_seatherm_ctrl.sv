// seatherm controller testbench

`timescale 1ns/1ps

module tb_seatherm_ctrl;

    logic        CLK = 1'b0;
    logic        RST_N;
    logic        START = 1'b0;
    logic [1:0]  OSR = 2'd0;
    logic        D = 1'b0;
    logic        RUN;
    logic [14:0] COUNT;
    logic        DONE;
    logic        BS;

    int passed = 0;
    int failed = 0;

    seatherm_ctrl dut (.*);

    // 1 MHz clock, high in phase 1
    always #500 CLK = ~CLK;

    task automatic check(input bit ok, input string name);
        if (ok) begin
            passed++;
            $display("  pass: %s", name);
        end else begin
            failed++;
            $display("  FAIL: %s (t = %0t, RUN %b DONE %b COUNT %0d BS %b)",
                     name, $time, RUN, DONE, COUNT, BS);
        end
    endtask

    // Inputs change in phase 1, outputs are read just after the falling edge
    task automatic in_phase1();
        @(posedge CLK);
        #100;
    endtask

    task automatic after_fall();
        @(negedge CLK);
        #10;
    endtask

    function automatic bit pattern(input int kind, input int k);
        case (kind)
            0: return (k % 3) == 0;
            1: return 1'b1;
            2: return k[0];
            default: return 1'b0;
        endcase
    endfunction

    // Raise START in phase 1 and check that RUN rises at the next falling edge
    task automatic raise_start(input logic [1:0] osr, input string name);
        in_phase1();
        START = 1'b1;
        OSR = osr;
        after_fall();
        check(RUN === 1'b1 && DONE === 1'b0, {name, ": RUN rises and DONE clears at the START edge"});
    endtask

    // Feed n decisions and check the count, DONE and BS at the last falling edge
    task automatic count_cycles(input int n, input int kind, input int release_start,
                                input string name);
        int ones = 0;
        int early_stop = 0;
        for (int k = 1; k <= n; k++) begin
            in_phase1();
            D = pattern(kind, k);
            ones += D;
            if (k == release_start)
                START = 1'b0;
            after_fall();
            if (k < n && RUN !== 1'b1)
                early_stop++;
        end
        check(early_stop == 0, {name, ": RUN stays high for every counted cycle"});
        check(RUN === 1'b0 && DONE === 1'b1, {name, ": RUN falls and DONE rises at the last counted edge"});
        check(COUNT === 15'(ones), $sformatf("%s: COUNT %0d, expected %0d", name, COUNT, ones));
        check(BS === pattern(kind, n), {name, ": BS holds the last counted decision"});

        // The decision after the last phase 2 is never counted
        in_phase1();
        D = 1'b1;
        after_fall();
        in_phase1();
        after_fall();
        check(COUNT === 15'(ones) && DONE === 1'b1 && RUN === 1'b0,
              {name, ": later decisions leave COUNT alone"});
    endtask

    task automatic idle_cycles(input int n, output int run_seen);
        run_seen = 0;
        for (int k = 0; k < n; k++) begin
            after_fall();
            if (RUN !== 1'b0)
                run_seen++;
        end
    endtask

    // Reduce the outputs to one bit, which is unknown when any output is
    function automatic bit outputs_unknown();
        return (^{RUN, COUNT, DONE, BS}) === 1'bx;
    endfunction

    // Flag unknown outputs whenever reset is released
    int unknown_outputs = 0;
    always @(negedge CLK)
        if (RST_N === 1'b1 && outputs_unknown())
            unknown_outputs++;

    initial begin
        int run_seen;

        $display("seatherm_ctrl test");

        // Reset from time zero, from unknown to low so the edge is seen
        $display("reset");
        #1;
        RST_N = 1'b0;
        #50;
        check(!outputs_unknown(), "no unknown output in reset");
        check(RUN === 1'b0 && DONE === 1'b0 && COUNT === 15'd0, "outputs cleared in reset");
        in_phase1();
        RST_N = 1'b1;
        idle_cycles(3, run_seen);
        check(run_seen == 0, "idle after reset");

        // Normal 128-cycle conversion
        $display("normal conversion, OSR 0");
        raise_start(2'd0, "osr0");
        count_cycles(128, 0, 3, "osr0");

        // A new START edge clears DONE
        $display("second conversion, OSR 1");
        raise_start(2'd1, "osr1");
        count_cycles(1024, 2, 1, "osr1");

        // START held high gives one conversion only
        $display("START held high");
        raise_start(2'd0, "held");
        count_cycles(128, 0, 0, "held");
        idle_cycles(300, run_seen);
        check(run_seen == 0 && DONE === 1'b1, "held START starts no second conversion");
        in_phase1();
        START = 1'b0;
        after_fall();

        // Restart during a conversion
        $display("restart during a conversion");
        raise_start(2'd0, "restart");
        in_phase1();
        START = 1'b0;
        D = 1'b1;
        for (int k = 0; k < 40; k++)
            after_fall();
        in_phase1();
        START = 1'b1;
        after_fall();
        check(RUN === 1'b0 && DONE === 1'b0, "restart: RUN falls at the new START edge");
        in_phase1();
        D = 1'b1;
        after_fall();
        check(RUN === 1'b1, "restart: RUN rises one cycle later");
        count_cycles(128, 0, 2, "restart");

        // Reset during a conversion
        $display("reset during a conversion");
        raise_start(2'd0, "reset");
        for (int k = 0; k < 30; k++)
            after_fall();
        #200;
        RST_N = 1'b0;
        #1;
        check(RUN === 1'b0 && DONE === 1'b0 && COUNT === 15'd0 && BS === 1'b0,
              "reset: outputs clear at once");
        after_fall();
        after_fall();
        in_phase1();
        RST_N = 1'b1;
        idle_cycles(5, run_seen);
        check(run_seen == 0, "reset: START held through reset is not an edge");
        in_phase1();
        START = 1'b0;
        after_fall();
        raise_start(2'd0, "after reset");
        count_cycles(128, 0, 1, "after reset");

        // OSR changed during a conversion
        $display("OSR changed during a conversion");
        raise_start(2'd0, "osr change");
        in_phase1();
        START = 1'b0;
        OSR = 2'd3;
        after_fall();
        for (int k = 2; k <= 128; k++)
            after_fall();
        check(RUN === 1'b0 && DONE === 1'b1, "osr change: conversion still ends after 128 cycles");

        // All ones at OSR 3
        $display("all ones, OSR 3");
        raise_start(2'd3, "osr3");
        count_cycles(16384, 1, 1, "osr3");
        check(COUNT === 15'd16384, "osr3: COUNT reaches 16384");

        // A START pulse between two falling edges is lost
        $display("START pulse shorter than a clock period");
        in_phase1();
        START = 1'b1;
        #200;
        START = 1'b0;
        idle_cycles(4, run_seen);
        check(run_seen == 0 && DONE === 1'b1, "short START pulse is lost");

        check(unknown_outputs == 0, $sformatf("%0d unknown outputs seen after reset", unknown_outputs));

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "controller test failed");
        $finish;
    end

endmodule
