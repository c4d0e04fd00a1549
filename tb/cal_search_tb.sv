`timescale 1ns / 1ps

module cal_search_tb;

    localparam real PERIOD = 50.0;
    localparam int CODES = 16;
    localparam int CYCLES = 53;
    localparam int CYCLE_LIMIT = 80;
    localparam int QUIET_CYCLES = 40;
    localparam int TRACK_CYCLES = 2;
    localparam int TRIALS_EACH = 256;
    localparam real OFFSET_BOUND = 6e-3;

    // tank and detector
    localparam real HALF_WIDTH = 7.5;
    localparam real IDLE_LEVEL = 0.3;
    localparam real SETTLE_NS = 10.0;
    localparam real DECIDE_NS = 2.0;

    localparam int NONE = -1;
    localparam int HOLD_A = 0;
    localparam int HOLD_B = 1;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       dec;
    logic [3:0] code;
    logic       track_a, track_b, strobe, cal_en, done;

    cal_search dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    integer seed = 20260;
    int failures = 0;
    int trial = 0;

    real rise, power, position, offset;
    real level [CODES];

    function automatic real uniform(real low, real high);
        return low + (high - low) * ($unsigned($random(seed)) / 4294967296.0);
    endfunction

    function automatic string hold_name(input int hold);
        return hold == HOLD_A ? "A" : hold == HOLD_B ? "B" : "none";
    endfunction

    task automatic fail(input string message);
        failures++;
        $display("fail: trial %0d, %s", trial, message);
    endtask

    // rise of 400 to 440 mV at the peak, exponent 1.8 to 2.4 near it, so that with the
    // resonance on a code its neighbours lie 6 to 9 mV lower and the next ones 18 to 26 mV
    task automatic draw_tank(input real bound, input bit at_bound);
        rise = uniform(0.40, 0.44);
        power = uniform(1.8, 2.4);
        position = uniform(0.0, CODES - 1);
        if (at_bound) offset = ($random(seed) & 1) ? bound : -bound;
        else offset = uniform(-bound, bound);
        for (int index = 0; index < CODES; index++) begin
            real detune = (index - position) / HALF_WIDTH;
            level[index] = IDLE_LEVEL + rise * (1.0 / (1.0 + detune * detune)) ** (power / 2.0);
        end
    endtask

    function automatic int best_code();
        int best = 0;
        for (int index = 1; index < CODES; index++)
            if (level[index] > level[best]) best = index;
        return best;
    endfunction

    // detector output, first-order lag after each code step
    real det_from, det_to, det_since;

    function automatic real det_now();
        return det_to + (det_from - det_to) * $exp(-($realtime - det_since) / SETTLE_NS);
    endfunction

    task automatic step_det();
        det_from = det_now();
        det_to = $isunknown(code) ? IDLE_LEVEL : level[code];
        det_since = $realtime;
    endtask

    always @(code) step_det();

    // each hold follows det while its track is high and keeps the level once it falls
    real a_frozen, b_frozen;

    function automatic real a_now();
        return track_a ? det_now() : a_frozen;
    endfunction

    function automatic real b_now();
        return track_b ? det_now() : b_frozen;
    endfunction

    always @(negedge track_a) a_frozen = det_now();
    always @(negedge track_b) b_frozen = det_now();

    // edge times, so that a track is seen to fall at the strobe's own edge
    realtime a_fell, b_fell, strobe_rose;

    always @(negedge track_a) a_fell = $realtime;
    always @(negedge track_b) b_fell = $realtime;
    always @(posedge strobe) strobe_rose = $realtime;

    // latch resolves shortly after the strobe edge and holds its decision
    real margin;
    bit  decision;

    always @(posedge strobe) begin
        #(DECIDE_NS);
        margin = a_now() - b_now() - offset;
        decision = margin > 0.0;
        dec = decision;
    end

    task automatic check_reset(input string when);
        if ({done, cal_en, strobe, track_b, track_a, code} !== 9'b0)
            fail($sformatf("outputs %b %s, not all low", {done, cal_en, strobe, track_b, track_a, code}, when));
    endtask

    // one trial from reset to some tens of cycles after done
    task automatic run_trial(input real bound, input bit at_bound, input bit exact);
        int cycle, done_cycle, strobes, best, chosen;
        int tracking, tracked, track_cycles, kept, kept_code;
        bit last_strobe, last_track_a, last_track_b, last_decision, last_done, last_cal_en;
        real last_margin;
        logic [3:0] last_code, strobe_code;
        logic [8:0] settled;

        trial++;
        draw_tank(bound, at_bound);
        best = best_code();
        dec = $random(seed) & 1;

        @(negedge clk);
        rst_n = 1'b0;
        det_from = IDLE_LEVEL;
        det_to = IDLE_LEVEL;
        #1 step_det();
        check_reset("as reset is asserted");
        a_frozen = IDLE_LEVEL;
        b_frozen = IDLE_LEVEL;
        repeat (4) @(negedge clk);
        check_reset("under reset");
        #(PERIOD / 4) rst_n = 1'b1;

        cycle = 0;
        done_cycle = 0;
        strobes = 0;
        tracking = NONE;
        tracked = NONE;
        track_cycles = 0;
        kept = NONE;
        kept_code = 0;
        last_strobe = 0;
        last_track_a = 0;
        last_track_b = 0;
        last_decision = 0;
        last_margin = 0.0;
        last_done = 0;
        last_cal_en = 0;
        last_code = code;
        strobe_code = 0;

        while (cycle < CYCLE_LIMIT + QUIET_CYCLES && (done_cycle == 0 || cycle < done_cycle + QUIET_CYCLES)) begin
            @(posedge clk);
            cycle++;
            #(PERIOD / 2);

            if (done && !last_done) begin
                done_cycle = cycle;
                if (cal_en || !last_cal_en) fail($sformatf("cal_en did not fall with done at cycle %0d", cycle));
                if (track_a || track_b || strobe) fail($sformatf("track or strobe high as done rises at cycle %0d", cycle));
                settled = {done, cal_en, strobe, track_b, track_a, code};
            end
            if (!cal_en && last_cal_en && !done) fail($sformatf("cal_en fell before done at cycle %0d", cycle));
            if (done_cycle != 0 && cycle > done_cycle && {done, cal_en, strobe, track_b, track_a, code} !== settled)
                fail($sformatf("outputs moved %0d cycles after done", cycle - done_cycle));

            if (track_a && track_b) fail($sformatf("both tracks high at cycle %0d", cycle));
            if ((track_a || track_b || strobe) && !cal_en)
                fail($sformatf("track or strobe high with cal_en low at cycle %0d", cycle));

            // the pointer moves, in the model too, on the edge that ends the strobe cycle
            if (last_strobe && !strobe) begin
                if (strobes == 1) begin
                    kept = tracked;
                    kept_code = strobe_code;
                end else if (tracked == HOLD_A ? last_decision : !last_decision) begin
                    kept = tracked;
                    kept_code = strobe_code;
                end
            end

            // a track rises with cal_en for code 0, and after that only as a strobe cycle ends
            if ((track_a && !last_track_a) || (track_b && !last_track_b)) begin
                tracking = track_a ? HOLD_A : HOLD_B;
                track_cycles = 0;
                if (strobes == 0 && !(cal_en && !last_cal_en))
                    fail($sformatf("hold %s starts tracking at cycle %0d, not with cal_en", hold_name(tracking), cycle));
                if (strobes > 0 && !last_strobe)
                    fail($sformatf("hold %s starts tracking at cycle %0d, not as a strobe cycle ends", hold_name(tracking), cycle));
                if (strobes == 0 && code !== 4'd0)
                    fail($sformatf("hold %s tracks code %0d first, not code 0", hold_name(tracking), code));
                if (strobes > 0 && code !== strobe_code + 1'b1)
                    fail($sformatf("hold %s tracks code %0d after code %0d", hold_name(tracking), code, strobe_code));
                if (tracking == kept)
                    fail($sformatf("hold %s tracks code %0d but keeps code %0d, the best so far (margin %+.2f mV)",
                                   hold_name(tracking), code, kept_code, last_margin * 1e3));
            end
            if (track_a || track_b) track_cycles++;

            if (cal_en && !last_cal_en && !(track_a || track_b))
                fail($sformatf("no hold tracks code 0 as cal_en rises at cycle %0d", cycle));
            if (done_cycle == 0 && last_strobe && !strobe && !(track_a || track_b) && !done)
                fail($sformatf("no hold tracks the code after code %0d", strobe_code));
            if (code !== last_code && !last_strobe)
                fail($sformatf("code moved from %0d to %0d at cycle %0d, not as a strobe cycle ends", last_code, code, cycle));

            if (strobe && last_strobe) fail($sformatf("strobe high for a second cycle at cycle %0d", cycle));
            if (strobe && !last_strobe) begin
                strobes++;
                strobe_code = code;
                tracked = tracking;
                if (!(last_track_a || last_track_b)) begin
                    fail($sformatf("strobe of code %0d with no hold tracking before it", code));
                end else if (track_a || track_b) begin
                    fail($sformatf("strobe of code %0d while hold %s still tracks", code, hold_name(tracking)));
                end else if ((tracked == HOLD_A ? a_fell : b_fell) != strobe_rose) begin
                    fail($sformatf("track of hold %s fell at %.3f ns, the strobe rose at %.3f ns",
                                   hold_name(tracked), tracked == HOLD_A ? a_fell : b_fell, strobe_rose));
                end
                if (strobes > 1 && track_cycles != TRACK_CYCLES)
                    fail($sformatf("hold %s tracked code %0d for %0d cycles, not %0d", hold_name(tracked), code,
                                   track_cycles, TRACK_CYCLES));
                if (strobes == 1 && track_cycles < TRACK_CYCLES)
                    fail($sformatf("hold %s tracked code 0 for only %0d cycles", hold_name(tracked), track_cycles));
            end
            if (!strobe && ((track_a == 1'b0 && last_track_a) || (track_b == 1'b0 && last_track_b)))
                fail($sformatf("a track fell at cycle %0d without a strobe", cycle));

            last_strobe = strobe;
            last_track_a = track_a;
            last_track_b = track_b;
            last_decision = decision;
            last_margin = tracked == HOLD_A ? margin : -margin;
            last_done = done;
            last_cal_en = cal_en;
            last_code = code;
        end

        chosen = code;
        if ($isunknown(code)) fail("code unknown at the end");
        if (done_cycle == 0) fail($sformatf("no done within %0d cycles", CYCLE_LIMIT + QUIET_CYCLES));
        else if (done_cycle > CYCLE_LIMIT) fail($sformatf("done after %0d cycles, limit %0d", done_cycle, CYCLE_LIMIT));
        else if (done_cycle != CYCLES) fail($sformatf("done after %0d cycles, not %0d", done_cycle, CYCLES));
        if (strobes != CODES) fail($sformatf("%0d strobes, not %0d", strobes, CODES));
        if (chosen !== kept_code)
            fail($sformatf("applied code %0d at the end, but hold %s keeps code %0d", chosen, hold_name(kept), kept_code));

        if (exact && chosen !== best)
            fail($sformatf("chose code %0d, best %0d, resonance at %.2f, no offset", chosen, best, position));
        if (!exact && (chosen > best + 1 || chosen + 1 < best))
            fail($sformatf("chose code %0d, best %0d, resonance at %.2f, offset %.2f mV", chosen, best, position, offset * 1e3));
    endtask

    // no offset, offset at the bound, offset within it
    initial begin
        repeat (TRIALS_EACH) run_trial(0.0, 1'b1, 1'b1);
        repeat (TRIALS_EACH) run_trial(OFFSET_BOUND, 1'b1, 1'b0);
        repeat (TRIALS_EACH) run_trial(OFFSET_BOUND, 1'b0, 1'b0);
        $display("trials = %0d", trial);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
