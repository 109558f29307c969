# netgen: the Magic extraction of the routed GDS against the routed netlist with power pins
# (flow/run.py writes it from the flow's final database), the cells from the kit's SPICE.
set out $env(OUT)
set cells $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
set layout [readnet spice $out/pll_ctrl_extracted.spice]
set source [readnet spice $cells]
readnet verilog $out/pll_ctrl_pwr.v $source
lvs "$layout pll_ctrl" "$source pll_ctrl" $env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl \
  $out/lvs.report
