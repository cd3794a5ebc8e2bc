// A co-simulation wrapper whose wake edge is not declared
`timescale 1ps/1ps

module havrik_cosim (
    input  logic [16:0] din_33_17,
    input  logic [16:0] din_16_0,
    output logic [19:0] dout_143_124
);

    localparam int WAKE_EDGE = 8;

endmodule
