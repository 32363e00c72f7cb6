# Draw one cell in Magic

set root [file normalize [file join [file dirname [info script]] ..]]
set build [file normalize [expr {[info exists env(OVELA_BUILD)] ? $env(OVELA_BUILD) : [file join $root build]}]]
set name [expr {[info exists env(OVELA_CELL)] ? $env(OVELA_CELL) : ""}]

# Report a failure and leave Magic with a non-zero status
proc stop {message} {
    puts stderr $message
    exit 1
}

if {$name eq ""} { stop "ovela: no cell named; set OVELA_CELL" }
set cells [file normalize [expr {[info exists env(OVELA_CELLS)] ? $env(OVELA_CELLS) : [file join $root cells]}]]
set script [file join $cells $name $name.tcl]
if {![file readable $script]} { stop "ovela: $name: no cell script at $script" }

# work in an empty folder, so no stale layout of the same name is read back
set scratch [file join $build work $name]
file delete -force $scratch
file mkdir $scratch
cd $scratch

if {[catch {source [file join $root layout ovela.tcl]} problem]} {
    stop "ovela: the drawing procedures do not load: $problem"
}
# run the cell script in a proc of its own, with the drawing commands in reach
namespace eval ::ovela::script { namespace path ::ovela }
proc ::ovela::script::run {file} { source $file }
if {[catch {ovela::script::run $script} problem]} {
    if {![string match "ovela: *" $problem]} { set problem "ovela: $name: $script: $problem" }
    stop $problem
}
if {$ovela::cell ne $name} { stop "ovela: $name: the script drew no cell named $name" }
if {[catch {ovela::finish $build} problem]} { stop "ovela: $name: cannot write the views: $problem" }
puts "ovela: $name drawn, [expr {round($ovela::width / $ovela::site)}] sites"
quit -noprompt
