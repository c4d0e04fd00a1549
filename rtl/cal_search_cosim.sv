// d_cosim sees one input and one output vector, because vlnggen reorders
// separate ports; the deck lists each vector's nodes from the top bit down
module cal_search_cosim #(
    parameter int START_WAIT = 4
) (
    input  logic [2:0] ins,
    output logic [8:0] outs
);

    logic       clk, rst_n, dec;
    logic [3:0] code;
    logic       track_a, track_b, strobe, cal_en, done;

    assign {clk, rst_n, dec} = ins;
    assign outs = {done, cal_en, strobe, track_b, track_a, code};

    cal_search #(.START_WAIT(START_WAIT)) search (.*);

endmodule
