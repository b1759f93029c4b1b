load strongarm
units microns
snap internal
drc off
addpath $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag

# HELPERS
proc um {value} {
    return [format %.3f $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc hline {layer x1 x2 y half} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc vline {layer x y1 y2 half} {
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# The device generator places by the boundary, so the instance is put back by its origin.
proc device {name model x y args} {
    box 0 0 0 0
    magic::gencell sky130::$model $name guard 0 {*}$args
    select cell $name
    set def [instance list celldef]
    delete
    getcell $def child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
}

proc stdcell {name cell llx lly orient} {
    box 0 0 0 0
    getcell $cell
    identify $name
    select cell $name
    foreach step $orient {
        $step
    }
    lassign [instance list abutment] ax1 ay1
    lassign [select bbox] sx1 sy1
    move to [um [expr {$sx1 + $llx - $ax1}]] [um [expr {$sy1 + $lly - $ay1}]]
    select clear
}

proc tapstrip {diff contact x1 x2 y} {
    rect $diff $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect $contact [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect locali $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect metal1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
}

# Metal1 on a via is stretched along the strip (v) or across a gate pad (h).
proc via1 {x y dir} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    if {$dir eq "v"} {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    } else {
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.14}] [expr {$x + 0.16}] [expr {$y + 0.14}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
}

proc stack {x y} {
    via1 $x $y v
    via2 $x $y
}

proc mcon {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

# An unused gate pad alone is under the metal1 minimum area.
proc spare {x y} {
    rect metal1 [expr {$x - 0.17}] [expr {$y - 0.13}] [expr {$x + 0.17}] [expr {$y + 0.13}]
}

proc track {x1 x2 y} {
    hline metal2 $x1 $x2 $y 0.14
}

proc spine {x y1 y2} {
    vline metal3 $x $y1 $y2 0.17
}

proc tag {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
}

# FLOORPLAN
set edge 4.25                  ;# outer edge of the vss straps
set rowTail 0.0                ;# tail switch
set rowPair 3.57               ;# input pair
set trackLow 5.79              ;# xp from the lower latch row
set trackHigh 6.21             ;# xn from the lower latch row
set nLow 7.26                  ;# lower latch nfet row, diffusion centre
set nHigh [expr {$nLow + 2.83}] ;# upper latch nfet row
set tapLatch [expr {$nHigh + 1.0}]
set pfetBase [expr {$tapLatch + 0.8}]  ;# bottom ntap of the pfet rows
set pLow [expr {$pfetBase + 1.075}] ;# lower latch pfet row, diffusion centre
set pHigh [expr {$pLow + 2.92}]      ;# upper latch pfet row
set pfetTop [expr {$pHigh + 1.075}]
set cellBase [expr {$pfetTop + 0.67}]  ;# vdd rail of the flipped inverter row
set pinHeight [expr {$cellBase + 1.53}]

# inner gate pads and the centres where the latch nodes change sides
set nPadLow [expr {$nLow + 0.775}]
set nPadHigh [expr {$nHigh - 0.775}]
set nCross [expr {($nPadLow + $nPadHigh) / 2}]
set pPadLow [expr {$pLow + 0.82}]
set pPadHigh [expr {$pHigh - 0.82}]
set pCross [expr {($pPadLow + $pPadHigh) / 2}]

set nfet sky130_fd_pr__nfet_01v8
set nlvt sky130_fd_pr__nfet_01v8_lvt
set pfet sky130_fd_pr__pfet_01v8
set plvt sky130_fd_pr__pfet_01v8_lvt

# SUBSTRATE AND WELL TAPS
foreach y [list [expr {$rowTail - 1.785}] [expr {$rowTail + 1.785}] \
               [expr {$rowPair + 1.785}] $tapLatch] {
    tapstrip psd psc -3.9 3.9 $y
    hline metal1 -$edge $edge $y 0.115
}
rect nwell -3.75 [expr {$pfetBase - 0.3}] 3.75 [expr {$cellBase + 1.415}]
foreach y [list $pfetBase $pfetTop] {
    tapstrip nsd nsc -3.5 3.5 $y
    hline metal1 -3.75 3.75 $y 0.115
}

# TAIL SWITCH
device M7 $nfet 0 $rowTail w 2 l 0.15 nf 2
vline metal1 -0.48 [expr {$rowTail + 1.0}] [expr {$rowTail + 1.785}] 0.115
vline metal1 0.48 [expr {$rowTail - 1.785}] [expr {$rowTail - 1.0}] 0.115
stack 0 $rowTail

# The fingers take their gates from opposite ends. The lower track joins the two ck spines,
# so no ck wire has to cross the latch.
via1 -0.24 [expr {$rowTail - 1.275}] h
via1 0.24 [expr {$rowTail + 1.275}] h
track -3.6 3.6 [expr {$rowTail - 1.275}]
track 0.24 3.6 [expr {$rowTail + 1.275}]
via2 -3.6 [expr {$rowTail - 1.275}]
via2 3.6 [expr {$rowTail - 1.275}]
via2 3.6 [expr {$rowTail + 1.275}]

# INPUT PAIR
# D A B B A D at one pitch. The tail takes the outer strip of A and the inner strip of B,
# so every xp strip faces an xn strip and both see the same neighbours.
device MDPL $nlvt -3.0 $rowPair w 2 l 0.3 nf 1
device M1a $nlvt -1.8 $rowPair w 2 l 0.3 nf 1
device M2a $nlvt -0.6 $rowPair w 2 l 0.3 nf 1
device M2b $nlvt 0.6 $rowPair w 2 l 0.3 nf 1
device M1b $nlvt 1.8 $rowPair w 2 l 0.3 nf 1
device MDPR $nlvt 3.0 $rowPair w 2 l 0.3 nf 1
foreach x {-3.0 3.0} {
    rect metal1 [expr {$x - 0.41}] [expr {$rowPair - 1.785}] [expr {$x + 0.41}] [expr {$rowPair + 1.785}]
}

foreach x {-2.095 -0.305 0.305 2.095} {
    via1 $x [expr {$rowPair + 0.65}] v
    via1 $x [expr {$rowPair - 0.65}] v
}
track -2.095 2.095 [expr {$rowPair + 0.65}]
track -2.095 2.095 [expr {$rowPair - 0.65}]
via2 0 [expr {$rowPair + 0.65}]
via2 0 [expr {$rowPair - 0.65}]
spine 0 $rowTail [expr {$rowPair + 0.65}]

# Both drain tracks run the same length to keep xp and xn loaded alike.
foreach x {-1.505 1.505} {
    via1 $x [expr {$rowPair + 0.22}] v
}
foreach x {-0.895 0.895} {
    via1 $x [expr {$rowPair - 0.22}] v
}
track -2.585 2.585 [expr {$rowPair + 0.22}]
track -2.585 2.585 [expr {$rowPair - 0.22}]
via2 -2.4 [expr {$rowPair + 0.22}]
via2 2.4 [expr {$rowPair - 0.22}]

# inp on the top pads, inn on the bottom ones, both across the whole pair
foreach x {-1.8 1.8} {
    via1 $x [expr {$rowPair + 1.275}] h
    spare $x [expr {$rowPair - 1.275}]
}
foreach x {-0.6 0.6} {
    via1 $x [expr {$rowPair - 1.275}] h
    spare $x [expr {$rowPair + 1.275}]
}
track -$edge $edge [expr {$rowPair + 1.275}]
track -$edge $edge [expr {$rowPair - 1.275}]

# Shields on the taps above and below keep the tail row clock and the latch off the inputs.
foreach y [list [expr {$rowPair - 1.785}] [expr {$rowPair + 1.785}]] {
    rect metal1 -$edge [expr {$y - 0.13}] $edge [expr {$y + 0.13}]
    rect via1 -3.8 [expr {$y - 0.13}] 3.8 [expr {$y + 0.13}]
    track -3.9 3.9 $y
}

# LATCH NFETS
# D M3 M4 D above D M4 M3 D in 1 um halves. Each spine runs over the gates it drives, so sbi
# and rbi change sides between the rows. With one gate pad the generator's cell is no longer
# centred on its diffusion, so every row is placed by its diffusion centre.
foreach {name model x} [list MDNL $nfet -1.95 M4b $nfet -0.65 M3b $nfet 0.65 MDNR $nfet 1.95] {
    device $name $model $x [expr {$nLow + 0.155}] w 1 l 0.15 nf 1 topc 1 botc 0
}
foreach {name model x} [list MDTL $nfet -1.95 M3a $nfet -0.65 M4a $nfet 0.65 MDTR $nfet 1.95] {
    device $name $model $x [expr {$nHigh - 0.155}] w 1 l 0.15 nf 1 topc 0 botc 1
}
foreach x {-1.95 1.95} {
    rect metal1 [expr {$x - 0.335}] [expr {$rowPair + 1.785}] [expr {$x + 0.335}] $tapLatch
}

# gates from the inner pads
foreach y [list $nPadLow $nPadHigh] {
    foreach x {-0.65 0.65} {
        via1 $x $y h
        via2 $x $y
    }
}

# drain jogs, sbi above rbi in both rows
via1 0.41 [expr {$nLow + 0.21}] v
track -0.65 0.41 [expr {$nLow + 0.21}]
via2 -0.65 [expr {$nLow + 0.21}]
via1 -0.41 [expr {$nLow - 0.21}] v
track -0.41 0.65 [expr {$nLow - 0.21}]
via2 0.65 [expr {$nLow - 0.21}]
via1 -0.41 [expr {$nHigh + 0.21}] v
track -0.41 0.65 [expr {$nHigh + 0.21}]
via2 0.65 [expr {$nHigh + 0.21}]
via1 0.41 [expr {$nHigh - 0.21}] v
track -0.65 0.41 [expr {$nHigh - 0.21}]
via2 -0.65 [expr {$nHigh - 0.21}]

# sources of the upper row
via1 -0.9 [expr {$nHigh + 0.21}] v
track -2.4 -0.9 [expr {$nHigh + 0.21}]
via2 -2.4 [expr {$nHigh + 0.21}]
via1 0.9 [expr {$nHigh - 0.21}] v
track 0.9 2.4 [expr {$nHigh - 0.21}]
via2 2.4 [expr {$nHigh - 0.21}]

# The lower row's sources reach their spines on the far side, so both strips run down
# to a pair of tracks under a vss shield.
foreach x {-0.87 0.87} {
    vline metal1 $x [expr {$trackLow - 0.16}] $nLow 0.115
}
via1 0.87 $trackLow v
track -2.4 0.87 $trackLow
via2 -2.4 $trackLow
via1 -0.87 $trackHigh v
track -0.87 2.4 $trackHigh
via2 2.4 $trackHigh

# vss shields beside the outer jogs and the upper row's inner source, tied to the dummy plates
foreach y [list [expr {$nLow - 0.63}] [expr {$nHigh + 0.63}]] {
    track -3.9 3.9 $y
    via1 -1.95 $y v
    via1 1.95 $y v
}
foreach {x1 x2} {-2.6 -0.975 0.975 2.6} {
    track $x1 $x2 [expr {$nHigh - 0.63}]
}
via1 -1.95 [expr {$nHigh - 0.63}] v
via1 1.95 [expr {$nHigh - 0.63}] v

# rbi crosses on metal3 and sbi under it on metal2
hline metal3 -0.82 0.82 $nCross 0.17
vline metal2 0.65 $nCross $nPadHigh 0.14
hline metal2 -0.79 0.79 $nCross 0.14
vline metal2 -0.65 $nPadLow $nCross 0.14

# PFET ROWS
# D M5 M6 D above D M6 M5 D as for the nfets, with the precharge devices of sbi and rbi
# outside the lower row and those of xp and xn outside the upper one.
foreach {name model x l} [list M9 $pfet -3.1 0.15 MDPL $plvt -1.95 0.35 M5a $plvt -0.65 0.35 \
                              M6a $plvt 0.65 0.35 MDPR $plvt 1.95 0.35 M8 $pfet 3.1 0.15] {
    device $name $model $x [expr {$pLow + 0.18}] w 1 l $l nf 1 topc 1 botc 0
}
foreach {name model x l} [list M10 $pfet -3.1 0.15 MDQL $plvt -1.95 0.35 M6b $plvt -0.65 0.35 \
                              M5b $plvt 0.65 0.35 MDQR $plvt 1.95 0.35 M11 $pfet 3.1 0.15] {
    device $name $model $x [expr {$pHigh - 0.18}] w 1 l $l nf 1 topc 0 botc 1
}
foreach x {-1.95 1.95} {
    rect metal1 [expr {$x - 0.435}] $pfetBase [expr {$x + 0.435}] $pfetTop
}

# sources
foreach x {-3.32 -0.97 0.97 3.32} {
    vline metal1 $x $pfetBase $pLow 0.115
    vline metal1 $x $pHigh $pfetTop 0.115
}

# gates
foreach y [list $pPadLow $pPadHigh] {
    foreach x {-0.65 0.65} {
        via1 $x $y h
        via2 $x $y
    }
}

# drain jogs, sbi above rbi in both rows, the lower row's running on to its precharge device
via1 -0.33 [expr {$pLow + 0.21}] v
via1 2.88 [expr {$pLow + 0.21}] v
track -0.33 2.88 [expr {$pLow + 0.21}]
via2 0.65 [expr {$pLow + 0.21}]
via1 0.33 [expr {$pLow - 0.21}] v
via1 -2.88 [expr {$pLow - 0.21}] v
track -2.88 0.33 [expr {$pLow - 0.21}]
via2 -0.65 [expr {$pLow - 0.21}]
via1 0.33 [expr {$pHigh + 0.21}] v
track -0.65 0.33 [expr {$pHigh + 0.21}]
via2 -0.65 [expr {$pHigh + 0.21}]
via1 -0.33 [expr {$pHigh - 0.21}] v
track -0.33 0.65 [expr {$pHigh - 0.21}]
via2 0.65 [expr {$pHigh - 0.21}]

# precharge drains of xp and xn
foreach {drain spine} {-2.88 -2.4 2.88 2.4} {
    via1 $drain $pHigh v
    track $drain $spine $pHigh
    via2 $spine $pHigh
}

# precharge gates, joined across the gap
foreach x {-3.1 3.1} {
    vline metal1 $x $pPadLow $pPadHigh 0.145
    via1 $x $pCross h
}
track -3.6 -3.1 $pCross
track 3.1 3.6 $pCross
via2 -3.6 $pCross
via2 3.6 $pCross

# sbi crosses on metal3 and rbi under it on metal2, the reverse of the nfet crossing, so that
# each latch node has one crossing on each layer.
hline metal3 -0.82 0.82 $pCross 0.17
vline metal2 -0.65 $pPadLow $pCross 0.14
hline metal2 -0.79 0.79 $pCross 0.14
vline metal2 0.65 $pCross $pPadHigh 0.14

# OUTPUT BUFFERS
# x2 x1 tap x3 x4, flipped so the vdd rail faces the pfet rows
stdcell x2 sky130_fd_sc_hd__inv_1 -2.99 $cellBase {upsidedown sideways}
stdcell x1 sky130_fd_sc_hd__inv_1 -1.61 $cellBase {upsidedown sideways}
stdcell xtap sky130_fd_sc_hd__tapvpwrvgnd_1 -0.23 $cellBase {upsidedown}
stdcell x3 sky130_fd_sc_hd__inv_1 0.23 $cellBase {upsidedown}
stdcell x4 sky130_fd_sc_hd__inv_1 1.61 $cellBase {upsidedown}

foreach {x pin} {-0.65 -0.675 0.65 0.675} {
    via2 $x $pinHeight
    via1 $pin $pinHeight h
    mcon $pin $pinHeight
}
foreach {from to} {-1.135 -2.055 1.135 2.055} {
    mcon $from $pinHeight
    mcon $to $pinHeight
    hline metal1 $from $to $pinHeight 0.115
}
mcon -2.515 $pinHeight
mcon 2.515 $pinHeight
hline metal1 -3.3 -2.515 $pinHeight 0.115
hline metal1 2.515 3.3 $pinHeight 0.115

# VERTICAL NETS
# Both xp and xn spines reach below the inn track so that inp and inn cross the same wires.
spine -2.4 [expr {$rowPair - 1.5}] $pHigh
spine 2.4 [expr {$rowPair - 1.5}] $pHigh
spine -3.6 [expr {$rowTail - 1.275}] $pCross
spine 3.6 [expr {$rowTail - 1.275}] $pCross

# latch spines, in three pieces each between the crossings
set spineFoot [expr {$nLow - 0.38}]
spine -0.65 $spineFoot $nPadLow
spine -0.65 $nCross $pPadLow
spine -0.65 $pCross $pinHeight
spine 0.65 $spineFoot $nCross
spine 0.65 $nPadHigh $pCross
spine 0.65 $pPadHigh $pinHeight

# SUPPLY STRAPS
hline metal1 -$edge $edge [expr {$cellBase + 2.72}] 0.115
vline metal1 [expr {-$edge + 0.15}] [expr {$rowTail - 1.9}] [expr {$cellBase + 2.835}] 0.15
vline metal1 [expr {$edge - 0.15}] [expr {$rowTail - 1.9}] [expr {$cellBase + 2.835}] 0.15
rect metal1 -3.75 [expr {$pfetTop - 0.115}] 3.75 [expr {$cellBase + 0.24}]

# LABELS
tag vss metal1 -$edge [expr {$rowTail - 1.9}] $edge [expr {$rowTail - 1.67}]
tag vdd metal1 -3.75 [expr {$pfetTop - 0.115}] 3.75 [expr {$cellBase + 0.24}]
tag inp metal2 -$edge [expr {$rowPair + 1.135}] -3.95 [expr {$rowPair + 1.415}]
tag inn metal2 3.95 [expr {$rowPair - 1.415}] $edge [expr {$rowPair - 1.135}]
tag ck metal2 -3.5 [expr {$pCross - 0.14}] -3.3 [expr {$pCross + 0.14}]
tag sb metal1 -3.3 [expr {$pinHeight - 0.115}] -3.0 [expr {$pinHeight + 0.115}]
tag rb metal1 3.0 [expr {$pinHeight - 0.115}] 3.3 [expr {$pinHeight + 0.115}]
tag rbi metal3 -0.82 [expr {$tapLatch - 0.15}] -0.48 [expr {$tapLatch + 0.15}]
tag sbi metal3 0.48 [expr {$tapLatch - 0.15}] 0.82 [expr {$tapLatch + 0.15}]
tag xp metal3 -2.57 [expr {$nCross - 0.15}] -2.23 [expr {$nCross + 0.15}]
tag xn metal3 2.23 [expr {$nCross - 0.15}] 2.57 [expr {$nCross + 0.15}]
tag tail metal3 -0.17 [expr {$rowTail + 1.8}] 0.17 [expr {$rowTail + 2.1}]
tag sbn metal1 -1.8 [expr {$pinHeight - 0.115}] -1.5 [expr {$pinHeight + 0.115}]
tag rbn metal1 1.5 [expr {$pinHeight - 0.115}] 1.8 [expr {$pinHeight + 0.115}]

# CHECK AND WRITE
drc on
drc style drc(full)
drc check
drc catchup
puts "drc count: [drc list count total]"
gds write strongarm
quit -noprompt
