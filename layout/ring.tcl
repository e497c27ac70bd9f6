# Ring core layout

random seed 1
units microns
snap internal
drc off

# Stage sizes as width, length and fingers (um)
set size(stage,tail)   {35 1 14}
set size(stage,pair)   {8 0.13 2}
set size(stage,diode)  {0.9 0.3 2}
set size(stage,source) {1.5 0.3 2}

# Replica sizes
set size(replica,diode)  {25 1 10}
set size(replica,tail)   {17.5 1 7}
set size(replica,pair)   {4 0.13 1}
set size(replica,dload)  {0.45 0.3 1}
set size(replica,sload)  {0.75 0.3 1}
set size(replica,amptail) {2 1 1}
set size(replica,amp)    {8 0.5 2}
set size(replica,mirror) {2 1 1}
set size(replica,pdinvp) {0.3 0.13 1}
set size(replica,pdinvn) {0.15 0.13 1}
set size(replica,pctloff) {2 0.13 1}
set size(replica,nbnoff) {1 0.13 1}
set size(replica,cap)    {18 18}

# Converter sizes for each comparator
set size(converter,tail)   {48 1 6}
set size(converter,pair)   {2 0.13 2}
set size(converter,mirror) {1 0.3 2}
set size(converter,pd)     {0.15 0.13 1}
set size(converter,inv1p)  {1.2 0.13 1}
set size(converter,inv1n)  {1.2 0.13 1}
set size(converter,inv2p)  {2 0.13 1}
set size(converter,inv2n)  {1.2 0.13 1}

# Floorplan (um)
set floor(gap) 3.0
set floor(riser) 2.4
set floor(pair) 2.4
set floor(hop) 1.2
set floor(converter) 1.0
set floor(replica) 4.0

# Routing grid (um)
set pitch 0.6
set trackw 0.3
# Space between device bounds in a row. PMOS bounds already hold the well margin.
set gap(sg13_lv_nmos) 0.3
set gap(sg13_lv_pmos) 0.0

proc snap {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

# Split a width into fingers on the 10 nm grid
proc finger {sizes} {
    lassign $sizes width length fingers
    set w [expr {round(100.0 * $width / $fingers) / 100.0}]
    if {abs($w * $fingers - $width) > 1e-6} {
        error "$width um in $fingers fingers is off the 10 nm grid"
    }
    return [list $w $length $fingers]
}

# Start a cell
proc begin {cell} {
    global pins tracks jumpers top
    load $cell -silent
    edit
    set pins {}
    array unset tracks
    array unset jumpers
    set top 0
}

# Place a device of nf fingers at its lower left corner
proc mos {name type w l nf x y {flip 0}} {
    box $x $y $x $y
    set contacts [expr {$flip ? "topc 0 botc 1" : "topc 1 botc 0"}]
    if {$nf == 1} {
        magic::gencell sg13g2::$type $name w $w l $l nf 1 {*}$contacts viasrc 0 viadrn 0
    } else {
        magic::gencell sg13g2::$type $name w $w l $l nf $nf {*}$contacts viasrc 0 viadrn 0 conn_gates 1
    }
    select cell $name
    set bounds [box values]
    select clear
    goto $name/G
    lassign [box values] gx gy
    if {$nf == 1} {
        goto $name/D
        lassign [box values] dx dy
        goto $name/S
        lassign [box values] sx
    } else {
        goto $name/D0
        lassign [box values] dx dy
        goto $name/S1
        lassign [box values] sx
    }
    set columns {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend columns [expr {$dx + $i * ($sx - $dx)}]
    }
    return [list $bounds $gx $gy $columns $dy]
}

# Place a row of devices from x at y, or centred on centre; a flipped row has its gates below
proc row {x y devices {centre ""} {flip 0}} {
    global gap pins
    set right $x
    set height 0
    set placed {}
    foreach device $devices {
        lassign $device name type sizes gate left side nf
        if {$nf eq ""} {set nf 1}
        lassign [finger $sizes] w l
        set info [mos $name $type $w $l $nf $right $y $flip]
        lassign [lindex $info 0] x1 y1 x2 y2
        lappend placed [list $name $w $gate $left $side $info]
        set right [expr {$x2 + $gap($type)}]
        set height [expr {max($height, $y2 - $y)}]
    }
    set right [expr {$x2}]
    set dx 0
    if {$centre ne ""} {
        set dx [snap [expr {$centre - ($x + $right) / 2}]]
        foreach device $placed {shift [lindex $device 0] $dx 0}
    }

    # contact each column at its foot
    foreach device $placed {
        lassign $device name w gate left side info
        lassign $info bounds gx gy columns dy
        set diode [expr {$gate eq $left && [llength $columns] == 2 && !$flip}]
        if {$flip} {
            set vy [expr {$dy + $w / 2.0 + 0.1}]
            set pad [list $dy [expr {$vy + 0.15}]]
            lappend pins [list $gate [expr {$gx + $dx}] $gy down]
            set way up
        } else {
            set vy [expr {$dy - $w / 2.0 - 0.1}]
            set pad [list [expr {$vy - 0.15}] $dy]
            if {!$diode} {lappend pins [list $gate [expr {$gx + $dx}] $gy up]}
            set way down
        }

        # tie a diode's gate to its drain in metal1, so its net needs no track above the row
        if {$diode} {
            set cx [expr {[lindex $columns 0] + $dx}]
            set gx [expr {$gx + $dx}]
            rect metal1 [expr {$cx - 0.13}] $dy [expr {$cx + 0.13}] [expr {$gy + 0.105}]
            rect metal1 [expr {min($cx, $gx)}] [expr {$gy - 0.105}] [expr {max($cx, $gx)}] [expr {$gy + 0.105}]
            rect metal2 [expr {$gx - 0.2}] [expr {$gy - 0.2}] [expr {$gx + 0.2}] [expr {$gy + 0.2}]
        }
        set i 0
        foreach cx $columns {
            set cx [expr {$cx + $dx}]
            rect metal1 [expr {$cx - 0.15}] [lindex $pad 0] [expr {$cx + 0.15}] [lindex $pad 1]
            rect via1 [expr {$cx - 0.1}] [expr {$vy - 0.1}] [expr {$cx + 0.1}] [expr {$vy + 0.1}]
            lappend pins [list [expr {$i % 2 ? $side : $left}] $cx $vy $way]
            incr i
        }
    }
    return [list [expr {$x + $dx}] $y [expr {$right + $dx}] [expr {$y + $height}]]
}

# Draw a substrate or well tie with a strap at its right end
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

# Allocate a channel's tracks upward from y
proc channel {name y nets} {
    global tracks pitch
    set i 0
    foreach net $nets {
        set tracks($name,$net) [expr {$y + 0.3 + $i * $pitch}]
        incr i
    }
    return [expr {$y + 0.3 + $i * $pitch}]
}

# Allocate a channel whose php-side nets share each track with their phn-side mirror images, which lie on the
# other half of the cell, so that every mirrored net gets straps of the same length
proc mirrored {name y nets} {
    global tracks
    set top [channel $name $y $nets]
    foreach net $nets {
        set other [string map {outp outn bufp bufn php phn} $net]
        if {$other ne $net} {set tracks($name,$other) $tracks($name,$net)}
    }
    return $top
}

# Strap each pin to its track in the channel above or below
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

# Join a net's tracks with a metal4 jumper at x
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

# Paint each track over its straps and jumpers
proc paint_tracks {} {
    global tracks span trackw
    foreach key [array names tracks] {
        if {![info exists span($key)]} continue
        set xs $span($key)
        set y $tracks($key)
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
        set x2 [expr {max([tcl::mathfunc::max {*}$xs] + 0.15, $x1 + 0.5)}]
        rect metal3 $x1 [expr {$y - $trackw / 2}] $x2 [expr {$y + $trackw / 2}]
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

# List the fingers of one device
proc fingers {name type sizes gate left right count {first 1}} {
    set list {}
    for {set i $first} {$i < $first + $count} {incr i} {
        lappend list [list $name$i $type $sizes $gate $left $right]
    }
    return $list
}

# Tie a dummy's gate, drain and source to one net
proc dummy {name type sizes net} {
    lassign [finger $sizes] w l
    return [list $name $type [list $w $l 1] $net $net $net]
}

# Order fingers as A B B A
proc centroid {a b} {
    set half [expr {[llength $a] / 2}]
    return [concat [lrange $a 0 $half-1] [lrange $b 0 end] [lrange $a $half end]]
}

# Draw the nwell around a row and its tie
proc well {x1 y1 x2 y2} {
    rect nwell [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]
}

# Estimate a row's width as the generator draws it
proc rowwidth {devices} {
    global gap
    set width 0
    foreach device $devices {
        lassign $device name type sizes gate left side nf
        if {$nf eq ""} {set nf 1}
        lassign [finger $sizes] w l
        set width [expr {$width + $gap($type) + $nf * ($l + 0.38) + 0.3}]
        if {$type eq "sg13_lv_pmos"} {set width [expr {$width + 0.62}]}
    }
    return $width
}

# Stage with its load, pair and tail rows centred on each other
proc stage {} {
    global size pins tracks span floor
    begin stage
    array unset span
    foreach key {tail pair diode source} {set $key $size(stage,$key)}

    set t [list [dummy dt1 sg13_lv_pmos $tail avdd]]
    lappend t [list mtail sg13_lv_pmos $tail pctl tail avdd [lindex $tail 2]]
    lappend t [dummy dt2 sg13_lv_pmos $tail avdd]

    # mirror the loads about the row centre (Sn Dn Dp Sp Sp Dp Dn Sn)
    set count [expr {[lindex $source 2] / 2}]
    set dcount [expr {[lindex $diode 2] / 2}]
    set n [list [dummy dn1 sg13_lv_nmos $source avss]]
    foreach first [list 1 [expr {$count + 1}]] dfirst [list 1 [expr {$dcount + 1}]] order {1 -1} {
        set half [concat [fingers msourcen sg13_lv_nmos $source nbn outn avss $count $first] \
            [fingers mdioden sg13_lv_nmos $diode outn outn avss $dcount $dfirst] \
            [fingers mdiodep sg13_lv_nmos $diode outp outp avss $dcount $dfirst] \
            [fingers msourcep sg13_lv_nmos $source nbn outp avss $count $first]]
        if {$order < 0} {set half [lreverse $half]}
        lappend n {*}$half
    }
    lappend n [dummy dn2 sg13_lv_nmos $source avss]

    set count [lindex $pair 2]
    set p [list [dummy dp1 sg13_lv_pmos $pair tail]]
    lappend p {*}[centroid [fingers mpinp sg13_lv_pmos $pair inp outn tail $count] \
        [fingers mpinn sg13_lv_pmos $pair inn outp tail $count]]
    lappend p [dummy dp2 sg13_lv_pmos $pair tail]

    set widest [tcl::mathfunc::max [rowwidth $t] [rowwidth $n] [rowwidth $p]]
    set centre [snap [expr {3.4 + $widest / 2}]]
    # end the loads and pair where the tail ends, so the output tracks reach the jumpers directly
    set inner [snap [expr {$centre + ([rowwidth $t] - [rowwidth $n]) / 2}]]

    # draw the loads. Sources take the track next to the row, so their straps run beside no output strap.
    set y [channel sdn 0 {outp - - outn - avss}]
    set pins {}
    lassign [row 0 [expr {$y + 0.4}] $n $inner] nx1 ny1 nx2 ny2
    tap p avss $nx1 [expr {$nx2 + 0.6}] [expr {$ny2 + 0.3}]
    set y [channel gn [expr {$ny2 + 0.7}] {nbn avss}]
    straps $pins gn sdn

    # draw the input pair with its gates below, so the inputs stop under the pair
    set y [channel gp2 [expr {$y + 0.3}] {tail - inn - - inp}]
    set pins {}
    lassign [row 0 [expr {$y + 0.9}] $p $inner 1] px1 py1 px2 py2
    tap n tail $px1 [expr {$px2 + 0.6}] [expr {$y + 0.2}]
    well $px1 [expr {$y + 0.2}] [expr {$px2 + 0.6}] $py2
    set y [channel sdp2 [expr {$py2 + 0.5}] {tail - outp - - outn}]
    straps $pins sdp2 gp2

    # draw the tail
    set y [channel sdp1 [expr {$y + 1.0}] {avdd tail}]
    set pins {}
    lassign [row 0 [expr {$y + 0.6}] $t $centre] tx1 ty1 tx2 ty2
    tap n avdd $tx1 [expr {$tx2 + 0.6}] [expr {$ty2 + 0.3}]
    well $tx1 $ty1 [expr {$tx2 + 0.6}] [expr {$ty2 + 0.66}]
    set y [channel gp1 [expr {$ty2 + 1.1}] {pctl avdd}]
    straps $pins gp1 sdp1

    # add jumpers and ports
    set xr [expr {max($nx2, $px2, $tx2) + 1.5}]
    set top [expr {$y + 0.3}]
    jumper inp 1.0 0 [expr {$tracks(gp2,inp) + 0.15}]
    jumper inn [expr {1.0 + $floor(pair)}] 0 [expr {$tracks(gp2,inn) + 0.15}]
    jumper outn [expr {$xr + 0.6}] 0 $top

    # step outp aside above its last track, so the two risers to the converter stay apart
    set x [expr {$xr + 0.6 + $floor(pair)}]
    set riser [expr {$x + $floor(riser)}]
    set knee $tracks(sdp2,outp)
    jumper outp $x 0 [expr {$knee + 0.15}]
    rect metal4 [expr {$x - 0.1}] [expr {$knee - 0.15}] [expr {$riser + 0.1}] [expr {$knee + 0.15}]
    rect metal4 [expr {$riser - 0.1}] [expr {$knee - 0.15}] [expr {$riser + 0.1}] $top

    # keep pctl and nbn off the turning axis, so the turned stages miss them
    set axis [expr {($xr + 2.8) / 2}]
    jumper pctl [expr {$axis - 0.9}] 0 $top
    jumper nbn [expr {$axis - 0.3}] 0 $top
    jumper avdd [expr {$axis - 2.1}] 0 $top
    jumper avss [expr {$axis + 2.1}] 0 $top
    jumper tail [expr {$axis + 0.9}]
    paint_tracks
    foreach net {avdd avss inp inn pctl nbn outp outn} {pin $net}
    puts [format "stage drawn, %.2f x %.2f um" [expr {$riser + 0.1}] $top]
}

# Converter with both comparators in shared rows, pairs nearest the stage and inverters in a block of their own
proc converter {} {
    global size pins tracks span floor
    begin converter
    array unset span
    set x0 1.0
    foreach key {tail pair mirror pd inv1p inv1n inv2p inv2n} {set $key $size(converter,$key)}

    # draw each input pair in its own tail's well, with its gates below
    set y [channel gp2 0 {inp - - inn - tailp tailn}]
    set pins {}
    set x $x0
    set ybase [expr {$y + 0.9}]
    set wells {}
    foreach side {p n} first {inp inn} second {inn inp} {
        set p [list [dummy dp${side}1 sg13_lv_pmos $pair tail$side]]
        lappend p {*}[centroid [fingers min${side}1 sg13_lv_pmos $pair $first mir$side tail$side 2] \
            [fingers min${side}2 sg13_lv_pmos $pair $second out$side tail$side 2]]
        lappend p [dummy dp${side}2 sg13_lv_pmos $pair tail$side]
        lassign [row $x $ybase $p "" 1] px1 py1 px2 py2
        lappend wells [list tail$side $px1 $py1 $px2 $py2]
        set x [expr {$px2 + 3.0}]
    }
    set pairs [expr {$x - 3.0}]
    set py2 [tcl::mathfunc::max [lindex $wells 0 4] [lindex $wells 1 4]]
    foreach well $wells {
        lassign $well net wx1 wy1 wx2
        tap n $net $wx1 [expr {$wx2 + 0.6}] [expr {$y + 0.2}]
        well $wx1 [expr {$y + 0.2}] [expr {$wx2 + 0.6}] $py2
    }
    set y [channel sdp2 [expr {$py2 + 0.5}] {tailp tailn mirp outp mirn outn}]
    straps $pins sdp2 gp2

    # draw the mirror loads and power-down pulls
    set y [channel sdn [expr {$y + 1.0}] {avss mirp outp mirn outn}]
    set pins {}
    # mirror the two comparators about the converter centre, as the pairs are
    set centre [expr {($x0 + $pairs) / 2}]
    set n [list [dummy dn1 sg13_lv_nmos $mirror avss]]
    lappend n [list mpdp sg13_lv_nmos [finger $pd] pd outp avss]
    lappend n {*}[centroid [fingers mmirp1 sg13_lv_nmos $mirror mirp mirp avss 2] \
        [fingers mmirp2 sg13_lv_nmos $mirror mirp outp avss 2]]
    lappend n {*}[centroid [fingers mmirn1 sg13_lv_nmos $mirror mirn mirn avss 2] \
        [fingers mmirn2 sg13_lv_nmos $mirror mirn outn avss 2]]
    lappend n [list mpdn sg13_lv_nmos [finger $pd] pd outn avss]
    lappend n [dummy dn2 sg13_lv_nmos $mirror avss]
    lassign [row $x0 [expr {$y + 0.4}] $n $centre] nx1 ny1 nx2 ny2
    tap p avss $nx1 [expr {$nx2 + 0.6}] [expr {$ny2 + 0.3}]
    set y [channel gn [expr {$ny2 + 0.7}] {mirp mirn pd avss}]
    straps $pins gn sdn

    # draw the tails
    set y [channel sdp1 [expr {$y + 1.0}] {avdd tailp tailn}]
    set pins {}
    set count [expr {[lindex $tail 2] / 2}]
    set t [list [dummy dt1 sg13_lv_pmos $tail avdd]]
    lappend t [list mtailp1 sg13_lv_pmos $tail pbias tailp avdd $count]
    lappend t [list mtailn1 sg13_lv_pmos $tail pbias tailn avdd $count]
    lappend t [list mtailn2 sg13_lv_pmos $tail pbias tailn avdd $count]
    lappend t [list mtailp2 sg13_lv_pmos $tail pbias tailp avdd $count]
    lappend t [dummy dt2 sg13_lv_pmos $tail avdd]
    lassign [row $x0 [expr {$y + 0.6}] $t $centre] tx1 ty1 tx2 ty2
    tap n avdd $tx1 [expr {$tx2 + 0.6}] [expr {$ty2 + 0.3}]
    well $tx1 $ty1 [expr {$tx2 + 0.6}] [expr {$ty2 + 0.66}]
    set y [channel gp1 [expr {$ty2 + 1.1}] {pbias avdd}]
    straps $pins gp1 sdp1

    # draw the inverters back to back, pulldowns with their gates below and drains above; the phn side is the mirror
    # image of the php side, so bufp and bufn, php and phn carry the same wire
    set y [mirrored gin [expr {$y + 1.0}] {outp bufp}]
    set pins {}
    tap p avss [expr {$centre - 5.47}] [expr {$centre + 5.47}] [expr {$y + 0.2}]
    set n [list [list minvp2n sg13_lv_nmos [finger $inv2n] bufp php avss] \
        [list minvp1n sg13_lv_nmos [finger $inv1n] outp bufp avss] \
        [list minvn1n sg13_lv_nmos [finger $inv1n] outn avss bufn] \
        [list minvn2n sg13_lv_nmos [finger $inv2n] bufn avss phn]]
    lassign [row $x0 [expr {$y + 0.9}] $n $centre 1] ix1 iy1 ix2 iy2
    set y [mirrored sdin [expr {$iy2 + 0.5}] {php bufp avss}]
    straps $pins sdin gin
    set y [mirrored sdip $y {php bufp avdd}]
    set pins {}
    set p [list [list minvp2p sg13_lv_pmos [finger $inv2p] bufp php avdd] \
        [list minvp1p sg13_lv_pmos [finger $inv1p] outp bufp avdd] \
        [list minvn1p sg13_lv_pmos [finger $inv1p] outn avdd bufn] \
        [list minvn2p sg13_lv_pmos [finger $inv2p] bufn avdd phn]]
    lassign [row $x0 [expr {$y + 0.6}] $p $centre] jx1 jy1 jx2 jy2
    tap n avdd $jx1 [expr {$jx2 + 0.6}] [expr {$jy2 + 0.3}]
    well $jx1 $jy1 [expr {$jx2 + 0.6}] [expr {$jy2 + 0.66}]
    set y [mirrored gip [expr {$jy2 + 1.1}] {outp bufp avdd}]
    straps $pins gip sdip

    # put the inputs at the right edge under the stage outputs, and the other jumpers over the rows
    set top [expr {$y + 0.3}]
    set xr [expr {max($nx2, $pairs, $tx2) + 1.0}]
    jumper inn [expr {$xr + 0.6}] 0 [expr {$tracks(gp2,inn) + 0.15}]
    set xinp [expr {$xr + 0.6 + $floor(pair) + $floor(riser)}]
    jumper inp $xinp 0 [expr {$tracks(gp2,inp) + 0.15}]
    foreach net {mirp outp tailp bufp php} offset {4.2 3.0 1.8 5.4 6.6} {
        set other [string map {mirp mirn outp outn tailp tailn bufp bufn php phn} $net]
        jumper $net [expr {$centre - $offset}]
        jumper $other [expr {$centre + $offset}]
    }
    foreach net {avdd avss pd pbias} offset {-0.9 -0.3 0.3 0.9} {
        jumper $net [expr {$centre + $offset}] 0 $top
    }
    paint_tracks
    foreach net {avdd avss pd pbias inp inn php phn} {pin $net}
    puts [format "converter drawn, %.2f x %.2f um" [expr {$xinp + 0.1}] $top]
}

# Replica with the stage's rows, the nbn amplifier and its capacitor
proc replica {} {
    global size pins tracks span
    begin replica
    array unset span
    set x0 1.0
    foreach key {diode tail pair dload sload amptail amp mirror pdinvp pdinvn pctloff nbnoff cap} {
        set $key $size(replica,$key)
    }

    # draw loads, amplifier and pulldowns
    set y [channel sdn 0 {avss replica nbn amptail mirror pdb}]
    set pins {}
    set n [list [dummy dn1 sg13_lv_nmos $sload avss]]
    lappend n [list mdiodeload sg13_lv_nmos [finger $dload] replica replica avss]
    lappend n [list msourceload sg13_lv_nmos [finger $sload] nbn replica avss]
    lappend n [list mamptail sg13_lv_nmos [finger $amptail] nbias amptail avss]
    set count [lindex $amp 2]
    lappend n {*}[centroid [fingers mampsense sg13_lv_nmos $amp replica mirror amptail $count] \
        [fingers mampref sg13_lv_nmos $amp vsw nbn amptail $count]]
    lappend n [list mpdinvn sg13_lv_nmos [finger $pdinvn] pd pdb avss]
    lappend n [list mnbnoff sg13_lv_nmos [finger $nbnoff] pd nbn avss]
    lappend n [dummy dn2 sg13_lv_nmos $sload avss]
    lassign [row $x0 [expr {$y + 0.4}] $n] nx1 ny1 nx2 ny2
    tap p avss $nx1 [expr {$nx2 + 0.6}] [expr {$ny2 + 0.3}]
    set y [channel gn [expr {$ny2 + 0.7}] {replica nbn nbias vsw pd avss}]
    straps $pins gn sdn

    # draw the replica pair
    set y [channel sdp2 [expr {$y + 0.3}] {tail replica avss}]
    set pins {}
    set p [list [dummy dp1 sg13_lv_pmos $pair tail]]
    lappend p [list mon sg13_lv_pmos [finger $pair] avss replica tail]
    lappend p [list moff sg13_lv_pmos [finger $pair] vsw avss tail]
    lappend p [dummy dp2 sg13_lv_pmos $pair tail]
    lassign [row $x0 [expr {$y + 0.6}] $p] px1 py1 px2 py2
    tap n tail $px1 [expr {$px2 + 0.6}] [expr {$py2 + 0.3}]
    well $px1 $py1 [expr {$px2 + 0.6}] [expr {$py2 + 0.66}]
    set y [channel gp2 [expr {$py2 + 1.1}] {avss vsw tail}]
    straps $pins gp2 sdp2

    # draw the pctl diode, tail, nbn mirror and power-down switches
    set y [channel sdp1 [expr {$y + 1.0}] {avdd pctl tail mirror nbn pdb}]
    set pins {}
    set dcount [lindex $diode 2]
    set half [expr {$dcount / 2}]
    set t [list [dummy dt1 sg13_lv_pmos $diode avdd]]
    lappend t {*}[fingers mdiode sg13_lv_pmos $diode pctl pctl avdd $half]
    lappend t {*}[fingers mtail sg13_lv_pmos $tail pctl tail avdd [lindex $tail 2]]
    lappend t {*}[fingers mdiode sg13_lv_pmos $diode pctl pctl avdd [expr {$dcount - $half}] [expr {$half + 1}]]
    lappend t [list mmirror sg13_lv_pmos [finger $mirror] mirror mirror avdd]
    lappend t [list mmirrorout sg13_lv_pmos [finger $mirror] mirror nbn avdd]
    lappend t [list mpdinvp sg13_lv_pmos [finger $pdinvp] pd pdb avdd]
    lappend t [list mpctloff sg13_lv_pmos [finger $pctloff] pdb pctl avdd]
    lappend t [dummy dt2 sg13_lv_pmos $diode avdd]
    lassign [row $x0 [expr {$y + 0.6}] $t] tx1 ty1 tx2 ty2
    tap n avdd $tx1 [expr {$tx2 + 0.6}] [expr {$ty2 + 0.3}]
    well $tx1 $ty1 [expr {$tx2 + 0.6}] [expr {$ty2 + 0.66}]
    set y [channel gp1 [expr {$ty2 + 1.1}] {pctl mirror pd pdb avdd}]
    straps $pins gp1 sdp1
    set top [expr {$y + 0.3}]

    # place the compensation capacitor with its top plate on nbn
    set xr [expr {max($nx2, $px2, $tx2) + 1.0}]
    lassign $cap capw capl
    set capx [expr {$xr + 11.0}]
    set capy 1.0
    box $capx $capy $capx $capy
    magic::gencell sg13g2::cap_cmim ccomp w $capw l $capl
    select cell ccomp
    lassign [box values] cx1 cy1 cx2 cy2
    select clear
    set cy [expr {($cy1 + $cy2) / 2}]
    set nbnx [expr {$cx1 - 2.5}]
    rect metal6 [expr {$nbnx - 1.0}] [expr {$cy - 1.0}] [expr {($cx1 + $cx2) / 2}] [expr {$cy + 1.0}]
    rect metal5 [expr {$nbnx - 0.6}] [expr {$cy - 0.6}] [expr {$nbnx + 0.6}] [expr {$cy + 0.6}]
    rect via5 [expr {$nbnx - 0.31}] [expr {$cy - 0.31}] [expr {$nbnx + 0.31}] [expr {$cy + 0.31}]
    rect via4 [expr {$nbnx - 0.1}] [expr {$cy - 0.1}] [expr {$nbnx + 0.1}] [expr {$cy + 0.1}]
    set avssx [expr {$cx2 - 1.0}]
    rect via4 [expr {$avssx - 0.1}] [expr {$cy - 0.1}] [expr {$avssx + 0.1}] [expr {$cy + 0.1}]
    set top [expr {max($top, $cy2 + 1.0)}]

    # add jumpers and ports
    set x $xr
    foreach net {replica mirror pdb tail} {
        jumper $net $x
        set x [expr {$x + 0.6}]
    }
    jumper avss $avssx
    foreach net {avdd pd pctl vsw nbias avss} {
        jumper $net $x 0 $top
        set x [expr {$x + 0.6}]
    }
    jumper nbn $nbnx 0 $top
    paint_tracks
    foreach net {avdd avss pd pctl vsw nbias nbn} {pin $net}
    puts [format "replica drawn, %.2f x %.2f um" [expr {$cx2 + 1.0}] $top]
}

# Draw top level wires
proc m4v {x y1 y2} {rect metal4 [expr {$x - 0.1}] [expr {min($y1, $y2) - 0.1}] [expr {$x + 0.1}] [expr {max($y1, $y2) + 0.1}]}
proc m4h {y x1 x2} {rect metal4 [expr {min($x1, $x2) - 0.1}] [expr {$y - 0.1}] [expr {max($x1, $x2) + 0.1}] [expr {$y + 0.1}]}
proc m5h {y x1 x2} {rect metal5 [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.15}]}
proc m5v {x y1 y2} {rect metal5 [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.15}]}
proc v4 {x y} {
    rect metal4 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Place a cell with its lower left corner at x y
proc place {cell name x y {orient 0}} {
    box $x $y $x $y
    if {$orient eq "0"} {getcell $cell} else {getcell $cell $orient}
    identify $name
    select clear
}

proc bounds {name} {
    select cell $name
    set values [box values]
    select clear
    return $values
}

# Find the centre of an instance's port label
proc at {name net} {
    goto $name/$net
    lassign [box values] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
}
proc atx {name net} {return [lindex [at $name $net] 0]}

proc shift {name dx dy} {
    lassign [bounds $name] x1 y1
    select cell $name
    move to [snap [expr {$x1 + $dx}]] [snap [expr {$y1 + $dy}]]
    select clear
}

# Label a top level port on a metal patch at x y
proc port_at {net layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    box [snap [expr {$x - 0.1}]] [snap [expr {$y - 0.1}]] [snap [expr {$x + 0.1}]] [snap [expr {$y + 0.1}]]
    label $net FreeSans 0.2 0 0 0 c $layer
    port make
}

# Ring with stages 0 to 2 over the spine and 3 to 5 turned by 180 degrees under it
proc ring {} {
    global floor hops
    load ring -silent
    edit
    set ys 4.0
    place stage s0 0 $ys
    lassign [bounds s0] sx1 sy1 sx2 sy2
    set width [expr {$sx2 - $sx1}]
    set height [expr {$sy2 - $sy1}]
    # the outp riser stands in the gap, so it does not widen the step
    set step [expr {$width + $floor(gap) - $floor(riser)}]
    place stage s1 $step $ys
    place stage s2 [expr {2 * $step}] $ys

    # size every hop like the outer wire of an in-row pair, and give the inner wire a loop between the stages
    set spanp [expr {[atx s1 inp] - [atx s0 outp]}]
    set spann [expr {[atx s1 inn] - [atx s0 outn]}]
    set depthp $floor(hop)
    set depthn [expr {$floor(hop) + 1.2}]
    set length [expr {2 * $depthn + $spann}]
    set loop [snap [expr {($length - 2 * $depthp - $spanp) / 2}]]
    set jog [expr {[atx s0 inn] - [atx s0 inp]}]
    set ys [snap [expr {($length - $jog) / 2}]]
    foreach name {s0 s1 s2} {shift $name 0 [expr {$ys - 4.0}]}

    # turn the lower row about the core centre
    foreach k {3 4 5} {
        place stage s$k [expr {1000 + 100 * $k}] [expr {-$ys - $height}] 180
    }
    shift s3 [expr {[atx s2 outp] - [atx s3 inp]}] 0
    shift s4 [expr {[atx s1 outp] - [atx s4 inp]}] 0
    shift s5 [expr {[atx s0 outp] - [atx s5 inp]}] 0
    if {abs([atx s5 outp] - [atx s0 inp]) > 0.001} {error "stage 5 is not under stage 0"}

    # place each converter beside its stage
    foreach k {0 1 2} {
        place converter c$k [expr {1000 + 100 * $k}] [expr {$ys + $height + $floor(converter)}]
        shift c$k [expr {[atx s$k outp] + $floor(riser) - [atx c$k inp]}] 0
        set j [expr {$k + 3}]
        lassign [bounds c$k] cx1 cy1 cx2 cy2
        place converter c$j [expr {1000 + 100 * $j}] [expr {-$cy2}] 180
        shift c$j [expr {[atx s$j outp] - $floor(riser) - [atx c$j inp]}] 0
    }
    foreach k {0 1 2 3 4 5} {
        foreach out {outp outn} in {inp inn} {
            set x [atx c$k $in]
            if {$k < 3} {m4v $x [expr {$ys + $height}] [expr {$ys + $height + $floor(converter)}]} \
            else {m4v $x [expr {-$ys - $height}] [expr {-$ys - $height - $floor(converter)}]}
        }
    }
    set hops {}

    # route the in-row hops under the row, each wire crossing two stubs of the nearer spine line
    foreach {from to sign} {0 1 1 1 2 1 3 4 -1 4 5 -1} {
        set edge [expr {$sign * $ys}]
        set yp [expr {$sign * ($ys - $depthp)}]
        set yn [expr {$sign * ($ys - $depthn)}]
        set x1 [atx s$from outn]
        set x2 [atx s$to inn]
        m4v $x1 $edge $yn
        m4h $yn $x1 $x2
        m4v $x2 $yn $edge
        lappend hops [list $from $to outn [expr {2 * $depthn + abs($x2 - $x1)}]]
        set x1 [atx s$from outp]
        set x2 [atx s$to inp]
        set way [expr {$x2 > $x1 ? 1 : -1}]
        set xa [expr {$x1 + $way * 1.1}]
        set xb [expr {$x1 + $way * 2.2}]
        set top [expr {$yp + $sign * $loop}]
        m4v $x1 $edge $yp
        m4h $yp $x1 $xa
        m4v $xa $yp $top
        m4h $top $xa $xb
        m4v $xb $top $yp
        m4h $yp $xb $x2
        m4v $x2 $yp $edge
        lappend hops [list $from $to outp [expr {2 * $depthp + 2 * $loop + abs($x2 - $x1)}]]
        set spine [expr {$sign * 0.3}]
        foreach x [list [expr {$x1 + $way * 0.5}] [expr {$x2 - $way * 0.5}]] {
            m5v $x [expr {$sign * ($ys - 0.6)}] $spine
        }
    }

    # route stage 2 to 3 across the spine, with a jog as long as the crossing of stage 5 to 0
    set y1 [expr {$ys - 1.15}]
    foreach out {outp outn} {
        set x [atx s2 $out]
        set xj [expr {$x + $jog / 2}]
        m4v $x $ys $y1
        m4h $y1 $x $xj
        m4v $xj $y1 [expr {-$y1}]
        m4h [expr {-$y1}] $xj $x
        m4v $x [expr {-$y1}] [expr {-$ys}]
        lappend hops [list 2 3 $out [expr {2 * $ys + $jog}]]
    }

    # route stage 5 to 0 across the spine and crossed, outn5 over outp5 in metal5
    set xp [atx s5 outp]
    set xn [atx s5 outn]
    set yb [expr {$ys - 1.75}]
    set ya [expr {$ys - 1.15}]
    set yc [expr {$ys - 0.55}]
    m4v $xp [expr {-$ys}] $ya
    m4h $ya $xp $xn
    m4v $xn $ya $ys
    m4v $xn [expr {-$ys}] $yb
    v4 $xn $yb
    m5h $yb $xn $xp
    m5v $xp $yb $yc
    v4 $xp $yc
    m4v $xp $yc $ys
    foreach out {outp outn} {
        lappend hops [list 5 0 $out [expr {2 * $ys + abs($xn - $xp)}]]
    }

    # place the replica beside the spine
    lassign [bounds s2] x1 y1 x2 y2
    lassign [bounds c2] cx1 cy1 cx2 cy2
    set xr [expr {max($x2, $cx2) + $floor(replica)}]
    place replica r 0 0
    lassign [bounds r] rx1 ry1 rx2 ry2
    shift r [expr {$xr - $rx1}] [expr {-($ry1 + $ry2) / 2}]

    # draw the spine
    set left [expr {[atx s5 outp] - 1.0}]
    foreach net {pctl nbn} y {0.3 -0.3} {
        m5h $y $left [atx r $net]
        v4 [atx r $net] $y
        foreach k {0 1 2 3 4 5} {
            set x [atx s$k $net]
            set edge [expr {$k < 3 ? $ys : -$ys}]
            m4v $x $edge $y
            v4 $x $y
        }
    }

    # run supplies, power-down and converter bias in metal5 across each band and join them at the left
    set trunk [expr {-4.0}]
    set bands {}
    set y [expr {$ys + 3.0}]
    lappend bands [list $y {avdd avss pd} {s0 s1 s2 r}]
    lappend bands [list [expr {-$y}] {avdd avss pd} {s3 s4 s5 r}]
    lassign [bounds c0] cx1 cy1 cx2 cy2
    set y [expr {$cy1 + 3.0}]
    lappend bands [list $y {avdd avss pd pbias} {c0 c1 c2}]
    lappend bands [list [expr {-$y}] {avdd avss pd pbias} {c3 c4 c5}]
    set right [expr {[atx r avss] + 0.5}]
    foreach band $bands {
        lassign $band y nets cells
        set i 0
        foreach net $nets {
            set yy [expr {$y + $i * 0.6 * ($y > 0 ? 1 : -1)}]
            set tx [expr {$trunk - $i * 0.6}]
            m5h $yy $tx $right
            v4 $tx $yy
            lappend trunks($net) $yy
            set trunkx($net) $tx
            foreach cell $cells {
                if {[string match s* $cell] && $net eq "pd"} continue
                v4 [atx $cell $net] $yy
            }
            incr i
        }
    }
    foreach net [array names trunks] {
        m4v $trunkx($net) [tcl::mathfunc::min {*}$trunks($net)] [tcl::mathfunc::max {*}$trunks($net)]
    }

    # label the ports in the order of the ring subcircuit
    port_at avdd metal4 $trunkx(avdd) 0
    port_at avss metal4 $trunkx(avss) 0
    port_at pd metal4 $trunkx(pd) 0
    port_at pctl metal5 [expr {$left + 1.0}] 0.3
    port_at vsw metal4 {*}[at r vsw]
    port_at nbias metal4 {*}[at r nbias]
    port_at pbias metal4 $trunkx(pbias) [lindex $trunks(pbias) 0]
    foreach k {0 1 2 3 4 5} {
        port_at ph$k metal4 {*}[at c$k php]
    }
    foreach k {0 1 2 3 4 5} {
        port_at ph[expr {$k + 6}] metal4 {*}[at c$k phn]
    }
    foreach hop $hops {
        lassign $hop from to net length
        puts [format "hop from stage %d to %d, %s, %.2f um" $from $to $net $length]
    }
    puts [format "ring drawn, rows %.2f um either side of the spine" $ys]
}

stage
converter
replica
ring
writeall force
quit -noprompt
