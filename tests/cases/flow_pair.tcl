# ----------------------------------------------------------------------------
# flow_pair.tcl : places and routes flow_pair.v into pair.odb
# ----------------------------------------------------------------------------
set cases    [file dirname [file normalize [info script]]]
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2

read_lef $platform/lef/sg13g2_tech.lef
read_lef $platform/lef/sg13g2_stdcell.lef
read_liberty $platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_verilog $cases/flow_pair.v
link_design pair

initialize_floorplan -die_area {0 0 30 30} -core_area {5 5 25 25} -site CoreSite
source $platform/make_tracks.tcl
place_pins -hor_layers Metal3 -ver_layers Metal2
global_placement -skip_io -density 0.5
detailed_placement

set_routing_layers -signal Metal2-Metal5
global_route
detailed_route -output_drc [file join $::env(PAIR_DIR) pair_drc.rpt]
write_db [file join $::env(PAIR_DIR) pair.odb]
