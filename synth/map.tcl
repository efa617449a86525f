# Mapping onto one Liberty
#
# synth/map_library.sh passes the paths in the environment: MAPPING_DESIGN (Verilog), MAPPING_TOP,
# MAPPING_LIBERTY and MAPPING_NETLIST (the mapped Verilog to write).
yosys -import

# Check the environment
foreach name {MAPPING_DESIGN MAPPING_TOP MAPPING_LIBERTY MAPPING_NETLIST} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "map.tcl needs $name in the environment"
    }
}
set liberty $::env(MAPPING_LIBERTY)

# Read the cells and the design
read_liberty -lib $liberty
read_verilog $::env(MAPPING_DESIGN)

# Synthesise
# Leave ABC to the mapping below, because synth's own ABC run warns that the network is combinational.
synth -flatten -noabc -top $::env(MAPPING_TOP)

# Map
# Read the Liberty itself rather than Yosys's cache of converted libraries, a temp folder that every run
# of this user shares. ABC runs its default Liberty script without scorr and dretime, which only act on
# registers and warn when a design has none.
libcache -scl -disable
abc -liberty $liberty -script {+strash;&get,-n;&fraig,-x;&put;dc2;strash;&get,-n;&dch,-f;&nf;&put}
opt_clean -purge

# Count the cells and write the netlist
stat -liberty $liberty
write_verilog -noattr -noexpr $::env(MAPPING_NETLIST)
