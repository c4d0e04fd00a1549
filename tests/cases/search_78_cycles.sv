// the search with its start wait lengthened from 4 to 29 cycles, so done rises at cycle 78
module search_78_cycles (
    input  logic [2:0] ins,
    output logic [8:0] outs
);

    cal_search_cosim #(.START_WAIT(29)) search (.*);

endmodule
