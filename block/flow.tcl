# Places and routes block/kumo_bank.v on ku_site rows: openroad -exit -no_init block/flow.tcl
# KUMO_CELLS names the row cells, KUMO_LEF their LEF folder, KUMO_LIB the Liberty file, and KUMO_BLOCK
# the folder that receives final.odb and final.def.

set lef_folder $::env(KUMO_LEF)
set lib_file $::env(KUMO_LIB)
set out $::env(KUMO_BLOCK)
set cells $::env(KUMO_CELLS)

# TECHNOLOGY AND CELLS
# The kit's hd technology LEF gives the routing layers and vias; the cells and the site are ours.
read_lef $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
read_lef $lef_folder/ku_site.lef
foreach cell $cells {
    read_lef $lef_folder/$cell.lef
}
read_liberty $lib_file
read_verilog block/kumo_bank.v
link_design kumo_bank

# FLOORPLAN
# The core's corner lies on whole sites in x and whole rows in y, which puts it on the slice grid
# (430 nm) and on the met1 tracks (340 nm), so every cell's own routing tracks fall on the block's.
set grid 0.43
set track 0.34
set row_height 5.78
set rows 7
set core_x [expr {12 * $grid}]
set core_y $row_height
set core_w [expr {70 * $grid}]
set core_h [expr {$rows * $row_height}]
set die_w [expr {2 * $core_x + $core_w}]
set die_h [expr {2 * $core_y + $core_h}]
initialize_floorplan -site ku_site -die_area "0 0 $die_w $die_h" \
    -core_area "$core_x $core_y [expr {$core_x + $core_w}] [expr {$core_y + $core_h}]"

make_tracks li1 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset 0.17 -y_pitch $track
make_tracks met2 -x_offset 0 -x_pitch $grid -y_offset 0.23 -y_pitch 0.46
make_tracks met3 -x_offset 0.34 -x_pitch 0.68 -y_offset 0.34 -y_pitch 0.68
make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92
make_tracks met5 -x_offset 1.70 -x_pitch 3.40 -y_offset 1.70 -y_pitch 3.40

# The slices' straps fill met1 and met2 along every row edge, so a wire that enters the core from a pin
# crosses them on met3 or above; pins on met3 and met4 let it come straight in.
place_pins -hor_layers met3 -ver_layers met4

# TAPS AT THE ROW ENDS
# Every slice ties its own wells, so ku_tap stands only at the ends of each row.
tapcell -distance 1000 -tapcell_master ku_tap -endcap_master ku_tap

# POWER GRID
# The slices' VPWR and VGND straps (met1 under met2) run the full row; met4 stripes join them through
# via2 and via3, so no via1 of the grid meets a via1 of a slice.
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
global_connect
set_voltage_domain -power VPWR -ground VGND
define_pdn_grid -name core -pins met4
add_pdn_stripe -grid core -layer met2 -width 0.48 -followpins
add_pdn_stripe -grid core -layer met4 -width 1.6 -pitch 13.76 -offset 3.44
add_pdn_connect -grid core -layers {met2 met4}
pdngen

# PLACEMENT
global_placement -density 0.7
detailed_placement
filler_placement ku_fill
check_placement -verbose

# ROUTING
set_routing_layers -signal met1-met5
global_route -verbose
detailed_route -output_drc $out/route_drc.rpt -verbose 1

write_db $out/final.odb
write_def $out/final.def
