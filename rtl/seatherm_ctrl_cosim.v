// seatherm controller for d_cosim

// One vector each way, because vlnggen reorders separate ports.
// din  = {D, OSR[1], OSR[0], START, RST_N, CLK}
// dout = {BS, DONE, RUN, COUNT[14:0]}
module seatherm_ctrl_cosim (
    input  wire [5:0]  din,
    output wire [17:0] dout
);

    seatherm_ctrl ctrl (
        .CLK   (din[0]),
        .RST_N (din[1]),
        .START (din[2]),
        .OSR   (din[4:3]),
        .D     (din[5]),
        .RUN   (dout[15]),
        .COUNT (dout[14:0]),
        .DONE  (dout[16]),
        .BS    (dout[17])
    );

endmodule
