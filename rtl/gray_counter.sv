// Gray-coded edge counter

module gray_counter #(
    parameter int WIDTH   = 8,
    parameter bit FALLING = 1'b0
) (
    input  logic             clk,
    input  logic             rst_n,
    output logic [WIDTH-1:0] gray
);

    logic [WIDTH-1:0] count;
    logic [WIDTH-1:0] next_count;

    assign next_count = count + 1'b1;

    // Register the Gray value itself so that one bit moves per edge
    if (FALLING) begin : g_falling
        always_ff @(negedge clk or negedge rst_n) begin
            if (!rst_n) begin
                count <= '0;
                gray  <= '0;
            end else begin
                count <= next_count;
                gray  <= next_count ^ (next_count >> 1);
            end
        end
    end else begin : g_rising
        always_ff @(posedge clk or negedge rst_n) begin
            if (!rst_n) begin
                count <= '0;
                gray  <= '0;
            end else begin
                count <= next_count;
                gray  <= next_count ^ (next_count >> 1);
            end
        end
    end

endmodule
