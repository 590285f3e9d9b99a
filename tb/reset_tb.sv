// Reset test of the control logic

`timescale 1ps / 1ps

module reset_tb;

    localparam int  RESET_CYCLES = 10;
    localparam int  CHECK_FROM   = 1;
    localparam int  RUN_CYCLES   = 3000;
    localparam int  REPORT_EVERY = 500;
    localparam int  OUTPUT_BITS  = 33;
    localparam real REF_HALF     = 2000.0;
    localparam real DIV_PERIOD   = 3900.0;
    localparam real DIV_HIGH     = 600.0;

    logic       ref_clk = 1'b0;
    logic       por_n;
    logic       div = 1'b0;
    logic       wide = 1'b0;
    logic       on_ref = 1'b1;
    logic       psel = 1'b0;
    logic       penable = 1'b0;
    logic       pwrite = 1'b0;
    logic [2:0] paddr = 3'd0;
    logic [7:0] pwdata = 8'h00;
    logic [7:0] prdata;
    logic       pready;
    logic       pslverr;
    logic       pd;
    logic       hold;
    logic [1:0] trim;
    logic [6:0] band;
    logic [2:0] p;
    logic [1:0] s;
    logic       div_rstb;
    logic       sel_ref;
    logic       clear;
    logic       wide_sel;
    logic       locked;
    logic       cal_fail;
    logic       ref_lost;

    pll_ctrl dut (.*);

    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] found;
    string                  names[OUTPUT_BITS];
    string                  case_name;
    bit                     div_running;
    bit                     checking = 1'b0;
    int                     cycle = 0;
    int                     checks = 0;

    assign outputs = {prdata, pready, pslverr, pd, hold, trim, band, p, s,
                      div_rstb, sel_ref, clear, wide_sel, locked, cal_fail, ref_lost};

    // Name every output bit, least significant first
    task automatic name_bits();
        int index = 0;
        add_name(index, "ref_lost", 1);
        add_name(index, "cal_fail", 1);
        add_name(index, "locked", 1);
        add_name(index, "wide_sel", 1);
        add_name(index, "clear", 1);
        add_name(index, "sel_ref", 1);
        add_name(index, "div_rstb", 1);
        add_name(index, "s", 2);
        add_name(index, "p", 3);
        add_name(index, "band", 7);
        add_name(index, "trim", 2);
        add_name(index, "hold", 1);
        add_name(index, "pd", 1);
        add_name(index, "pslverr", 1);
        add_name(index, "pready", 1);
        add_name(index, "prdata", 8);
        if (index != OUTPUT_BITS) $fatal(1, "output table holds %0d bits, expected %0d", index, OUTPUT_BITS);
    endtask

    task automatic add_name(inout int index, input string vector, input int width);
        for (int b = 0; b < width; b++) begin
            if (width == 1) names[index] = vector;
            else            names[index] = $sformatf("%s[%0d]", vector, b);
            index++;
        end
    endtask

    // Run the reference
    always #(REF_HALF) ref_clk = ~ref_clk;

    // Run div, unrelated to the reference, unless it is stopped
    initial begin
        if (!$value$plusargs("div=%s", case_name)) $fatal(1, "missing +div=running or +div=stopped");
        if (case_name == "running")      div_running = 1'b1;
        else if (case_name == "stopped") div_running = 1'b0;
        else $fatal(1, "unknown case +div=%s", case_name);
        if (div_running) begin
            #(1234.0);
            forever begin
                div = 1'b1;
                #(DIV_HIGH) div = 1'b0;
                #(DIV_PERIOD - DIV_HIGH);
            end
        end
    end

    // Check every output bit in both halves of each cycle
    task automatic check_outputs(input string edge_name);
        checks++;
        for (int b = 0; b < OUTPUT_BITS; b++) begin
            if ($isunknown(outputs[b]) && !found[b]) begin
                found[b] = 1'b1;
                $display("  cycle %0d (%s): %s is %b", cycle, edge_name, names[b], outputs[b]);
            end
        end
    endtask

    always @(posedge ref_clk) begin
        if (checking) begin
            #(REF_HALF / 2.0) check_outputs("high half");
        end
    end

    always @(negedge ref_clk) begin
        if (checking) begin
            #(REF_HALF / 2.0) check_outputs("low half");
        end
    end

    task automatic next_cycle();
        @(posedge ref_clk);
        cycle++;
    endtask

    // Read every address in turn
    task automatic read_register(input logic [2:0] address);
        @(posedge ref_clk);
        #(REF_HALF / 2.0);
        psel  = 1'b1;
        paddr = address;
        @(posedge ref_clk);
        #(REF_HALF / 2.0);
        penable = 1'b1;
        @(posedge ref_clk);
        #(REF_HALF / 2.0);
        psel    = 1'b0;
        penable = 1'b0;
    endtask

    initial begin
        name_bits();
        found = '0;
        $display("case div %s: power-on reset for %0d reference cycles", case_name, RESET_CYCLES);

        // Assert power-on reset from an unknown level
        #(1000.0) por_n = 1'b0;
        repeat (CHECK_FROM) next_cycle();
        checking = 1'b1;
        $display("  checking from cycle %0d after reset was asserted", cycle);

        repeat (RESET_CYCLES - CHECK_FROM) next_cycle();
        #(REF_HALF / 2.0) por_n = 1'b1;
        $display("  released reset at cycle %0d", cycle);

        // Run the start-up sequence with register reads
        fork
            forever begin
                for (int address = 0; address < 8; address++) read_register(3'(address));
            end
            begin
                for (int step = 1; step <= RUN_CYCLES; step++) begin
                    next_cycle();
                    if (step % REPORT_EVERY == 0)
                        $display("  cycle %0d: %0d checks, %0d unknown output bits, pd=%b hold=%b sel_ref=%b band=%0d",
                                 cycle, checks, $countones(found), pd, hold, sel_ref, band);
                end
            end
        join_any

        #(REF_HALF / 2.0);
        $display("case div %s: %0d checks over %0d cycles", case_name, checks, cycle);
        $display("case_unknowns = %0d", $countones(found));
        $finish;
    end

endmodule
