// Start-up and relock sequencer

module sequencer (
    input  logic       clk,
    input  logic       por_rst_n,
    input  logic       rst_n,
    input  logic       enable,
    input  logic [4:0] n_value,
    input  logic       restart,
    input  logic       vscale,
    input  logic       on_ref,
    input  logic       search_done,
    input  logic       lock_seen,
    input  logic       parked,
    output logic       pd,
    output logic       hold,
    output logic       sel_ref,
    output logic       div_rstb,
    output logic [2:0] p,
    output logic [1:0] s,
    output logic       search_run,
    output logic       lock_run,
    output logic       locked,
    output logic       cal_fail
);

    localparam logic [8:0] SETTLE_CYCLES  = 9'd500;
    localparam logic [8:0] VMID_CYCLES    = 9'd150;
    localparam logic [8:0] VSCALE_CYCLES  = 9'd250;
    localparam logic [8:0] ACQUIRE_CYCLES = 9'd500;
    localparam logic [8:0] SWITCH_CYCLES  = 9'd4;
    localparam logic [8:0] LOAD_CYCLES    = 9'd3;

    typedef enum logic [3:0] {
        START,
        SETTLE,
        TO_REF,
        LOAD,
        VMID,
        SEARCH,
        ACQUIRE,
        LOCKED,
        FAILED,
        DOWN
    } seq_state_t;

    seq_state_t state;
    seq_state_t next_state;
    logic [8:0] timer;
    logic [8:0] next_timer;
    logic       timer_done;
    logic       settled;
    logic       vscale_pending;

    assign timer_done = (timer == '0);

    // Choose the next state
    always_comb begin
        next_state = state;
        case (state)
            START: begin
                if (enable && !settled) next_state = SETTLE;
                else                    next_state = TO_REF;
            end
            SETTLE:  if (timer_done) next_state = LOAD;
            TO_REF: begin
                if (timer_done && on_ref) begin
                    if (!enable)      next_state = DOWN;
                    else if (settled) next_state = LOAD;
                    else              next_state = SETTLE;
                end
            end
            LOAD:    if (timer_done) next_state = VMID;
            VMID:    if (timer_done) next_state = SEARCH;
            SEARCH:  if (search_done) next_state = ACQUIRE;
            ACQUIRE: begin
                if (lock_seen)       next_state = LOCKED;
                else if (timer_done) next_state = FAILED;
            end
            LOCKED:  if (!lock_seen) next_state = TO_REF;
            FAILED:  ;
            DOWN:    if (enable) next_state = SETTLE;
            default: next_state = START;
        endcase

        // Go to the reference first on a request to power down or to relock
        case (state)
            SETTLE:                                     if (!enable) next_state = TO_REF;
            LOAD, VMID, SEARCH, ACQUIRE, LOCKED, FAILED: if (!enable || restart) next_state = TO_REF;
            default: ;
        endcase
    end

    // Load the timer on entry to each state
    always_comb begin
        next_timer = (timer_done) ? timer : timer - 1'b1;
        if (next_state != state) begin
            case (next_state)
                SETTLE:  next_timer = SETTLE_CYCLES - 1'b1;
                TO_REF:  next_timer = SWITCH_CYCLES - 1'b1;
                LOAD:    next_timer = LOAD_CYCLES - 1'b1;
                VMID:    next_timer = (vscale_pending ? VSCALE_CYCLES : VMID_CYCLES) - 1'b1;
                ACQUIRE: next_timer = ACQUIRE_CYCLES - 1'b1;
                default: next_timer = '0;
            endcase
        end
    end

    // Register the state and every output to the analog blocks
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= START;
            timer      <= '0;
            pd         <= 1'b0;
            hold       <= 1'b1;
            sel_ref    <= 1'b1;
            div_rstb   <= 1'b1;
            search_run <= 1'b0;
            lock_run   <= 1'b0;
            locked     <= 1'b0;
            cal_fail   <= 1'b0;
        end else begin
            state      <= next_state;
            timer      <= next_timer;
            pd         <= (next_state == DOWN);
            sel_ref    <= (next_state != LOCKED);
            div_rstb   <= (next_state != LOAD) && (next_state != DOWN);
            search_run <= (next_state == SEARCH);
            lock_run   <= (next_state == ACQUIRE) || (next_state == LOCKED);
            locked     <= (next_state == LOCKED);
            cal_fail   <= (next_state == FAILED);

            // Keep the loop closed while the tile leaves the PLL
            if (next_state != TO_REF)
                hold <= (next_state != ACQUIRE) && (next_state != LOCKED);
        end
    end

    // Write P and S with the divider held in reset
    // N = 4P + S with P = floor(N / 4) and S = N mod 4, which keeps S no larger than P for N of 13 to 26.
    always_ff @(posedge clk or negedge por_rst_n) begin
        if (!por_rst_n) begin
            p <= 3'd6;
            s <= 2'd2;
        end else if (state == LOAD && timer == 9'd1) begin
            p <= n_value[4:2];
            s <= n_value[1:0];
        end
    end

    // Track the bias settling and a pending voltage-scaling wait
    // Both survive a loss of the reference, because the bias keeps running and the request stands.
    // A power-down by the monitor during a loss is seen here only once the reference is back.
    always_ff @(posedge clk or negedge por_rst_n) begin
        if (!por_rst_n) begin
            settled        <= 1'b0;
            vscale_pending <= 1'b0;
        end else begin
            if (state == DOWN || parked)
                settled <= 1'b0;
            else if (state == SETTLE && timer_done)
                settled <= 1'b1;

            if (vscale)
                vscale_pending <= 1'b1;
            else if (state == VMID && next_state == SEARCH)
                vscale_pending <= 1'b0;
        end
    end

endmodule
