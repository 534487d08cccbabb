# Layout build entry

# Magic exits with status 0 after a script error, so catch it and fail the build
if {[catch {source [file join [file dirname [info script]] mdac1.tcl]}]} {
    puts stderr "layout/mdac1.tcl failed: $::errorInfo"
    exit 1
}
quit -noprompt
