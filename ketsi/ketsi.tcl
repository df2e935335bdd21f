# ketsi: sizing of current references and bias distribution

namespace eval ::ketsi {
    variable home [file dirname [file normalize [info script]]]
}

# Errors that a user can mend carry the error code KETSI, so the command line
# prints them as one line and not as a Tcl traceback.
proc ::ketsi::fail {message} {
    return -code error -errorcode KETSI $message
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

foreach part {kit model resistor params extract mismatch char fit pending plot proof} {
    set path [file join $::ketsi::home $part.tcl]
    if {[file exists $path]} {
        source $path
    }
}
unset part path

package provide ketsi 0.1
