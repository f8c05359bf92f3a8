source [file join [file dirname [info script]] wave.tcl]

# SG13_LV DEVICES
# Terminals are wrdata columns of stress.txt, or 0 for ground. The record must hold every column
# named here, and a device added to the macro gets a row here.
set devices {
    group  device        drain                    gate                     source                   body
    core   xmn1          v(xvco.tp)               v(xvco.xcore.gate_n1)    v(xvco.xcore.sn)         0
    core   xmn2          v(xvco.tn)               v(xvco.xcore.gate_n2)    v(xvco.xcore.sn)         0
    core   xmp1          v(xvco.tp)               v(xvco.xcore.gate_p1)    v(xvco.xcore.sp)         v(vdd_pin)
    core   xmp2          v(xvco.tn)               v(xvco.xcore.gate_p2)    v(xvco.xcore.sp)         v(vdd_pin)
    core   xmn3_xmn4     v(xvco.xcore.sn)         v(xvco.ct)               0                        0
    core   xmp3_xmp4     v(xvco.xcore.sp)         v(xvco.ct)               v(vdd_pin)               v(vdd_pin)
    core   xreplica_n    v(xvco.xcore.bias_n)     v(xvco.xcore.bias_n)     0                        0
    core   xreplica_p    v(xvco.xcore.bias_p)     v(xvco.xcore.bias_p)     v(vdd_pin)               v(vdd_pin)
    bank   xswitch0      v(xvco.xbank.cell0_p)    v(xvco.xbank.gate0)      v(xvco.xbank.cell0_n)    0
    bank   xswitch1      v(xvco.xbank.cell1_p)    v(xvco.xbank.gate1)      v(xvco.xbank.cell1_n)    0
    bank   xswitch2      v(xvco.xbank.cell2_p)    v(xvco.xbank.gate1)      v(xvco.xbank.cell2_n)    0
    bank   xinvert0_n    v(xvco.xbank.gate0)      v(xvco.xbank.bit0)       0                        0
    bank   xinvert0_p    v(xvco.xbank.gate0)      v(xvco.xbank.bit0)       v(vdd_pin)               v(vdd_pin)
    bank   xpass0_n      v(xvco.ct)               v(xvco.xbank.bit0)       v(xvco.xbank.plate_bias0) 0
    bank   xpass0_p      v(xvco.ct)               v(xvco.xbank.gate0)      v(xvco.xbank.plate_bias0) v(vdd_pin)
    bank   xpull0        v(xvco.xbank.plate_bias0) v(xvco.xbank.gate0)     0                        0
    bank   xinvert1_n    v(xvco.xbank.gate1)      v(xvco.xbank.bit1)       0                        0
    bank   xinvert1_p    v(xvco.xbank.gate1)      v(xvco.xbank.bit1)       v(vdd_pin)               v(vdd_pin)
    bank   xpass1_n      v(xvco.ct)               v(xvco.xbank.bit1)       v(xvco.xbank.plate_bias1) 0
    bank   xpass1_p      v(xvco.ct)               v(xvco.xbank.gate1)      v(xvco.xbank.plate_bias1) v(vdd_pin)
    bank   xpull1        v(xvco.xbank.plate_bias1) v(xvco.xbank.gate1)     0                        0
    buffer xmb1          v(outp)                  v(xvco.xbuffer.gate_p)   v(xvco.xbuffer.sp)       0
    buffer xmb2          v(outn)                  v(xvco.xbuffer.gate_n)   v(xvco.xbuffer.sn)       0
}

proc device_rows {table} {
    set heading {group device drain gate source body}
    if {[lrange $table 0 5] ne $heading || [llength $table] % 6 != 0} {
        error "device table must be rows of: $heading"
    }
    lrange $table 6 end
}

proc terminal_columns {rows} {
    set columns {}
    foreach {group device drain gate source body} $rows {
        foreach node [list $drain $gate $source $body] {
            if {$node ne "0" && $node ni $columns} {
                lappend columns $node
            }
        }
    }
    return $columns
}

# Largest |gate - other| over the record, and the index of its first sample.
proc peak {wave gate other} {
    set largest -1.0
    set at 0
    set index 0
    if {$other eq "0"} {
        foreach g [dict get $wave $gate] {
            if {abs($g) > $largest} {
                set largest [expr {abs($g)}]
                set at $index
            }
            incr index
        }
    } else {
        foreach g [dict get $wave $gate] x [dict get $wave $other] {
            if {abs($g - $x) > $largest} {
                set largest [expr {abs($g - $x)}]
                set at $index
            }
            incr index
        }
    }
    list $largest $at
}

# MEASUREMENT
run_post {
    set rows [device_rows $devices]
    set path [file join [bench_folder] stress.txt]
    set wave [read_wave $path [terminal_columns $rows]]
    set time [dict get $wave time]

    set groups {}
    set worst {}
    foreach {group device drain gate source body} $rows {
        foreach {pair other} [list "gate to source" $source "gate to drain" $drain "gate to body" $body] {
            lassign [peak $wave $gate $other] volts index
            if {![dict exists $groups $group] || $volts > [dict get $groups $group]} {
                dict set groups $group $volts
            }
            if {$worst eq {} || $volts > [lindex $worst 0]} {
                set worst [list $volts $device $pair [lindex $time $index]]
            }
        }
    }

    figure oxide_peak_v [lindex $worst 0]
    dict for {group volts} $groups {
        figure oxide_${group}_v $volts
    }
    lassign $worst volts device pair at
    puts stderr [format "stress: worst is %s, %s, %.4g V at %s ns" $device $pair $volts [nanoseconds $at]]
}
