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
    set size [expr {4 * $pitch + 6.7}]

    # top row first; the letter is the way each emitter strap runs
    set grid {
        d01 n  d02 n  d03 n  d04 n  d05 n
        d06 w  q2a n  q2b n  q2c e  d07 e
        q3  -  q2h w  q1  -  q2d e  d08 e
        d09 w  q2g w  q2f s  q2e s  d10 e
        d11 s  d12 s  d13 s  d14 s  d15 s
    }

    # devices, base to collector strap, emitter strap
    set index 0
    foreach {name way} $grid {
        set x [expr {($index % 5) * $pitch}]
        set y [expr {(4 - $index / 5) * $pitch}]
        box values $x $y $x $y
        magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 $name nx 1 ny 1

        box values [expr {$x + 3.0}] [expr {$y + 0.5}] [expr {$x + 3.7}] [expr {$y + 1.1}]
        paint li

        set cx [expr {$x + 3.35}]
        set cy [expr {$y + 3.35}]
        switch $way {
            n {box values [expr {$cx - 0.5}] $cy [expr {$cx + 0.5}] [expr {$cy + 3.25}]}
            s {box values [expr {$cx - 0.5}] [expr {$cy - 3.25}] [expr {$cx + 0.5}] $cy}
            e {box values $cx [expr {$cy - 0.5}] [expr {$cx + 3.25}] [expr {$cy + 0.5}]}
            w {box values [expr {$cx - 3.25}] [expr {$cy - 0.5}] $cx [expr {$cy + 0.5}]}
        }
        if {$way ne "-"} {
            paint metal1
        }
        incr index
    }

    # vss rail over the outer collector ring
    set out [expr {$size + 1}]
    set in [expr {$size - 0.625}]
    foreach rect [list [list -1 -1 0.625 $out] [list $in -1 $out $out] \
                       [list -1 -1 $out 0.625] [list -1 $in $out $out]] {
        box values {*}$rect
        paint metal1
    }
    set from [expr {$size - 0.5}]
    set to [expr {$size - 0.25}]
    foreach rect [list [list 0.25 0.25 0.5 $to] [list $from 0.25 $to $to] \
                       [list 0.25 0.25 $to 0.5] [list 0.25 $from $to $to]] {
        box values {*}$rect
        paint mcon
    }

    # eb ring in the channels around q2
    set low [expr {$pitch - 0.37}]
    set high [expr {4 * $pitch + 0.63}]
    foreach rect [list [list $low $low [expr {$low + 1}] $high] [list [expr {$high - 1}] $low $high $high] \
                       [list $low $low $high [expr {$low + 1}]] [list $low [expr {$high - 1}] $high $high]] {
        box values {*}$rect
        paint metal1
    }

    # outlets on metal2: ea north from q1, eb south from the ring, ec west from q3
    set middle [expr {2 * $pitch + 3.35}]
    set left [expr {$middle - 0.5}]
    set right [expr {$middle + 0.5}]
    box values $left $left $right [expr {$out + 1}]
    paint metal2
    box values $left -2 $right [expr {$low + 1}]
    paint metal2
    box values -2 $left 3.85 $right
    paint metal2
    foreach {x y} [list $middle $middle $middle [expr {$low + 0.5}] 3.35 $middle] {
        box values [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        paint via1
    }

    # ports
    set pins [list \
        EA metal2 $left $out $right [expr {$out + 1}] \
        EB metal2 $left -2 $right -1 \
        EC metal2 -2 $left -1 $right \
        VSS metal1 $size $left $out $right]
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
