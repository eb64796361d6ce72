# run from the project's root:
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/dac_array.tcl

drc off
cellname rename (UNNAMED) dac_array

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# unit and array
set width 0.6
set length 34
set rows 33
set columns 3
set pitch_x 36.2
set pitch_y 1.4

# every unit carries one M3 track of each net over its gate
set tracks {vss d0 d1 d2 d3 d4 d5 dbase idac}
set track_pitch 4.0
set track_width 0.4

# positions inside one unit, from its lower left corner
set diff_x1 1.0
set gate_x1 [expr {$diff_x1 + 0.34}]
set gate_x2 [expr {$gate_x1 + $length}]
set diff_x2 [expr {$gate_x2 + 0.34}]
set diff_y1 0.4
set diff_y2 [expr {$diff_y1 + $width}]
set first_track [expr {($gate_x1 + $gate_x2) / 2 - $track_pitch * ([llength $tracks] - 1) / 2}]

proc track_x {column net} {
    global tracks track_pitch first_track pitch_x
    return [expr {($column + 1) * $pitch_x + $first_track + $track_pitch * [lsearch -exact $tracks $net]}]
}

# common-centroid placement
# d0 takes the centre, and every other group takes cells in pairs mirrored through
# it, so a linear gradient cancels in each group. Pairs are dealt out from the
# centre outwards to the group furthest behind its share, which spreads every
# group over the whole array.
set groups {idac 2 dbase 16 d5 16 d4 8 d3 4 d2 2 d1 1}
set centre_row [expr {$rows / 2}]
set centre_column [expr {$columns / 2}]
set pairs {}
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set index [expr {$row * $columns + $column}]
        if {$index < ($rows * $columns) / 2} {
            set distance [expr {hypot(($row - $centre_row) * $pitch_y, ($column - $centre_column) * $pitch_x)}]
            lappend pairs [list $distance $row $column]
        }
    }
}
set pairs [lsort -real -index 0 $pairs]

set total [llength $pairs]
foreach {net count} $groups {set dealt($net) 0}
set drain($centre_row,$centre_column) d0
set step 0
foreach pair $pairs {
    incr step
    set best ""
    foreach {net count} $groups {
        if {$dealt($net) >= $count} continue
        set behind [expr {double($count) * $step / $total - $dealt($net)}]
        if {$best eq "" || $behind > $most} {
            set best $net
            set most $behind
        }
    }
    incr dealt($best)
    lassign $pair distance row column
    set drain($row,$column) $best
    set drain([expr {$rows - 1 - $row}],[expr {$columns - 1 - $column}]) $best
}

# unit
# Dummies are drawn exactly as active units, with gate and drain landing on the
# vss track, so the ring gives every active unit the same neighbours.
proc unit {x y drain_net gate_net column} {
    global diff_x1 diff_x2 gate_x1 gate_x2 diff_y1 diff_y2 tracks

    rect ndiff [expr {$x + $diff_x1}] [expr {$y + $diff_y1}] [expr {$x + $diff_x2}] [expr {$y + $diff_y2}]
    rect poly [expr {$x + $gate_x1}] [expr {$y + $diff_y1 - 0.18}] [expr {$x + $gate_x2}] [expr {$y + $diff_y2 + 0.38}]
    rect nfet [expr {$x + $gate_x1}] [expr {$y + $diff_y1}] [expr {$x + $gate_x2}] [expr {$y + $diff_y2}]

    # source to the tie column on the left, drain pad on the right
    rect ndc [expr {$x + $diff_x1 + 0.07}] [expr {$y + $diff_y1 + 0.07}] [expr {$x + $diff_x1 + 0.23}] [expr {$y + $diff_y2 - 0.07}]
    rect m1 [expr {$x + 0.15}] [expr {$y + $diff_y1 + 0.02}] [expr {$x + $diff_x1 + 0.28}] [expr {$y + $diff_y2 - 0.02}]
    rect ndc [expr {$x + $diff_x2 - 0.23}] [expr {$y + $diff_y1 + 0.07}] [expr {$x + $diff_x2 - 0.07}] [expr {$y + $diff_y2 - 0.07}]
    rect m1 [expr {$x + $diff_x2 - 0.30}] [expr {$y + $diff_y1 + 0.02}] [expr {$x + $diff_x2}] [expr {$y + $diff_y2 - 0.02}]

    # gate contact row along the whole length
    set gate_y1 [expr {$y + $diff_y2 + 0.15}]
    rect pc [expr {$x + $gate_x1 + 0.3}] $gate_y1 [expr {$x + $gate_x2 - 0.3}] [expr {$gate_y1 + 0.16}]
    rect m1 [expr {$x + $gate_x1 + 0.25}] [expr {$gate_y1 - 0.05}] [expr {$x + $gate_x2 - 0.25}] [expr {$gate_y1 + 0.21}]

    # drain strap and gate strap in Metal2 across every track
    set first [track_x $column [lindex $tracks 0]]
    set last [track_x $column [lindex $tracks end]]
    set drain_y [expr {($diff_y1 + $diff_y2) / 2}]
    rect v1 [expr {$x + $diff_x2 - 0.25}] [expr {$y + $drain_y - 0.1}] [expr {$x + $diff_x2 - 0.05}] [expr {$y + $drain_y + 0.1}]
    rect m2 [expr {$first - 0.3}] [expr {$y + $drain_y - 0.15}] [expr {$x + $diff_x2}] [expr {$y + $drain_y + 0.15}]
    rect v1 [expr {$x + $gate_x1 + 0.3}] [expr {$gate_y1 - 0.02}] [expr {$x + $gate_x1 + 0.5}] [expr {$gate_y1 + 0.18}]
    rect m2 [expr {$x + $gate_x1 + 0.25}] [expr {$gate_y1 - 0.07}] [expr {$last + 0.3}] [expr {$gate_y1 + 0.23}]

    set xd [track_x $column $drain_net]
    rect v2 [expr {$xd - 0.1}] [expr {$y + $drain_y - 0.1}] [expr {$xd + 0.1}] [expr {$y + $drain_y + 0.1}]
    set xg [track_x $column $gate_net]
    rect v2 [expr {$xg - 0.1}] [expr {$gate_y1 - 0.02}] [expr {$xg + 0.1}] [expr {$gate_y1 + 0.18}]
}

# units with their dummy ring
set all_rows [expr {$rows + 2}]
set all_columns [expr {$columns + 2}]
for {set row 0} {$row < $all_rows} {incr row} {
    for {set column 0} {$column < $all_columns} {incr column} {
        set active_row [expr {$row - 1}]
        set active_column [expr {$column - 1}]
        if {[info exists drain($active_row,$active_column)]} {
            unit [expr {$column * $pitch_x}] [expr {$row * $pitch_y}] $drain($active_row,$active_column) idac $active_column
        } else {
            unit [expr {$column * $pitch_x}] [expr {$row * $pitch_y}] vss vss $active_column
        }
    }
}

# substrate ties
# A tie column stands at the source end of every unit column and one more closes
# the right side. A tie row runs below and above the array, so every n+ area is
# within 1 um of a tie.
set array_x2 [expr {$all_columns * $pitch_x}]
set array_y2 [expr {$all_rows * $pitch_y}]
set tie_y1 -0.6
set tie_y2 [expr {$array_y2 + 0.6}]
for {set column 0} {$column <= $all_columns} {incr column} {
    set x [expr {$column * $pitch_x}]
    rect psd [expr {$x + 0.1}] $tie_y1 [expr {$x + 0.5}] $tie_y2
    rect psc [expr {$x + 0.22}] [expr {$tie_y1 + 0.12}] [expr {$x + 0.38}] [expr {$tie_y2 - 0.12}]
    rect m1 [expr {$x + 0.15}] $tie_y1 [expr {$x + 0.45}] $tie_y2
}
foreach y [list $tie_y1 [expr {$tie_y2 - 0.4}]] {
    rect psd 0.1 $y [expr {$array_x2 + 0.5}] [expr {$y + 0.4}]
    rect psc 0.22 [expr {$y + 0.12}] [expr {$array_x2 + 0.38}] [expr {$y + 0.28}]
    rect m1 0.15 [expr {$y + 0.05}] [expr {$array_x2 + 0.45}] [expr {$y + 0.35}]
}

# tracks, and the buses above the array that join them and carry the ports
set bus_pitch 0.8
set bus_width 0.36
set bus_y1 [expr {$tie_y2 + 1.0}]
set bus_x1 -1.0
set bus_x2 [expr {$array_x2 + 1.5}]
set track_y1 [expr {$tie_y1 + 0.4}]
set track_y2 [expr {$bus_y1 + $bus_pitch * [llength $tracks]}]
for {set column 0} {$column < $all_columns} {incr column} {
    foreach net $tracks {
        set xt [track_x [expr {$column - 1}] $net]
        rect m3 [expr {$xt - $track_width / 2}] $track_y1 [expr {$xt + $track_width / 2}] $track_y2
    }
}
set bus_index 0
foreach net $tracks {
    set y [expr {$bus_y1 + $bus_pitch * $bus_index + 0.2}]
    rect m2 $bus_x1 $y $bus_x2 [expr {$y + $bus_width}]
    for {set column 0} {$column < $all_columns} {incr column} {
        set xt [track_x [expr {$column - 1}] $net]
        rect v2 [expr {$xt - 0.1}] [expr {$y + 0.08}] [expr {$xt + 0.1}] [expr {$y + 0.28}]
    }
    box [format %.3fum [expr {$bus_x1 + 0.05}]] [format %.3fum [expr {$y + 0.08}]] [format %.3fum [expr {$bus_x1 + 0.3}]] [format %.3fum [expr {$y + 0.28}]]
    label $net c metal2
    port make
    incr bus_index
}

# the tie columns meet the vss bus at both ends of the array
set y [expr {$bus_y1 + 0.2}]
foreach x [list 0 $array_x2] {
    rect m1 [expr {$x + 0.15}] $tie_y2 [expr {$x + 0.45}] [expr {$y + $bus_width}]
    rect v1 [expr {$x + 0.2}] [expr {$y + 0.08}] [expr {$x + 0.4}] [expr {$y + 0.28}]
}

select top cell
gds write build/gds/dac_array.gds
quit -noprompt
