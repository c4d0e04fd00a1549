module cal_search #(
    parameter int START_WAIT = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dec,
    output logic [3:0] code,
    output logic       track_a,
    output logic       track_b,
    output logic       strobe,
    output logic       cal_en,
    output logic       done
);

    typedef enum logic [2:0] {IDLE, WAIT, APPLY, TRACK, STROBE, FINISH} state_t;

    // the pointer names the hold that keeps the best level so far
    localparam logic HOLD_A = 1'b0;
    localparam logic HOLD_B = 1'b1;

    localparam int COUNT_BITS = $clog2(START_WAIT + 1);

    state_t     state;
    logic [COUNT_BITS-1:0] count;
    logic [3:0] best;
    logic       pointer;
    logic       first;
    logic       wins;
    logic       next_pointer;

    // dec is high when hold A's level exceeds hold B's, and the tracking hold is never the
    // pointed one
    always_comb begin
        wins = first || (pointer == HOLD_B ? dec : !dec);
        next_pointer = wins ? !pointer : pointer;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state   <= IDLE;
            count   <= '0;
            code    <= '0;
            best    <= '0;
            pointer <= HOLD_B;
            first   <= 1'b1;
            track_a <= 1'b0;
            track_b <= 1'b0;
            strobe  <= 1'b0;
            cal_en  <= 1'b0;
            done    <= 1'b0;
        end else begin
            case (state)
                // hold A tracks code 0 while the detector and bias settle
                IDLE: begin
                    cal_en  <= 1'b1;
                    track_a <= 1'b1;
                    count   <= COUNT_BITS'(START_WAIT - 1);
                    state   <= WAIT;
                end

                WAIT: begin
                    if (count == 0) state <= APPLY;
                    else count <= count - 1'b1;
                end

                APPLY: state <= TRACK;

                TRACK: begin
                    strobe  <= 1'b1;
                    track_a <= 1'b0;
                    track_b <= 1'b0;
                    state   <= STROBE;
                end

                // dec settled during the strobe cycle; the first code is kept unread
                STROBE: begin
                    strobe  <= 1'b0;
                    pointer <= next_pointer;
                    first   <= 1'b0;
                    if (wins) best <= code;
                    if (code == 4'd15) begin
                        code   <= wins ? code : best;
                        cal_en <= 1'b0;
                        done   <= 1'b1;
                        state  <= FINISH;
                    end else begin
                        code    <= code + 1'b1;
                        track_a <= next_pointer == HOLD_B;
                        track_b <= next_pointer == HOLD_A;
                        state   <= APPLY;
                    end
                end

                FINISH: ;

                default: state <= IDLE;
            endcase
        end
    end

endmodule
