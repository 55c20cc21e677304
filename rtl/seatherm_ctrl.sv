// seatherm conversion controller

`timescale 1ns/1ps

module seatherm_ctrl (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        START,
    input  logic [1:0]  OSR,
    input  logic        D,
    output logic        RUN,
    output logic [14:0] COUNT,
    output logic        DONE,
    output logic        BS
);

    logic        start_seen;
    logic        restart;
    logic [1:0]  osr_held;
    logic [1:0]  cycle_low;
    logic [2:0]  cycle_middle;
    logic [8:0]  cycle_high;
    logic [1:0]  ones_low;
    logic [2:0]  ones_middle;
    logic [9:0]  ones_high;
    logic [13:0] last_cycle;

    wire [13:0] cycle = {cycle_high, cycle_middle, cycle_low};
    wire [14:0] ones  = {ones_high, ones_middle, ones_low};

    // A START already high when reset is released is not an edge
    wire start_edge = START & ~start_seen;

    // Cycles to count, minus one
    always_comb begin
        case (osr_held)
            2'd0:    last_cycle = 14'd127;
            2'd1:    last_cycle = 14'd1023;
            2'd2:    last_cycle = 14'd4095;
            default: last_cycle = 14'd16383;
        endcase
    end

    // Cycle kinds
    wire counted = RUN & ~start_edge & ~restart;
    wire last    = cycle == last_cycle;
    wire finish  = counted & last;
    wire advance = counted & ~last;

    wire [13:0] cycle_next = cycle + 14'd1;
    wire [14:0] ones_next  = ones + {14'd0, D};

    // Clock enables
    // Each register group is clocked only in the cycles where one of its registers can
    // change, so the registers below keep the plain load conditions of an ungated design.
    // A counter segment above the lowest counts only on a carry out of the bits below it.
    wire control_load      = (START ^ start_seen) | restart | finish;
    wire cycle_low_load    = start_edge | counted;
    wire cycle_middle_load = start_edge | (advance & (&cycle[1:0]));
    wire cycle_high_load   = start_edge | (advance & (&cycle[4:0]));
    wire ones_low_load     = start_edge | (advance & D);
    wire ones_middle_load  = start_edge | (advance & D & (&ones[1:0]));
    wire ones_high_load    = start_edge | (advance & D & (&ones[4:0]));

    // Clock tree
    // Everything moves on the falling edge, while the analog side is in phase 2. CLK is
    // inverted once here, and every register is a rising-edge flip-flop on a gated copy.
    // A gate whose enable implies that of another gate takes its clock from that gate's
    // output, so that it sees a clock edge only in the cycles where it may pass one.
    // The flow builds clock trees on control_clock, cycle_high_clock and ones_high_clock
    // by name, and stops if one of them is renamed.
    logic clock_n;
    logic control_clock;
    logic cycle_low_clock, cycle_middle_clock, cycle_high_clock;
    logic ones_low_clock, ones_middle_clock, ones_high_clock;

    seatherm_clock_inverter root (.A(CLK), .Y(clock_n));

    seatherm_clock_gate control_gate (.CLK(clock_n), .GATE(control_load), .GCLK(control_clock));
    seatherm_clock_gate cycle_low_gate (.CLK(clock_n), .GATE(cycle_low_load), .GCLK(cycle_low_clock));
    seatherm_clock_gate cycle_middle_gate (.CLK(cycle_low_clock), .GATE(cycle_middle_load), .GCLK(cycle_middle_clock));
    seatherm_clock_gate cycle_high_gate (.CLK(cycle_middle_clock), .GATE(cycle_high_load), .GCLK(cycle_high_clock));
    seatherm_clock_gate ones_low_gate (.CLK(cycle_low_clock), .GATE(ones_low_load), .GCLK(ones_low_clock));
    seatherm_clock_gate ones_middle_gate (.CLK(ones_low_clock), .GATE(ones_middle_load), .GCLK(ones_middle_clock));
    seatherm_clock_gate ones_high_gate (.CLK(ones_middle_clock), .GATE(ones_high_load), .GCLK(ones_high_clock));

    // Start, stop and result
    always_ff @(posedge control_clock or negedge RST_N) begin
        if (!RST_N) begin
            start_seen <= 1'b1;
            restart    <= 1'b0;
            osr_held   <= 2'd0;
            RUN        <= 1'b0;
            COUNT      <= '0;
            DONE       <= 1'b0;
        end else begin
            start_seen <= START;

            if (start_edge) begin
                // Start now when idle, or after one cycle of integrator reset
                osr_held <= OSR;
                DONE     <= 1'b0;
                RUN      <= ~RUN & ~restart;
                restart  <= RUN | restart;
            end else if (restart) begin
                restart <= 1'b0;
                RUN     <= 1'b1;
            end else if (finish) begin
                COUNT <= ones_next;
                DONE  <= 1'b1;
                RUN   <= 1'b0;
            end
        end
    end

    // Bitstream and cycle counter
    always_ff @(posedge cycle_low_clock or negedge RST_N) begin
        if (!RST_N) begin
            BS        <= 1'b0;
            cycle_low <= '0;
        end else if (start_edge) begin
            cycle_low <= '0;
        end else if (counted) begin
            BS <= D;
            if (!last)
                cycle_low <= cycle_next[1:0];
        end
    end

    always_ff @(posedge cycle_middle_clock or negedge RST_N) begin
        if (!RST_N)
            cycle_middle <= '0;
        else if (start_edge)
            cycle_middle <= '0;
        else if (advance)
            cycle_middle <= cycle_next[4:2];
    end

    always_ff @(posedge cycle_high_clock or negedge RST_N) begin
        if (!RST_N)
            cycle_high <= '0;
        else if (start_edge)
            cycle_high <= '0;
        else if (advance)
            cycle_high <= cycle_next[13:5];
    end

    // Ones counter
    always_ff @(posedge ones_low_clock or negedge RST_N) begin
        if (!RST_N)
            ones_low <= '0;
        else if (start_edge)
            ones_low <= '0;
        else if (advance)
            ones_low <= ones_next[1:0];
    end

    always_ff @(posedge ones_middle_clock or negedge RST_N) begin
        if (!RST_N)
            ones_middle <= '0;
        else if (start_edge)
            ones_middle <= '0;
        else if (advance)
            ones_middle <= ones_next[4:2];
    end

    always_ff @(posedge ones_high_clock or negedge RST_N) begin
        if (!RST_N)
            ones_high <= '0;
        else if (start_edge)
            ones_high <= '0;
        else if (advance)
            ones_high <= ones_next[14:5];
    end

endmodule

// Clock gate
// Synthesis takes the kit's integrated clock gate. Simulation takes the same function,
// a latch that is open while CLK is low and an AND gate, so that GCLK never glitches.
module seatherm_clock_gate (
    input  logic CLK,
    input  logic GATE,
    output logic GCLK
);

`ifdef SYNTHESIS
    sg13g2_lgcp_1 gate (.CLK(CLK), .GATE(GATE), .GCLK(GCLK));
`else
    logic enabled;

    always_latch
        if (!CLK)
            enabled = GATE;

    assign GCLK = CLK & enabled;
`endif

endmodule

// Clock inverter
// Synthesis takes a kit inverter, so that Yosys cannot fold the inversion back into
// every flip-flop.
module seatherm_clock_inverter (
    input  logic A,
    output logic Y
);

`ifdef SYNTHESIS
    sg13g2_inv_1 inverter (.A(A), .Y(Y));
`else
    assign Y = ~A;
`endif

endmodule
