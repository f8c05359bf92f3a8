set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set passed 0
set failed 0
set known 0

# Runs a test script that closes with its own count and adds that count to the total. A clean
# exit with failures means that every one of them is a listed miss, and their number is returned.
proc counted {label args} {
    global passed failed
    puts "== $label"
    set status [catch {exec {*}$args 2>@stderr} output]
    # exec appends its own line to the output when the child exits non-zero
    if {$status} {
        regsub {\n?child process exited abnormally$} $output {} output
    }
    puts $output
    if {![regexp -line {^(\d+) passed, (\d+) failed$} [lindex [split [string trim $output] \n] end] -> good bad]} {
        puts "FAIL $label printed no closing count"
        incr failed
        return 0
    }
    incr passed $good
    incr failed $bad
    if {$status && $bad == 0} {
        puts "FAIL $label exited non-zero"
        incr failed
    }
    expr {$status ? 0 : $bad}
}

# SIGN-OFF, STARTED FIRST
# The whole-VCO run keeps every core busy for most of CI, while the test scripts below use one or
# two, so every configuration starts now, each writing its own log, and is judged at the end.
set configurations [lsort [glob -nocomplain signoff/*.toml]]
set configurations [lsearch -all -inline -not -regexp $configurations {(\.limits|/corners)\.toml$}]
set logs [file join $root build ci]
file delete -force $logs
file mkdir $logs
foreach configuration $configurations {
    set name [file rootname [file tail $configuration]]
    exec sh -c {signoff run "$1" > "$2.log" 2>&1; echo $? > "$2.status"} sh $configuration \
        [file join $logs $name] &
}

# MEASUREMENT TESTS
set known [counted tests/run_tests.tcl tclsh tests/run_tests.tcl]

# MODEL TESTBENCH
# Its runner exits non-zero on any failure, so it has no listed misses
counted tests/model/run_tests.tcl tclsh tests/model/run_tests.tcl

# RULE SCRIPT
# Its known-answer tests on generated GDS, then the drawn blocks, each rule's figure printed
counted tests/rules/run_tests.py $env(PYTHON_EXE) tests/rules/run_tests.py

puts "== make rules"
if {[catch {exec make --no-print-directory rules >@stdout 2>@stderr}]} {
    puts "FAIL make rules"
    incr failed
} else {
    incr passed
}

# OPEN ITEMS
puts "== signoff/pending"
set handle [open signoff/pending]
puts [string trimright [read $handle]]
close $handle

# SIGN-OFF RESULTS
# Each log is printed whole once its run has ended. A run passes only on exit status 0.
if {[llength $configurations] == 0} {
    puts "FAIL no sign-off configuration in signoff/"
    incr failed
}
foreach configuration $configurations {
    set name [file join $logs [file rootname [file tail $configuration]]]
    while {![file exists $name.status] || [file size $name.status] == 0} {
        after 5000
    }
    after 100
    puts "== signoff run $configuration"
    set handle [open $name.log]
    puts -nonewline [read $handle]
    close $handle
    set handle [open $name.status]
    set status [string trim [read $handle]]
    close $handle
    if {$status ne "0"} {
        puts "FAIL signoff run $configuration (exit status $status)"
        incr failed
    } else {
        incr passed
    }
}

if {$known} {
    puts "$known of the failures are known misses listed in tests/known_misses.txt"
}
puts "$passed passed, $failed failed"
exit [expr {$failed - $known > 0}]
