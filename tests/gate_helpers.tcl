# Hand gate laws for the sizer tests, written after the fitted model

# A law of one device and corner whose gates draw density (A per um2 of gate) over their area
# at every V_GS from 10 mV up, falling to nothing at 0 V, with no edge or overlap current. The
# law of a PMOS gives the same density with the sign of a PMOS.
proc flat_law {device corner density} {
    set area [::ketsi::gate::Asinh [expr {$density / $::ketsi::gate::scale}]]
    join [list "gate $device $corner \{" \
        "    range {w {0.5 20} l {1 10} temp {-40 125} vgs {0 1.32} vds {0 1.32}}" \
        "    channel_nodes {0.01 1.32}" \
        "    ratio_nodes {0.5 1.0}" \
        "    drains {0.5 1.32}" \
        "    widths {1 10}" \
        "    lengths {1 10}" \
        "    area {$area 0 0 $area 0 0}" \
        "    edge {0 0 0 0 0 0}" \
        "    overlap {[lrepeat 15 0]}" \
        "    ratio {[lrepeat 4 1 0 0]}" \
        "    share {[lrepeat 4 0.5 0 0]}" \
        "    correction {[lrepeat 24 0]}" \
        "\}"] \n
}

# The fitted model with its own gate laws taken out and a flat law at every MOS corner,
# densities a dict of device and density (a device left out has no law), written to path and
# loaded
proc gate_model {path densities} {
    set text {}
    set inside 0
    foreach line [split [::ketsi::read_text [file join $::root model sg13g2.tcl]] \n] {
        if {[string match "gate *" $line]} {
            set inside 1
        }
        if {!$inside} {
            append text $line \n
        } elseif {$line eq "\}"} {
            set inside 0
        }
    }
    dict for {device density} $densities {
        foreach corner {mos_tt mos_ss mos_ff mos_sf mos_fs} {
            append text \n [flat_law $device $corner $density] \n
        }
    }
    ::ketsi::write_text $path $text
    ::ketsi::params::load $path
}
