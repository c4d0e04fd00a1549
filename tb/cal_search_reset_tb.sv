`timescale 1ns / 1ps

module cal_search_reset_tb;

    localparam real PERIOD = 50.0;
    localparam int UNKNOWN_CYCLES = 6;
    localparam int RESET_CYCLES = 4;
    localparam int RUN_CYCLES = 120;

    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic       dec = 1'bx;
    logic [3:0] code;
    logic       track_a, track_b, strobe, cal_en, done;

    cal_search dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    integer seed = 4711;
    int unknown = 0;
    int checks = 0;

    task automatic check(input string phase);
        logic [8:0] outputs = {done, cal_en, strobe, track_b, track_a, code};
        checks++;
        for (int bit_index = 0; bit_index < 9; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
                unknown++;
                $display("unknown: output bit %0d of {done, cal_en, strobe, track_b, track_a, code} %s at %.1f ns", bit_index, phase, $realtime);
            end
    endtask

    initial begin
        // registers start unknown and see unknown inputs for a few edges
        repeat (UNKNOWN_CYCLES) @(negedge clk);

        #(PERIOD / 8) rst_n = 1'b0;
        #1 check("as reset is asserted");
        repeat (RESET_CYCLES) begin
            @(posedge clk) #1 check("under reset");
            @(negedge clk) check("under reset");
        end

        // release between edges, then known inputs
        #(PERIOD / 4) begin
            rst_n = 1'b1;
            dec = 1'b0;
        end
        repeat (RUN_CYCLES) begin
            @(negedge clk) dec = $random(seed) & 1;
            check("after release");
            @(posedge clk) #1 check("after release");
        end

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
