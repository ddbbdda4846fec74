// Power-up and clear sequencer of the peak-hold macro, clocked on the 1.2 V rail.
module sequencer #(
    parameter int BIAS_CYCLES   = 30,
    parameter int SETTLE_CYCLES = 10,
    parameter int CLEAR_CYCLES  = 10
) (
    input  logic clk,
    input  logic rst_n,   // asynchronous, active low
    input  logic wake,
    input  logic clear,
    output logic ready,
    output logic sleep,
    output logic rst
);

    localparam int LONGEST    = (BIAS_CYCLES > SETTLE_CYCLES)
                              ? ((BIAS_CYCLES > CLEAR_CYCLES) ? BIAS_CYCLES : CLEAR_CYCLES)
                              : ((SETTLE_CYCLES > CLEAR_CYCLES) ? SETTLE_CYCLES : CLEAR_CYCLES);
    localparam int COUNT_BITS = $clog2(LONGEST);

    typedef enum logic [2:0] {
        SLEEP,
        BIAS,
        SETTLE,
        READY,
        CLEAR
    } state_t;

    state_t                state, next_state;
    logic [COUNT_BITS-1:0] count, next_count;
    logic [1:0]            wake_sync;
    logic [2:0]            clear_sync;   // third stage keeps the last value for the edge
    logic                  awake, clear_rise;

    // INPUT SYNCHRONISERS
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            wake_sync  <= '0;
            clear_sync <= '0;
        end else begin
            wake_sync  <= {wake_sync[0], wake};
            clear_sync <= {clear_sync[1:0], clear};
        end
    end

    assign awake      = wake_sync[1];
    assign clear_rise = clear_sync[1] & ~clear_sync[2];

    // NEXT STATE
    // A CLEAR edge is acted on in READY only. An edge seen in any other state is dropped,
    // so CLEAR must rise while READY is high.
    always_comb begin
        next_state = state;
        if (!awake) begin
            next_state = SLEEP;
        end else begin
            case (state)
                SLEEP:   next_state = BIAS;
                BIAS:    if (count == COUNT_BITS'(BIAS_CYCLES - 1)) next_state = SETTLE;
                SETTLE:  if (count == COUNT_BITS'(SETTLE_CYCLES - 1)) next_state = READY;
                READY:   if (clear_rise) next_state = CLEAR;
                CLEAR:   if (count == COUNT_BITS'(CLEAR_CYCLES - 1)) next_state = SETTLE;
                default: next_state = SLEEP;
            endcase
        end

        if (next_state == state && (state == BIAS || state == SETTLE || state == CLEAR)) begin
            next_count = count + 1'b1;
        end else begin
            next_count = '0;
        end
    end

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
        end else begin
            state <= next_state;
            count <= next_count;
            sleep <= (next_state == SLEEP);
            rst   <= (next_state != READY);
            ready <= (next_state == READY);
        end
    end

endmodule
