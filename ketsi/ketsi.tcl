# ketsi: sizing of current references and bias distribution

namespace eval ::ketsi {
    variable home [file dirname [file normalize [info script]]]
}

# Errors that a user can mend carry the error code KETSI, so the command line
# prints them as one line and not as a Tcl traceback.
proc ::ketsi::fail {message} {
    return -code error -errorcode KETSI $message
}

# Options of a command as --name value pairs over their defaults
proc ::ketsi::options {command defaults arguments} {
    set options $defaults
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        if {![dict exists $options $option] || ![llength $arguments]} {
            fail "$command: unknown option or missing value '$option' (options: [join [dict keys $options] {, }])"
        }
        set arguments [lassign $arguments value]
        dict set options $option $value
    }
    return $options
}

proc ::ketsi::read_text {path} {
    set channel [open $path r]
    try {
        read $channel
    } finally {
        close $channel
    }
}

proc ::ketsi::write_text {path text} {
    set channel [open $path w]
    try {
        puts -nonewline $channel $text
    } finally {
        close $channel
    }
}

foreach part {kit model gate resistor params extract mismatch char fit pending plot proof size/common size/ptat size/ctat size/summing bench ratio} {
    set path [file join $::ketsi::home $part.tcl]
    if {[file exists $path]} {
        source $path
    }
}
unset part path

package provide ketsi 0.1
