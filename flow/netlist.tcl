# The routed netlist with power pins, for LVS (flow/run.py sets RESULTS and OUT).
read_db $env(RESULTS)/6_final.odb
write_verilog -include_pwr_gnd $env(OUT)/pll_ctrl_pwr.v
