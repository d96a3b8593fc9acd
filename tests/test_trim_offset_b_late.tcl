# Trim at tt with cell b's clock input 30 ps late in the test deck
source [file join [file dirname [info script]] lib check.tcl]
source [file join [file dirname [info script]] lib trim_env.tcl]
source [file join [file dirname [info script]] lib trim_offset.tcl]

trim_offset::case b
check::summary
