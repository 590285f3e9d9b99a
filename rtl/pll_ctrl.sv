// PLL control logic

module pll_ctrl (
    input  logic       ref_clk,
    input  logic       por_n,
    input  logic       div,
    input  logic       wide,
    input  logic       on_ref,
    input  logic       psel,
    input  logic       penable,
    input  logic       pwrite,
    input  logic [2:0] paddr,
    input  logic [7:0] pwdata,
    output logic [7:0] prdata,
    output logic       pready,
    output logic       pslverr,
    output logic       pd,
    output logic       hold,
    output logic [1:0] trim,
    output logic [6:0] band,
    output logic [2:0] p,
    output logic [1:0] s,
    output logic       div_rstb,
    output logic       sel_ref,
    output logic       clear,
    output logic       wide_sel,
    output logic       locked,
    output logic       cal_fail,
    output logic       ref_lost
);

    logic       ref_rst_n;
    logic       core_clear_n;
    logic       core_rst_n;
    logic       div_clear_n;
    logic       div_rst_n;
    logic       park_rst_n;
    logic       park_sync_rst_n;
    logic       monitor_off;
    logic       lost;
    logic       park;
    logic       lost_seen;
    logic       return_seen;
    logic       on_ref_seen;
    logic [2:0] ref_gray;
    logic [7:0] div_gray;
    logic [7:0] div_gray_seen;
    logic [7:0] div_count;
    logic       enable;
    logic       band_override;
    logic [6:0] band_code;
    logic [4:0] n_value;
    logic       n_changed;
    logic       vscale;
    logic       seq_pd;
    logic       seq_hold;
    logic       seq_sel_ref;
    logic       search_run;
    logic       search_done;
    logic       lock_run;
    logic       lock_seen;

    // Reset the reference domain from power-on alone
    sync_cell u_ref_reset (
        .clk  (ref_clk),
        .rst_n(por_n),
        .d    (1'b1),
        .q    (ref_rst_n)
    );

    // Reset the sequence at once on a lost reference
    assign core_clear_n = por_n && !lost;

    sync_cell u_core_reset (
        .clk  (ref_clk),
        .rst_n(core_clear_n),
        .d    (1'b1),
        .q    (core_rst_n)
    );

    // Hold the monitor off while powered down
    // A copy of pd from a flop reset by power-on alone keeps the monitor's reset out of the loop
    // through the sequencer's own reset.
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) monitor_off <= 1'b0;
        else            monitor_off <= seq_pd;
    end

    // Reset the div domain while powered down and after a parked loss has been seen
    assign div_clear_n = por_n && !monitor_off && !return_seen;

    sync_cell #(.FALLING(1'b1)) u_div_reset (
        .clk  (div),
        .rst_n(div_clear_n),
        .d    (1'b1),
        .q    (div_rst_n)
    );

    // Drop the monitor's power-down once EN is 1 or the sequencer holds pd itself
    assign park_rst_n = por_n && !enable && !monitor_off;

    // Count reference edges for the monitor
    // The count steps on the falling edge, half a period away from the rising edge of div in lock.
    gray_counter #(.WIDTH(3), .FALLING(1'b1)) u_ref_count (
        .clk  (ref_clk),
        .rst_n(ref_rst_n),
        .gray (ref_gray)
    );

    ref_monitor u_ref_monitor (
        .div       (div),
        .rst_n     (div_rst_n),
        .park_rst_n(park_sync_rst_n),
        .ref_gray  (ref_gray),
        .locked    (locked),
        .lost      (lost),
        .park      (park)
    );

    // Release the park's reset on div, because enable and monitor_off come from the reference domain
    sync_cell u_park_reset (
        .clk  (div),
        .rst_n(park_rst_n),
        .d    (1'b1),
        .q    (park_sync_rst_n)
    );

    // Count div edges for the search and the lock detector
    gray_counter #(.WIDTH(8), .FALLING(1'b1)) u_div_count (
        .clk  (div),
        .rst_n(div_rst_n),
        .gray (div_gray)
    );

    for (genvar i = 0; i < 8; i++) begin : g_div_sync
        sync_cell u_sync (
            .clk  (ref_clk),
            .rst_n(ref_rst_n),
            .d    (div_gray[i]),
            .q    (div_gray_seen[i])
        );
    end

    for (genvar i = 0; i < 8; i++) begin : g_div_binary
        assign div_count[i] = ^div_gray_seen[7:i];
    end

    // Bring the monitor and the switch into the reference domain
    sync_cell u_lost_sync (
        .clk  (ref_clk),
        .rst_n(ref_rst_n),
        .d    (lost),
        .q    (lost_seen)
    );

    sync_cell u_park_sync (
        .clk  (ref_clk),
        .rst_n(ref_rst_n),
        .d    (park),
        .q    (return_seen)
    );

    sync_cell u_on_ref_sync (
        .clk  (ref_clk),
        .rst_n(ref_rst_n),
        .d    (on_ref),
        .q    (on_ref_seen)
    );

    regs u_regs (
        .clk          (ref_clk),
        .rst_n        (ref_rst_n),
        .psel         (psel),
        .penable      (penable),
        .pwrite       (pwrite),
        .paddr        (paddr),
        .pwdata       (pwdata),
        .prdata       (prdata),
        .pready       (pready),
        .pslverr      (pslverr),
        .locked       (locked),
        .cal_fail     (cal_fail),
        .on_ref       (on_ref_seen),
        .hold         (seq_hold),
        .lost_seen    (lost_seen),
        .code         (band),
        .enable       (enable),
        .wide_sel     (wide_sel),
        .band_override(band_override),
        .band_code    (band_code),
        .trim         (trim),
        .n_value      (n_value),
        .n_changed    (n_changed),
        .vscale       (vscale),
        .ref_lost     (ref_lost)
    );

    sequencer u_sequencer (
        .clk        (ref_clk),
        .por_rst_n  (ref_rst_n),
        .rst_n      (core_rst_n),
        .enable     (enable),
        .n_value    (n_value),
        .restart    (n_changed || vscale),
        .vscale     (vscale),
        .on_ref     (on_ref_seen),
        .search_done(search_done),
        .lock_seen  (lock_seen),
        .parked     (return_seen),
        .pd         (seq_pd),
        .hold       (seq_hold),
        .sel_ref    (seq_sel_ref),
        .div_rstb   (div_rstb),
        .p          (p),
        .s          (s),
        .search_run (search_run),
        .lock_run   (lock_run),
        .locked     (locked),
        .cal_fail   (cal_fail)
    );

    band_search u_band_search (
        .clk          (ref_clk),
        .por_rst_n    (ref_rst_n),
        .rst_n        (core_rst_n),
        .run          (search_run),
        .override     (band_override),
        .override_code(band_code),
        .div_count    (div_count),
        .band         (band),
        .done         (search_done)
    );

    lock_detect u_lock_detect (
        .clk      (ref_clk),
        .rst_n    (core_rst_n),
        .enable   (lock_run),
        .div_count(div_count),
        .wide     (wide),
        .clear    (clear),
        .locked   (lock_seen)
    );

    // Raise hold and select the reference from the div domain without waiting for reference edges
    assign hold    = seq_hold || lost;
    assign sel_ref = seq_sel_ref || lost;
    assign pd      = seq_pd || park;

endmodule
