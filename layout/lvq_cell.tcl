# ============================================================================
# lvq_cell.tcl  template cell: store, pump, distance and readout
# ============================================================================

source [file join [file dirname [info script]] common.tcl]

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------

# Row wires run along x on metal 1 and column wires along y on metal 2, so
# the cell tiles by abutment. The store covers the devices, and all metal 3
# under it is its bottom plate, which runs to the cell edges on VSS.
set store [device cap_mim_m3_1 w [size cap_w] l [size cap_l]]
lassign [extent $store mimcap] capmX1 capmY1 capmX2 capmY2
lassign [extent $store m3]     plateX1 plateY1 plateX2 plateY2

# Clearances of the store. The plate is wide metal 3, so the island keeps
# 0.4 um from it rather than the narrow 0.3 um.
set capSpace    0.84
set plateSpace  1.34
set m3Space     0.4
set islandWidth 0.42

# The device rows below need at least this frame whatever the store. The
# park switches sit in a strip of substrate above the up stack's n-well,
# with their gate contacts on the SPB row, so that strip sets the height.
set minWidth    24.4
set wellTop     20.55
set parkY       [expr {$wellTop + 0.34 + [size park_w] / 2.0}]

# The park gate is shorter than its contact, so the contact sits 0.36 out
# rather than 0.275, to keep its local interconnect clear of the ends'.
set parkGateY   [grid [expr {$wellTop + 0.34 + [size park_w] + 0.36}]]
set minHeight   [grid [expr {$parkGateY + 0.43}]]

# The cap is mirrored, so its bottom-plate tab lies on the west edge and
# the east side is free for the y island. The tab also keeps the island of
# the cell to the west clear of this cap. The frame is the larger of what
# the device rows need and what the store and its island need, and the cap
# is centred on y.
set capX   [grid [expr {max($plateX2 - $capmX2, $plateSpace - $m3Space)}]]
set width  [grid [expr {max($minWidth, $capX + [size cap_w] + $plateSpace \
    + $islandWidth + $m3Space)}]]
set height [grid [expr {max($minHeight, [size cap_l] \
    + 2.0 * max($capmY1 - $plateY1, $capSpace / 2.0))}]]
set capY   [grid [expr {($height - [size cap_l]) / 2.0}]]
set capRight   [expr {$capX + [size cap_w]}]
set capTop     [expr {$capY + [size cap_l]}]
set capCentreY [expr {($capY + $capTop) / 2.0}]

# The y island lies against the east edge, a wide-metal space from the
# plate of the next cell.
set islandX2 [expr {$width - $m3Space}]
set islandX1 [expr {$islandX2 - $islandWidth}]

# column wires
set colVss   0.3
set colVdd   0.8
set colVdn   1.3
set colPolb  1.8
set colVbt   2.25
set colX     2.7
set colVbf   3.3
set colRd    3.9
set colVbn   4.5
set colVbp   5.35
set colY     [expr {($islandX1 + $islandX2) / 2.0}]
set track    0.26

# DA rises on metal 2 between the two bias columns, and UA on metal 1
# between the VBF and RD columns.
set daX      [expr {($colVbn + $colVbp) / 2.0}]
set uaX      [expr {($colVbf + $colRd) / 2.0}]

# Metal-2 stubs keep this distance from a column wire and from each other.
set stubSpace 0.4
set stubFirst [expr {$colVbp + $stubSpace}]

# Each stage below stacks on the one before it, from the substrate taps up
# to the readout's bars under the up stack's n-well.
set stackX     2.2
set stackDownY 1.0
set stackUpY   18.5
set tapWellY   20.055
set wellY      17.0
set barPitch   0.45
set bar        0.23

set wS [size sink_w]
set lS [size sink_l]
set wF [size fol_w]
set lF [size fol_l]
set wR [size rd_w]
set lR [size rd_l]
set nR [size rd_m]

# row A: follower sinks, gate contacts above
set tapSubY  [grid [expr {max(2.205, $stackDownY + [size pump_n_w] / 2.0 + 0.8)}]]
set rowAY    [expr {$tapSubY + 0.475 + $wS / 2.0}]
set barVbf   [expr {$rowAY + $wS / 2.0 + 0.275}]

# bars between rows A and B
set barSmax  [expr {$barVbf + $barPitch}]
set barSmin  [expr {$barSmax + $barPitch}]
set rowSel   [expr {$barSmin + $barPitch}]
set barVdd   [expr {$rowSel + $barPitch}]

# row B: followers, gate contacts above
set rowBY    [expr {$barVdd + 0.3 + $wF / 2.0}]
set gateBY   [expr {$rowBY + $wF / 2.0 + 0.275}]

# bars between rows B and C, the y bar on the readout's gate contacts
set rowZp    [expr {$gateBY + 0.385}]
set rowZn    [expr {$rowZp + $barPitch}]
set barVbt   [expr {$rowZn + $barPitch}]
set barX     [expr {$barVbt + $barPitch}]
set barY     [expr {$barX + $barPitch}]

# row C: readout and select on the left, distance pair and tail on the right
set rowCY    [expr {$barY + $wR / 2.0 + 0.275}]
set barRs    [expr {$rowCY + $wR / 2.0 + 0.255}]
set barVdd2  [expr {$barRs + $barPitch}]

set rowSn    0.165
set rowSpb   [expr {$height - 0.43}]

# The readout's drain bar passes under the metal of the up stack's
# polarity contact.
set upContactY [expr {$stackUpY - [size usw_w] / 2.0 - 0.32}]
if {$rowCY + $wR / 2.0 > $wellY - 0.34 \
        || $barVdd2 + $bar / 2.0 + 0.14 > $upContactY - 0.13} {
    error "the device rows do not fit under the up stack"
}

# Along x, the first sink drain and the max follower's first source share
# one stub, and the select's gate stub runs between the max follower's
# first two stubs. Each gate of the distance pair runs down between two
# stubs of the min follower.
set maxX     8.09
set minX     13.67
set rdX      10.6
set pitchF   [expr {$lF + 0.29}]
set pitchS   [expr {$lS + 0.29}]
set sinkX    [expr {$maxX - $pitchF - $pitchS}]
set pairX    [grid [expr {$minX + 0.75 * $pitchF + ([size dpair_l] + 0.29) / 2.0}]]

proc vwire {layer x y1 y2} {
    wire $layer $::track $x $y1 $x $y2
}

proc hbar {layer y x1 x2} {
    wire $layer $::bar $x1 $y $x2 $y
}

# via1 with a metal-2 stub to a bar
proc drop {x from to} {
    via via1 $x $from
    via via1 $x $to
    vwire m2 $x $from $to
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# The max and min sinks share one diffusion, the max sink's fingers first.
set sinkCount [expr {[size sink_max_m] + [size sink_min_m]}]
set sinks   [device nfet_01v8 w $wS l $lS nf $sinkCount topc 1 botc 0 guard 0]
set follower [device nfet_01v8 w $wF l $lF nf 2 topc 1 botc 0 guard 0]
set readout [device nfet_01v8 w $wR l $lR nf $nR topc 0 botc 1 guard 0]

# The distance pair is one diffusion of two fingers round a shared source,
# so both devices see the same surroundings.
set dpair   [device pfet_01v8_lvt w [size dpair_w] l [size dpair_l] \
    nf 2 topc 0 botc 1 guard 0]
set dtail   [device pfet_01v8 w [size dtail_w] l [size dtail_l] \
    nf 1 topc 0 botc 1 guard 0]

# The select switch is split into equal fingers no wider than the readout,
# each its own device, so that every gate contact stays on the lower side.
set selCount [expr {int(ceil(double([size sel_w]) / $wR - 1e-6))}]
set selW     [grid [expr {double([size sel_w]) / $selCount}]]
set select   [device nfet_01v8 w $selW l [size sel_l] \
    nf 1 topc 0 botc 1 guard 0]

# strip and gate positions of a generated device
proc strips {x w l nf} {
    set pitch [expr {$l + 0.29}]
    set found {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend found [expr {$x + ($k - $nf / 2.0) * $pitch}]
    }
    return $found
}

proc gates {x w l nf} {
    set pitch [expr {$l + 0.29}]
    set found {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend found [expr {$x + ($k + 0.5 - $nf / 2.0) * $pitch}]
    }
    return $found
}

proc gateStrip {y w side} {
    return [expr {$y + $side * ($w / 2.0 + 0.275)}]
}

foreach cell {sinks follower readout select} {
    set centre($cell) [diff_centre [set $cell] ndiff]
}
foreach cell {dpair dtail} {
    set centre($cell) [diff_centre [set $cell] pdiff]
}
foreach {cell diff} {readout ndiff select ndiff dpair pdiff dtail pdiff} {
    lassign [extent [set $cell] $diff] x1 y1 x2 y2
    set half($cell) [expr {($x2 - $x1) / 2.0}]
}

# The tail lies east of the pair, inside the frame with its n-well.
set tailX [grid [expr {$pairX + $half(dpair) + 0.5 + $half(dtail)}]]
if {$tailX + $half(dtail) + 0.18 > $width} {
    error "the distance tail does not fit inside the frame"
}

# A p-channel gate contact sits further from its diffusion than the rows'
# n-channel ones, so its offset is read from the generated cell.
foreach cell {dpair dtail} {
    lassign [extent [set $cell] pc] x1 y1 x2 y2
    set reach($cell) [expr {($y1 + $y2) / 2.0 - [lindex $centre($cell) 1]}]
}

cellname create lvq_cell
load lvq_cell

# ----------------------------------------------------------------------------
# Store
# ----------------------------------------------------------------------------

box values 0 0 0 0
getcell $store h child 0 0 parent [um [expr {$capX + $capmX2}]] \
    [um [expr {$capY - $capmY1}]]
identify XC1

rect m3 0 0 $width $height

# y island, with via2 above and via3 below
set islandY1 [expr {$capCentreY - 0.6}]
set islandY2 [expr {$capCentreY + 0.6}]
erase_rect m3 [expr {$islandX1 - $m3Space}] [expr {$islandY1 - $m3Space}] \
    $width [expr {$islandY2 + $m3Space}]
rect m3 $islandX1 $islandY1 $islandX2 $islandY2
set strapY [expr {$islandY1 + 0.3}]
via via2 $colY [expr {$islandY2 - 0.3}]
via via3 $colY $strapY
rect m4 [expr {$capRight - 0.4}] [expr {$strapY - 0.25}] \
    $islandX2 [expr {$strapY + 0.25}]

# plate to VSS beside the cap
via via2 $colVss [expr {$capCentreY}]

# ----------------------------------------------------------------------------
# Pump stacks
# ----------------------------------------------------------------------------

# The down and up paths are each one diffusion with three gates. Their
# order keeps the polarity switch at the rail: a change of POLB between
# strobes then cannot reach the source next to y. The node between the
# polarity and strobe switches has no contact and almost no junction. The
# node next to the source is held by its park switch between strobes, so
# it carries a contact.
set jog 0.1
set down [stack ndiff ndiffc $stackX $stackDownY [list \
    [list end  0.29             [size dsw_w]] \
    [list gate [size dsw_l]     [size dsw_w]] \
    [list gap  [size gap]       [size dsw_w]] \
    [list gate [size dsw_l]     [size dsw_w]] \
    [list gap  $jog             [size dsw_w]] \
    [list end  0.29             [size pump_n_w]] \
    [list gate [size pump_n_l]  [size pump_n_w]] \
    [list end  [size pump_n_ext] [size pump_n_w]]]]

set up [stack pdiff pdiffc $stackX $stackUpY [list \
    [list end  0.29             [size usw_w]] \
    [list gate [size usw_l]     [size usw_w]] \
    [list gap  [size gap]       [size usw_w]] \
    [list gate [size usw_l]     [size usw_w]] \
    [list gap  $jog             [size usw_w]] \
    [list end  0.29             [size pump_p_w]] \
    [list gate [size pump_p_l]  [size pump_p_w]] \
    [list end  [size pump_p_ext] [size pump_p_w]]]]

lassign $down vdnEnd gPolbN gSn daEnd gVbn yEndN
lassign $up   vddEnd gPolbP gSpb uaEnd gVbp yEndP

# The contact on the node next to each source pushes that source east,
# and its bias contact must still land on the gate.
if {[lindex $gVbn 1] > $colVbn - 0.165 || [lindex $gVbp 1] > $colVbp - 0.165} {
    error "the source bias contacts fall off their gates"
}

# down rail
set x [lindex $vdnEnd 4]
via mcon $x $stackDownY
wire m1 0.26 $x $stackDownY $colVdn $stackDownY
via via1 $colVdn $stackDownY

# down polarity switch
set x [expr {([lindex $gPolbN 1] + [lindex $gPolbN 2]) / 2.0}]
set y [gate_contact $stackDownY [size dsw_w] 1 $x]
via mcon $x $y
wire m1 0.26 $x $y $colPolb $y
via via1 $colPolb $y

# down strobe switch
set x [expr {([lindex $gSn 1] + [lindex $gSn 2]) / 2.0}]
set y [gate_contact $stackDownY [size dsw_w] -1 $x]
via mcon $x $y vert
wire m1 0.23 $x $y $x $rowSn

# down source bias
set vbnY [grid [gate_contact $stackDownY [size pump_n_w] 1 $colVbn]]
via mcon $colVbn $vbnY
via via1 $colVbn $vbnY

# DA east to its wire
set x [lindex $daEnd 4]
via mcon $x $stackDownY
wire m1 0.23 $x $stackDownY $daX $stackDownY
via via1 $daX $stackDownY

# down source to y
set x [lindex $yEndN 4]
via mcon $x $stackDownY
via via1 $x $stackDownY
wire m2 $track $x $stackDownY $colY $stackDownY

# up rail
set x [lindex $vddEnd 4]
via mcon $x $stackUpY
via via1 $colVdd $stackUpY
wire m1 0.26 $x $stackUpY $colVdd $stackUpY

# up polarity switch
set x [expr {([lindex $gPolbP 1] + [lindex $gPolbP 2]) / 2.0}]
set y [gate_contact $stackUpY [size usw_w] -1 $x 0.32]
via mcon $x $y
wire m1 0.26 $x $y $colPolb $y
via via1 $colPolb $y

# up strobe switch
set strobeX [expr {([lindex $gSpb 1] + [lindex $gSpb 2]) / 2.0}]
set y [gate_contact $stackUpY [size usw_w] 1 $strobeX 0.32]
via mcon $strobeX $y vert
wire m1 0.23 $strobeX $y $strobeX $rowSpb

# UA west past the strobe contact to its wire
if {$strobeX - $uaX < 0.37 || $uaX - [lindex $vddEnd 4] < 0.4} {
    error "the UA wire does not fit between the up rail and the strobe contact"
}
set x [lindex $uaEnd 4]
via mcon $x $stackUpY
wire m1 0.23 $x $stackUpY $uaX $stackUpY

# up source bias
set y [gate_contact $stackUpY [size pump_p_w] -1 $colVbp 0.32]
via mcon $colVbp $y
via via1 $colVbp $y

# up source to y
set x [lindex $yEndP 4]
via mcon $x $stackUpY
via via1 $x $stackUpY
wire m2 $track $x $stackUpY $colY $stackUpY

# n-well over the up stack and its tap row
rect nwell 0 $wellY $width $wellTop

# ----------------------------------------------------------------------------
# Taps
# ----------------------------------------------------------------------------

proc tapRow {diff contact x1 x2 y} {
    rect $diff $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    rect li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    for {set x [expr {$x1 + 0.2}]} {$x + 0.285 <= $x2} {set x [expr {$x + 0.5}]} {
        rect $contact $x [expr {$y - 0.085}] [expr {$x + 0.17}] [expr {$y + 0.085}]
    }
}

# Substrate taps clear of the down source's gate contact. Metal 1 on VSS
# runs along the tap row because it shields the follower bias, a node of
# a few picoamperes, from the down strobe's edges.
tapRow psubdiff psubdiffcont 0.15 21.9 $tapSubY
hbar m1 $tapSubY 0.15 21.9
via mcon $colVss $tapSubY
via via1 $colVss $tapSubY

tapRow nsubdiff nsubdiffcont 0.2 23.9 $tapWellY
via mcon $colVdd $tapWellY
via via1 $colVdd $tapWellY

# ----------------------------------------------------------------------------
# Park switches
# ----------------------------------------------------------------------------

# An n-channel switch with contacts at both ends and its gate contact on
# the SPB row. Returns the x of its west contact, gate and east contact.
proc parkSwitch {x y} {
    set w [size park_w]
    lassign [stack ndiff ndiffc $x $y [list \
        [list end  0.29          $w] \
        [list gate [size park_l] $w] \
        [list end  0.29          $w]]] west gate east
    lassign $gate kind x1 x2
    set gateX [expr {($x1 + $x2) / 2.0}]
    rect poly $x1 $y $x2 $::parkGateY
    poly_contact $gateX $::parkGateY
    via mcon $gateX $::parkGateY vert
    wire m1 0.23 $gateX $::parkGateY $gateX $::rowSpb
    return [list [lindex $west 4] $gateX [lindex $east 4]]
}

# up park: VSS, SPB, UA, with a substrate tap to the west
set parkX [expr {$uaX - 0.29 - [size park_l] - 0.145}]
lassign [parkSwitch $parkX $parkY] vssX gateX x
wire m1 0.23 $uaX $stackUpY $uaX $parkY
via mcon $uaX $parkY vert

set tapX [expr {$parkX - 0.27}]
tapRow psubdiff psubdiffcont [expr {$tapX - 0.49}] $tapX $parkY
via mcon [expr {$tapX - 0.205}] $parkY
via mcon $vssX $parkY vert
wire m1 0.23 $colVss $parkY $vssX $parkY
via via1 $colVss $parkY

# down park: DA, SPB, VDD, with VDD down to the n-well's tap row
lassign [parkSwitch [expr {$daX - 0.145}] $parkY] x gateX vddX
via mcon $daX $parkY
via via1 $daX $parkY
vwire m2 $daX $stackDownY $parkY
rect li [expr {$vddX - 0.085}] $tapWellY [expr {$vddX + 0.085}] $parkY

# ----------------------------------------------------------------------------
# Row A: follower sinks
# ----------------------------------------------------------------------------

# Strips alternate VSS and a follower output, SMAX for the max sink's
# fingers and SMIN for the rest, so the max sink needs an even count. Every
# source goes straight down to the tap row's metal, and the gates are
# joined on the bias bar above.
if {[size sink_max_m] % 2} {
    error "the max sink shares its diffusion only with an even finger count"
}
set sinkMid [expr {$sinkX + $sinkCount / 2.0 * $pitchS}]
place_device $sinks $centre(sinks) XMS $sinkMid $rowAY

hbar m1 $barVbf $colVbf [lindex [gates $sinkMid $wS $lS $sinkCount] end]
via via1 $colVbf $barVbf

set sinkStrips [strips $sinkMid $wS $lS $sinkCount]
if {[lindex $sinkStrips 1] < $stubFirst || [lindex $sinkStrips end] > $colY - $stubSpace} {
    error "the sinks' drain stubs reach the column wires"
}
set smax {}
set smin {}
set k 0
foreach x $sinkStrips {
    if {$k % 2 == 0} {
        wire m1 $bar $x $tapSubY $x $rowAY
    } elseif {$k < [size sink_max_m]} {
        drop $x $rowAY $barSmax
        lappend smax $x
    } else {
        drop $x $rowAY $barSmin
        lappend smin $x
    }
    incr k
}

# ----------------------------------------------------------------------------
# Row B: followers
# ----------------------------------------------------------------------------

place_device $follower $centre(follower) XMX $maxX $rowBY
place_device $follower $centre(follower) XMN $minX $rowBY

# max pair: SMAX, VDD, SMAX with gates X and Y
lassign [strips $maxX $wF $lF 2] s1 d s2
lassign [gates $maxX $wF $lF 2] gx gy
drop $s1 $rowBY $barSmax
drop $d  $rowBY $barVdd
drop $s2 $rowBY $barSmax
lappend smax $s1 $s2
drop $gx $gateBY $barX
drop $gy $gateBY $barY

# min pair in series: VDD, SM1, SMIN with gates X and Y
lassign [strips $minX $wF $lF 2] d m s
lassign [gates $minX $wF $lF 2] gx gy
drop $d $rowBY $barVdd
drop $s $rowBY $barSmin
lappend smin $s
drop $gx $gateBY $barX
drop $gy $gateBY $barY

# ----------------------------------------------------------------------------
# Row C: readout and select
# ----------------------------------------------------------------------------

place_device $readout $centre(readout) XMRD $rdX $rowCY

# sources joined above the device, drains up to VDD
set k 0
foreach x [strips $rdX $wR $lR $nR] {
    if {$k % 2 == 0} {
        vwire m1 $x $rowCY $barRs
    } else {
        drop $x $rowCY $barVdd2
    }
    incr k
}
set lastRd [lindex [strips $rdX $wR $lR $nR] end]

# gates on the y bar
hbar m1 $barY [lindex [gates $rdX $wR $lR $nR] 0] [lindex [gates $rdX $wR $lR $nR] end]

# Select fingers run west from the readout, each with RD on its west strip
# and RS on its east strip. RS rises to the source bar, RD is joined on
# metal 2 and leaves on metal 1 for its column, and the gate contacts are
# joined below the fingers.
set selL      [size sel_l]
set selPitch  [expr {2.0 * $half(select) + 0.27}]
set selEast   [expr {$rdX - $half(readout) - 0.27 - $half(select)}]
set selGateY  [gateStrip $rowCY $selW -1]
set selRdY    [expr {$rowCY - $selW / 4.0}]
set selRsY    [expr {$rowCY + $selW / 4.0}]
set selX      {}
set selRd     {}
set selRs     {}
for {set k 0} {$k < $selCount} {incr k} {
    set x [expr {$selEast - ($selCount - 1 - $k) * $selPitch}]
    place_device $select $centre(select) XMSEL$k $x $rowCY
    lassign [strips $x $selW $selL 1] sRd sRs
    via via1 $sRd $selRdY
    wire m1 $bar $sRs $selRsY $sRs $barRs
    lappend selX $x
    lappend selRd $sRd
    lappend selRs $sRs
}
if {[lindex $selRd 0] < $stubFirst} {
    error "the select's RD stub reaches the column wires"
}
hbar m1 $barRs [lindex $selRs 0] $lastRd
wire m2 $track [lindex $selRd 0] $selRdY [lindex $selRd end] $selRdY
hbar m1 $selRdY $colRd [lindex $selRd 0]
via via1 $colRd $selRdY
hbar m1 $selGateY [lindex $selX 0] [lindex $selX end]
drop [lindex $selX 0] $selGateY $rowSel

# ----------------------------------------------------------------------------
# Row C: distance pair and tail
# ----------------------------------------------------------------------------

# The pair's gate contacts sit below it, clear of the y bar, and the tail
# stands level with the pair's top so that their common node DT crosses on
# metal 2 above the stubs.
set wP [size dpair_w]
set lP [size dpair_l]
set wT [size dtail_w]
set lT [size dtail_l]
set pairGateY [expr {$barY + 0.4}]
set pairY     [expr {$pairGateY - $reach(dpair)}]
set tailY     [expr {$pairY + ($wP - $wT) / 2.0}]
set tailGateY [expr {$tailY + $reach(dtail)}]
place_device $dpair $centre(dpair) XMZ $pairX $pairY
place_device $dtail $centre(dtail) XMZT $tailX $tailY

# ZP, DT and ZN strips, gates on SMIN and SMAX
lassign [strips $pairX $wP $lP 2] pZp pDt pZn
lassign [gates $pairX $wP $lP 2] gMin gMax
set low [expr {$pairY - $wP / 2.0 + 0.5}]
drop $pZp $low $rowZp
drop $pZn $low $rowZn
drop $gMin $pairGateY $barSmin
drop $gMax $pairGateY $barSmax
lappend smin $gMin
lappend smax $gMax

# tail: DT to the pair's source, VDD up to the readout's drain bar
lassign [strips $tailX $wT $lT 1] tDt tVdd
via via1 $pDt $tailY
via via1 $tDt $tailY
wire m2 $track $pDt $tailY $tDt $tailY
vwire m1 $tVdd $tailY $barVdd2
drop $tailX $tailGateY $barVbt

# One n-well from the pair to the up stack's well, which its tap row ties
# to VDD.
set wellX [expr {$rdX + $half(readout) + 0.34}]
rect nwell $wellX [expr {$pairY - $wP / 2.0 - 1.0}] $width $wellY

# ----------------------------------------------------------------------------
# Bars, row wires and column wires
# ----------------------------------------------------------------------------

hbar m1 $barSmax [tcl::mathfunc::min {*}$smax] [tcl::mathfunc::max {*}$smax]
hbar m1 $barSmin [tcl::mathfunc::min {*}$smin] [tcl::mathfunc::max {*}$smin]
hbar m1 $barVdd  $colVdd [lindex [strips $minX $wF $lF 2] 0]
via via1 $colVdd $barVdd
hbar m1 $barVdd2 $colVdd $tVdd
via via1 $colVdd $barVdd2
hbar m1 $barVbt  $colVbt $tailX
via via1 $colVbt $barVbt
hbar m1 $barX    $colX [lindex [gates $minX $wF $lF 2] 0]
via via1 $colX $barX
hbar m1 $barY    [lindex [gates $maxX $wF $lF 2] 1] $colY
via via1 $colY $barY

# Row and column wires end on the frame, so that abutted cells join
# without overlap and the outline stays the frame.
foreach y [list $rowSn $rowSel $rowZp $rowZn $rowSpb] {
    rect m1 0 [expr {$y - $bar / 2.0}] $width [expr {$y + $bar / 2.0}]
}
foreach x [list $colVss $colVdd $colVdn $colPolb $colVbt $colX $colVbf \
               $colRd $colVbn $colVbp] {
    rect m2 [expr {$x - $track / 2.0}] 0 [expr {$x + $track / 2.0}] $height
}
vwire m2 $colY $stackDownY $stackUpY

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set index 0
foreach {name layer x y} [list \
    X    m2 $colX    [expr {$height - 0.2}] \
    VBN  m2 $colVbn  [expr {$height - 0.2}] \
    VBP  m2 $colVbp  [expr {$height - 0.2}] \
    VDN  m2 $colVdn  [expr {$height - 0.2}] \
    SN   m1 [expr {$width - 0.3}] $rowSn \
    SPB  m1 [expr {$width - 0.3}] $rowSpb \
    POLB m2 $colPolb [expr {$height - 0.2}] \
    SEL  m1 [expr {$width - 0.3}] $rowSel \
    RD   m2 $colRd   [expr {$height - 0.2}] \
    VBF  m2 $colVbf  [expr {$height - 0.2}] \
    VBT  m2 $colVbt  [expr {$height - 0.2}] \
    ZP   m1 [expr {$width - 0.3}] $rowZp \
    ZN   m1 [expr {$width - 0.3}] $rowZn \
    VDD  m2 $colVdd  [expr {$height - 0.2}] \
    VSS  m2 $colVss  [expr {$height - 0.2}]] {
    pin $name $layer $x $y [incr index]
}

# Y sits on the island at its via2, the devices' side of the via3 to the
# top plate, so a bench drives and probes the node that the devices see
# and an open via3 shows as a lost capacitance.
mark Y m3 $colY [expr {$islandY2 - 0.3}]

write_gds lvq_cell
quit -noprompt
