# yosys -c yosys/map.tcl -- LIBRARY DESIGN TOP FOLDER
# Writes FOLDER/stat.json and FOLDER/mapped.v, or stops with a line that
# begins "map.tcl:".

proc map_fail {message} {
    puts stderr "map.tcl: $message"
    exit 2
}

if {[llength $argv] != 4} {
    map_fail "takes LIBRARY DESIGN TOP FOLDER, not: $argv"
}
lassign $argv library design top folder
foreach path [list $library $design] {
    if {![file readable $path]} {
        map_fail "cannot read $path"
    }
}
if {![file isdirectory $folder]} {
    map_fail "no folder $folder"
}

# library and design
yosys read_liberty -lib $library
yosys read_verilog -sv $design
yosys hierarchy -check -top $top
yosys synth -top $top -flatten

# Flops are mapped first, because dfflibmap can add inverters that abc then
# maps. A combinational design has none, so dfflibmap is skipped for it.
set flops [yosys tee -q -s result.string select -count {t:$_*DFF*} {t:$_DLATCH*} {t:$_SR_*} {t:$_FF_}]
if {![regexp {(\d+) objects} $flops -> count]} {
    map_fail "cannot read the flop count from: $flops"
}
if {$count > 0} {
    yosys dfflibmap -liberty $library
}

# logic
yosys abc -liberty $library
yosys opt_clean
yosys select -assert-none {t:$*}

yosys tee -q -o [file join $folder stat.json] stat -json
yosys stat -liberty $library
yosys write_verilog -noattr [file join $folder mapped.v]
puts "map.tcl: mapped $top"
