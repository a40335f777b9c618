# Each line of the list in DEVICE_LIST is: cell generator key value ...
set list [open $env(DEVICE_LIST)]
set lines [split [read $list] "\n"]
close $list
file mkdir build/layout/devices

foreach line $lines {
    if {[llength $line] < 2} { continue }
    set rest [lassign $line cell device]
    load $cell -force
    set parameters [sky130::${device}_defaults]
    foreach {key value} $rest { dict set parameters $key $value }
    sky130::${device}_draw $parameters
    gds write build/layout/devices/$cell.gds
}
quit -noprompt
