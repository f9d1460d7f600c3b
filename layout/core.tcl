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
