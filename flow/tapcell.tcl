cut_rows

# TAP closes both ends of every row. Inside a row tapcell repeats taps at twice -distance and
# staggers alternate rows by -distance.
tapcell -distance [expr {$::env(CRIVET_TAP_PITCH) / 2.0}] -tapcell_master TAP -endcap_master TAP

source [file join [file dirname [info script]] tap_check.tcl]
