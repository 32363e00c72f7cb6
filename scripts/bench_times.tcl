# ngspice time per bench and corner

set corners {
    tt_1p20V_25C ss_1p08V_125C ff_1p32V_m40C tt_0p80V_25C sf_1p08V_125C
    fs_1p32V_m40C ss_0p80V_125C ss_0p80V_m40C sf_0p80V_m40C
}

# Read the analysis line, which ngspice-45 writes after a plain run and after
# `rusage time` in a control block; the elapsed line is missing after a
# control block. Both are wall time, not CPU time: on a core shared with a
# busy loop, a deck that took 21.7 s of CPU printed 42.5 s of analysis and
# 43.5 s elapsed. Analysis leaves out loading the models and the deck.
set figure {Total analysis time (seconds)}

# Report one line and stop
proc stop {message} {
    puts stderr "bench_times: [string map {\n " "} $message]"
    exit 1
}

# Read the seconds of one run folder
proc seconds {folder} {
    global figure
    set log [file join $folder run.log]
    if {![file isfile $log]} {
        stop "$folder: no run.log"
    }
    if {[catch {open $log} channel]} {
        stop "$folder: $channel"
    }
    set text [read $channel]
    close $channel

    set lines [regexp -all -inline -line {^\s*Total analysis time \(seconds\).*$} $text]
    if {[llength $lines] == 0} {
        stop "$folder: run.log has no \"$figure\" line"
    }
    if {[llength $lines] > 1} {
        stop "$folder: run.log has [llength $lines] \"$figure\" lines"
    }
    set line [string trim [lindex $lines 0]]
    if {![regexp {=\s*(\S*)$} $line -> value]} {
        stop "$folder: cannot read \"$line\""
    }

    # Refuse signs, hex, nan, inf and overflow
    if {![regexp {^([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
            || [catch {expr {double($value) - double($value)}}]} {
        stop "$folder: \"$value\" is not a finite number of seconds"
    }
    return [expr {double($value)}]
}

# Order corners by the corner list, others after them by name
proc rank {corner} {
    global corners
    set index [lsearch -exact $corners $corner]
    if {$index < 0} {
        return [list 1 $corner]
    }
    return [list 0 [format %04d $index]]
}

proc compare_corners {first second} {
    return [string compare [rank $first] [rank $second]]
}

proc main {arguments} {
    global figure
    if {[llength $arguments] != 1} {
        stop "usage: tclsh scripts/bench_times.tcl OUT"
    }
    set out [lindex $arguments 0]
    set spec [file join $out spec]
    if {![file isdirectory $spec]} {
        stop "$out: no spec folder"
    }
    set benches [lsort [lmap path [glob -nocomplain -types d -directory $spec *] {file tail $path}]]
    if {[llength $benches] == 0} {
        stop "$spec: no bench folder"
    }

    # Sum runs and seconds by bench, corner and kind
    set sums {}
    foreach bench $benches {
        set folders [glob -nocomplain -types d -directory [file join $spec $bench] *]
        if {[llength $folders] == 0} {
            stop "[file join $spec $bench]: no run folder"
        }
        foreach folder $folders {
            set name [file tail $folder]
            if {[regexp {^(.+)_sample_[0-9]+$} $name -> corner]} {
                set kind samples
            } elseif {[string match *_sample_* $name]} {
                stop "$folder: cannot read the sample number"
            } else {
                set corner $name
                set kind nominal
            }
            set key [list $bench $corner $kind]
            if {![dict exists $sums $key]} {
                dict set sums $key {0 0.0}
            }
            lassign [dict get $sums $key] runs total
            dict set sums $key [list [incr runs] [expr {$total + [seconds $folder]}]]
        }
    }

    # Print the table
    set benchWidth [tcl::mathfunc::max 5 {*}[lmap bench $benches {string length $bench}]]
    set cornerWidth [tcl::mathfunc::max 6 {*}[lmap key [dict keys $sums] {string length [lindex $key 1]}]]
    set row "%-${benchWidth}s  %-${cornerWidth}s  %-7s  %5s  %10s"
    puts "ngspice time per bench in [file normalize $spec]"
    puts "Seconds are the sum of the \"$figure\" lines in run.log, the wall time of each ngspice run."
    puts "They are not CPU time, and match it only where every run had one thread and a core to itself."
    puts ""
    puts [format $row bench corner kind runs seconds]
    set allRuns 0
    set allSeconds 0.0
    foreach bench $benches {
        set benchRuns 0
        set benchSeconds 0.0
        set names [lsort -unique [lmap key [dict keys $sums] {
            if {[lindex $key 0] ne $bench} continue
            lindex $key 1
        }]]
        foreach corner [lsort -command compare_corners $names] {
            foreach kind {nominal samples} {
                if {![dict exists $sums [list $bench $corner $kind]]} {
                    continue
                }
                lassign [dict get $sums [list $bench $corner $kind]] runs total
                puts [format $row $bench $corner $kind $runs [format %.3f $total]]
                incr benchRuns $runs
                set benchSeconds [expr {$benchSeconds + $total}]
            }
        }
        puts [format $row $bench total "" $benchRuns [format %.3f $benchSeconds]]
        incr allRuns $benchRuns
        set allSeconds [expr {$allSeconds + $benchSeconds}]
    }
    puts [format $row total "" "" $allRuns [format %.3f $allSeconds]]
}

if {[catch {main $argv} message]} {
    stop $message
}
