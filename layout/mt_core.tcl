# device sizes: model w l
array set size {
    starve     {pfet_01v8     8    0.5}
    input_p    {pfet_01v8_lvt 3    0.35}
    input_n    {nfet_01v8_lvt 1.5  0.15}
    switch_p   {pfet_01v8_lvt 4    0.35}
    summer_p   {pfet_01v8     0.9  0.15}
    summer_n   {nfet_01v8     0.65 0.15}
    divider_p  {pfet_01v8     1.32 0.15}
    divider_n  {nfet_01v8     0.65 0.15}
    logic_p    {pfet_01v8     0.84 0.15}
    logic_n    {nfet_01v8     0.42 0.15}
    unit       {nfet_01v8     1    2}
    cascode    {nfet_01v8     1    0.5}
    diode_p    {pfet_01v8     4    0.5}
    cas_diode  {nfet_01v8     0.42 1.3}
    cas_cap    {nfet_01v8     4    4}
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

proc via1_at {x y} {
    box values [expr {$x - 0.13}]um [expr {$y - 0.13}]um [expr {$x + 0.13}]um [expr {$y + 0.13}]um
    sky130::via1_draw
}

proc via2_at {x y} {
    box values [expr {$x - 0.14}]um [expr {$y - 0.14}]um [expr {$x + 0.14}]um [expr {$y + 0.14}]um
    sky130::via2_draw
}

# rows and channels, bottom to top
#   name  kind  gate side  S/D channel  gate channel
set rows {
    mirror  n down a1  a0
    cascode n up   a1  a2
    main_n  n up   b   mid
    main_p  p down top mid
}
set channels {a0 a1 a2 b mid top}

# tracks held at a fixed place in a channel: bottom and top lists
array set fixed_low {a0 {VSS} a1 {VSS} a2 {} b {VSS} mid {VSS} top {VDD}}
array set fixed_high {a0 {} a1 {} a2 {VSS} b {VSS} mid {VDD vbp VDD} top {}}

foreach {name kind side sd gate} $rows {
    set row_kind($name) $kind
    set row_side($name) $side
    set row_sd($name) $sd
    set row_gate($name) $gate
    set row_half($name) 0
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
    set order {a0 mirror a1 cascode a2 b main_n mid main_p top}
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

    # ports, in the order of the subcircuit
    set n 1
    foreach p $ports {
        lassign $p net chan side
        if {$side eq "top"} {
            foreach r $risers {
                lassign $r rnet x from to
                if {$rnet eq $net && $to eq "edge"} {
                    box values [expr {$x - 0.19}]um [expr {$top - 0.4}]um [expr {$x + 0.19}]um ${top}um
                    label $net c metal3
                }
            }
        } else {
            set y [track_y $chan $net]
            set x [expr {$side eq "left" ? $xmin : $xmax}]
            set x0 [expr {$side eq "left" ? $x - 0.19 : $x - 0.4}]
            box values ${x0}um [expr {$y - 0.19}]um [expr {$x0 + 0.59}]um [expr {$y + 0.19}]um
            label $net c metal2
        }
        port make $n
        incr n
    }
}

# columns: a pmos over an nmos in the main rows, a unit over its cascode in the array
set cursor(main) 0.0
set cursor(array) 0.0

proc column {area upper lower {min 0}} {
    global cursor ring_gap
    if {$area eq "main"} { set rows {main_p main_n} } else { set rows {cascode mirror} }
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

proc tied {spec rail} {
    if {$spec eq ""} { return {} }
    return [list [lindex $spec 0] [list $rail $rail $rail]]
}

# a dummy cell keeps the devices with every terminal on its rail
proc delay_cell {name in out {dummy 0}} {
    set mid ${name}_mid
    set sp1 ${name}_sp1
    set sp2 ${name}_sp2
    set pairs [list \
        [list starve [list VDD $sp1 vbp]] {} \
        [list input_p [list $sp1 $mid $in]] [list input_n [list VSS $mid $in]] \
        [list starve [list VDD $sp2 vbp]] {} \
        [list input_p [list $sp2 $out $mid]] [list input_n [list VSS $out $mid]] \
        [list summer_p [list VDD VDD $mid]] [list summer_n [list VSS VSS $mid]] \
        [list divider_p [list VDD VDD $mid]] [list divider_n [list VSS VSS $mid]]]
    set xs {}
    foreach {upper lower} $pairs {
        if {$dummy} { set upper [tied $upper VDD]; set lower [tied $lower VSS] }
        lappend xs [column main $upper $lower]
    }
    if {!$dummy} {
        riser $mid [lindex $xs 2] b top
        riser $out [lindex $xs 5] b edge
    }
}

proc divider_copy {tap} {
    column main [list divider_p [list VDD VDD $tap]] [list divider_n [list VSS VSS $tap]]
}

proc mux {name a en en_n out edge} {
    set sp ${name}_sp
    set ip ${name}_ip
    set in ${name}_in
    column main [list logic_p [list VDD $en_n $en]] [list logic_n [list VSS $en_n $en]]
    set x_en [column main [list starve [list VDD $sp vbp]] {}]
    column main [list input_p [list $sp $ip $a]] [list input_n [list VSS $in $a]]
    set x_out [column main [list switch_p [list $ip $out $en_n]] {}]
    column main {} [list input_n [list $in $out $en]]
    riser $en_n $x_en b top
    riser $out $x_out b [expr {$edge ? "edge" : "top"}]
}

proc mode_select {} {
    set x [column main [list logic_p {VDD cal_n cal}] [list logic_n {VSS cal_n cal}] 1.6]
    riser cal_n $x b top
}

proc bit_switch {k} {
    set code code$k
    set code_n code${k}_n
    set gate gate$k
    set x1 [column main [list logic_p [list VDD $code_n $code]] [list logic_n [list VSS $code_n $code]]]
    set x2 [column main [list logic_p [list vcas $gate $code]] [list logic_n [list VSS $gate $code]]]
    column main {} [list logic_n [list vcas $gate $code_n]]
    riser $code_n $x1 b top
    riser $gate $x2 a2 top
}

# dac array: a ring of dummies at the ends, units and legs common-centroid about bit 0
proc array_column {kind index} {
    switch $kind {
        D { set upper {cascode {VSS VSS VSS}}; set lower {unit {VSS VSS VSS}} }
        L { set upper {cascode {VSS VSS VSS}}; set lower [list unit {VSS vbp vbn}] }
        F { set upper [list cascode [list vbn xf_$index vcas]]; set lower [list unit [list VSS xf_$index vbn]] }
        default {
            set bit [string index $kind 1]
            set upper [list cascode [list vbn x${bit}_$index gate$bit]]
            set lower [list unit [list VSS x${bit}_$index vbn]]
        }
    }
    column array $upper $lower
}

set half_array {L F b3 L b2 b3 L F b1 L b3 b2 L F b3 L L F}
set array_order [concat D D $half_array b0 [lreverse [lreplace $half_array end end L]] D D]

# build
mode_select
delay_cell dl d0 d0 1
mux dmux pw_n cal_n dmux_en_n tap0 1
mux calmux tap7 cal calmux_en_n tap0 0
divider_copy tap0
for {set i 1} {$i <= 7} {incr i} {
    delay_cell d$i tap[expr {$i - 1}] tap$i
    if {$i < 7} { divider_copy tap$i }
}
delay_cell dr d0 d0 1
for {set k 0} {$k < 4} {incr k} { bit_switch $k }
set x_vbp [column main [list diode_p {VDD vbp vbp}] {}]
riser vbp $x_vbp a1 top
riser vcas [column main {} {} 1.0] a2 top

foreach kind $array_order {
    if {![info exists used($kind)]} { set used($kind) 0 }
    array_column $kind $used($kind)
    incr used($kind)
}
foreach {kind count} {F 7 b0 1 b1 2 b2 4 b3 8 L 15} {
    if {$used($kind) != $count} { error "array holds $used($kind) of $kind, not $count" }
}
set x_vbn [expr {$cursor(array) + 0.5}]
set cursor(array) [expr {$cursor(array) + 1.5}]
riser vbn $x_vbn a0 a1
column array {cas_diode {vcas VSS vcas}} {}
set x_vcas [column array {cas_cap {VSS VSS vcas}} {}]
riser vcas $x_vcas a0 a2

# cascode bias resistor, folded to fit beside the array. The kit's cell loses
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
set xmin -3.0
set xmax [expr {max($cursor(main), $cursor(array)) + 2.0}]
riser VSS [expr {$xmin + 0.8}] a0 mid
riser VDD [expr {$xmin + 1.6}] mid top
riser VSS [expr {$xmax - 0.8}] a0 mid
riser VDD [expr {$xmax - 1.6}] a0 top

foreach {net chan side} {
    pw_n mid left  cal mid left
    code3 mid right  code2 mid right  code1 mid right  code0 mid right
    vbn a0 right  vbp mid right
    tap0 {} top  tap1 {} top  tap2 {} top  tap3 {} top
    tap4 {} top  tap5 {} top  tap6 {} top  tap7 {} top
    VDD top left  VSS b left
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
add_riser_pins
assign_tracks $xmin $xmax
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

puts "mt_core: [format %.2f [expr {$xmax - $xmin}]] um by [format %.2f $top] um"
select top cell
writeall force
gds write mt_core.gds
quit -noprompt
