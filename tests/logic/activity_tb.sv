// seatherm controller switching activity of one conversion

`timescale 1ns/1ps

module activity_tb;

    // Fraction of ones near 27 C, for alpha = 7
    localparam real ONES_FRACTION = 0.368;

    logic        CLK = 1'b0;
    logic        RST_N = 1'b0;
    logic        START = 1'b0;
    logic [1:0]  OSR = 2'd0;
    logic        D = 1'b0;
    wire         RUN;
    wire  [14:0] COUNT;
    wire         DONE;
    wire         BS;

    real   integrator = 0.0;
    int    ones = 0;
    string vcd;

    seatherm_ctrl dut (
        .CLK(CLK), .RST_N(RST_N), .START(START), .OSR(OSR), .D(D),
        .RUN(RUN), .COUNT(COUNT), .DONE(DONE), .BS(BS)
    );

    always #500 CLK = ~CLK;

    // Give the next decision in phase 1, as a first-order modulator would
    task automatic decide();
        @(posedge CLK);
        #100;
        integrator += ONES_FRACTION;
        D = integrator >= 1.0;
        if (D)
            integrator -= 1.0;
    endtask

    initial begin
        if (!$value$plusargs("vcd=%s", vcd))
            $fatal(1, "no +vcd=FILE given");

        // Reset, one idle falling edge, then raise START in phase 1
        repeat (2) @(negedge CLK);
        #100;
        RST_N = 1'b1;
        @(negedge CLK);
        @(posedge CLK);
        #100;
        START = 1'b1;

        // Record exactly 128 clock periods, from just after the START edge to just after DONE
        @(negedge CLK);
        #1;
        $dumpfile(vcd);
        $dumpvars(0, dut);
        for (int k = 1; k <= 128; k++) begin
            decide();
            ones += D;
            if (k == 2)
                START = 1'b0;
        end
        @(negedge CLK);
        #1;
        $dumpflush;

        $display("COUNT = %0d of %0d ones, DONE = %b", COUNT, ones, DONE);
        if (DONE !== 1'b1 || COUNT !== 15'(ones))
            $fatal(1, "the routed netlist did not count the conversion");
        $finish;
    end

endmodule
