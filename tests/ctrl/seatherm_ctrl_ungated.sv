// seatherm controller without clock gating, the reference of the lockstep test

`timescale 1ns/1ps

module seatherm_ctrl_ungated (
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
    logic [13:0] cycle;
    logic [14:0] ones;
    logic [13:0] last_cycle;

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

    // Everything moves on the falling edge, while the analog side is in phase 2
    always_ff @(negedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            start_seen <= 1'b1;
            restart    <= 1'b0;
            osr_held   <= 2'd0;
            cycle      <= '0;
            ones       <= '0;
            RUN        <= 1'b0;
            COUNT      <= '0;
            DONE       <= 1'b0;
            BS         <= 1'b0;
        end else begin
            start_seen <= START;

            if (start_edge) begin
                // Start now when idle, or after one cycle of integrator reset
                osr_held <= OSR;
                cycle    <= '0;
                ones     <= '0;
                DONE     <= 1'b0;
                RUN      <= ~RUN & ~restart;
                restart  <= RUN | restart;
            end else if (restart) begin
                restart <= 1'b0;
                RUN     <= 1'b1;
            end else if (RUN) begin
                BS <= D;
                if (cycle == last_cycle) begin
                    COUNT <= ones + {14'd0, D};
                    DONE  <= 1'b1;
                    RUN   <= 1'b0;
                end else begin
                    cycle <= cycle + 14'd1;
                    ones  <= ones + {14'd0, D};
                end
            end
        end
    end

endmodule
