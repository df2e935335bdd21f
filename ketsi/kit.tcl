# Process kits that ketsi knows, their devices and corner libraries

namespace eval ::ketsi::kit {
    variable kits {
        ihp-sg13g2 {
            vdd 1.2
            mos {sg13_lv_nmos n sg13_lv_pmos p}
            resistors {rppd rhigh}
            mos_library cornerMOSlv.lib
            mos_corners {mos_tt mos_ss mos_ff mos_sf mos_fs}
            mismatch_corner mos_tt_mismatch
            res_library cornerRES.lib
            res_corners {res_typ res_bcs res_wcs}
            spiceinit libs.tech/ngspice/.spiceinit
        }
    }
}

proc ::ketsi::kit::names {} {
    variable kits
    dict keys $kits
}

proc ::ketsi::kit::get {kit {key {}}} {
    variable kits
    if {![dict exists $kits $kit]} {
        ::ketsi::fail "unknown kit '$kit' (ketsi knows [join [names] {, }])"
    }
    if {$key eq {}} {
        return [dict get $kits $kit]
    }
    dict get $kits $kit $key
}

# n or p for a MOS device of the kit
proc ::ketsi::kit::polarity {kit device} {
    set mos [get $kit mos]
    if {![dict exists $mos $device]} {
        ::ketsi::fail "unknown device '$device' in kit $kit (MOS devices: [join [dict keys $mos] {, }])"
    }
    dict get $mos $device
}

proc ::ketsi::kit::resistor {kit name} {
    set known [get $kit resistors]
    if {$name ni $known} {
        ::ketsi::fail "unknown resistor '$name' in kit $kit (resistors: [join $known {, }])"
    }
    return $name
}

proc ::ketsi::kit::corner {kit kind corner} {
    set known [get $kit ${kind}_corners]
    if {$corner ni $known} {
        ::ketsi::fail "unknown $kind corner '$corner' in kit $kit (corners: [join $known {, }])"
    }
    return $corner
}

# The kit's folder under PDK_ROOT, which every command that runs the kit's models needs.
proc ::ketsi::kit::root {kit} {
    global env
    get $kit
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        ::ketsi::fail "PDK_ROOT is not set; it must name the folder that holds $kit"
    }
    set folder [file join $env(PDK_ROOT) $kit]
    if {![file isdirectory $folder]} {
        ::ketsi::fail "no kit $kit under PDK_ROOT ($env(PDK_ROOT))"
    }
    return $folder
}
