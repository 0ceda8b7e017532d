# OpenSTA: read one Liberty library; the caller checks the log (no line with Error or Warning).
# Run as `sta -no_init -no_splash -exit read_lib.tcl` with the environment variable
# UTFLIP_LIB = the library's path (utflip.liberty.flow.check_library).
read_liberty $::env(UTFLIP_LIB)
set lib [lindex [get_libs *] 0]
puts "utflip: read [get_name $lib] cells [llength [get_lib_cells */*]]"
