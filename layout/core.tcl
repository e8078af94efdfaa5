# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl
# writes build/layout/core.gds and core.mag

# device sizes as in the schematic
# transistors: model, finger width, length, fingers, copies; mim: w, l, copies; res_high_po: l
array set size {
    M3a {nfet_01v8_lvt 5 0.25 40 1}
    M3b {nfet_01v8_lvt 5 0.25 40 1}
    CSA {34.4 34.4 1}
    CSB {34.4 34.4 1}
    RA {6}
    RB {6}
    CA0 {7 7 1}
    CA1 {9.85 9.85 1}
    CA2 {14 14 1}
    CB0 {7 7 1}
    CB1 {9.85 9.85 1}
    CB2 {14 14 1}
    TA0 {nfet_01v8 3 0.15 1 1}
    TA1 {nfet_01v8 5 0.15 1 1}
    TA2 {nfet_01v8 5 0.15 2 1}
    TB0 {nfet_01v8 3 0.15 1 1}
    TB1 {nfet_01v8 5 0.15 1 1}
    TB2 {nfet_01v8 5 0.15 2 1}
    M1 {nfet_01v8_lvt 5 0.15 40 1}
    M2 {nfet_01v8_lvt 5 0.15 40 1}
    C1 {35 35 2}
    C2 {35 35 2}
    R1 {14}
    R2 {14}
    dummy {nfet_01v8_lvt 5 0.15 2 1}
    M0t {nfet_01v8 3.5 0.5 231 1}
    M1t {nfet_01v8 3.5 0.5 55 1}
    M2t {nfet_01v8 3.5 0.5 110 1}
    S0 {nfet_01v8 5 0.15 20 1}
    S1 {nfet_01v8 5 0.15 5 1}
    S2 {nfet_01v8 5 0.15 10 1}
    T1 {nfet_01v8 5 0.15 12 1}
    T2 {nfet_01v8 5 0.15 20 1}
    C0t {34 34 1}
    C1t {23.85 23.85 1}
    C2t {33.75 33.75 1}
    Cfix1 {19.4 19.4 1}
    Cfix2 {19.4 19.4 1}
    Cp0 {10.2 10.2 1}
    Cp1 {10.2 10.2 2}
    Cp2 {10.2 10.2 4}
    Cp3 {10.2 10.2 8}
    Cn0 {10.2 10.2 1}
    Cn1 {10.2 10.2 2}
    Cn2 {10.2 10.2 4}
    Cn3 {10.2 10.2 8}
    Msw0 {nfet_01v8 4 0.15 10 1}
    Msw1 {nfet_01v8 4 0.15 10 2}
    Msw2 {nfet_01v8 4 0.15 10 4}
    Msw3 {nfet_01v8 4 0.15 10 8}
    Rp {21}
    Rn {21}
    Mup {pfet_01v8 1 0.15 1 1}
    Mdn {nfet_01v8 1 0.15 1 1}
    Cct {27.9 27.9 2}
    Ccm {6.6 6.6 1}
    Mvt {pfet_01v8 4.4 0.5 15 4}
    Mvm {pfet_01v8 1.65 0.5 1 1}
    Rgt {7.6}
    Rgm {52}
}

# placement, top to bottom, left column then right column of each section
# mos SIDE DEVICE {d g s b} ?half? ?s?: one row; half takes half the fingers; s puts the source strap on top
# array SIDE DEVICE {d g s b} FINGERS UNITS: the fingers cut into units of FINGERS, UNITS to a row
# mim SIDE DEVICE {top bottom} ?low|high?: one row of copies; low and high widen the bottom plate's exit
# res SIDE DEVICE {a b} DEVICE {a b} ...: side by side, each stepped down clear of the others' exits
set sections {
    pa {
        {mos L M3a {pa_d ga ct vss}}
    } {
        {mos R M3b {pa_d gb ct vss}}
    }
    divider {
        {mim L CSA {tp ga}}
        {res L RA {ga vgpa}}
        {mim L CA2 {ga na2}}
        {mos L TA2 {na2 div2 vss vss}}
        {mim L CA1 {ga na1}}
        {mos L TA1 {na1 div1 vss vss}}
        {mim L CA0 {ga na0}}
        {mos L TA0 {na0 div0 vss vss}}
    } {
        {mim R CSB {tn gb}}
        {res R RB {gb vgpa}}
        {mim R CB2 {gb nb2}}
        {mos R TB2 {nb2 div2 vss vss}}
        {mim R CB1 {gb nb1}}
        {mos R TB1 {nb1 div1 vss vss}}
        {mim R CB0 {gb nb0}}
        {mos R TB0 {nb0 div0 vss vss}}
    }
    bank {
        {mim L Cfix1 {tp tn} low}
        {mim L Cp3 {tp plate_p3}}
        {mim L Cp2 {tp plate_p2}}
        {mim L Cp1 {tp plate_p1}}
        {mim L Cp0 {tp plate_p0}}
        {mos L Msw3 {plate_p3 bank3 plate_n3 vss}}
        {mos L Msw1 {plate_p1 bank1 plate_n1 vss}}
    } {
        {mim R Cfix2 {tn tp} high}
        {mim R Cn3 {tn plate_n3}}
        {mim R Cn2 {tn plate_n2}}
        {mim R Cn1 {tn plate_n1}}
        {mim R Cn0 {tn plate_n0}}
        {mos R Msw2 {plate_p2 bank2 plate_n2 vss}}
        {mos R Msw0 {plate_p0 bank0 plate_n0 vss}}
    }
    bankbias {
        {res L Rp {bias0 plate_p0} Rp {bias1 plate_p1} Rp {bias2 plate_p2} Rp {bias3 plate_p3}}
        {mos L Mup {bias0 bank0 vdd vdd}}
        {mos L Mdn {bias0 bank0 vss vss}}
        {mos L Mup {bias1 bank1 vdd vdd}}
        {mos L Mdn {bias1 bank1 vss vss}}
    } {
        {res R Rn {bias0 plate_n0} Rn {bias1 plate_n1} Rn {bias2 plate_n2} Rn {bias3 plate_n3}}
        {mos R Mup {bias2 bank2 vdd vdd}}
        {mos R Mdn {bias2 bank2 vss vss}}
        {mos R Mup {bias3 bank3 vdd vdd}}
        {mos R Mdn {bias3 bank3 vss vss}}
    }
    varactors {
        {mim L Cct {tp tune_gate_p}}
        {mos L Mvt {vtune tune_gate_p vtune vdd}}
        {mim L Ccm {tp mod_gate_p}}
        {mos L Mvm {vmod mod_gate_p vmod vdd}}
        {res L Rgt {vss tune_gate_p} Rgm {vss mod_gate_p}}
    } {
        {mim R Cct {tn tune_gate_n}}
        {mos R Mvt {vtune tune_gate_n vtune vdd}}
        {mim R Ccm {tn mod_gate_n}}
        {mos R Mvm {vmod mod_gate_n vmod vdd}}
        {res R Rgt {vss tune_gate_n} Rgm {vss mod_gate_n}}
    }
    pair {
        {mos L dummy {vss vss vss vss}}
        {mos L M1 {tp g1 tail vss} half}
        {mos L M2 {tn g2 tail vss} half}
        {mos L dummy {vss vss vss vss}}
        {mim L C2 {tp g2}}
        {res L R2 {vg g2}}
    } {
        {mos R dummy {vss vss vss vss}}
        {mos R M2 {tn g2 tail vss} half}
        {mos R M1 {tp g1 tail vss} half s}
        {mos R dummy {vss vss vss vss}}
        {mim R C1 {tn g1}}
        {res R R1 {vg g1}}
    }
    tail {
        {mos L S0 {tail en d0 vss}}
        {array L M0t {d0 nb vss vss} 11 6}
        {mim L C0t {tail vss}}
    } {
        {mos R S1 {tail pwr0 d1 vss}}
        {mos R S2 {tail pwr1 d2 vss}}
        {array R M1t {d1 nb vss vss} 11 6}
        {array R M2t {d2 nb vss vss} 11 6}
        {mos R T1 {n1 pwr0 vss vss}}
        {mos R T2 {n2 pwr1 vss vss}}
        {mim R C1t {tail n1}}
        {mim R C2t {tail n2}}
    }
}

# rows in the drawing procedures' own terms, with a unique name for each
proc expand {row} {
    global size serial
    set kind [lindex $row 0]
    set side [lindex $row 1]
    set name [lindex $row 2]
    set unique ${name}_[incr serial($name)]_
    switch $kind {
        mos {
            lassign $size($name) model fw l nf copies
            set nets [lindex $row 3]
            set options [lrange $row 4 end]
            if {"half" in $options} { set nf [expr {$nf / 2}] }
            set top [expr {"s" in $options ? "s" : "d"}]
            return [list [list mos $side $unique $model $fw $l $nf $copies $nets $top]]
        }
        array {
            lassign $size($name) model fw l nf copies
            lassign [lrange $row 3 5] nets unit per_row
            set rows {}
            set units {}
            for {set left $nf} {$left > 0} {incr left -$unit} { lappend units [expr {min($unit, $left)}] }
            while {[llength $units] > 0} {
                set group [lrange $units 0 [expr {$per_row - 1}]]
                set units [lrange $units $per_row end]
                set full [lsearch -all -exact $group $unit]
                if {[llength $full] > 0} {
                    lappend rows [list mos $side ${unique}[llength $rows] $model $fw $l $unit [llength $full] $nets d]
                }
                foreach part [lsearch -all -inline -not -exact $group $unit] {
                    lappend rows [list mos $side ${unique}[llength $rows] $model $fw $l $part 1 $nets d]
                }
            }
            return $rows
        }
        mim {
            lassign $size($name) w l copies
            set where [expr {[llength $row] > 4 ? [lindex $row 4] : "near"}]
            return [list [list mim $side $unique $w $l $copies [lindex $row 3] $where]]
        }
        res {
            set list {}
            foreach {device nets} [lrange $row 2 end] { lappend list [list [lindex $size($device) 0] {*}$nets] }
            return [list [list res $side $unique $list]]
        }
    }
}

set expanded {}
foreach {section left right} $sections {
    set rows {}
    foreach row [concat $left $right] { lappend rows {*}[expand $row] }
    lappend expanded $section $rows
}

# ports in the schematic's order; the first four leave on met5 at the top
set ports {tp tn ct pa_d tail vg vgpa nb en pwr0 pwr1 bank0 bank1 bank2 bank3 div0 div1 div2 vtune vmod vdd vss}
set trunks {tp ct pa_d tn}

# track widths in um, 0.5 unless listed
array set track_width {
    vss 2 vdd 1.5 tail 3 d0 1 d1 1 d2 1 g1 1 g2 1 ga 1 gb 1
    plate_p0 1 plate_p1 1 plate_p2 1 plate_p3 1 plate_n0 1 plate_n1 1 plate_n2 1 plate_n3 1
    tune_gate_p 1 tune_gate_n 1
}

# tank and pa nets on met5, widths in um
array set trunk_width {tp 10 ct 6 pa_d 6 tn 10}

# spacings in um
set row_gap 1.5
set unit_gap 2.2
set cap_gap 1.5
set res_gap 1.0
set res_step 0.8
set track_space 0.6
set zone_gap 3.0
set edge 3.5

proc u {x} { return [expr {int(round($x * 200.0))}] }

# metal grown around each via, so that every cut keeps its enclosure on all sides
array set via_metals {via1 {metal1 6 metal2 6} via2 {metal2 9 metal3 17} via3 {metal3 13 metal4 13}}

proc paint_rect {layer x1 y1 x2 y2 {net ""}} {
    global painted via_metals
    set a [expr {min($x1, $x2)}]; set b [expr {min($y1, $y2)}]
    set c [expr {max($x1, $x2)}]; set d [expr {max($y1, $y2)}]
    box values $a $b $c $d
    paint $layer
    if {$net ne ""} { lappend painted [list $layer $a $b $c $d $net] }
    if {[info exists via_metals($layer)]} {
        foreach {metal grow} $via_metals($layer) {
            paint_rect $metal [expr {$a - $grow}] [expr {$b - $grow}] [expr {$c + $grow}] [expr {$d + $grow}] $net
        }
    }
}

# geometry of a generated cell, read back from its own file
proc cell_layers {def} {
    set result [dict create]
    set file [open $def.mag]
    set layer ""
    foreach line [split [read $file] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend result $layer [list $a $b $c $d]
        }
        if {[regexp {FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict set result fixed [list $a $b $c $d]
        }
    }
    close $file
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    dict for {layer rects} $result {
        if {$layer eq "fixed"} continue
        foreach r $rects {
            lassign $r a b c d
            set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
            set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
        }
    }
    dict set result extent [list [expr {int($x1)}] [expr {int($y1)}] [expr {int($x2)}] [expr {int($y2)}]]
    return $result
}

# one cell for each parameter set
proc make_cell {kind params} {
    global cells
    set key "$kind $params"
    if {[info exists cells($key)]} { return $cells($key) }
    set p [sky130::${kind}_defaults]
    foreach {k v} $params { dict set p $k $v }
    box values 0 0 0 0
    magic::gencell sky130::$kind scratch {*}$p
    set def [instance list celldef scratch]
    select cell scratch
    delete
    select clear
    writeall force $def
    set cells($key) [list $def [cell_layers $def]]
    return $cells($key)
}

# place so that the extent's lower left lands on x y; returns the map from cell to layout x
proc place {cell name x y flip} {
    lassign $cell def geo
    lassign [dict get $geo fixed] fx1 fy1
    lassign [dict get $geo extent] ex1 ey1 ex2 ey2
    set ox [expr {$x - $ex1}]
    set oy [expr {$y - $ey1}]
    box values [expr {$ox + $fx1}] [expr {$oy + $fy1}] [expr {$ox + $fx1}] [expr {$oy + $fy1}]
    getcell $def
    identify $name
    if {$flip} {
        select cell $name
        sideways
    }
    select clear
    set sum [expr {2 * $x + $ex2 - $ex1}]
    return [list $ox $oy $flip $sum]
}

proc map_x {map cx} {
    lassign $map ox oy flip sum
    set x [expr {$cx + $ox}]
    if {$flip} { set x [expr {$sum - $x}] }
    return $x
}

proc map_y {map cy} { return [expr {$cy + [lindex $map 1]}] }

proc rect_center {r} {
    lassign $r a b c d
    return [list [expr {($a + $c) / 2}] [expr {($b + $d) / 2}]]
}

# exits are horizontal wires from a device toward the channel
proc add_exit {side layer net x y1 y2} {
    global exits
    lappend exits [list $side $layer $net $x $y1 $y2]
}

proc mos_row {side name model fw l nf units nets top} {
    global cursor unit_gap row_gap xl xr
    lassign $nets d g s b
    set params [list w $fw l $l nf $nf]
    lappend params viagr 100

    # drain and source met1 cover opposite halves of the fingers, each at its own strap's end,
    # because full strips face each other: 85 fF from the pa's drain to its source cost two
    # points of efficiency, against 45 fF with split strips
    if {$fw >= 3} {
        if {$top eq "s"} { lappend params viasrc +45 viadrn -45 } else { lappend params viadrn +45 viasrc -45 }
    }
    set cell [make_cell sky130_fd_pr__$model $params]
    set geo [lindex $cell 1]
    lassign [dict get $geo extent] ex1 ey1 ex2 ey2
    set width [expr {$ex2 - $ex1}]
    set height [expr {$ey2 - $ey1}]
    set y [expr {$cursor($side) - $height}]
    set contacts [expr {[dict exists $geo ndiffc] ? [dict get $geo ndiffc] : [dict get $geo pdiffc]}]
    set rings [expr {[dict exists $geo psubdiffcont] ? [dict get $geo psubdiffcont] : [dict get $geo nsubdiffcont]}]
    set strips [lsort -integer -index 0 [lmap r $contacts { lindex [rect_center $r] 0 }]]
    lassign [lindex $contacts 0] - dy1 - dy2
    set gates_top {}
    set gates_bottom {}
    foreach r [dict get $geo polycont] {
        if {[lindex [rect_center $r] 1] > 0} { lappend gates_top $r } else { lappend gates_bottom $r }
    }
    set yt [lindex [rect_center [lindex $gates_top 0]] 1]
    set yb [lindex [rect_center [lindex $gates_bottom 0]] 1]
    set ring_left 1e9
    set ring_right -1e9
    foreach r $rings {
        lassign $r a - c -
        set ring_left [expr {min($ring_left, $a)}]
        set ring_right [expr {max($ring_right, $c)}]
    }
    set ring_left [expr {int($ring_left)}]
    set ring_right [expr {int($ring_right)}]
    set ring_top [tcl::mathfunc::max {*}[lmap r $rings { lindex $r 3 }]]
    set bar [expr {min([u 2.0], ($dy2 - $dy1 - [u 0.2]) / 2)}]
    if {$top eq "s"} { set upper $s; set lower $d } else { set upper $d; set lower $s }

    # connector sits outside the ring on the far side, body strap on the near side
    set far_out [expr {$ring_left - [u 0.75]}]
    set far_in [expr {$ring_left - [u 0.45]}]

    set ends {}
    for {set k 0} {$k < $units} {incr k} {
        if {$side eq "L"} {
            set x [expr {$xl - [u 1.0] - $width - $k * ($width + [u $unit_gap])}]
        } else {
            set x [expr {$xr + [u 1.0] + $k * ($width + [u $unit_gap])}]
        }
        set map [place $cell ${name}_$k $x $y [expr {$side eq "R"}]]

        # source and drain straps
        set i 0
        foreach cx $strips {
            set px [map_x $map $cx]
            set net [expr {$i % 2 == 0 ? $s : $d}]
            if {$net eq $upper} {
                paint_rect via1 [expr {$px - 26}] [map_y $map [expr {$dy2 - $bar}]] [expr {$px + 26}] [map_y $map $dy2] $upper
            }
            if {$net eq $lower} {
                paint_rect via1 [expr {$px - 26}] [map_y $map $dy1] [expr {$px + 26}] [map_y $map [expr {$dy1 + $bar}]] $lower
            }
            lappend ends [expr {$px - 26}] [expr {$px + 26}]
            incr i
        }

        # gate rows joined on the far side; the top row also climbs to met2 at every contact,
        # because a varactor's or the pa's signal current flows through its gate
        foreach row [list $gates_top $gates_bottom] {
            set c -1e9
            foreach r $row {
                set c [expr {max($c, [lindex $r 2])}]
                set gy [lindex [rect_center $r] 1]
            }
            set reach [expr {$gy > 0 ? 48 : 23}]
            paint_rect metal1 [map_x $map $far_out] [map_y $map [expr {$gy - 23}]] [map_x $map [expr {int($c) + 12}]] [map_y $map [expr {$gy + $reach}]]
        }
        foreach r $gates_top {
            set px [map_x $map [lindex [rect_center $r] 0]]
            paint_rect via1 [expr {$px - 26}] [map_y $map [expr {$yt - 10}]] [expr {$px + 26}] [map_y $map [expr {$yt + 42}]] $g
        }
        paint_rect metal1 [map_x $map $far_out] [map_y $map [expr {$yb - 23}]] [map_x $map $far_in] [map_y $map [expr {$yt + 48}]]
        paint_rect via1 [map_x $map $far_out] [map_y $map [expr {$yt - 10}]] [map_x $map $far_in] [map_y $map [expr {$yt + 50}]] $g
        lappend ends [map_x $map $far_out] [map_x $map $far_in]

        # body
        set ring_x [map_x $map [expr {$ring_right - 17}]]
        paint_rect via1 [expr {$ring_x - 26}] [map_y $map [expr {$yb - 30}]] [expr {$ring_x + 26}] [map_y $map [expr {$yb + 30}]] $b
        lappend ends [expr {$ring_x - 26}] [expr {$ring_x + 26}]
    }
    set x_far [expr {$side eq "L" ? [tcl::mathfunc::min {*}$ends] : [tcl::mathfunc::max {*}$ends]}]
    add_exit $side metal2 $upper $x_far [map_y $map [expr {$dy2 - $bar}]] [map_y $map $dy2]
    add_exit $side metal2 $lower $x_far [map_y $map $dy1] [map_y $map [expr {$dy1 + $bar}]]
    add_exit $side metal2 $g $x_far [map_y $map [expr {$yt - 16}]] [map_y $map [expr {$ring_top + 60}]]
    add_exit $side metal2 $b $x_far [map_y $map [expr {$yb - 30}]] [map_y $map [expr {$yb + 30}]]
    set cursor($side) [expr {$y - [u $row_gap]}]
}

proc mim_row {side name w l count nets where} {
    global cursor cap_gap row_gap xl xr trunks
    lassign $nets top bottom
    set cell [make_cell sky130_fd_pr__cap_mim_m3_1 [list w $w l $l wmax 45 lmax 45]]
    set geo [lindex $cell 1]
    lassign [dict get $geo extent] ex1 ey1 ex2 ey2
    set width [expr {$ex2 - $ex1}]
    set height [expr {$ey2 - $ey1}]
    set y [expr {$cursor($side) - $height}]
    lassign [lindex [dict get $geo mimcapcontact] 0] t1 t2 t3 t4
    lassign [lindex [dict get $geo via3] 0] v1 v2 v3 v4

    # a tank plate takes a 3 um met5 band across its middle with via4 over the whole band;
    # any other top plate takes a 2 um band near its upper edge, down to its track.
    # the bottom plate leaves on a 1 um met4 exit near the bottom, or on 3 um near the
    # bottom (low) or top (high) where the exit crosses the channel to the other trunk
    if {$top in $trunks} {
        set band1 [expr {($t2 + $t4) / 2 - [u 1.5]}]
        set band2 [expr {($t2 + $t4) / 2 + [u 1.5]}]
    } else {
        set band1 [expr {$t4 - [u 2.5]}]
        set band2 [expr {$t4 - [u 0.5]}]
    }
    switch $where {
        low { set exit1 [expr {$v2 + [u 0.3]}]; set exit2 [expr {$v2 + [u 3.3]}] }
        high { set exit1 [expr {$v4 - [u 3.3]}]; set exit2 [expr {$v4 - [u 0.3]}] }
        default { set exit1 [expr {$v2 + [u 0.3]}]; set exit2 [expr {$v2 + [u 1.3]}] }
    }
    set plate_x1 {}
    set plate_x2 {}
    set xs {}
    for {set k 0} {$k < $count} {incr k} {
        if {$side eq "L"} {
            set x [expr {$xl - [u 1.0] - $width - $k * ($width + [u $cap_gap])}]
        } else {
            set x [expr {$xr + [u 1.0] + $k * ($width + [u $cap_gap])}]
        }
        set map [place $cell ${name}_$k $x $y [expr {$side eq "R"}]]
        set cx [map_x $map [expr {($t1 + $t3) / 2}]]
        if {$top in $trunks} {
            set a [map_x $map [expr {$t1 + [u 0.5]}]]
            set c [map_x $map [expr {$t3 - [u 0.5]}]]
            paint_rect via4 $a [map_y $map [expr {$band1 + [u 0.2]}]] $c [map_y $map [expr {$band2 - [u 0.2]}]] $top
            lappend xs $a $c
        } else {
            paint_rect via4 [expr {$cx - [u 0.8]}] [map_y $map [expr {$band1 + [u 0.2]}]] [expr {$cx + [u 0.8]}] [map_y $map [expr {$band2 - [u 0.2]}]] $top
            lappend xs [expr {$cx - [u 0.8]}] [expr {$cx + [u 0.8]}]
        }
        if {$k == 0} {
            set strip [map_x $map [expr {($v1 + $v3) / 2}]]
        }
        lappend plate_x1 $x
        lappend plate_x2 [expr {$x + $width}]
    }

    # bottom plates joined on met3
    if {$count > 1} {
        paint_rect metal3 [tcl::mathfunc::min {*}$plate_x1] $y [tcl::mathfunc::max {*}$plate_x2] [expr {$y + $height}] $bottom
    }
    set x_far [expr {$side eq "L" ? [tcl::mathfunc::min {*}$xs] - [u 0.4] : [tcl::mathfunc::max {*}$xs] + [u 0.4]}]
    add_exit $side metal5 $top $x_far [map_y $map $band1] [map_y $map $band2]
    set x_strip [expr {$side eq "L" ? $strip - [u 0.2] : $strip + [u 0.2]}]
    add_exit $side metal4 $bottom $x_strip [map_y $map $exit1] [map_y $map $exit2]
    set cursor($side) [expr {$y - [u $row_gap]}]
}

proc res_row {side name list} {
    global cursor res_gap res_step row_gap xl xr
    set taken {}
    set lowest $cursor($side)
    set x [expr {$side eq "L" ? $xl - [u 1.0] : $xr + [u 1.0]}]
    set k 0
    foreach item $list {
        lassign $item l a b
        set cell [make_cell sky130_fd_pr__res_high_po_0p35 [list l $l]]
        set geo [lindex $cell 1]
        lassign [dict get $geo extent] ex1 ey1 ex2 ey2
        set width [expr {$ex2 - $ex1}]
        set height [expr {$ey2 - $ey1}]
        set ya 0; set yb 0
        foreach r [dict get $geo metal1] {
            set cy [lindex [rect_center $r] 1]
            if {$cy > $ya} { set ya $cy }
            if {$cy < $yb} { set yb $cy }
        }
        set ya [expr {$ya - [u 0.6]}]
        set yb [expr {$yb + [u 0.6]}]

        # step down until both ends clear every exit already taken
        set drop 0
        while 1 {
            set y [expr {$cursor($side) - $height - $drop}]
            set clear 1
            foreach t $taken {
                foreach e [list [expr {$y - $ey1 + $ya}] [expr {$y - $ey1 + $yb}]] {
                    if {abs($e - $t) < [u $res_step]} { set clear 0 }
                }
            }
            if {$clear} break
            incr drop [u $res_step]
        }
        if {$side eq "L"} { set x [expr {$x - $width}] }
        set map [place $cell ${name}_$k $x $y 0]
        set px [map_x $map 0]
        foreach cy [list $ya $yb] net [list $a $b] {
            set py [map_y $map $cy]
            paint_rect via1 [expr {$px - 26}] [expr {$py - 30}] [expr {$px + 26}] [expr {$py + 30}] $net
            add_exit $side metal2 $net [expr {$side eq "L" ? $px - 26 : $px + 26}] [expr {$py - 30}] [expr {$py + 30}]
            lappend taken $py
        }
        set lowest [expr {min($lowest, $y)}]
        if {$side eq "L"} { set x [expr {$x - [u $res_gap]}] } else { set x [expr {$x + $width + [u $res_gap]}] }
        incr k
    }
    set cursor($side) [expr {$lowest - [u $row_gap]}]
}

# build

drc off
snap internal
file delete -force build/layout
file mkdir build/layout
cd build/layout
load core -silent
set painted {}
set exits {}

# nets of each side, for the channel's tracks
foreach side {L R} { set side_nets($side) {} }
foreach {section rows} $expanded {
    foreach row $rows {
        set kind [lindex $row 0]
        set side [lindex $row 1]
        switch $kind {
            mos { set nets [lindex $row 8] }
            mim { set nets [lindex $row 6] }
            res { set nets [concat {*}[lmap r [lindex $row 3] { lrange $r 1 2 }]] }
        }
        foreach net $nets {
            if {$net ni $trunks && $net ni $side_nets($side)} { lappend side_nets($side) $net }
        }
    }
}

# channel: left tracks, met5 zones, right tracks
proc width_of {net} {
    global track_width
    if {[info exists track_width($net)]} { return $track_width($net) }
    return 0.5
}
set xl 0
set x [u $edge]
foreach net $side_nets(L) {
    set w [u [width_of $net]]
    set track(L,$net) [list $x [expr {$x + $w}]]
    set x [expr {$x + $w + [u $track_space]}]
}
foreach net $trunks {
    set x [expr {$x + [u $zone_gap]}]
    set w [u $trunk_width($net)]
    set zone($net) [list $x [expr {$x + $w}]]
    set x [expr {$x + $w}]
}
set x [expr {$x + [u $zone_gap]}]
foreach net [lreverse $side_nets(R)] {
    set w [u [width_of $net]]
    set track(R,$net) [list $x [expr {$x + $w}]]
    set x [expr {$x + $w + [u $track_space]}]
}
set xr [expr {$x - [u $track_space] + [u $edge]}]

# rows, section by section, then joiners below each section
set cursor(L) 0
set cursor(R) 0
set joined {}
set joiners {}
foreach {section rows} $expanded {
    foreach row $rows {
        switch [lindex $row 0] {
            mos { mos_row {*}[lrange $row 1 end] }
            mim { mim_row {*}[lrange $row 1 end] }
            res { res_row {*}[lrange $row 1 end] }
        }
    }
    set y [expr {min($cursor(L), $cursor(R))}]
    foreach net $side_nets(L) {
        if {$net in $joined || $net ni $side_nets(R)} continue
        set sides {}
        foreach e $exits {
            if {[lindex $e 2] eq $net && [lindex $e 0] ni $sides} { lappend sides [lindex $e 0] }
        }
        if {[llength $sides] < 2} continue
        set h [expr {max([u 0.5], [u [width_of $net]])}]
        set y [expr {$y - [u 0.6]}]
        lappend joiners [list $net [expr {$y - $h}] $y]
        lappend joined $net
        set y [expr {$y - $h}]
    }
    set y [expr {$y - [u 2.0]}]
    set cursor(L) $y
    set cursor(R) $y
}
set bottom [expr {$y - [u 2.0]}]

# exits to tracks and trunks; a transistor's tank net climbs to met4 at the column's edge
foreach name [array names track] { set span($name) {} }
foreach net $trunks { set trunk_low($net) 1e9; set trunk_high($net) -1e9 }
foreach e $exits {
    lassign $e side layer net x y1 y2
    if {$net in $trunks} {
        lassign $zone($net) z1 z2
        set end [expr {$side eq "L" ? $z2 - [u 0.5] : $z1 + [u 0.5]}]
        if {$layer eq "metal2"} {
            set sx [expr {$side eq "L" ? $xl + [u 1.3] : $xr - [u 1.3]}]
            set sx1 [expr {$sx - [u 0.6]}]
            set sx2 [expr {$sx + [u 0.6]}]
            paint_rect metal2 $x $y1 [expr {$side eq "L" ? $sx2 : $sx1}] $y2 $net
            paint_rect via2 $sx1 $y1 $sx2 $y2 $net
            paint_rect via3 $sx1 $y1 $sx2 $y2 $net
            set layer metal4
            set x [expr {$side eq "L" ? $sx1 : $sx2}]
        }
        if {$layer eq "metal5"} { set end [expr {$side eq "L" ? $z1 + [u 1] : $z2 - [u 1]}] }
        paint_rect $layer $x $y1 $end $y2 $net
        if {$layer eq "metal4"} {
            set cy [expr {($y1 + $y2) / 2}]
            set h [expr {max(($y2 - $y1) / 2, [u 0.8])}]
            paint_rect via4 [expr {$z1 + [u 0.5]}] [expr {$cy - $h}] [expr {$z2 - [u 0.5]}] [expr {$cy + $h}] $net
        }
        set trunk_low($net) [expr {min($trunk_low($net), $y1 - [u 1])}]
        set trunk_high($net) [expr {max($trunk_high($net), $y2 + [u 1])}]
        continue
    }
    lassign $track($side,$net) t1 t2
    set end [expr {$side eq "L" ? $t2 : $t1}]
    paint_rect $layer $x $y1 $end $y2 $net
    switch $layer {
        metal2 { paint_rect via2 $t1 $y1 $t2 $y2 $net }
        metal4 { paint_rect via3 $t1 $y1 $t2 $y2 $net }
        metal5 {
            set cx [expr {($t1 + $t2) / 2}]
            set cy [expr {($y1 + $y2) / 2}]
            paint_rect via4 [expr {$cx - [u 0.8]}] [expr {$cy - [u 0.8]}] [expr {$cx + [u 0.8]}] [expr {$cy + [u 0.8]}] $net
            paint_rect via3 $t1 [expr {$cy - [u 0.25]}] $t2 [expr {$cy + [u 0.25]}] $net
        }
    }
    lappend span($side,$net) $y1 $y2
}

# joiners on met4 between the two tracks of a net
foreach j $joiners {
    lassign $j net y1 y2
    lassign $track(L,$net) a1 a2
    lassign $track(R,$net) b1 b2
    paint_rect metal4 $a1 $y1 $b2 $y2 $net
    paint_rect via3 $a1 $y1 $a2 $y2 $net
    paint_rect via3 $b1 $y1 $b2 $y2 $net
    lappend span(L,$net) $y1 $y2
    lappend span(R,$net) $y1 $y2
}

# ports at the bottom edge
foreach net $ports {
    if {$net in $trunks} continue
    set side [expr {[info exists track(L,$net)] ? "L" : "R"}]
    lappend span($side,$net) $bottom
}

# tracks
foreach name [array names track] {
    if {[llength $span($name)] == 0} continue
    lassign $track($name) t1 t2
    set net [lindex [split $name ,] 1]
    paint_rect metal3 $t1 [expr {[tcl::mathfunc::min {*}$span($name)] - [u 0.2]}] $t2 [expr {[tcl::mathfunc::max {*}$span($name)] + [u 0.2]}] $net
}

# met5 trunks up to the top edge
set top [u $edge]
foreach net $trunks {
    lassign $zone($net) z1 z2
    paint_rect metal5 $z1 $trunk_low($net) $z2 $top $net
}

# port labels on the edges
set index 1
foreach net $ports {
    if {$net in $trunks} {
        lassign $zone($net) z1 z2
        box values $z1 [expr {$top - [u 2]}] $z2 $top
        label $net c metal5
    } else {
        set side [expr {[info exists track(L,$net)] ? "L" : "R"}]
        lassign $track($side,$net) t1 t2
        box values $t1 $bottom $t2 [expr {$bottom + [u 1]}]
        label $net c metal3
    }
    port make $index
    incr index
}

# wires of different nets must keep their spacing, and narrow gaps within a net are filled
set notches {}
array set spacing {metal2 28 metal3 60 metal4 60 metal5 320 via2 0 via3 0 via4 0 via1 0}
set faults 0
set n [llength $painted]
for {set i 0} {$i < $n} {incr i} {
    lassign [lindex $painted $i] la a1 b1 c1 d1 na
    if {$la ni {metal2 metal3 metal4 metal5}} continue
    for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
        lassign [lindex $painted $j] lb a2 b2 c2 d2 nb
        if {$lb ne $la} continue
        set gx [expr {max($a2 - $c1, $a1 - $c2)}]
        set gy [expr {max($b2 - $d1, $b1 - $d2)}]
        if {max($gx, $gy) >= $spacing($la)} continue
        if {$na ne $nb} {
            puts "clash $la $na [list $a1 $b1 $c1 $d1] $nb [list $a2 $b2 $c2 $d2]"
            incr faults
        } elseif {$gx > 0 && $gy > 0} {
            puts "corner $la $na [list $a1 $b1 $c1 $d1] [list $a2 $b2 $c2 $d2]"
            incr faults
        } elseif {$gx > 0} {
            lappend notches [list $la [expr {min($c1, $c2)}] [expr {max($b1, $b2)}] [expr {max($a1, $a2)}] [expr {min($d1, $d2)}]]
        } elseif {$gy > 0} {
            lappend notches [list $la [expr {max($a1, $a2)}] [expr {min($d1, $d2)}] [expr {min($c1, $c2)}] [expr {max($b1, $b2)}]]
        }
    }
}

foreach notch $notches { paint_rect {*}$notch }

select top cell
lassign [box values] x1 y1 x2 y2
puts [format "core size %.1f um x %.1f um" [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
save core
gds write core.gds
if {$faults > 0} {
    puts "$faults wiring clashes"
    exit 1
}
exit 0
