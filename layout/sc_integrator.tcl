# ==============================================================================
# sc_integrator.tcl   Layout of the second integrator
# ==============================================================================

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------
# Total w and l in um and the number of gates, one entry for each mirrored
# pair (xtcmp and xtcmn share xtcm, xinp and xinn share xin). xrstn and xrstp
# are the reset gates of the summing nodes, xrstvn and xrstvp the short of
# v2. xdrvp and xdrvn are the pmos and nmos of the 64 shift unit drivers.
array set size {
    xtcm     {12    0.13  2}
    xtsm     {20    0.13  2}
    xdum     {10    0.13  1}
    xrstn    {2     0.3   1}
    xrstp    {2     0.13  1}
    xrstvn   {16    0.3   2}
    xrstvp   {16    0.13  2}
    xsinn    {8     0.3   1}
    xsinp    {8     0.13  1}
    xshort   {40    0.3   4}
    xhcmn    {8     0.3   1}
    xhcmp    {8     0.13  1}
    xhref    {16    0.13  2}
    xlcmn    {8     0.3   1}
    xlcmp    {8     0.13  1}
    xlref    {8     0.2   1}
    xrsn     {16    0.3   2}
    xrsp     {16    0.13  2}
    xdrvp    {4     0.13  1}
    xdrvn    {0.5   0.3   1}
    xvcmn    {1     0.3   1}
    xvcmp    {1     0.13  1}
    xoutn    {1     0.3   1}
    xoutp    {1     0.13  1}
    xref     {0.5   0.13  1}
    xcmfb    {0.5   0.13  1}
}

# ota_fc
array set size {
    xbias    {6     0.5   1}
    xbiasn   {24    0.5   4}
    xbiascas {8.4   0.18  1}
    xbiasp   {18    0.3   3}
    xrefp    {3     0.3   1}
    xreft    {20    0.5   2}
    xrefb    {1     0.5   1}
    xcmsrc   {24    0.3   4}
    xcmin    {8.4   0.18  1}
    xcmtail  {24    0.5   4}
    xcmdec   {18.3  18.3  1}
    xstinvp  {0.3   2     1}
    xstinvn  {1     0.5   1}
    xstart   {1     1     1}
    xtail    {360   0.5   60}
    xin      {67.5  0.18  8}
    xsrc     {192   0.3   32}
    xpc      {40    0.3   4}
    xnc      {45    0.5   6}
    xsink    {48    0.5   8}
    xnbt     {12    0.3   2}
    xnbin    {12    0.5   2}
    xnbref   {12    0.5   2}
    xnbld    {24    1     2}
    xnbdi    {24    1     2}
    xpbf     {2     0.3   1}
    xpbfs    {6     0.5   1}
    xpbcs    {1.6   0.5   1}
    xpbld    {6     1     1}
}

# ------------------------------------------------------------------------------
# Drawing primitives
# ------------------------------------------------------------------------------
# um on the 5 nm grid, x = 0 on the axis of symmetry

proc grid {value} { expr {round($value * 200) / 200.0} }
proc um {value} { format %.3fum [grid $value] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# Via stack. The pads between its ends are 0.4 um square, because a lone
# pad of 0.3 um fails the minimum area of Metal2 to Metal5.
proc stack {x y from to} {
    for {set k $from} {$k <= $to} {incr k} {
        square metal$k $x $y [expr {$k == $from || $k == $to ? 0.15 : 0.2}]
    }
    for {set k $from} {$k < $to} {incr k} {
        square via$k $x $y 0.1
    }
}

# substrate (p) or well (n) tie
proc tap {kind y x1 x2} {
    set contact [expr {$kind eq "n" ? "nsc" : "psc"}]
    set diffusion [expr {$kind eq "n" ? "nsd" : "psd"}]
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    rect $diffusion $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    rect $contact [expr {$x1 + 0.07}] [expr {$y - 0.08}] [expr {$x2 - 0.07}] [expr {$y + 0.08}]
    hwire metal1 $y $x1 $x2
}

proc pin {name layer x y} {
    box values [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $name c $layer
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# Generated transistors get no via on source or drain, so that small widths
# leave no Metal2 too close to the gate bar. Even strips (A) are joined by a
# Metal2 bar under the device, odd strips (B) by a Metal1 bar below that.

# The generator names a cell by a short hash of its parameters, and a second
# size whose hash collides is drawn into the first cell. Each definition is
# therefore renamed after its size as soon as it is made.
proc generate {name device args} {
    box values -200um -200um -200um -200um
    magic::gencell sg13g2::$device scratch {*}$args
    cellname rename [instance list celldef scratch] $name
    select cell scratch
    delete
    return $name
}

proc device {type w l nf} {
    global definition
    set key [string map {. p} "${type}_${w}_${l}_$nf"]
    if {![info exists definition($key)]} {
        set definition($key) [generate $key sg13_lv_$type w $w l $l nf $nf \
            botc 0 conn_gates 1 viasrc 0 viadrn 0 guard 0]
    }
    return $definition($key)
}

proc capacitor {} {
    global definition
    if {![info exists definition(cap)]} {
        set definition(cap) [generate cmim_unit cap_cmim w 2.835 l 2.835]
    }
    return $definition(cap)
}

proc place {cell x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0 parent [um $x] [um $y]
}

proc strip {x l nf i} { expr {$x + ($i - $nf / 2.0) * ($l + 0.38)} }

# Finger widths follow the schematic. A device drawn as count units gives
# each an equal share of its gates, and where the gates do not divide, each
# unit takes all of them with fingers narrowed to match.
proc cut {name count} {
    lassign $::size($name) w l ng
    if {$ng % $count} {
        list [grid [expr {double($w) / $ng / $count}]] $l $ng
    } else {
        list [grid [expr {double($w) / $ng}]] $l [expr {$ng / $count}]
    }
}

proc unit {type name count g a b} {
    concat $type [cut $name $count] $g $a $b
}

# The generator puts the diffusion 0.095 um below the cell origin.
proc transistor {type w l nf x yb} {
    place [device $type $w $l $nf] $x [expr {$yb + $w / 2.0 + 0.095}]
}

# A bar at yb - 0.33, B bar at yb - 0.83
proc bars {x yb l nf} {
    for {set i 0} {$i <= $nf} {incr i} {
        set position [strip $x $l $nf $i]
        if {$i % 2 == 0} {
            vwire metal1 $position [expr {$yb + 0.07}] [expr {$yb - 0.33}] 0.26
            square metal1 $position [expr {$yb - 0.33}] 0.15
            square via1 $position [expr {$yb - 0.33}] 0.1
        } else {
            vwire metal1 $position [expr {$yb + 0.07}] [expr {$yb - 0.83}] 0.26
        }
    }
    set last [expr {$nf - ($nf % 2)}]
    hwire metal2 [expr {$yb - 0.33}] [strip $x $l $nf 0] [strip $x $l $nf $last] 0.4
    if {$nf > 1} {
        hwire metal1 [expr {$yb - 0.83}] [strip $x $l $nf 1] [strip $x $l $nf [expr {$nf - 1 + ($nf % 2)}]]
    }
}

# Metal2 pad over the whole gate bar, which leaves no notch at its contacts
proc gate {x yt l nf} {
    set x1 [expr {min([strip $x $l $nf 0], $x - 0.3)}]
    set x2 [expr {max([strip $x $l $nf $nf], $x + 0.3)}]
    rect metal2 $x1 [expr {$yt + 0.07}] $x2 [expr {$yt + 0.37}]
}

# ------------------------------------------------------------------------------
# Rows of transistors
# ------------------------------------------------------------------------------
# A unit is {type w l nf x g a b}: centred on x, gate on net g, A strips on a
# and B strips on b. Source and drain nets get Metal3 straps below the row,
# gate nets above it. A strap spans its units and any x in reach(net), where a
# Metal4 link will land. Right of the axis a unit with an even number of gates
# takes its A and B taps at the opposite ends, so that both halves are mirror
# images.
#
# Straps take levels in the order their nets appear, unless the row is given
# a stack: for each side a list of levels out from the row, each a list of
# nets, with - for an empty level. A net listed a second time gets a shield
# strap there, which only its links join. Nets left out follow the stack.

proc line_up {x dir units} {
    set placed {}
    foreach unit $units {
        lassign $unit type w l nf g a b
        set width [expr {$nf * ($l + 0.38) + 0.3}]
        lappend placed [list $type $w $l $nf [expr {$x + $dir * $width / 2.0}] $g $a $b]
        set x [expr {$x + $dir * ($width + 1.0)}]
    }
    return $placed
}

# mirror image, p and n nets exchanged
proc mirror {units} {
    set placed {}
    foreach unit $units {
        lassign $unit type w l nf x g a b
        if {$nf % 2} { lassign [list $b $a] a b }
        set nets {}
        foreach net [list $g $a $b] {
            lappend nets [expr {[dict exists $::swap $net] ? [dict get $::swap $net] : $net}]
        }
        lappend placed [list $type $w $l $nf [expr {-$x}] {*}$nets]
    }
    return $placed
}

# left half and its mirror
proc sides {start units} {
    set left [line_up [expr {-$start}] -1 $units]
    concat $left [mirror $left]
}

# line centred on the axis, and the start of the units beside it
proc centre {units} {
    line_up [expr {-[breadth $units] / 2.0}] 1 $units
}

proc beside {units} {
    expr {[breadth $units] / 2.0 + 1.0}
}

proc breadth {units} {
    set total -1.0
    foreach unit $units {
        lassign $unit type w l nf
        set total [expr {$total + $nf * ($l + 0.38) + 1.3}]
    }
    return $total
}

proc extent {net side} {
    upvar span span
    global reach
    set xs {}
    if {[info exists span($net,$side)]} { lappend xs {*}$span($net,$side) }
    if {[info exists reach($net)]} { lappend xs {*}$reach($net) }
    list [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
}

proc row {base units {tapkind ""} {stack {}}} {
    global strap reach
    set below {}
    set above {}
    set tallest 0
    set left 1e9
    set right -1e9
    foreach unit $units {
        lassign $unit type w l nf x g a b
        set half [expr {($nf * ($l + 0.38) + 0.3) / 2.0}]
        set ends [list [expr {[strip $x $l $nf 0] - 0.3}] [expr {[strip $x $l $nf $nf] + 0.3}]]
        if {$x > 0 && $nf % 2 == 0} { set ends [lreverse $ends] }
        lassign $ends xa($unit) xb($unit)
        foreach net [list $a $b] where $ends {
            if {$net ni $below} { lappend below $net }
            lappend span($net,below) $where
        }
        if {$g ni $above} { lappend above $g }
        lappend span($g,above) $x
        set tallest [expr {max($tallest, $w)}]
        set left [expr {min($left, $x - $half)}]
        set right [expr {max($right, $x + $half)}]
    }

    # levels of the stack, then shared by straps that do not overlap
    foreach side {below above} {
        set levels($side) {}
        set shields($side) {}
        if {[dict exists $stack $side]} {
            foreach group [dict get $stack $side] {
                set n [llength $levels($side)]
                set taken {}
                foreach net $group {
                    if {$net eq "-"} { continue }
                    lassign [extent $net $side] x1 x2
                    if {[info exists level($net,$side)]} {
                        lappend shields($side) [list $net $n $x1 $x2]
                    } else {
                        set level($net,$side) [list $n $x1 $x2]
                    }
                    lappend taken $x1 $x2
                }
                lappend levels($side) $taken
            }
        }
        foreach net [set $side] {
            if {[info exists level($net,$side)]} { continue }
            lassign [extent $net $side] x1 x2
            set n 0
            foreach taken $levels($side) {
                set free 1
                foreach {t1 t2} $taken {
                    if {$x1 < $t2 + 0.6 && $x2 > $t1 - 0.6} { set free 0 }
                }
                if {$free} { break }
                incr n
            }
            if {$n == [llength $levels($side)]} { lappend levels($side) {} }
            lset levels($side) $n [concat [lindex $levels($side) $n] $x1 $x2]
            set level($net,$side) [list $n $x1 $x2]
        }
    }

    # baseline, or floor:y for the lowest strap 0.6 um above y
    if {[string match floor:* $base]} {
        set yb [expr {[string range $base 6 end] + 2.1 + 0.6 * ([llength $levels(below)] - 1)}]
    } else {
        set yb $base
    }
    set top [expr {$yb + $tallest}]
    foreach side {below above} {
        set pieces {}
        foreach net [set $side] { lappend pieces [list $net {*}$level($net,$side)] }
        foreach piece [concat $pieces $shields($side)] {
            lassign $piece net n x1 x2
            set height [expr {$side eq "below" ? $yb - 1.5 - 0.6 * $n : $top + 1.3 + 0.6 * $n}]
            if {![info exists y($net,$side)]} { set y($net,$side) $height }
            hwire metal3 $height $x1 $x2
            lappend strap($net) [list $height $x1 $x2]
        }
    }

    foreach unit $units {
        lassign $unit type w l nf x g a b
        transistor $type $w $l $nf $x $yb
        bars $x $yb $l $nf
        gate $x [expr {$yb + $w}] $l $nf

        hwire metal2 [expr {$yb - 0.33}] $xa($unit) [strip $x $l $nf 0] 0.4
        vwire metal2 $xa($unit) [expr {$yb - 0.33}] $y($a,below)
        square via2 $xa($unit) $y($a,below) 0.1

        hwire metal1 [expr {$yb - 0.83}] [strip $x $l $nf 1] $xb($unit)
        vwire metal1 $xb($unit) [expr {$yb - 0.83}] $y($b,below)
        stack $xb($unit) $y($b,below) 1 3

        vwire metal2 $x [expr {$yb + $w + 0.22}] $y($g,above)
        square via2 $x $y($g,above) 0.1
    }

    if {$tapkind ne ""} {
        set net [expr {$tapkind eq "n" ? "vdd" : "vss"}]
        set xs [list $left $right]
        if {[info exists reach($net)]} { lappend xs {*}$reach($net) }
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [tcl::mathfunc::max {*}$xs]
        tap $tapkind [expr {$top + 0.75}] $left $right
        hwire metal1 [expr {$top + 0.75}] $x1 $x2
        lappend strap($net) [list [expr {$top + 0.75}] $x1 $x2 metal1]
    }
    if {$tapkind eq "n"} {
        rect nwell [expr {$left - 0.3}] [expr {$yb - 0.31}] [expr {$right + 0.3}] [expr {$top + 1.14}]
    }
    expr {$top + 1.45 + 0.6 * ([llength $levels(above)] - 1)}
}

# Metal4 link across every strap of a net, and any y given
proc link {net x args} {
    global strap
    set ys $args
    foreach piece $strap($net) {
        lassign $piece y x1 x2 layer
        if {$x >= min($x1, $x2) && $x <= max($x1, $x2)} {
            lappend ys $y
            switch $layer {
                metal1  { stack $x $y 1 4 }
                metal5  { square via4 $x $y 0.1 }
                default { square via3 $x $y 0.1 }
            }
        }
    }
    set low [tcl::mathfunc::min {*}$ys]
    vwire metal4 $x $low [expr {max([tcl::mathfunc::max {*}$ys], $low + 0.4)}]
}



# ------------------------------------------------------------------------------
# Start
# ------------------------------------------------------------------------------
drc off
crashbackups stop
load sc_integrator -silent
snap internal

# ==============================================================================
# Capacitor array
# ==============================================================================
# The two sides are not interleaved column by column, because the TopMetal1
# strips of neighbouring topp and topn columns coupled 38 fF between the
# summing nodes. Each half instead has its Cf column in the middle and its Cs
# and shift columns in mirrored pairs about it.

set pitch    5.0
set plate    2.02
set topring  42.5
set exit     39.35
set jog      -9.6
set samp(p)  -8.2
set samp(n)  -8.8

proc column_x {c} { expr {($c - 8.5) * $::pitch} }

# Shift rows of each column pattern. The end units of a column hold Cs,
# because the top plate strip runs on past the plates there, or stops short
# above a dummy, and gives an end unit a different parasitic from one inside
# the column. Pattern c is for the columns with a dummy in row 0.
set pattern(a) {1 3 4 6}
set pattern(b) {1 2 5 6}
set pattern(c) {2 3 5 6}

# p columns: pattern, dummy in row 0
set cf 4
set pcolumns {
    0   c   1
    1   a   0
    2   b   0
    3   a   0
    5   a   0
    6   b   0
    7   a   0
    8   c   1
}
set dummies {0 8 9 17}

# Unit k sits in column order[k % 8]. Its row comes from k / 8, shifted by two
# rows in the last four columns, so that codes below and above 16 hold as many
# low rows as high ones.
set order {3 5 2 6 1 7 0 8}
set slots {-1.87 -1.45 1.45 1.87}

# column, row, kind, shift index, track offset
set units {}
for {set r 0} {$r < 8} {incr r} {
    lappend units [list $cf $r cf {} -1.87]
}
foreach {c kind dummy} $pcolumns {
    for {set r $dummy} {$r < 8} {incr r} {
        set slot [lsearch $pattern($kind) $r]
        if {$slot < 0} {
            lappend units [list $c $r cs {} 0]
        } else {
            set i [lsearch $order $c]
            set k [expr {$i + 8 * ($i < 4 ? $slot : ($slot + 2) % 4)}]
            lappend units [list $c $r shift $k [lindex $slots $slot]]
        }
    }
}

# Every shift track runs up to the tab of the highest shift row, whatever the
# row of its own unit. With tracks cut at their tabs the parasitic of a unit
# grew with its row, from 0.35 to 0.55 fF, and the extracted shift error
# grew with the step.
set ceiling [expr {[tcl::mathfunc::max {*}$pattern(a) {*}$pattern(b) {*}$pattern(c)] * $pitch - 2.42}]

# level where a track turns to its driver
proc fan {offset} {
    expr {abs($offset) > 1.6 ? $::jog : $::jog - 0.6}
}

# Via4 sits on a tab below the plate, 0.9 um from the MIM, because Magic's
# rules keep Via4 at least 0.81 um from a MIM.
proc tab {x y} {
    rect metal5 [expr {$x - 0.2}] [expr {$y - 2.62}] [expr {$x + 0.2}] [expr {$y - 2.02}]
    rect metal4 [expr {$x - 0.1}] [expr {$y - 2.57}] [expr {$x + 0.1}] [expr {$y - 2.27}]
    square via4 $x [expr {$y - 2.42}] 0.1
}

# ------------------------------------------------------------------------------
# Active units
# ------------------------------------------------------------------------------
foreach unit $units {
    lassign $unit c r kind k offset
    foreach side {p n} sign {1 -1} column [list $c [expr {17 - $c}]] {
        set x [column_x $column]
        set y [expr {$r * $pitch}]
        set track [expr {$x + $sign * $offset}]
        place [capacitor] $x $y
        tab $track $y
        switch $kind {
            cf    { vwire metal4 $track [expr {$y - 2.42}] $exit 0.2 }
            cs    { vwire metal4 $track [expr {$y - 2.42}] $samp($side) 0.2
                    square metal4 $track $samp($side) 0.15
                    square via3 $track $samp($side) 0.1 }
            shift { vwire metal4 $track $ceiling [fan $offset] 0.2 }
        }
    }
}

# ------------------------------------------------------------------------------
# Top plate strips
# ------------------------------------------------------------------------------
# Between the plates a strip has the least width of TopMetal1, which keeps it
# further from the tabs and tracks beside it. The TopVia1 landing at its top
# sits on the full width, the Cf landing off centre toward the axis.
for {set c 0} {$c < 18} {incr c} {
    set x [column_x $c]
    set start [expr {$c in $dummies ? 2.9 : -2.1}]
    rect metal6 [expr {$x - 0.82}] $start [expr {$x + 0.82}] 39.3
    rect metal6 [expr {$x - 1.22}] 36.0 [expr {$x + 1.22}] 39.3
    if {$c in [list $cf [expr {17 - $cf}]]} { set x [expr {$x - 0.55 * $x / abs($x)}] }
    rect metal5 [expr {$x - 0.31}] 38.3 [expr {$x + 0.31}] 39.6
    rect via5 [expr {$x - 0.31}] 38.3 [expr {$x + 0.31}] 38.92
    square metal4 $x $exit 0.15
    square via4 $x $exit 0.1
}

# top plate buses
set topbus 45.2
foreach {c kind dummy} $pcolumns {
    foreach x [list [column_x $c] [column_x [expr {17 - $c}]]] {
        vwire metal4 $x $exit $topbus
        square via3 $x $topbus 0.1
    }
}
foreach side {p n} sign {-1 1} {
    set x1 [expr {$sign * [column_x 17]}]
    set x2 [expr {$sign * [column_x 9]}]
    hwire metal3 $topbus $x1 $x2
    lappend strap(top$side) [list $topbus $x1 $x2]
}

# Cf bottom tracks up and away from the summing node
set v2jog 46.2
set v2line 28.5
foreach sign {-1 1} {
    set x [expr {$sign * ([column_x 13] + 1.87)}]
    vwire metal4 $x $exit $v2jog
    hwire metal4 $v2jog $x [expr {$sign * $v2line}]
}

# ------------------------------------------------------------------------------
# Dummy units
# ------------------------------------------------------------------------------
# both plates tied through TopVia1 at the outer edge
proc dummy {x y toward} {
    place [capacitor] $x $y
    switch $toward {
        down  { rect via5 [expr {$x - 0.31}] [expr {$y - 2.02}] [expr {$x + 0.31}] [expr {$y - 1.4}]
                rect metal6 [expr {$x - 1.22}] [expr {$y - 2.34}] [expr {$x + 1.22}] $y }
        up    { rect via5 [expr {$x - 0.31}] [expr {$y + 1.4}] [expr {$x + 0.31}] [expr {$y + 2.02}]
                rect metal6 [expr {$x - 1.22}] $y [expr {$x + 1.22}] [expr {$y + 2.34}] }
        left  { rect via5 [expr {$x - 2.02}] [expr {$y - 0.31}] [expr {$x - 1.4}] [expr {$y + 0.31}]
                rect metal6 [expr {$x - 2.34}] [expr {$y - 1.22}] $x [expr {$y + 1.22}] }
        right { rect via5 [expr {$x + 1.4}] [expr {$y - 0.31}] [expr {$x + 2.02}] [expr {$y + 0.31}]
                rect metal6 $x [expr {$y - 1.22}] [expr {$x + 2.34}] [expr {$y + 1.22}] }
    }
}

set ringrows [list -5.0]
for {set r 0} {$r < 8} {incr r} { lappend ringrows [expr {$r * $pitch}] }
lappend ringrows $topring

for {set c 0} {$c < 18} {incr c} {
    set x [column_x $c]
    dummy $x -5.0 down
    dummy $x $topring up
    rect metal5 [expr {$x + $plate}] -5.5 [expr {$x + $pitch - $plate}] -4.5
    rect metal5 [expr {$x + $plate}] [expr {$topring - 0.5}] [expr {$x + $pitch - $plate}] [expr {$topring + 0.5}]
}
foreach c {-1 18} toward {left right} {
    set x [column_x $c]
    foreach y $ringrows { dummy $x $y $toward }
    foreach y [lrange $ringrows 0 end-1] next [lrange $ringrows 1 end] {
        rect metal5 [expr {$x - 0.5}] [expr {$y + $plate}] [expr {$x + 0.5}] [expr {$next - $plate}]
    }
}
rect metal5 [expr {[column_x -1] + $plate}] -5.5 [expr {[column_x 0] - $plate}] -4.5
rect metal5 [expr {[column_x -1] + $plate}] [expr {$topring - 0.5}] [expr {[column_x 0] - $plate}] [expr {$topring + 0.5}]

# ring to vss
foreach sign {-1 1} {
    hwire metal5 15.0 [expr {$sign * 49.0}] [expr {$sign * 52.2}] 1.0
}
lappend strap(vss) [list 15.0 -52.2 52.2 metal5]

# dummies in row 0 of the outer columns
foreach c $dummies {
    set x [column_x $c]
    dummy $x 0.0 down
    rect metal5 [expr {$x - 0.5}] -2.98 [expr {$x + 0.5}] -2.02
    rect metal6 [expr {$x - 1.22}] -3.78 [expr {$x + 1.22}] -2.34
}

set left  [expr {[column_x -1] - $plate}]
set right [expr {[column_x 18] + $plate}]

# ==============================================================================
# Shift unit drivers
# ==============================================================================
# four drivers under each Cs and shift column, outer tracks on the upper rows

lassign [cut xdrvp 1] width(p) length(p) gates(p)
lassign [cut xdrvn 1] width(n) length(n) gates(n)

array set line {-1.87 -2.2  -1.45 -0.3  1.45 0.3  1.87 2.2}
set half 1.25

set yb(p1)  [expr {-11.2 - $width(p)}]
set yb(p2)  [expr {$yb(p1) - 1.6 - $width(p)}]
set ntap    [expr {$yb(p2) - 1.35}]
set yb(n1)  [expr {$yb(p2) - 2.6 - $width(n)}]
set yb(n2)  [expr {$yb(n1) - 1.6 - $width(n)}]
set ptap    [expr {$yb(n2) - 1.35}]
set bottom  [expr {$ptap - 0.8}]

proc driver {type w l nf x yb gateline outline} {
    transistor $type $w $l $nf $x $yb
    bars $x $yb $l $nf
    set xd [strip $x $l $nf 0]
    stack $xd [expr {$yb - 0.33}] 2 4
    hwire metal4 [expr {$yb - 0.33}] $xd $outline
    gate $x [expr {$yb + $w}] $l $nf
    square via2 $x [expr {$yb + $w + 0.22}] 0.1
    hwire metal3 [expr {$yb + $w + 0.22}] $x $gateline
}

foreach unit $units {
    lassign $unit c r kind k offset
    if {$kind ne "shift"} { continue }
    foreach side {p n} sign {1 -1} column [list $c [expr {17 - $c}]] code {db d} {
        set x [column_x $column]
        set track [expr {$x + $sign * $offset}]
        set out [expr {$x + $sign * $line($offset)}]
        set lane [expr {$x + $sign * ($offset < 0 ? -$half : $half)}]
        set rows [expr {abs($offset) > 1.6 ? {p1 n1} : {p2 n2}}]
        set level [fan $offset]
        if {$out > $track} {
            rect metal4 [expr {$track - 0.1}] [expr {$level - 0.15}] [expr {$out + 0.15}] [expr {$level + 0.15}]
        } else {
            rect metal4 [expr {$out - 0.15}] [expr {$level - 0.15}] [expr {$track + 0.1}] [expr {$level + 0.15}]
        }
        vwire metal4 $out $level [expr {$yb([lindex $rows 1]) - 0.33}]
        vwire metal3 $out $bottom [expr {$yb([lindex $rows 0]) + $width(p) + 0.22}]
        driver pmos $width(p) $length(p) $gates(p) $lane $yb([lindex $rows 0]) $out $out
        driver nmos $width(n) $length(n) $gates(n) $lane $yb([lindex $rows 1]) $out $out
        pin $code$k metal3 $out $bottom
    }
}

# taps and well
tap n $ntap $left $right
tap p $ptap $left $right
rect nwell [expr {$left - 0.3}] [expr {$ntap - 0.45}] [expr {$right + 0.3}] [expr {$yb(p1) + $width(p) + 0.45}]

# ==============================================================================
# Sampling and rail switches
# ==============================================================================
# one block on each side, the short and rail switches split between them


array set edge {rhigh 50.1  rlow 50.7  vdd 51.3  vss 51.9  vcm 52.5}

# rails and taps out to the edge lines
foreach row {p1 p2} { lappend strap(rhigh) [list [expr {$yb($row) - 0.83}] -$edge(rhigh) $edge(rhigh) metal1] }
foreach row {n1 n2} { lappend strap(rlow) [list [expr {$yb($row) - 0.83}] -$edge(rlow) $edge(rlow) metal1] }
lappend strap(vdd) [list $ntap -$edge(vdd) $edge(vdd) metal1]
lappend strap(vss) [list $ptap -$edge(vss) $edge(vss) metal1]
foreach piece [concat $strap(rhigh) $strap(rlow) $strap(vdd) $strap(vss)] {
    lassign $piece y x1 x2
    hwire metal1 $y $x1 $x2
}

# Metal5 lines across the drivers
set outer {refp refn ph1d ph1db ph2d ph2db}
foreach {net y} {refp -12.0  refn -12.8  ph1d -13.6  ph1db -14.4  ph2d -15.2  ph2db -16.0
                 vcm -16.8  vdd -17.8  vss -18.8  rhigh -19.8  rlow -20.6} {
    hwire metal5 $y -62.0 62.0 [expr {$net in {vdd vss} ? 0.6 : 0.4}]
    lappend strap($net) [list $y -62.0 62.0 metal5]
    set line5($net) $y
}

# sampling buses
foreach side {p n} {
    hwire metal3 $samp($side) -55.0 55.0
    lappend strap(samp$side) [list $samp($side) -55.0 55.0]
}

foreach side {p n} sign {-1 1} other {n p} {
    array unset reach
    foreach net {vdd vss} { set reach($net) [expr {$sign * $edge($net)}] }
    set links [concat samp$side samp$other v1$side $outer rhigh rlow vcm]
    foreach net $links { set reach($net) [expr {$sign * (53.8 + 0.6 * [lsearch $links $net])}] }

    set block(pmos) {}
    set block(nmos) {}
    foreach {type name g a b} [list \
        pmos xsinp  ph1db  samp$side  v1$side \
        pmos xhcmp  ph2d   rhigh      vcm     \
        pmos xhref  ph2db  rhigh      refp    \
        pmos xlcmp  ph2d   rlow       vcm     \
        pmos xrsp   ph2d   rhigh      rlow    \
        nmos xshort ph2d   samp$side  samp$other \
        nmos xsinn  ph1d   samp$side  v1$side \
        nmos xhcmn  ph2db  rhigh      vcm     \
        nmos xlcmn  ph2db  rlow       vcm     \
        nmos xlref  ph2d   rlow       refn    \
        nmos xrsn   ph2db  rhigh      rlow    ] {
        lappend block($type) [unit $type $name [expr {$name in {xsinp xsinn} ? 1 : 2}] $g $a $b]
    }
    set floor [row floor:-50.0 [line_up [expr {$sign * 53.5}] $sign $block(nmos)] p]
    row floor:$floor [line_up [expr {$sign * 53.5}] $sign $block(pmos)] n

    foreach net $links { link $net $reach($net) }
    foreach net {rhigh rlow} { link $net [expr {$sign * $edge($net)}] }
    pin v1$side metal4 $reach(v1$side) [lindex [lindex $strap(v1$side) end] 0]
}
foreach net [concat $outer vcm vdd vss] {
    pin $net metal5 -61.5 $line5($net)
}

# ==============================================================================
# Summing node switches, amplifier and common-mode feedback
# ==============================================================================
# rows up from the top plate buses, p side on the left, links at fixed x

set swap {sump sumn topp topn v2p v2n foldn foldp sinkn sinkp ngaten ngatep
          pgaten pgatep nbtailn nbtailp nbmirn nbmirp leveln levelp refreshp refreshn}
set swap [concat $swap [lreverse $swap]]

array unset reach
foreach {net x} {
    sump -21.95  v2p -28.5  foldn -7.0  sinkn -8.5  ngaten -10.0  pgaten -11.5
    topp -12.5  nbmirn -13.0  leveln -14.5  refreshp -11.0
} {
    set reach($net) $x
    set reach([dict get $swap $net]) [expr {-$x}]
}
set reach(cmtail) -5.5
set reach(stn) 5.5
foreach {net x} {cmi 17.0  vbp 18.0  vref 20.0  vrefg 21.0  cmfb 2.0  shared 9.0} {
    set reach($net) [list -$x $x]
}
# Clock links 2.7 um apart, no phase beside its complement. At 0.6 um the
# extracted clock lines coupled 20 to 45 fF to each other, and the shift
# error at ff_cold was 2.9% with that coupling and 1.3% without it.
set global {ib -30.6  rst -33.3  ph1 -36.0  ph2b -38.7  rstb -41.4  ph1b -44.1  ph2 -46.8}
foreach {net x} $global { set reach($net) [list $x [expr {-$x}]] }
foreach net {vdd vss vcm} { set reach($net) [list -$edge($net) $edge($net)] }

# summing node switches and resets, over the Cf column. A vss line on Metal3
# runs between the top plate buses and the lowest strap of the row. Without
# it a v2p strap ran 0.45 um beside the topp bus for 10 um, and the extracted
# 1.65 fF from topp to v2p (0.66 fF on the n side) acted as extra feedback
# capacitance (design note 18). The short of v2 sits with the output devices
# of ota_fc, away from the top plates.
set shield [expr {$topbus + 0.75}]
hwire metal3 $shield -52.2 52.2
lappend strap(vss) [list $shield -52.2 52.2]
set floor $shield
set floor [row floor:$floor [sides 8.0 [list \
    [unit pmos xtcm  1 ph1b topp cmi ] \
    [unit pmos xtsm  1 ph2b sump topp] \
    [unit pmos xdum  1 ph2  sump sump] \
    [unit pmos xrstp 1 rstb cmi  sump]]] n {
    above {ph2b - ph1b - rstb - ph2}
}]
set floor [row floor:$floor [sides 24.0 [list [unit nmos xrstn 1 rst cmi sump]]] p]

# ------------------------------------------------------------------------------
# ota_fc
# ------------------------------------------------------------------------------
# input pair ABBA BAAB with the tail beside it. Where a device has an even
# number of gates, its tail, sink or fold net takes the inner strips, which
# carry less junction capacitance than the outer ones. The ib strap runs
# between the summing node straps, so that both couple to it alike.

set floor [row floor:$floor [sides 0.5 [list \
    [unit nmos xin    4 sump   tail   foldn] \
    [unit nmos xin    4 sumn   tail   foldp] \
    [unit nmos xin    4 sumn   tail   foldp] \
    [unit nmos xin    4 sump   tail   foldn] \
    [unit nmos xtail  2 ib     vss    tail ]]] p {
    below {vss foldn tail foldp vss}
    above {sump ib sumn -}
}]

# current sinks ABBA BAAB, output cascodes, short of v2
set floor [row floor:$floor [sides 0.5 [list \
    [unit nmos xsink  4 cmfb   vss    sinkn] \
    [unit nmos xsink  4 cmfb   vss    sinkp] \
    [unit nmos xsink  4 cmfb   vss    sinkp] \
    [unit nmos xsink  4 cmfb   vss    sinkn] \
    [unit nmos xnc    1 ngaten v2p    sinkn] \
    [unit nmos xrstvn 2 rst    v2p    v2n  ]]] p {
    below {vss v2p sinkp sinkn v2n vss}
    above {cmfb {ngaten ngatep} rst}
}]

# current sources ABBA BAAB, output cascodes, short of v2
set floor [row floor:$floor [sides 0.5 [list \
    [unit pmos xsrc   4 vbp    vdd    foldn] \
    [unit pmos xsrc   4 vbp    vdd    foldp] \
    [unit pmos xsrc   4 vbp    vdd    foldp] \
    [unit pmos xsrc   4 vbp    vdd    foldn] \
    [unit pmos xpc    1 pgaten v2p    foldn] \
    [unit pmos xrstvp 2 rstb   v2p    v2n  ]]] n {
    below {vdd v2p foldp foldn v2n vdd}
    above {vbp {pgaten pgatep} rstb}
}]

# bias, input common-mode source and cascode boosters. The decoupling
# capacitor of cmi sits beside these rows, where its cmi link lands.
set base $floor
lappend reach(cmi) -42.75
set middle [list \
    [unit pmos xbiasp   1 vbp    vbp     vdd] \
    [unit pmos xrefp    1 vbp    vrefg   vdd] \
    [unit pmos xcmsrc   1 vbp    vdd     cmi] \
    [unit pmos xstinvp  1 cmi    stn     vdd]]
set floor [row floor:$floor [concat [centre $middle] [sides [beside $middle] [list \
    [unit pmos xnbt    1 vbp    nbtailn vdd    ] \
    [unit pmos xnbin   1 sinkn  ngaten  nbtailn] \
    [unit pmos xnbref  1 vref   nbmirn  nbtailn] \
    [unit pmos xpbcs   1 leveln pgaten  vdd    ]]]] n {
    below {vbp vdd vrefg cmi {nbtailn nbtailp} {ngaten ngatep} {nbmirn nbmirp} {pgaten pgatep} vdd}
}]

# bias, reference and input common-mode replica
set middle [list \
    [unit nmos xrefb    1 vrefg  vref    vss   ] \
    [unit nmos xbias    1 ib     ib      vss   ] \
    [unit nmos xreft    1 vrefg  vrefg   vref  ] \
    [unit nmos xbiasn   1 ib     vss     nbias ] \
    [unit nmos xbiascas 1 cmi    vbp     nbias ] \
    [unit nmos xcmin    1 cmi    cmtail  cmi   ] \
    [unit nmos xcmtail  1 cmtail vss     cmtail] \
    [unit nmos xstinvn  1 cmi    stn     vss   ] \
    [unit nmos xstart   1 stn    vbp     vss   ]]
set floor [row floor:$floor [concat [centre $middle] [sides [beside $middle] [list \
    [unit nmos xnbld   1 nbmirn ngaten  vss   ] \
    [unit nmos xnbdi   1 nbmirn nbmirn  vss   ] \
    [unit nmos xpbf    1 foldn  vdd     leveln] \
    [unit nmos xpbfs   1 ib     leveln  vss   ] \
    [unit nmos xpbld   1 ib     pgaten  vss   ]]]] p {
    below {vss vref vrefg vbp ib cmi cmtail {ngaten ngatep} {nbmirn nbmirp} {leveln levelp} {pgaten pgatep} vdd}
}]

# Capacitor with its top plate brought out above to a Metal5 pad on xt and
# its bottom plate out to the left to a Metal5 pad on xb. Both pads join
# straps that the links of cmi and vss cross.
proc decoupling {x y xt xb} {
    global definition strap
    lassign $::size(xcmdec) w l
    if {![info exists definition(decoupling)]} {
        set definition(decoupling) [generate cmim_decoupling cap_cmim w $w l $l]
    }
    place $definition(decoupling) $x $y
    set half [expr {$l / 2.0}]
    set pad [expr {$y + $half + 1.835}]
    rect metal6 [expr {$xt - 0.82}] $y [expr {$xt + 0.82}] [expr {$y + $half + 1.885}]
    rect metal5 [expr {$xt - 0.31}] [expr {$y + $half + 0.9}] [expr {$xt + 0.31}] [expr {$y + $half + 2.12}]
    rect via5 [expr {$xt - 0.31}] [expr {$y + $half + 0.9}] [expr {$xt + 0.31}] [expr {$y + $half + 1.52}]
    lappend strap(cmi) [list $pad [expr {$xt - 0.31}] [expr {$xt + 0.31}] metal5]
    set edge [expr {$x - $w / 2.0 - 0.6}]
    hwire metal5 $y $xb $edge 0.6
    lappend strap(vss) [list $y $xb $edge metal5]
}

# Only supply, bias and clock links run under the plate, so neither side of
# the amplifier gains a load to vss from it.
decoupling -39.75 [expr {($base + $floor) / 2.0}] -42.75 -51.9

# ------------------------------------------------------------------------------
# sc_cmfb
# ------------------------------------------------------------------------------
# outputs also reach the sensing capacitors
set reach(v2p) [list -$v2line -4.0]
set reach(v2n) [list $v2line 4.0]

set floor [row floor:$floor [concat [list \
    [concat [lrange [unit nmos xref  1 ph1 shared ib  ] 0 3] -1.0 ph1 shared ib  ] \
    [concat [lrange [unit nmos xcmfb 1 ph2 shared cmfb] 0 3]  1.0 ph2 shared cmfb] \
] [sides 2.5 [list \
    [unit nmos xvcmn 1 ph1  refreshp vcm] \
    [unit nmos xoutn 1 ph2  refreshp v2p]]]] p {
    below {shared ib cmfb {refreshp refreshn} vcm {v2p v2n}}
    above {ph1 - ph2}
}]
set floor [row floor:$floor [sides 1.0 [list \
    [unit pmos xvcmp 1 ph1b refreshp vcm] \
    [unit pmos xoutp 1 ph2b refreshp v2p]]] n {
    above {ph1b - ph2b}
}]

# capacitor with its top plate out on one side and its bottom on the other
proc cmfb_capacitor {x y sign top bottom} {
    global definition
    if {![info exists definition(cmfbcap)]} {
        set definition(cmfbcap) [generate cmim_cmfb cap_cmim w 4.03 l 4.03]
    }
    place $definition(cmfbcap) $x $y
    set xt [expr {$x - $sign}]
    rect metal6 [expr {$xt - 0.82}] $y [expr {$xt + 0.82}] [expr {$y + 3.9}]
    rect metal5 [expr {$xt - 0.31}] [expr {$y + 2.915}] [expr {$xt + 0.31}] [expr {$y + 4.135}]
    rect via5 [expr {$xt - 0.31}] [expr {$y + 2.915}] [expr {$xt + 0.31}] [expr {$y + 3.535}]
    square metal4 $xt [expr {$y + 3.85}] 0.15
    square via4 $xt [expr {$y + 3.85}] 0.1
    link $top $xt [expr {$y + 3.85}]
    set xb [expr {$x + $sign}]
    rect metal5 [expr {$xb - 0.3}] [expr {$y - 3.215}] [expr {$xb + 0.3}] [expr {$y - 2.615}]
    square metal4 $xb [expr {$y - 3.015}] 0.15
    square via4 $xb [expr {$y - 3.015}] 0.1
    link $bottom $xb [expr {$y - 3.015}]
}
set capy [expr {$floor + 3.8}]
cmfb_capacitor -3.0  $capy 1  v2p      cmfb
cmfb_capacitor -10.0 $capy 1  refreshp shared
cmfb_capacitor 3.0   $capy -1 v2n      cmfb
cmfb_capacitor 10.0  $capy -1 refreshn shared

# ------------------------------------------------------------------------------
# Links
# ------------------------------------------------------------------------------
link sump -21.95 $exit
link sumn 21.95 $exit
link v2p -$v2line $v2jog
link v2n $v2line $v2jog
foreach net {foldn sinkn ngaten pgaten topp nbmirn leveln} {
    link $net $reach($net)
    link [dict get $swap $net] $reach([dict get $swap $net])
}
foreach net {cmi cmtail stn vbp vref vrefg} {
    foreach x $reach($net) { link $net $x }
}
# Global straps reach both sides, which keeps their coupling to the two
# halves alike, but only the left links join the clock phases. The load on
# ph2 and ph2b sets how late ph2 ends against the comparator instant, and the
# shift error at ff_cold was 1.8% with links on both sides and about 0.5%
# without any wire capacitance on ph2 and ph2b.
foreach {net x} $global {
    foreach end $reach($net) {
        if {$end < 0 || $net in {ib rst rstb}} { link $net $end }
    }
    pin $net metal4 $x [lindex [lindex $strap($net) 0] 0]
}
pin v2p metal4 -$v2line [expr {$v2jog + 1.0}]
pin v2n metal4 $v2line [expr {$v2jog + 1.0}]

# ==============================================================================
# Supply and vcm lines
# ==============================================================================
foreach sign {-1 1} {
    foreach net {vdd vss vcm} { link $net [expr {$sign * $edge($net)}] }
}

# ==============================================================================
# Output
# ==============================================================================
select top cell
gds write build/layout/sc_integrator.gds
quit -noprompt
