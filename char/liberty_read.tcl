# Liberty reader

namespace eval libread {
    variable tokens {}
    variable offsets {}
    variable position 0
    variable source {}
    variable firstline 1
}

# Split text into tokens and their offsets
proc libread::tokenize {text} {
    variable tokens
    variable offsets

    # Blank the backslash of a continuation but keep its newline, so that
    # line numbers in messages stay those of the file.
    regsub -all {\\(?=[ \t]*\r?\n)} $text { } text

    # A lone quote is its own token, so an unterminated string is refused
    # by the parser instead of being skipped.
    set pattern {/\*[^*]*\*+(?:[^/*][^*]*\*+)*/|"[^"]*"|[(){}:;,]|[^\s(){}:;,"]+|"}
    set tokens {}
    set offsets {}
    foreach span [regexp -all -inline -indices $pattern $text] {
        lassign $span first last
        set token [string range $text $first $last]
        if {[string match {/\**\*/} $token] && [string length $token] >= 4} {
            continue
        }
        lappend tokens $token
        lappend offsets $first
    }
    return $text
}

# Stop with the line of the current token
proc libread::fail {message} {
    variable offsets
    variable position
    variable source
    variable firstline

    set offset [lindex $offsets $position]
    if {$offset eq ""} {
        set offset [string length $source]
    }
    set line [expr {$firstline + [regexp -all \n [string range $source 0 [expr {$offset - 1}]]]}]
    error "line $line: $message"
}

# Strip the quotes of a string token
proc libread::unquote {token} {
    if {[string index $token 0] eq "\""} {
        return [string range $token 1 end-1]
    }
    return $token
}

# Test for a token that is neither punctuation nor a lone quote
proc libread::isword {token} {
    return [expr {$token ne "" && $token ni {( ) \{ \} : ; , \"}}]
}

# Read the arguments of a complex attribute or group up to the closing parenthesis
proc libread::arguments {} {
    variable tokens
    variable position

    set arguments {}
    set parts {}
    set seen 0
    while {1} {
        if {$position >= [llength $tokens]} {
            fail "no closing parenthesis"
        }
        set token [lindex $tokens $position]
        incr position
        switch -- $token {
            ) {
                if {$seen || [llength $parts]} {
                    lappend arguments [join $parts " "]
                }
                return $arguments
            }
            , {
                lappend arguments [join $parts " "]
                set parts {}
                set seen 1
            }
            default {
                if {![isword $token] && [string index $token 0] ne "\""} {
                    incr position -1
                    fail "unexpected \"$token\" in a list of arguments"
                }
                if {$token eq "\""} {
                    incr position -1
                    fail "unterminated string"
                }
                lappend parts [unquote $token]
            }
        }
    }
}

# Read statements up to the brace that closes the group, or to the end
proc libread::statements {top} {
    variable tokens
    variable position

    set attributes {}
    set children {}
    set count [llength $tokens]
    while {$position < $count} {
        set word [lindex $tokens $position]
        if {$word eq "\}"} {
            if {$top} {
                fail "unmatched closing brace"
            }
            return [list $attributes $children]
        }
        if {![isword $word] || [string index $word 0] eq "\""} {
            fail "unparsed construct at \"$word\""
        }
        incr position
        set next [lindex $tokens $position]

        # Simple attribute
        if {$next eq ":"} {
            incr position
            set parts {}
            while {1} {
                if {$position >= $count} {
                    fail "no semicolon after attribute $word"
                }
                set token [lindex $tokens $position]
                if {$token eq ";"} {
                    break
                }
                if {$token eq "\""} {
                    fail "unterminated string"
                }
                if {![isword $token]} {
                    fail "unparsed value of attribute $word at \"$token\""
                }
                lappend parts [unquote $token]
                incr position
            }
            if {![llength $parts]} {
                fail "attribute $word has no value"
            }
            incr position
            lappend attributes $word [join $parts " "]
            continue
        }

        if {$next ne "("} {
            incr position -1
            fail "unparsed construct at \"$word\""
        }
        incr position
        set arguments [arguments]
        set next [lindex $tokens $position]

        # Complex attribute
        if {$next eq ";"} {
            incr position
            lappend attributes $word $arguments
            continue
        }

        # Group
        if {$next ne "\{"} {
            fail "unparsed construct after $word (...)"
        }
        incr position
        lassign [statements 0] inner nested
        if {$position >= $count} {
            fail "group $word ([join $arguments ,]) is not closed"
        }
        incr position
        lappend children [list $word [join $arguments ,] $inner $nested]
    }
    if {!$top} {
        fail "missing closing brace"
    }
    return [list $attributes $children]
}

# Parse Liberty text into {type name attributes children}
proc libread::parse {text {line 1}} {
    variable tokens
    variable offsets
    variable position
    variable source
    variable firstline

    set source [tokenize $text]
    set firstline $line
    set position 0
    lassign [statements 1] attributes children
    set tokens {}
    set offsets {}
    set source {}
    return [list file {} $attributes $children]
}

# First value of an attribute, or empty
proc libread::attr {group name} {
    foreach {key value} [lindex $group 2] {
        if {$key eq $name} {
            return $value
        }
    }
    return ""
}

# Every value of an attribute, in order
proc libread::attrs {group name} {
    set values {}
    foreach {key value} [lindex $group 2] {
        if {$key eq $name} {
            lappend values $value
        }
    }
    return $values
}

# Child groups of one type, and of one name if given
proc libread::find {group type args} {
    set found {}
    foreach child [lindex $group 3] {
        if {[lindex $child 0] ne $type} {
            continue
        }
        if {[llength $args] && [lindex $child 1] ne [lindex $args 0]} {
            continue
        }
        lappend found $child
    }
    return $found
}

# Cell group of that name anywhere in the tree
proc libread::cell {tree name} {
    if {[lindex $tree 0] eq "cell" && [lindex $tree 1] eq $name} {
        return $tree
    }
    foreach child [lindex $tree 3] {
        if {[lindex $child 0] eq "cell"} {
            if {[lindex $child 1] eq $name} {
                return $child
            }
            continue
        }
        if {![catch {cell $child $name} found]} {
            return $found
        }
    }
    error "no cell $name"
}

# Test for a plain decimal number; Tcl alone would also take 0x1A, nan and inf
proc libread::isnumber {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# Split a comma list into numbers
proc libread::numbers {text what} {
    set numbers {}
    foreach item [split $text ,] {
        set item [string trim $item]
        if {![isnumber $item]} {
            error "$what: \"$item\" is not a number"
        }
        lappend numbers $item
    }
    return $numbers
}

# Index lists and values of a table group as a dict
proc libread::table {group} {
    set name [lindex $group 0]
    set table {}
    set shape {}
    foreach key {index_1 index_2 index_3} {
        set lists [attrs $group $key]
        if {![llength $lists]} {
            continue
        }
        if {$key eq "index_3"} {
            error "$name: tables of three indices are not read"
        }
        if {[llength $lists] > 1} {
            error "$name: $key given twice"
        }
        if {$key eq "index_2" && ![dict exists $table index_1]} {
            error "$name: index_2 without index_1"
        }
        dict set table $key [numbers [join [lindex $lists 0] ,] "$name $key"]
        lappend shape [llength [dict get $table $key]]
    }
    foreach key {index_1 index_2} {
        if {![dict exists $table $key]} {
            dict set table $key {}
        }
    }

    # Check the count against the indices, and row by row for two of them
    set rows [attrs $group values]
    if {[llength $rows] != 1} {
        error "$name: [llength $rows] values attributes"
    }
    set rows [lindex $rows 0]
    set values {}
    foreach row $rows {
        set numbers [numbers $row "$name values"]
        if {[llength $shape] == 2 && [llength $rows] > 1 && [llength $numbers] != [lindex $shape 1]} {
            error "$name: a row of [llength $numbers] values for index_2 of [lindex $shape 1]"
        }
        lappend values {*}$numbers
    }
    set size 1
    foreach length $shape {
        set size [expr {$size * $length}]
    }
    if {[llength $values] != $size} {
        set described [expr {[llength $shape] ? [join $shape x] : "scalar"}]
        error "$name: [llength $values] values for a $described table"
    }
    dict set table values $values
    return $table
}

# Library header and one cell of a file, parsed as one library group
proc libread::load {file name} {
    if {![file isfile $file] || ![file readable $file]} {
        error "no file $file"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel

    # Find the cell without parsing the rest of the library
    regsub -all {[][\\.^$*+?(){}|]} $name {\\&} pattern
    if {![regexp -indices "\\mcell\\s*\\(\\s*\"?$pattern\"?\\s*\\)\\s*\\x7b" $text span]} {
        error "$file: no cell $name"
    }
    set start [lindex $span 0]
    set open [lindex $span 1]
    set close [closing $text $open $file]

    # Close the groups that the header leaves open
    regexp -indices {\mcell\s*\(} $text first
    set header [string range $text 0 [expr {[lindex $first 0] - 1}]]
    tokenize $header
    variable tokens
    set depth 0
    foreach token $tokens {
        switch -- $token {
            \{ {incr depth}
            \} {incr depth -1}
        }
    }
    if {[catch {parse "$header[string repeat \} $depth]"} tree]} {
        error "$file $tree"
    }
    set library [lindex [find $tree library] 0]
    if {$library eq ""} {
        set library [list library {} [lindex $tree 2] {}]
    }

    set line [expr {1 + [regexp -all \n [string range $text 0 [expr {$start - 1}]]]}]
    if {[catch {parse [string range $text $start $close] $line} tree]} {
        error "$file $tree"
    }
    set children [lindex $library 3]
    lappend children {*}[lindex $tree 3]
    lset library 3 $children
    return $library
}

# Offset of the brace that closes the group opened at an offset
proc libread::closing {text open file} {
    set depth 0
    set index $open
    while {[regexp -start $index -indices {[{}"]|/\*} $text span]} {
        set at [lindex $span 0]
        switch -- [string index $text $at] {
            \{ {
                incr depth
            }
            \} {
                incr depth -1
                if {$depth == 0} {
                    return $at
                }
            }
            \" {
                set at [string first \" $text [expr {$at + 1}]]
                if {$at < 0} {
                    break
                }
            }
            / {
                set at [string first */ $text [expr {$at + 2}]]
                if {$at < 0} {
                    break
                }
                incr at
            }
        }
        set index [expr {$at + 1}]
    }
    set line [expr {1 + [regexp -all \n [string range $text 0 $open]]}]
    error "$file line $line: group is not closed"
}
