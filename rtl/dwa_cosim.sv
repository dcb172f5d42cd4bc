// dwa with one input and one output vector, for ngspice's d_cosim

module dwa_cosim (
    input  logic [16:0] din,
    output logic [30:0] dout
);

    // din = {rst_n, clk, raw}, dout = {rst_int, therm, sel}
    dwa core (
        .clk     (din[15]),
        .rst_n   (din[16]),
        .raw     (din[14:0]),
        .therm   (dout[29:15]),
        .sel     (dout[14:0]),
        .rst_int (dout[30])
    );

endmodule
