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
foreach cell $cells {
    load $cell -silent
    draw_$cell
    select top cell
    save $cell
    writeall force $cell {*}[lsearch -all -inline -not [cellname list children $cell] sky130_fd_pr__rf_*]
}
quit -noprompt
