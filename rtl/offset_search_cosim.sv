// offset_search packed into one input and one output vector for d_cosim

module offset_search_cosim (
    input  logic [6:0]  digital_in,
    output logic [12:0] digital_out
);

    logic       clk;
    logic       rst_n;
    logic       dec;
    logic [3:0] gain_in;
    logic [5:0] code;
    logic       half;
    logic       busy;
    logic       done;
    logic [3:0] gain;

    // vlnggen reorders separate ports, so the pins are mapped by bit position
    // here. Element 0 of a d_cosim port list is the MSB of the vector.
    assign {clk, rst_n, dec, gain_in} = digital_in;

    // d_cosim drives every output low until the first transient step. We
    // invert the bits that are high in reset (code[5] and gain) and the
    // netlist inverts them back, so the operating point sees reset values.
    assign digital_out = {~code[5], code[4:0], half, busy, done, ~gain};

    offset_search search (
        .clk,
        .rst_n,
        .dec,
        .gain_in,
        .code,
        .half,
        .busy,
        .done,
        .gain
    );

endmodule
