cellname rename (UNNAMED) pmirror
addpath $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag

# HELPERS
proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc device {name type x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$type $name {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    box position [format %.3fum $x] [format %.3fum $y]
    getcell $def child 0 0
    identify $name
    select clear
}

proc stdcell {name cell x y} {
    box position [format %.3fum $x] [format %.3fum $y]
    getcell $cell
    identify $name
    select clear
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Horizontal track of a given width centred on y
proc track {layer x1 x2 y width} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

# Tap ring on its centre line, contacts kept off the corners
proc tap_ring {x1 y1 x2 y2 diff contact} {
    foreach {width layer} [list 0.29 $diff 0.17 li 0.29 m1] {
        set h [expr {$width / 2}]
        rect $layer [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y1 + $h}]
        rect $layer [expr {$x1 - $h}] [expr {$y2 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
        rect $layer [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x1 + $h}] [expr {$y2 + $h}]
        rect $layer [expr {$x2 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
    }
    foreach layer [list $contact mcon] {
        rect $layer [expr {$x1 + 0.3}] [expr {$y1 - 0.085}] [expr {$x2 - 0.3}] [expr {$y1 + 0.085}]
        rect $layer [expr {$x1 + 0.3}] [expr {$y2 - 0.085}] [expr {$x2 - 0.3}] [expr {$y2 + 0.085}]
        rect $layer [expr {$x1 - 0.085}] [expr {$y1 + 0.3}] [expr {$x1 + 0.085}] [expr {$y2 - 0.3}]
        rect $layer [expr {$x2 - 0.085}] [expr {$y1 + 0.3}] [expr {$x2 + 0.085}] [expr {$y2 - 0.3}]
    }
}

proc pin {name layer x y} {
    box values [format %.3fum [expr {$x - 0.1}]] [format %.3fum [expr {$y - 0.1}]] \
        [format %.3fum [expr {$x + 0.1}]] [format %.3fum [expr {$y + 0.1}]]
    label $name c $layer
}

# MIRROR ARRAY
# The seven 64/4 units share one 30-finger row on a common vdd source.
# Each unit owns two finger pairs around its own drain strip, and the
# pairs are placed mirror-symmetric, so every unit's centroid is on the
# row centre. Fingers 0 and 29 are the dummies.
set pitch 4.29
set first_strip 2.0
proc strip_x {j} {
    global pitch first_strip
    expr {$first_strip + $j * $pitch}
}
proc slot_x {slot} {
    strip_x [expr {2 * $slot + 2}]
}

# Bias diode at the ends, masters and copies interleaved
set half {pb ak ah ar af an at}
set slots [concat $half [lreverse $half]]
array set gate_net {pb pb af dfuse ah dfuse ar dref ak dref an dref at dref}

# The second halves of the masters (slots 9 and 10) take their gates from the verify
# switches. Both halves that stay on sit left of the centre, side by side, so a gradient
# moves both masters alike and their ratio not at first order.
array set half_gate {9 gf 10 gr}
array set output_net {af dfuse ah hold ar dref ak ipk an icn at vth}

# 16 um fingers, centred 4 um down so the top stays under the cascodes
device mirror sky130_fd_pr__pfet_01v8_lvt [strip_x 15] -4 w 16 l 4 nf 30 guard 0 topc 0
set mirror_bottom -11.82
set mirror_top 4.18
set pad_bottom -12.255
set pad_top -12.025
set pad_half [expr {$pitch - 0.165}]

# Drain and vdd tracks over the row, joining each unit's two pairs
array set row_track {ak -3.12 ah -2.02 ar -0.92 vdd 0.18 af 1.28 an 2.38 at 3.48}
for {set j 1} {$j < 30} {incr j 2} {
    via1 [strip_x $j] $row_track(vdd)
}
foreach unit {af ah ar ak an at} {
    set left [slot_x [lsearch $slots $unit]]
    set right [slot_x [lindex [lsearch -all $slots $unit] end]]
    via1 $left $row_track($unit)
    via1 $right $row_track($unit)
    track m2 [expr {$left - 0.3}] [expr {$right + 0.3}] $row_track($unit) 0.6
    pin $unit m2 $left $row_track($unit)
}

# Gate pads dropped to buses under the row
array set gate_track {dref -13.0 dfuse -13.8 pb -14.6}
for {set slot 0} {$slot < 14} {incr slot} {
    set x [slot_x $slot]
    set unit [lindex $slots $slot]
    rect m1 [expr {$x - $pad_half}] $pad_bottom [expr {$x + $pad_half}] $pad_top
    if {[info exists half_gate($slot)]} continue
    set y $gate_track($gate_net($unit))
    rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] $pad_top
    via1 $x $y
    if {$unit eq "pb"} {
        rect m1 [expr {$x - 0.115}] $pad_top [expr {$x + 0.115}] $mirror_bottom
    }
}

# CASCODE ROW
# Each cascode sits over its own master or copy, so the drain strip of
# the mirror runs straight up into the cascode source strip.
# 2 um over the mirror row, room for the well tap between them
set cascode_bottom [expr {$mirror_top + 2.0}]
set cascode_y [expr {$cascode_bottom + 8.18}]
set cascode_pad_bottom [expr {$cascode_y + 8.025}]
set cascode_pad_top [expr {$cascode_y + 8.255}]
set vcp_y [expr {$cascode_y + 8.14}]
array set output_track {}
foreach net {dfuse dref hold ipk icn vth} offset {1.0 2.2 3.4 4.6 5.8 7.0} {
    set output_track($net) [expr {$cascode_bottom + $offset}]
}

for {set slot 0} {$slot < 14} {incr slot} {
    set x [slot_x $slot]
    device cascode$slot sky130_fd_pr__pfet_01v8_lvt $x $cascode_y w 16 l 0.5 nf 2 guard 0 botc 0
    set unit [lindex $slots $slot]
    if {$unit eq "pb"} continue
    rect m1 [expr {$x - 0.115}] $mirror_top [expr {$x + 0.115}] $cascode_bottom
    set y $output_track($output_net($unit))
    via1 [expr {$x - 0.79}] $y
    via1 [expr {$x + 0.79}] $y
}

# Output tracks, dfuse and dref carried down to the gate buses on metal3
set riser(dfuse) [expr {[slot_x 0] - 0.6}]
set riser(dref) [expr {[slot_x 0] + 0.6}]
foreach net {dfuse dref hold ipk icn vth} {
    set xs {}
    foreach unit [array names output_net] {
        if {$output_net($unit) ne $net} continue
        foreach slot [lsearch -all $slots $unit] {
            lappend xs [expr {[slot_x $slot] - 0.79}] [expr {[slot_x $slot] + 0.79}]
        }
    }
    if {[info exists riser($net)]} {lappend xs $riser($net)}
    set xs [lsort -real $xs]
    track m2 [expr {[lindex $xs 0] - 0.3}] [expr {[lindex $xs end] + 0.3}] $output_track($net) 0.6
    pin $net m2 [expr {[lindex $xs end] - 0.79}] $output_track($net)
}
foreach net {dfuse dref} {
    via2 $riser($net) $output_track($net)
    via2 $riser($net) $gate_track($net)
    rect m3 [expr {$riser($net) - 0.2}] $gate_track($net) [expr {$riser($net) + 0.2}] $output_track($net)
}

# Gate buses under the whole array
track m2 [expr {$riser(dfuse) - 0.3}] [expr {[slot_x 13] + 0.3}] $gate_track(dfuse) 0.5
track m2 [expr {$riser(dfuse) - 0.3}] [expr {[slot_x 13] + 0.3}] $gate_track(dref) 0.5
pin dfuse m2 [slot_x 4] $gate_track(dfuse)
pin dref m2 [slot_x 3] $gate_track(dref)

# Cascode gate bar, out on metal2 over the ring
set vcp_left [expr {[slot_x 1] - 0.625}]
set vcp_via [expr {[slot_x 12] + 1.6}]
rect m1 $vcp_left $cascode_pad_bottom [expr {$vcp_via + 0.2}] $cascode_pad_top
via1 $vcp_via $vcp_y
pin vcp m1 [slot_x 6] $vcp_y

# NWELL AND VDD RING
set ring_left 0.9
set ring_right [expr {[strip_x 30] + 1.1}]
set ring_bottom -17.4
set leg_bottom -15.4
set ring_top [expr {$cascode_pad_top + 0.685}]
rect nwell [expr {$ring_left - 0.5}] [expr {$ring_bottom - 0.5}] [expr {$ring_right + 0.5}] [expr {$ring_top + 0.5}]
tap_ring $ring_left $ring_bottom $ring_right $ring_top nsd nsc
pin vdd m1 $ring_left 0
track m2 [expr {$ring_left - 0.2}] [expr {$ring_right + 0.2}] $row_track(vdd) 0.6
via1 $ring_left $row_track(vdd)
via1 $ring_right $row_track(vdd)

# Well tap between the rows, on li under the drain links
set tap_y [expr {($mirror_top + $cascode_bottom) / 2}]
rect nsd $ring_left [expr {$tap_y - 0.145}] $ring_right [expr {$tap_y + 0.145}]
rect li $ring_left [expr {$tap_y - 0.085}] $ring_right [expr {$tap_y + 0.085}]
rect nsc [expr {$ring_left + 0.3}] [expr {$tap_y - 0.085}] [expr {$ring_right - 0.3}] [expr {$tap_y + 0.085}]

# VERIFY SWITCHES
# One pass and one pull-up under each switched half, pads on ver and verb below them.
# The vdd strips are outermost and drop to the ring outside both gate lines.
set switch_y -16.2
set bar_y [expr {$switch_y + 0.9}]
set switch_pad [expr {$switch_y - 0.64}]
set xf [slot_x 9]
set xr [slot_x 10]
device MPF sky130_fd_pr__pfet_01v8_lvt [expr {$xf - 0.8}] $switch_y w 1 l 0.35 nf 1 guard 0 topc 0 botc 1
device MSF sky130_fd_pr__pfet_01v8_lvt [expr {$xf + 0.8}] $switch_y w 1 l 0.35 nf 1 guard 0 topc 0 botc 1
device MSR sky130_fd_pr__pfet_01v8_lvt [expr {$xr - 0.8}] $switch_y w 1 l 0.35 nf 1 guard 0 topc 0 botc 1
device MPR sky130_fd_pr__pfet_01v8_lvt [expr {$xr + 0.8}] $switch_y w 1 l 0.35 nf 1 guard 0 topc 0 botc 1

# gf and gr from the pads down to the shared strips
foreach x [list $xf $xr] {
    rect m1 [expr {$x - 0.18}] [expr {$bar_y - 0.115}] [expr {$x + 0.18}] $pad_top
    rect m1 [expr {$x - 0.595}] [expr {$bar_y - 0.115}] [expr {$x + 0.595}] [expr {$bar_y + 0.115}]
    foreach dx {-0.48 0.48} {
        rect m1 [expr {$x + $dx - 0.115}] [expr {$switch_y + 0.5}] [expr {$x + $dx + 0.115}] $bar_y
    }
}

# dfuse and dref strips up to their buses
foreach {x net} [list [expr {$xf + 1.12}] dfuse [expr {$xr - 1.12}] dref] {
    rect m1 [expr {$x - 0.115}] [expr {$switch_y + 0.5}] [expr {$x + 0.115}] $gate_track($net)
    via1 $x $gate_track($net)
}

# vdd strips out and down to the ring
foreach {x side} [list [expr {$xf - 1.12}] -1 [expr {$xr + 1.12}] 1] {
    set drop [expr {$x + $side * 0.58}]
    rect m1 [expr {$x - 0.115}] [expr {$switch_y + 0.5}] [expr {$x + 0.115}] [expr {$bar_y + 0.115}]
    rect m1 [expr {min($x, $drop) - 0.115}] [expr {$bar_y - 0.115}] [expr {max($x, $drop) + 0.115}] [expr {$bar_y + 0.115}]
    rect m1 [expr {$drop - 0.115}] $ring_bottom [expr {$drop + 0.115}] [expr {$bar_y + 0.115}]
}

# ver joins the inner pads on metal1, verb the outer ones on metal2 over it
rect m1 [expr {$xf + 0.8}] [expr {$switch_pad - 0.115}] [expr {$xr - 0.8}] [expr {$switch_pad + 0.115}]
pin ver m1 [expr {($xf + $xr) / 2}] $switch_pad
foreach x [list [expr {$xf - 0.8}] [expr {$xr + 0.8}]] {
    via1 $x $switch_pad
}
track m2 [expr {$xf - 0.93}] [expr {$xr + 0.93}] $switch_pad 0.36
pin verb m2 [expr {$xf - 0.8}] $switch_pad

# Dummies plated onto the ring
rect m1 $ring_left $pad_bottom [expr {[strip_x 0] + 0.115}] $mirror_top
rect m1 $ring_left $pad_bottom [expr {[strip_x 0] + $pad_half}] $pad_top
rect m1 [expr {[strip_x 30] - 0.115}] $pad_bottom $ring_right $mirror_top
rect m1 [expr {[strip_x 29] + 0.165}] $pad_bottom $ring_right $pad_top
rect m1 $ring_left $cascode_bottom [expr {[slot_x 0] + 0.905}] $cascode_pad_top
rect m1 [expr {[slot_x 13] - 0.905}] $cascode_bottom $ring_right $cascode_pad_top

# BIAS LEG
# The follower M14, the select copy M15, its driver, R_c and the R_ref
# copy share one substrate ring beside the well.
set leg_left [expr {$ring_right + 1.8}]
set leg_right [expr {$ring_right + 16.3}]
set leg_top 12.8
tap_ring $leg_left $leg_bottom $leg_right $leg_top psd psc
pin vss m1 $leg_right 0

# R_c on bars 0 to 2, R_ref copy on bars 3 to 7
set bank_x [expr {$ring_right + 7.3}]
set bar_pitch 1.17
device resistors sky130_fd_pr__res_high_po_0p69 $bank_x 0 w 0.69 l 9.35 nx 8 guard 0
proc bar_x {bar} {
    global bank_x bar_pitch
    expr {$bank_x + ($bar - 3.5) * $bar_pitch}
}
foreach {bar end} {0 top 1 bottom 3 bottom 4 top 5 bottom 6 top} {
    if {$end eq "top"} {set y1 5.5; set y2 6.725} else {set y1 -6.725; set y2 -5.5}
    rect m1 [expr {[bar_x $bar] - 0.295}] $y1 [expr {[bar_x [expr {$bar + 1}]] + 0.295}] $y2
}
rect m1 [expr {[bar_x 7] - 0.295}] $leg_bottom [expr {[bar_x 7] + 0.295}] -4.62

# pb bus into the foot of R_c
track m2 [expr {$riser(dfuse) - 0.3}] [expr {[bar_x 0] + 0.2}] $gate_track(pb) 0.5
via1 [bar_x 0] -6.55
rect m2 [expr {[bar_x 0] - 0.2}] [expr {$gate_track(pb) - 0.25}] [expr {[bar_x 0] + 0.2}] -6.55
pin pb m2 [slot_x 0] $gate_track(pb)

# Follower and select copy above the bank
set follower_x [expr {$ring_right + 7.1}]
set follower_y 9.84
set select_x [expr {$ring_right + 13.105}]
set select_y 8.53
device follower sky130_fd_pr__nfet_01v8 $follower_x $follower_y w 4 l 0.5 nf 11 guard 0 botc 0
device select sky130_fd_pr__nfet_01v8 $select_x $select_y w 6 l 0.25 nf 1 guard 0 topc 0
proc follower_strip {j} {
    global follower_x
    expr {$follower_x + ($j - 5.5) * 0.79}
}
set vcp_track 8.4
set bs_track 10.0
for {set j 0} {$j <= 11} {incr j} {
    via1 [follower_strip $j] [expr {$j % 2 ? $bs_track : $vcp_track}]
}
track m2 [expr {[follower_strip 1] - 0.3}] [expr {[follower_strip 11] + 0.3}] $bs_track 0.6
pin bs m2 [follower_strip 1] $bs_track
rect m1 [expr {$follower_x - 5 * 0.79 - 0.23}] [expr {$follower_y + 2.005}] \
    [expr {$follower_x + 5 * 0.79 + 0.23}] [expr {$follower_y + 2.235}]
pin vg m1 $follower_x [expr {$follower_y + 2.12}]

# bs bridge to the select drain
rect m1 [expr {[follower_strip 11] - 0.115}] 10.5 [expr {$select_x - 0.155}] 10.9

# vcp to R_c and the cascode gates
set vcp_x [expr {$ring_right + 0.7}]
track m2 $vcp_x [expr {[follower_strip 10] + 0.3}] $vcp_track 0.6
via1 [bar_x 2] 6.3
rect m2 [expr {[bar_x 2] - 0.25}] 6.12 [expr {[bar_x 2] + 0.25}] $vcp_track
rect m2 $vcp_x $vcp_track [expr {$vcp_x + 0.4}] [expr {$vcp_y + 0.25}]
track m2 [expr {$vcp_via - 0.2}] [expr {$vcp_x + 0.4}] $vcp_y 0.5

# b0 to the head of the R_ref copy
via1 [bar_x 3] 6.55
via1 [expr {$select_x + 0.27}] 7.0
rect m2 [expr {[bar_x 3] - 0.2}] 6.4 [expr {$select_x + 0.5}] 7.2
pin b0 m2 [expr {[bar_x 3] + 1}] 6.8

# Select driver, input tied high
set cell_x [expr {$ring_right + 13.0}]
set cell_y 1.0
stdcell tap sky130_fd_sc_hd__tapvpwrvgnd_1 $cell_x $cell_y
set buf_x [expr {$cell_x + 0.46}]
stdcell x1 sky130_fd_sc_hd__buf_2 $buf_x $cell_y
rect mcon [expr {$buf_x + 0.145}] [expr {$cell_y + 1.105}] [expr {$buf_x + 0.315}] [expr {$cell_y + 1.275}]
rect m1 [expr {$buf_x + 0.085}] [expr {$cell_y + 1.045}] [expr {$buf_x + 0.375}] [expr {$cell_y + 2.5}]
rect mcon [expr {$buf_x + 1.06}] [expr {$cell_y + 1.785}] [expr {$buf_x + 1.23}] [expr {$cell_y + 1.955}]
via1 [expr {$buf_x + 1.145}] [expr {$cell_y + 1.87}]
rect m2 [expr {$buf_x + 0.97}] [expr {$cell_y + 1.69}] [expr {$buf_x + 1.32}] 5.28
rect m2 [expr {$select_x - 0.18}] 4.92 [expr {$buf_x + 1.32}] 5.28
via1 $select_x 5.1
rect m1 [expr {$select_x - 0.18}] 5.1 [expr {$select_x + 0.18}] [expr {$select_y - 3.005}]
pin on m2 [expr {$buf_x + 1.145}] 4.0
rect m1 [expr {$buf_x + 1.84}] [expr {$cell_y - 0.24}] $leg_right [expr {$cell_y + 0.24}]

# Driver vdd over the substrate ring
via1 [expr {$cell_x + 0.23}] [expr {$cell_y + 2.72}]
via1 $ring_right [expr {$cell_y + 2.72}]
track m2 [expr {$ring_right - 0.2}] [expr {$cell_x + 0.4}] [expr {$cell_y + 2.72}] 0.5

select top cell
gds write pmirror
quit -noprompt
