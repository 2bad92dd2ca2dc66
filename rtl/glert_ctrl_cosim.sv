// vlnggen orders the ports of the top module its own way, so d_cosim sees one input and one output vector
module glert_ctrl_cosim (
    input  logic [2:0] inputs,   // clk rst_n rep
    output logic [6:0] outputs   // cal ready calfail code[3:0]
);

    logic       cal;
    logic       ready;
    logic       calfail;
    logic [3:0] code;

    glert_ctrl controller (
        .clk    (inputs[2]),
        .rst_n  (inputs[1]),
        .rep    (inputs[0]),
        .cal    (cal),
        .ready  (ready),
        .calfail(calfail),
        .code   (code)
    );

    assign outputs = {cal, ready, calfail, code};

endmodule
