`timescale 1ns/1ps

module reset_tb;

    localparam int PERIOD       = 50;   // 20 MHz
    localparam int QUIET_CYCLES = 60;
    localparam int BUSY_CYCLES  = 400;

    // Every input starts unknown, as it would before the rails settle.
    logic clk, rst_n, wake, clear, pf;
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

    // CHECKING
    string step = "start";
    int    checks, unknowns;

    task automatic check_known;
        checks++;
        if ((^{ready, peak, sleep, rst}) === 1'bx) begin
            unknowns++;
            $display("unknown at %0d ns, step %s: ready %b peak %b sleep %b rst %b",
                     $time, step, ready, peak, sleep, rst);
        end
    endtask

    // Once reset has been asserted, the outputs are checked on both clock edges.
    logic armed = 1'b0;

    always @(clk) if (armed) #1 check_known();

    // RANDOM SOURCE
    logic [31:0] random_state = 32'h0ddb_a11e;

    function automatic int roll(int range);
        random_state ^= random_state << 13;
        random_state ^= random_state >> 17;
        random_state ^= random_state << 5;
        return random_state % range;
    endfunction

    task automatic toggle_inputs(int count);
        repeat (count) begin
            @(negedge clk);
            if (wake ? roll(200) == 0 : roll(6) == 0) wake = ~wake;
            if (roll(5) == 0) clear = ~clear;
            if (roll(4) == 0) pf = ~pf;
        end
    endtask

    // STEPS
    initial begin
        #19;
        if ((^{ready, peak, sleep, rst}) !== 1'bx)
            $fatal(1, "outputs are known before reset, so the test would prove nothing");

        #1;
        step = "reset with unknown inputs";
        rst_n = 1'b0;
        armed = 1'b1;
        #1;
        check_known();

        #4;
        clk = 1'b0;
        fork
            forever #(PERIOD / 2) clk = ~clk;
        join_none
        repeat (4) @(negedge clk);

        wake  = 1'b0;
        clear = 1'b0;
        pf    = 1'b0;
        repeat (3) @(negedge clk);

        step = "released, inputs low";
        #10;
        rst_n = 1'b1;
        #1;
        check_known();
        repeat (QUIET_CYCLES) @(negedge clk);

        step = "inputs toggling";
        toggle_inputs(BUSY_CYCLES);

        step = "reset with inputs toggling";
        #7;
        rst_n = 1'b0;
        #1;
        check_known();
        toggle_inputs(5);

        step = "released, inputs toggling";
        #12;
        rst_n = 1'b1;
        toggle_inputs(BUSY_CYCLES);

        $display("summary: %0d checks, %0d unknowns", checks, unknowns);
        $finish(0);
    end

endmodule
