// ---------------------------------------------------------------------------
// leycal_ctrl_tb.sv            self-checking bench of the trim logic
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module leycal_ctrl_tb;

    // ------------------------------------------------------------- settings

    localparam real CLOCK_NS      = 250.0;
    localparam int  STEP_MILLI    = 1000;   // one DECC step in milli-steps
    localparam int  NOISY_RUNS    = 2000;
    localparam int  NOISE_MILLI   = 300;    // device noise of one compare, rms
    localparam int  OFFSET_MILLI  = 125;    // comparator offset of one sigma, against the search
    localparam int  SEARCH_CLOCKS = 32 * 20;

    // done rises on the decision edge of period 17, the 546th rising edge after
    // reset. A search that keeps bit 0 at code 1023 has no step above it to
    // check, so it finishes three periods early.
    localparam int  DONE_EDGES     = 2 + 32 * 17;
    localparam int  DONE_EDGES_TOP = 2 + 32 * 14;
    localparam int  HELD_EDGES     = 2 + 32 * 3;    // code 512 through the three settle periods

    // search states, as numbered in the design
    localparam int  SETTLE   = 0;
    localparam int  BITS     = 1;
    localparam int  VOTE     = 2;
    localparam int  CHECK    = 3;
    localparam int  FINISHED = 4;

    // ------------------------------------------------------------- design

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cmp = 1'b0;
    logic [4:0] gain_pin = 5'd0;
    logic       ph1a, ph1, ph1d, ph2, exc, stb, srch, done;
    logic [9:0] decc;
    logic [4:0] gain;

    leycal_ctrl dut (
        .clk, .rst_n, .cmp, .gain_pin,
        .ph1a, .ph1, .ph1d, .ph2, .exc, .stb,
        .decc, .gain, .srch, .done
    );

    always #(CLOCK_NS / 2) clk = ~clk;

    // ------------------------------------------------------------- channel model

    // Residual at the comparator in milli-steps: the mismatch, the DECC charge,
    // the half step that srch adds, and the noise and offset of one compare.
    integer mismatch_milli = 0;
    integer noise_milli    = 0;
    integer offset_milli   = 0;
    integer seed           = 20261;
    integer residual_milli;

    always @(posedge stb) begin
        residual_milli = mismatch_milli + STEP_MILLI * (512 - integer'(decc))
                       + (srch ? STEP_MILLI / 2 : 0) + offset_milli;
        if (noise_milli > 0)
            residual_milli = residual_milli + $dist_normal(seed, 0, noise_milli);
        #20 cmp = (residual_milli > 0);
    end

    // ------------------------------------------------------------- checks

    integer failures = 0;
    integer unknown_outputs = 0;
    integer reset_cases = 0;
    integer clamp_cases = 0;

    task automatic fail(input string what);
        failures = failures + 1;
        $display("FAIL at %0t ns: %s", $time, what);
    endtask

    // The code may move only on the edge that starts tick 2
    always @(decc)
        if (rst_n === 1'b1 && $time > 0 && dut.tick !== 5'd2)
            fail($sformatf("code changed at tick %0d", dut.tick));

    function automatic logic any_unknown();
        return (^{ph1a, ph1, ph1d, ph2, exc, stb, decc, gain, srch, done}) === 1'bx;
    endfunction

    task automatic count_unknown(input string where);
        unknown_outputs = unknown_outputs + 1;
        $display("FAIL at %0t ns: an output is unknown %s", $time, where);
    endtask

    // Outputs are checked at every falling clock edge once the first reset has acted
    always @(negedge clk)
        if ($time > CLOCK_NS && any_unknown())
            count_unknown("at a falling clock edge");

    // Expected phase levels during the tick that starts at a rising clock edge
    function automatic logic [5:0] phases_at(input int tick);
        logic [5:0] level;
        level[5] = (tick >= 1) && (tick < 9);     // ph1a
        level[4] = (tick >= 1) && (tick < 15);    // ph1
        level[3] = (tick >= 1) && (tick < 16);    // ph1d
        level[2] = (tick >= 17);                  // ph2
        level[1] = (tick >= 17) || (tick < 1);    // exc
        level[0] = (tick == 30);                  // stb
        return level;
    endfunction

    task automatic reset_design();
        rst_n = 1'b0;
        repeat (3) @(negedge clk);
        if (any_unknown())
            count_unknown("during reset");
        rst_n = 1'b1;
    endtask

    // One power-up search; returns the final code
    task automatic search(output int code, output int clocks);
        reset_design();
        clocks = 0;
        while (!done && clocks < SEARCH_CLOCKS) begin
            @(negedge clk);
            clocks = clocks + 1;
            if (!done && (gain !== 5'd31 || srch !== 1'b1))
                fail("gain must be 31 and srch set while searching");
        end
        code = integer'(decc);
    endtask

    // Largest code whose residual, with the half step, is still positive
    function automatic int expected_code(input int mismatch);
        for (int code = 1023; code > 0; code--)
            if (mismatch + STEP_MILLI * (512 - code) + STEP_MILLI / 2 > 0)
                return code;
        return 0;
    endfunction

    function automatic int done_edges(input int code);
        return (code == 1023) ? DONE_EDGES_TOP : DONE_EDGES;
    endfunction

    // Reset asserted inside a search, at a clock count and offset after the
    // release, held for hold_ns. The restarted search must hold 512 through
    // the settle periods, finish on time and end at the expected code.
    task automatic search_with_reset(input int aborted, input int restarted, input int clocks_in,
                                     input int offset_ns, input int hold_ns, input int stage);
        int edges;
        string where;

        reset_cases = reset_cases + 1;
        mismatch_milli = aborted;
        noise_milli = 0;
        offset_milli = 0;
        reset_design();
        repeat (clocks_in) @(negedge clk);
        #(offset_ns);
        where = $sformatf("reset %0d ns after clock %0d (stage %0d)", offset_ns, clocks_in, stage);
        if (int'(dut.state) != stage)
            fail($sformatf("%s: the search is in stage %0d", where, int'(dut.state)));

        rst_n = 1'b0;
        #1;
        if (any_unknown())
            count_unknown($sformatf("right after the %s", where));
        if (decc !== 10'd512 || srch !== 1'b1 || done !== 1'b0 || gain !== 5'd31
            || {ph1a, ph1, ph1d, ph2, exc, stb} !== 6'b0)
            fail($sformatf("%s: outputs code %0d srch %b done %b gain %0d phases %b",
                           where, decc, srch, done, gain, {ph1a, ph1, ph1d, ph2, exc, stb}));
        mismatch_milli = restarted;
        #(hold_ns);
        rst_n = 1'b1;

        edges = 0;
        while (!done && edges < SEARCH_CLOCKS) begin
            @(posedge clk);
            #1;
            edges = edges + 1;
            if (edges < HELD_EDGES && decc !== 10'd512)
                fail($sformatf("%s: code %0d in settle period %0d", where, decc, edges / 32));
        end
        if (edges != done_edges(expected_code(restarted)))
            fail($sformatf("%s: done after %0d clock edges, expected %0d",
                           where, edges, done_edges(expected_code(restarted))));
        else if (integer'(decc) != expected_code(restarted))
            fail($sformatf("%s: mismatch %0d milli-steps ended at code %0d, expected %0d",
                           where, restarted, decc, expected_code(restarted)));
    endtask

    // A mismatch beyond the range: every code change moves towards the end
    // that the search clamps at, so the code never wraps across it.
    task automatic search_clamped(input int mismatch, input int noise, input int offset);
        int clocks, previous, clamp, done_at;

        clamp_cases = clamp_cases + 1;
        clamp = (mismatch > 0) ? 1023 : 0;
        mismatch_milli = mismatch;
        noise_milli = noise;
        offset_milli = offset;
        reset_design();
        previous = integer'(decc);
        clocks = 0;
        done_at = 0;
        while (clocks < SEARCH_CLOCKS) begin
            @(negedge clk);
            clocks = clocks + 1;
            if (done && done_at == 0) done_at = clocks;
            if ((clamp == 1023) ? integer'(decc) < previous : integer'(decc) > previous)
                fail($sformatf("mismatch %0d milli-steps: code went from %0d to %0d, away from %0d",
                               mismatch, previous, decc, clamp));
            previous = integer'(decc);
        end
        if (!done)
            fail($sformatf("no done at %0d milli-steps", mismatch));
        else if (integer'(decc) != clamp)
            fail($sformatf("mismatch %0d milli-steps ended at code %0d, expected %0d", mismatch, decc, clamp));
        else if (done_at != done_edges(clamp))
            fail($sformatf("mismatch %0d milli-steps: done after %0d clock edges, expected %0d",
                           mismatch, done_at, done_edges(clamp)));
    endtask

    // After done the gain follows the pin while the code, srch and done hold,
    // also when the compares turn over.
    task automatic gain_after_done(input int mismatch);
        int code, clocks;
        logic [4:0] pins [] = '{5'd0, 5'd31, 5'd17, 5'd1, 5'd30, 5'd8};

        mismatch_milli = mismatch;
        noise_milli = 0;
        offset_milli = 0;
        gain_pin = 5'd12;
        search(code, clocks);
        if (!done)
            fail($sformatf("no done at %0d milli-steps", mismatch));
        mismatch_milli = -mismatch;
        foreach (pins[index]) begin
            // half the moves between clock edges, half on a falling edge
            if (index % 2 == 0) #(CLOCK_NS / 3);
            gain_pin = pins[index];
            #1;
            repeat (40) begin
                if (gain !== gain_pin || integer'(decc) != code || srch !== 1'b0 || done !== 1'b1)
                    fail($sformatf("pin %0d after done: gain %0d, code %0d (was %0d), srch %b, done %b",
                                   gain_pin, gain, decc, code, srch, done));
                @(negedge clk);
            end
        end
    endtask

    // ------------------------------------------------------------- cases

    integer noise_free_cases [] = '{
        80000, 80100, 79900, 80500, 80499, -80000, -80100, -76000, 0, 1, -1,
        499, 500, 501, -499, -500, -501, 400000, -400000, 511000, -511000,
        511400, -512400, 600000, -600000, 123456, -98765, 7, 3000, -3000
    };

    int gain_cases [] = '{80000, -76000, 600000, -600000};

    initial begin : main
        int code, clocks, tick, misses, noisy_misses;
        logic [5:0] want, have;

        // reset with unknown inputs held quiet
        cmp = 1'bx;
        gain_pin = 5'bx;
        rst_n = 1'b0;
        #1;
        @(negedge clk);
        if (any_unknown()) begin
            unknown_outputs = unknown_outputs + 1;
            $display("FAIL: outputs unknown right after reset");
        end
        cmp = 1'b0;
        gain_pin = 5'd0;

        // phase table over two periods
        reset_design();
        for (int edge_count = 1; edge_count <= 64; edge_count++) begin
            @(posedge clk);
            #1;
            tick = edge_count % 32;
            want = phases_at(tick);
            have = {ph1a, ph1, ph1d, ph2, exc, stb};
            if (have !== want)
                fail($sformatf("phases %b at tick %0d, expected %b", have, tick, want));
        end

        // noise-free searches over the range
        foreach (noise_free_cases[index]) begin
            mismatch_milli = noise_free_cases[index];
            noise_milli = 0;
            offset_milli = 0;
            gain_pin = 5'(index);
            search(code, clocks);
            if (!done)
                fail($sformatf("no done after %0d clocks at %0d milli-steps", clocks, mismatch_milli));
            else if (code != expected_code(mismatch_milli))
                fail($sformatf("mismatch %0d milli-steps ended at code %0d, expected %0d",
                               mismatch_milli, code, expected_code(mismatch_milli)));
            @(negedge clk);
            if (done && (srch !== 1'b0 || gain !== gain_pin))
                fail("after done, srch must be low and gain must follow the pin");
        end

        // noisy searches, a recorded figure only
        noisy_misses = 0;
        for (int run = 0; run < NOISY_RUNS; run++) begin
            mismatch_milli = $dist_uniform(seed, -100000, 100000);
            noise_milli = NOISE_MILLI;
            offset_milli = (run % 2 == 0) ? OFFSET_MILLI : -OFFSET_MILLI;
            search(code, clocks);
            misses = mismatch_milli + STEP_MILLI * (512 - code);
            if (misses < 0) misses = -misses;
            if (misses > STEP_MILLI) noisy_misses = noisy_misses + 1;
        end

        // reset inside the search: mismatch of the aborted and the restarted
        // search, clocks and ns after the release, hold in ns, stage
        search_with_reset(  80499,   -76000,   1, 130,  750, SETTLE);
        search_with_reset( -80000,    80499,  47,  40,   10, SETTLE);
        search_with_reset(    501,     -501,  97, 124,  250, SETTLE);
        search_with_reset(   -501,      501,  97, 126, 1000, BITS);
        search_with_reset( 511400,   -98765, 221, 130,   60, BITS);
        search_with_reset(   3000,   123456, 353, 124,    5, BITS);
        search_with_reset(-400000,     -499, 353, 126,  300, VOTE);
        search_with_reset( 123456,      500, 426,  60,  500, VOTE);
        search_with_reset(  -3000,   511400, 449, 124,   40, VOTE);
        search_with_reset(    499,  -512400, 449, 127, 2000, CHECK);
        search_with_reset(  80100,     -501, 532, 200,  250, CHECK);
        search_with_reset( -76000,    79900, 545, 124,   20, CHECK);
        search_with_reset(  79900,        7, 545, 126,  750, FINISHED);
        search_with_reset(      7,   -80100, 613,   0,  250, FINISHED);

        // beyond the range (511.5 steps up, 512.5 down), clean and with noise and offset
        search_clamped(  511600, 0, 0);
        search_clamped( -512600, 0, 0);
        search_clamped(  600000, 0, 0);
        search_clamped( -600000, 0, 0);
        search_clamped( 1000000, 0, 0);
        search_clamped(-1000000, 0, 0);
        search_clamped(20000000, 0, 0);
        search_clamped(-20000000, 0, 0);
        search_clamped(  700000, NOISE_MILLI,  OFFSET_MILLI);
        search_clamped( -700000, NOISE_MILLI, -OFFSET_MILLI);
        search_clamped(  700000, NOISE_MILLI, -OFFSET_MILLI);
        search_clamped( -700000, NOISE_MILLI,  OFFSET_MILLI);

        // gain pin after done
        foreach (gain_cases[index])
            gain_after_done(gain_cases[index]);

        $display("searches_noise_free = %0d", noise_free_cases.size());
        $display("reset_cases = %0d", reset_cases);
        $display("clamp_cases = %0d", clamp_cases);
        $display("gain_cases = %0d", gain_cases.size());
        $display("noisy_runs = %0d", NOISY_RUNS);
        $display("noisy_over_one_step_pct = %0.2f", 100.0 * noisy_misses / NOISY_RUNS);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
