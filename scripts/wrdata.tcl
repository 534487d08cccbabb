# Shared reader for ngspice wrdata files

namespace eval ::wrdata {}

# Read a file written with wr_singlescale and wr_vecnames
proc ::wrdata::load {path} {
    if {![file isfile $path]} {
        error "no such file: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set names {}
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        if {![llength $names]} {
            set names $fields
            continue
        }
        if {[llength $fields] != [llength $names]} {
            error "$path line $number: [llength $fields] fields under [llength $names] names"
        }
        foreach field $fields {
            if {![finite $field]} {
                error "$path line $number: not a number: $field"
            }
        }
        lappend rows $fields
    }
    if {![llength $names]} {
        error "$path: empty file"
    }
    if {![llength $rows]} {
        error "$path: no data under the names"
    }
    return [dict create path $path names $names rows $rows]
}

# Check that a field is a finite number
proc ::wrdata::finite {text} {
    if {![string is double -strict $text]} {
        return 0
    }
    return [expr {$text == $text && abs($text) < 1e300}]
}

# Return one column by name, as a list of numbers
proc ::wrdata::column {table name} {
    set found [lsearch -all -exact [dict get $table names] $name]
    if {![llength $found]} {
        error "[dict get $table path]: no column $name (columns: [dict get $table names])"
    }
    if {[llength $found] > 1} {
        error "[dict get $table path]: column $name appears [llength $found] times"
    }
    set index [lindex $found 0]
    set values {}
    foreach row [dict get $table rows] {
        lappend values [expr {double([lindex $row $index])}]
    }
    return $values
}

# Split a command line into one file and -name value options
proc ::wrdata::arguments {argv defaults} {
    set options $defaults
    set files {}
    while {[llength $argv]} {
        set argv [lassign $argv word]
        if {[string match -* $word] && ![string is double -strict $word]} {
            set name [string range $word 1 end]
            if {![dict exists $defaults $name]} {
                error "unknown option $word (options: [join [lmap key [dict keys $defaults] {string cat - $key}]])"
            }
            if {![llength $argv]} {
                error "option $word needs a value"
            }
            set argv [lassign $argv value]
            dict set options $name $value
        } else {
            lappend files $word
        }
    }
    if {[llength $files] != 1} {
        error "expected one data file, got [llength $files]"
    }
    return [list [lindex $files 0] $options]
}

# Check that a numeric option holds a finite number
proc ::wrdata::number {options name} {
    set value [dict get $options $name]
    if {![finite $value]} {
        error "option -$name needs a number, got '$value'"
    }
    return [expr {double($value)}]
}

# Print one result line
proc ::wrdata::report {name value} {
    if {[string is integer -strict $value]} {
        puts "$name = $value"
    } else {
        puts "$name = [format %.6g $value]"
    }
}

# Run a command-line entry, turning every error into a message and exit 1
proc ::wrdata::main {script body} {
    if {[catch {uplevel #0 $body} message]} {
        puts stderr "[file tail $script]: $message"
        exit 1
    }
    exit 0
}
