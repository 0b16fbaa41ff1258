`timescale 1ns/1ps

module tb_suntrim_ctrl;

    localparam int  DONE_CYCLES     = 468;
    localparam int  DONE_LIMIT      = 480;
    localparam int  FIRST_STEP_EDGE = 23;
    localparam int  STEP_CYCLES     = 74;
    localparam real RING_DELAY      = 37.3;
    localparam real HOLD_TIME       = 40000.0;
    localparam int  LOAD_CYCLES     = 3;
    localparam int  TRACK_DONE_FALL = 4;
    localparam int  TRACK_WINDOWS   = 4;

    // ring frequencies at code 32 in MHz. No trial of these expects between
    // 128.98 and 130.02 edges, where the window phase would decide the bit.
    localparam int SEARCHES = 10;
    real search_f0 [SEARCHES] = '{1.523, 1.791, 1.860, 2.015, 2.198, 2.418, 2.636, 2.827, 2.930, 3.001};

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       en = 1'b1;
    logic       track = 1'b0;
    logic       load = 1'b0;
    logic [5:0] code_in = 6'd0;
    logic       ring_clk = 1'b0;
    logic [5:0] code;
    logic       done;
    logic       ring_en;
    logic       ring_run;

    suntrim_ctrl dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .en       (en),
        .track    (track),
        .load     (load),
        .code_in  (code_in),
        .ring_clk (ring_clk),
        .code     (code),
        .done     (done),
        .ring_en  (ring_en),
        .ring_run (ring_run)
    );

    // second instance whose clk never runs
    logic       still_rst_n = 1'b1;
    logic [5:0] still_code;
    logic       still_done;
    logic       still_ring_en;
    logic       still_ring_run;

    suntrim_ctrl dut_still (
        .clk      (1'b0),
        .rst_n    (still_rst_n),
        .en       (1'b1),
        .track    (1'b0),
        .load     (1'b0),
        .code_in  (6'd0),
        .ring_clk (1'b0),
        .code     (still_code),
        .done     (still_done),
        .ring_en  (still_ring_en),
        .ring_run (still_ring_run)
    );

    int failures = 0;

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0.3f us: %s", $realtime / 1000.0, what);
    endtask

    // bench clock
    real clk_period = 1000.0;
    bit  clk_on = 1'b0;
    int  edges = 0;

    always begin
        wait (clk_on);
        #(clk_period / 2.0) clk = 1'b1;
        #(clk_period / 2.0) clk = 1'b0;
    end

    // Waits on an edge number use wait (edges >= n). A loop on @(posedge clk)
    // can wake before edges++ in the same time step and run one edge late.
    always @(posedge clk) edges++;

    // ring model, f(code) = f0 (64 + code) / 96, or a fixed period
    real ring_f0 = 2.0;
    real ring_fixed = 0.0;
    bit  ring_free = 1'b0;

    function automatic real ring_half(input logic [5:0] c);
        real period;
        period = ring_fixed > 0.0 ? ring_fixed : 96000.0 / (ring_f0 * (64 + c));
        return $floor(period * 500.0 + 0.5) / 1000.0;
    endfunction

    function automatic real ring_mhz(input logic [5:0] c);
        return 500.0 / ring_half(c);
    endfunction

    always begin
        ring_clk = 1'b0;
        wait (ring_run === 1'b1 || ring_free);
        #(RING_DELAY);
        while (ring_run === 1'b1 || ring_free) begin
            #(ring_half(code)) ring_clk = 1'b1;
            #(ring_half(code)) ring_clk = 1'b0;
        end
    end

    // reference search on the same ring model
    function automatic int reference_code();
        int  c;
        int  t;
        real n;
        c = 0;
        for (int b = 5; b >= 0; b--) begin
            t = c | (1 << b);
            n = 64.0 * clk_period * ring_mhz(t[5:0]) / 1000.0;
            if (n < 128.98)
                c = t;
            else if (n <= 130.02)
                return -1;
        end
        return c;
    endfunction

    // A window on the ring model is decided when its expected edge count lies
    // more than 0.02 outside the span where the window phase could move the
    // count across a threshold.
    function automatic real window_edges(input logic [5:0] c);
        return 64.0 * clk_period * ring_mhz(c) / 1000.0;
    endfunction

    function automatic bit undecided(input real n, input int threshold);
        return n >= threshold - 1.02 && n <= threshold + 0.02;
    endfunction

    // reference track on the same ring model, with the code after each window's read
    logic [5:0] trace [$];
    bit         trace_fallback;

    function automatic int reference_track(input logic [5:0] start);
        logic [5:0] c;
        logic [5:0] t;
        real        n;

        c = start;
        trace.delete();
        trace_fallback = 1'b0;
        for (int w = 1; w <= TRACK_WINDOWS; w++) begin
            n = window_edges(c);
            if (undecided(n, 130) || undecided(n, 126))
                return -1;
            if (n > 126.0 && n < 130.0) begin
                trace.push_back(c);
                return c;
            end
            if (w == TRACK_WINDOWS)
                break;
            if (n > 130.0)
                c = c == 6'd0 ? c : c - 6'd1;
            else
                c = c == 6'd63 ? c : c + 6'd1;
            trace.push_back(c);
        end

        // search from 100000 with the ring still running
        trace_fallback = 1'b1;
        c = 6'b100000;
        trace.push_back(c);
        for (int b = 5; b >= 0; b--) begin
            t = 6'(1 << b);
            n = window_edges(c);
            if (undecided(n, 130))
                return -1;
            c = (n > 130.0 ? c & ~t : c) | (t >> 1);
            trace.push_back(c);
        end
        return c;
    endfunction

    // event log in clk edges
    int  release_edge;
    int  en_edge;
    int  done_edge;
    int  done_fall_edge;
    int  ring_en_rise;
    int  ring_run_rise;
    int  ring_run_fall;
    int  ring_en_fall;
    int  ring_en_rises = 0;
    int  ring_run_rises = 0;

    // The queues are kept here because vvp crashes on a queue declared in an
    // automatic task.
    int         write_edges [$];
    logic [5:0] write_codes [$];
    int         expected_edges [$];
    logic [5:0] expected_codes [$];

    always @(posedge done) done_edge = edges;

    always @(posedge ring_en) begin
        ring_en_rise = edges;
        ring_en_rises++;
    end

    always @(negedge ring_en)  ring_en_fall  = edges;
    always @(negedge ring_run) ring_run_fall = edges;

    always @(posedge ring_run) begin
        ring_run_rise = edges;
        ring_run_rises++;
    end

    always @(code) begin
        write_edges.push_back(edges);
        write_codes.push_back(code);
    end

    // continuous checks
    // The 1 ps wait lets flops that share a clock or reset edge settle first.
    // DONE may stay high over the held code until a track lowers it, and from
    // then on only over the code that the track is expected to end on.
    logic [5:0] final_code;
    bit         final_known = 1'b0;
    logic [5:0] next_code;
    bit         next_armed = 1'b0;
    bit         x_watch = 1'b0;
    int         x_events = 0;

    always @(negedge done) begin
        done_fall_edge = edges;
        if (next_armed) begin
            final_code = next_code;
            final_known = 1'b1;
            next_armed = 1'b0;
        end
    end

    always @(done or code) begin
        #0.001;
        if (final_known && done === 1'b1 && code !== final_code)
            fail($sformatf("DONE high with code %b, final code %b", code, final_code));
    end

    always @(ring_en or ring_run) begin
        #0.001;
        if (ring_run === 1'b1 && ring_en !== 1'b1)
            fail("ring_run high while ring_en is low");
    end

    always @(code or done or ring_en or ring_run or posedge clk)
        if (x_watch && ^{code, done, ring_en, ring_run} === 1'bx)
            x_events++;

    // helpers
    task automatic check_reset_state(input string where, input logic [5:0] c,
                                     input logic d, input logic re, input logic rr);
        if (^{c, d, re, rr} === 1'bx)
            fail($sformatf("%s: unknown output, code %b done %b ring_en %b ring_run %b", where, c, d, re, rr));
        else if (c !== 6'b100000 || d !== 1'b0 || re !== 1'b0 || rr !== 1'b0)
            fail($sformatf("%s: code %b done %b ring_en %b ring_run %b, not the reset state", where, c, d, re, rr));
    endtask

    task automatic start_search(input int expected);
        final_known = 1'b0;
        next_armed = 1'b0;
        en = 1'b1;
        ring_free = 1'b0;
        clk_on = 1'b1;
        @(negedge clk);
        rst_n = 1'b0;
        repeat (3) @(negedge clk);
        final_code = expected[5:0];
        final_known = expected >= 0;
        rst_n = 1'b1;
        release_edge = edges;
    endtask

    task automatic wait_done(input int limit);
        repeat (limit) begin
            @(posedge clk);
            #1;
            if (done === 1'b1)
                break;
        end
    endtask

    // uninterrupted search against the reference
    task automatic search_case(input real f0);
        int  expected;
        int  cycles;
        real mhz;
        real step;

        ring_f0 = f0;
        ring_fixed = 0.0;
        expected = reference_code();
        if (expected < 0)
            fail($sformatf("search at f0 %0.3f MHz: a trial count is too close to 130 to predict", f0));

        start_search(expected);
        wait_done(DONE_LIMIT + 20);
        cycles = done_edge - release_edge;

        if (done !== 1'b1) begin
            fail($sformatf("search at f0 %0.3f MHz: no DONE within %0d cycles", f0, DONE_LIMIT + 20));
            return;
        end

        mhz = ring_mhz(code);
        step = f0 / 96.0;
        $display("search at f0 %0.3f MHz: code %b, reference %b, done after %0d cycles, ring %0.5f MHz, step %0.5f MHz",
                 f0, code, expected[5:0], cycles, mhz, step);

        if (code !== expected[5:0])
            fail($sformatf("search at f0 %0.3f MHz: code %b, reference %b", f0, code, expected[5:0]));
        if (cycles != DONE_CYCLES)
            fail($sformatf("search at f0 %0.3f MHz: reset to done %0d cycles, design value %0d",
                           f0, cycles, DONE_CYCLES));
        // below 130 counts at the final code and 130 or more one step above, except at the rails
        if (mhz > 2.03125 && code !== 6'd0)
            fail($sformatf("search at f0 %0.3f MHz: ring %0.5f MHz is above 2.03125 MHz", f0, mhz));
        if (mhz + step < 2.015625 && code !== 6'd63)
            fail($sformatf("search at f0 %0.3f MHz: ring %0.5f MHz is below 2.015625 MHz less one step", f0, mhz));

        repeat (30) @(posedge clk);
        #1;
        if (ring_run_rise - ring_en_rise != 2)
            fail($sformatf("search at f0 %0.3f MHz: ring_run rose %0d cycles after ring_en",
                           f0, ring_run_rise - ring_en_rise));
        if (ring_run_fall != done_edge)
            fail($sformatf("search at f0 %0.3f MHz: ring_run fell %0d cycles after DONE",
                           f0, ring_run_fall - done_edge));
        if (ring_en_fall - ring_run_fall != 1)
            fail($sformatf("search at f0 %0.3f MHz: ring_en fell %0d cycles after ring_run",
                           f0, ring_en_fall - ring_run_fall));
        if (done !== 1'b1 || code !== expected[5:0] || ring_en !== 1'b0 || ring_run !== 1'b0)
            fail($sformatf("search at f0 %0.3f MHz: 30 cycles after DONE, code %b done %b ring_en %b ring_run %b",
                           f0, code, done, ring_en, ring_run));
    endtask

    // fixed ring period, exact counts
    task automatic count_case(input string name, input real period, input real bench_period,
                              input logic [5:0] expected);
        clk_on = 1'b0;
        #(2.0 * clk_period);
        clk_period = bench_period;
        ring_fixed = period;

        start_search(expected);
        wait_done(DONE_LIMIT + 20);
        $display("%s: ring period %0.3f ns, clk period %0.3f ns, code %b, expected %b",
                 name, period, bench_period, code, expected);
        if (done !== 1'b1 || code !== expected)
            fail($sformatf("%s: code %b done %b, expected %b", name, code, done, expected));

        clk_on = 1'b0;
        #(2.0 * clk_period);
        clk_period = 1000.0;
        ring_fixed = 0.0;
    endtask

    // EN and CLK come back after an abandon, in either order
    task automatic resume(input string name, input bit en_first);
        if (en_first) begin
            en = 1'b1;
            ring_free = 1'b0;
            en_edge = edges;
            #(HOLD_TIME / 4.0);
            clk_on = 1'b1;
        end else begin
            clk_on = 1'b1;
            repeat (10) @(posedge clk);
            #1;
            if (ring_en !== 1'b0 || ring_run !== 1'b0)
                fail($sformatf("%s: ring_en %b ring_run %b with CLK back and EN low", name, ring_en, ring_run));
            en = 1'b1;
            ring_free = 1'b0;
            en_edge = edges;
        end
    endtask

    // EN falls during a search, CLK stops one cycle later, then both come back
    task automatic abort_case(input string phase, input int edge_after, input real offset,
                              input bit en_first, input real f0);
        int         expected;
        logic [5:0] held_code;
        logic       held_done;
        string      name;

        if (en_first)
            name = $sformatf("EN low in %s, EN back first", phase);
        else
            name = $sformatf("EN low in %s, CLK back first", phase);
        ring_f0 = f0;
        ring_fixed = 0.0;
        expected = reference_code();
        start_search(expected);

        wait (edges >= release_edge + edge_after);
        #(offset);
        en = 1'b0;
        ring_free = 1'b1;

        #1;
        if (done !== 1'b1 && (ring_en !== 1'b0 || ring_run !== 1'b0))
            fail($sformatf("%s: ring_en %b ring_run %b 1 ns after EN fell", name, ring_en, ring_run));

        @(posedge clk);
        clk_on = 1'b0;
        held_code = code;
        held_done = done;

        #(HOLD_TIME);
        if (code !== held_code || done !== held_done)
            fail($sformatf("%s: code %b done %b changed to %b %b with CLK stopped",
                           name, held_code, held_done, code, done));
        if (ring_en !== 1'b0 || ring_run !== 1'b0)
            fail($sformatf("%s: ring_en %b ring_run %b with EN low", name, ring_en, ring_run));

        resume(name, en_first);

        wait_done(DONE_LIMIT + 20);
        repeat (3) @(posedge clk);
        #1;
        $display("%s: EN fell %0.4f ns after edge %0d, code %b, DONE %b, reference %b",
                 name, offset, edge_after, code, done, expected[5:0]);
        if (done !== 1'b1 || code !== expected[5:0])
            fail($sformatf("%s: code %b done %b, uninterrupted search gives %b",
                           name, code, done, expected[5:0]));
    endtask

    // EN falls after DONE
    task automatic after_done_case(input real delay, input real f0);
        int    expected;
        int    rises;
        string name;

        name = $sformatf("EN low %0.4f ns after DONE", delay);
        ring_f0 = f0;
        ring_fixed = 0.0;
        expected = reference_code();
        start_search(expected);
        repeat (DONE_LIMIT + 20) begin
            @(posedge clk);
            #0.3;
            if (done === 1'b1)
                break;
        end
        if (done !== 1'b1) begin
            fail($sformatf("%s: no DONE within %0d cycles", name, DONE_LIMIT + 20));
            return;
        end
        #(delay - 0.3);
        en = 1'b0;

        #1;
        if (done !== 1'b1 || code !== expected[5:0] || ring_en !== 1'b0 || ring_run !== 1'b0)
            fail($sformatf("%s: code %b done %b ring_en %b ring_run %b just after EN fell",
                           name, code, done, ring_en, ring_run));

        @(posedge clk);
        clk_on = 1'b0;
        #(HOLD_TIME);
        rises = ring_en_rises;
        en = 1'b1;
        #(HOLD_TIME / 4.0);
        clk_on = 1'b1;
        repeat (DONE_LIMIT + 20) @(posedge clk);
        #1;
        $display("%s: code %b, DONE %b, ring_en rose %0d times after EN came back",
                 name, code, done, ring_en_rises - rises);
        if (done !== 1'b1 || code !== expected[5:0] || ring_en !== 1'b0 || ring_run !== 1'b0)
            fail($sformatf("%s: code %b done %b ring_en %b ring_run %b after EN came back",
                           name, code, done, ring_en, ring_run));
        if (ring_en_rises != rises)
            fail($sformatf("%s: EN rising started a search", name));

        start_search(expected);
        #1;
        if (code !== 6'b100000 || done !== 1'b0)
            fail($sformatf("%s: RST_N pulse left code %b done %b", name, code, done));
        wait_done(DONE_LIMIT + 20);
        $display("%s: second search after RST_N, code %b, done after %0d cycles",
                 name, code, done_edge - release_edge);
        if (done !== 1'b1 || code !== expected[5:0])
            fail($sformatf("%s: second search gives code %b done %b, first gave %b",
                           name, code, done, expected[5:0]));
    endtask

    // RST_N pulse with LOAD high and CODE_IN at value
    task automatic release_with_load(input logic [5:0] value, input logic en_level);
        final_known = 1'b0;
        next_armed = 1'b0;
        en = en_level;
        track = 1'b0;
        ring_free = 1'b0;
        clk_on = 1'b1;
        @(negedge clk);
        rst_n = 1'b0;
        load = 1'b1;
        code_in = value;
        repeat (3) @(negedge clk);
        final_code = value;
        final_known = 1'b1;
        rst_n = 1'b1;
        release_edge = edges;
    endtask

    // DONE high over a loaded code, EN low
    task automatic hold_code(input logic [5:0] value);
        release_with_load(value, 1'b0);
        repeat (LOAD_CYCLES + 1) @(negedge clk);
        load = 1'b0;
        if (done !== 1'b1 || code !== value)
            fail($sformatf("loading %b to start a track left code %b done %b", value, code, done));
    endtask

    // EN rises half a cycle before the next clk edge
    task automatic raise_en();
        @(negedge clk);
        en = 1'b1;
        ring_free = 1'b0;
        en_edge = edges;
    endtask

    // wait for the end of a search or track started at en_edge and check it
    task automatic check_finish(input string name, input string from, input logic [5:0] expected, input int cycles);
        wait (edges >= en_edge + cycles + 30);
        #1;
        $display("%s: code %b, DONE %b, reference %b, %s to DONE %0d cycles, design value %0d",
                 name, code, done, expected, from, done_edge - en_edge, cycles);
        if (done !== 1'b1 || code !== expected || ring_en !== 1'b0 || ring_run !== 1'b0)
            fail($sformatf("%s: code %b done %b ring_en %b ring_run %b, reference %b",
                           name, code, done, ring_en, ring_run, expected));
        else if (done_edge - en_edge != cycles)
            fail($sformatf("%s: %s to DONE %0d cycles, design value %0d", name, from, done_edge - en_edge, cycles));
    endtask

    // LOAD at the release of RST_N, then CODE_IN, LOAD and TRACK move
    task automatic load_case(input logic [5:0] value, input bit en_high);
        int    rises;
        string name;

        if (en_high)
            name = $sformatf("LOAD %b with EN high", value);
        else
            name = $sformatf("LOAD %b with EN low", value);
        rises = ring_en_rises;
        release_with_load(value, en_high);

        wait (edges >= release_edge + LOAD_CYCLES);
        #1;
        $display("%s: code %b, DONE %b, release to DONE %0d cycles",
                 name, code, done, done_edge - release_edge);
        if (done !== 1'b1 || code !== value)
            fail($sformatf("%s: code %b done %b after the load edge", name, code, done));
        else if (done_edge - release_edge != LOAD_CYCLES)
            fail($sformatf("%s: release to DONE %0d cycles, design value %0d",
                           name, done_edge - release_edge, LOAD_CYCLES));

        // none of these may reach the code
        code_in = ~value;
        #200;
        code_in = 6'bx;
        @(posedge clk);
        #1;
        code_in = value ^ 6'b010101;
        load = 1'b0;
        repeat (5) @(posedge clk);
        #1;
        load = 1'b1;
        code_in = ~value;
        repeat (5) @(posedge clk);
        #1;
        load = 1'b0;
        repeat (DONE_LIMIT) @(posedge clk);
        #1;
        if (done !== 1'b1 || code !== value || ring_en_rises != rises)
            fail($sformatf("%s: code %b done %b, ring_en rose %0d times after CODE_IN and LOAD moved",
                           name, code, done, ring_en_rises - rises));

        // a wake with TRACK low, and TRACK rising after the edge that reads it
        if (en_high) begin
            @(negedge clk);
            en = 1'b0;
            repeat (5) @(negedge clk);
        end
        raise_en();
        wait (edges >= en_edge + TRACK_DONE_FALL);
        #1;
        track = 1'b1;
        repeat (DONE_LIMIT) @(posedge clk);
        #1;
        if (done !== 1'b1 || code !== value || ring_en_rises != rises)
            fail($sformatf("%s: code %b done %b, ring_en rose %0d times after a wake with TRACK low",
                           name, code, done, ring_en_rises - rises));
        track = 1'b0;
    endtask

    // EN rises with DONE high and TRACK high, from the held code
    task automatic track_case(input string name, input real f0, input bit drop_track);
        int         expected;
        int         windows;
        int         cycles;
        int         rises_en;
        int         rises_run;
        logic [5:0] start;
        logic [5:0] previous;
        bit         writes_match;

        if (en === 1'b1) begin
            @(negedge clk);
            en = 1'b0;
            repeat (5) @(negedge clk);
        end
        start = code;
        ring_f0 = f0;
        ring_fixed = 0.0;
        expected = reference_track(start);
        if (expected < 0 || done !== 1'b1) begin
            fail($sformatf("%s: from code %b at f0 %0.4f MHz a window is too close to a threshold, or DONE %b is low",
                           name, start, f0, done));
            return;
        end
        windows = trace.size();
        cycles = FIRST_STEP_EDGE + STEP_CYCLES * windows + 1;

        // code writes of the reference, each on its window's read edge
        expected_edges.delete();
        expected_codes.delete();
        previous = start;
        for (int k = 0; k < windows; k++) begin
            if (trace[k] !== previous) begin
                expected_edges.push_back(FIRST_STEP_EDGE + STEP_CYCLES * (k + 1));
                expected_codes.push_back(trace[k]);
            end
            previous = trace[k];
        end

        next_code = expected[5:0];
        next_armed = 1'b1;
        track = 1'b1;
        rises_en = ring_en_rises;
        rises_run = ring_run_rises;
        raise_en();
        write_edges.delete();
        write_codes.delete();

        // TRACK counts only on the edge that decides
        if (drop_track) begin
            wait (edges >= en_edge + TRACK_DONE_FALL + 2);
            #1;
            track = 1'b0;
        end

        check_finish($sformatf("%s, f0 %0.4f MHz from code %b in %0d windows, fall-back %0d",
                               name, f0, start, windows, trace_fallback), "EN", expected[5:0], cycles);

        if (done_fall_edge - en_edge != TRACK_DONE_FALL)
            fail($sformatf("%s: DONE fell %0d cycles after EN rose, design value %0d",
                           name, done_fall_edge - en_edge, TRACK_DONE_FALL));

        writes_match = write_edges.size() == expected_edges.size();
        for (int i = 0; writes_match && i < write_edges.size(); i++)
            writes_match = write_edges[i] - en_edge == expected_edges[i] && write_codes[i] === expected_codes[i];
        if (!writes_match) begin
            fail($sformatf("%s: code writes differ from the reference", name));
            foreach (write_edges[i])
                $display("    written %b at %0d cycles after EN rose", write_codes[i], write_edges[i] - en_edge);
            foreach (expected_edges[i])
                $display("    reference %b at %0d cycles", expected_codes[i], expected_edges[i]);
        end
        if (write_edges.size() > 0 && write_edges[write_edges.size() - 1] >= done_edge)
            fail($sformatf("%s: code written %0d cycles after DONE rose",
                           name, write_edges[write_edges.size() - 1] - done_edge));

        if (ring_en_rises - rises_en != 1 || ring_run_rises - rises_run != 1)
            fail($sformatf("%s: ring_en rose %0d times and ring_run %0d times, once each expected",
                           name, ring_en_rises - rises_en, ring_run_rises - rises_run));
        if (ring_en_rise - en_edge != FIRST_STEP_EDGE - 2 || ring_run_rise - ring_en_rise != 2)
            fail($sformatf("%s: ring_en rose %0d and ring_run %0d cycles after EN, design values %0d and %0d",
                           name, ring_en_rise - en_edge, ring_run_rise - en_edge,
                           FIRST_STEP_EDGE - 2, FIRST_STEP_EDGE));
        if (ring_run_fall != done_edge || ring_en_fall - ring_run_fall != 1)
            fail($sformatf("%s: ring_run fell %0d and ring_en %0d cycles after DONE, design values 0 and 1",
                           name, ring_run_fall - done_edge, ring_en_fall - done_edge));
        track = 1'b0;
    endtask

    // EN falls during a track, CLK stops one cycle later, then both come back
    task automatic track_abort_case(input string phase, input int edge_after, input real offset,
                                    input bit en_first, input real f0, input logic [5:0] start);
        int         expected;
        int         windows;
        int         reads;
        int         cycles;
        logic [5:0] expected_code;
        logic [5:0] held_code;
        logic       held_done;
        logic       expected_done;
        string      name;
        string      next_run;

        if (en_first)
            name = $sformatf("EN low in track %s, EN back first", phase);
        else
            name = $sformatf("EN low in track %s, CLK back first", phase);
        hold_code(start);
        ring_f0 = f0;
        ring_fixed = 0.0;
        expected = reference_track(start);
        if (expected < 0) begin
            fail($sformatf("%s: from code %b at f0 %0.4f MHz a window is too close to a threshold",
                           name, start, f0));
            return;
        end
        windows = trace.size();

        next_code = expected[5:0];
        next_armed = 1'b1;
        track = 1'b1;
        raise_en();
        wait (edges >= en_edge + edge_after);
        #(offset);
        en = 1'b0;
        ring_free = 1'b1;

        reads = 0;
        for (int k = 1; k <= windows; k++)
            if (FIRST_STEP_EDGE + STEP_CYCLES * k <= edge_after)
                reads = k;
        expected_code = reads == 0 ? start : trace[reads - 1];
        expected_done = edge_after < TRACK_DONE_FALL;

        #1;
        if (ring_en !== 1'b0 || ring_run !== 1'b0)
            fail($sformatf("%s: ring_en %b ring_run %b 1 ns after EN fell", name, ring_en, ring_run));

        @(posedge clk);
        clk_on = 1'b0;
        held_code = code;
        held_done = done;
        if (held_code !== expected_code || held_done !== expected_done)
            fail($sformatf("%s: abandoned with code %b done %b, expected %b %b",
                           name, held_code, held_done, expected_code, expected_done));

        #(HOLD_TIME);
        if (code !== held_code || done !== held_done)
            fail($sformatf("%s: code %b done %b changed to %b %b with CLK stopped",
                           name, held_code, held_done, code, done));
        if (ring_en !== 1'b0 || ring_run !== 1'b0)
            fail($sformatf("%s: ring_en %b ring_run %b with EN low", name, ring_en, ring_run));

        // DONE still high runs the track again, DONE low runs a search
        if (held_done === 1'b1) begin
            next_run = "a track";
            expected = reference_track(held_code);
            cycles = FIRST_STEP_EDGE + STEP_CYCLES * trace.size() + 1;
            next_code = expected[5:0];
            next_armed = 1'b1;
        end else begin
            next_run = "a search";
            expected = reference_code();
            cycles = DONE_CYCLES;
            final_code = expected[5:0];
            final_known = 1'b1;
            next_armed = 1'b0;
        end
        if (expected < 0) begin
            fail($sformatf("%s: a window of the next run at f0 %0.4f MHz is too close to a threshold", name, f0));
            return;
        end

        resume(name, en_first);

        check_finish($sformatf("%s, EN fell %0.4f ns after edge %0d, then %s", name, offset, edge_after, next_run),
                     "EN", expected[5:0], cycles);
        track = 1'b0;
    endtask

    // RST_N falls during a track and rises with LOAD low or high
    task automatic reset_in_track_case(input string phase, input int edge_after, input bit load_after);
        int    expected;
        string name;

        name = $sformatf("RST_N low in track %s, LOAD %0d at the release", phase, load_after);
        hold_code(6'd10);
        ring_f0 = 2.08;
        ring_fixed = 0.0;
        next_code = 6'(reference_track(6'd10));
        next_armed = 1'b1;
        track = 1'b1;
        raise_en();
        wait (edges >= en_edge + edge_after);
        #300;
        rst_n = 1'b0;
        #1;
        check_reset_state(name, code, done, ring_en, ring_run);

        repeat (3) @(negedge clk);
        next_armed = 1'b0;
        if (load_after) begin
            expected = 6'b010110;
            load = 1'b1;
            code_in = expected[5:0];
        end else begin
            expected = reference_code();
        end
        final_code = expected[5:0];
        final_known = 1'b1;
        rst_n = 1'b1;
        release_edge = edges;
        en_edge = edges;

        check_finish(name, "release", expected[5:0], load_after ? LOAD_CYCLES : DONE_CYCLES);
        load = 1'b0;
        track = 1'b0;
    endtask

    // watchdog
    initial begin
        #500_000_000;
        fail("bench did not finish within 500 ms");
        $display("failures = %0d", failures);
        $finish(0);
    end

    initial begin
        int step_edge;

        // reset with CLK stopped from power-up
        #500;
        still_rst_n = 1'b0;
        #1;
        check_reset_state("CLK stopped, RST_N asserted", still_code, still_done, still_ring_en, still_ring_run);
        #1500;
        still_rst_n = 1'b1;
        #1;
        check_reset_state("CLK stopped, RST_N released", still_code, still_done, still_ring_en, still_ring_run);
        #20000;
        check_reset_state("CLK stopped, 20 us after release", still_code, still_done, still_ring_en, still_ring_run);

        // reset with CLK running from power-up
        ring_f0 = search_f0[0];
        clk_on = 1'b1;
        repeat (3) @(posedge clk);
        #200;
        rst_n = 1'b0;
        #1;
        check_reset_state("CLK running, RST_N asserted", code, done, ring_en, ring_run);
        x_watch = 1'b1;
        repeat (3) @(posedge clk);
        #1;
        check_reset_state("CLK running, 3 cycles into RST_N", code, done, ring_en, ring_run);
        @(negedge clk);
        rst_n = 1'b1;
        #1;
        check_reset_state("CLK running, RST_N released", code, done, ring_en, ring_run);
        repeat (10) @(posedge clk);
        #1;
        check_reset_state("CLK running, 10 cycles after release", code, done, ring_en, ring_run);

        // reset of a running search with CLK stopped
        repeat (100) @(posedge clk);
        clk_on = 1'b0;
        #3000;
        rst_n = 1'b0;
        #1;
        check_reset_state("search stopped, RST_N asserted", code, done, ring_en, ring_run);
        #3000;
        rst_n = 1'b1;
        #1;
        check_reset_state("search stopped, RST_N released", code, done, ring_en, ring_run);

        // uninterrupted searches
        for (int i = 0; i < SEARCHES; i++)
            search_case(search_f0[i]);

        // exact counts and saturation
        count_case("count 129 keeps the bit", 496.0, 999.75, 6'b111111);
        count_case("count 130 clears the bit", 496.0, 1007.5, 6'b000000);
        count_case("count 256 saturates", 250.0, 1000.0, 6'b000000);
        count_case("count 320 saturates", 200.0, 1000.0, 6'b000000);
        count_case("count 1280 saturates", 50.0, 1000.0, 6'b000000);

        // abandon in every phase
        for (int order = 0; order < 2; order++) begin
            abort_case("sync", 1, 300.0, order, search_f0[0]);
            abort_case("start-up", 10, 300.0, order, search_f0[1]);
            abort_case("ring preset", FIRST_STEP_EDGE - 1, 300.0, order, search_f0[2]);
            for (int s = 0; s < 6; s++) begin
                step_edge = FIRST_STEP_EDGE + STEP_CYCLES * s;
                abort_case($sformatf("step %0d settle", s + 1), step_edge + 3, 300.0, order,
                           search_f0[(3 * s + 3) % SEARCHES]);
                abort_case($sformatf("step %0d window", s + 1), step_edge + 40, 300.0, order,
                           search_f0[(3 * s + 4) % SEARCHES]);
                abort_case($sformatf("step %0d read", s + 1), step_edge + 73, 300.0, order,
                           search_f0[(3 * s + 5) % SEARCHES]);
            end
            abort_case("last cycle before DONE", DONE_CYCLES - 1, 700.0, order, search_f0[4]);
            abort_case("300 ps before the DONE edge", DONE_CYCLES - 1, clk_period - 0.3, order, search_f0[8]);
        end

        // EN low after DONE
        after_done_case(0.3, search_f0[5]);
        after_done_case(5300.0, search_f0[9]);

        // load
        load_case(6'b000000, 1'b0);
        load_case(6'b111111, 1'b1);
        load_case(6'b010101, 1'b0);
        load_case(6'b101010, 1'b1);
        load_case(6'b011111, 1'b1);
        load_case(6'b100000, 1'b0);

        // tracks after a drift from the searched code
        ring_f0 = 2.198;
        start_search(reference_code());
        wait_done(DONE_LIMIT + 20);
        track_case("track from above", 2.2749, 1'b0);
        track_case("second track", 2.2749, 1'b0);

        ring_f0 = 2.418;
        start_search(reference_code());
        wait_done(DONE_LIMIT + 20);
        track_case("track from below, TRACK low after the decision", 2.3092, 1'b1);

        ring_f0 = 2.015;
        start_search(reference_code());
        wait_done(DONE_LIMIT + 20);
        track_case("track in band at once", 1.9949, 1'b0);

        // tracks from loaded codes
        hold_code(6'd1);
        track_case("saturation at 0", 3.2, 1'b0);
        hold_code(6'd62);
        track_case("saturation at 63", 1.4, 1'b0);
        hold_code(6'd10);
        track_case("fall-back from below", 2.08, 1'b0);
        hold_code(6'd50);
        track_case("fall-back from above", 2.08, 1'b0);
        hold_code(6'b011110);
        track_case("raise across the carry", 1.971, 1'b0);

        // abandon a track in every phase
        for (int order = 0; order < 2; order++) begin
            track_abort_case("sync", 1, 300.0, order, 2.08, 6'd10);
            track_abort_case("decision", 3, 300.0, order, 2.08, 6'd10);
            track_abort_case("start-up", 10, 300.0, order, 2.08, 6'd10);
            track_abort_case("ring preset", FIRST_STEP_EDGE - 1, 300.0, order, 2.08, 6'd10);
            for (int w = 0; w < TRACK_WINDOWS + 6; w++) begin
                step_edge = FIRST_STEP_EDGE + STEP_CYCLES * w;
                track_abort_case($sformatf("window %0d settle", w + 1), step_edge + 3, 300.0, order, 2.08, 6'd10);
                track_abort_case($sformatf("window %0d count", w + 1), step_edge + 40, 300.0, order, 2.08, 6'd10);
                track_abort_case($sformatf("window %0d read", w + 1), step_edge + 73, 300.0, order, 2.08, 6'd10);
            end
            step_edge = FIRST_STEP_EDGE + STEP_CYCLES * 4;
            track_abort_case("last cycle before DONE", step_edge, 700.0, order, 2.2749, 6'd24);
            track_abort_case("300 ps before the DONE edge", step_edge, clk_period - 0.3, order, 2.2749, 6'd24);
            step_edge = FIRST_STEP_EDGE + STEP_CYCLES * 2 - 1;
            track_abort_case("700 ns before the carry", step_edge, 300.0, order, 1.971, 6'b011110);
            track_abort_case("300 ps before the carry", step_edge, clk_period - 0.3, order, 1.971, 6'b011110);
        end

        // RST_N low during a track
        reset_in_track_case("start-up", 10, 1'b0);
        reset_in_track_case("window 2 count", FIRST_STEP_EDGE + STEP_CYCLES + 40, 1'b0);
        reset_in_track_case("window 3 read", FIRST_STEP_EDGE + STEP_CYCLES * 3 - 1, 1'b1);

        if (x_events > 0)
            fail($sformatf("%0d unknown output events after the first reset", x_events));

        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
