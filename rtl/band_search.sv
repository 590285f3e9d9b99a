// Binary band search

module band_search (
    input  logic       clk,
    input  logic       por_rst_n,
    input  logic       rst_n,
    input  logic       run,
    input  logic       override,
    input  logic [6:0] override_code,
    input  logic [7:0] div_count,
    output logic [6:0] band,
    output logic       done
);

    localparam logic [7:0] TARGET_COUNT = 8'd32;

    // Time each count
    // The count reaches this domain two cycles late, so the window opens at cycle 4 and closes at
    // cycle 36 to count 32 cycles after 2 cycles of settling.
    localparam logic [5:0] OPEN_CYCLE = 6'd3;
    localparam logic [5:0] STEP_CYCLES = 6'd35;

    typedef enum logic [2:0] {
        IDLE,
        TRIAL,
        KEPT,
        NEIGHBOUR,
        FINISHED
    } search_state_t;

    search_state_t state;
    logic [6:0]    code;
    logic [6:0]    trial_bit;
    logic [5:0]    cycle;
    logic [7:0]    window_start;
    logic [7:0]    count;
    logic [7:0]    kept_count;
    logic [7:0]    kept_error;
    logic [7:0]    neighbour_error;
    logic          step_end;

    assign count    = div_count - window_start;
    assign step_end = (cycle == STEP_CYCLES);

    // Measure the distance of a count from the target
    function automatic logic [7:0] distance(input logic [7:0] value);
        return (value >= TARGET_COUNT) ? value - TARGET_COUNT : TARGET_COUNT - value;
    endfunction

    assign kept_error      = distance(kept_count);
    assign neighbour_error = distance(count);

    // Keep the band in use across a loss of the reference
    always_ff @(posedge clk or negedge por_rst_n) begin
        if (!por_rst_n) begin
            band <= 7'h40;
        end else if (run) begin
            case (state)
                IDLE: band <= override ? override_code : 7'h40;

                TRIAL: begin
                    if (step_end) begin
                        if (trial_bit != 7'd1)
                            band <= ((count >= TARGET_COUNT) ? band : code) | (trial_bit >> 1);
                        else
                            band <= (count >= TARGET_COUNT) ? band : code;
                    end
                end

                KEPT: begin
                    if (step_end && code != 7'h7f) band <= code + 1'b1;
                end

                NEIGHBOUR: begin
                    if (step_end && neighbour_error >= kept_error) band <= code;
                end

                default: ;
            endcase
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            code         <= '0;
            trial_bit    <= '0;
            cycle        <= '0;
            window_start <= '0;
            kept_count   <= '0;
            done         <= 1'b0;
        end else if (!run) begin
            state <= IDLE;
            cycle <= '0;
            done  <= 1'b0;
        end else begin
            cycle <= step_end ? '0 : cycle + 1'b1;

            // Open the count window
            if (cycle == OPEN_CYCLE) window_start <= div_count;

            case (state)
                IDLE: begin
                    cycle <= '0;
                    if (override) begin
                        state <= FINISHED;
                        done  <= 1'b1;
                    end else begin
                        state     <= TRIAL;
                        code      <= '0;
                        trial_bit <= 7'h40;
                    end
                end

                // Keep the trial bit while the band is still fast enough
                TRIAL: begin
                    if (step_end) begin
                        if (count >= TARGET_COUNT) code <= code | trial_bit;
                        trial_bit <= trial_bit >> 1;
                        if (trial_bit == 7'd1) state <= KEPT;
                    end
                end

                // Count the kept code, then its slower neighbour
                KEPT: begin
                    if (step_end) begin
                        kept_count <= count;
                        if (code == 7'h7f) begin
                            state <= FINISHED;
                            done  <= 1'b1;
                        end else begin
                            state <= NEIGHBOUR;
                        end
                    end
                end

                // Take the neighbour only when it is strictly nearer the target
                NEIGHBOUR: begin
                    if (step_end) begin
                        if (neighbour_error < kept_error) code <= code + 1'b1;
                        state <= FINISHED;
                        done  <= 1'b1;
                    end
                end

                default: cycle <= '0;
            endcase
        end
    end

endmodule
