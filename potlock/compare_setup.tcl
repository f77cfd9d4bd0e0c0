# netgen setup for potlock.compare: every instance counted, sizes within 1 %
permute default
property default

# no parallel merging, so that a missing dummy or an extra unit is a difference
property parallel none

set cells1 [cells list -all -circuit1]
set cells2 [cells list -all -circuit2]
foreach device {sg13_lv_nmos sg13_lv_pmos} {
    foreach circuit {1 2} {
        if {[lsearch [set cells$circuit] $device] >= 0} {
            permute "-circuit$circuit $device" 1 3
            property "-circuit$circuit $device" tolerance {w 0.01} {l 0.01}
            property "-circuit$circuit $device" delete ng as ad pd ps
        }
    }
}
