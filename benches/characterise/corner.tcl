# Writes corner.inc (model libraries, temperature, supply) for one corner of signoff/corners.toml
# Usage: tclsh benches/characterise/corner.tcl CORNER OUTFILE ?mismatch?

proc read_corners {path} {
    set corners {}
    set current {}
    set handle [open $path]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line eq {[[corner]]}} {
            if {[dict size $current]} { lappend corners $current }
            set current [dict create res typ cap typ]
            continue
        }
        if {[dict size $current] == 0} continue
        if {[regexp {^(\w+)\s*=\s*"?([^"]*?)"?\s*$} $line -> key value]} {
            dict set current $key $value
        }
    }
    close $handle
    if {[dict size $current]} { lappend corners $current }
    return $corners
}

lassign $argv name outfile mismatch
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set found {}
foreach corner [read_corners [file join $root signoff corners.toml]] {
    if {[dict get $corner name] eq $name} { set found $corner }
}
if {$found eq {}} {
    puts stderr "corner.tcl: no corner '$name' in signoff/corners.toml"
    exit 1
}

set suffix [expr {$mismatch eq "mismatch" ? "_mismatch" : ""}]
set models $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
set process [dict get $found process]
set handle [open $outfile w]
puts $handle "* $name corner, written by benches/characterise/corner.tcl"
puts $handle ".lib $models/cornerMOSlv.lib mos_$process$suffix"
puts $handle ".lib $models/cornerMOShv.lib mos_$process$suffix"
puts $handle ".lib $models/cornerRES.lib res_[dict get $found res]$suffix"
puts $handle ".lib $models/cornerCAP.lib cap_[dict get $found cap]$suffix"
puts $handle ".temp [dict get $found temp]"
puts $handle ".param vdd=[dict get $found vdd]"
if {[regexp {vddo\s*=\s*([0-9.]+)} [dict get $found params] -> vddo]} {
    puts $handle ".param vddo=$vddo"
}
close $handle
