rtl/pll_ctrl_pkg.sv
rtl/sync2.sv
rtl/reset_sync.sv
rtl/pll_fbmon.sv
rtl/pll_apb.sv
rtl/pll_seq.sv
rtl/pll_ctrl.sv
