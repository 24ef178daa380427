// rv_dwa_cosim: rv_dwa with one input vector and one output vector for ngspice's d_cosim (doc/design.md, "The logic").
module rv_dwa_cosim (
    input  logic [5:0]  din,
    output logic [13:0] dout
);
    rv_dwa u_dwa (
        .clk  (din[4]),
        .rst  (din[5]),
        .code (din[3:0]),
        .sel  (dout)
    );
endmodule
