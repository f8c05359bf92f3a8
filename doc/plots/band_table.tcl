# Reads the bands bench's printout on stdin and writes code, centre and half-span in GHz
set corner [lindex $argv 0]
set text [read stdin]
if {![regexp -line "^bands $corner: (.*)$" $text -> figures]} {
    puts stderr "band_table: no figures for $corner"
    exit 1
}
foreach code {0 1 2 3} {
    if {![regexp "f_c${code}_lo_ghz=(\[0-9.\]+)" $figures -> low] || ![regexp "f_c${code}_hi_ghz=(\[0-9.\]+)" $figures -> high]} {
        puts stderr "band_table: code $code is missing at $corner"
        exit 1
    }
    puts [format "%.3f %.5f %.5f" [expr {$code + ([lsearch {typical slow_cold fast_cold} $corner] - 1) * 0.08}] [expr {($low + $high) / 2}] [expr {($high - $low) / 2}]]
}
