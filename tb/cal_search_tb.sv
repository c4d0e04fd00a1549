`timescale 1ns / 1ps

module cal_search_tb;

    localparam real PERIOD = 50.0;
    localparam int CODES = 16;
    localparam int CYCLES = 69;
    localparam int CYCLE_LIMIT = 80;
    localparam int QUIET_CYCLES = 40;
    localparam int TRIALS_EACH = 256;
    localparam real OFFSET_BOUND = 6e-3;

    // tank and detector
    localparam real HALF_WIDTH = 7.5;
    localparam real IDLE_LEVEL = 0.3;
    localparam real SETTLE_NS = 10.0;
    localparam real DECIDE_NS = 2.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       dec;
    logic [3:0] code;
    logic       sample, strobe, cal_en, done;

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

    // live hold freezes while strobe is high, held hold tracks while sample is high
    real live_frozen, held_frozen;

    function automatic real live_now();
        return strobe ? live_frozen : det_now();
    endfunction

    function automatic real held_now();
        return sample ? det_now() : held_frozen;
    endfunction

    always @(posedge strobe) live_frozen = det_now();
    always @(negedge sample) held_frozen = det_now();

    // latch resolves shortly after the strobe edge and holds its decision
    real margin;
    bit  decision;

    always @(posedge strobe) begin
        #(DECIDE_NS);
        margin = live_now() - held_now() - offset;
        decision = margin > 0.0;
        dec = decision;
    end

    // one trial from reset to some tens of cycles after done
    task automatic run_trial(input real bound, input bit at_bound, input bit exact);
        int cycle, done_cycle, strobes, best, chosen;
        bit last_strobe, last_decision, last_done, last_cal_en;
        logic [3:0] strobe_code;
        logic [7:0] settled;

        trial++;
        draw_tank(bound, at_bound);
        best = best_code();
        held_frozen = IDLE_LEVEL;
        live_frozen = IDLE_LEVEL;
        dec = $random(seed) & 1;

        @(negedge clk);
        rst_n = 1'b0;
        det_from = IDLE_LEVEL;
        det_to = IDLE_LEVEL;
        #1 step_det();
        repeat (4) @(negedge clk);
        #(PERIOD / 4) rst_n = 1'b1;

        cycle = 0;
        done_cycle = 0;
        strobes = 0;
        last_strobe = 0;
        last_decision = 0;
        last_done = 0;
        last_cal_en = 0;
        strobe_code = 0;

        while (cycle < CYCLE_LIMIT + QUIET_CYCLES && (done_cycle == 0 || cycle < done_cycle + QUIET_CYCLES)) begin
            @(posedge clk);
            cycle++;
            #(PERIOD / 2);

            if (done && !last_done) begin
                done_cycle = cycle;
                if (cal_en || !last_cal_en) fail($sformatf("cal_en did not fall with done at cycle %0d", cycle));
                settled = {done, cal_en, strobe, sample, code};
            end
            if (!cal_en && last_cal_en && !done) fail($sformatf("cal_en fell before done at cycle %0d", cycle));
            if (done_cycle != 0 && cycle > done_cycle && {done, cal_en, strobe, sample, code} !== settled)
                fail($sformatf("outputs moved %0d cycles after done", cycle - done_cycle));

            if (strobe) begin
                strobes++;
                strobe_code = code;
                if (!cal_en) fail($sformatf("strobe of code %0d with cal_en low", code));
            end

            // the first code is sampled whatever the latch says
            if (done_cycle == 0 && last_strobe && strobes == 1) begin
                if (!sample) fail("first code not sampled");
            end else if (done_cycle == 0 && last_strobe) begin
                if (sample && !last_decision)
                    fail($sformatf("sample after code %0d whose live level was %.2f mV under held plus offset", strobe_code, -margin * 1e3));
                if (!sample && last_decision)
                    fail($sformatf("no sample after code %0d whose live level was %.2f mV over held plus offset", strobe_code, margin * 1e3));
                if (sample && code !== strobe_code)
                    fail($sformatf("code moved from %0d to %0d between strobe and sample", strobe_code, code));
            end else if (done_cycle == 0 && sample && strobes > 0) begin
                fail($sformatf("sample without a strobe before it at cycle %0d", cycle));
            end

            last_strobe = strobe;
            last_decision = decision;
            last_done = done;
            last_cal_en = cal_en;
        end

        chosen = code;
        if ($isunknown(code)) fail("code unknown at the end");
        if (done_cycle == 0) fail($sformatf("no done within %0d cycles", CYCLE_LIMIT + QUIET_CYCLES));
        else if (done_cycle > CYCLE_LIMIT) fail($sformatf("done after %0d cycles, limit %0d", done_cycle, CYCLE_LIMIT));
        else if (done_cycle != CYCLES) fail($sformatf("done after %0d cycles, not %0d", done_cycle, CYCLES));
        if (strobes != CODES) fail($sformatf("%0d strobes, not %0d", strobes, CODES));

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
