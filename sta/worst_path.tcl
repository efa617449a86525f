# Worst path of a mapped design
#
# synth/map_library.sh passes the paths in the environment: MAPPING_LIBERTY, MAPPING_NETLIST (the
# mapped Verilog) and MAPPING_TOP.

# Check the environment
foreach name {MAPPING_LIBERTY MAPPING_NETLIST MAPPING_TOP} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "worst_path.tcl needs $name in the environment"
    }
}

# Read and link
read_liberty $::env(MAPPING_LIBERTY)
read_verilog $::env(MAPPING_NETLIST)
link_design $::env(MAPPING_TOP)

# Time every port against a virtual clock
create_clock -name virtual -period 10
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]

# Drive the inputs and load the outputs
# A 100 ps ramp and 5 fF lie inside the index range of every table that the liberty step writes.
set_input_transition 0.1 [all_inputs]
set_load 0.005 [all_outputs]

# Report the worst path
report_checks -path_delay max -fields {slew cap input_pins} -digits 4
