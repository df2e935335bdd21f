# SVG plot writer: structure, axes, escaping and refused input
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root ketsi]
package require ketsi

set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] ketsi-plot-[pid]]
file mkdir $work

set options {title "gm/ID of sg13_lv_nmos" xlabel "I_D (A)" ylabel "gm/ID (1/V)" xlog 1 note "ketsi plot gmid"}
set series {
    {label "model, 27 C" colour "#2ca02c" style line points {1e-9 27.3 1e-8 26.1 1e-7 20.4 1e-6 9.8}}
    {label "ngspice, 27 C" colour "#2ca02c" style marker points {1e-9 27.0 1e-7 20.9 1e-6 10.1}}
}

proc draw {name {options {}} {series {}}} {
    if {$options eq ""} {
        set options $::options
    }
    if {$series eq ""} {
        set series $::series
    }
    ::ketsi::read_text [::ketsi::plot::svg [file join $::work $name.svg] $options $series]
}

# Every element opened is closed, in order, under one root.
proc balanced {text} {
    set stack {}
    set roots 0
    foreach {tag close name self} [regexp -all -inline {<(/?)([A-Za-z]+)[^>]*?(/?)>} $text] {
        if {$close ne ""} {
            if {[lindex $stack end] ne $name} {
                return "</$name> closes <[lindex $stack end]>"
            }
            set stack [lrange $stack 0 end-1]
            continue
        }
        if {$stack eq ""} {
            incr roots
        }
        if {$self eq ""} {
            lappend stack $name
        }
    }
    if {$stack ne "" || $roots != 1} {
        return "open at the end: $stack, roots: $roots"
    }
    return ok
}

# numbers under the x axis
proc labels {text} {
    lmap {match label} [regexp -all -inline {y="439" text-anchor="middle">([^<]*)<} $text] {set label}
}

proc refused {options series} {
    set status [catch {::ketsi::plot::svg [file join $::work refused.svg] $options $series} message details]
    list $status [dict get $details -errorcode] $message
}

test plot-elements {one polyline, one circle a marker and one legend circle} -body {
    set text [draw elements]
    list [balanced $text] [regexp -all {<polyline } $text] [regexp -all {<circle } $text] \
        [string match {<?xml version="1.0"*} $text]
} -result {ok 1 4 1}

# The series start and end exactly on 1e-9 and 1e-6, which must not add a decade.
test plot-decades {decades of a log axis from 1e-9 to 1e-6 carry the unit} -body {
    labels [draw decades]
} -result {{1 nA} {10 nA} {100 nA} {1 &#181;A}}

test plot-decade-edge {a marker on a decade lies on the frame} -body {
    regexp -all -inline {<circle cx="(?:80|696)" } [draw edge]
} -result {{<circle cx="80" } {<circle cx="696" }}

test plot-linear {linear ticks step by round numbers} -body {
    set text [draw linear [dict replace $options xlog 0]]
    regexp -all -inline {text-anchor="end">[^<]*<} $text
} -result [lmap value {5 10 15 20 25 30} {set value "text-anchor=\"end\">$value<"}]

test plot-escape {a title with & and < is escaped} -body {
    set text [draw escape [dict replace $options title {R & <C> "x"}]]
    regexp -inline {>R[^<]*</text>} $text
} -result {{>R &amp; &lt;C&gt; &quot;x&quot;</text>}}

test plot-repeat {two writes give the same bytes} -body {
    expr {[draw first] eq [draw second]}
} -result 1

test plot-no-series {no series} -body {
    refused $options {}
} -result {1 KETSI {plot has no series}}

test plot-no-points {a series without points} -body {
    refused $options {{label a colour red style line points {}}}
} -result {1 KETSI {plot series 1 ('a') has no points}}

test plot-odd {a series with an odd count of values} -body {
    refused $options {{label a colour red style line points {1 2 3}}}
} -result {1 KETSI {plot series 1 ('a') has an odd count of values (3)}}

test plot-not-number {text, NaN and Inf are refused} -body {
    lmap value {abc NaN Inf} {
        lindex [refused $options [list [list label a colour red style line points [list 1 $value]]]] 2
    }
} -result [lrepeat 3 {plot series 1 ('a') has a value that is not a finite number}]

test plot-log-zero {a zero x on a log axis} -body {
    refused $options {{label a colour red style line points {1e-9 1 0 2}}}
} -result {1 KETSI {plot series 1 ('a') has x = 0.0, which a log axis cannot show}}

test plot-style {an unknown style} -body {
    refused $options {{label a colour red style bar points {1 2}}}
} -result {1 KETSI {plot series 1 ('a') has style 'bar', not one of line, marker}}

test plot-option {a missing option} -body {
    refused [dict remove $options ylabel] $series
} -result {1 KETSI {plot lacks option ylabel}}

# cleanupTests clears the counts, so read them first
set failed $::tcltest::numTests(Failed)
file delete -force $work
cleanupTests
exit [expr {$failed > 0}]
