// seatherm controller reset test

`timescale 1ns/1ps

module reset_tb;

    logic        CLK = 1'b0;
    logic        RST_N = 1'b1;
    logic        START = 1'b1;
    logic [1:0]  OSR = 2'd0;
    logic        D = 1'b0;
    wire         RUN;
    wire  [14:0] COUNT;
    wire         DONE;
    wire         BS;

    // Output bits seen unknown once reset has been asserted
    logic [17:0] unknown = '0;
    bit          watching = 1'b0;

    seatherm_ctrl dut (
        .CLK(CLK), .RST_N(RST_N), .START(START), .OSR(OSR), .D(D),
        .RUN(RUN), .COUNT(COUNT), .DONE(DONE), .BS(BS)
    );

    always #500 CLK = ~CLK;

    function automatic logic [17:0] unknown_bits();
        logic [17:0] outputs;
        logic [17:0] bad;
        outputs = {BS, DONE, RUN, COUNT};
        for (int k = 0; k < 18; k++)
            bad[k] = $isunknown(outputs[k]);
        return bad;
    endfunction

    task automatic sample(input string where);
        logic [17:0] bad;
        bad = unknown_bits();
        if (bad != 0 && (bad & ~unknown) != 0)
            $display("  unknown outputs %b (BS DONE RUN COUNT) %s, t = %0t", bad, where, $time);
        unknown |= bad;
    endtask

    task automatic in_phase1();
        @(posedge CLK);
        #100;
    endtask

    task automatic after_fall();
        @(negedge CLK);
        #10;
    endtask

    always @(negedge CLK)
        if (watching) begin
            #10;
            sample("at a falling edge");
        end

    initial begin
        $display("seatherm_ctrl reset test");

        // Run a few cycles from unknown state with START high
        repeat (3) after_fall();
        $display("outputs unknown before reset: %0d", $countones(unknown_bits()));

        $display("asserting RST_N");
        in_phase1();
        RST_N = 1'b0;
        watching = 1'b1;
        #10;
        sample("10 ns after RST_N falls");
        repeat (2) after_fall();

        // Release with START still high, which must not start a conversion
        $display("releasing RST_N with START high");
        in_phase1();
        RST_N = 1'b1;
        repeat (3) after_fall();
        in_phase1();
        START = 1'b0;
        repeat (2) after_fall();

        // Run a 128-cycle conversion so that the counters are used
        $display("128-cycle conversion");
        in_phase1();
        START = 1'b1;
        for (int k = 0; k < 131; k++) begin
            in_phase1();
            D = (k % 3) == 0;
            if (k == 2)
                START = 1'b0;
        end
        after_fall();
        $display("COUNT = %0d, DONE = %b", COUNT, DONE);

        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
