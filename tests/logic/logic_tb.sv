// seatherm controller bench around the real-number model

`timescale 1ns/1ps

module logic_tb;

    logic        CLK = 1'b0;
    logic        RST_N = 1'b1;
    logic        START = 1'b0;
    logic [1:0]  OSR = 2'd0;
    logic [5:0]  TRIM = 6'b100000;
    real         TEMP_C = 27.0;
    wire  [14:0] COUNT;
    wire         DONE;
    wire         BS;

    real temperatures [6] = '{-40.0, 0.0, 27.0, 60.0, 85.0, 125.0};

    // COUNT of a fresh 128-cycle conversion at 27 C; the model is deterministic
    int fresh_count = -1;

    int checks = 0;
    int failures = 0;

    seatherm_model dut (
        .CLK(CLK), .RST_N(RST_N), .START(START), .OSR(OSR), .TRIM(TRIM),
        .TEMP_C(TEMP_C), .COUNT(COUNT), .DONE(DONE), .BS(BS)
    );

    // 1 MHz clock, high in phase 1
    always #500 CLK = ~CLK;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("  FAIL: %s (t = %0t ns, COUNT %0d, DONE %b, BS %b)", what, $time / 1000, COUNT, DONE, BS);
        end
    endtask

    function automatic int cycles_of(input logic [1:0] setting);
        case (setting)
            2'd0:    return 128;
            2'd1:    return 1024;
            2'd2:    return 4096;
            default: return 16384;
        endcase
    endfunction

    // Inputs change in phase 1, outputs are read just after a falling edge
    task automatic in_phase1();
        @(posedge CLK);
        #100;
    endtask

    task automatic after_fall();
        @(negedge CLK);
        #10;
    endtask

    // Raise START in phase 1; the next falling edge samples it
    task automatic raise_start(input logic [1:0] setting, input string name);
        in_phase1();
        OSR = setting;
        START = 1'b1;
        after_fall();
        check(DONE === 1'b0, {name, ": DONE clears at the START edge"});
    endtask

    // Follow a conversion from the edge that sampled START: skip edges that count nothing,
    // add up BS after every counted edge, and judge DONE, COUNT and the model's fraction.
    // START falls after drop_start edges, or stays high when drop_start is 0.
    task automatic follow(input int cycles, input int skip, input int drop_start, input string name);
        int ones = 0;
        int edges = 0;
        int done_edge = 0;
        real expected;
        expected = cycles * dut.ones_fraction(TEMP_C, TRIM);

        while (done_edge == 0 && edges < skip + cycles + 8) begin
            in_phase1();
            if (edges + 1 == drop_start)
                START = 1'b0;
            after_fall();
            edges++;
            if (edges > skip && edges <= skip + cycles)
                ones += BS;
            if (DONE === 1'b1)
                done_edge = edges;
            else if (DONE !== 1'b0)
                check(1'b0, $sformatf("%s: DONE unknown at edge %0d", name, edges));
        end

        $display("  %s: COUNT %0d, model %.2f", name, COUNT, expected);
        check(done_edge == skip + cycles,
              $sformatf("%s: DONE rises at edge %0d after START, expected %0d", name, done_edge, skip + cycles));
        check(COUNT === 15'(ones), $sformatf("%s: COUNT %0d against %0d ones on BS", name, COUNT, ones));
        check(COUNT >= expected - 1.0 && COUNT <= expected + 1.0,
              $sformatf("%s: COUNT %0d against %.2f from the model's fraction", name, COUNT, expected));
    endtask

    task automatic run_edges(input int edges);
        repeat (edges) after_fall();
    endtask

    // Idle edges must leave the result alone
    task automatic hold_result(input int edges, input string name);
        logic [14:0] kept;
        int moved = 0;
        kept = COUNT;
        for (int k = 0; k < edges; k++) begin
            after_fall();
            if (COUNT !== kept || DONE !== 1'b1)
                moved++;
        end
        check(moved == 0, $sformatf("%s: COUNT or DONE moved on %0d of %0d idle edges", name, moved, edges));
    endtask

    // A conversion that starts from a reset integrator repeats the fresh one exactly
    task automatic same_as_fresh(input string name);
        check(COUNT === 15'(fresh_count), $sformatf("%s: COUNT %0d, a fresh conversion gave %0d", name, COUNT, fresh_count));
    endtask

    task automatic convert(input real temp_c, input logic [1:0] setting, input string name);
        TEMP_C = temp_c;
        raise_start(setting, name);
        follow(cycles_of(setting), 0, 2, name);
        hold_result(3, name);
    endtask

    task automatic reset_pulse();
        #1 RST_N = 1'b0;
        #300 RST_N = 1'b1;
    endtask

    initial begin
        $display("seatherm controller bench around the model");
        reset_pulse();
        repeat (2) after_fall();

        // Counts at known temperatures
        $display("128-cycle conversions from -40 to 125 C");
        foreach (temperatures[i])
            convert(temperatures[i], 2'd0, $sformatf("%.0f C, 128 cycles", temperatures[i]));

        // Every OSR setting
        $display("every OSR setting at 27 C");
        for (int setting = 0; setting < 4; setting++) begin
            convert(27.0, 2'(setting), $sformatf("OSR %0d", setting));
            if (setting == 0)
                fresh_count = COUNT;
        end
        $display("16384-cycle conversions at -40 and 125 C");
        convert(-40.0, 2'd3, "-40 C, 16384 cycles");
        convert(125.0, 2'd3, "125 C, 16384 cycles");

        // OSR is latched at START
        $display("OSR changed during a conversion");
        TEMP_C = 27.0;
        raise_start(2'd0, "OSR change");
        OSR = 2'd3;
        follow(128, 0, 2, "OSR change");
        same_as_fresh("OSR change");

        // START during a conversion restarts it after one cycle of integrator reset
        $display("START during a conversion");
        raise_start(2'd0, "restart");
        in_phase1();
        START = 1'b0;
        run_edges(40);
        in_phase1();
        START = 1'b1;
        after_fall();
        check(DONE === 1'b0, "restart: DONE stays low at the new START edge");
        check(dut.run === 1'b0, "restart: RUN falls at the new START edge, so the integrator resets");
        follow(128, 1, 2, "restart");
        same_as_fresh("restart");
        hold_result(3, "restart");

        // A held START gives one conversion only
        $display("START held high");
        raise_start(2'd0, "held START");
        follow(128, 0, 0, "held START");
        same_as_fresh("held START");
        hold_result(140, "held START");
        in_phase1();
        START = 1'b0;
        hold_result(3, "held START released");

        // START pulses that no falling edge sees
        $display("START pulses shorter than a clock period");
        in_phase1();
        START = 1'b1;
        #300 START = 1'b0;
        hold_result(4, "short START pulse in phase 1");
        @(negedge CLK);
        #100 START = 1'b1;
        #300 START = 1'b0;
        hold_result(135, "short START pulse in phase 2");

        // RST_N in the middle of a conversion
        $display("RST_N during a conversion");
        raise_start(2'd1, "reset");
        run_edges(300);
        @(negedge CLK);
        #250 RST_N = 1'b0;
        #1;
        check(COUNT === 15'd0 && DONE === 1'b0 && BS === 1'b0, "reset: COUNT, DONE and BS clear at once");
        repeat (2) after_fall();
        check(COUNT === 15'd0 && DONE === 1'b0 && BS === 1'b0, "reset: outputs stay clear while RST_N is low");

        // Watch for a false start over one conversion of the shortest setting
        OSR = 2'd0;
        in_phase1();
        RST_N = 1'b1;
        begin
            int started;
            started = 0;
            for (int k = 0; k < 135; k++) begin
                after_fall();
                if (DONE !== 1'b0)
                    started++;
            end
            check(started == 0, "reset: a START held through the reset starts nothing");
        end
        in_phase1();
        START = 1'b0;
        after_fall();
        convert(27.0, 2'd0, "after reset");
        same_as_fresh("after reset");

        $display("logic bench: %0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
