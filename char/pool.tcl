# ngspice worker pool

namespace eval pool {
    variable workers 1
    variable queue {}
    variable running {}
    variable failure ""
    variable done 0
    variable pending 0
    variable spiceinit ""
    variable simulator ngspice
}

# Lines that void a run wherever they appear in its log
set pool::voiding {error aborted {timestep too small}}

# Last words of a whole run: ngspice's own summary, or this echo from a control section
set pool::summary "Total elapsed time"
set pool::closing "end of deck"

# Start the pool with one ngspice thread for each worker
proc pool::start {count} {
    variable workers $count
    variable queue {}
    variable running {}
    variable failure ""
    variable pending 0
    variable spiceinit
    variable simulator

    if {[auto_execok $simulator] eq ""} {
        error "char: $simulator is not on PATH"
    }
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set spiceinit "set num_threads=1\n"
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        set library [file join $kit $model.osdi]
        if {![file readable $library]} { error "char: no compiled model $library" }
        append spiceinit "osdi '$library'\n"
    }
}

# Queue one deck; the callback gets the measurements as a dict
proc pool::submit {folder deck expect callback} {
    variable queue
    variable pending
    variable failure
    if {$failure ne ""} return
    file delete -force $folder
    file mkdir $folder
    write [file join $folder deck.sp] $deck
    write [file join $folder .spiceinit] $pool::spiceinit
    lappend queue [list $folder $expect $callback]
    incr pending
    after idle pool::launch
}

proc pool::write {file text} {
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
}

proc pool::launch {} {
    variable pending
    variable queue
    variable running
    variable workers
    variable failure
    variable simulator
    while {$failure eq "" && [llength $running] < $workers && [llength $queue] > 0} {
        set queue [lassign $queue job]
        lassign $job folder expect callback
        set command [list $simulator -b -o run.log deck.sp]
        set here [pwd]
        cd $folder
        set started [catch {open "|$command 2>@1" r} channel]
        cd $here
        if {$started} {
            incr pending -1
            fail "$folder: ngspice did not start: $channel"
            if {[llength $running] == 0} { set pool::done 1 }
            return
        }
        fconfigure $channel -blocking 0
        lappend running $channel
        fileevent $channel readable [list pool::finished $channel $folder $expect $callback]
    }
}

# Collect a run when its process ends
proc pool::finished {channel folder expect callback} {
    variable running
    variable pending
    variable failure

    read $channel
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message options]
    set index [lsearch -exact $running $channel]
    set running [lreplace $running $index $index]
    incr pending -1

    if {$failure eq ""} {
        if {[catch {
            if {$status} {
                error "ngspice ended badly: [lindex [split [string trim $message] \n] end]"
            }
            set values [measurements [file join $folder run.log] $expect]
        } problem]} {
            fail "$folder: $problem"
        } elseif {[catch {uplevel #0 [linsert $callback end $values]} problem]} {
            fail "$folder: $problem"
        }
    }
    launch
    if {$pending == 0 || ($failure ne "" && [llength $running] == 0)} {
        set pool::done 1
    }
}

# Read every expected measurement from a log, refusing any voided run
proc pool::measurements {log expect} {
    variable voiding
    if {![file readable $log]} { error "no log" }
    set channel [open $log]
    set text [read $channel]
    close $channel

    foreach line [split $text \n] {
        foreach word $voiding {
            if {[string match -nocase "*$word*" $line]} {
                error "log says: [string trim $line]"
            }
        }
    }
    # only ngspice's own notes may follow the closing echo
    set lines [lsearch -all -inline -not -regexp [split $text \n] {^\s*$}]
    set tail [lrange $lines [expr {[lsearch -exact $lines $pool::closing] + 1}] end]
    set closed [expr {$pool::closing in $lines && [llength [lsearch -all -not -glob $tail "Note: *"]] == 0}]
    if {![string match "*$pool::summary*" $text] && !$closed} {
        error "log is truncated"
    }

    set values {}
    foreach name $expect {
        set pattern "(?n)^[string tolower $name]\\s*=\\s*(\\S+)"
        if {![regexp $pattern $text -> value]} {
            error "measurement $name did not come back"
        }
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "measurement $name is $value"
        }
        dict set values $name $value
    }
    return $values
}

# Stop the run at the first failure and end the runs still going
proc pool::fail {message} {
    variable failure
    variable running
    variable queue
    if {$failure ne ""} return
    set failure $message
    set queue {}
    foreach channel $running {
        foreach process [pid $channel] { catch {exec kill $process} }
    }
}

# Wait until every queued deck has run; any failure is an error
proc pool::wait {} {
    variable pending
    variable failure
    variable running
    if {$pending > 0} {
        set pool::done 0
        vwait pool::done
    }
    while {[llength $running] > 0} {
        set pool::done 0
        vwait pool::done
    }
    if {$failure ne ""} { error "char: $failure" }
}
