# ----------------------------------------------------------------------------
# access.tcl    Route a chip's nets to the macro's signal pins
# ----------------------------------------------------------------------------
# Run from build/access by make access. The macro sits on the routing grid
# in an otherwise empty die, each signal pin is tied to a die pin, and the
# detailed router must reach every macro pin with no violation.

set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2

# ---- design ------------------------------------------------------------------
read_lef $platform/lef/sg13g2_tech.lef
read_lef $platform/lef/sg13g2_stdcell.lef
read_lef $::env(ROOT)/build/lef/turvel.lef
set netlist [open chip.v w]
puts $netlist "module chip (vin, vref, range, enable, res);"
puts $netlist "  input vin, vref, range, enable;"
puts $netlist "  output res;"
puts $netlist "  turvel macro (.vin(vin), .vref(vref), .range(range), .enable(enable), .res(res));"
puts $netlist "endmodule"
close $netlist
read_verilog chip.v
link_design chip

# ---- floorplan ---------------------------------------------------------------
initialize_floorplan -die_area "0 0 423.36 497.28" -core_area "20.16 20.16 403.2 477.12" -site CoreSite
source $platform/make_tracks.tcl
set macro [[ord::get_db_block] findInst macro]
$macro setLocation 87360 87360
$macro setPlacementStatus FIRM
place_pins -hor_layers Metal3 -ver_layers Metal2

# ---- routing -----------------------------------------------------------------
global_route
detailed_route -output_drc violations.rpt
set violations [detailed_route_num_drvs]
puts "access: $violations violations after detailed routing"
if {$violations > 0} {
  exit 1
}
exit
