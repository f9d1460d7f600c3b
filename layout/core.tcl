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
}

# pg_ota_pair
proc draw_pg_ota_pair {} {
    # one half of each input device
    # nf must stay even, so every group of fingers starts and ends on a source strip
    set w 5
    set l 2.5
    set nf 4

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
}

# write each cell without the kit's own pnp cell
foreach cell $cells {
    load $cell -silent
    draw_$cell
    select top cell
    save $cell
    writeall force $cell {*}[lsearch -all -inline -not [cellname list children $cell] sky130_fd_pr__rf_*]
}
quit -noprompt
