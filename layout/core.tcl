# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc core.tcl
# writes build/layout/<cell>.mag for the drawn core; PG_CELLS narrows the list while working

set cells {pg_pnp_array pg_ota_pair pg_res}
if {[info exists env(PG_CELLS)]} {
    set cells $env(PG_CELLS)
}

set out [file normalize ../build/layout]
file mkdir $out
cd $out

# pg_pnp_array
proc draw_pg_pnp_array {} {
    set units [units]
    units microns

    # the kit cell is 6.7 um with its emitter centred, so at the 6.44 um pitch neighbours share
    # their collector ring and each channel between emitters is centred 0.13 um past a pitch line
    set pitch 6.44
    set columns 8
    set rows 5
    set width [expr {($columns - 1) * $pitch + 6.7}]
    set height [expr {($rows - 1) * $pitch + 6.7}]

    # the 3 x 6 core holds exactly the 18 units of q1 and q2, so no dummy needs a vss strap inside
    # the eb ring. q1's two units flank the centre of the middle row and q2 fills the rest, so both
    # centroids fall on the centre. q3 and 21 dummies make up the outer ring.

    # top row first, each name followed by the ways its emitter straps run
    # q2h and q2i are the only q2 units away from the eb ring, so they strap to q2g and q2j
    set grid {
        d01 n   d02 n   d03 n   d04 n   d05 n   d06 n   d07 n   d08 n
        d09 w   q2a n   q2b n   q2c n   q2d n   q2e n   q2f n   d10 e
        q3  -   q2g we  q2h w   q1a e   q1b w   q2i e   q2j ew  d11 e
        d12 w   q2k s   q2l s   q2m s   q2n s   q2o s   q2p s   d13 e
        d14 s   d15 s   d16 s   d17 s   d18 s   d19 s   d20 s   d21 s
    }

    # devices, base to collector strap, emitter straps
    set index 0
    foreach {name ways} $grid {
        set x [expr {($index % $columns) * $pitch}]
        set y [expr {($rows - 1 - $index / $columns) * $pitch}]
        box values $x $y $x $y
        magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 $name nx 1 ny 1

        box values [expr {$x + 3.0}] [expr {$y + 0.5}] [expr {$x + 3.7}] [expr {$y + 1.1}]
        paint li

        set cx [expr {$x + 3.35}]
        set cy [expr {$y + 3.35}]
        foreach way [split [string map {- ""} $ways] ""] {
            switch $way {
                n {box values [expr {$cx - 0.5}] $cy [expr {$cx + 0.5}] [expr {$cy + 3.25}]}
                s {box values [expr {$cx - 0.5}] [expr {$cy - 3.25}] [expr {$cx + 0.5}] $cy}
                e {box values $cx [expr {$cy - 0.5}] [expr {$cx + 3.25}] [expr {$cy + 0.5}]}
                w {box values [expr {$cx - 3.25}] [expr {$cy - 0.5}] $cx [expr {$cy + 0.5}]}
            }
            paint metal1
        }
        incr index
    }

    # vss rail over the outer collector ring
    set right [expr {$width + 1}]
    set top [expr {$height + 1}]
    set rail_x [expr {$width - 0.625}]
    set rail_y [expr {$height - 0.625}]
    foreach rect [list [list -1 -1 0.625 $top] [list $rail_x -1 $right $top] \
                       [list -1 -1 $right 0.625] [list -1 $rail_y $right $top]] {
        box values {*}$rect
        paint metal1
    }
    set cut_x [expr {$width - 0.5}]
    set cut_y [expr {$height - 0.5}]
    foreach rect [list [list 0.25 0.25 0.5 [expr {$cut_y + 0.25}]] \
                       [list $cut_x 0.25 [expr {$cut_x + 0.25}] [expr {$cut_y + 0.25}]] \
                       [list 0.25 0.25 [expr {$cut_x + 0.25}] 0.5] \
                       [list 0.25 $cut_y [expr {$cut_x + 0.25}] [expr {$cut_y + 0.25}]]] {
        box values {*}$rect
        paint mcon
    }

    # eb ring in the channels around the core
    set low [expr {$pitch - 0.37}]
    set high_x [expr {($columns - 1) * $pitch + 0.63}]
    set high_y [expr {($rows - 1) * $pitch + 0.63}]
    foreach rect [list [list $low $low [expr {$low + 1}] $high_y] [list [expr {$high_x - 1}] $low $high_x $high_y] \
                       [list $low $low $high_x [expr {$low + 1}]] [list $low [expr {$high_y - 1}] $high_x $high_y]] {
        box values {*}$rect
        paint metal1
    }

    # outlets on metal2: ea north from the channel between the q1 units, eb south from the ring
    # below it, ec west from q3
    set channel [expr {($columns / 2) * $pitch + 0.13}]
    set middle [expr {($rows / 2) * $pitch + 3.35}]
    box values [expr {$channel - 0.5}] [expr {$middle - 0.5}] [expr {$channel + 0.5}] [expr {$top + 1}]
    paint metal2
    box values [expr {$channel - 0.5}] -2 [expr {$channel + 0.5}] [expr {$low + 1}]
    paint metal2
    box values -2 [expr {$middle - 0.5}] 3.85 [expr {$middle + 0.5}]
    paint metal2
    foreach {x y} [list $channel $middle $channel [expr {$low + 0.5}] 3.35 $middle] {
        box values [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        paint via1
    }

    # ports
    set pins [list \
        EA metal2 [expr {$channel - 0.5}] $top [expr {$channel + 0.5}] [expr {$top + 1}] \
        EB metal2 [expr {$channel - 0.5}] -2 [expr {$channel + 0.5}] -1 \
        EC metal2 -2 [expr {$middle - 0.5}] -1 [expr {$middle + 0.5}] \
        VSS metal1 $width [expr {$middle - 0.5}] $right [expr {$middle + 0.5}]]
    set number 1
    foreach {pin layer x1 y1 x2 y2} $pins {
        box values $x1 $y1 $x2 $y2
        label $pin FreeSans 0.3 0 0 0 center $layer
        port make $number
        incr number
    }
    units $units
}

# pg_ota_pair
proc draw_pg_ota_pair {} {
    # one half of each input device
    # nf must stay even, so every group of fingers starts and ends on a source strip
    set w 10
    set l 5
    set nf 6

    # one row of fingers with a shared source
    set order {D A B B A D}
    set n [expr {$nf * [llength $order]}]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt pair w $w l $l nf $n guard 1 topc 1 botc 0 full_metal 1

    # guard ring centre lines, finger pitch, gate centre and top gate contact
    # botc 0 drops the fingers 0.155 um below the centre of the ring
    lassign [cellname list property [instance list celldef pair] FIXED_BBOX] x1 y1 x2 y2
    set gx [magic::i2u [expr {$x2 - $x1}]]
    set gy [magic::i2u [expr {$y2 - $y1}]]
    set pitch [expr {$l + 0.29}]
    set x0 [expr {($gx - $n * $pitch) / 2}]
    set yg [expr {$gy / 2 - 0.155}]
    set yc [expr {$yg + $w / 2.0 + 0.275}]

    # rails: drains and source below the ring, gates above
    # a source rail on each side of the drain rails gives both drains the same neighbours
    set rails [list S -1.0 D1 -2.0 D2 -3.0 S -4.0 INN [expr {$gy + 1.0}] INP [expr {$gy + 2.0}]]
    foreach {net y} $rails {
        box values [expr {$x0 - 0.3}]um [expr {$y - 0.25}]um [expr {$x0 + $n * $pitch + 0.3}]um [expr {$y + 0.25}]um
        paint metal2
    }

    # every source and drain strip runs across all the lower rails
    for {set k 0} {$k <= $n} {incr k} {
        set x [expr {$x0 + $k * $pitch}]
        set net S
        if {$k % 2} {
            set net [dict get {D S A D1 B D2} [lindex $order [expr {$k / $nf}]]]
        }
        box values [expr {$x - 0.2}]um -4.25um [expr {$x + 0.2}]um [expr {$yg - $w / 2.0 + 0.3}]um
        paint metal1
        foreach {rail y} $rails {
            if {$rail eq $net} {
                box values [expr {$x - 0.13}]um [expr {$y - 0.13}]um [expr {$x + 0.13}]um [expr {$y + 0.13}]um
                paint via1
            }
        }
    }

    # every input gate runs across both upper rails, dummy gates go to the ring in li
    for {set i 0} {$i < $n} {incr i} {
        set x [expr {$x0 + ($i + 0.5) * $pitch}]
        set net [dict get {D VSS A INN B INP} [lindex $order [expr {$i / $nf}]]]
        if {$net eq "VSS"} {
            box values [expr {$x - 0.5}]um ${yc}um [expr {$x + 0.5}]um ${gy}um
            paint li
            continue
        }
        box values [expr {$x - 0.2}]um [expr {$yc - 0.1}]um [expr {$x + 0.2}]um [expr {$gy + 2.25}]um
        paint metal1
        set y [dict get $rails $net]
        box values [expr {$x - 0.13}]um [expr {$y - 0.13}]um [expr {$x + 0.13}]um [expr {$y + 0.13}]um
        paint via1
    }

    # ring li widened outside each end, with a metal1 pad
    set y [expr {$gy / 2}]
    foreach x [list -0.4 [expr {$gx + 0.4}]] {
        box values [expr {$x - 0.45}]um [expr {$y - 0.45}]um [expr {$x + 0.45}]um [expr {$y + 0.45}]um
        paint li
        box values [expr {$x - 0.085}]um [expr {$y - 0.085}]um [expr {$x + 0.085}]um [expr {$y + 0.085}]um
        paint mcon
        box values [expr {$x - 0.3}]um [expr {$y - 0.3}]um [expr {$x + 0.3}]um [expr {$y + 0.3}]um
        paint metal1
    }

    # ports
    foreach {net y} $rails {
        dict set pins $net [list [expr {$x0 - 0.3}]um [expr {$y - 0.25}]um [expr {$x0 + 0.2}]um [expr {$y + 0.25}]um metal2]
    }
    dict set pins VSS [list -0.7um [expr {$gy / 2 - 0.3}]um -0.1um [expr {$gy / 2 + 0.3}]um metal1]
    set index 0
    foreach net {INP INN D1 D2 S VSS} {
        box values {*}[lrange [dict get $pins $net] 0 3]
        label $net FreeSans 0.3 0 0 0 center [lindex [dict get $pins $net] 4]
        port make [incr index]
    }
}

# pg_res
proc draw_pg_res {} {
    units microns
    set pitch 1.89

    # row order: dummies at the ends, r1 spread evenly about the centre of the row
    set r1 {8 22 37 51}
    set r2 {}
    for {set i 1} {$i < 59} {incr i} {
        if {$i ni $r1} {lappend r2 $i}
    }

    # one generator call keeps every segment on the generator's own pitch inside one guard ring
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 row l 22.3 nx 60 guard 1
    select cell row
    lassign [box values] left bottom right top
    set xc [expr {($left + $right) / 2.0}]
    set yc [expr {($bottom + $top) / 2.0}]
    for {set i 0} {$i < 60} {incr i} {
        set x($i) [expr {$xc + ($i - 29.5) * $pitch}]
    }
    select clear

    # the generator puts the head pads 11.095 to 13.2 um above and below the row centre and the ring
    # 13.71 to 13.88 um out, 1.355 um beyond the end segments' centres. these numbers move if l changes.
    set ring(0) [expr {$x(0) - 1.355}]
    set ring(59) [expr {$x(59) + 1.355}]

    # series links, the first at the bottom, so both ends of each string are top heads
    foreach positions [list $r2 $r1] {
        for {set k 0} {$k < [llength $positions] - 1} {incr k} {
            set p [lindex $positions $k]
            set q [lindex $positions [expr {$k + 1}]]
            set s [expr {$k % 2 ? 1 : -1}]
            if {$q - $p == 1} {
                box values $x($p) [expr {$yc + $s * 11.4}] $x($q) [expr {$yc + $s * 12.9}]
                paint metal1
            } elseif {$q - $p == 2} {
                box values [expr {$x($p) - 0.26}] [expr {$yc + $s * 11.89}] [expr {$x($q) + 0.26}] [expr {$yc + $s * 12.41}]
                paint metal2
                foreach at [list $x($p) $x($q)] {
                    box values [expr {$at - 0.2}] [expr {$yc + $s * 11.95}] [expr {$at + 0.2}] [expr {$yc + $s * 12.35}]
                    paint via1
                }
            } else {
                # r1 links pass over r2 heads and jumps, so they run outside the ring
                foreach at [list $x($p) $x($q)] {
                    box values [expr {$at - 0.3}] [expr {$yc + $s * 13.0}] [expr {$at + 0.3}] [expr {$yc + $s * 15.06}]
                    paint metal1
                }
                box values [expr {$x($p) - 0.26}] [expr {$yc + $s * 14.54}] [expr {$x($q) + 0.26}] [expr {$yc + $s * 15.06}]
                paint metal2
                foreach at [list $x($p) $x($q)] {
                    box values [expr {$at - 0.2}] [expr {$yc + $s * 14.6}] [expr {$at + 0.2}] [expr {$yc + $s * 15.0}]
                    paint via1
                }
            }
        }
    }

    # vss: the ring's li is too narrow for a contact, so it is widened outwards on both sides
    foreach end {0 59} {
        set outer $ring($end)
        set out [expr {$end ? 1 : -1}]
        box values $outer [expr {$yc - 13.2}] [expr {$outer + $out * 0.4}] [expr {$yc + 13.2}]
        paint locali
        paint metal1
        foreach s {-1 1} {
            box values [expr {$outer + $out * 0.4}] [expr {$yc + $s * 11.4}] [expr {$x($end) - $out * 0.3}] [expr {$yc + $s * 12.9}]
            paint metal1
        }
        box values [expr {$outer + $out * 0.08}] [expr {$yc - 12.9}] [expr {$outer + $out * 0.32}] [expr {$yc + 12.9}]
        paint viali
    }

    # ports at the top, each on its own stub above the ring
    set index 0
    foreach {name at} [list R1A [lindex $r1 0] R1B [lindex $r1 end] R2A [lindex $r2 0] R2B [lindex $r2 end]] {
        box values [expr {$x($at) - 0.3}] [expr {$yc + 13.0}] [expr {$x($at) + 0.3}] [expr {$yc + 15.4}]
        paint metal1
        box values [expr {$x($at) - 0.1}] [expr {$yc + 15.0}] [expr {$x($at) + 0.1}] [expr {$yc + 15.2}]
        label $name FreeSans 0.3 0 0 0 center metal1
        port make [incr index]
    }
    box values [expr {$ring(0) - 0.3}] [expr {$yc - 0.1}] [expr {$ring(0) - 0.1}] [expr {$yc + 0.1}]
    label VSS FreeSans 0.3 0 0 0 center metal1
    port make [incr index]

    units default
}

# write each cell without the kit's own pnp cell
# a script error must fail make, since magic itself exits 0 and an old .mag would stay in place
foreach cell $cells {
    file delete -force $cell.mag
    if {[catch {
        load $cell -silent
        draw_$cell
        select top cell
        save $cell
        writeall force $cell {*}[lsearch -all -inline -not [cellname list children $cell] sky130_fd_pr__rf_*]
    } message]} {
        puts stderr "core.tcl: $cell: $message"
        exit 1
    }
}
quit -noprompt
