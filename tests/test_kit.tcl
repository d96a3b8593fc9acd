# Kit header and test plumbing
source [file join [file dirname [info script]] lib check.tcl]
source [file join [file dirname [info script]] lib kit.tcl]

check::case kit_header_tt {
    set text [kit::header tt]
    check::true {[string match "*parameters_fet_tt.spice*" $text]} "no tt parameters in the header"
    check::true {[string match "*.param v06=0.60*" $text]} "no v06 parameter"
}

check::case kit_unknown_corner {
    check::fails "a corner of another kit" {kit::header nokit} "unknown corner"
}

check::summary
