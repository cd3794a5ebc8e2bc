// Logic constants for the loop bench's parser, with KP_CAP missing
module havrik_logic;
    localparam int KP_FULL        = 7;
    localparam logic [7:0] KP_HI_RESET     = 8'd24;    // 1.5 ps
endmodule
