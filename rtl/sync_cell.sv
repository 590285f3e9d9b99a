// Two-flop synchronizer

module sync_cell #(
    parameter bit FALLING = 1'b0
) (
    input  logic clk,
    input  logic rst_n,
    input  logic d,
    output logic q
);

    // Testbench hooks for random settling inside the aperture
    logic d_seen /*verilator public_flat*/;
    logic stage1 /*verilator public_flat_rw*/;
    logic stage2;

    assign d_seen = d;
    assign q = stage2;

    if (FALLING) begin : g_falling
        always_ff @(negedge clk or negedge rst_n) begin
            if (!rst_n) begin
                stage1 <= 1'b0;
                stage2 <= 1'b0;
            end else begin
                stage1 <= d_seen;
                stage2 <= stage1;
            end
        end
    end else begin : g_rising
        always_ff @(posedge clk or negedge rst_n) begin
            if (!rst_n) begin
                stage1 <= 1'b0;
                stage2 <= 1'b0;
            end else begin
                stage1 <= d_seen;
                stage2 <= stage1;
            end
        end
    end

endmodule
