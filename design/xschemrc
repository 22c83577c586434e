# Project settings for xschem, read with xschem --rcfile design/xschemrc from any folder

if {![info exists env(PDK_ROOT)] || ![file isdirectory $env(PDK_ROOT)/ihp-sg13g2]} {
  puts stderr "design/xschemrc: PDK_ROOT must name the folder that holds ihp-sg13g2"
  exit 1
}

# Symbol libraries: xschem's own devices, the kit, then design/ itself for wur_fe/NAME.sym
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices
append XSCHEM_LIBRARY_PATH :$env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

set netlist_type spice
set spiceprefix 1

# A block netlists as a .subckt of its own, with the kit devices as X lines and no model files.
# bellow.xschem turns this off for a bench, which is a sheet without ports.
set top_is_subckt 1
set lvs_netlist 0
