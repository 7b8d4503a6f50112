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
        if (any_unknown()) begin
            unknown_outputs = unknown_outputs + 1;
            $display("FAIL at %0t ns: an output is unknown during reset", $time);
        end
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

    // ------------------------------------------------------------- cases

    integer noise_free_cases [] = '{
        80000, 80100, 79900, 80500, 80499, -80000, -80100, -76000, 0, 1, -1,
        499, 500, 501, -499, -500, -501, 400000, -400000, 511000, -511000,
        511400, -512400, 600000, -600000, 123456, -98765, 7, 3000, -3000
    };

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

        $display("searches_noise_free = %0d", noise_free_cases.size());
        $display("noisy_runs = %0d", NOISY_RUNS);
        $display("noisy_over_one_step_pct = %0.2f", 100.0 * noisy_misses / NOISY_RUNS);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
