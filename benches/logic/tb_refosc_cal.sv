// Band calibration testbench

`timescale 1ns / 1fs

module tb_refosc_cal;

    `include "osc_table.svh"

    // 27 MHz in whole femtoseconds, so that a window of 256 periods has an exact length
    localparam real REF_HIGH_NS = 18.518518;
    localparam real REF_LOW_NS = 18.518519;
    localparam real REF_NS = REF_HIGH_NS + REF_LOW_NS;

    localparam int HOLD_CYCLES = 512;
    localparam int TARGET = 320;
    localparam int FULL = 1023;
    localparam int FAILED = 8;
    localparam int RUN_LIMIT = 4000;
    localparam int START_LIMIT = 16;
    localparam int STDERR = 32'h8000_0002;

    logic       clk_ref = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    wire        clk_div;
    wire  [2:0] band;
    wire        settle, done, fail;

    osc_model osc (.band(band), .settle(settle), .clk_div(clk_div));

    refosc_cal dut (
        .clk_ref(clk_ref), .rst_n(rst_n), .start(start), .clk_div(clk_div),
        .band(band), .settle(settle), .done(done), .fail(fail)
    );

    int      failures = 0;
    longint  cycle = 0;
    longint  done_cycle;
    real     done_ns;
    real     settle_rise_ns;
    real     settle_fall_ns;
    longint  trail;
    bit      recording = 1'b0;

    // expectation from the rule
    real     expect_mhz [0:7];
    real     window_shift [0:7];
    bit [8:0] allowed;
    longint  allowed_trails [0:31];
    int      allowed_trail_count;

    always begin
        #(REF_LOW_NS) clk_ref = 1'b1;
        #(REF_HIGH_NS) clk_ref = 1'b0;
    end

    always @(posedge clk_ref)
        cycle++;

    always @(posedge settle)
        settle_rise_ns = $realtime;

    always @(negedge settle)
        settle_fall_ns = $realtime;

    always @(posedge done) begin
        done_cycle = cycle;
        done_ns = $realtime;
    end

    always @(band)
        if (recording)
            trail = extend(trail, band);

    // Every band change but the one into the failure code must re-pin the gates: settle
    // asserted with it and held for the short hold.
    localparam int REPIN_CYCLES = 32;
    int  unpinned = 0;
    int  band_changes = 0;
    real band_change_ns = 0.0;

    always @(band) begin
        band_change_ns = $realtime;
        #0.01;
        if (rst_n === 1'b1 && fail !== 1'b1) begin
            band_changes++;
            if (settle !== 1'b1)
                unpinned++;
        end
    end

    always @(negedge settle)
        if (rst_n === 1'b1 && $realtime - band_change_ns < (REPIN_CYCLES - 0.5) * REF_NS)
            unpinned++;

    // Band sequences are kept as nibbles of code + 1, repeats dropped.
    function automatic longint extend(input longint codes, input int code);
        if (codes != 0 && (codes & 15) == code + 1)
            return codes;
        return (codes << 4) | (code + 1);
    endfunction

    function automatic string codes_text(input longint codes);
        string text = "";
        for (int shift = 60; shift >= 0; shift -= 4)
            if (((codes >> shift) & 15) != 0)
                text = {text, $sformatf(" %0d", ((codes >> shift) & 15) - 1)};
        return text.substr(1, text.len() - 1);
    endfunction

    function automatic string outcome_text(input int outcome);
        if (outcome == FAILED)
            return "fail";
        return $sformatf("code %0d", outcome);
    endfunction

    function automatic string allowed_text();
        string text = "";
        for (int outcome = 0; outcome <= FAILED; outcome++)
            if (allowed[outcome])
                text = {text, " or ", outcome_text(outcome)};
        return text.substr(4, text.len() - 1);
    endfunction

    task automatic check(input bit ok, input string what);
        if (ok) begin
            $fdisplay(STDERR, "PASS %s", what);
        end else begin
            $fdisplay(STDERR, "FAIL %s", what);
            failures++;
        end
    endtask

    // Count of one window at a frequency. A fractional count reads as either neighbour,
    // depending on the phase of clk_div, and high picks which.
    function automatic int window_count(input real mhz, input bit high);
        real ideal;
        int  whole;
        ideal = mhz * 32.0 * REF_NS / 1000.0;
        whole = $rtoi(ideal);
        if (ideal - whole > 1.0 - 1e-6 || (ideal - whole > 1e-6 && high))
            whole++;
        return whole > FULL ? FULL : whole;
    endfunction

    // oscillator frequency that gives an exact count
    function automatic real count_mhz(input real count);
        return count * 1000.0 / (32.0 * REF_NS);
    endfunction

    function automatic int distance(input int count);
        return count > TARGET ? count - TARGET : TARGET - count;
    endfunction

    // One run of the rule, with each window's count rounded down or up by a bit of choice.
    task automatic follow_rule(input int choice, output int outcome, output longint codes);
        int code, probe, trial, window, count, count_low;
        bit second, running;
        code = 0;
        probe = 4;
        trial = 4;
        window = 0;
        second = 1'b0;
        running = 1'b1;
        outcome = FAILED;
        codes = extend(0, trial);
        while (running) begin
            count = window_count(expect_mhz[trial] + window_shift[window], choice[window]);
            window++;

            // a count at either end fails the run
            if (count == 0 || count == FULL) begin
                codes = extend(codes, 3);
                running = 1'b0;

            // search from the MSB
            end else if (probe != 0) begin
                if (count >= TARGET)
                    code = trial;
                probe = probe >> 1;
                trial = code | probe;
                codes = extend(codes, trial);

            // then the nearer of that code and the next
            end else if (!second && trial == 7) begin
                outcome = 7;
                running = 1'b0;
            end else if (!second) begin
                count_low = count;
                trial++;
                second = 1'b1;
                codes = extend(codes, trial);
            end else begin
                outcome = distance(count) < distance(count_low) ? trial : trial - 1;
                codes = extend(codes, outcome);
                running = 1'b0;
            end
        end
    endtask

    // every outcome and band sequence that the count's rounding allows
    task automatic predict();
        int     outcome;
        longint codes;
        bit     known;
        allowed = '0;
        allowed_trail_count = 0;
        for (int choice = 0; choice < 32; choice++) begin
            follow_rule(choice, outcome, codes);
            allowed[outcome] = 1'b1;
            known = 1'b0;
            for (int k = 0; k < allowed_trail_count; k++)
                if (allowed_trails[k] == codes)
                    known = 1'b1;
            if (!known) begin
                allowed_trails[allowed_trail_count] = codes;
                allowed_trail_count++;
            end
        end
    endtask

    task automatic expect_failure();
        allowed = 9'b1_0000_0000;
        allowed_trails[0] = extend(extend(0, 4), 3);
        allowed_trail_count = 1;
    endtask

    task automatic expect_corner(input int corner);
        for (int code = 0; code < 8; code++)
            expect_mhz[code] = table_mhz(corner, code);
        for (int window = 0; window < 8; window++)
            window_shift[window] = 0.0;
        predict();
    endtask

    // run each band at the frequency of a count, and expect the rule's outcome
    task automatic set_counts(input real count0, count1, count2, count3, count4, count5, count6, count7);
        expect_mhz[0] = count_mhz(count0);
        expect_mhz[1] = count_mhz(count1);
        expect_mhz[2] = count_mhz(count2);
        expect_mhz[3] = count_mhz(count3);
        expect_mhz[4] = count_mhz(count4);
        expect_mhz[5] = count_mhz(count5);
        expect_mhz[6] = count_mhz(count6);
        expect_mhz[7] = count_mhz(count7);
        for (int window = 0; window < 8; window++)
            window_shift[window] = 0.0;
        osc.use_frequency(expect_mhz[0]);
        for (int code = 1; code < 8; code++)
            osc.set_code(code, expect_mhz[code]);
        predict();
    endtask

    task automatic record();
        trail = extend(0, band);
        recording = 1'b1;
    endtask

    // clk_ref cycles from a time until settle falls, to the nearest half cycle
    task automatic measure_hold(input real from_ns, output real hold);
        int waited = 0;
        while (settle === 1'b1 && waited < RUN_LIMIT) begin
            @(negedge clk_ref);
            waited++;
        end
        hold = settle === 1'b0 ? $rtoi(2.0 * (settle_fall_ns - from_ns) / REF_NS + 0.5) / 2.0 : 0.0;
    endtask

    task automatic wait_done(output bit finished);
        int waited = 0;
        while (done !== 1'b1 && waited < RUN_LIMIT) begin
            @(negedge clk_ref);
            waited++;
        end
        finished = done === 1'b1;
        recording = 1'b0;
    endtask

    // reset, then run to done
    task automatic reset_run(output real hold, output longint cycles, output real micros, output bit finished);
        longint released_cycle;
        real    released_ns;
        rst_n = 1'b0;
        start = 1'b0;
        repeat (4) @(negedge clk_ref);
        rst_n = 1'b1;
        released_cycle = cycle;
        released_ns = $realtime;
        record();
        measure_hold(released_ns, hold);
        wait_done(finished);
        cycles = done_cycle - released_cycle;
        micros = (done_ns - released_ns) / 1000.0;
    endtask

    task automatic pulse_start();
        @(negedge clk_ref);
        start = 1'b1;
        repeat (2) @(negedge clk_ref);
        start = 1'b0;
    endtask

    // pulse start, then run to done
    task automatic start_run(output real hold, output bit cleared, output bit finished);
        int waited = 0;
        pulse_start();
        while (settle !== 1'b1 && waited < START_LIMIT) begin
            @(negedge clk_ref);
            waited++;
        end
        cleared = done === 1'b0 && fail === 1'b0;
        record();
        measure_hold(settle_rise_ns, hold);
        wait_done(finished);
    endtask

    // judge a finished run against the rule
    task automatic judge(input string name, input bit finished);
        int  outcome;
        bit  matched = 1'b0;
        outcome = fail === 1'b1 ? FAILED : band;
        check(finished && settle === 1'b0, $sformatf("%s: done within %0d cycles, settle released", name, RUN_LIMIT));
        check(allowed[outcome] && (outcome != FAILED || band === 3'd3),
              $sformatf("%s: %s (band %0d), rule gives %s", name, outcome_text(outcome), band, allowed_text()));
        for (int k = 0; k < allowed_trail_count; k++)
            if (allowed_trails[k] == trail)
                matched = 1'b1;
        check(matched, $sformatf("%s: band sequence %s, rule gives %s (%0d sequences allowed)", name,
              codes_text(trail), codes_text(allowed_trails[0]), allowed_trail_count));
    endtask

    // Average displacement over each window of a run that skips the hold. Windows follow
    // each other every 293 cycles: pause, window, drain and decision.
    task automatic shift_without_hold(input real step_mhz);
        real first, last, tau;
        tau = osc.FREE_TAU_NS;
        for (int window = 0; window < 8; window++) begin
            first = (32 + window * (32 + 256 + 5)) * REF_NS;
            last = first + 256 * REF_NS;
            window_shift[window] = step_mhz * tau * ($exp(-first / tau) - $exp(-last / tau)) / (last - first);
        end
    endtask

    // Pick the smallest VTUNE step, and a corner, at which a run that skipped the hold would
    // end on another code, so that the restart test can tell the two apart.
    task automatic choose_step(output int chosen, output real step, output bit found);
        bit [8:0] settled;
        found = 1'b0;
        chosen = 0;
        for (int k = 0; k < 8 && !found; k++)
            for (int corner = 0; corner < CORNERS && !found; corner++) begin
                step = (6 + 2 * (k / 2)) * (k % 2 == 0 ? -1.0 : 1.0);
                expect_corner(corner);
                settled = allowed;
                shift_without_hold(step);
                predict();
                if ((allowed & settled) == '0) begin
                    found = 1'b1;
                    chosen = corner;
                end
            end
    endtask

    initial begin
        real    hold;
        longint cycles;
        real    micros;
        bit     finished, cleared;
        int     step_corner;
        real    step_mhz;
        bit     found;

        // reset and calibration at each corner
        for (int corner = 0; corner < CORNERS; corner++) begin
            $fdisplay(STDERR, "logic: corner %s", corner_name(corner));
            osc.use_corner(corner);
            expect_corner(corner);
            reset_run(hold, cycles, micros, finished);
            judge($sformatf("corner %s", corner_name(corner)), finished);
            check(hold >= HOLD_CYCLES, $sformatf("corner %s: settle held %.1f cycles after reset", corner_name(corner), hold));
            $fdisplay(STDERR, "logic: corner %s took %0d cycles, %.2f us from reset release to done",
                      corner_name(corner), cycles, micros);
            if (corner == 0) begin
                $display("cal_cycles = %0d", cycles);
                $display("reset_to_done_us = %.3f", micros);
            end
        end

        // restart right after a VTUNE step
        $fdisplay(STDERR, "logic: restart after a VTUNE step");
        choose_step(step_corner, step_mhz, found);
        check(found, $sformatf("vtune step: at corner %s a %.0f MHz step gives %s without the hold",
              corner_name(step_corner), step_mhz, allowed_text()));
        osc.use_corner(step_corner);
        expect_corner(step_corner);
        reset_run(hold, cycles, micros, finished);
        judge("vtune step, run before", finished);
        osc.step_vtune(step_mhz);
        start_run(hold, cleared, finished);
        check(cleared, "vtune step: start clears done and fail");
        check(hold >= HOLD_CYCLES, $sformatf("vtune step: settle held %.1f cycles after start", hold));
        judge("vtune step", finished);

        // Every band above and every band below the target. The lowest band runs clk_div at
        // 30 MHz, the slowest of its range, where the drain takes longest.
        $fdisplay(STDERR, "logic: bands all above and all below 270 MHz");
        set_counts(391, 381, 372, 362, 353, 343, 334, 325);
        reset_run(hold, cycles, micros, finished);
        judge("bands above", finished);
        check(band === 3'd7, "bands above: code 7");
        set_counts(314, 310, 306, 302, 298, 294, 290, 284);
        reset_run(hold, cycles, micros, finished);
        judge("bands below", finished);
        check(band === 3'd0, "bands below: code 0");

        // dead oscillator from reset
        $fdisplay(STDERR, "logic: dead oscillator");
        osc.stop();
        expect_failure();
        reset_run(hold, cycles, micros, finished);
        judge("dead from reset", finished);

        // dead oscillator at a restart after a good run
        osc.use_corner(1);
        expect_corner(1);
        reset_run(hold, cycles, micros, finished);
        judge("slow before the restart", finished);
        check(band !== 3'd3, "slow before the restart: code differs from the failure code");
        osc.stop();
        expect_failure();
        start_run(hold, cleared, finished);
        check(cleared, "dead at restart: start clears done and fail");
        judge("dead at restart", finished);

        // counts at either end of the counter
        $fdisplay(STDERR, "logic: counts at the ends of the counter");
        osc.use_frequency(0.4);
        expect_failure();
        reset_run(hold, cycles, micros, finished);
        judge("no count in a window", finished);
        osc.use_frequency(960.0);
        expect_failure();
        reset_run(hold, cycles, micros, finished);
        judge("saturated count", finished);
        set_counts(1021.5, 1021.5, 1021.5, 1021.5, 1021.5, 1021.5, 1021.5, 1021.5);
        reset_run(hold, cycles, micros, finished);
        judge("count 1021 or 1022", finished);
        set_counts(1023.5, 1023.5, 1023.5, 1023.5, 1023.5, 1023.5, 1023.5, 1023.5);
        reset_run(hold, cycles, micros, finished);
        judge("count 1023 or more", finished);

        // Counts of exactly 319 and 320 at each bit of the search, and the nearer-code pick
        // on either side of a tie.
        $fdisplay(STDERR, "logic: counts at the target");
        set_counts(400, 380, 360, 340, 320, 319, 300, 290);
        reset_run(hold, cycles, micros, finished);
        judge("320 and 319 at bit 2", finished);
        set_counts(330, 325, 320, 319, 310, 305, 300, 295);
        reset_run(hold, cycles, micros, finished);
        judge("320 and 319 at bit 1", finished);
        set_counts(330, 325, 322, 320, 319, 305, 300, 295);
        reset_run(hold, cycles, micros, finished);
        judge("320 and 319 at bit 0", finished);
        set_counts(400, 380, 360, 340, 321, 319, 300, 290);
        reset_run(hold, cycles, micros, finished);
        judge("tie of 321 and 319", finished);
        set_counts(400, 380, 360, 340, 322, 319, 300, 290);
        reset_run(hold, cycles, micros, finished);
        judge("322 against 319", finished);

        // reset in the middle of the first window, then a clean run
        $fdisplay(STDERR, "logic: reset and start during a window");
        osc.use_corner(0);
        expect_corner(0);
        rst_n = 1'b0;
        repeat (4) @(negedge clk_ref);
        rst_n = 1'b1;
        repeat (HOLD_CYCLES + 32 + 128) @(negedge clk_ref);
        #7.3 rst_n = 1'b0;
        #0.1 check(settle === 1'b1 && band === 3'd4 && done === 1'b0 && fail === 1'b0,
                   "reset in a window: outputs return to their reset values at once");
        reset_run(hold, cycles, micros, finished);
        judge("reset in a window", finished);

        // start in the middle of a window
        pulse_start();
        repeat (HOLD_CYCLES + 32 + 128) @(negedge clk_ref);
        start_run(hold, cleared, finished);
        check(hold >= HOLD_CYCLES, $sformatf("start in a window: settle held %.1f cycles", hold));
        judge("start in a window", finished);

        check(unpinned == 0, $sformatf("every band change re-pinned the gates for %0d cycles: %0d of %0d did not",
              REPIN_CYCLES, unpinned, band_changes));

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
