// Register block

module regs (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       psel,
    input  logic       penable,
    input  logic       pwrite,
    input  logic [2:0] paddr,
    input  logic [7:0] pwdata,
    output logic [7:0] prdata,
    output logic       pready,
    output logic       pslverr,
    input  logic       locked,
    input  logic       cal_fail,
    input  logic       on_ref,
    input  logic       hold,
    input  logic       lost_seen,
    input  logic [6:0] code,
    output logic       enable,
    output logic       wide_sel,
    output logic       band_override,
    output logic [6:0] band_code,
    output logic [1:0] trim,
    output logic [4:0] n_value,
    output logic       n_changed,
    output logic       vscale,
    output logic       ref_lost
);

    localparam logic [2:0] ADDR_CTRL   = 3'd0;
    localparam logic [2:0] ADDR_NDIV   = 3'd1;
    localparam logic [2:0] ADDR_BAND   = 3'd2;
    localparam logic [2:0] ADDR_TRIM   = 3'd3;
    localparam logic [2:0] ADDR_STATUS = 3'd4;
    localparam logic [2:0] ADDR_CODE   = 3'd5;

    localparam logic [4:0] N_MIN = 5'd13;
    localparam logic [4:0] N_MAX = 5'd26;

    logic       access;
    logic [4:0] write_n;
    logic       ctrl_error;
    logic       ndiv_error;
    logic       band_error;
    logic       trim_error;
    logic       clear_error;
    logic       write_error;
    logic       read_error;
    logic       write_ok;
    logic [7:0] read_value;

    assign access = psel && penable;
    assign pready = 1'b1;

    // Reject reserved bits, read-only registers and unused addresses
    assign write_n     = pwdata[4:0];
    assign ctrl_error  = |pwdata[7:4];
    assign ndiv_error  = |pwdata[7:5] || write_n < N_MIN || write_n > N_MAX;
    assign band_error  = pwdata[7];
    assign trim_error  = |pwdata[7:2];
    assign clear_error = |{pwdata[7:4], pwdata[2:0]};

    always_comb begin
        case (paddr)
            ADDR_CTRL:   write_error = ctrl_error;
            ADDR_NDIV:   write_error = ndiv_error;
            ADDR_BAND:   write_error = band_error;
            ADDR_TRIM:   write_error = trim_error;
            ADDR_STATUS: write_error = clear_error;
            default:     write_error = 1'b1;
        endcase
    end

    assign read_error = (paddr[2:1] == 2'b11);
    assign pslverr    = access && (pwrite ? write_error : read_error);
    assign write_ok   = access && pwrite && !write_error;

    // Decode the requests to the sequencer
    assign n_changed = write_ok && paddr == ADDR_NDIV && write_n != n_value;
    assign vscale    = write_ok && paddr == ADDR_CTRL && pwdata[1];

    // Write the control registers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable        <= 1'b1;
            wide_sel      <= 1'b0;
            band_override <= 1'b0;
            n_value       <= 5'd26;
            band_code     <= 7'h40;
            trim          <= 2'b01;
        end else if (write_ok) begin
            case (paddr)
                ADDR_CTRL: begin
                    enable        <= pwdata[0];
                    wide_sel      <= pwdata[2];
                    band_override <= pwdata[3];
                end
                ADDR_NDIV: n_value   <= write_n;
                ADDR_BAND: band_code <= pwdata[6:0];
                ADDR_TRIM: trim      <= pwdata[1:0];
                default: ;
            endcase
        end
    end

    // Hold a loss of the reference until it is written 1 to clear
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            ref_lost <= 1'b0;
        else if (lost_seen)
            ref_lost <= 1'b1;
        else if (write_ok && paddr == ADDR_STATUS && pwdata[3])
            ref_lost <= 1'b0;
    end

    // Read back
    always_comb begin
        case (paddr)
            ADDR_CTRL:   read_value = {4'b0, band_override, wide_sel, 1'b0, enable};
            ADDR_NDIV:   read_value = {3'b0, n_value};
            ADDR_BAND:   read_value = {1'b0, band_code};
            ADDR_TRIM:   read_value = {6'b0, trim};
            ADDR_STATUS: read_value = {3'b0, hold, ref_lost, on_ref, cal_fail, locked};
            ADDR_CODE:   read_value = {1'b0, code};
            default:     read_value = 8'h00;
        endcase
    end

    assign prdata = (psel && !pwrite) ? read_value : 8'h00;

endmodule
