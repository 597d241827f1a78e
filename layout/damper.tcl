# Pin-B damper layout

proc damper_env {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {return $::env($name)}
    return $default
}

proc damper_fail {message} {
    puts stdout "DAMPER ERROR $message"
    flush stdout
    quit -noprompt
}

set netlist [damper_env TIMFLIP_NETLIST build/netlist/damper.spice]
set output  [damper_env TIMFLIP_GDS build/gds/damper.gds]

# Read the resistor and the MIM from the schematic netlist
proc damper_read {path} {
    if {[catch {open $path r} handle]} {damper_fail "cannot read $path (run `make netlists`)"}
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {[string index $line 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } elseif {$line ne "" && [string index $line 0] ne "*"} {
            lappend lines $line
        }
    }
    set found {}
    foreach line $lines {
        if {![string match -nocase x* $line]} {continue}
        set nets {}
        set params [dict create]
        foreach token [lrange $line 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $token -> key value]} {
                dict set params [string tolower $key] $value
            } else {
                lappend nets $token
            }
        }
        set model [lindex $nets end]
        set nets [lrange $nets 0 end-1]
        if {[regexp {^sky130_fd_pr__res_xhigh_po_\d+p\d+$} $model]} {
            dict set found resistor [dict create name [lindex $line 0] model $model nets $nets params $params]
        } elseif {$model eq "sky130_fd_pr__cap_mim_m3_1"} {
            dict set found capacitor [dict create name [lindex $line 0] model $model nets $nets params $params]
        } else {
            damper_fail "$path: [lindex $line 0] ($model) is neither a fixed-width res_xhigh_po nor a cap_mim_m3_1"
        }
    }
    foreach kind {resistor capacitor} {
        if {![dict exists $found $kind]} {damper_fail "$path: no $kind"}
    }
    return $found
}

set parts [damper_read $netlist]
set resistor [dict get $parts resistor]
set capacitor [dict get $parts capacitor]

# Check the topology this script draws: B, R, inner node, MIM top plate; MIM bottom plate and R body on VSS
if {[llength [dict get $resistor nets]] != 3 || [llength [dict get $capacitor nets]] != 2} {
    damper_fail "the resistor needs 3 nets and the MIM 2"
}
lassign [dict get $resistor nets] end1 end2 body
lassign [dict get $capacitor nets] top bottom
if {$body ne "VSS" || $bottom ne "VSS"} {damper_fail "the resistor's body and the MIM's bottom plate must be on VSS"}
if {[lsort [list $end1 $end2]] ne [lsort [list B $top]]} {
    damper_fail "the resistor must join B to the MIM's top plate ($top)"
}
set res_model [dict get $resistor model]
set res_length [dict get [dict get $resistor params] l]
set cap_params [dict get $capacitor params]
set cap_width [dict get $cap_params w]
set cap_length [dict get $cap_params l]
set units [expr {[dict exists $cap_params m] ? [dict get $cap_params m] : 1}]

# Arrange the MIM units as square as they go
set columns [expr {int(ceil(sqrt($units)))}]
while {$units % $columns} {incr columns}
set rows [expr {$units / $columns}]
puts stdout "DAMPER read $netlist: $res_model L $res_length, cap_mim_m3_1 $cap_width x $cap_length um, $columns x $rows units"

# Find the internal units in a micron
box 0um 0um 1um 1um
set scale [lindex [box values] 2]

proc at {x0 y0 x1 y1} {
    box values {*}[lmap value [list $x0 $y0 $x1 $y1] {expr {round($value * $::scale)}}]
}

proc rect {layer x0 y0 x1 y1} {
    at $x0 $y0 $x1 $y1
    paint $layer
}

proc cell_box {} {
    select top cell
    set values [box values]
    select clear
    return [lmap value $values {expr {$value / double($::scale)}}]
}

# Draw the resistor
load damper_rd -silent
box values 0 0 0 0
set params [dict merge [sky130::${res_model}_defaults] [dict create l $res_length m 1 nx 1]]
if {[catch {sky130::${res_model}_draw $params} err]} {damper_fail "resistor generator: $err"}
lassign [cell_box] rx0 ry0 rx1 ry1

# Draw one MIM unit
load damper_cd -silent
box values 0 0 0 0
set params [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
    [dict create w $cap_width l $cap_length nx 1 ny 1]]
if {[catch {sky130::sky130_fd_pr__cap_mim_m3_1_draw $params} err]} {damper_fail "MIM generator: $err"}
lassign [cell_box] ux0 uy0 ux1 uy1

# Generator geometry: the bottom plate (met3) is the unit's box, 0.2 um past the MIM on the left;
# the top plate (met4) is centred on the MIM, and the bottom plate's met4 strip runs up the right edge.
set pitch_x [expr {$ux1 - $ux0 + 1.2}]
set pitch_y [expr {$uy1 - $uy0 + 1.2}]
set plate_x [expr {$ux0 + 0.2 + $cap_width / 2.0}]
set plate_half [expr {$cap_length / 2.0 - 0.195}]

# Place the units
load damper -silent
box values 0 0 0 0
for {set i 0} {$i < $columns} {incr i} {
    for {set j 0} {$j < $rows} {incr j} {
        at [expr {$i * $pitch_x}] [expr {$j * $pitch_y}] [expr {$i * $pitch_x}] [expr {$j * $pitch_y}]
        getcell damper_cd child 0 0
    }
}
set array_x0 $ux0
set array_x1 [expr {($columns - 1) * $pitch_x + $ux1}]
set array_y0 $uy0
set array_y1 [expr {($rows - 1) * $pitch_y + $uy1}]

# Join the bottom plates on met3, with a strip below the array for the VSS vias
set strip_y0 [expr {$array_y0 - 2.0}]
rect m3 $array_x0 $strip_y0 $array_x1 $array_y1

# Join the top plates: a met4 bridge up each column, then a bar over the array
set bar_y0 [expr {$array_y1 + 0.6}]
set bar_y1 [expr {$bar_y0 + 0.6}]
for {set i 0} {$i < $columns} {incr i} {
    set x [expr {$i * $pitch_x + $plate_x}]
    rect m4 [expr {$x - 0.3}] [expr {$plate_half - 1.0}] [expr {$x + 0.3}] $bar_y1
}

# Place the resistor left of the array, its upper end just under the bar.
# Its generator draws each end's met1 from l/2 to about l/2 + 2 um off the centre, and the guard
# ring's li 0.125 um inside the cell's box.
set res_x [expr {$array_x0 - 3.0 - $rx1}]
set res_y [expr {$bar_y0 - 0.6 - $ry1}]
at $res_x $res_y $res_x $res_y
getcell damper_rd child 0 0
set end_top [expr {$res_y + $res_length / 2.0 + 1.0}]
set end_bottom [expr {$res_y - $res_length / 2.0 - 1.0}]

# Lead the upper end to the bar: met1 up over the guard ring, then via1, via2, via3 in steps.
# The met3 step must stay 1.34 um from the MIM (capm.11), so it lies on the resistor's side.
rect m1 [expr {$res_x - 0.295}] $end_top [expr {$res_x + 0.295}] $bar_y1
rect via1 [expr {$res_x - 0.13}] [expr {$bar_y0 + 0.17}] [expr {$res_x + 0.13}] [expr {$bar_y0 + 0.43}]
rect m2 [expr {$res_x - 0.3}] $bar_y0 [expr {$res_x + 0.75}] $bar_y1
rect via2 [expr {$res_x + 0.31}] [expr {$bar_y0 + 0.16}] [expr {$res_x + 0.59}] [expr {$bar_y0 + 0.44}]
rect m3 [expr {$res_x + 0.15}] $bar_y0 [expr {$res_x + 1.35}] $bar_y1
rect via3 [expr {$res_x + 0.87}] [expr {$bar_y0 + 0.14}] [expr {$res_x + 1.19}] [expr {$bar_y0 + 0.46}]
rect m4 [expr {$res_x + 0.75}] $bar_y0 [expr {($columns - 1) * $pitch_x + $plate_x + 0.3}] $bar_y1

# Bring the lower end (B) up to met2, its pin below on met3
rect via1 [expr {$res_x - 0.13}] [expr {$end_bottom - 0.13}] [expr {$res_x + 0.13}] [expr {$end_bottom + 0.13}]
rect m2 [expr {$res_x - 0.3}] [expr {$end_bottom - 0.6}] [expr {$res_x + 0.3}] [expr {$end_bottom + 0.6}]

# Tie the guard ring to VSS: mcon on its left side, met1 down to a met2 strap under the array
set ring_x0 [expr {$res_x + $rx0 + 0.125}]
set ring_x1 [expr {$ring_x0 + 0.17}]
rect mcon $ring_x0 [expr {$res_y - 2.0}] $ring_x1 [expr {$res_y + 2.0}]
rect m1 [expr {$ring_x0 - 0.03}] [expr {$strip_y0 + 0.2}] [expr {$ring_x1 + 0.03}] [expr {$res_y + 2.06}]
set vss_y0 [expr {$strip_y0 + 0.2}]
set vss_y1 [expr {$strip_y0 + 1.4}]
rect m1 [expr {$ring_x0 - 0.2}] $vss_y0 [expr {$ring_x1 + 0.2}] $vss_y1
rect via1 [expr {$ring_x0 - 0.045}] [expr {$vss_y0 + 0.47}] [expr {$ring_x1 + 0.045}] [expr {$vss_y0 + 0.73}]
rect m2 [expr {$ring_x0 - 0.2}] $vss_y0 $array_x1 $vss_y1
for {set x [expr {$array_x0 + 1.0}]} {$x + 0.28 < $array_x1 - 1.0} {set x [expr {$x + 2.0}]} {
    rect via2 $x [expr {$vss_y0 + 0.46}] [expr {$x + 0.28}] [expr {$vss_y0 + 0.74}]
}

# Pin both ports on met3 at the cell's lower edge, for assembly: B by via2 from its met2 pad,
# VSS as the bottom plates' own met3 strip carried down. B's met3 stays over 1.2 um from the
# bottom plates (capm.2b_a), because the resistor stands 3 um left of the array.
select top cell
set edge [expr {[lindex [box values] 1] / double($scale)}]
rect via2 [expr {$res_x - 0.14}] [expr {$end_bottom - 0.14}] [expr {$res_x + 0.14}] [expr {$end_bottom + 0.14}]
rect m3 [expr {$res_x - 0.2}] $edge [expr {$res_x + 0.2}] [expr {$end_bottom + 0.3}]
at [expr {$res_x - 0.2}] $edge [expr {$res_x + 0.2}] [expr {$edge + 0.6}]
label B center m3
port make 1
rect m3 [expr {$array_x0 + 2.0}] $edge [expr {$array_x0 + 2.4}] $strip_y0
at [expr {$array_x0 + 2.0}] $edge [expr {$array_x0 + 2.4}] [expr {$edge + 0.6}]
label VSS center m3
port make 2

# Write the GDS
select top cell
set bbox [lmap value [box values] {expr {$value / double($scale)}}]
set area [expr {([lindex $bbox 2] - [lindex $bbox 0]) * ([lindex $bbox 3] - [lindex $bbox 1])}]
file mkdir [file dirname $output]
if {[catch {gds write $output} err]} {damper_fail "gds write failed: $err"}
puts stdout [format "DAMPER OK %s: %.2f x %.2f um, %.0f um2" $output \
    [expr {[lindex $bbox 2] - [lindex $bbox 0]}] [expr {[lindex $bbox 3] - [lindex $bbox 1]}] $area]
flush stdout
quit -noprompt
