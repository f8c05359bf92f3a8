# Runs the measurement tests, then every sign-off configuration, and closes with one count.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set passed 0
set failed 0
set known 0

# MEASUREMENT TESTS
puts "== tclsh tests/run_tests.tcl"
set status [catch {exec tclsh tests/run_tests.tcl 2>@stderr} output]
# exec appends its own line to the output when the child exits non-zero
if {$status} {
    regsub {\n?child process exited abnormally$} $output {} output
}
puts $output
if {![regexp -line {^(\d+) passed, (\d+) failed$} [lindex [split [string trim $output] \n] end] -> good bad]} {
    puts "FAIL tests/run_tests.tcl printed no closing count"
    incr failed
} else {
    incr passed $good
    incr failed $bad
    if {$status && $bad == 0} {
        puts "FAIL tests/run_tests.tcl exited non-zero"
        incr failed
    }
    # A clean exit with failures means that every one of them is a listed miss
    if {!$status} {
        set known $bad
    }
}

# MODEL TESTBENCH
puts "== tclsh tests/model/run_tests.tcl"
set status [catch {exec tclsh tests/model/run_tests.tcl 2>@stderr} output]
if {$status} {
    regsub {\n?child process exited abnormally$} $output {} output
}
puts $output
if {![regexp -line {^(\d+) passed, (\d+) failed$} [lindex [split [string trim $output] \n] end] -> good bad]} {
    puts "FAIL tests/model/run_tests.tcl printed no closing count"
    incr failed
} else {
    incr passed $good
    incr failed $bad
    if {$status && $bad == 0} {
        puts "FAIL tests/model/run_tests.tcl exited non-zero"
        incr failed
    }
}

# RULE SCRIPT
# Its known-answer tests on generated GDS, then the drawn blocks, each rule's figure printed
puts "== tests/rules/run_tests.py"
set status [catch {exec $env(PYTHON_EXE) tests/rules/run_tests.py 2>@stderr} output]
if {$status} {
    regsub {\n?child process exited abnormally$} $output {} output
}
puts $output
if {![regexp -line {^(\d+) passed, (\d+) failed$} [lindex [split [string trim $output] \n] end] -> good bad]} {
    puts "FAIL tests/rules/run_tests.py printed no closing count"
    incr failed
} else {
    incr passed $good
    incr failed $bad
    if {$status && $bad == 0} {
        puts "FAIL tests/rules/run_tests.py exited non-zero"
        incr failed
    }
}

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

# SIGN-OFF
set configurations [lsort [glob -nocomplain signoff/*.toml]]
set configurations [lsearch -all -inline -not -regexp $configurations {(\.limits|/corners)\.toml$}]
if {[llength $configurations] == 0} {
    puts "FAIL no sign-off configuration in signoff/"
    incr failed
}
foreach configuration $configurations {
    puts "== signoff run $configuration"
    if {[catch {exec signoff run $configuration >@stdout 2>@stderr}]} {
        puts "FAIL signoff run $configuration"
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
