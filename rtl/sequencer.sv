// Power-up, clear and peak sequencer of the peak-hold macro, clocked on the 1.2 V rail.
module sequencer #(
    parameter int BIAS_CYCLES   = 30,
    parameter int SETTLE_CYCLES = 10,
    parameter int CLEAR_CYCLES  = 10,
    parameter int BLANK_CYCLES  = 8,
    parameter int ARM_CYCLES    = 3,
    parameter int LOW_CYCLES    = 2,
    parameter int REARM_CYCLES  = 44
) (
    input  logic clk,
    input  logic rst_n,   // asynchronous, active low
    input  logic wake,
    input  logic clear,
    input  logic pf,
    output logic ready,
    output logic peak,
    output logic sleep,
    output logic rst
);

    function automatic int larger(int first, int second);
        return (first > second) ? first : second;
    endfunction

    // A CLEAR taken less than REARM_WAIT cycles after PEAK rose waits in REARM first, so that
    // READY rises again no earlier than REARM_CYCLES after PEAK.
    localparam int REARM_WAIT = larger(REARM_CYCLES - CLEAR_CYCLES - SETTLE_CYCLES - 1, 0);
    localparam int ARMED_AT   = BLANK_CYCLES + ARM_CYCLES - 1;
    localparam int LONGEST    = larger(larger(BIAS_CYCLES, SETTLE_CYCLES),
                                       larger(CLEAR_CYCLES, larger(ARMED_AT, REARM_WAIT) + 1));
    localparam int COUNT_BITS = $clog2(LONGEST);
    localparam int PF_STAGES  = larger(ARM_CYCLES, LOW_CYCLES);

    // Codes picked for the smallest gate netlist. Bit 2 is set in the awake states that keep
    // reset closed.
    typedef enum logic [2:0] {
        SLEEP  = 3'd0,
        ARMED  = 3'd1,   // pf was high long enough, waiting for it to fall
        FLAG   = 3'd2,   // PEAK up
        READY  = 3'd3,   // blanking, then waiting for pf high
        BIAS   = 3'd4,
        REARM  = 3'd5,   // CLEAR taken too soon after PEAK
        SETTLE = 3'd6,
        CLEAR  = 3'd7
    } state_t;

    state_t                state, next_state;
    logic [COUNT_BITS-1:0] count, next_count;
    logic [1:0]            wake_sync;
    logic [2:0]            clear_sync;   // third stage keeps the last value for the edge
    logic [PF_STAGES:0]    pf_sync;      // stages past the second keep the last values for the runs
    logic [COUNT_BITS-1:0] length;
    logic                  awake, clear_rise, pf_high, pf_armed, pf_fallen, expired, next_ready;

    // INPUT SYNCHRONISERS
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            wake_sync  <= '0;
            clear_sync <= '0;
            pf_sync    <= '0;
        end else begin
            wake_sync  <= {wake_sync[0], wake};
            clear_sync <= {clear_sync[1:0], clear};
            pf_sync    <= {pf_sync[PF_STAGES-1:0], pf};
        end
    end

    assign awake      = wake_sync[1];
    assign clear_rise = clear_sync[1] & ~clear_sync[2];
    assign pf_high    = pf_sync[1];
    assign pf_armed   = &pf_sync[ARM_CYCLES:1];
    assign pf_fallen  = ~|pf_sync[LOW_CYCLES:1];

    // NEXT STATE
    // A CLEAR edge is acted on in READY, ARMED and FLAG only. An edge seen in any other state
    // is dropped, so CLEAR must rise while READY is high.
    always_comb begin
        next_state = state;
        if (!awake) begin
            next_state = SLEEP;
        end else begin
            case (state)
                SLEEP:   next_state = BIAS;
                BIAS:    if (expired) next_state = SETTLE;
                SETTLE:  if (expired) next_state = READY;
                READY:   if (clear_rise) next_state = CLEAR;
                         else if (pf_armed && expired) next_state = ARMED;
                ARMED:   if (clear_rise && expired) next_state = CLEAR;
                         else if (clear_rise) next_state = REARM;
                         else if (pf_fallen) next_state = FLAG;
                FLAG:    if (clear_rise && expired) next_state = CLEAR;
                         else if (clear_rise) next_state = REARM;
                         else if (pf_high) next_state = ARMED;
                REARM:   if (expired) next_state = CLEAR;
                CLEAR:   if (expired) next_state = SETTLE;
                default: next_state = SLEEP;
            endcase
        end
    end

    // COUNTER
    // Each state loads its length on entry and counts down to zero, where it stays. FLAG loads
    // REARM_WAIT, and ARMED and REARM go on counting it down, so a CLEAR can tell how long ago
    // PEAK rose. ARMED entered from READY loads zero, because no PEAK is then pending.
    // READY expires when the last ARM_CYCLES samples of pf all lie past the blanking, so a
    // pulse that rose inside the blanking is counted from its end.
    always_comb begin
        case (next_state)
            BIAS:    length = COUNT_BITS'(BIAS_CYCLES - 1);
            SETTLE:  length = COUNT_BITS'(SETTLE_CYCLES - 1);
            CLEAR:   length = COUNT_BITS'(CLEAR_CYCLES - 1);
            READY:   length = COUNT_BITS'(ARMED_AT);
            FLAG:    length = COUNT_BITS'(REARM_WAIT);
            default: length = '0;
        endcase
    end

    assign expired = (count == '0);

    always_comb begin
        if (next_state == state || next_state == REARM || (state == FLAG && next_state == ARMED))
            next_count = expired ? count : count - 1'b1;
        else
            next_count = length;
    end

    assign next_ready = (next_state == READY) || (next_state == ARMED) || (next_state == FLAG);

    // STATE AND OUTPUT REGISTERS
    // Outputs are decoded from next_state and registered, so they change on the state's own
    // edge and never glitch into the level shifters. Reset opens on the edge that raises READY.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= SLEEP;
            count <= '0;
            sleep <= 1'b1;
            rst   <= 1'b1;
            ready <= 1'b0;
            peak  <= 1'b0;
        end else begin
            state <= next_state;
            count <= next_count;
            sleep <= (next_state == SLEEP);
            rst   <= !next_ready;
            ready <= next_ready;
            peak  <= (next_state == FLAG);
        end
    end

endmodule
