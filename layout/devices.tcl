# Emit each unique device of a cell to its own GDS with Magic's sky130 device generators.
#
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/devices.tcl
# Inputs (environment):
#   TIMFLIP_DEVICES     device list, one line a device: CELL MODEL W L NF GUARD
#                       (W per finger, um; written by timflip.layout)  default build/layout/devices.txt
#   TIMFLIP_DEVICE_DIR  output folder, one CELL.gds a device             default build/layout/devices
# Each device: guard 1 (the generator's tap ring), gate contacts on top only (topc 1 botc 0),
# so that place_route.py can bring the sources out below the device.
# Prints "DEVICE CELL done" per device and "DEVICES OK N" at the end; any fault prints
# "DEVICES ERROR ..." and stops.

proc timflip_env {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {return $::env($name)}
    return $default
}

set listfile [timflip_env TIMFLIP_DEVICES build/layout/devices.txt]
set outdir   [timflip_env TIMFLIP_DEVICE_DIR build/layout/devices]

proc timflip_fail {msg} {
    puts stdout "DEVICES ERROR $msg"
    flush stdout
    quit -noprompt
}

if {[catch {open $listfile r} fh]} {timflip_fail "cannot read device list $listfile"}
set lines [split [read $fh] "\n"]
close $fh
file mkdir $outdir

set count 0
foreach line $lines {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} {continue}
    if {[llength $line] != 6} {timflip_fail "bad line in $listfile: $line"}
    lassign $line cell model w l nf guard
    if {[info commands sky130::${model}_draw] eq ""} {timflip_fail "no generator for $model"}
    load $cell -silent
    box values 0 0 0 0
    set params [dict merge [sky130::${model}_defaults] \
        [dict create w $w l $l nf $nf m 1 guard $guard topc 1 botc 0]]
    if {[catch {sky130::${model}_draw $params} err]} {timflip_fail "$cell: generator failed: $err"}
    if {[catch {gds write $outdir/$cell.gds} err]} {timflip_fail "$cell: gds write failed: $err"}
    puts stdout "DEVICE $cell done"
    incr count
}
puts stdout "DEVICES OK $count"
flush stdout
quit -noprompt
