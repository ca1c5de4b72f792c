# device sizes: model w l
array set size {
    starve     {pfet_01v8_lvt 24   0.5}
    input_p    {pfet_01v8_lvt 7.8  0.35}
    input_n    {nfet_01v8_lvt 3    0.15}
    switch_p   {pfet_01v8_lvt 6    0.35}
    summer_p   {pfet_01v8     0.9  0.15}
    summer_n   {nfet_01v8     0.65 0.15}
    divider_p  {pfet_01v8     1.32 0.15}
    divider_n  {nfet_01v8     0.65 0.15}
    logic_p    {pfet_01v8     0.84 0.15}
    logic_n    {nfet_01v8     0.42 0.15}
    unit       {nfet_01v8     4    2}
    cascode    {nfet_01v8     4    0.5}
    leg_cas    {nfet_01v8     8    0.5}
    diode_p    {pfet_01v8_lvt 5.8  0.5}
    bypass     {pfet_01v8_lvt 16   16}
    cas_diode  {nfet_01v8     0.42 1}
    cas_cap    {nfet_01v8     10   10}
}
set cas_res {w 0.35 l 80 segments 8}

# wiring pitch
set track_pitch 0.66
set track_width 0.38
set stub_width 0.23
set riser_width 0.38
set ring_gap 0.5
set row_clearance 0.4

# paths are relative to the project root, where make layout runs
set build build/layout
file mkdir $build
foreach f [glob -nocomplain $build/*.mag] { file delete $f }
cd $build
load mt_core
box values 0 0 0 0

# drawing helpers

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# a contact or via of half-width half centred on (x, y), drawn by the kit's helper
proc cut_at {helper half x y} {
    box values [expr {$x - $half}]um [expr {$y - $half}]um [expr {$x + $half}]um [expr {$y + $half}]um
    sky130::$helper
}

proc via1_at {x y} { cut_at via1_draw 0.13 $x $y }
proc via2_at {x y} { cut_at via2_draw 0.14 $x $y }
proc via3_at {x y} { cut_at via3_draw 0.16 $x $y }
proc mcon_at {x y} { cut_at mcon_draw 0.085 $x $y }

proc via_stack {x y} {
    mcon_at $x $y
    via1_at $x $y
}

# a kit device without a ring, placed by the bottom of its diffusion
proc fet {model w l nf gate x ybot {vias {}}} {
    global fet_cell fet_box
    set key $model,$w,$l,$nf,$gate,$vias
    if {![info exists fet_cell($key)]} {
        if {$gate eq "up"} { set contacts {topc 1 botc 0} } else { set contacts {topc 0 botc 1} }
        set c [magic::gencell_makecell sky130::sky130_fd_pr__$model w $w l $l nf $nf \
            guard 0 viagate 0 {*}$contacts {*}$vias]
        load $c
        box values -20um -20um 20um 20um
        select area [expr {[string match p* $model] ? "pdiff" : "ndiff"}]
        lassign [lmap v [select bbox] {magic::i2u $v}] dx1 dy1 dx2 dy2
        select clear
        select area polycont
        lassign [lmap v [select bbox] {magic::i2u $v}] px1 py1 px2 py2
        select clear
        load mt_core
        set fet_cell($key) $c
        set fet_box($key) [list $dy1 $dy2 [expr {($py1 + $py2) / 2.0}]]
    }
    lassign $fet_box($key) dy1 dy2 pad
    set y [expr {$ybot - $dy1}]
    box values 0 0 0 0
    getcell $fet_cell($key) child 0 0 parent ${x}um ${y}um
    return [list $ybot [expr {$y + $dy2}] [expr {$y + $pad}]]
}

# metal1 over a strip of diffusion, stretched from y0 to y1
proc strip {x y0 y1} {
    rect metal1 [expr {$x - 0.115}] [expr {min($y0, $y1)}] [expr {$x + 0.115}] [expr {max($y0, $y1)}]
}

# li from a gate pad to a level, a strap between two pads
proc gate_li {x y0 y1 {half 0.085}} {
    rect li [expr {$x - $half}] [expr {min($y0, $y1)}] [expr {$x + $half}] [expr {max($y0, $y1)}]
}

proc hwire {layer x0 x1 y {half 0.115}} {
    rect $layer [expr {min($x0, $x1)}] [expr {$y - $half}] [expr {max($x0, $x1)}] [expr {$y + $half}]
}

# rows and channels, bottom to top
#   name  kind  gate side  S/D channel  gate channel
set rows {
    cascode n up   a1  a2
    main_n  n up   b   mid
    main_p  p down top mid
}
set channels {a0 a1 a2 b mid top}

# tracks held at a fixed place in a channel: bottom and top lists
array set fixed_low {a0 {VSS} a1 {VSS} a2 {} b {VSS} mid {VSS} top {VDD}}
array set fixed_high {a0 {} a1 {} a2 {VSS} b {VSS} mid {} top {}}

foreach {name kind side sd gate} $rows {
    set row_kind($name) $kind
    set row_side($name) $side
    set row_sd($name) $sd
    set row_gate($name) $gate
    set row_half($name) 0
}

# bounding box of one layer in a generated cell
proc extent {c layer} {
    load $c
    box values -40um -40um 40um 40um
    select area $layer
    set bbox [lmap v [select bbox] {magic::i2u $v}]
    select clear
    load mt_core
    return $bbox
}

# device cells are made once per size and gate side
proc device_cell {role side} {
    global size cell_of pad_of
    if {[info exists cell_of($role,$side)]} { return $cell_of($role,$side) }
    lassign $size($role) model w l
    if {$side eq "up"} { set contacts {topc 1 botc 0} } else { set contacts {topc 0 botc 1} }
    set c [magic::gencell_makecell sky130::sky130_fd_pr__$model w $w l $l nf 1 \
        guard 1 viagl 100 {*}$contacts]
    set cell_of($role,$side) $c

    # gate contact pad, found by its metal1 on the gate side
    load $c
    set reach [expr {$w / 2.0 + 1.0}]
    if {$side eq "up"} { set y0 0.05; set y1 $reach } else { set y0 -$reach; set y1 -0.05 }
    box values -0.02um ${y0}um 0.02um ${y1}um
    select clear
    select area metal1
    lassign [lmap v [select bbox] {magic::i2u $v}] px1 py1 px2 py2
    select clear
    set pad_of($c) [expr {($py1 + $py2) / 2.0}]
    load mt_core
    return $c
}

# a device: nets are left diffusion, right diffusion, gate
set devices {}
proc dev {role row x nets} {
    global size row_side row_half devices
    lassign $size($role) model w l
    set c [device_cell $role $row_side($row)]
    set half [expr {$w / 2.0 + 0.85}]
    if {$half > $row_half($row)} { set row_half($row) $half }
    lappend devices [list $c $role $row $x $nets]
}

proc device_half_width {role} {
    global size
    lassign $size($role) model w l
    return [expr {$l / 2.0 + 0.83}]
}

# pins: a stub from a row or a riser crossing a channel
set pins {}
set risers {}
proc riser {net x from to} {
    global risers
    lappend risers [list $net $x $from $to]
}

# labels in port order
set ports {}
proc port_at {net chan side} {
    global ports
    lappend ports [list $net $chan $side]
}

# pins: channel, net, x, and the row a stub starts from. The offsets are those
# of the kit's generator with its guard ring. Diffusion stubs start at the
# device centre, which every strip covers, and gate stubs at the contact pad.
proc collect_pins {} {
    global devices size row_sd row_gate row_kind risers pins channels
    set pins {}
    foreach d $devices {
        lassign $d c role row x nets
        lassign $size($role) model w l
        lassign $nets left right gate
        set sx [expr {$l / 2.0 + 0.145}]
        set rail [expr {$row_kind($row) eq "p" ? "VDD" : "VSS"}]
        lappend pins [list $row_sd($row) $left [expr {$x - $sx}] $row sd]
        lappend pins [list $row_sd($row) $right [expr {$x + $sx}] $row sd]
        lappend pins [list $row_gate($row) $gate $x $row gate]
        lappend pins [list $row_sd($row) $rail [expr {$x - $l / 2.0 - 0.715}] $row sd]
    }
}

proc channel_nets {chan} {
    global pins
    set nets {}
    foreach p $pins {
        if {[lindex $p 0] eq $chan && [lindex $p 1] ni $nets} { lappend nets [lindex $p 1] }
    }
    return $nets
}

# risers land on every channel between their ends that carries their net
proc add_riser_pins {} {
    global risers pins channels
    foreach r $risers {
        lassign $r net x from to
        set i0 [lsearch $channels $from]
        set i1 [expr {$to eq "edge" ? [llength $channels] - 1 : [lsearch $channels $to]}]
        for {set i $i0} {$i <= $i1} {incr i} {
            set chan [lindex $channels $i]
            if {$i == $i0 || ($i == $i1 && $to ne "edge") || $net in [channel_nets $chan]} {
                lappend pins [list $chan $net $x {} riser]
            }
        }
    }
}

# tracks: fixed rails at the channel edges, other nets first fit by span
proc assign_tracks {xmin xmax} {
    global pins channels fixed_low fixed_high track span ntracks
    foreach chan $channels {
        set order {}
        foreach net [channel_nets $chan] {
            if {$net in $fixed_low($chan) || $net in $fixed_high($chan)} { continue }
            set lo 1e9; set hi -1e9
            foreach p $pins {
                lassign $p pc pn px
                if {$pc eq $chan && $pn eq $net} {
                    set lo [expr {min($lo, $px)}]; set hi [expr {max($hi, $px)}]
                }
            }
            lappend order [list $net $lo $hi]
        }
        set order [lsort -real -index 1 $order]
        set base [llength $fixed_low($chan)]
        set ends {}
        foreach item $order {
            lassign $item net lo hi
            set k 0
            while {$k < [llength $ends] && [lindex $ends $k] > $lo - 1.0} { incr k }
            if {$k == [llength $ends]} { lappend ends $hi } else { lset ends $k $hi }
            set track($chan,$net) [expr {$base + $k}]
            set span($chan,$net) [list $lo $hi]
        }
        set k 0
        foreach net $fixed_low($chan) {
            lappend track($chan,$net) $k
            set span($chan,$net) [list $xmin $xmax]
            incr k
        }
        set k [expr {$base + [llength $ends]}]
        foreach net $fixed_high($chan) {
            lappend track($chan,$net) $k
            set span($chan,$net) [list $xmin $xmax]
            incr k
        }
        set ntracks($chan) $k
    }
}

# heights: channels and rows stacked from the bottom
proc stack_rows {} {
    global rows channels ntracks row_half row_y chan_y0 chan_y1 track_pitch row_clearance
    set y 0.0
    set order {a0 a1 cascode a2 b main_n mid main_p top}
    foreach item $order {
        if {$item in $channels} {
            set chan_y0($item) $y
            set y [expr {$y + 2 * $row_clearance + $ntracks($item) * $track_pitch}]
            set chan_y1($item) $y
        } else {
            set row_y($item) [expr {$y + $row_half($item)}]
            set y [expr {$y + 2 * $row_half($item)}]
        }
    }
    return $y
}

proc track_y {chan net {which 0}} {
    global track chan_y0 track_pitch row_clearance
    set k [lindex $track($chan,$net) $which]
    return [expr {$chan_y0($chan) + $row_clearance + ($k + 0.5) * $track_pitch}]
}

proc draw_all {top} {
    global devices pins risers size row_y row_kind row_half pad_of track span ntracks \
        channels chan_y0 chan_y1 stub_width track_width riser_width ports
    global xmin xmax

    # devices
    foreach d $devices {
        lassign $d c role row x nets
        box values 0 0 0 0
        getcell $c child 0 0 parent ${x}um $row_y($row)um
    }

    # stubs with a via onto their track, checked for clashes in each column
    set vias {}
    set columns {}
    foreach p $pins {
        lassign $p chan net x row kind
        if {$kind eq "riser"} { continue }
        set yt [track_y $chan $net]
        set y0 $row_y($row)
        if {$kind eq "gate"} {
            foreach d $devices {
                if {[lindex $d 2] eq $row && abs([lindex $d 3] - $x) < 1e-6} {
                    set y0 [expr {$y0 + $pad_of([lindex $d 0])}]
                }
            }
        }
        if {$yt < $y0} {
            set lo [expr {$yt - 0.13}]; set hi $y0
        } else {
            set lo $y0; set hi [expr {$yt + 0.13}]
        }
        foreach other $columns {
            lassign $other onet ox olo ohi
            if {$onet ne $net && abs($ox - $x) < 0.4 && $olo < $hi && $ohi > $lo} {
                error "stubs of $net and $onet clash at x $x"
            }
        }
        lappend columns [list $net $x $lo $hi]
        set hw [expr {$stub_width / 2.0}]
        rect metal1 [expr {$x - $hw}] $lo [expr {$x + $hw}] $hi
        via1_at $x $yt
        lappend vias [list $chan $net $x $yt]
    }

    # close the gap between neighbouring vias of one net
    set vias [lsort -real -index 2 $vias]
    foreach a $vias {
        foreach b $vias {
            lassign $a ca na xa ya
            lassign $b cb nb xb yb
            if {$na eq $nb && $ya == $yb && $xb > $xa && $xb - $xa < 1.0} {
                rect metal1 $xa [expr {$ya - 0.18}] $xb [expr {$ya + 0.18}]
            }
        }
    }

    # tracks
    set hw [expr {$track_width / 2.0}]
    foreach chan $channels {
        foreach key [array names track $chan,*] {
            set net [lindex [split $key ,] 1]
            lassign $span($key) lo hi
            for {set i 0} {$i < [llength $track($key)]} {incr i} {
                set y [track_y $chan $net $i]
                rect metal2 [expr {$lo - 0.19}] [expr {$y - $hw}] [expr {$hi + 0.19}] [expr {$y + $hw}]
            }
        }
    }

    # risers on metal3, with a via onto every track of their net that they cross
    set hw [expr {$riser_width / 2.0}]
    set drawn {}
    foreach r $risers {
        lassign $r net x from to
        set ys {}
        foreach p $pins {
            lassign $p chan pnet px prow kind
            if {$kind eq "riser" && $pnet eq $net && abs($px - $x) < 1e-6} {
                for {set i 0} {$i < [llength $track($chan,$net)]} {incr i} {
                    set y [track_y $chan $net $i]
                    lappend ys $y
                    via2_at $x $y
                }
            }
        }
        set lo [expr {min(1e9, [tcl::mathfunc::min {*}$ys]) - 0.2}]
        set hi [expr {$to eq "edge" ? $top : [tcl::mathfunc::max {*}$ys] + 0.2}]
        foreach other $drawn {
            lassign $other onet ox olo ohi
            if {$onet ne $net && abs($ox - $x) < 0.7 && $olo < $hi && $ohi > $lo} {
                error "risers of $net and $onet clash at x $x"
            }
        }
        lappend drawn [list $net $x $lo $hi]
        rect metal3 [expr {$x - $hw}] $lo [expr {$x + $hw}] $hi
    }

    # wells over every pmos row
    foreach row [array names row_kind] {
        if {$row_kind($row) ne "p" || $row_half($row) == 0} { continue }
        set lo 1e9; set hi -1e9
        foreach d $devices {
            lassign $d c role drow x
            if {$drow ne $row} { continue }
            set half [expr {[device_half_width $role] + 0.4}]
            set lo [expr {min($lo, $x - $half)}]; set hi [expr {max($hi, $x + $half)}]
        }
        set h [expr {$row_half($row) + 0.1}]
        rect nwell $lo [expr {$row_y($row) - $h}] $hi [expr {$row_y($row) + $h}]
    }

    # ports, numbered in the order of the subcircuit
    global port_order
    foreach p $ports {
        lassign $p net chan side
        set y [track_y $chan $net]
        set x [expr {$side eq "left" ? $xmin : $xmax}]
        set x0 [expr {$side eq "left" ? $x - 0.19 : $x - 0.4}]
        box values ${x0}um [expr {$y - 0.19}]um [expr {$x0 + 0.59}]um [expr {$y + 0.19}]um
        label $net c metal2
        port make [expr {[lsearch $port_order $net] + 1}]
    }
}

# the bias rows sit right of the line, the dac array under both
set bias_left 52.0
set cursor(main) [expr {$bias_left + 3.0}]
set cursor(array) $cursor(main)

# columns: a pmos over an nmos in the main rows, one device in the cascode row

proc column {area upper lower {min 0}} {
    global cursor ring_gap
    if {$area eq "main"} { set rows {main_p main_n} } else { set rows {cascode {}} }
    set half [expr {$min / 2.0}]
    foreach spec [list $upper $lower] {
        if {$spec ne ""} { set half [expr {max($half, [device_half_width [lindex $spec 0]])}] }
    }
    set x [expr {$cursor($area) + $half}]
    foreach spec [list $upper $lower] row $rows {
        if {$spec ne ""} { dev [lindex $spec 0] $row $x [lindex $spec 1] }
    }
    set cursor($area) [expr {$x + $half + $ring_gap}]
    return $x
}

proc bit_switch {k} {
    global feed
    set code code$k
    set code_n code${k}_n
    set gate gate$k
    set x1 [column main [list logic_p [list VDD $code_n $code]] [list logic_n [list VSS $code_n $code]]]
    set x2 [column main [list logic_p [list vcas $gate $code]] [list logic_n [list VSS $gate $code]]]
    column main {} [list logic_n [list vcas $gate $code_n]]
    riser $code_n $x1 b top
    riser $gate $x2 a0 top
    set feed($gate) $x2
}

# dac array, below the channels. Units sit in one row with their cascodes
# above them, common-centroid about bit 0, with dummy columns at the ends and
# a dummy row above and below. A column gives its unit's drain and its
# cascode's drain and gate, and a dummy cascode has none.
proc dac_column {kind} {
    switch $kind {
        D { return {VSS {}} }
        L { return {xleg {}} }
        F { return {cascode {vbn vcas}} }
        default { return [list cascode [list vbn gate[string index $kind 1]]] }
    }
}

set half_array {L F b3 L b2 b3 L F b1 L b3 b2 L F b3 L L}
set array_order [concat D D $half_array b0 [lreverse $half_array] D D]
foreach kind $array_order { incr used($kind) }
foreach {kind count} {F 6 b0 1 b1 2 b2 4 b3 8 L 14} {
    if {$used($kind) != $count} { error "array holds $used($kind) of $kind, not $count" }
}
set xmin -3.0
set dac(pitch) 2.85
set dac(x0) [expr {$xmin + 4.0}]
set dac(last) [expr {$dac(x0) + ([llength $array_order] - 1) * $dac(pitch)}]
set dac(joint) [expr {$dac(last) + 2.7}]
set dac(strap) [list [expr {$dac(x0) - 2.2}] [expr {$dac(joint) + 0.9}]]

# bias rows, the pmos diode first so that vbp's track stays short
set x_vbp [column main [list diode_p {VDD vbp vbp}] {}]
riser vbp $x_vbp a0 top
for {set k 0} {$k < 4} {incr k} { bit_switch $k }
riser vcas [column main {} {} 1.0] a2 top
set cursor(array) $cursor(main)
column array {cas_diode {vcas VSS vcas}} {}
set x_vcas [column array {cas_cap {VSS VSS vcas}} {}]
riser vcas $x_vcas a0 a2
set feed(vcas) $x_vcas

# cascode bias resistor, folded to fit under the main rows. The kit's cell loses
# 3.25 um of body length to its end contacts, so each segment is lengthened,
# and kept on a 10 nm grid because the generator misdraws lengths off it.
array set res $cas_res
set res(pitch) 0.83
set res(seg) [expr {round(($res(l) + 3.25) / $res(segments) * 100) / 100.0}]
set res(half) [expr {($res(segments) - 1) / 2.0 * $res(pitch) + 0.825}]
set res(x) [expr {$cursor(array) + $res(half)}]
set res(cell) [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 w $res(w) \
    l $res(seg) nx $res(segments) snake 1 guard 1 viagl 100]
set res(end) [expr {($res(segments) - 1) / 2.0 * $res(pitch)}]
set cursor(array) [expr {$res(x) + $res(half) + $ring_gap}]

# edges and end risers
set xmax [expr {max($cursor(main), $cursor(array), [lindex $dac(strap) 1]) + 2.0}]
riser VSS [expr {$bias_left + 0.8}] a0 mid
riser VDD [expr {$bias_left + 1.6}] mid edge
riser VSS [expr {$xmax - 0.8}] a0 edge
riser VDD [expr {$xmax - 1.6}] a0 edge

set port_order {pw_n cal code3 code2 code1 code0 vbn vbp tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 VDD VSS}
foreach {net chan side} {
    code3 mid right  code2 mid right  code1 mid right  code0 mid right
    VDD top right  VSS b right
} {
    port_at $net $chan $side
}

collect_pins
foreach {net x} [list VDD [expr {$res(x) - $res(end)}] vcas [expr {$res(x) + $res(end)}] \
        VSS [expr {$res(x) - $res(half) + 0.085}]] {
    lappend pins [list a0 $net $x resistor sd]
}
foreach p $ports {
    lassign $p net chan side
    if {$side eq "left"} { lappend pins [list $chan $net $xmin {} riser] }
    if {$side eq "right"} { lappend pins [list $chan $net $xmax {} riser] }
}
lappend pins [list a0 vbp $bias_left {} riser]
add_riser_pins
assign_tracks $bias_left $xmax
set height [stack_rows]
set top [expr {$height + 1.0}]
set row_y(resistor) [expr {$chan_y1(a0) + $res(seg) / 2.0 + 0.8}]
if {$row_y(resistor) + $res(seg) / 2.0 + 0.8 > $row_y(main_n) - $row_half(main_n)} {
    error "resistor does not fit below the main rows"
}
set pad_of($res(cell)) 0

draw_all $top

# resistor and the contacts at its ends
box values 0 0 0 0
getcell $res(cell) child 0 0 parent $res(x)um $row_y(resistor)um
foreach side {-1 1} {
    set x [expr {$res(x) + $side * $res(end)}]
    set y0 [expr {$row_y(resistor) - $res(seg) / 2.0}]
    box values [expr {$x - 0.09}]um [expr {$y0 + 0.1}]um [expr {$x + 0.09}]um [expr {$y0 + 2.06}]um
    sky130::mcon_draw
}

# the line, a row left of the bias rows. From the bottom up it holds the n-tap
# with its VDD rail, the starve devices with cal over them, the vbp bus, the
# pmos row, the gate channel, the nmos row, the p-tap with its VSS rail and
# the ring return on metal4 at the top edge.

# vertical levels, up to the top edge of the bias rows
lassign $size(starve) model starve_w
set starve_h [expr {$starve_w / 2.0}]
set input_h [lindex $size(input_p) 1]
set pull_h [lindex $size(input_n) 1]
set line(base) [expr {$top - $starve_h - $input_h - $pull_h - 8.3}]
if {$line(base) < 1.0} { error "the bias rows are lower than the line" }
set line(ys) [expr {$line(base) + 1.2}]
set line(yi) [expr {$line(ys) + $starve_h + 2.0}]
foreach {name dy} {t1 1.65 t2 2.15 t3 2.65 t4 3.1 yn 3.9} {
    set line($name) [expr {$line(yi) + $input_h + $dy}]
}
set line(vdd_bar) [expr {$line(yi) - 0.3}]
set line(tap) [expr {$line(yi) - 0.8}]
set line(vdd_strips) {}
set line(vss) [expr {$line(yn) + $pull_h + 0.7}]
set line(cal) [expr {$line(ys) + 2.0}]
set line(return) [expr {$top - 0.6}]

# strips contacted at one end only, where their link leaves
set line(vias_down) {viadrn +10 viasrc +10}
set line(vias_up) {viadrn -10 viasrc -10}

# starve device, fingers joined at the pad and vbp taken at the right pad
proc starve {x} {
    global size line
    lassign $size(starve) model w l
    lassign [fet $model [expr {$w / 2.0}] $l 2 up $x $line(ys) {viadrn +10 viasrc -10}] y0 y1 pad
    set pitch [expr {$l + 0.29}]
    rect li [expr {$x - $pitch + 0.145}] [expr {$pad - 0.085}] [expr {$x + $pitch - 0.145}] [expr {$pad + 0.085}]
    via_stack [expr {$x + 0.48}] $pad
    foreach side {-1 1} { strip [expr {$x + $side * $pitch}] $line(base) [expr {$y0 + 0.2}] }
    strip $x [expr {$y1 - 0.2}] [expr {$line(yi) + 0.2}]
    set line(vbp_pad) $pad
    lappend line(starve) $x
}

# a pmos above an nmos with joined gates
proc pair {pmodel pw pl nmodel nw nl x {shift 0.1} {pvias {}} {nvias {}}} {
    global line
    lassign [fet $pmodel $pw $pl 1 up $x $line(yi) $pvias] p0 p1 ppad
    lassign [fet $nmodel $nw $nl 1 down [expr {$x + $shift}] $line(yn) $nvias] n0 n1 npad
    gate_li [expr {$x + ($shift > 0 ? 0.055 : 0)}] [expr {$ppad - 0.085}] [expr {$npad + 0.085}]
    return [list $p1 $n1 $ppad $npad]
}

# gate-load pair, pmos on VDD through the bar and nmos on VSS
proc load_pair {kind x} {
    global size line
    lassign $size(${kind}_p) pm pw pl
    lassign $size(${kind}_n) nm nw nl
    lassign [pair $pm $pw $pl $nm $nw $nl $x 0 $line(vias_down) $line(vias_up)] p1 n1 ppad npad
    if {$kind eq "divider"} {
        set line(copy_pad) [expr {$ppad - 0.085}]
        set line(copy_npad) [expr {$npad + 0.085}]
    }
    foreach side {-1 1} {
        set xs [expr {$x + $side * ($pl + 0.29) / 2.0}]
        strip $xs [expr {$line(yi) + 0.2}] [expr {$line(vdd_bar) - 0.115}]
        vss_strip $xs $n1
    }
}

proc vdd_bar {x0 x1} {
    global line
    hwire metal1 $x0 $x1 $line(vdd_bar)
}

proc vss_strip {x top} {
    global line
    strip $x [expr {$top - 0.2}] $line(vss)
}

# input stage at x, sp on the left strip and the drain on the right, with the
# nmos under it and a drain link between them
proc stage {x} {
    global size line
    lassign $size(input_p) pm pw pl
    lassign $size(input_n) nm nw nl
    starve [expr {$x - 0.32}]
    lassign [pair $pm $pw $pl $nm $nw $nl $x 0.1 {viadrn +10 viasrc -10} {viadrn -10 viasrc +10}] p1 n1
    vss_strip [expr {$x - 0.12}] $n1
    strip [expr {$x + 0.32}] [expr {$p1 - 0.2}] [expr {$line(yn) + 0.2}]
}

# input of a stage, a stub left of its gate strap met by the driving runner
proc input_stub {x} {
    global line
    rect li [expr {$x - 0.385}] [expr {$line(t2) - 0.085}] [expr {$x + 0.175}] [expr {$line(t2) + 0.085}]
    mcon_at [expr {$x - 0.3}] $line(t2)
}

# delay cell with its first input device at x, returning its output strip
proc delay_cell {x} {
    global line
    set second [expr {$x + 3.2}]
    input_stub $x
    stage $x
    load_pair summer [expr {$x + 1.1}]
    load_pair divider [expr {$x + 2.1}]
    vdd_bar [expr {$x + 0.765}] [expr {$x + 2.435}]
    strip [expr {$x + 2.09}] $line(ys) $line(vdd_bar)
    lappend line(vdd_strips) [expr {$x + 2.09}]

    # mid, from its drain link onto the li runner of the gates it drives
    rect metal1 [expr {$x + 0.205}] [expr {$line(t1) - 0.115}] [expr {$x + 0.615}] [expr {$line(t1) + 0.115}]
    mcon_at [expr {$x + 0.47}] $line(t1)
    rect li [expr {$x + 0.385}] [expr {$line(t1) - 0.085}] [expr {$second + 0.175}] [expr {$line(t1) + 0.085}]

    stage $second
    return [expr {$second + 0.32}]
}

# output at x, with the runner to the next input, the divider copy on the way
# and the riser to the label at the top edge
proc output {x next copy} {
    global line taps
    hwire metal1 [expr {$x - 0.115}] [expr {$next - 0.3}] $line(t2)
    # tap7 drives the divider itself. The strap of a copy alone, with a
    # metal1 stub along it, gives it the wire of the other taps. The stub
    # starts 1.5 um into the pmos row, where its load matches theirs.
    if {$copy == 0} {
        rect li [expr {$x + 0.695}] $line(copy_pad) [expr {$x + 0.865}] $line(copy_npad)
        strip [expr {$x + 0.78}] [expr {$line(yi) + 1.5}] [expr {$line(vss) - 0.45}]
    } else {
        load_pair divider [expr {$x + 0.78}]
        mcon_at [expr {$x + 0.78}] $line(t2)
        vdd_bar [expr {$x + 0.445}] [expr {$x + 1.115}]
        strip [expr {$x + 0.77}] $line(ys) $line(vdd_bar)
        lappend line(vdd_strips) [expr {$x + 0.77}]
    }
    via1_at $x $line(t4)
    lappend taps $x
}

# tri-state stage with its input device at q and the enable inverter on
# either side, returning the output strip
proc mux {q side en_x} {
    global size line
    starve [expr {$q - 0.32}]
    lassign $size(input_p) pm pw pl
    lassign $size(input_n) nm nw nl
    lassign [pair $pm $pw $pl $nm $nw $nl $q 0.1 $line(vias_down) $line(vias_up)] p1 n1
    vss_strip [expr {$q - 0.12}] $n1
    input_stub $q

    # switches next to the output
    set r [expr {$q + 1.2}]
    lassign $size(switch_p) sm sw sl
    lassign [fet $sm $sw $sl 1 up $r $line(yi) {viadrn +10 viasrc -10}] s0 s1 spad
    lassign [fet $nm $nw $nl 1 down [expr {$r + 0.1}] $line(yn) {viadrn -10 viasrc +10}] w0 w1 wpad
    hwire metal1 [expr {$q + 0.205}] [expr {$r - 0.205}] [expr {$line(yi) + 0.2}]
    hwire metal1 [expr {$q + 0.205}] [expr {$r - 0.005}] [expr {$n1 - 0.2}]
    strip [expr {$r + 0.32}] [expr {$s1 - 0.2}] [expr {$line(yn) + 0.2}]

    lassign $size(logic_p) lpm lpw lpl
    lassign $size(logic_n) lnm lnw lnl
    if {$side eq "left"} {
        set p [expr {$q - 1.1}]
        lassign [pair $lpm $lpw $lpl $lnm $lnw $lnl $p 0] e1 f1 epad fpad
        strip [expr {$p - 0.22}] $line(base) $line(yi)
        lappend line(vdd_strips) [expr {$p - 0.22}]
        vss_strip [expr {$p - 0.22}] $f1
        strip [expr {$p + 0.22}] $e1 $line(yn)

        # en_n over metal1 to the switch gate
        hwire metal1 [expr {$p + 0.105}] [expr {$r - 0.3}] $line(t1)
        rect li [expr {$r - 0.385}] [expr {$spad - 0.085}] [expr {$r + 0.085}] [expr {$line(t1) + 0.085}]
        mcon_at [expr {$r - 0.3}] $line(t1)

        # en over metal2, from the inverter gates to the nmos switch
        rect li [expr {$p - 0.435}] [expr {$line(t3) - 0.085}] $p [expr {$line(t3) + 0.085}]
        via_stack [expr {$p - 0.35}] $line(t3)
        rect li [expr {$r - 0.065}] [expr {$line(t3) - 0.085}] [expr {$r + 0.105}] [expr {$wpad + 0.085}]
        rect li [expr {$r - 0.385}] [expr {$line(t3) - 0.085}] [expr {$r + 0.105}] [expr {$line(t3) + 0.085}]
        via_stack [expr {$r - 0.3}] $line(t3)
        hwire metal2 [expr {min($en_x, $p - 0.35)}] [expr {$r - 0.3}] $line(t3) 0.14
    } else {
        set p [expr {$r + 1.6}]
        lassign [pair $lpm $lpw $lpl $lnm $lnw $lnl $p 0] e1 f1 epad fpad
        strip [expr {$p + 0.22}] $line(base) $line(yi)
        lappend line(vdd_strips) [expr {$p + 0.22}]
        vss_strip [expr {$p + 0.22}] $f1
        strip [expr {$p - 0.22}] $e1 $line(yn)

        # en_n over li at the pad, en over li at the nmos pads
        rect li [expr {$r - 0.175}] [expr {$spad - 0.085}] [expr {$p - 0.265}] [expr {$spad + 0.085}]
        mcon_at [expr {$p - 0.35}] $spad
        rect li [expr {$r - 0.065}] [expr {min($wpad, $fpad) - 0.085}] [expr {$p + 0.785}] [expr {max($wpad, $fpad) + 0.085}]
        via_stack [expr {$p + 0.7}] $fpad
        via2_at [expr {$p + 0.7}] $fpad
        rect metal3 [expr {$p + 0.51}] [expr {$line(cal) - 0.15}] [expr {$p + 0.89}] $fpad
        set line(cal_end) [expr {$p + 0.89}]
    }
    return [expr {$r + 0.32}]
}

# placement along the line
set taps {}
set line(starve) {}
set x_mode [expr {$xmin + 3.5}]
set x_dmux [expr {$x_mode + 2.1}]

# mode select
lassign $size(logic_p) lpm lpw lpl
lassign $size(logic_n) lnm lnw lnl
lassign [pair $lpm $lpw $lpl $lnm $lnw $lnl $x_mode 0] e1 f1
strip [expr {$x_mode - 0.22}] $line(base) $line(yi)
lappend line(vdd_strips) [expr {$x_mode - 0.22}]
vss_strip [expr {$x_mode - 0.22}] $f1
strip [expr {$x_mode + 0.22}] $e1 $line(yn)
via1_at [expr {$x_mode + 0.22}] $line(t3)
hwire metal1 [expr {$x_mode + 0.22}] [expr {$x_dmux - 1.45}] $line(t3) 0.13
rect li [expr {$x_mode - 0.435}] [expr {$line(t4) - 0.085}] $x_mode [expr {$line(t4) + 0.085}]
via_stack [expr {$x_mode - 0.35}] $line(t4)

# dmux, the cells, calmux
set out [mux $x_dmux left [expr {$x_mode + 0.22}]]
set x [expr {$out + 1.88}]
output $out $x 1
for {set i 1} {$i <= 7} {incr i} {
    set out [delay_cell $x]
    set x [expr {$out + 1.88}]
    output $out $x [expr {$i < 7}]
}
set x_return [mux $x right 0]

# inputs at the left edge
hwire metal2 $xmin [expr {$x_dmux - 0.3}] $line(t2) 0.14
via1_at [expr {$x_dmux - 0.3}] $line(t2)
hwire metal2 $xmin [expr {$x_mode - 0.35}] $line(t4) 0.14
set x_cal [expr {$xmin + 0.5}]
via2_at $x_cal $line(t4)
rect metal3 [expr {$x_cal - 0.19}] [expr {$line(cal) - 0.15}] [expr {$x_cal + 0.19}] [expr {$line(t4) + 0.19}]
hwire metal3 [expr {$x_cal - 0.19}] $line(cal_end) $line(cal) 0.15

# ring return from calmux to tap0, and the tap risers
via1_at $x_return $line(t4)
rect metal2 [expr {$x_return - 0.15}] $line(t4) [expr {$x_return + 0.15}] [expr {$line(return) + 0.15}]
foreach x [list $x_return [lindex $taps 0]] {
    via2_at $x $line(return)
    via3_at $x $line(return)
    rect metal3 [expr {$x - 0.25}] [expr {$line(return) - 0.25}] [expr {$x + 0.25}] [expr {$line(return) + 0.25}]
}
hwire metal4 [expr {[lindex $taps 0] - 0.2}] [expr {$x_return + 0.2}] $line(return) 0.15
foreach x $taps {
    rect metal2 [expr {$x - 0.15}] $line(t4) [expr {$x + 0.15}] $top
}

# vbp bus on metal2 under the cal track, fed from the bypass rail below
# over a VDD strip between two cells
set vbp_x [lmap x $line(starve) {expr {$x + 0.48}}]
hwire metal2 $xmin [tcl::mathfunc::max {*}$vbp_x] $line(vbp_pad) 0.15
set line(vbp_feed) [expr {[lindex $taps 2] + 0.77}]
set vbp_y [track_y a0 vbp]
rect metal2 [expr {$line(vbp_feed) - 0.15}] $vbp_y [expr {$line(vbp_feed) + 0.15}] $line(vbp_pad)

# well, taps and rails
set x_left [expr {$x_mode - 1.5}]
set x_right [expr {$x_return + 3.0}]
rect nwell $x_left [expr {$line(base) - 0.3}] $x_right [expr {$line(yi) + $input_h + 1.4}]
proc ntap_strip {x0 x1 y} {
    rect nsd [expr {$x0 + 0.3}] [expr {$y - 0.205}] [expr {$x1 - 0.3}] [expr {$y + 0.205}]
    rect li [expr {$x0 + 0.34}] [expr {$y - 0.085}] [expr {$x1 - 0.34}] [expr {$y + 0.085}]
    rect nsc [expr {$x0 + 0.42}] [expr {$y - 0.085}] [expr {$x1 - 0.42}] [expr {$y + 0.085}]
}
set y [expr {$line(base) + 0.3}]
ntap_strip $x_left $x_right $y
box values [expr {$x_left + 0.42}]um [expr {$y - 0.085}]um [expr {$x_right - 0.42}]um [expr {$y + 0.085}]um
sky130::mcon_draw
hwire metal1 $xmin [expr {$bias_left - 1.0}] $y 0.3

# a second n-tap between the starve and input rows, since the input devices
# reach more than 15 um above the first. It is contacted where a VDD strip
# crosses it.
ntap_strip $x_left $x_right $line(tap)
foreach x $line(vdd_strips) { mcon_at $x $line(tap) }
set y $line(vss)
box values [expr {$x_left + 0.42}]um [expr {$y - 0.085}]um [expr {$x_right - 0.42}]um [expr {$y + 0.085}]um
sky130::subconn_draw
sky130::mcon_draw
hwire metal1 $xmin [expr {$bias_left - 1.0}] $y 0.3
if {$x_right + 1.5 > $bias_left} { error "the line runs into the bias rows" }

# supplies from the bias rows, taken left of their tracks
foreach {net x chan y} [list VDD [expr {$bias_left - 1.0}] top [expr {$line(base) + 0.3}] \
        VSS [expr {$bias_left - 1.8}] b $line(vss)] {
    set yt [track_y $chan $net]
    hwire metal2 $x [expr {$bias_left + 0.2}] $yt 0.19
    via2_at $x $yt
    rect metal3 [expr {$x - 0.19}] [expr {min($y, $yt) - 0.19}] [expr {$x + 0.19}] [expr {max($y, $yt) + 0.19}]
    via2_at $x $y
    via1_at $x $y
}

# ports of the line
foreach {net x y layer} [list pw_n [expr {$xmin + 0.2}] $line(t2) metal2 cal [expr {$xmin + 0.2}] $line(t4) metal2 \
        vbp [expr {$xmin + 0.2}] $line(vbp_pad) metal2] {
    box values [expr {$x - 0.2}]um [expr {$y - 0.14}]um [expr {$x + 0.2}]um [expr {$y + 0.14}]um
    label $net c $layer
    port make [expr {[lsearch $port_order $net] + 1}]
}
foreach x $taps net {tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7} {
    box values [expr {$x - 0.15}]um [expr {$top - 0.4}]um [expr {$x + 0.15}]um ${top}um
    label $net c metal2
    port make [expr {[lsearch $port_order $net] + 1}]
}

# bypass capacitor cell, hung from the line's well
lassign $size(bypass) model w l
set cap_cell [magic::gencell_makecell sky130::sky130_fd_pr__$model w $w l $l nf 1 \
    guard 1 topc 0 botc 1 viagl 100 viagr 100]
lassign [extent $cap_cell nwell] cx1 cy1 cx2 cy2
lassign [extent $cap_cell polycont] px1 py1 px2 py2
lassign [extent $cap_cell pdiff] dx1 dy1 dx2 dy2
set cap_y [expr {$line(base) - 0.3 - $cy2}]

# dac array, from its top rail down. The rail keeps its distance to the
# capacitor wells, so a taller line lowers the array.
lassign $size(unit) umodel uw ul
lassign $size(cascode) cmodel cw cl
set dac(top_rail) [expr {min(-1.2, $cap_y + $cy1 - 0.9)}]
set dac(yv1) [expr {$dac(top_rail) - 0.95}]
set dac(bus) [expr {$dac(yv1) - $cw - 0.5}]
set dac(t0) [expr {$dac(bus) - 3.4}]
set dac(yc1) [expr {$dac(t0) - 0.8}]
set dac(yc0) [expr {$dac(yc1) - $cw}]
set dac(yu1) [expr {$dac(yc0) - 0.8}]
set dac(yu0) [expr {$dac(yu1) - $uw}]
set dac(vss) [expr {$dac(yu0) - 1.0}]
set dac(xleg) [expr {$dac(yu0) - 1.6}]
set dac(yd1) [expr {$dac(yu0) - 2.3}]
set dac(yd0) [expr {$dac(yd1) - $uw}]
set dac(bottom_rail) [expr {$dac(yd0) - 0.95}]

# cascode gate tracks, VSS for the dummies and then the gate nets in order.
# The leg cascode takes its gate from the vcas track as well.
set gate_nets {vcas}
foreach kind $array_order {
    set gate [lindex [dac_column $kind] 1 1]
    if {$gate ne "" && $gate ni $gate_nets} { lappend gate_nets $gate }
}
set gate_nets [concat VSS [lsort $gate_nets]]
foreach net $gate_nets {
    set dac_track($net) [expr {$dac(t0) + 0.56 * [lsearch $gate_nets $net]}]
    set dac_span($net) {}
}
set dac_track(xleg) $dac(xleg)
set dac_span(xleg) {}

set ustrip [expr {($ul + 0.29) / 2.0}]
set cstrip [expr {($cl + 0.29) / 2.0}]
set drains {}
set gates {}
set c 0
foreach kind $array_order {
    set ux [expr {$dac(x0) + $c * $dac(pitch)}]
    set cx [expr {$ux + $ustrip + $cstrip}]
    lassign [dac_column $kind] drain cascode
    lassign $cascode cascode_drain gate
    if {$cascode ne "" && $cascode_drain ne "vbn"} { error "cascode drains reach the vbn bus only" }
    incr c

    # dummy rows, every terminal on VSS
    lassign [fet $umodel $uw $ul 1 down $ux $dac(yd0)] y0 y1 pad
    gate_li $ux $dac(bottom_rail) $pad 0.1
    foreach side {-1 1} { strip [expr {$ux + $side * $ustrip}] $dac(bottom_rail) [expr {$y0 + 0.2}] }
    lassign [fet $cmodel $cw $cl 1 up $cx [expr {$dac(yv1) - $cw}]] y0 y1 pad
    gate_li $cx $pad $dac(top_rail) 0.1
    foreach side {-1 1} { strip [expr {$cx + $side * $cstrip}] [expr {$y1 - 0.2}] $dac(top_rail) }

    # unit, source on the VSS track
    if {$kind eq "D"} {
        lassign [fet $umodel $uw $ul 1 up $ux $dac(yu0)] y0 y1 pad
        mcon_at [expr {$ux + 0.9}] $pad
    } else {
        lassign [fet $umodel $uw $ul 1 down $ux $dac(yu0)] y0 y1 pad
        lappend gates $ux
        set dac(pad) $pad
    }
    strip [expr {$ux - $ustrip}] $dac(vss) [expr {$y0 + 0.2}]
    via1_at [expr {$ux - $ustrip}] $dac(vss)
    if {$drain eq "xleg"} {
        strip [expr {$ux + $ustrip}] $dac(xleg) [expr {$y0 + 0.2}]
        via1_at [expr {$ux + $ustrip}] $dac(xleg)
        lappend dac_span(xleg) [expr {$ux + $ustrip}]
    } else {
        strip [expr {$ux + $ustrip}] [expr {$y1 - 0.2}] [expr {$dac(yc0) + 0.2}]
    }

    # cascode, drain up to the vbn bus, gate onto its track
    lassign [fet $cmodel $cw $cl 1 up $cx $dac(yc0)] y0 y1 pad
    if {$gate eq ""} {
        foreach side {-1 1} {
            strip [expr {$cx + $side * $cstrip}] [expr {$y1 - 0.2}] $dac(t0)
            via1_at [expr {$cx + $side * $cstrip}] $dac(t0)
        }
        mcon_at [expr {$cx - 0.165}] $pad
    } else {
        strip [expr {$cx + $cstrip}] [expr {$y1 - 0.2}] [expr {$dac(bus) + 0.115}]
        lappend drains [expr {$cx + $cstrip}]
        mcon_at [expr {$cx - 0.165}] $pad
        strip [expr {$cx - 0.165}] $pad $dac_track($gate)
        via1_at [expr {$cx - 0.165}] $dac_track($gate)
        lappend dac_span($gate) [expr {$cx - 0.165}]
    }
}

# vbn, with the unit gates on metal2 and the cascode drains on metal1,
# joined past the last column
foreach x $gates { via_stack $x $dac(pad) }
via1_at $dac(joint) $dac(pad)
hwire metal2 [expr {[lindex $gates 0] - 0.2}] [expr {$dac(joint) + 0.2}] $dac(pad) 0.14
strip $dac(joint) $dac(pad) $dac(bus)
hwire metal1 [expr {[lindex $drains 0] - 0.115}] [expr {$dac(joint) + 0.115}] $dac(bus)
via1_at $dac(joint) $dac(bus)
hwire metal2 $dac(joint) [expr {$xmax + 0.19}] $dac(bus) 0.14

# leg cascode at the left end, drain on the vbp rail, sources joined below
# and taken down to the leg track, gate fed from the vcas track
lassign $size(leg_cas) model w l
set x_lc [expr {$xmin + 2.2}]
set y0 [expr {max(0.5, $vbp_y - $w / 4.0)}]
if {$vbp_y < $y0 + 0.4 || $vbp_y > $y0 + $w / 2.0 - 0.4} { error "vbp rail misses the leg cascode's drain" }
lassign [fet $model [expr {$w / 2.0}] $l 2 up $x_lc $y0] y0 y1 pad
set pitch [expr {$l + 0.29}]
via1_at $x_lc $vbp_y
set y_src [expr {$y0 - 0.6}]
foreach side {-1 1} { strip [expr {$x_lc + $side * $pitch}] $y_src [expr {$y0 + 0.2}] }
hwire metal1 [expr {$x_lc - $pitch - 0.115}] [expr {$x_lc + $pitch + 0.115}] $y_src
via1_at $x_lc $y_src
via2_at $x_lc $y_src
rect metal3 [expr {$x_lc - 0.19}] [expr {$dac_track(xleg) - 0.2}] [expr {$x_lc + 0.19}] [expr {$y_src + 0.2}]
via2_at $x_lc $dac_track(xleg)
lappend dac_span(xleg) $x_lc
set x_gate [expr {$x_lc - 1.6}]
rect li [expr {$x_gate - 0.085}] [expr {$pad - 0.085}] [expr {$x_lc + $pitch - 0.145}] [expr {$pad + 0.085}]
via_stack $x_gate $pad
via2_at $x_gate $pad
rect metal3 [expr {$x_gate - 0.19}] [expr {$dac_track(vcas) - 0.2}] [expr {$x_gate + 0.19}] [expr {$pad + 0.2}]
via2_at $x_gate $dac_track(vcas)
lappend dac_span(vcas) $x_gate

# bypass capacitors right of it, their wells merged with the line's well and
# their guard rings strapped up to its VDD rail
set cap_sd [expr {$dx2 - 0.24}]
set cap_ring [expr {$cx2 - 0.265}]
set cap_left [expr {$x_lc + $pitch + 1.1}]
set cap_xs {}
set x [expr {$cap_left - $cx1}]
foreach k {1 2} {
    box values 0 0 0 0
    getcell $cap_cell child 0 0 parent ${x}um ${cap_y}um
    lappend cap_xs $x
    set pad [expr {$cap_y + ($py1 + $py2) / 2.0}]
    strip $x $pad $vbp_y
    via1_at $x $vbp_y
    foreach side {-1 1} {
        rect metal1 [expr {$x + $side * $cap_sd}] [expr {$cap_y - 3.0}] [expr {$x + $side * ($cap_ring + 0.085)}] [expr {$cap_y + 3.0}]
        strip [expr {$x + $side * $cap_ring}] [expr {$cap_y + $cy2 - 1.0}] [expr {$line(base) + 0.3}]
    }
    set x [expr {$x + $cx2 - $cx1 + 0.6}]
}
set cap_right [expr {[lindex $cap_xs end] + $cx2}]
rect nwell $cap_left [expr {$cap_y + $cy1}] $cap_right $line(base)

# vbp rail from the leg cascode to the bias rows' track. Past the capacitors
# it runs over a strip of their well, which keeps it off the substrate.
hwire metal2 [expr {$x_lc - 0.2}] [expr {$bias_left + 0.2}] $vbp_y [expr {$track_width / 2.0}]
rect nwell $cap_right [expr {$vbp_y - 0.8}] [expr {$bias_left - 0.5}] [expr {$vbp_y + 0.8}]

# tracks, fed from the channels above on metal3
foreach net [concat $gate_nets xleg] {
    if {$net eq "VSS"} { continue }
    set xs $dac_span($net)
    if {[info exists feed($net)]} {
        lappend xs $feed($net)
        via2_at $feed($net) $dac_track($net)
        rect metal3 [expr {$feed($net) - 0.19}] [expr {$dac_track($net) - 0.2}] \
            [expr {$feed($net) + 0.19}] [track_y a0 $net]
    }
    hwire metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] $dac_track($net) 0.14
}

# VSS rails with taps, tracks, straps at both ends and risers from above
foreach y [list $dac(vss) $dac(t0)] {
    hwire metal2 [lindex $dac(strap) 0] [lindex $dac(strap) 1] $y 0.14
}
foreach y [list $dac(top_rail) $dac(bottom_rail)] {
    box values [expr {[lindex $dac(strap) 0] + 0.5}]um [expr {$y - 0.085}]um [expr {[lindex $dac(strap) 1] - 0.5}]um [expr {$y + 0.085}]um
    sky130::subconn_draw
    sky130::mcon_draw
    hwire metal1 $xmin $xmax $y 0.3
}
foreach x $dac(strap) {
    strip $x $dac(bottom_rail) $dac(top_rail)
    via1_at $x $dac(vss)
    via1_at $x $dac(t0)
}
foreach x [list [expr {$bias_left + 0.8}] [expr {$xmax - 0.8}]] {
    rect metal3 [expr {$x - 0.19}] [expr {$dac(top_rail) - 0.2}] [expr {$x + 0.19}] [track_y a0 VSS]
    via2_at $x $dac(top_rail)
    via1_at $x $dac(top_rail)
}

box values [expr {$xmax - 0.4}]um [expr {$dac(bus) - 0.14}]um [expr {$xmax + 0.19}]um [expr {$dac(bus) + 0.14}]um
label vbn c metal2
port make [expr {[lsearch $port_order vbn] + 1}]

select top cell
lassign [lmap v [box values] {magic::i2u $v}] x1 y1 x2 y2
puts "mt_core: [format %.2f [expr {$x2 - $x1}]] um by [format %.2f [expr {$y2 - $y1}]] um"
writeall force
gds write mt_core.gds
quit -noprompt
