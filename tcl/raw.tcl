# ngspice raw file reader (binary and ASCII)

namespace eval raw {}

# Read every plot of a raw file. Each plot is a dict with keys
# plotname, flags, complex, names, points and data (name -> list of values;
# a complex value is a two-element list {re im}).
proc raw::read {path} {
    if {![file readable $path]} {
        error "raw: cannot read $path"
    }
    set channel [open $path rb]
    set text [::read $channel]
    close $channel
    if {[string length $text] == 0} {
        error "raw: $path is empty"
    }

    set plots {}
    set position 0
    set length [string length $text]
    while {$position < $length} {
        # skip blank lines between plots
        if {[string index $text $position] eq "\n"} {
            incr position
            continue
        }
        lappend plots [raw::ReadPlot $path $text position]
    }
    if {[llength $plots] == 0} {
        error "raw: $path holds no plot"
    }
    return $plots
}

# One plot from text at the position held in the caller's variable
proc raw::ReadPlot {path text positionName} {
    upvar 1 $positionName position
    lassign [raw::ReadHeader $path $text position] header names points format
    set count [llength $names]
    set flags [expr {[dict exists $header flags] ? [dict get $header flags] : "real"}]
    set complex [expr {[string first complex $flags] >= 0}]

    if {$format eq "Binary:"} {
        set columns [raw::ReadBinary $path $text position $count $points $complex]
    } else {
        set columns [raw::ReadAscii $path $text position $count $points $complex]
    }

    set data [dict create]
    foreach name $names column $columns {
        dict set data $name $column
    }
    set plotname [expr {[dict exists $header plotname] ? [dict get $header plotname] : ""}]
    return [dict create plotname $plotname flags $flags complex $complex \
        names $names points $points data $data]
}

# Header lines up to Binary: or Values:; returns the other header fields, the
# variable names, the point count and the data format
proc raw::ReadHeader {path text positionName} {
    upvar 1 $positionName position
    set header [dict create]
    set names {}
    set count -1
    set points -1
    set format ""
    while {1} {
        set end [string first "\n" $text $position]
        if {$end < 0} {
            error "raw: $path ends inside a header"
        }
        set line [string trimright [string range $text $position [expr {$end - 1}]] "\r"]
        set position [expr {$end + 1}]
        if {$line eq "Binary:" || $line eq "Values:"} {
            set format $line
            break
        }
        if {![regexp {^([A-Za-z. ]+):\s*(.*)$} $line -> key value]} {
            error "raw: $path has an unreadable header line: $line"
        }
        switch -- $key {
            "No. Variables" {
                if {![string is integer -strict $value] || $value < 1} {
                    error "raw: $path has a bad variable count: $value"
                }
                set count $value
            }
            "No. Points" {
                if {![string is integer -strict $value] || $value < 0} {
                    error "raw: $path has a bad point count: $value"
                }
                set points $value
            }
            "Variables" {
                set names [raw::ReadVariables $path $text position $count]
            }
            default {
                dict set header [string tolower $key] $value
            }
        }
    }
    if {$count < 1 || $points < 0 || [llength $names] != $count} {
        error "raw: $path has an incomplete header"
    }
    return [list $header $names $points $format]
}

# The variable list, one "index name type" line a variable
proc raw::ReadVariables {path text positionName count} {
    upvar 1 $positionName position
    if {$count < 1} {
        error "raw: $path lists variables before their count"
    }
    set names {}
    for {set index 0} {$index < $count} {incr index} {
        set end [string first "\n" $text $position]
        if {$end < 0} {
            error "raw: $path ends inside the variable list"
        }
        set entry [string trim [string range $text $position [expr {$end - 1}]]]
        set position [expr {$end + 1}]
        set fields [regexp -all -inline {\S+} $entry]
        if {[llength $fields] < 3 || [lindex $fields 0] != $index} {
            error "raw: $path has a bad variable entry: $entry"
        }
        lappend names [lindex $fields 1]
    }
    return $names
}

proc raw::ReadBinary {path text positionName count points complex} {
    upvar 1 $positionName position
    set width [expr {$complex ? 2 : 1}]
    set values [expr {$count * $points * $width}]
    set bytes [expr {8 * $values}]
    if {$position + $bytes > [string length $text]} {
        set have [expr {[string length $text] - $position}]
        error "raw: $path is truncated: $bytes data bytes expected, $have found"
    }
    binary scan $text @${position}q$values flat
    incr position $bytes

    for {set variable 0} {$variable < $count} {incr variable} {
        set column($variable) {}
    }
    set index 0
    for {set point 0} {$point < $points} {incr point} {
        for {set variable 0} {$variable < $count} {incr variable} {
            if {$complex} {
                lappend column($variable) [lrange $flat $index [expr {$index + 1}]]
                incr index 2
            } else {
                lappend column($variable) [lindex $flat $index]
                incr index
            }
        }
    }
    set columns {}
    for {set variable 0} {$variable < $count} {incr variable} {
        lappend columns $column($variable)
    }
    return $columns
}

proc raw::ReadAscii {path text positionName count points complex} {
    upvar 1 $positionName position
    for {set variable 0} {$variable < $count} {incr variable} {
        set column($variable) {}
    }
    for {set point 0} {$point < $points} {incr point} {
        for {set variable 0} {$variable < $count} {incr variable} {
            # points are separated by blank lines
            set line ""
            while {$line eq ""} {
                set end [string first "\n" $text $position]
                if {$end < 0} {
                    error "raw: $path is truncated at point $point of $points"
                }
                set line [string trim [string range $text $position [expr {$end - 1}]]]
                set position [expr {$end + 1}]
            }
            set fields [regexp -all -inline {\S+} $line]
            if {$variable == 0} {
                if {[llength $fields] != 2 || [lindex $fields 0] != $point} {
                    error "raw: $path has a bad line at point $point: $line"
                }
                set field [lindex $fields 1]
            } else {
                if {[llength $fields] != 1} {
                    error "raw: $path has a bad line at point $point: $line"
                }
                set field [lindex $fields 0]
            }
            set parts [split $field ,]
            foreach part $parts {
                if {![string is double -strict $part]} {
                    error "raw: $path has a value that is no number at point $point: $field"
                }
            }
            if {$complex} {
                if {[llength $parts] != 2} {
                    error "raw: $path has a complex value without two parts: $field"
                }
                set value $parts
            } else {
                if {[llength $parts] != 1} {
                    error "raw: $path has a real value with two parts: $field"
                }
                set value [lindex $parts 0]
            }
            lappend column($variable) $value
        }
    }
    set columns {}
    for {set variable 0} {$variable < $count} {incr variable} {
        lappend columns $column($variable)
    }
    return $columns
}

# The plot whose name matches pattern (the last one if several do)
proc raw::plot {plots pattern} {
    set found {}
    foreach plot $plots {
        if {[string match -nocase $pattern [dict get $plot plotname]]} {
            set found $plot
        }
    }
    if {$found eq ""} {
        error "raw: no plot matches $pattern"
    }
    return $found
}

# One vector by name, matched without regard to case
proc raw::vector {plot name} {
    foreach candidate [dict get $plot names] {
        if {[string equal -nocase $candidate $name]} {
            return [dict get $plot data $candidate]
        }
    }
    error "raw: no vector $name in plot [dict get $plot plotname]"
}

# Magnitude of a complex vector (or absolute value of a real one)
proc raw::magnitude {values} {
    set result {}
    foreach value $values {
        if {[llength $value] == 2} {
            lassign $value re im
            lappend result [expr {hypot($re, $im)}]
        } else {
            lappend result [expr {abs($value)}]
        }
    }
    return $result
}

# Real part of a vector
proc raw::real {values} {
    set result {}
    foreach value $values {
        lappend result [lindex $value 0]
    }
    return $result
}
