rtl/sync_cell.sv
rtl/gray_counter.sv
rtl/ref_monitor.sv
rtl/lock_detect.sv
rtl/band_search.sv
rtl/sequencer.sv
rtl/regs.sv
rtl/pll_ctrl.sv
