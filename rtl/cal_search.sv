module cal_search #(
    parameter int START_WAIT = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dec,
    output logic [3:0] code,
    output logic       sample,
    output logic       strobe,
    output logic       cal_en,
    output logic       done
);

    typedef enum logic [2:0] {IDLE, WAIT, SET, SETTLE, STROBE, SAMPLE, FINISH} state_t;

    state_t     state;
    logic [3:0] count;
    logic [3:0] best;
    logic       first;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state  <= IDLE;
            count  <= '0;
            code   <= '0;
            best   <= '0;
            first  <= 1'b1;
            sample <= 1'b0;
            strobe <= 1'b0;
            cal_en <= 1'b0;
            done   <= 1'b0;
        end else begin
            sample <= 1'b0;
            strobe <= 1'b0;

            case (state)
                IDLE: begin
                    cal_en <= 1'b1;
                    count  <= 4'(START_WAIT - 1);
                    state  <= WAIT;
                end

                // detector and bias settle; the held level tracks the first code up to
                // its strobe, so that its sample never starts from an empty hold
                WAIT: begin
                    sample <= 1'b1;
                    if (count == 0) state <= SET;
                    else count <= count - 1'b1;
                end

                SET: begin
                    sample <= first;
                    state  <= SETTLE;
                end

                SETTLE: begin
                    strobe <= 1'b1;
                    state  <= STROBE;
                end

                // dec is valid one cycle after the strobe edge
                STROBE: begin
                    if (dec || first) begin
                        sample <= 1'b1;
                        best   <= code;
                    end
                    first <= 1'b0;
                    state <= SAMPLE;
                end

                SAMPLE: begin
                    if (code == 4'd15) begin
                        code   <= best;
                        cal_en <= 1'b0;
                        done   <= 1'b1;
                        state  <= FINISH;
                    end else begin
                        code  <= code + 1'b1;
                        state <= SET;
                    end
                end

                FINISH: ;

                default: state <= IDLE;
            endcase
        end
    end

endmodule
