// Reference monitor

module ref_monitor (
    input  logic       div,
    input  logic       rst_n,
    input  logic       park_rst_n,
    input  logic [2:0] ref_gray,
    output logic       lost,
    output logic       park
);

    // A new count is compared one div edge after the synchronizer shows it, so a limit of seven
    // raises lost on the ninth div cycle after the reference edge was seen.
    localparam logic [3:0] QUIET_LIMIT = 4'd7;

    logic [2:0] seen;
    logic [2:0] last;
    logic [3:0] quiet;

    // Sample the reference count on the falling edge of div
    for (genvar i = 0; i < 3; i++) begin : g_sync
        sync_cell #(.FALLING(1'b1)) u_sync (
            .clk  (div),
            .rst_n(rst_n),
            .d    (ref_gray[i]),
            .q    (seen[i])
        );
    end

    // Count div cycles without a reference edge
    always_ff @(negedge div or negedge rst_n) begin
        if (!rst_n) begin
            last  <= '0;
            quiet <= '0;
            lost  <= 1'b0;
        end else begin
            last <= seen;
            if (seen != last) begin
                quiet <= '0;
                lost  <= 1'b0;
            end else if (quiet == QUIET_LIMIT) begin
                lost <= 1'b1;
            end else begin
                quiet <= quiet + 1'b1;
            end
        end
    end

    // Power down once the tile is parked
    // The request to power down was written before the loss, so the sequencer cannot act on it
    // without reference edges. A full div cycle after the loss leaves the switch time to park.
    always_ff @(negedge div or negedge park_rst_n) begin
        if (!park_rst_n) park <= 1'b0;
        else if (lost)   park <= 1'b1;
    end

endmodule
