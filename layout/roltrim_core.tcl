# Roltrim comparator core, placed from the kit's device generators and wired by hand

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file delete -force $out
file mkdir $out
cd $out

# Device sizes come from the schematics, so a size change there is picked up here.
# The tables below give only what the layout adds: fingers, stripe nets and placement.

proc read_sizes {root} {
    global size
    foreach block {preamp latch trimgm memsw} {
        set file [open [file join $root circuits roltrim_$block.spice]]
        set text [read $file]
        close $file
        regsub -all {\n\+} $text { } text
        foreach line [split $text \n] {
            set words [regexp -all -inline {\S+} $line]
            if {![regexp -nocase {^x} [lindex $words 0]]} continue
            set params [dict create m 1]
            set nodes {}
            foreach word [lrange $words 1 end] {
                if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                    dict set params [string tolower $key] $value
                } else {
                    lappend nodes $word
                }
            }
            dict set params model [lindex $nodes end]
            dict set params nodes [lrange $nodes 0 end-1]
            set size($block.[lindex $words 0]) $params
        }
    }
}

# Device rows
#
# Each device is: name, the schematic instance of each finger ("-" for a dummy), the stripe
# nets from left to right, and options. Gate nets come from the schematic. Options:
# pads {NET top|bottom ...} picks the gate contact row where a finger has both,
# extend {NET UM} lengthens that net's stripes upwards so that its strap gets a row of its
# own on a 0.42 um device, and topc or set_y_to_guard go to the generator.

set device_rows {
    S1 {dn {preamp.xdin preamp.xdcn} {inn gn inn} {}
        dp {preamp.xdip preamp.xdcp preamp.xdcp preamp.xdip} {inn gn inn gn inn} {pads {sel top selb bottom}}}
    S2 {sn {preamp.xsin preamp.xscn} {inp gp vcal} {}
        sp {preamp.xsip preamp.xscp preamp.xscp preamp.xsip} {inp gp vcal gp inp} {pads {sel top selb bottom}}}

    P1 {tailb {24 preamp.xtb} {alternate vss tailb} {}}
    P2 {tailc {24 preamp.xtc} {alternate tailb tail} {}}
    P3 {casbias {preamp.xcr} {tail vcas} {topc 0 extend {vcas 0.5} set_y_to_guard 0.6}}
    P4 {pair {- preamp.xinp preamp.xinp preamp.xinn preamp.xinn preamp.xinn preamp.xinn preamp.xinp preamp.xinp -}
            {tail tail dn tail dp tail dp tail dn tail tail} {pads {gp top gn bottom}}
        casn {preamp.xcan preamp.xcan} {dn on dn} {}
        casp {preamp.xcap preamp.xcap} {dp op dp} {}}

    R1 {loadp {preamp.xrlp} {op vdd} {}
        loadn {preamp.xrln} {on vdd} {}
        degen {trimgm.xrdeg} {ta tb} {}}

    L1 {tla {latch.xtail} {vss s} {}
        tlb {latch.xtail} {s vss} {}}
    L2 {in1 {latch.xin1 latch.xin1} {s x s} {}
        in2 {latch.xin2 latch.xin2} {s y s} {}}
    L3 {n1 {latch.xn1} {x outa} {}
        n2 {latch.xn2} {outb y} {}}
    L4 {r3 {latch.xr3} {vdd x} {}
        r4 {latch.xr4} {y vdd} {}}
    L5 {r1 {latch.xr1} {vdd outa} {}
        r2 {latch.xr2} {outb vdd} {}}
    L6 {p1 {latch.xp1} {vdd outa} {}
        p2 {latch.xp2} {outb vdd} {}}

    T1 {rdf {memsw.xrdf} {vss injf} {}}
    T2 {sfn {memsw.xsfn} {injf hold} {topc 0 extend {hold 0.5} set_y_to_guard 0.6}}
    T3 {rdc {memsw.xrdc} {vss injc} {}}
    T4 {scn {memsw.xscn memsw.xscn} {hold injc hold} {}}
    T5 {psn {memsw.xpsn} {vmid hold} {}}
    T6 {ttail {trimgm.xta trimgm.xtb trimgm.xtb trimgm.xta trimgm.xta trimgm.xtb trimgm.xtb trimgm.xta}
            {ta vss tb vss ta vss tb vss ta} {}}
    T7 {pa1 {- trimgm.xpa trimgm.xpa -} {ta ta op ta ta} {pads {hold top}}
        pb1 {- trimgm.xpb trimgm.xpb -} {tb tb on tb tb} {pads {vmid bottom}}}
    T8 {pb2 {- trimgm.xpb trimgm.xpb -} {tb tb on tb tb} {pads {vmid top}}
        pa2 {- trimgm.xpa trimgm.xpa -} {ta ta op ta ta} {pads {hold bottom}}}

    M1 {ruf {memsw.xruf} {injf vdd} {}}
    M2 {sfp {memsw.xsfp} {injf hold} {topc 0 extend {hold 0.5} set_y_to_guard 0.6}}
    M3 {ruc {memsw.xruc} {injc vdd} {}}
    M4 {scp {memsw.xscp memsw.xscp} {hold injc hold} {}}
    M5 {psp {memsw.xpsp} {vmid hold} {}}
}

# Columns from left to right, each a stack of rows from the bottom (a number is a gap in um).
# Nets listed under left leave the column to the channel on its left, the others to the
# channel on its right. rail is the side on which the guard rings meet their supply,
# order fixes the trunks of the channel on the column's right, align right pushes the
# rows against that channel (the memory switches, to keep the injection nets short), push
# does the same for the rows it lists, and top raises the column to meet the bus.
#
# Switch S and its dummy stand in rows of their own, each an NMOS and a PMOS device side by
# side, so that gp and gn see the same wiring.
#
# The cascode diode is 0.42 um wide, too short for its ring's vss strap to pass the pair's
# gate contact rows, so it has a row of its own under the pair, against the channel where
# tail and vcas run.
#
# The latch is a mirror column: each row is an x-side device and its y-side twin, and every
# contact leaves on its own half's side, so the two halves see the same wiring. The trunks
# on either side are ordered as mirror images from the latch outwards, and s, which both
# halves share, is joined by a metal-3 jumper on the axis instead of a trunk.

set columns {
    S  {rows {S1 S2} left {inp inn vcal sel selb vss vdd} rail left top 1}
    P  {rows {P1 P2 P3 P4} left {gp gn vss} rail left top 1 push {P3}
        order {tail dn tailb dp vbnc op vbn on vcas}}
    R  {rows {R1} left {} rail right
        order {tb on ta op vss clkl vdd outb outa x}}
    L  {rows {L1 L2 L3 1.2 L4 L5 L6} mirror 1 local {s} rail outer top 1
        order {y outb outa vdd clkl vss on tb op ta vbn parkf shf parkc shc pre}}
    T  {rows {T1 T2 T3 T4 T5 T6 T7 T8} left {ta tb op on vbn vss parkf shf parkc shc pre} rail left
        align right order {injf injc vmid hold}}
    M  {rows {M1 M2 M3 M4 M5} left {hold vmid injf injc} rail right}
}

# Bus rows from the bottom; outa and outb sit either side of clkl, between the two supplies,
# and op and on are kept apart
set bus_order {vss outa clkl outb vdd ta op vbn on tb}

# The preamp outputs must recover within the 2 ns between S's return to inp and the next
# evaluation, so their trunks and bus rows get extra room from their neighbours.
set spaced_nets {op on}
set extra_space 120

# MIM capacitors on metal 3 and 4 over a column, bottom plate on vss, stacked down from the
# column's top or from the foot of the row named: the preamp's pole capacitors over the loads,
# and the cascode gate's decoupling under the cascodes, over the tails and the cascode diode,
# where no signal strap of the preamp runs beneath it.
set capacitors {
    R {} {preamp.xcon preamp.xcop}
    P P4 {preamp.xcvc}
}

# inner nets that benches probe, by instance
set probed_nets {
    "" {op on}
    xpre {tail dn dp gp gn}
    xtrim {ta tb}
}

set ports {vdd vss inp inn vcal vbn vbnc vcas vmid hold injf injc clkl sel selb
    pre preb upbf parkf shf shfb upbc parkc shc shcb outa outb}

# Wiring in internal units of 5 nm. Vias are drawn square: via1 52, via2 56, via3 64.
# Straps (metal 2) are 64 wide, trunks (metal 3) 68 and bus rows (metal 4) 80, and each
# ends 40 beyond its last via.
set strap_pitch 92
set trunk_width 68
set trunk_pitch 128
set bus_pitch 140
set channel_margin 160
set device_gap 100
set well_gap 240
set row_gap 100

proc u {microns} {
    return [expr {int(round($microns * 200.0))}]
}

proc paint_box {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# Geometry of a generated cell, read back from its .mag
proc cell_rects {cell} {
    load $cell
    save $cell
    set file [open $cell.mag]
    set layer ""
    set rects [dict create]
    set fixed {}
    while {[gets $file line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend rects $layer [list $x1 $y1 $x2 $y2]
        }
        if {[regexp {^string FIXED_BBOX (.*)$} $line -> fixed]} continue
    }
    close $file
    dict set rects fixed $fixed
    return $rects
}

proc sort_by_x {rects} {
    return [lsort -real -command {apply {{a b} {
        expr {([lindex $a 0] + [lindex $a 2]) - ([lindex $b 0] + [lindex $b 2])}
    }}} $rects]
}

read_sizes $root

# One gencell for each distinct parameter set
proc generate {model params} {
    global generated
    set key [list $model $params]
    if {![info exists generated($key)]} {
        set cell [magic::gencell_makecell sky130::$model {*}$params]
        set generated($key) [list $cell [cell_rects $cell]]
        load roltrim_core
    }
    return $generated($key)
}

load roltrim_core
snap internal
box values 0 0 0 0

# Finger and stripe shorthands: {24 INSTANCE} and {alternate NET NET}
proc expand_fingers {fingers} {
    if {[llength $fingers] == 2 && [string is integer [lindex $fingers 0]]} {
        return [lrepeat [lindex $fingers 0] [lindex $fingers 1]]
    }
    return $fingers
}

proc expand_stripes {stripes count} {
    if {[lindex $stripes 0] eq "alternate"} {
        set list {}
        for {set i 0} {$i <= $count} {incr i} {
            lappend list [lindex $stripes [expr {1 + $i % 2}]]
        }
        return $list
    }
    return $stripes
}

# Build a device's generator call, check its wiring against the schematic
proc describe {name fingers stripes options} {
    global size
    set fingers [expand_fingers $fingers]
    set count [llength $fingers]
    set stripes [expand_stripes $stripes $count]
    set real [lsearch -all -inline -not -exact $fingers -]
    set first [lindex $real 0]
    set model [dict get $size($first) model]
    set l [dict get $size($first) l]
    set nodes [dict get $size($first) nodes]
    set kind mos
    if {[string match *res_* $model]} {set kind res}
    set is_p [string match *pfet* $model]

    if {$kind eq "res"} {
        if {[lsort [lrange $nodes 0 1]] ne [lsort $stripes]} {
            error "$name: stripes $stripes differ from $first ($nodes)"
        }
        set params [list l $l viagl 100 viagr 100]
        return [dict create kind res model $model params $params stripes $stripes gates {} body [lindex $nodes 2]]
    }

    # finger width: the instance's total width over its fingers in the whole layout
    global finger_count
    set w [expr {[dict get $size($first) w] * [dict get $size($first) m] / double($finger_count($first))}]
    set gates {}
    for {set i 0} {$i < $count} {incr i} {
        set inst [lindex $fingers $i]
        set pair [list [lindex $stripes $i] [lindex $stripes [expr {$i + 1}]]]
        if {$inst eq "-"} {
            if {[lindex $pair 0] ne [lindex $pair 1]} {error "$name: dummy finger [expr {$i + 1}] is not shorted"}
            lappend gates [lindex $pair 0]
            continue
        }
        set n [dict get $size($inst) nodes]
        if {[dict get $size($inst) model] ne $model || [dict get $size($inst) l] != $l} {
            error "$name: finger [expr {$i + 1}] ($inst) is another device type"
        }
        set fw [expr {[dict get $size($inst) w] * [dict get $size($inst) m] / double($finger_count($inst))}]
        if {abs($fw - $w) > 1e-6} {error "$name: fingers of unequal width"}
        if {[lsort $pair] ne [lsort [list [lindex $n 0] [lindex $n 2]]]} {
            error "$name: finger [expr {$i + 1}] ($inst) sits between $pair, not [lindex $n 0] and [lindex $n 2]"
        }
        lappend gates [lindex $n 1]
    }
    if {abs($w * 200 - round($w * 200)) > 1e-6} {error "$name: finger width $w is off the 5 nm grid"}
    set params [list w [format %.3f $w] l $l nf $count viagl 100 viagr 100]
    foreach key {topc botc set_y_to_guard} {
        if {[dict exists $options $key]} {lappend params $key [dict get $options $key]}
    }
    return [dict create kind mos model $model params $params stripes $stripes gates $gates \
        body [expr {$is_p ? "vdd" : "vss"}] pmos $is_p]
}

# Count the fingers drawn for each schematic instance
foreach {row devices} $device_rows {
    foreach {name fingers stripes options} $devices {
        foreach inst [expand_fingers $fingers] {
            if {$inst eq "-"} continue
            if {![info exists finger_count($inst)]} {set finger_count($inst) 0}
            incr finger_count($inst)
        }
    }
}

# Devices in a row share guard ring sides when they are equally tall and on one supply;
# otherwise they stand apart, further where a well meets the substrate taps
proc ring_gap {a b} {
    global device_gap well_gap
    return [expr {[lindex $a 1] eq [lindex $b 1] ? $device_gap : $well_gap}]
}

# Rows: describe and generate every device, then learn each row's size
foreach {row devices} $device_rows {
    set width 0
    set height 0
    set last_key {}
    set row_devices($row) {}
    foreach {name fingers stripes options} $devices {
        set d [describe $name $fingers $stripes $options]
        lassign [generate [dict get $d model] [dict get $d params]] cell rects
        lassign [dict get $rects fixed] fx1 fy1 fx2 fy2
        dict set d cell $cell
        dict set d rects $rects
        dict set d options $options
        dict set d fingers [expand_fingers $fingers]
        set device($name) $d
        lappend row_devices($row) $name
        set key [list [expr {$fy2 - $fy1}] [dict get $d body]]
        if {$width > 0 && $key ne $last_key} {incr width [ring_gap $last_key $key]}
        incr width [expr {$fx2 - $fx1}]
        set height [expr {max($height, $fy2 - $fy1)}]
        set last_key $key
    }
    set row_size($row) [list $width $height]
}

# Nets leaving each column on either side
proc row_nets {row} {
    global row_devices device
    set nets {}
    foreach name $row_devices($row) {
        set d $device($name)
        lappend nets {*}[dict get $d stripes] {*}[dict get $d gates] [dict get $d body]
    }
    return [lsort -unique $nets]
}

set column_order [dict keys $columns]
foreach column $column_order {
    set spec [dict get $columns $column]
    set left_nets {}
    if {[dict exists $spec left]} {set left_nets [dict get $spec left]}
    set nets [dict create left {} right {}]
    set width 0
    set local {}
    if {[dict exists $spec local]} {set local [dict get $spec local]}
    foreach row [dict get $spec rows] {
        if {[string is double $row]} continue
        set width [expr {max($width, [lindex $row_size($row) 0])}]
        if {[dict exists $spec mirror]} {
            set names $row_devices($row)
            set half [expr {[llength $names] / 2}]
            foreach name $names index [lsearch -all $names *] {
                set d $device($name)
                set side [expr {$index < $half ? "left" : "right"}]
                foreach net [concat [dict get $d stripes] [dict get $d gates] [dict get $d body]] {
                    if {$net ni $local} {dict lappend nets $side $net}
                }
            }
            continue
        }
        foreach net [row_nets $row] {
            set side [expr {$net in $left_nets ? "left" : "right"}]
            dict lappend nets $side $net
        }
    }
    set column_width($column) $width
    set column_nets($column,left) [lsort -unique [dict get $nets left]]
    set column_nets($column,right) [lsort -unique [dict get $nets right]]
}

# Channels: one before each column and one after the last. Nets from the left column come
# first, shared nets in the middle, so that straps entering from both sides rarely meet.
set channel_count [expr {[llength $column_order] + 1}]
for {set k 0} {$k < $channel_count} {incr k} {
    set from_left {}
    set from_right {}
    if {$k > 0} {set from_left $column_nets([lindex $column_order [expr {$k - 1}]],right)}
    if {$k < [llength $column_order]} {set from_right $column_nets([lindex $column_order $k],left)}
    set order {}
    if {$k > 0 && [dict exists $columns [lindex $column_order [expr {$k - 1}]] order]} {
        set order [dict get $columns [lindex $column_order [expr {$k - 1}]] order]
        foreach net $order {
            if {$net ni $from_left && $net ni $from_right} {error "channel $k: $net has no strap"}
        }
    }
    foreach net $from_left {if {$net ni $from_right && $net ni $order} {lappend order $net}}
    foreach net $from_left {if {$net in $from_right && $net ni $order} {lappend order $net}}
    foreach net $from_right {if {$net ni $from_left && $net ni $order} {lappend order $net}}
    set channel_nets($k) $order
}

# x of every trunk and column
set x 0
for {set k 0} {$k < $channel_count} {incr k} {
    set x [expr {$x + $channel_margin}]
    foreach net $channel_nets($k) {
        if {$net in $spaced_nets} {incr x $extra_space}
        set trunk_x($k,$net) [expr {$x + $trunk_width / 2}]
        set x [expr {$x + $trunk_pitch}]
        if {$net in $spaced_nets} {incr x $extra_space}
    }
    set x [expr {$x - $trunk_pitch + $trunk_width + $channel_margin}]
    if {$k < [llength $column_order]} {
        set column_x([lindex $column_order $k]) $x
        set x [expr {$x + $column_width([lindex $column_order $k])}]
    }
}
set cell_width $x

# Place the rows and collect their contacts
# A contact is {net kind x ylo yhi}: a via1 may sit at x anywhere from ylo to yhi.
proc add_contact {row net kind x ylo yhi} {
    global row_contacts
    lappend row_contacts($row) [list $net $kind $x $ylo $yhi]
}

proc place_row {row x0 y0 rail} {
    global row_devices device row_contacts strap_pitch
    set row_contacts($row) {}
    set x $x0
    set names $row_devices($row)

    # each group of shared guard rings gets its own rail contact
    set groups {}
    set group {}
    set last_key {}
    foreach name $names {
        lassign [dict get $device($name) rects fixed] fx1 fy1 fx2 fy2
        set key [list [expr {$fy2 - $fy1}] [dict get $device($name) body]]
        if {[llength $group] && $key ne $last_key} {
            lappend groups [list $last_key $group]
            set group {}
        }
        lappend group $name
        set last_key $key
    }
    lappend groups [list $last_key $group]
    set rail_sides {}
    set gaps {}
    set previous {}
    foreach entry $groups {
        lassign $entry key group
        if {$rail ne "right"} {dict lappend rail_sides [lindex $group 0] left}
        if {$rail ne "left"} {dict lappend rail_sides [lindex $group end] right}
        if {$previous ne ""} {dict set gaps [lindex $group 0] [ring_gap $previous $key]}
        set previous $key
    }

    foreach name $names {
        set d $device($name)
        set rects [dict get $d rects]
        set options [dict get $d options]
        lassign [dict get $rects fixed] fx1 fy1 fx2 fy2
        if {[dict exists $gaps $name]} {incr x [dict get $gaps $name]}
        box values $x $y0 $x $y0
        getcell [dict get $d cell]
        identify $name
        set dx [expr {$x - $fx1}]
        set dy [expr {$y0 - $fy1}]

        if {[dict get $d kind] eq "res"} {
            # the two end contacts sit on the axis; the guard ring's contacts do not
            set pads {}
            foreach rect [dict get $rects viali] {
                if {abs([lindex $rect 0] + [lindex $rect 2]) < 4} {lappend pads $rect}
            }
            set pads [lsort -integer -index 1 $pads]
            if {[llength $pads] != 2} {error "$name: found [llength $pads] end contacts"}
            foreach pad [list [lindex $pads 1] [lindex $pads 0]] net [dict get $d stripes] {
                lassign $pad px1 py1 px2 py2
                add_contact $row $net stripe [expr {$dx + ($px1 + $px2) / 2}] [expr {$dy + $py1 + 26}] [expr {$dy + $py2 - 26}]
            }
            set tap psubdiffcont
        } else {
            set pmos [dict get $d pmos]
            set tap [expr {$pmos ? "nsubdiffcont" : "psubdiffcont"}]
            set stripe_rects [sort_by_x [dict get $rects [expr {$pmos ? "pdiffc" : "ndiffc"}]]]
            set extend {}
            if {[dict exists $options extend]} {set extend [dict get $options extend]}
            set xs {}
            foreach rect $stripe_rects net [dict get $d stripes] {
                lassign $rect cx1 cy1 cx2 cy2
                set xc [expr {$dx + ($cx1 + $cx2) / 2}]
                lappend xs $xc
                set ylo [expr {$dy + $cy1 + 20}]
                set yhi [expr {$dy + $cy2 - 20}]
                # keep straps 0.3 um clear of the gate contact rows where the stripe is long
                if {$yhi - $ylo >= 2 * 60 + 2 * $strap_pitch} {
                    incr ylo 60
                    incr yhi -60
                }
                if {[dict exists $extend $net]} {
                    # a stripe lengthened above the diffusion, where there is no gate contact
                    set m1top [expr {$dy + $cy2 + 12}]
                    set length [u [dict get $extend $net]]
                    paint_box m1 [expr {$xc - 23}] [expr {$m1top - 12}] [expr {$xc + 23}] [expr {$m1top + $length}]
                    set yhi [expr {$m1top + $length - 32}]
                }
                add_contact $row $net stripe $xc $ylo $yhi
            }

            # gate contacts
            set choice {}
            if {[dict exists $options pads]} {set choice [dict get $options pads]}
            set gates [dict get $d gates]
            set fingers [dict get $d fingers]
            for {set i 0} {$i < [llength $gates]} {incr i} {
                set net [lindex $gates $i]
                set found {}
                foreach pad [dict get $rects polycont] {
                    set pxc [expr {$dx + ([lindex $pad 0] + [lindex $pad 2]) / 2}]
                    if {$pxc > [lindex $xs $i] && $pxc < [lindex $xs [expr {$i + 1}]]} {
                        dict set found [expr {[lindex $pad 1] > 0 ? "top" : "bottom"}] $pad
                    }
                }
                if {[lindex $fingers $i] eq "-"} {
                    # A dummy's gate is tied to its outer stripe, so all its terminals are one net
                    # and LVS drops it. The tie climbs the stripe, then turns over the top pad.
                    lassign [dict get $found top] px1 py1 px2 py2
                    set outer [expr {$i == 0 ? $i : $i + 1}]
                    lassign [lindex $stripe_rects $outer] cx1 cy1 cx2 cy2
                    set sx [lindex $xs $outer]
                    set ytop [expr {$dy + $cy2 + 12}]
                    paint_box m1 [expr {$sx - 23}] [expr {$ytop - 12}] [expr {$sx + 23}] [expr {$ytop + 28}]
                    set near [expr {$i == 0 ? $dx + $px2 + 12 : $dx + $px1 - 12}]
                    paint_box m1 [expr {$i == 0 ? $sx - 23 : $sx + 23}] [expr {$ytop + 28}] $near [expr {$dy + $py2 + 6}]
                }
                if {[dict exists $choice $net] && [dict exists $found [dict get $choice $net]]} {
                    set use [dict get $choice $net]
                } elseif {[dict exists $found top]} {
                    set use top
                } else {
                    set use bottom
                }
                # every pad is widened to a via's size, used or not, which also meets metal-1 area
                dict for {side pad} $found {
                    lassign $pad px1 py1 px2 py2
                    set pxc [expr {$dx + ($px1 + $px2) / 2}]
                    set half [expr {max(32, ($px2 - $px1) / 2 + 12)}]
                    if {$side eq "top"} {
                        set vy [expr {$dy + $py1 + 30}]
                        set patch [list [expr {$pxc - $half}] [expr {$dy + $py1 - 6}] [expr {$pxc + $half}] [expr {$dy + $py1 + 56}]]
                    } else {
                        set vy [expr {$dy + $py2 - 30}]
                        set patch [list [expr {$pxc - $half}] [expr {$dy + $py2 - 56}] [expr {$pxc + $half}] [expr {$dy + $py2 + 6}]]
                    }
                    paint_box m1 {*}$patch
                    if {$side eq $use && [lindex $fingers $i] ne "-"} {add_contact $row $net pad $pxc $vy $vy}
                }
            }
        }

        # guard ring side that takes the rail
        if {[dict exists $rail_sides $name]} {
            foreach side [dict get $rail_sides $name] {
                set ring [expr {$side eq "left" ? $fx1 : $fx2}]
                foreach rect [dict get $rects $tap] {
                    lassign $rect tx1 ty1 tx2 ty2
                    if {$tx1 < $ring && $tx2 > $ring && $ty2 - $ty1 > $tx2 - $tx1} {
                        add_contact $row [dict get $d body] rail [expr {$dx + $ring}] [expr {$dy + $ty1 + 20}] [expr {$dy + $ty2 - 20}]
                    }
                }
            }
        }
        set x [expr {$x + $fx2 - $fx1}]
    }
}

# column heights; a column marked top is raised to meet the bus
set cell_height 0
foreach column $column_order {
    set height 0
    foreach row [dict get $columns $column rows] {
        incr height [expr {[string is double $row] ? [u $row] : [lindex $row_size($row) 1] + $row_gap}]
    }
    set column_height($column) $height
    set cell_height [expr {max($cell_height, $height)}]
}

foreach column $column_order {
    set spec [dict get $columns $column]
    set y 0
    if {[dict exists $spec top]} {set y [expr {$cell_height - $column_height($column)}]}
    foreach row [dict get $spec rows] {
        if {[string is double $row]} {
            incr y [u $row]
            continue
        }
        set x $column_x($column)
        set spare [expr {$column_width($column) - [lindex $row_size($row) 0]}]
        if {[dict exists $spec mirror]} {
            incr x [expr {$spare / 2}]
        } elseif {[dict exists $spec align] || ([dict exists $spec push] && $row in [dict get $spec push])} {
            incr x $spare
        }
        place_row $row $x $y [dict get $spec rail]
        set row_column($row) $column
        set row_y($row) $y
        incr y [expr {[lindex $row_size($row) 1] + $row_gap}]
    }
    set column_top($column) $y
}

# Straps: one metal-2 bar for each net of a row, at a height of its own, out to the trunk
proc column_index {column} {
    global column_order
    return [lsearch $column_order $column]
}

set groups {}
foreach {row devices} $device_rows {
    set column $row_column($row)
    set spec [dict get $columns $column]
    set left_nets {}
    if {[dict exists $spec left]} {set left_nets [dict get $spec left]}
    set local {}
    if {[dict exists $spec local]} {set local [dict get $spec local]}
    set axis [expr {$column_x($column) + $column_width($column) / 2}]
    set by_side [dict create]
    foreach contact $row_contacts($row) {
        set net [lindex $contact 0]
        if {$net in $local} {
            set side local
        } elseif {[dict exists $spec mirror]} {
            set side [expr {[lindex $contact 2] < $axis ? "left" : "right"}]
        } else {
            set side [expr {$net in $left_nets ? "left" : "right"}]
        }
        dict lappend by_side [list $net $side] $contact
    }
    dict for {key list} $by_side {
        lassign $key net side
        set channel [expr {[column_index $column] + ($side eq "right")}]
        if {$side eq "local"} {set channel $axis}
        set pending {}
        foreach contact [lsort -integer -index 3 $list] {
            if {[lindex $contact 1] eq "pad"} {
                lappend groups [list $net $side $channel [lindex $contact 3] [lindex $contact 3] [list $contact]]
            } else {
                lappend pending $contact
            }
        }
        # contacts whose ranges overlap share one strap
        while {[llength $pending]} {
            set members {}
            set lo -1e9
            set hi 1e9
            set rest {}
            foreach contact $pending {
                set nlo [expr {max($lo, [lindex $contact 3])}]
                set nhi [expr {min($hi, [lindex $contact 4])}]
                if {$nlo <= $nhi} {
                    lappend members $contact
                    set lo $nlo
                    set hi $nhi
                } else {
                    lappend rest $contact
                }
            }
            lappend groups [list $net $side $channel [expr {int($lo)}] [expr {int($hi)}] $members]
            set pending $rest
        }
    }
}

# fixed heights first, then the narrowest ranges
set groups [lsort -integer -command {apply {{a b} {
    expr {([lindex $a 4] - [lindex $a 3]) - ([lindex $b 4] - [lindex $b 3])}
}}} $groups]

set straps {}
proc strap_free {net x1 x2 y} {
    global straps strap_pitch
    foreach strap $straps {
        lassign $strap other a b c
        # straps of one net may overlap, but never stand a little apart
        set apart [expr {abs($y - $c)}]
        if {$x1 < $b + 28 && $a < $x2 + 28 && $apart < $strap_pitch && ($other ne $net || $apart > 56)} {
            return 0
        }
    }
    return 1
}

foreach group $groups {
    lassign $group net side channel lo hi members
    set xs {}
    foreach contact $members {lappend xs [lindex $contact 2]}
    if {$side eq "local"} {
        # a strap between the halves of a mirror column, over the axis where its jumper lands
        set tx $channel
        set x1 [expr {min([tcl::mathfunc::min {*}$xs] - 26, $tx - 40)}]
        set x2 [expr {max([tcl::mathfunc::max {*}$xs] + 26, $tx + 40)}]
    } elseif {$side eq "right"} {
        set tx $trunk_x($channel,$net)
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 26}]
        set x2 [expr {$tx + 40}]
    } else {
        set tx $trunk_x($channel,$net)
        set x1 [expr {$tx - 40}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 26}]
    }
    set found {}
    for {set y $lo} {$y <= $hi} {incr y 2} {
        if {[strap_free $net $x1 $x2 $y]} {
            set found $y
            break
        }
    }
    if {$found eq ""} {
        foreach strap $straps {
            lassign $strap other a b c
            if {$x1 < $b + 28 && $a < $x2 + 28 && abs($lo - $c) < $strap_pitch} {puts "in the way: $strap"}
        }
        error "no room for the $net strap between [expr {$lo / 200.0}] and [expr {$hi / 200.0}] um"
    }
    set y $found
    lappend straps [list $net $x1 $x2 $y]
    paint_box m2 $x1 [expr {$y - 32}] $x2 [expr {$y + 32}]
    foreach contact $members {
        set x [lindex $contact 2]
        if {[lindex $contact 1] ne "pad"} {
            # a via is wider than a stripe, so the stripe is widened around it
            paint_box m1 [expr {$x - 26}] [expr {$y - 32}] [expr {$x + 26}] [expr {$y + 32}]
        }
        paint_box m2c [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
    }
    paint_box m3c [expr {$tx - 28}] [expr {$y - 28}] [expr {$tx + 28}] [expr {$y + 28}]
    if {$side eq "local"} {
        lappend jumper_ys($tx,$net) $y
    } else {
        lappend trunk_ys($channel,$net) $y
    }
}

# jumpers on the mirror axis
foreach key [array names jumper_ys] {
    lassign [split $key ,] x net
    set ys $jumper_ys($key)
    paint_box m3 [expr {$x - 34}] [expr {[tcl::mathfunc::min {*}$ys] - 40}] [expr {$x + 34}] [expr {[tcl::mathfunc::max {*}$ys] + 40}]
}

# Capacitors: the top plate's metal 4 runs to its trunk on one side of the column and the
# bottom plate's via strip to the other. The generator puts the via strip on the right, so a
# capacitor whose top plate's trunk is on the right is mirrored. Each bar leaves its plate as
# near its trunk's straps as the plate allows, so that the trunk grows little, and clear of
# the bars already drawn.
set m4_bars {}
proc m4_bar {x1 x2 lo hi ys} {
    global m4_bars bus_pitch
    lassign [lsort -integer [list $x1 $x2]] x1 x2
    set prefer [expr {min(max(($lo + $hi) / 2, [tcl::mathfunc::min {*}$ys]), [tcl::mathfunc::max {*}$ys])}]
    set prefer [expr {min(max($prefer, $lo), $hi)}]
    for {set step 0} {$step <= $hi - $lo} {incr step 2} {
        foreach y [list [expr {$prefer - $step}] [expr {$prefer + $step}]] {
            if {$y < $lo || $y > $hi} continue
            set free 1
            foreach bar $m4_bars {
                lassign $bar a b c
                if {$x1 < $b + 60 && $a < $x2 + 60 && abs($y - $c) < $bus_pitch} {set free 0}
            }
            if {$free} {
                lappend m4_bars [list $x1 $x2 $y]
                paint_box m4 $x1 [expr {$y - 40}] $x2 [expr {$y + 40}]
                return $y
            }
        }
    }
    error "no room for a metal-4 bar from [expr {$x1 / 200.0}] to [expr {$x2 / 200.0}] um"
}

foreach {column below instances} $capacitors {
    set center_x [expr {$column_x($column) + $column_width($column) / 2}]
    set top [expr {($below eq "" ? $column_top($column) : $row_y($below)) - 100}]
    set left [column_index $column]
    set right [expr {$left + 1}]
    foreach inst $instances {
        set params $size($inst)
        set top_net [lindex [dict get $params nodes] 0]
        set bottom_net [lindex [dict get $params nodes] 1]
        if {[info exists trunk_x($left,$top_net)] && [info exists trunk_x($right,$bottom_net)]} {
            set sign 1
            set top_channel $left
            set bottom_channel $right
        } elseif {[info exists trunk_x($right,$top_net)] && [info exists trunk_x($left,$bottom_net)]} {
            set sign -1
            set top_channel $right
            set bottom_channel $left
        } else {
            error "$inst: no trunks of $top_net and $bottom_net on opposite sides of column $column"
        }
        lassign [generate [dict get $params model] [list w [dict get $params w] l [dict get $params l]]] cell rects
        set plate {}
        foreach rect [dict get $rects metal3] {
            if {$plate eq ""} {set plate $rect}
            set plate [list [expr {min([lindex $plate 0], [lindex $rect 0])}] [expr {min([lindex $plate 1], [lindex $rect 1])}] \
                [expr {max([lindex $plate 2], [lindex $rect 2])}] [expr {max([lindex $plate 3], [lindex $rect 3])}]]
        }
        lassign $plate mx1 my1 mx2 my2
        lassign [dict get $rects fixed] fx1 fy1 fx2 fy2

        # a point x of the cell lands at dx + sign * x
        set dx [expr {$center_x - $sign * ($mx1 + $mx2) / 2}]
        set dy [expr {$top - $my2}]
        if {$sign > 0} {
            box values [expr {$dx + $fx1}] [expr {$dy + $fy1}] [expr {$dx + $fx1}] [expr {$dy + $fy1}]
            getcell $cell
        } else {
            box values [expr {$dx - $fx2}] [expr {$dy + $fy1}] [expr {$dx - $fx2}] [expr {$dy + $fy1}]
            getcell $cell h
        }
        identify [string map {. _} $inst]

        lassign [lindex [dict get $rects mimcapcontact] 0] cx1 cy1 cx2 cy2
        set tx $trunk_x($top_channel,$top_net)
        set y [m4_bar [expr {$tx - $sign * 40}] [expr {$dx + $sign * ($cx1 + 40)}] \
            [expr {$dy + $cy1 + 40}] [expr {$dy + $cy2 - 40}] $trunk_ys($top_channel,$top_net)]
        paint_box via3 [expr {$tx - 32}] [expr {$y - 32}] [expr {$tx + 32}] [expr {$y + 32}]
        lappend trunk_ys($top_channel,$top_net) $y

        lassign [lindex [dict get $rects via3] 0] vx1 vy1 vx2 vy2
        set tx $trunk_x($bottom_channel,$bottom_net)
        set y [m4_bar [expr {$dx + $sign * $vx1}] [expr {$tx + $sign * 40}] \
            [expr {$dy + $vy1 + 40}] [expr {$dy + $vy2 - 40}] $trunk_ys($bottom_channel,$bottom_net)]
        paint_box via3 [expr {$tx - 32}] [expr {$y - 32}] [expr {$tx + 32}] [expr {$y + 32}]
        lappend trunk_ys($bottom_channel,$bottom_net) $y

        set top [expr {$my1 + $dy - 300}]
    }
}

# Nets with trunks in more than one channel meet on a metal-4 bus above the columns
set bus_nets {}
foreach key [array names trunk_ys] {
    lassign [split $key ,] channel net
    lappend net_channels($net) $channel
}
foreach net [concat $bus_order [lsort [array names net_channels]]] {
    if {[info exists net_channels($net)] && [llength $net_channels($net)] > 1 && $net ni $bus_nets} {
        lappend bus_nets $net
    }
}
set bus_y [expr {$cell_height + 200}]
foreach net $bus_nets {
    if {$net in $spaced_nets} {incr bus_y $extra_space}
    set bus_row($net) $bus_y
    incr bus_y $bus_pitch
    if {$net in $spaced_nets} {incr bus_y $extra_space}
}

foreach key [array names trunk_ys] {
    lassign [split $key ,] channel net
    set tx $trunk_x($channel,$net)
    set ys $trunk_ys($key)
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 40}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 40}]
    if {[info exists bus_row($net)]} {
        set y2 [expr {$bus_row($net) + 40}]
        paint_box via3 [expr {$tx - 32}] [expr {$bus_row($net) - 32}] [expr {$tx + 32}] [expr {$bus_row($net) + 32}]
    }
    if {$y2 - $y1 < 160} {set y2 [expr {$y1 + 160}]}
    paint_box m3 [expr {$tx - 34}] $y1 [expr {$tx + 34}] $y2
    set trunk_span($key) [list $y1 $y2]
}
foreach net $bus_nets {
    set xs {}
    foreach channel $net_channels($net) {lappend xs $trunk_x($channel,$net)}
    set y $bus_row($net)
    paint_box m4 [expr {[tcl::mathfunc::min {*}$xs] - 40}] [expr {$y - 40}] [expr {[tcl::mathfunc::max {*}$xs] + 40}] [expr {$y + 40}]
}

# Labels, on the bus where there is one, else on the trunk's top end
proc label_net {net text} {
    global bus_row net_channels trunk_x trunk_span
    if {[info exists bus_row($net)]} {
        set channel [lindex [lsort -integer $net_channels($net)] 0]
        set x [expr {$trunk_x($channel,$net) - 40}]
        set y $bus_row($net)
        box values $x [expr {$y - 40}] [expr {$x + 80}] [expr {$y + 40}]
        label $text c m4
    } elseif {[info exists net_channels($net)]} {
        set channel [lindex $net_channels($net) 0]
        set x $trunk_x($channel,$net)
        set y [lindex $trunk_span($channel,$net) 1]
        box values [expr {$x - 34}] [expr {$y - 80}] [expr {$x + 34}] $y
        label $text c m3
    } else {
        error "$net has no wire"
    }
}

set index 0
foreach net $ports {
    incr index
    label_net $net $net
    port make $index
}

# Inner nets that benches probe are labelled with their schematic names, which they would
# otherwise keep only while the layout matches the schematic. Magic refuses a slash in a
# label, and the extracted netlist writes xpre/tail as xpre_tail, so the labels take that form.
foreach {instance nets} $probed_nets {
    foreach net $nets {
        label_net $net [expr {$instance eq "" ? $net : "${instance}_$net"}]
    }
}

select clear
save roltrim_core
gds write roltrim_core.gds
puts "roltrim_core: [format %.2f [expr {$cell_width / 200.0}]] x [format %.2f [expr {$bus_y / 200.0}]] um"
quit -noprompt
