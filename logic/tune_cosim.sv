// tune with one input and one output vector, for ngspice's d_cosim
`timescale 1ns / 1ps

module tune_cosim (
    input  logic [14:0] din,
    output logic [23:0] dout
);

    tune core (
        .clk(din[0]),
        .rst_n(din[1]),
        .power_ok(din[2]),
        .cal(din[3]),
        .dec_i(din[4]),
        .dec_q(din[5]),
        .ratio(din[14:6]),
        .trim(dout[2:0]),
        .ofs_i(dout[8:3]),
        .ofs_q(dout[14:9]),
        .sel_i(dout[16:15]),
        .sel_q(dout[18:17]),
        .sample(dout[19]),
        .strobe(dout[20]),
        .enable(dout[21]),
        .mode(dout[22]),
        .done(dout[23])
    );

endmodule
