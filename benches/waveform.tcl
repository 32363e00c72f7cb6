# Bench waveform tables

# Waveform file of this run and its supply, from the command line or signoff
proc run_inputs {table} {
    global argv env
    if {[llength $argv] == 1} {
        set file [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set file [file join $env(SIGNOFF_DIR) $table]
    } else {
        fail "no waveform: give a file or set SIGNOFF_DIR"
    }
    if {![info exists env(SIGNOFF_VDD)] || ![string is double -strict $env(SIGNOFF_VDD)] || $env(SIGNOFF_VDD) <= 0} {
        fail "SIGNOFF_VDD is not a supply voltage"
    }
    return [list $file $env(SIGNOFF_VDD)]
}

# Read the waveform table that the deck writes with wrdata
proc load {file} {
    if {![file isfile $file]} { fail "no waveform file $file" }
    set channel [open $file]
    set text [read $channel]
    close $channel

    set lines [split [string trimright $text \n] \n]
    if {[llength $lines] < 3} { fail "$file holds [llength $lines] lines" }
    set names {}
    foreach word [regexp -all -inline {\S+} [lindex $lines 0]] {
        regsub {^v\((.*)\)$} [string tolower $word] {\1} word
        lappend names $word
    }
    if {[lindex $names 0] ne "time"} { fail "$file: the first column is [lindex $names 0], not time" }

    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            fail "$file line $number: [llength $values] values for [llength $names] columns"
        }
        foreach value $values {
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                fail "$file line $number: \"$value\" is not a number"
            }
        }
        lappend rows $values
    }
    return [list $names $rows]
}

# Times at which a column passes a level in one sense, interpolated
proc crossing_times {rows index level sense} {
    set times {}
    set previous {}
    foreach row $rows {
        if {$previous ne ""} {
            set v0 [lindex $previous $index]
            set v1 [lindex $row $index]
            if {$sense * ($v0 - $level) < 0 && $sense * ($v1 - $level) >= 0} {
                set t0 [lindex $previous 0]
                set t1 [lindex $row 0]
                lappend times [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
            }
        }
        set previous $row
    }
    return $times
}

proc rising {rows index level} {
    return [crossing_times $rows $index $level 1]
}

proc falling {rows index level} {
    return [crossing_times $rows $index $level -1]
}

# Index of the first row at or after a time
proc locate {rows time} {
    set low 0
    set high [llength $rows]
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $rows $middle 0] < $time} {
            set low [expr {$middle + 1}]
        } else {
            set high $middle
        }
    }
    return $low
}

# Value of a column at a time, interpolated
proc sample {rows index time} {
    set at [locate $rows $time]
    if {$at >= [llength $rows]} {
        fail "no sample at [format %.4g $time] s, the waveform ends at [lindex $rows end 0] s"
    }
    set row [lindex $rows $at]
    if {$at == 0 || [lindex $row 0] == $time} { return [lindex $row $index] }
    set previous [lindex $rows $at-1]
    lassign [list [lindex $previous 0] [lindex $previous $index] [lindex $row 0] [lindex $row $index]] t0 v0 t1 v1
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}
