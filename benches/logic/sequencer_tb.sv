`timescale 1ns/1ps

module sequencer_tb;

    localparam int  PERIOD        = 50;     // 20 MHz
    localparam real CHECK_AT      = 40.5;   // ns after the edge, off the whole-ns times at which inputs change
    localparam int  BIAS_CYCLES   = 30;
    localparam int  SETTLE_CYCLES = 10;
    localparam int  CLEAR_CYCLES  = 10;
    localparam int  BLANK_CYCLES  = 8;
    localparam int  ARM_CYCLES    = 3;
    localparam int  LOW_CYCLES    = 2;
    localparam int  REARM_CYCLES  = 44;
    localparam int  SYNC_CYCLES   = 2;
    localparam int  WAKE_CYCLES   = SYNC_CYCLES + 1 + BIAS_CYCLES + SETTLE_CYCLES;
    localparam int  RANDOM_CYCLES = 4000;
    parameter  int  CYCLE_LIMIT   = 60000;

    logic clk   = 1'b0;
    logic rst_n = 1'b0;
    logic wake  = 1'b0;
    logic clear = 1'b0;
    logic pf    = 1'b0;
    wire  ready, peak, sleep, rst;

    sequencer dut (
        .clk   (clk),
        .rst_n (rst_n),
        .wake  (wake),
        .clear (clear),
        .pf    (pf),
        .ready (ready),
        .peak  (peak),
        .sleep (sleep),
        .rst   (rst)
    );

    always #(PERIOD / 2) clk = ~clk;

    // REFERENCE MODEL
    // The counted phases load their length on entry and count down, unlike the RTL's up-counter.
    // The wait for REARM_CYCLES after PEAK is taken at the end of SETTLE here, where the RTL
    // waits in a state of its own before CLEAR. The outputs are the same in both.
    typedef enum int {SLEEP, BIAS, SETTLE, READY, CLEAR} phase_t;

    phase_t phase;
    int     left;                      // cycles still to run in a counted phase
    int     blank_left;                // READY cycles still blanked
    int     high_run, low_run;         // synchronised pf cycles in a row at each level
    int     rearm_left;                // cycles before reset may open again after PEAK
    logic   armed;
    logic   wake_first, wake_seen;
    logic   clear_first, clear_seen, clear_before;
    logic   pf_first, pf_seen;
    logic   want_ready, want_peak, want_sleep, want_rst;

    function automatic int length(phase_t next);
        case (next)
            BIAS:   return BIAS_CYCLES;
            SETTLE: return SETTLE_CYCLES;
            CLEAR:  return CLEAR_CYCLES;
            default: return 0;
        endcase
    endfunction

    task automatic enter(phase_t next);
        phase      <= next;
        left       <= length(next);
        blank_left <= BLANK_CYCLES;
        high_run   <= 0;
        armed      <= 1'b0;
        want_sleep <= (next == SLEEP);
        want_ready <= (next == READY);
        want_rst   <= (next != READY);
        want_peak  <= 1'b0;
        if (next == SLEEP) rearm_left <= 0;
    endtask

    // PEAK rule in READY, on this cycle's synchronised pf
    task automatic watch;
        if (blank_left > 0) begin
            blank_left <= blank_left - 1;
        end else if (!armed) begin
            high_run <= pf_seen ? high_run + 1 : 0;
            if (pf_seen && high_run + 1 >= ARM_CYCLES) armed <= 1'b1;
        end else if (want_peak) begin
            if (pf_seen) want_peak <= 1'b0;
        end else if (!pf_seen && low_run + 1 >= LOW_CYCLES) begin
            want_peak  <= 1'b1;
            rearm_left <= REARM_CYCLES;
        end
    endtask

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            wake_first   <= 1'b0;
            wake_seen    <= 1'b0;
            clear_first  <= 1'b0;
            clear_seen   <= 1'b0;
            clear_before <= 1'b0;
            pf_first     <= 1'b0;
            pf_seen      <= 1'b0;
            low_run      <= 0;
            enter(SLEEP);
        end else begin
            wake_first   <= wake;
            wake_seen    <= wake_first;
            clear_first  <= clear;
            clear_seen   <= clear_first;
            clear_before <= clear_seen;
            pf_first     <= pf;
            pf_seen      <= pf_first;
            low_run      <= pf_seen ? 0 : low_run + 1;
            if (rearm_left > 0) rearm_left <= rearm_left - 1;

            if (!wake_seen) begin
                enter(SLEEP);
            end else begin
                case (phase)
                    SLEEP:  enter(BIAS);
                    BIAS:   if (left == 1) enter(SETTLE); else left <= left - 1;
                    SETTLE: if (left > 1) left <= left - 1; else if (rearm_left <= 1) enter(READY);
                    READY:  if (clear_seen && !clear_before) enter(CLEAR); else watch();
                    CLEAR:  if (left == 1) enter(SETTLE); else left <= left - 1;
                endcase
            end
        end
    end

    // CHECKING
    string case_name = "start";
    int    checks, failures;
    int    case_checks, case_failures;
    int    cycles;

    task automatic miss(string expected, string got);
        failures++;
        case_failures++;
        $display("mismatch at %0d ns, case %s, state %s: expected %s, got %s",
                 $time, case_name, phase.name(), expected, got);
    endtask

    task automatic compare;
        checks++;
        case_checks++;
        if ({ready, peak, sleep, rst} !== {want_ready, want_peak, want_sleep, want_rst})
            miss($sformatf("ready %b peak %b sleep %b rst %b", want_ready, want_peak, want_sleep, want_rst),
                 $sformatf("ready %b peak %b sleep %b rst %b", ready, peak, sleep, rst));
    endtask

    task automatic expect_count(string what, int expected, int got);
        checks++;
        case_checks++;
        if (got != expected)
            miss($sformatf("%s %0d", what, expected), $sformatf("%0d", got));
    endtask

    always @(posedge clk) begin
        #(CHECK_AT);
        compare();
    end

    always @(posedge clk) begin
        cycles++;
        if (cycles > CYCLE_LIMIT)
            $fatal(1, "cycle limit of %0d reached in case %s", CYCLE_LIMIT, case_name);
    end

    task automatic begin_case(string name);
        case_name     = name;
        case_checks   = 0;
        case_failures = 0;
    endtask

    task automatic end_case;
        $display("case %s: %0d checks, %0d failures", case_name, case_checks, case_failures);
    endtask

    // STIMULUS HELPERS
    // Synchronous inputs change on the falling edge. RST_N changes at an offset after the
    // rising edge, and the outputs are compared 1 ns after it falls.
    task automatic idle(int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic assert_reset(int offset);
        @(posedge clk);
        #(offset);
        rst_n = 1'b0;
        #1;
        compare();
    endtask

    task automatic release_reset(int offset);
        @(posedge clk);
        #(offset);
        rst_n = 1'b1;
    endtask

    task automatic restart;
        wake  = 1'b0;
        clear = 1'b0;
        pf    = 1'b0;
        assert_reset(10);
        release_reset(30);
        @(negedge clk);
    endtask

    // Count rising edges until ready or peak reaches the level, looking 1 ns after each edge.
    typedef enum int {READY_PIN, PEAK_PIN} pin_t;

    task automatic edges_until(pin_t pin, logic level, int limit, output int edges);
        edges = 0;
        while (edges < limit) begin
            @(posedge clk);
            #1;
            edges++;
            if (((pin == PEAK_PIN) ? peak : ready) === level) return;
        end
    endtask

    task automatic edges_until_ready(logic level, int limit, output int edges);
        edges_until(READY_PIN, level, limit, edges);
    endtask

    // pf high for the given number of rising edges, from a falling edge
    task automatic pulse(int cycles);
        pf = 1'b1;
        idle(cycles);
        pf = 1'b0;
    endtask

    // Output edges are timed against a falling edge, where the stimulus changes.
    time peak_rose, peak_fell, ready_rose;
    int  peak_rises;

    always @(posedge peak) begin
        peak_rises++;
        peak_rose = $time;
    end

    always @(negedge peak) peak_fell = $time;
    always @(posedge ready) ready_rose = $time;

    function automatic int edges_from(time start, time at);
        return int'((at - start + PERIOD / 2) / PERIOD);
    endfunction

    // A pulse long enough to be flagged, and the wait until PEAK is up
    task automatic pulse_to_peak;
        int edges;
        idle(BLANK_CYCLES + 4);
        pulse(ARM_CYCLES + 7);
        edges_until(PEAK_PIN, 1'b1, 2 * (SYNC_CYCLES + LOW_CYCLES), edges);
        expect_count("cycles from pf low to PEAK", SYNC_CYCLES + LOW_CYCLES, edges);
        @(negedge clk);
    endtask

    task automatic wake_to_ready;
        int edges;
        wake = 1'b1;
        edges_until_ready(1'b1, 2 * WAKE_CYCLES, edges);
        expect_count("cycles from WAKE to READY", WAKE_CYCLES, edges);
        @(negedge clk);
    endtask

    // RANDOM SOURCE
    logic [31:0] random_state = 32'h5eed_c0de;

    function automatic int roll(int range);
        random_state ^= random_state << 13;
        random_state ^= random_state >> 17;
        random_state ^= random_state << 5;
        return random_state % range;
    endfunction

    // CASES
    int     phase_hits[5];                 // indexed by phase
    int     ready_falls;
    int     offsets[3] = '{3, 25, 47};     // just after the edge, at the falling edge, just before the edge

    always @(negedge ready) ready_falls++;

    function automatic int larger(int first, int second);
        return (first > second) ? first : second;
    endfunction

    function automatic int hits(phase_t which);
        return phase_hits[which];
    endfunction

    task automatic clear_hits;
        foreach (phase_hits[index]) phase_hits[index] = 0;
    endtask

    initial begin
        int   edges, falls, rises;
        time  start, ended;
        logic flagged;

        #(PERIOD / 2 + 5);
        rst_n = 1'b1;
        @(negedge clk);

        // PLAIN WAKE-UP
        begin_case("wake_up");
        wake_to_ready();
        idle(20);
        expect_count("READY after 20 more cycles", 1, ready);
        end_case();

        // WAKE WITHDRAWN
        // The phase is taken when the synchronised WAKE is first low, so every cycle of BIAS and
        // SETTLE is hit once.
        begin_case("wake_withdrawn");
        clear_hits();
        for (int hold = 0; hold <= WAKE_CYCLES + 4; hold++) begin
            restart();
            wake = (hold > 0);
            idle(hold);
            wake = 1'b0;
            idle(2);
            phase_hits[phase]++;
            idle(4);
            expect_count("sleep after WAKE low", 1, sleep);
        end
        expect_count("withdrawals in SLEEP", 1, hits(SLEEP));
        expect_count("withdrawals in BIAS", BIAS_CYCLES, hits(BIAS));
        expect_count("withdrawals in SETTLE", SETTLE_CYCLES, hits(SETTLE));
        expect_count("withdrawals in READY", 7, hits(READY));
        end_case();

        begin_case("wake_withdrawn_in_clear");
        clear_hits();
        for (int hold = 1; hold <= CLEAR_CYCLES + SETTLE_CYCLES + 2; hold++) begin
            restart();
            wake_to_ready();
            clear = 1'b1;
            idle(hold);
            wake = 1'b0;
            idle(2);
            phase_hits[phase]++;
            idle(4);
            clear = 1'b0;
            expect_count("sleep after WAKE low", 1, sleep);
        end
        expect_count("withdrawals in CLEAR", CLEAR_CYCLES, hits(CLEAR));
        expect_count("withdrawals in SETTLE", SETTLE_CYCLES, hits(SETTLE));
        expect_count("withdrawals in READY", 2, hits(READY));
        end_case();

        // CLEAR AND READY HANDSHAKE
        begin_case("clear_handshake");
        restart();
        wake_to_ready();
        for (int round = 0; round < 3; round++) begin
            idle(1 + 7 * round);
            clear = 1'b1;
            edges_until_ready(1'b0, 10, edges);
            expect_count("cycles from CLEAR to READY low", 3, edges);
            expect_count("rst with READY low", 1, rst);
            @(negedge clk);
            clear = 1'b0;
            edges_until_ready(1'b1, 4 * (CLEAR_CYCLES + SETTLE_CYCLES), edges);
            expect_count("cycles from READY low to READY high", CLEAR_CYCLES + SETTLE_CYCLES, edges);
            @(negedge clk);
        end
        end_case();

        // CLEAR HELD FOR 100 CYCLES
        begin_case("clear_held");
        restart();
        wake_to_ready();
        falls = ready_falls;
        clear = 1'b1;
        idle(100);
        clear = 1'b0;
        idle(10);
        expect_count("READY falls with CLEAR held", 1, ready_falls - falls);
        expect_count("READY after CLEAR held", 1, ready);
        end_case();

        // CLEAR EDGES OUTSIDE READY
        // A CLEAR raised n cycles after WAKE is acted on only from n = WAKE_CYCLES - 2 on, so
        // every earlier edge must be dropped, whether CLEAR is a pulse or is still high in READY.
        begin_case("clear_outside_ready");
        for (int at = 0; at < WAKE_CYCLES - 2; at++) begin
            for (int held = 0; held < 2; held++) begin
                restart();
                falls = ready_falls;
                wake = 1'b1;
                idle(at);
                clear = 1'b1;
                idle(held ? WAKE_CYCLES - at + 5 : 1);
                clear = 1'b0;
                idle(WAKE_CYCLES - at + 15);
                expect_count("READY falls", 0, ready_falls - falls);
                expect_count("READY", 1, ready);
            end
        end

        // A second edge in CLEAR or SETTLE, n cycles after READY fell, is dropped up to n = 17.
        for (int gap = 1; gap <= CLEAR_CYCLES + SETTLE_CYCLES - 3; gap++) begin
            restart();
            wake_to_ready();
            clear = 1'b1;
            edges_until_ready(1'b0, 10, edges);
            falls = ready_falls;
            @(negedge clk);
            clear = 1'b0;
            idle(gap);
            clear = 1'b1;
            @(negedge clk);
            clear = 1'b0;
            idle(CLEAR_CYCLES + SETTLE_CYCLES + 20);
            expect_count("READY falls after a second edge", 0, ready_falls - falls);
            expect_count("READY", 1, ready);
        end
        end_case();

        // RESET IN EVERY STATE
        // CLEAR is raised 46 cycles after WAKE, so the sweep runs through CLEAR and the SETTLE
        // after it. Each offset hits SLEEP twice and READY eight times (six before CLEAR, two after).
        begin_case("reset_in_every_state");
        clear_hits();
        foreach (offsets[index]) begin
            for (int at = 0; at <= WAKE_CYCLES + 3 + CLEAR_CYCLES + SETTLE_CYCLES + 3; at++) begin
                restart();
                wake = 1'b1;
                if (at > WAKE_CYCLES + 3) begin
                    idle(WAKE_CYCLES + 3);
                    clear = 1'b1;
                    idle(at - WAKE_CYCLES - 3);
                end else begin
                    idle(at);
                end
                @(posedge clk);
                #(offsets[index]);
                phase_hits[phase]++;
                rst_n = 1'b0;
                #1;
                compare();
                expect_count("sleep in reset", 1, sleep);
                idle(1 + at % 3);
                release_reset(20);
                clear = 1'b0;
                idle(5);
            end
        end
        expect_count("resets in SLEEP", 3 * 2, hits(SLEEP));
        expect_count("resets in BIAS", 3 * BIAS_CYCLES, hits(BIAS));
        expect_count("resets in SETTLE", 6 * SETTLE_CYCLES, hits(SETTLE));
        expect_count("resets in READY", 3 * 8, hits(READY));
        expect_count("resets in CLEAR", 3 * CLEAR_CYCLES, hits(CLEAR));
        end_case();

        // PEAK AFTER A PULSE
        begin_case("pulse");
        restart();
        wake_to_ready();
        rises = peak_rises;
        pulse_to_peak();
        idle(REARM_CYCLES);
        expect_count("PEAK rises", 1, peak_rises - rises);
        expect_count("PEAK held", 1, peak);
        expect_count("READY with PEAK", 1, ready);
        end_case();

        // NO PULSE, SHORT PULSES
        // A pf high for fewer than ARM_CYCLES synchronised cycles is no pulse.
        begin_case("no_pulse");
        restart();
        wake_to_ready();
        rises = peak_rises;
        idle(10 * REARM_CYCLES);
        expect_count("PEAK rises without pf", 0, peak_rises - rises);
        for (int high = 1; high <= ARM_CYCLES; high++) begin
            restart();
            wake_to_ready();
            rises = peak_rises;
            idle(BLANK_CYCLES + 4);
            pulse(high);
            idle(REARM_CYCLES);
            expect_count($sformatf("PEAK rises after %0d cycles of pf", high), high >= ARM_CYCLES,
                         peak_rises - rises);
        end
        end_case();

        // PULSE AT THE END OF THE BLANKING
        // pf rises just after READY and only its cycles past the blanking count, so it is
        // flagged from a length of BLANK_CYCLES + ARM_CYCLES - SYNC_CYCLES on.
        begin_case("blanking_end");
        for (int high = 1; high <= BLANK_CYCLES + ARM_CYCLES + 4; high++) begin
            restart();
            wake_to_ready();
            rises = peak_rises;
            pulse(high);
            start = $time;
            idle(REARM_CYCLES);
            flagged = (high >= BLANK_CYCLES + ARM_CYCLES - SYNC_CYCLES);
            expect_count($sformatf("PEAK rises after %0d cycles of pf", high), flagged, peak_rises - rises);
            if (flagged)
                expect_count("cycles from pf low to PEAK", SYNC_CYCLES + LOW_CYCLES, edges_from(start, peak_rose));
        end
        end_case();

        // PILE-UP
        // A second pf high while PEAK is up drops PEAK however short it is, and PEAK rises
        // again on the usual low run.
        begin_case("pile_up");
        for (int high = 1; high <= ARM_CYCLES + 2; high++) begin
            restart();
            wake_to_ready();
            pulse_to_peak();
            idle(3);
            rises = peak_rises;
            start = $time;
            pulse(high);
            ended = $time;
            idle(REARM_CYCLES);
            expect_count("cycles from pf high to PEAK low", SYNC_CYCLES + 1, edges_from(start, peak_fell));
            expect_count("cycles from pf low to PEAK high", SYNC_CYCLES + LOW_CYCLES, edges_from(ended, peak_rose));
            expect_count("PEAK rises after the second pulse", 1, peak_rises - rises);
        end
        end_case();

        // CLEAR SOON AFTER PEAK
        // CLEAR raised n cycles after PEAK: READY rises again on the later of the plain
        // handshake and REARM_CYCLES after PEAK.
        begin_case("clear_after_peak");
        for (int gap = 0; gap <= REARM_CYCLES - CLEAR_CYCLES - SETTLE_CYCLES + 2; gap++) begin
            restart();
            wake_to_ready();
            pulse_to_peak();
            falls = ready_falls;
            idle(gap);
            clear = 1'b1;
            edges_until_ready(1'b0, 10, edges);
            @(negedge clk);
            clear = 1'b0;
            edges_until_ready(1'b1, 2 * REARM_CYCLES, edges);
            expect_count("READY falls", 1, ready_falls - falls);
            expect_count("cycles from PEAK to READY",
                         larger(REARM_CYCLES, gap + SYNC_CYCLES + 1 + CLEAR_CYCLES + SETTLE_CYCLES),
                         (ready_rose - peak_rose) / PERIOD);
            @(negedge clk);
        end

        // CLEAR during a pile-up counts from the last rise of PEAK.
        restart();
        wake_to_ready();
        pulse_to_peak();
        idle(2);
        pf = 1'b1;
        idle(4);
        clear = 1'b1;
        edges_until_ready(1'b0, 10, edges);
        @(negedge clk);
        clear = 1'b0;
        pf    = 1'b0;
        edges_until_ready(1'b1, 2 * REARM_CYCLES, edges);
        expect_count("cycles from PEAK to READY in a pile-up", REARM_CYCLES, (ready_rose - peak_rose) / PERIOD);
        end_case();

        // WAKE LOW AND RESET WITH PEAK UP
        // WAKE low drops PEAK with SLEEP. The wake-up count that follows is not stretched.
        begin_case("wake_low_in_peak");
        restart();
        wake_to_ready();
        pulse_to_peak();
        start = $time;
        wake = 1'b0;
        idle(SYNC_CYCLES + 2);
        expect_count("cycles from WAKE low to PEAK low", SYNC_CYCLES + 1, edges_from(start, peak_fell));
        expect_count("sleep after WAKE low", 1, sleep);
        wake_to_ready();
        end_case();

        begin_case("reset_in_peak");
        foreach (offsets[index]) begin
            restart();
            wake_to_ready();
            pulse_to_peak();
            idle(index);
            assert_reset(offsets[index]);
            expect_count("PEAK in reset", 0, peak);
            release_reset(20);
            idle(2);
            expect_count("PEAK after reset", 0, peak);
        end
        end_case();

        // RANDOM SEQUENCES
        begin_case("random");
        clear_hits();
        restart();
        rises = peak_rises;
        repeat (RANDOM_CYCLES) begin
            @(posedge clk);
            #(3 + roll(PERIOD - 6));
            phase_hits[phase]++;
            if (wake) begin
                if (roll(300) == 0) wake = 1'b0;
            end else if (roll(10) == 0) begin
                wake = 1'b1;
            end
            if (roll(8) == 0) clear = ~clear;
            if (roll(5) == 0) pf = ~pf;
            if (rst_n) begin
                if (roll(1000) == 0) begin
                    rst_n = 1'b0;
                    #1;
                    compare();
                end
            end else if (roll(3) == 0) begin
                rst_n = 1'b1;
            end
        end
        for (phase_t which = SLEEP; which <= CLEAR; which = phase_t'(which + 1)) begin
            $display("case random: %0d cycles in %s", hits(which), which.name());
            expect_count($sformatf("visits to %s", which.name()), 1, hits(which) > 0);
        end
        $display("case random: %0d PEAK rises", peak_rises - rises);
        expect_count("PEAK rises", 1, peak_rises - rises > 0);
        end_case();

        $display("summary: %0d checks, %0d failures", checks, failures);
        $finish(0);
    end

endmodule
