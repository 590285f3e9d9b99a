// Lock and loss-of-lock detector

module lock_detect (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic [7:0] div_count,
    input  logic       wide,
    output logic       clear,
    output logic       locked
);

    localparam logic [7:0] WINDOW_COUNT = 8'd32;
    localparam logic [8:0] PAIR_COUNT   = 9'd64;
    localparam logic [7:0] FLAG_LIMIT   = 8'd128;

    typedef enum logic [1:0] {
        HUNT,
        HELD,
        DROPPED
    } lock_state_t;

    lock_state_t state;
    logic        flag;
    logic        rise_toggle;
    logic        fall_toggle;
    logic [4:0]  phase;
    logic [7:0]  window_start;
    logic [7:0]  count;
    logic [7:0]  last_count;
    logic        flagged;
    logic        window_flagged;
    logic        window_end;
    logic        good_window;
    logic        good_before;
    logic        count_miss;
    logic        pair_miss;
    logic [7:0]  flag_level;

    // Sample the lock window's flag on the falling edge
    sync_cell #(.FALLING(1'b1)) u_wide_sync (
        .clk  (clk),
        .rst_n(rst_n),
        .d    (wide),
        .q    (flag)
    );

    // Pulse clear from the falling edge to the next rising edge
    // Two toggles and an XOR give a clean pulse in the low half, after the flag has been sampled and
    // away from the phase detector's activity at the rising edge.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) rise_toggle <= 1'b0;
        else        rise_toggle <= fall_toggle;
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) fall_toggle <= 1'b0;
        else        fall_toggle <= ~rise_toggle;
    end

    assign clear = rise_toggle ^ fall_toggle;

    // Judge each window of 32 cycles
    assign window_end     = (phase == 5'd31);
    assign count          = div_count - window_start;
    assign window_flagged = flagged | flag;
    assign good_window    = (count == WINDOW_COUNT) && !window_flagged;
    assign count_miss     = (count > WINDOW_COUNT + 8'd1) || (count < WINDOW_COUNT - 8'd1);
    assign pair_miss      = ({1'b0, count} + {1'b0, last_count}) != PAIR_COUNT;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= HUNT;
            phase        <= '0;
            window_start <= '0;
            last_count   <= '0;
            flagged      <= 1'b0;
            good_before  <= 1'b0;
            flag_level   <= '0;
            locked       <= 1'b0;
        end else if (!enable) begin
            state        <= HUNT;
            phase        <= '0;
            window_start <= div_count;
            last_count   <= '0;
            flagged      <= 1'b0;
            good_before  <= 1'b0;
            flag_level   <= '0;
            locked       <= 1'b0;
        end else begin
            phase   <= phase + 1'b1;
            flagged <= window_end ? 1'b0 : window_flagged;

            // Close the window
            if (window_end) begin
                window_start <= div_count;
                last_count   <= count;
                good_before  <= good_window;
            end

            case (state)
                HUNT: begin
                    if (window_end && good_window && good_before) begin
                        state  <= HELD;
                        locked <= 1'b1;
                    end
                end

                // Let a brief excursion of the flag ride through and catch a slipping loop
                // The level climbs in every cycle with the flag set and falls in every cycle without it.
                HELD: begin
                    if (flag && flag_level == FLAG_LIMIT) begin
                        state  <= DROPPED;
                        locked <= 1'b0;
                    end else if (flag) begin
                        flag_level <= flag_level + 1'b1;
                    end else if (flag_level != '0) begin
                        flag_level <= flag_level - 1'b1;
                    end

                    if (window_end && (count_miss || pair_miss)) begin
                        state  <= DROPPED;
                        locked <= 1'b0;
                    end
                end

                default: locked <= 1'b0;
            endcase
        end
    end

endmodule
