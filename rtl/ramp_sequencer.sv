// KENSA ramp sequencer

module ramp_sequencer #(
    parameter int SETTLE_TICKS = 2
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       tx_en,
    input  logic [5:0] target,
    input  logic       range_in,
    input  logic [2:0] prescale,
    output logic [5:0] code,
    output logic [5:0] bias_en,
    output logic       range_hi,
    output logic       active
);

    typedef enum logic [1:0] {IDLE, SETTLE, RUN} state_t;

    logic       reset_meta;
    logic       reset_sync;
    state_t     state;
    logic [1:0] settle_count;
    logic [6:0] tick_count;
    logic [5:0] next_code;
    logic       tx_en_last;
    logic       switching;
    logic       range_pending;

    logic       keyed;
    logic       switch_range;
    logic [7:0] interval;
    logic       step;
    logic       ramp_done;
    logic [5:0] goal;
    logic [5:0] planned;

    // Assert reset at once and release it on the clock
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta <= 1'b0;
            reset_sync <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_sync <= reset_meta;
        end
    end

    // Step once every 2^prescale ticks
    assign interval = 8'd1 << prescale;
    assign step = ({1'b0, tick_count} + 8'd1 >= interval);

    // Aim at the target while keyed, else at zero
    // A rising tx_en decides the range switch on its own edge, so that edge never plans a step
    // up in the range that is being left.
    assign keyed = tx_en && !tx_en_last;
    assign switch_range = keyed ? (range_in != range_hi) : switching;
    assign goal = (tx_en && !switch_range) ? target : 6'd0;
    assign ramp_done = (code == 6'd0) && (next_code == 6'd0);

    // Plan one step beyond the committed next code
    always_comb begin
        if (goal > next_code)
            planned = next_code + 6'd1;
        else if (goal < next_code)
            planned = next_code - 6'd1;
        else
            planned = next_code;
    end

    // Ramp state
    // A code becomes present only after it was the next code for a whole step, so bias_en
    // (present OR next) always reaches a segment one step before its drive starts.
    always_ff @(posedge clk or negedge reset_sync) begin
        if (!reset_sync) begin
            state         <= IDLE;
            settle_count  <= 2'd0;
            tick_count    <= 7'd0;
            code          <= 6'd0;
            next_code     <= 6'd0;
            bias_en       <= 6'd0;
            range_hi      <= 1'b0;
            active        <= 1'b0;
            tx_en_last    <= 1'b0;
            switching     <= 1'b0;
            range_pending <= 1'b0;
        end else begin
            tx_en_last <= tx_en;

            case (state)
                IDLE: begin
                    if (tx_en) begin
                        range_hi     <= range_in;
                        active       <= 1'b1;
                        settle_count <= 2'd0;
                        state        <= SETTLE;
                    end
                end

                SETTLE: begin
                    if (keyed && range_in != range_hi) begin
                        switching     <= 1'b1;
                        range_pending <= range_in;
                    end
                    // Plan the first step as the count ends, so bias_en rises on the settle count
                    if (settle_count == 2'(SETTLE_TICKS - 1)) begin
                        tick_count <= 7'd0;
                        next_code  <= planned;
                        bias_en    <= planned;
                        state      <= RUN;
                    end else begin
                        settle_count <= settle_count + 2'd1;
                    end
                end

                RUN: begin
                    // Take a new range only after a finished ramp-down
                    if (keyed && range_in != range_hi) begin
                        switching     <= 1'b1;
                        range_pending <= range_in;
                    end else if (keyed) begin
                        switching <= 1'b0;
                    end

                    if (ramp_done && (!tx_en || switch_range) && goal == 6'd0) begin
                        if (tx_en && switch_range) begin
                            range_hi     <= keyed ? range_in : range_pending;
                            switching    <= 1'b0;
                            settle_count <= 2'd0;
                            state        <= SETTLE;
                        end else begin
                            active    <= 1'b0;
                            switching <= 1'b0;
                            state     <= IDLE;
                        end
                    end else if (step) begin
                        tick_count <= 7'd0;
                        code       <= next_code;
                        next_code  <= planned;
                        bias_en    <= next_code | planned;
                    end else begin
                        tick_count <= tick_count + 7'd1;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
