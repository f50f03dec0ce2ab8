// ----------------------------------------------------------------------
// clkgate_tb.sv  self-checking bench of the clock gate logic
// ----------------------------------------------------------------------
`timescale 1ns / 100ps

module clkgate_tb;

    // ---- clock and run length -------------------------------------------
    // CLK rises at k*100 + 6 ns and falls at k*100 + 56 ns, as in the
    // transistor bench, so its REQ and EN times are reused with a 1 us shift.
    localparam int PERIOD          = 100;
    localparam int RISE            = 6;
    localparam int FALL            = 56;
    localparam int RESET_CYCLES    = 10;
    localparam int DIRECTED_CYCLES = 60;
    localparam int RANDOM_CYCLES   = 4000;
    localparam int FIRST_CYCLE     = RESET_CYCLES;
    localparam int RANDOM_CYCLE    = RESET_CYCLES + DIRECTED_CYCLES;
    localparam int LAST_CYCLE      = RANDOM_CYCLE + RANDOM_CYCLES;
    localparam int START           = RESET_CYCLES * PERIOD;
    localparam int SEED            = 20515;

    // Passed cycles 1 to 58 of the transistor bench, first cycle leftmost
    localparam logic [1:58] PATTERN =
        58'b1111010101_0010010001_0100011101_0010010010_0100100100_10010010;

    // ---- device under test ----------------------------------------------
    logic CLK = 1'b1;
    logic EN  = 1'b0;
    logic REQ = 1'bx;
    wire  GCLK;
    wire  ENR;

    clkgate dut (
        .CLK  (CLK),
        .EN   (EN),
        .REQ  (REQ),
        .GCLK (GCLK),
        .ENR  (ENR)
    );

    // ---- input schedule -------------------------------------------------
    // Each step sets both inputs from its time on. Steps never fall on a
    // CLK edge, where a zero-delay simulation would race.
    int step_time [$];
    bit step_en   [$];
    bit step_req  [$];

    int seed = SEED;

    task automatic add_step(input int time_ns, input bit en, input bit req);
        step_time.push_back(time_ns);
        step_en.push_back(en);
        step_req.push_back(req);
    endtask

    function automatic int draw(input int range);
        draw = $unsigned($random(seed)) % range;
    endfunction

    // Directed cases, the transistor bench's edges shifted by 1 us
    task automatic add_directed();
        bit en  = 1'b0;
        bit req = 1'b1;
        add_step(START, en, req);

        en = 1;  add_step(1051, en, req);
        req = 0; add_step(1431, en, req);   // falls mid-high, cycle 4
        req = 1; add_step(1581, en, req);
        req = 0; add_step(2031, en, req);   // falls mid-high, cycle 10
        req = 1; add_step(2226, en, req);   // rises mid-high, cycle 12
        req = 0; add_step(2331, en, req);
        req = 1; add_step(2461, en, req);   // pulse inside a low phase
        req = 0; add_step(2491, en, req);
        req = 1; add_step(2581, en, req);   // pulse across a rising edge
        req = 0; add_step(2621, en, req);
        req = 1; add_step(2821, en, req);   // pulse inside a high phase
        req = 0; add_step(2841, en, req);
        req = 1; add_step(2951, en, req);
        req = 0; add_step(3381, en, req);
        en = 0;  add_step(3461, en, req);   // EN low, high again with REQ low
        en = 1;  add_step(3541, en, req);
        req = 1; add_step(3579, en, req);
        req = 0; add_step(3841, en, req);
        req = 1; add_step(3921, en, req);
        req = 0; add_step(4041, en, req);

        // one cycle in three, as the loop asks at 20 uA
        for (int m = 0; m < 9; m++) begin
            req = 1; add_step(4221 + 300*m, en, req);
            req = 0; add_step(4341 + 300*m, en, req);
        end
    endtask

    // Random cycles: up to three REQ edges each, and now and then an EN
    // low that ends within its cycle or one to three cycles later
    int edge_offset [$];
    bit edge_is_en  [$];
    bit slot_used   [PERIOD];

    function automatic int free_slot();
        int slot;
        do
            slot = draw(PERIOD);
        while (slot_used[slot]);
        slot_used[slot] = 1;
        free_slot = slot;
    endfunction

    task automatic add_edge(input int offset, input bit is_en);
        edge_offset.push_back(offset);
        edge_is_en.push_back(is_en);
    endtask

    task automatic add_random();
        bit en;
        bit req;
        bit swap;
        int hold_low;
        int count;
        int slot;

        en = step_en[step_en.size() - 1];
        req = step_req[step_req.size() - 1];
        hold_low = 0;

        for (int k = RANDOM_CYCLE; k < LAST_CYCLE; k++) begin
            edge_offset.delete();
            edge_is_en.delete();
            for (int i = 0; i < PERIOD; i++)
                slot_used[i] = 0;
            slot_used[RISE] = 1;
            slot_used[FALL] = 1;

            count = draw(8);
            count = (count < 4) ? 0 : (count < 6) ? 1 : (count < 7) ? 2 : 3;
            for (int i = 0; i < count; i++)
                add_edge(free_slot(), 0);

            if (!en && hold_low > 0)
                hold_low--;
            if (!en && hold_low == 0)
                add_edge(free_slot(), 1);
            else if (en && draw(40) == 0) begin
                add_edge(free_slot(), 1);
                if (draw(2) == 0)
                    add_edge(free_slot(), 1);
                else
                    hold_low = 1 + draw(3);
            end

            // edges of the cycle in time order
            for (int i = 1; i < edge_offset.size(); i++)
                for (int j = i; j > 0 && edge_offset[j - 1] > edge_offset[j]; j--) begin
                    slot = edge_offset[j];
                    edge_offset[j] = edge_offset[j - 1];
                    edge_offset[j - 1] = slot;
                    swap = edge_is_en[j];
                    edge_is_en[j] = edge_is_en[j - 1];
                    edge_is_en[j - 1] = swap;
                end
            for (int i = 0; i < edge_offset.size(); i++) begin
                if (edge_is_en[i])
                    en = !en;
                else
                    req = !req;
                add_step(k*PERIOD + edge_offset[i], en, req);
            end
        end
    endtask

    // ---- reference model ------------------------------------------------
    // One decision at each CLK rise. The flags follow the input steps of
    // both phases, and once armed, a cycle that passed blocks the next one.
    int expect_rise [LAST_CYCLE];
    int expect_fall [LAST_CYCLE];
    int model_passed;
    int model_blocked;
    int model_cut;

    // EN low clears every flag, REQ high marks the request seen, and a low
    // REQ after that arms the skip rule.
    task automatic update_flags(input bit en, input bit req, inout bit seen, inout bit armed, inout bit last_passed);
        if (!en) begin
            seen = 0;  armed = 0;  last_passed = 0;
        end else if (req)
            seen = 1;
        else if (seen)
            armed = 1;
    endtask

    task automatic run_model();
        bit en = 0, req = 0, seen = 0, armed = 0, last_passed = 0, decision;
        int index = 0;
        int rise, fall;

        for (int k = 0; k < LAST_CYCLE; k++) begin
            expect_rise[k] = -1;
            expect_fall[k] = -1;
        end

        for (int k = FIRST_CYCLE; k < LAST_CYCLE; k++) begin
            rise = k*PERIOD + RISE;
            fall = k*PERIOD + FALL;

            // low phase
            while (index < step_time.size() && step_time[index] < rise) begin
                en  = step_en[index];
                req = step_req[index];
                update_flags(en, req, seen, armed, last_passed);
                index++;
            end

            // decision at the rise
            decision = en && req && !(armed && last_passed);
            if (en && req && !decision)
                model_blocked++;
            if (decision) begin
                model_passed++;
                expect_rise[k] = rise;
                expect_fall[k] = fall;
            end
            last_passed = decision;

            // high phase, where EN low ends the pulse at once
            while (index < step_time.size() && step_time[index] < fall) begin
                en  = step_en[index];
                req = step_req[index];
                if (!en && last_passed && expect_fall[k] == fall) begin
                    expect_fall[k] = step_time[index];
                    model_cut++;
                end
                update_flags(en, req, seen, armed, last_passed);
                index++;
            end
        end
    endtask

    // ---- output monitor -------------------------------------------------
    int pulses     [LAST_CYCLE];
    int pulse_rise [LAST_CYCLE];
    int pulse_fall [LAST_CYCLE];
    int open_cycle = -1;
    int unknown_edges;
    int failures;
    int edge_time = -1;
    int edges_at_time;

    function automatic int cycle_of(input int time_ns);
        cycle_of = (time_ns + PERIOD - FALL) / PERIOD;
    endfunction

    always @(GCLK) begin
        if ($time >= START && $isunknown(GCLK))
            unknown_edges++;
        if (GCLK === 1'b1) begin
            open_cycle = cycle_of($time);
            if (open_cycle < LAST_CYCLE) begin
                pulses[open_cycle]++;
                pulse_rise[open_cycle] = $time;
            end
        end else if (GCLK === 1'b0 && open_cycle >= 0 && open_cycle < LAST_CYCLE) begin
            pulse_fall[open_cycle] = $time;
            open_cycle = -1;
        end

        // A zero-delay loop through open latches never lets time advance.
        // It counts as a failure, EN is held low to stop it, and the run
        // is reported at once.
        if ($time != edge_time) begin
            edge_time = $time;
            edges_at_time = 0;
        end
        edges_at_time++;
        if (edges_at_time == 16) begin
            failures++;
            $display("logic: GCLK oscillates at %0d ns", $time);
            force EN = 1'b0;
            report(cycle_of($time) + 1);
        end
    end

    // ---- reset test -------------------------------------------------------
    // EN low from time zero with REQ unknown and CLK high until 56 ns, so
    // a latch that EN does not clear holds its unknown value. EN then
    // rises with REQ low. Both outputs are sampled between events, every
    // nanosecond, and after the reset cycles ENR must equal EN.
    int reset_unknowns;
    int enable_mismatches;

    initial begin
        #431 REQ = 1'b1;
        #50  REQ = 1'b0;
        #100 REQ = 1'b1;    // across a CLK rise with EN low
        #62  REQ = 1'b0;
        #88  EN  = 1'b1;
        #190 EN  = 1'b0;
        #30  REQ = 1'b1;
    end

    initial begin
        #1.5;
        repeat (LAST_CYCLE*PERIOD) begin
            if ($time < START)
                reset_unknowns += $isunknown(GCLK) + $isunknown(ENR);
            else if (ENR !== EN)
                enable_mismatches++;
            #1;
        end
    end

    // ---- clock ----------------------------------------------------------
    initial begin
        #RISE;
        repeat (LAST_CYCLE + 1) begin
            CLK = 1'b1;
            #(FALL - RISE);
            CLK = 1'b0;
            #(PERIOD - FALL + RISE);
        end
    end

    // ---- checks and report ---------------------------------------------

    task automatic report(input int cycles);
        int expected;

        // whole pulses against the model, cycle by cycle
        for (int k = 0; k < cycles; k++) begin
            expected = (expect_rise[k] >= 0) ? 1 : 0;
            if (pulses[k] != expected
                || (expected && (pulse_rise[k] != expect_rise[k] || pulse_fall[k] != expect_fall[k]))) begin
                failures++;
                if (failures <= 20)
                    $display("logic: cycle %0d has %0d pulses (%0d to %0d ns), the model expects %0d (%0d to %0d ns)",
                             k, pulses[k], pulse_rise[k], pulse_fall[k], expected, expect_rise[k], expect_fall[k]);
            end
        end

        // directed cycles against the transistor bench's pattern
        for (int j = 1; j <= 58 && RESET_CYCLES + j < cycles; j++)
            if ((pulses[RESET_CYCLES + j] == 1) != PATTERN[j]) begin
                failures++;
                $display("logic: directed cycle %0d differs from the transistor bench", j);
            end

        if (enable_mismatches > 0) begin
            failures += enable_mismatches;
            $display("logic: ENR differs from EN at %0d samples", enable_mismatches);
        end

        if (unknown_edges > 0) begin
            failures += unknown_edges;
            $display("logic: GCLK unknown %0d times after the reset cycles", unknown_edges);
        end

        // A run that never blocked, passed or cut a cycle proves little.
        if (model_passed == 0 || model_blocked == 0 || model_cut == 0) begin
            failures++;
            $display("logic: the stimulus missed a case (passed %0d, blocked %0d, cut %0d)",
                     model_passed, model_blocked, model_cut);
        end

        $display("logic: %0d of %0d cycles checked, %0d passed, %0d blocked by the skip rule, %0d cut by EN",
                 cycles - FIRST_CYCLE, LAST_CYCLE - FIRST_CYCLE, model_passed, model_blocked, model_cut);
        $display("logic: end of run");
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    endtask

    // ---- run ------------------------------------------------------------
    initial begin
        add_directed();
        add_random();
        run_model();

        #(START - $time);
        for (int i = 0; i < step_time.size(); i++) begin
            #(step_time[i] - $time);
            EN  = step_en[i];
            REQ = step_req[i];
        end
        #(LAST_CYCLE*PERIOD + PERIOD - $time);
        report(LAST_CYCLE);
    end

endmodule
