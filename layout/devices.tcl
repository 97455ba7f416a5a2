# kit device cells for the layout script, one gds each
# Each line of $env(DEVICE_LIST) reads: cell device parameters...

set listfile [open $env(DEVICE_LIST) r]
set lines [split [read $listfile] "\n"]
close $listfile

foreach line $lines {
    if {[string trim $line] eq ""} continue
    set name [lindex $line 0]
    set device [lindex $line 1]
    set params [lrange $line 2 end]
    load $name
    box 0 0 0 0
    if {[catch {magic::gencell sky130::$device x {*}$params} message]} {
        puts stderr "gencell failed for $name: $message"
        exit 1
    }
    gds write $env(DEVICE_DIR)/$name.gds
}
quit -noprompt
