// Reference monitor

module ref_monitor (
    input  logic       div,
    input  logic       rst_n,
    input  logic       park_rst_n,
    input  logic [2:0] ref_gray,
    input  logic       locked,
    output logic       lost,
    output logic       park
);

    // A new count is compared one div edge after the synchronizer shows it, so a limit of seven
    // raises lost on the ninth div cycle after the reference edge was seen. In lock every div cycle
    // holds a reference edge, and a limit of zero raises lost on the first cycle without one.
    localparam logic [3:0] QUIET_LIMIT  = 4'd7;
    localparam logic [3:0] LOCKED_LIMIT = 4'd0;

    logic [2:0] seen;
    logic [2:0] last;
    logic [3:0] quiet;
    logic [3:0] limit;
    logic       locked_seen;

    // Sample the reference count and lock on the rising edge of div
    // The count steps on the reference's falling edge, so in lock the sample lies half a reference
    // period (2 ns) from the step, whatever N, and a phase excursion must exceed that to alias.
    for (genvar i = 0; i < 3; i++) begin : g_sync
        sync_cell u_sync (
            .clk  (div),
            .rst_n(rst_n),
            .d    (ref_gray[i]),
            .q    (seen[i])
        );
    end

    sync_cell u_lock_sync (
        .clk  (div),
        .rst_n(rst_n),
        .d    (locked),
        .q    (locked_seen)
    );

    assign limit = locked_seen ? LOCKED_LIMIT : QUIET_LIMIT;

    // Count div cycles without a reference edge
    // A trip in lock holds lost until the copy of lock has fallen, so that a single missing edge still
    // gives a pulse of several div cycles, long enough for the reference domain to record it.
    always_ff @(posedge div or negedge rst_n) begin
        if (!rst_n) begin
            last  <= '0;
            quiet <= '0;
            lost  <= 1'b0;
        end else begin
            last <= seen;
            if (seen != last) begin
                quiet <= '0;
                if (!locked_seen) lost <= 1'b0;
            end else if (quiet >= limit) begin
                lost <= 1'b1;
            end else begin
                quiet <= quiet + 1'b1;
            end
        end
    end

    // Power down once the tile is parked
    // The request to power down was written before the loss, so the sequencer cannot act on it
    // without reference edges. A full div cycle after the loss leaves the switch time to park.
    always_ff @(posedge div or negedge park_rst_n) begin
        if (!park_rst_n) park <= 1'b0;
        else if (lost)   park <= 1'b1;
    end

endmodule
