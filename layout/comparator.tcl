# comparator layout

# start clean in build/layout
set root [pwd]
set out $root/build/layout
file mkdir $out
cd $out
foreach old [glob -nocomplain *.mag comparator.gds] { file delete $old }
puts "comparator layout: drawing in $out"

# Read device sizes and nets from the schematic, so that a resize needs no edit here.
# Placement and wiring are this script's, and LVS checks them against the schematic.
set devices [dict create]
set handle [open $root/spice/comparator.spice]
foreach line [split [read $handle] "\n"] {
    if {![regexp {^(X\S+)\s+(.*)$} $line -> name rest]} continue
    set words [regexp -all -inline {\S+} $rest]
    set params [dict create ng 1]
    set nets {}
    foreach word $words {
        if {[regexp {^(\w+)=([0-9.]+)u?$} $word -> key value]} {
            dict set params $key $value
        } elseif {[string match sg13_* $word] || $word eq "cap_cmim"} {
            dict set params type $word
        } else {
            lappend nets $word
        }
    }
    dict set params nets $nets
    dict set devices $name $params
}
close $handle

# grid and pitches (um)
proc snap {value} { return [expr {round($value / 0.005) * 0.005}] }
set track_pitch 0.6
set trunk_pitch 1.0

# draw one rectangle of a layer
proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1,$x2)}]] [snap [expr {min($y1,$y2)}]] \
        [snap [expr {max($x1,$x2)}]] [snap [expr {max($y1,$y2)}]]
    paint $layer
}

# draw a via with its two metal pads
proc via {cut below above x y} {
    set half 0.1
    set pad 0.2
    if {$cut eq "via5"} { set half 0.45; set pad 0.9 }
    rect $cut [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}]
    rect $below [expr {$x-$pad}] [expr {$y-$pad}] [expr {$x+$pad}] [expr {$y+$pad}]
    rect $above [expr {$x-$pad}] [expr {$y-$pad}] [expr {$x+$pad}] [expr {$y+$pad}]
}

# make a device cell once and record its terminals and outline
set cells [dict create]
proc device_cell {type w l nf} {
    global cells
    set name [string map {. p} "${type}_w${w}_l${l}_n${nf}"]
    if {[dict exists $cells $name]} { return $name }
    load $name -silent
    if {$type eq "cap_cmim"} {
        set params [dict merge [sg13g2::cap_cmim_defaults] [list w $w l $l]]
        sg13g2::cap_cmim_draw $params
    } else {
        set per_finger [expr {$w / $nf}]
        set params [dict merge [sg13g2::${type}_defaults] \
            [list w $per_finger l $l nf $nf guard 0 topc 1 botc 0 conn_gates 0]]
        # Move the gate contact out on narrow fingers. At the generator's spacing its
        # metal1 came within 0.18 um of the drain and source contacts.
        if {$per_finger < 0.7} { dict set params gate_to_polycont 0.36 }
        sg13g2::${type}_draw $params
    }
    save $name
    select top cell
    set outline [box values]
    set terminals {}
    set scale 0.01
    set handle [open $name.mag]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^magscale 1 2} $line]} { set scale 0.005 }
        if {[regexp {^rlabel \S+ (-?\d+) (-?\d+) \S+ \S+ \S+ (\S+)} $line -> x y label]} {
            lappend terminals [list $label $x $y]
        }
    }
    close $handle
    set scaled {}
    foreach terminal $terminals {
        lassign $terminal label x y
        lappend scaled [list $label [expr {$x * $scale}] [expr {$y * $scale}]]
    }
    dict set cells $name [list outline $outline terminals $scaled]
    return $name
}


# terminals of a device cell as {net-index x y direction}, one per stripe and gate
proc cell_terminals {cell type nf} {
    global cells
    set found [dict create]
    foreach terminal [dict get [dict get $cells $cell] terminals] {
        lassign $terminal label x y
        dict set found $label [list $x $y]
    }
    if {$type eq "cap_cmim"} {
        return [list [concat 0 [dict get $found C1] top] [concat 1 [dict get $found C2] bottom]]
    }
    if {$nf == 1} {
        return [list [concat 0 [dict get $found D] down] [concat 1 [dict get $found G] up] \
                    [concat 2 [dict get $found S] down]]
    }
    lassign [dict get $found D0] x0 y0
    lassign [dict get $found S1] x1 y1
    set pitch [expr {$x1 - $x0}]
    set result {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend result [list [expr {$k % 2 ? 2 : 0}] [expr {$x0 + $k * $pitch}] $y0 down]
    }
    lassign [dict get $found G0] gx gy
    for {set k 0} {$k < $nf} {incr k} {
        lappend result [list 1 [expr {$gx + $k * $pitch}] $gy up]
    }
    return $result
}

# record a schematic device at x in a row, flipped left to right if asked
set placed {}
proc place {name x row {flip 0}} {
    global placed
    lappend placed [list $name [snap $x] $row $flip]
}

# width of a device
proc device_width {name} {
    global devices cells
    set d [dict get $devices $name]
    set cell [device_cell [dict get $d type] [dict get $d w] [dict get $d l] [dict get $d ng]]
    lassign [dict get [dict get $cells $cell] outline] x1 y1 x2 y2
    return [expr {$x2 - $x1}]
}

# place mirrored pairs outward from the axis, P's side on the left
proc mirrored_row {row pairs {start 0.0} {gap 1.2}} {
    set x $start
    foreach pair $pairs {
        lassign $pair left right
        set width [device_width $left]
        set centre [expr {$x + $gap + $width / 2.0}]
        place $left [expr {-$centre}] $row 0
        place $right $centre $row 1
        set x [expr {$x + $gap + $width}]
    }
    return $x
}

# place devices left to right from x
proc plain_row {row names x {gap 1.2}} {
    foreach name $names {
        set width [device_width $name]
        place $name [expr {$x + $width / 2.0}] $row 0
        set x [expr {$x + $width + $gap}]
    }
    return $x
}

# rows, bottom to top, with the kind of each: n (substrate taps), p (one well),
# w (a well a device), c (capacitors)
# The floating gates GP and GN and the integrating nodes P and Q stay within the top
# rows, away from the clock and enable logic at the bottom. A 2.9 fF crossing of GN
# with OUTP had put 24 mV of offset on the first drawing.
set rows {
    logic_n n  logic_p p  driver_n n  driver_p p  latch_p p
    core_n n  pair n  switch_n n  switch_p w  hold c
}

# control logic
plain_row logic_n {XMCK1N XMCK2N XMCK3N XMCALN} 1.0
plain_row logic_n {XMEI3 XMEI4 XMEI5 XMER3 XMER4 XMER5} -16.0
plain_row logic_p {XMCK1P XMCK2P XMCK3P XMCALP} 1.0
plain_row logic_p {XMEI1 XMEI2 XMEI6 XMER1 XMER2 XMER6} -20.0

# set-reset latch with the output driver on the axis, and the trim line drivers,
# TP on P's side and TB on Q's
place XMDN 0 driver_n
place XMDP 0 driver_p
mirrored_row driver_n {
    {XMLS XMLC} {XML4 XML2} {XMJ0N XMI0N} {XMJ1N XMI1N} {XMJ2N XMI2N} {XMJ3N XMI3N} {XMJ4N XMI4N} {XMJ5N XMI5N}
} 0.8
mirrored_row driver_p {
    {XML3 XML1} {XMJ0P XMI0P} {XMJ1P XMI1P} {XMJ2P XMI2P} {XMJ3P XMI3P} {XMJ4P XMI4P} {XMJ5P XMI5P}
} 1.0

# latch PMOS, precharge and the set and clear pull-ups, tail precharge on the axis
place XMTP 0 latch_p
mirrored_row latch_p {{XM5 XM6} {XMR1 XMR2} {XMR3 XMR4} {XMB1P XMB2P}} 0.6

# latch NMOS, the tail on the axis and the two trim arrays, Q's mirrored about it
place XMT 0 core_n
mirrored_row core_n {
    {XM3 XM4} {XMB1N XMB2N} {XCPC XCQC} {XCP0 XCQ0} {XCP1 XCQ1} {XCP2 XCQ2} {XCP3 XCQ3} {XCP4 XCQ4} {XCP5 XCQ5}
} 0.8 0.6

# input pair: four 4 um fingers in an ABBA row with a dummy at each end
dict set devices XDUMMY [dict create type sg13_lv_nmos w 4 l 0.5 ng 1 nets {VSS VSS VSS VSS}]
foreach name {XM1 XM2} {
    dict set devices ${name}_FINGER [dict merge [dict get $devices $name] {w 4 ng 1}]
}
set pair_order {XDUMMY XM1_FINGER XM2_FINGER XM2_FINGER XM1_FINGER XDUMMY}
set finger_pitch 2.4
set x [expr {-2.5 * $finger_pitch}]
foreach name $pair_order {
    place $name $x pair
    set x [expr {$x + $finger_pitch}]
}

# input switches, the PMOS each in its own well tied to its input side
mirrored_row switch_n {{XMSPN XMSNN} {XMRPN XMRNN}} 0.6
mirrored_row switch_p {{XMSPP XMSNP} {XMRPP XMRNP}} 0.6 3.4

# hold capacitors
mirrored_row hold {{XCHP XCHN}} 0.6 3.0

puts "comparator layout: [llength $placed] devices placed"

# collect terminals and row heights
set kinds [dict create]
foreach {row kind} $rows { dict set kinds $row $kind; set low($row) 0.0; set high($row) 0.0 }
set drops {}
set taps {}
set wells {}
set stacks {}
set xmin 0.0
set xmax 0.0
foreach item $placed {
    lassign $item name x row flip
    set d [dict get $devices $name]
    set type [dict get $d type]
    set nf [dict get $d ng]
    set cell [device_cell $type [dict get $d w] [dict get $d l] $nf]
    lassign [dict get [dict get $cells $cell] outline] x1 y1 x2 y2
    set low($row) [expr {min($low($row), $y1)}]
    set high($row) [expr {max($high($row), $y2)}]
    set xmin [expr {min($xmin, $x + $x1)}]
    set xmax [expr {max($xmax, $x + $x2)}]
    set side [expr {$flip ? -1 : 1}]
    set nets [dict get $d nets]
    foreach terminal [cell_terminals $cell $type $nf] {
        lassign $terminal index dx dy dir
        set net [lindex $nets $index]
        set px [expr {$x + $side * $dx}]
        if {$type eq "cap_cmim"} {
            # bring both plates down to metal2 beside each other below the plate
            if {$dir eq "top"} {
                set px [expr {$x + $side * 1.5}]
                lappend stacks [list top $x $px $row]
                lappend drops [list $net $px -5.3 down $row]
            } else {
                set px [expr {$x - $side * 2.5}]
                lappend stacks [list bottom $x $px $row]
                lappend drops [list $net $px -3.85 down $row]
            }
            continue
        }
        # Supply contacts drop straight onto the tap strip below the row, so no
        # supply track runs beside the signal tracks.
        set kind [dict get $kinds $row]
        if {$dir eq "down" && (($kind eq "n" && $net eq "VSS") || ($kind eq "p" && $net eq "VCTL"))} {
            lappend taps [list $px $dy $row]
            continue
        }
        lappend drops [list $net $px $dy $dir $row]
    }
    # a well of its own, with its tap beside the gate
    if {[dict get $kinds $row] eq "w"} {
        set tap [expr {$x + $side * 0.9}]
        lappend wells [list $x $x1 $x2 $y1 $y2 $tap]
        lappend drops [list [lindex $nets 3] $tap [expr {$y2 + 0.5}] up $row]
        set high($row) [expr {max($high($row), $y2 + 0.8)}]
    }
}
foreach {row kind} $rows {
    if {$kind eq "c"} { set low($row) -6.2 }
}

# sides of each net and the mirrored pairs
set sides [dict create]
set channels [dict create]
foreach drop $drops {
    lassign $drop net x dy dir row
    dict lappend sides $net [expr {$x < 0 ? "left" : "right"}]
    dict set channels $net "$row $dir" 1
}
set ports {INP INN VREF CAL CLK VCTL VSS T0 T1 T2 T3 T4 T5 DEC}
set shape [dict create]
foreach drop $drops {
    lassign $drop net x dy dir row
    dict lappend shape $net [list [format %.2f [expr {abs($x)}]] [format %.2f $dy] $dir $row]
}
set mirror [dict create]
set side_of [dict create]
foreach net [dict keys $sides] {
    set found [lsort -unique [dict get $sides $net]]
    dict set side_of $net [expr {[llength $found] > 1 ? "shared" : $found}]
}
foreach left [dict keys $side_of] {
    if {[dict get $side_of $left] ne "left"} continue
    foreach right [dict keys $side_of] {
        if {[dict get $side_of $right] ne "right" || [dict exists $mirror $right]} continue
        if {[lsort [dict get $shape $left]] eq [lsort [dict get $shape $right]]} {
            dict set mirror $left $right
            dict set mirror $right $left
            break
        }
    }
}

# a net needs a trunk if it reaches two channels or is a port
set trunked {}
foreach net [lsort [dict keys $side_of]] {
    if {[dict size [dict get $channels $net]] > 1 || $net in $ports} { lappend trunked $net }
}
foreach net $ports {
    if {$net ni [dict keys $side_of]} { error "comparator layout: port $net has no device" }
}
set row_index [dict create]
set index 0
foreach {row kind} $rows { dict set row_index $row $index; incr index }

# supplies get a trunk on each side, beyond the devices, where the taps meet them
set trunk_x [dict create]
set trunk_rows [dict create]
dict set trunk_x VSS [list [expr {$xmin - 2.0}] [expr {$xmax + 2.0}]]
dict set trunk_x VCTL [list [expr {$xmin - 2.7}] [expr {$xmax + 2.7}]]

# a trunk is free at x if no other trunk within 0.7 um shares a row with it
proc trunk_free {x first last} {
    global trunk_x trunk_rows trunk_pitch
    dict for {other xs} $trunk_x {
        if {![dict exists $trunk_rows $other]} continue
        lassign [dict get $trunk_rows $other] a b
        if {$last < $a || $first > $b} continue
        foreach ox $xs { if {abs($ox - $x) < $trunk_pitch - 0.001} { return 0 } }
    }
    return 1
}

# Every other trunk runs over the devices near the middle of its drops, so that its
# tracks stay short. Q's side takes the mirror image of P's.
foreach net $trunked {
    if {$net in {VSS VCTL} || [dict exists $trunk_x $net]} continue
    set xs {}
    set used {}
    foreach drop $drops {
        lassign $drop dnet x dy dir row
        if {$dnet eq $net} { lappend xs $x; lappend used [dict get $row_index $row] }
    }
    set xs [lsort -real $xs]
    set want [snap [lindex $xs [expr {[llength $xs] / 2}]]]
    set first [tcl::mathfunc::min {*}$used]
    set last [tcl::mathfunc::max {*}$used]
    set partner ""
    if {[dict exists $mirror $net] && [dict get $mirror $net] in $trunked} { set partner [dict get $mirror $net] }
    # The switch enables get a trunk on each side of the axis. With one trunk beside GP,
    # ENI coupled 0.8 fF into GP and 0.1 fF into GN, an offset that calibration never sees.
    set both [expr {$net in {ENI ENIB ENR ENRB}}]
    if {$both} { set want [expr {-abs($want) - 0.5}] }
    for {set k 0} {$k < 2000} {incr k} {
        set x [snap [expr {$want + ($k % 2 ? 1 : -1) * ($k + 1) / 2 * 0.1}]]
        if {![trunk_free $x $first $last]} continue
        if {$partner ne ""} {
            if {abs($x) < 0.35 || ![trunk_free [expr {-$x}] $first $last]} continue
            dict set trunk_x $partner [list [expr {-$x}]]
            dict set trunk_rows $partner [list $first $last]
        }
        if {$both} {
            if {$x > -0.5 || ![trunk_free [expr {-$x}] $first $last]} continue
            dict set trunk_x $net [list $x [expr {-$x}]]
        } else {
            dict set trunk_x $net [list $x]
        }
        dict set trunk_rows $net [list $first $last]
        break
    }
}
dict set trunk_rows VSS {0 100}
dict set trunk_rows VCTL {0 100}

# tracks of each channel, packed: shared nets first, then P's side with Q's mirror
# on the same track, each net from its trunk to its farthest drop
set track_of [dict create]
set track_count [dict create]
foreach {row kind} $rows {
    foreach dir {down up} {
        set spans [dict create]
        foreach drop $drops {
            lassign $drop net x dy dir_here row_here
            if {$row_here ne $row || $dir_here ne $dir} continue
            dict lappend spans $net $x
        }
        set intervals [dict create]
        dict for {net xs} $spans {
            if {[dict exists $trunk_x $net]} { lappend xs {*}[dict get $trunk_x $net] }
            dict set intervals $net [list [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]]
        }
        set groups {}
        foreach group {shared left right} {
            foreach net [lsort [dict keys $intervals]] {
                if {[dict get $side_of $net] ne $group} continue
                set members [list $net]
                if {[dict exists $mirror $net] && [dict exists $intervals [dict get $mirror $net]]} {
                    lappend members [dict get $mirror $net]
                }
                set seen 0
                foreach g $groups { if {$net in $g} { set seen 1 } }
                if {!$seen} { lappend groups $members }
            }
        }
        set taken [dict create]
        set count 0
        foreach members $groups {
            for {set t 0} {1} {incr t} {
                set fits 1
                foreach net $members {
                    lassign [dict get $intervals $net] a b
                    if {[dict exists $taken $t]} {
                        foreach used [dict get $taken $t] {
                            lassign $used c d
                            if {$a < $d + 0.3 && $c < $b + 0.3} { set fits 0 }
                        }
                    }
                }
                if {$fits} break
            }
            foreach net $members {
                dict set track_of "$row $dir $net" $t
                dict lappend taken $t [dict get $intervals $net]
            }
            set count [expr {max($count, $t + 1)}]
        }
        dict set track_count "$row $dir" $count
    }
}

# stack the rows: channel of drops down, taps, devices, taps, channel of drops up
set y 0.0
foreach {row kind} $rows {
    set base($row,down) [expr {$y + 0.6}]
    set y [expr {$y + ([dict get $track_count "$row down"] + 1) * $track_pitch}]
    if {$kind in {n p}} {
        set strip($row) [expr {$y + 0.8}]
        set well_bottom($row) [expr {$strip($row) - 0.6}]
        set y [expr {$y + 1.8}]
    } else {
        set y [expr {$y + 0.8}]
    }
    set centre($row) [snap [expr {$y - $low($row)}]]
    set y [expr {$centre($row) + $high($row)}]
    if {$kind eq "p"} {
        set y [expr {$y + 0.5}]
        set well_top($row) $y
    }
    set base($row,up) [expr {$y + 0.6}]
    set y [expr {$y + ([dict get $track_count "$row up"] + 1) * $track_pitch}]
}
puts [format "comparator layout: %.1f um by %.1f um of devices" [expr {$xmax - $xmin}] $y]
foreach {row kind} $rows { puts [format "comparator layout: row %s at %.2f (%.2f to %.2f), tracks %d down, %d up" $row $centre($row) $low($row) $high($row) [dict get $track_count "$row down"] [dict get $track_count "$row up"]] }

# place the devices
load comparator -silent
set count 0
foreach item $placed {
    lassign $item name x row flip
    set d [dict get $devices $name]
    set cell [device_cell [dict get $d type] [dict get $d w] [dict get $d l] [dict get $d ng]]
    load comparator -silent
    if {$flip} {
        getcell $cell h child 0 0 parent $x $centre($row)
    } else {
        getcell $cell child 0 0 parent $x $centre($row)
    }
    identify ${name}_[incr count]
}

# draw drops, each on metal2 from its terminal to its track, with a via2 there
set spans [dict create]
foreach drop $drops {
    lassign $drop net x dy dir row
    set from [expr {$centre($row) + $dy}]
    set track [expr {$base($row,$dir) + [dict get $track_of "$row $dir $net"] * $track_pitch}]
    # metal1 of the contact grown away from its neighbours to reach the minimum area
    if {$dir eq "down"} {
        rect m2 [expr {$x - 0.1}] [expr {$track - 0.15}] [expr {$x + 0.1}] $from
        if {$row ne "hold"} { rect m1 [expr {$x - 0.1}] [expr {$from - 0.4}] [expr {$x + 0.1}] $from }
    } else {
        rect m2 [expr {$x - 0.1}] $from [expr {$x + 0.1}] [expr {$track + 0.15}]
        rect m1 [expr {$x - 0.1}] $from [expr {$x + 0.1}] [expr {$from + 0.35}]
    }
    rect via2 [expr {$x - 0.1}] [expr {$track - 0.1}] [expr {$x + 0.1}] [expr {$track + 0.1}]
    dict lappend spans "$row $dir $net" $x
}

# draw tracks on metal3, out to the net's trunks
set trunk_y [dict create]
dict for {key xs} $spans {
    lassign $key row dir net
    set track [expr {$base($row,$dir) + [dict get $track_of $key] * $track_pitch}]
    if {[dict exists $trunk_x $net]} {
        foreach x [dict get $trunk_x $net] {
            lappend xs $x
            via via3 m3 m4 $x $track
            dict lappend trunk_y $net $track
        }
    }
    rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$track - 0.15}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$track + 0.15}]
}

# tie substrate and well taps to VSS and VCTL at both sides
foreach {row kind} $rows {
    if {$kind ni {n p}} continue
    set net [expr {$kind eq "n" ? "VSS" : "VCTL"}]
    set diffusion [expr {$kind eq "n" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "n" ? "psc" : "nsc"}]
    set s $strip($row)
    rect $diffusion $xmin [expr {$s - 0.2}] $xmax [expr {$s + 0.2}]
    rect $contact [expr {$xmin + 0.1}] [expr {$s - 0.1}] [expr {$xmax - 0.1}] [expr {$s + 0.1}]
    lassign [dict get $trunk_x $net] left right
    rect m1 [expr {$left - 0.2}] [expr {$s - 0.15}] [expr {$right + 0.2}] [expr {$s + 0.15}]
    foreach x [list $left $right] {
        via via1 m1 m2 $x $s
        via via2 m2 m3 $x $s
        via via3 m3 m4 $x $s
        dict lappend trunk_y $net $s
    }
    if {$kind eq "p"} {
        rect nwell [expr {$xmin - 0.6}] $well_bottom($row) [expr {$xmax + 0.6}] $well_top($row)
    }
}

# drop supply contacts onto their strips
foreach tap $taps {
    lassign $tap x dy row
    set s $strip($row)
    rect m2 [expr {$x - 0.1}] [expr {$s - 0.15}] [expr {$x + 0.1}] [expr {$centre($row) + $dy}]
    rect via1 [expr {$x - 0.1}] [expr {$s - 0.1}] [expr {$x + 0.1}] [expr {$s + 0.1}]
    rect m1 [expr {$x - 0.1}] [expr {$s - 0.15}] [expr {$x + 0.1}] [expr {$centre($row) + $dy}]
}

# wells of the input switches, each with its tap
foreach well $wells {
    lassign $well x x1 x2 y1 y2 tap
    set c $centre(switch_p)
    set t [expr {$c + $y2 + 0.5}]
    rect nwell [expr {min($x + $x1, $x - $x2, $tap - 0.3) - 0.4}] [expr {$c + $y1 - 0.4}] \
        [expr {max($x + $x2, $x - $x1, $tap + 0.3) + 0.4}] [expr {$t + 0.7}]
    rect nsd [expr {$tap - 0.3}] [expr {$t - 0.3}] [expr {$tap + 0.3}] [expr {$t + 0.3}]
    rect nsc [expr {$tap - 0.12}] [expr {$t - 0.12}] [expr {$tap + 0.12}] [expr {$t + 0.12}]
    rect m1 [expr {$tap - 0.2}] [expr {$t - 0.2}] [expr {$tap + 0.2}] [expr {$t + 0.2}]
    via via1 m1 m2 $tap $t
}

# bring the hold capacitors' plates down to metal2
foreach stack $stacks {
    lassign $stack plate x px row
    set c $centre($row)
    if {$plate eq "top"} {
        set v [expr {$c - 5.3}]
        rect m6 [expr {$px - 0.9}] [expr {$c - 6.2}] [expr {$px + 0.9}] $c
        via via5 m5 m6 $px $v
    } else {
        set v [expr {$c - 3.85}]
    }
    via via4 m4 m5 $px $v
    via via3 m3 m4 $px $v
    via via2 m2 m3 $px $v
}

# draw trunks on metal4
dict for {net ys} $trunk_y {
    foreach x [lsort -unique [dict get $trunk_x $net]] {
        rect m4 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] \
            [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
    }
}

# label every port on its trunk, in the schematic's order
set index 0
foreach net $ports {
    set x [lindex [dict get $trunk_x $net] 0]
    set top [tcl::mathfunc::max {*}[dict get $trunk_y $net]]
    box values [snap [expr {$x - 0.15}]] [snap [expr {$top - 0.15}]] [snap [expr {$x + 0.15}]] [snap [expr {$top + 0.15}]]
    label $net c metal4
    select area label
    port make [incr index]
    select clear
}

# check in Magic, then write the layout
select top cell
drc check
drc catchup
puts "comparator layout: Magic DRC count [drc list count total]"
save comparator
gds write comparator.gds
puts "comparator layout: wrote [file join [pwd] comparator.gds]"
quit -noprompt
