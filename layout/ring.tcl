# Ring core layout

random seed 1
units microns
snap internal
drc off

# Stage sizes (um, total width and fingers)
set size(stage,tail)   {17.5 1 10}
set size(stage,pair)   {4 0.13 2}
set size(stage,diode)  {0.6 0.3 2}
set size(stage,source) {1 0.3 2}

# Converter sizes, each comparator
set size(converter,tail)   {24 1 4}
set size(converter,pair)   {2 0.13 2}
set size(converter,mirror) {1 0.3 2}
set size(converter,pd)     {0.15 0.13 1}
set size(converter,inv1p)  {0.4 0.13 1}
set size(converter,inv1n)  {1 0.3 1}
set size(converter,inv2p)  {1.5 0.13 1}
set size(converter,inv2n)  {0.5 0.13 1}

# Grid
set pitch 0.6
set trackw 0.3
set gap 0.5

proc snap {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

proc finger {sizes} {
    lassign $sizes width length fingers
    return [list [snap [expr {double($width) / $fingers}]] $length $fingers]
}

# Cell state
proc begin {cell} {
    global pins tracks jumpers top
    load $cell -silent
    edit
    set pins {}
    array unset tracks
    array unset jumpers
    set top 0
}

# Place one finger with its lower left corner at x y
proc mos {name type w l x y gate left right} {
    global pins
    box $x $y $x $y
    magic::gencell sg13g2::$type $name w $w l $l nf 1 topc 1 botc 0 viasrc 0 viadrn 0
    select cell $name
    set bounds [box values]
    goto $name/G
    lassign [box values] gx gy
    goto $name/D
    lassign [box values] dx dy
    goto $name/S
    lassign [box values] sx sy
    set vy [expr {$dy - $w / 2.0 - 0.1}]
    foreach cx [list $dx $sx] {
        rect metal1 [expr {$cx - 0.15}] [expr {$vy - 0.15}] [expr {$cx + 0.15}] [expr {$dy}]
        rect via1 [expr {$cx - 0.1}] [expr {$vy - 0.1}] [expr {$cx + 0.1}] [expr {$vy + 0.1}]
    }
    lappend pins [list $gate $gx $gy up] [list $left $dx $vy down] [list $right $sx $vy down]
    select clear
    return $bounds
}

# Place a row of fingers from x at y, each as {name type sizes gate left right}
proc row {x y devices} {
    global gap
    set right $x
    set height 0
    foreach device $devices {
        lassign $device name type sizes gate left side
        lassign [finger $sizes] w l
        lassign [mos $name $type $w $l $right $y $gate $left $side] x1 y1 x2 y2
        set right [expr {$x2 + $gap}]
        set height [expr {max($height, $y2 - $y)}]
    }
    return [list $x $y [expr {$right - $gap}] [expr {$y + $height}]]
}

# Substrate or well tie along y, reached by a strap at its right end
proc tap {kind net x1 x2 y} {
    global pins
    if {$kind eq "n"} {set diff nsd; set cont nsc} else {set diff psd; set cont psc}
    rect $diff $x1 $y $x2 [expr {$y + 0.36}]
    rect $cont [expr {$x1 + 0.1}] [expr {$y + 0.1}] [expr {$x2 - 0.1}] [expr {$y + 0.26}]
    rect metal1 [expr {$x1 + 0.05}] [expr {$y + 0.03}] [expr {$x2 - 0.05}] [expr {$y + 0.33}]
    set sx [expr {$x2 - 0.25}]
    set sy [expr {$y + 0.18}]
    rect via1 [expr {$sx - 0.1}] [expr {$sy - 0.1}] [expr {$sx + 0.1}] [expr {$sy + 0.1}]
    lappend pins [list $net $sx $sy up]
}

# Tracks of a channel from y upward, one net each
proc channel {name y nets} {
    global tracks pitch
    set i 0
    foreach net $nets {
        set tracks($name,$net) [expr {$y + 0.3 + $i * $pitch}]
        incr i
    }
    return [expr {$y + 0.3 + $i * $pitch}]
}

# Strap every pin to its net's track in the channel above or below
proc straps {pinlist above below} {
    global tracks span
    foreach pin $pinlist {
        lassign $pin net x y direction
        set channel [expr {$direction eq "up" ? $above : $below}]
        if {![info exists tracks($channel,$net)]} {
            error "no track for $net in $channel"
        }
        set ty $tracks($channel,$net)
        rect metal2 [expr {$x - 0.1}] [expr {min($y, $ty) - 0.15}] [expr {$x + 0.1}] [expr {max($y, $ty) + 0.15}]
        rect via2 [expr {$x - 0.1}] [expr {$ty - 0.1}] [expr {$x + 0.1}] [expr {$ty + 0.1}]
        lappend span($channel,$net) $x
    }
}

# Jumper of a net in metal4 at x, over all its tracks or from y1 to y2
proc jumper {net x {y1 ""} {y2 ""}} {
    global tracks span jumpers
    set ys {}
    foreach key [array names tracks *,$net] {
        set ty $tracks($key)
        lappend ys $ty
        lappend span($key) $x
        rect via3 [expr {$x - 0.1}] [expr {$ty - 0.1}] [expr {$x + 0.1}] [expr {$ty + 0.1}]
    }
    if {$y1 eq ""} {set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.15}]}
    if {$y2 eq ""} {set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]}
    rect metal4 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
    set jumpers($net) [list $x $y1 $y2]
}

# Paint every track over the span of its straps and jumpers
proc paint_tracks {} {
    global tracks span trackw
    foreach key [array names tracks] {
        if {![info exists span($key)]} continue
        set xs $span($key)
        set y $tracks($key)
        rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$y - $trackw / 2}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$y + $trackw / 2}]
    }
}

# Label a port on its jumper
proc pin {net {layer metal4}} {
    global jumpers
    lassign $jumpers($net) x y1 y2
    set y [expr {($y1 + $y2) / 2}]
    box [snap [expr {$x - 0.1}]] [snap [expr {$y - 0.1}]] [snap [expr {$x + 0.1}]] [snap [expr {$y + 0.1}]]
    label $net FreeSans 0.2 0 0 0 c $layer
    port make
}

# Fingers of one device, named NAME1..NAMEn
proc fingers {name type sizes gate left right count {first 1}} {
    set list {}
    for {set i $first} {$i < $first + $count} {incr i} {
        lappend list [list $name$i $type $sizes $gate $left $right]
    }
    return $list
}

proc dummy {name type sizes net} {
    lassign [finger $sizes] w l
    return [list $name $type [list $w $l 1] $net $net $net]
}

# Fingers in common-centroid order, as A B B A
proc centroid {a b} {
    set half [expr {[llength $a] / 2}]
    return [concat [lrange $a 0 $half-1] [lrange $b 0 end] [lrange $a $half end]]
}

# Nwell over a row and its tie
proc well {x1 y1 x2 y2} {
    rect nwell [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]
}

# Stage: load, pair and tail rows, each between its drain and gate channels
proc stage {} {
    global size pins tracks span pitch
    begin stage
    array unset span
    set x0 4.0

    # loads
    set y [channel sdn 0 {avss outp outn}]
    set pins {}
    set sizes $size(stage,source)
    set diode $size(stage,diode)
    set count [lindex $sizes 2]
    set dcount [lindex $diode 2]
    set left [concat [fingers msourcen sg13_lv_nmos $sizes nbn outn avss $count] \
        [fingers mdioden sg13_lv_nmos $diode outn outn avss $dcount]]
    set right [concat [fingers msourcep sg13_lv_nmos $sizes nbn outp avss $count] \
        [fingers mdiodep sg13_lv_nmos $diode outp outp avss $dcount]]
    set n [list [dummy dn1 sg13_lv_nmos $sizes avss]]
    lappend n {*}[centroid $left [lreverse $right]]
    lappend n [dummy dn2 sg13_lv_nmos $sizes avss]
    lassign [row $x0 [expr {$y + 0.4}] $n] nx1 ny1 nx2 ny2
    tap p avss $nx1 [expr {$nx2 + 0.6}] [expr {$ny2 + 0.3}]
    set y [channel gn [expr {$ny2 + 0.7}] {outp outn nbn avss}]
    straps $pins gn sdn

    # input pair
    set y [channel sdp2 [expr {$y + 0.3}] {tail outp outn}]
    set pins {}
    set pair $size(stage,pair)
    set count [lindex $pair 2]
    set p [list [dummy dp1 sg13_lv_pmos $pair tail]]
    lappend p {*}[centroid [fingers mpinp sg13_lv_pmos $pair inp outn tail $count] \
        [fingers mpinn sg13_lv_pmos $pair inn outp tail $count]]
    lappend p [dummy dp2 sg13_lv_pmos $pair tail]
    lassign [row $x0 [expr {$y + 0.6}] $p] px1 py1 px2 py2
    tap n tail $px1 [expr {$px2 + 0.6}] [expr {$py2 + 0.3}]
    well $px1 $py1 [expr {$px2 + 0.6}] [expr {$py2 + 0.66}]
    set y [channel gp2 [expr {$py2 + 1.1}] {inp inn tail}]
    straps $pins gp2 sdp2

    # tail
    set y [channel sdp1 [expr {$y + 1.0}] {avdd tail}]
    set pins {}
    set tail $size(stage,tail)
    set t [list [dummy dt1 sg13_lv_pmos $tail avdd]]
    lappend t {*}[fingers mtail sg13_lv_pmos $tail pctl tail avdd [lindex $tail 2]]
    lappend t [dummy dt2 sg13_lv_pmos $tail avdd]
    lassign [row $x0 [expr {$y + 0.6}] $t] tx1 ty1 tx2 ty2
    tap n avdd $tx1 [expr {$tx2 + 0.6}] [expr {$ty2 + 0.3}]
    well $tx1 $ty1 [expr {$tx2 + 0.6}] [expr {$ty2 + 0.66}]
    set y [channel gp1 [expr {$ty2 + 1.1}] {pctl avdd}]
    straps $pins gp1 sdp1

    # jumpers and ports
    set xr [expr {max($nx2, $px2, $tx2) + 1.5}]
    set top [expr {$y + 0.3}]
    jumper inp 1.0 0 $top
    jumper inn 1.6 0 $top
    jumper outn [expr {$xr + 0.6}] 0 $top
    jumper outp [expr {$xr + 1.2}] 0 $top
    set mid [expr {($x0 + $xr) / 2}]
    jumper pctl [expr {$mid - 0.3}] 0 $top
    jumper nbn [expr {$mid + 0.3}] 0 $top
    jumper avdd [expr {$mid - 1.5}] 0 $top
    jumper avss [expr {$mid + 1.5}] 0 $top
    jumper tail [expr {$xr - 0.6}]
    paint_tracks
    foreach net {avdd avss inp inn pctl nbn outp outn} {pin $net}
    puts "stage: [expr {$xr + 2.4}] x $top"
}

# Converter: both comparators share the tail, pair and load rows
proc converter {inpx innx} {
    global size pins tracks span
    begin converter
    array unset span
    set x0 4.0
    foreach key {tail pair mirror pd inv1p inv1n inv2p inv2n} {set $key $size(converter,$key)}

    # loads, power-down pulls and inverter pulldowns
    set y [channel sdn 0 {avss mirp outp mirn outn bufp php bufn phn}]
    set pins {}
    set n [list [dummy dn1 sg13_lv_nmos $mirror avss]]
    foreach side {p n} {
        lappend n {*}[centroid [fingers mmir${side}1 sg13_lv_nmos $mirror mir$side mir$side avss 2] \
            [fingers mmir${side}2 sg13_lv_nmos $mirror mir$side out$side avss 2]]
    }
    foreach side {p n} {
        lappend n [list mpd$side sg13_lv_nmos [finger $pd] pd out$side avss]
    }
    foreach side {p n} {
        lappend n [list minv${side}1n sg13_lv_nmos [finger $inv1n] out$side buf$side avss]
        lappend n [list minv${side}2n sg13_lv_nmos [finger $inv2n] buf$side ph$side avss]
    }
    lappend n [dummy dn2 sg13_lv_nmos $mirror avss]
    lassign [row $x0 [expr {$y + 0.4}] $n] nx1 ny1 nx2 ny2
    tap p avss $nx1 [expr {$nx2 + 0.6}] [expr {$ny2 + 0.3}]
    set y [channel gn [expr {$ny2 + 0.7}] {mirp mirn pd outp outn bufp bufn avss}]
    straps $pins gn sdn

    # input pairs, each in the well of its own tail
    set y [channel sdp2 [expr {$y + 0.3}] {tailp tailn mirp outp mirn outn}]
    set pins {}
    set x $x0
    set ybase [expr {$y + 0.6}]
    set wells {}
    foreach side {p n} first {inp inn} second {inn inp} {
        set p [list [dummy dp${side}1 sg13_lv_pmos $pair tail$side]]
        lappend p {*}[centroid [fingers min${side}1 sg13_lv_pmos $pair $first mir$side tail$side 2] \
            [fingers min${side}2 sg13_lv_pmos $pair $second out$side tail$side 2]]
        lappend p [dummy dp${side}2 sg13_lv_pmos $pair tail$side]
        lassign [row $x $ybase $p] px1 py1 px2 py2
        lappend wells [list tail$side $px1 $py1 $px2 $py2]
        set x [expr {$px2 + 3.0}]
    }
    set py2 [tcl::mathfunc::max [lindex $wells 0 4] [lindex $wells 1 4]]
    foreach well $wells {
        lassign $well net wx1 wy1 wx2
        tap n $net $wx1 [expr {$wx2 + 0.6}] [expr {$py2 + 0.3}]
        well $wx1 $wy1 [expr {$wx2 + 0.6}] [expr {$py2 + 0.66}]
    }
    set y [channel gp2 [expr {$py2 + 1.1}] {inp inn tailp tailn}]
    straps $pins gp2 sdp2

    # tails and inverter pullups
    set y [channel sdp1 [expr {$y + 1.0}] {avdd tailp tailn bufp php bufn phn}]
    set pins {}
    set t [list [dummy dt1 sg13_lv_pmos $tail avdd]]
    lappend t {*}[fingers mtailp sg13_lv_pmos $tail pbias tailp avdd 2]
    lappend t {*}[fingers mtailn sg13_lv_pmos $tail pbias tailn avdd 4]
    lappend t {*}[fingers mtailp sg13_lv_pmos $tail pbias tailp avdd 2 3]
    foreach side {p n} {
        lappend t [list minv${side}1p sg13_lv_pmos [finger $inv1p] out$side buf$side avdd]
        lappend t [list minv${side}2p sg13_lv_pmos [finger $inv2p] buf$side ph$side avdd]
    }
    lappend t [dummy dt2 sg13_lv_pmos $tail avdd]
    lassign [row $x0 [expr {$y + 0.6}] $t] tx1 ty1 tx2 ty2
    tap n avdd $tx1 [expr {$tx2 + 0.6}] [expr {$ty2 + 0.3}]
    well $tx1 $ty1 [expr {$tx2 + 0.6}] [expr {$ty2 + 0.66}]
    set y [channel gp1 [expr {$ty2 + 1.1}] {pbias outp outn bufp bufn avdd}]
    straps $pins gp1 sdp1

    # jumpers and ports
    set top [expr {$y + 0.3}]
    jumper inp $inpx 0 $top
    jumper inn $innx 0 $top
    set xr [expr {max($nx2, $x, $tx2) + 1.0}]
    set x [expr {$xr}]
    foreach net {mirp mirn outp outn bufp bufn tailp tailn} {
        jumper $net $x
        set x [expr {$x + 0.6}]
    }
    set mid [expr {($x0 + $xr) / 2}]
    set x [expr {$mid - 2.1}]
    foreach net {avdd avss pd pbias php phn} {
        jumper $net $x 0 $top
        set x [expr {$x + 0.6}]
    }
    paint_tracks
    foreach net {avdd avss pd pbias inp inn php phn} {pin $net}
    puts "converter: [expr {$x + 1.0}] x $top"
}

stage
converter 30 29.4
writeall force
quit -noprompt
