// d_cosim wrapper of havrik_logic for ngspice, built by vlnggen.
// The stock vlnggen shim reads each port with a 32-bit int mask, so the 143 outputs
// leave in slices of at most 31 bits. Verilator keeps ports of one C type in declaration
// order, so the slices are declared highest first and the instance still reads as one
// vector, each listed from its most significant bit down:
//   adut [din25 din24 ... din1 din0] [dout142 dout141 ... dout1 dout0] logic_model
// (ref_clk is the last input listed and fine[0] the last output).

`timescale 1ps/1ps

module havrik_cosim (
    input  logic [25:0] din,
    output logic [18:0] dout_142_124,
    output logic [30:0] dout_123_93,
    output logic [30:0] dout_92_62,
    output logic [30:0] dout_61_31,
    output logic [30:0] dout_30_0
);

    logic [142:0] dout;

    assign {dout_142_124, dout_123_93, dout_92_62, dout_61_31, dout_30_0} = dout;

    havrik_logic u_logic (
        .ref_clk     (din[0]),
        .rst_n       (din[1]),
        .early       (din[2]),
        .tcr         (din[3]),
        .n_div       (din[8:4]),
        .preset_band (din[13:9]),
        .preset_fine (din[20:14]),
        .preset_pol  (din[21]),
        .wake_m      (din[25:22]),
        .fine        (dout[126:0]),
        .prop        (dout[129:127]),
        .band        (dout[134:130]),
        .pol         (dout[135]),
        .p           (dout[139:136]),
        .s           (dout[141:140]),
        .run_req     (dout[142])
    );

endmodule
