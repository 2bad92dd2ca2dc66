# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/glert_column.tcl
# run from build/layout (make layout); it writes the GDS of both columns and of their cells there
#
# The cell is drawn once with its gates along the row, each column of devices one chain of shared
# diffusion, and is tiled 16 times in one orientation. The periphery is drawn in rows of NMOS or PMOS
# on a 0.6 um slot grid, gates up, each row one cell wide: a slot between two devices holds the net
# that they share, gates and slots reach horizontal metal2 tracks, and metal3 lines join the rows.

set root [file normalize [file join [file dirname [info script]] ..]]

set slot 0.6
set ydiff 0.55
set pitch 0.42
set band {0.60 0.92}

proc um {value} { format %.3fum $value }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    via via1 $x $y 0.13
}

# via2 with its metal2 landing and a metal3 pad
proc via2 {x y} {
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    via metal3 $x $y 0.19
    via via2 $x $y 0.14
}

proc label_at {name layer x1 y1 x2 y2 {port 0}} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    if {$port} { port make }
}

# devices of a block, read from its schematic
proc read_block {file} {
    set devices {}
    set handle [open $file]
    foreach line [split [read $handle] \n] {
        if {[regexp {^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__(n|p)fet_01v8\s+w=(\S+)\s+l=0.15\s} $line -> name d g s type w]} {
            dict set devices $name [list ${type}fet $w $d $g $s]
        }
    }
    close $handle
    return $devices
}

# one generator cell for each device type and width
proc device {type w} {
    set name ${type}_[string map {. p} $w]
    if {[lsearch [cellname list allcells] $name] < 0} {
        load $name -silent
        set parameters [dict merge [sky130::sky130_fd_pr__${type}_01v8_defaults] \
            [dict create w $w l 0.15 nf 1 guard 0 topc 1 botc 0]]
        sky130::sky130_fd_pr__${type}_01v8_draw $parameters
    }
    return $name
}

# The generator centres the diffusion 0.155 um (nfet) or 0.18 um (pfet) below the cell's origin, and puts
# the gate contact pad from 0.16 um (nfet) or 0.205 um (pfet) above the diffusion's top.
proc geometry {type w} {
    global ydiff
    if {$type eq "nfet"} { set shift 0.155; set pad 0.16 } else { set shift 0.18; set pad 0.205 }
    return [list [expr {$ydiff + $w / 2.0 + $shift}] [expr {$ydiff + $w + $pad}]]
}

# row: name, schematic, slot sequence, track of each net, nets dropped onto their track from metal3
# (net x), power stacks (net x)
proc row {name file sequence tracks drops power} {
    global slot ydiff pitch band
    set devices [read_block $file]
    lassign $band blo bhi

    # slots
    set xs {}
    set kinds {}
    for {set i 0} {$i < [llength $sequence]} {incr i} {
        set token [lindex $sequence $i]
        lappend xs [expr {$i * $slot}]
        lappend kinds [expr {[dict exists $devices $token] ? "device" : "net"}]
    }
    set last [expr {[llength $sequence] - 1}]
    set xl [expr {-0.45}]
    set xr [expr {$last * $slot + 0.45}]

    foreach name_ [dict keys $devices] {
        if {[lsearch -exact $sequence $name_] >= 0} { dict lappend ::placed $file $name_ }
    }

    # devices and their terminals
    set placed {}
    for {set i 0} {$i < [llength $sequence]} {incr i} {
        if {[lindex $kinds $i] ne "device"} continue
        set token [lindex $sequence $i]
        lassign [dict get $devices $token] type w d g s
        set left [lindex $sequence [expr {$i - 1}]]
        set right [lindex $sequence [expr {$i + 1}]]
        if {[lsort [list $left $right]] ne [lsort [list $d $s]]} {
            error "$name: $token sits between $left and $right, not $d and $s"
        }
        lassign [geometry $type $w] yorigin ypad
        lappend placed [list $token $type $w $g [lindex $xs $i] $yorigin $ypad]
    }

    # the lowest first track at which every gate via clears its own pad and every slot via clears
    # the strips beside it
    set t0 1.25
    foreach entry $placed {
        lassign $entry token type w g x yorigin ypad
        if {![dict exists $tracks $g]} { error "$name: gate net $g of $token has no track" }
        set t0 [expr {max($t0, $ypad + 0.16 - $pitch * [dict get $tracks $g])}]
    }
    for {set i 0} {$i <= $last} {incr i} {
        set net [lindex $sequence $i]
        if {[lindex $kinds $i] ne "net" || ![dict exists $tracks $net]} continue
        foreach j [list [expr {$i - 1}] [expr {$i + 1}]] {
            if {[lindex $kinds $j] ne "device"} continue
            set top [expr {$ydiff + [lindex [dict get $devices [lindex $sequence $j]] 1]}]
            set t0 [expr {max($t0, $top + 0.30 - $pitch * [dict get $tracks $net])}]
        }
    }
    set t0 [expr {ceil($t0 * 100 - 1e-6) / 100.0}]
    set ntracks [expr {[tcl::mathfunc::max {*}[dict values $tracks]] + 1}]
    set height [expr {$t0 + $pitch * ($ntracks - 1) + 0.36}]
    proc track_y {index} [list expr "$t0 + $pitch * \$index"]

    foreach entry $placed { device [lindex $entry 1] [lindex $entry 2] }
    load $name -silent
    foreach entry $placed {
        lassign $entry token type w g x yorigin ypad
        box [um $x] [um $yorigin] [um $x] [um $yorigin]
        getcell [device $type $w] child 0 0 parent [um $x] [um $yorigin]
        identify $token
    }
    set reach {}

    # gate stubs
    foreach entry $placed {
        lassign $entry token type w g x yorigin ypad
        set y [track_y [dict get $tracks $g]]
        rect metal1 [expr {$x - 0.145}] $ypad [expr {$x + 0.145}] [expr {$y + 0.16}]
        via1 $x $y
        dict lappend reach $g $x
    }

    # slot bars and their joins to the strips
    for {set i 0} {$i <= $last} {incr i} {
        if {[lindex $kinds $i] ne "net"} continue
        set net [lindex $sequence $i]
        set x [lindex $xs $i]
        set ylo [expr {$net in {vss vdd} ? 0 : $blo}]
        set yhi $bhi
        if {[dict exists $tracks $net]} {
            set y [track_y [dict get $tracks $net]]
            set yhi [expr {$y + 0.16}]
            rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] $yhi
            via1 $x $y
            dict lappend reach $net $x
        }
        rect metal1 [expr {$x - 0.115}] $ylo [expr {$x + 0.115}] $yhi
        if {$i > 0 && [lindex $kinds [expr {$i - 1}]] eq "device"} {
            rect metal1 [expr {$x - $slot + 0.22}] $blo $x $bhi
        }
        if {$i < $last && [lindex $kinds [expr {$i + 1}]] eq "device"} {
            rect metal1 $x $blo [expr {$x + $slot - 0.22}] $bhi
        }
        if {$i < $last && [lindex $sequence [expr {$i + 1}]] eq $net} {
            rect metal1 $x $blo [expr {$x + $slot}] $bhi
        }
        label_at $net metal1 [expr {$x - 0.115}] $blo [expr {$x + 0.115}] $bhi
    }

    # metal3 lines landing on their track
    foreach {net x} $drops {
        via2 $x [track_y [dict get $tracks $net]]
        dict lappend reach $net $x
    }

    # tracks
    dict for {net index} $tracks {
        if {![dict exists $reach $net]} continue
        set y [track_y $index]
        set ends [dict get $reach $net]
        set x1 [expr {[tcl::mathfunc::min {*}$ends] - 0.19}]
        set x2 [expr {[tcl::mathfunc::max {*}$ends] + 0.19}]
        rect metal2 $x1 [expr {$y - 0.14}] $x2 [expr {$y + 0.14}]
        label_at $net metal2 $x1 [expr {$y - 0.14}] [expr {$x1 + 0.28}] [expr {$y + 0.14}]
    }

    # wells, taps and rails; every run of pfets sits in one n-well
    set wells {}
    set first ""
    foreach entry $placed {
        lassign $entry token type w g x
        if {$type eq "pfet"} {
            if {$first eq ""} { set first $x }
            set lastp $x
        } elseif {$first ne ""} {
            lappend wells [expr {$first - 0.9}] [expr {$lastp + 0.9}]
            set first ""
        }
    }
    if {$first ne ""} { lappend wells [expr {$first - 0.9}] [expr {min($lastp + 0.9, $xr)}] }
    set start $xl
    foreach {a b} $wells {
        rect nwell $a -0.2 $b $height
        if {$a - 0.2 > $start + 0.6} { rail vss psc psd $start [expr {$a - 0.2}] }
        rail vdd nsc nsd [expr {$a + 0.2}] [expr {min($b - 0.2, $xr)}]
        set start [expr {$b + 0.2}]
    }
    if {$start < $xr} { rail vss psc psd $start $xr }

    foreach {net x} $power {
        rect metal1 [expr {$x - 0.19}] 0 [expr {$x + 0.19}] 0.33
        via1 $x 0.165
        rect metal2 [expr {$x - 0.19}] -0.025 [expr {$x + 0.19}] 0.355
        via2 $x 0.165
    }
    save $name
    return [list $height [dict map {net index} $tracks {track_y $index}]]
}

proc rail {net contact diffusion x1 x2} {
    rect metal1 $x1 0 $x2 0.33
    box [um [expr {$x1 + 0.25}]] 0.08um [um [expr {$x2 - 0.25}]] 0.25um
    paint $contact
    box grow e 0.08um
    box grow w 0.08um
    paint locali
    box grow e 0.04um
    box grow w 0.04um
    paint $diffusion
    box [um [expr {$x1 + 0.25}]] 0.08um [um [expr {$x2 - 0.25}]] 0.25um
    sky130::mcon_draw
    label_at $net metal1 $x1 0 [expr {$x1 + 0.3}] 0.33
}

# cells
set cellpitch 2.32
set ybase 0.28

proc ys {k} {
    global ybase
    expr {$ybase + 0.22 * $k}
}

proc turned {type w} {
    set name ${type}_[string map {. p} $w]_turned
    if {[lsearch [cellname list allcells] $name] < 0} {
        load $name -silent
        set parameters [dict merge [sky130::sky130_fd_pr__${type}_01v8_defaults] \
            [dict create w $w l 0.15 nf 1 guard 0 topc 0 botc 0 viasrc 0 viadrn 0]]
        sky130::sky130_fd_pr__${type}_01v8_draw $parameters
    }
    return $name
}

proc place {token type w x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell [turned $type $w] 90 child 0 0 parent [um $x] [um $y]
    identify $token
}

# poly contact; the local interconnect runs along the poly line (h) or across it (v)
proc polypad {x y {dir h}} {
    rect poly [expr {$x - 0.165}] [expr {$y - 0.135}] [expr {$x + 0.165}] [expr {$y + 0.135}]
    if {$dir eq "h"} {
        rect locali [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    } else {
        rect locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    }
    rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc mcon_at {x y {dir v}} {
    if {$dir eq "v"} {
        rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    } else {
        rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    }
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# via1 with its metal1 and metal2 pads, both long along the row
proc stack1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    via1 $x $y
}

proc tap {contact diffusion x1 y1 x2 y2 x y} {
    rect $diffusion $x1 $y1 $x2 $y2
    rect locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    rect $contact [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# data cell (bitcell) or tied replica cell (repcell), five columns of devices from the left:
#   A2  pass gates       bl pg1 q, qn pg2 blb
#   A1  pull-downs       q pd1 vss pd2 qn
#   B   pull-ups         q pu1 vddc pu2 qn
#   C   read pull-up     rbl rp2 rp_mid rp1 vddc
#   D   read pull-down   rbl rn1 rn_mid rn2 foot rn3 vss
proc bitcell {name kind} {
    global cellpitch x
    foreach {type w} {nfet 0.84 nfet 1.2 pfet 0.42 pfet 0.64} { turned $type $w }
    load ${name}_drawn -silent
    set h $cellpitch

    # columns
    set x(A2l) 0.33
    set x(A2r) [expr {$x(A2l) + 0.84}]
    set x(A1l) [expr {$x(A2r) + 0.27}]
    set x(A1r) [expr {$x(A1l) + 1.2}]
    set x(qn) [expr {$x(A1r) + 0.275}]
    set x(q) [expr {$x(qn) + 0.5}]
    set x(Bl) [expr {$x(q) + 0.32}]
    set x(Br) [expr {$x(Bl) + 0.42}]
    set x(vddc) [expr {$x(Br) + 0.32}]
    set x(Cl) [expr {$x(Br) + 0.64}]
    set x(Cr) [expr {$x(Cl) + 0.64}]
    set x(Dl) [expr {$x(Cr) + 0.83}]
    set x(Dr) [expr {$x(Dl) + 0.84}]
    foreach c {A2 A1 B C D} { set x(${c}c) [expr {($x(${c}l) + $x(${c}r)) / 2.0}] }
    set x(bl) [expr {$x(A2r) + 0.13}]
    set x(blb) [expr {$x(A2l) - 0.03}]
    set x(vss) [expr {$x(A1r) - 0.1}]
    set x(rbl) [expr {$x(Cr) + 0.5}]
    set x(rwlb) [expr {$x(Cr) + 0.32}]
    set x(rwl) [expr {$x(Dr) + 0.415}]
    set x(edge) [expr {$x(rwl) + 0.27}]

    # devices
    place xpg1 nfet 0.84 $x(A2c) [ys 1]
    place xpg2 nfet 0.84 $x(A2c) [ys 7]
    place xpd1 nfet 1.2 $x(A1c) [ys 3]
    place xpd2 nfet 1.2 $x(A1c) [ys 5]
    place xpu1 pfet 0.42 $x(Bc) [ys 3]
    place xpu2 pfet 0.42 $x(Bc) [ys 5]
    place xrp2 pfet 0.64 $x(Cc) [ys 3]
    place xrp1 pfet 0.64 $x(Cc) [ys 5]
    place xrn1 nfet 0.84 $x(Dc) [ys 1]
    place xrn2 nfet 0.84 $x(Dc) [ys 3]
    place xrn3 nfet 0.84 $x(Dc) [ys 5]

    # n-well and butted taps
    # The diffusion is carried 0.02 um past the last contact, so the taps keep 0.3 um from the gates.
    rect nwell [expr {$x(Bc) - 0.52}] 0 [expr {$x(Cr) + 0.31}] [expr {[ys 6] + 0.745}]
    rect pdiff $x(Cl) [expr {[ys 6] + 0.145}] $x(Cr) [expr {[ys 6] + 0.165}]
    rect ndiff $x(Dl) [expr {[ys 6] + 0.145}] $x(Dr) [expr {[ys 6] + 0.165}]
    tap nsc nsd $x(Cl) [expr {[ys 6] + 0.165}] $x(Cr) [expr {[ys 6] + 0.565}] $x(Cc) [expr {[ys 6] + 0.38}]
    tap psc psd $x(Dl) [expr {[ys 6] + 0.165}] $x(Dr) [expr {[ys 6] + 0.565}] $x(Dc) [expr {[ys 6] + 0.38}]
    rect locali [expr {$x(Cc) - 0.085}] [expr {[ys 6] + 0.085}] [expr {$x(Cc) + 0.085}] [expr {[ys 6] + 0.38}]
    rect locali [expr {$x(Dc) - 0.085}] [expr {[ys 6] + 0.085}] [expr {$x(Dc) + 0.085}] [expr {[ys 6] + 0.38}]

    # word line: strap along the pass gates, contact between them
    rect poly [expr {$x(A2l) - 0.225}] [expr {[ys 1] - 0.075}] [expr {$x(A2l) - 0.075}] [expr {[ys 7] + 0.075}]
    rect poly [expr {$x(A2l) - 0.225}] [expr {[ys 4] - 0.075}] $x(A2c) [expr {[ys 4] + 0.075}]
    polypad $x(A2c) [ys 4] h
    mcon_at $x(A2c) [ys 4]
    stack1 $x(A2c) [ys 4]
    via2 $x(A2c) [ys 4]

    # qn and q gate lines
    rect poly $x(A1r) [expr {[ys 3] - 0.075}] $x(Dl) [expr {[ys 3] + 0.075}]
    rect poly $x(A1r) [expr {[ys 5] - 0.075}] $x(Bl) [expr {[ys 5] + 0.075}]
    polypad $x(qn) [ys 3] v
    polypad $x(q) [ys 5] v

    # read word lines: rwlb beside the read pull-up, rwl strap beyond the read pull-down
    rect poly $x(Cr) [expr {[ys 5] - 0.075}] $x(rwlb) [expr {[ys 5] + 0.075}]
    polypad $x(rwlb) [ys 5] v
    mcon_at $x(rwlb) [ys 5]
    set xv [expr {$x(Cr) - 0.035}]
    rect metal1 [expr {$xv - 0.16}] [expr {[ys 5] - 0.13}] $x(rwlb) [expr {[ys 5] + 0.13}]
    stack1 $xv [ys 5]
    rect metal2 [expr {$xv - 0.13}] [ys 5] [expr {$xv + 0.13}] 1.85
    via2 $xv 1.85
    set xs [expr {$x(Dr) + 0.34}]
    rect poly $x(Dr) [expr {[ys 1] - 0.075}] [expr {$xs + 0.15}] [expr {[ys 1] + 0.075}]
    rect poly $x(Dr) [expr {[ys 5] - 0.075}] [expr {$xs + 0.15}] [expr {[ys 5] + 0.075}]
    rect poly $xs [expr {[ys 1] - 0.075}] [expr {$xs + 0.15}] [expr {[ys 5] + 0.075}]
    polypad $x(rwl) [ys 1] v
    mcon_at $x(rwl) [ys 1]
    stack1 $x(rwl) [ys 1]
    rect metal2 [expr {$x(rwl) - 0.13}] 0.35 [expr {$x(rwl) + 0.13}] [ys 1]
    via2 $x(rwl) 0.35

    # cross-coupling: q and qn join the pass gates in local interconnect and the pull-ups in metal1
    foreach k {2 6} {
        rect locali $x(A2r) [expr {[ys $k] - 0.085}] $x(A1l) [expr {[ys $k] + 0.085}]
        mcon_at [expr {$x(A1r) - 0.1}] [ys $k] h
        mcon_at $x(Bc) [ys $k] h
        rect metal1 [expr {$x(A1r) - 0.1}] [expr {[ys $k] - 0.115}] $x(Bc) [expr {[ys $k] + 0.115}]
    }
    rect locali $x(A1r) [expr {[ys 6] - 0.085}] [expr {$x(qn) + 0.085}] [expr {[ys 6] + 0.085}]
    rect locali [expr {$x(qn) - 0.085}] [ys 3] [expr {$x(qn) + 0.085}] [expr {[ys 6] + 0.085}]
    if {$kind eq "data"} {
        rect locali [expr {$x(q) - 0.085}] [expr {[ys 2] - 0.085}] $x(Bl) [expr {[ys 2] + 0.085}]
        rect locali [expr {$x(q) - 0.085}] [expr {[ys 2] - 0.085}] [expr {$x(q) + 0.085}] [ys 5]
    } else {
        # both pass gates shorted to their own node, q and qn gates of the second inverter on tie
        rect locali [expr {$x(A2r) + 0.02}] [expr {[ys 0] - 0.085}] [expr {$x(A2r) + 0.19}] [expr {[ys 2] + 0.085}]
        rect locali [expr {$x(A2r) + 0.02}] [expr {[ys 6] - 0.085}] [expr {$x(A2r) + 0.19}] [expr {[ys 8] + 0.085}]
        rect locali [expr {$x(q) - 0.085}] [expr {[ys 4] - 0.085}] [expr {$x(q) + 0.085}] [ys 5]
        rect metal1 [expr {$x(q) - 0.205}] [expr {[ys 4] - 0.145}] [expr {$x(q) + 0.115}] [expr {[ys 4] + 0.145}]
        mcon_at $x(q) [ys 4]
        stack1 [expr {$x(q) - 0.045}] [ys 4]
        label_at tie metal2 [expr {$x(q) - 0.175}] [expr {[ys 4] - 0.13}] [expr {$x(q) + 0.085}] [expr {[ys 4] + 0.13}]
    }

    # bit lines
    if {$kind eq "data"} {
        mcon_at [expr {$x(A2r) - 0.1}] [ys 0] h
        rect metal1 [expr {$x(A2r) - 0.215}] [expr {[ys 0] - 0.13}] $x(bl) [expr {[ys 0] + 0.13}]
        stack1 $x(bl) [ys 0]
        mcon_at [expr {$x(A2l) + 0.09}] [ys 8] h
        rect metal1 $x(blb) [expr {[ys 8] - 0.13}] [expr {$x(A2l) + 0.205}] [expr {[ys 8] + 0.13}]
        stack1 $x(blb) [ys 8]
        foreach net {bl blb} {
            label_at $net metal2 [expr {$x($net) - 0.07}] 0 [expr {$x($net) + 0.07}] $h
        }
    }

    # vss: pull-downs, read foot and taps, joined by a metal1 rail along the top
    # The n-well runs through the whole column, so the pass gates and pull-downs get their own p-tap.
    mcon_at $x(vss) [ys 4] h
    stack1 $x(vss) [ys 4]
    set yt [expr {[ys 8] + 0.12}]
    rect psd [expr {$x(vss) - 0.21}] [expr {$yt - 0.145}] [expr {$x(vss) + 0.21}] [expr {$yt + 0.145}]
    rect locali [expr {$x(vss) - 0.165}] [expr {$yt - 0.085}] [expr {$x(vss) + 0.165}] [expr {$yt + 0.085}]
    rect psc [expr {$x(vss) - 0.085}] [expr {$yt - 0.085}] [expr {$x(vss) + 0.085}] [expr {$yt + 0.085}]
    mcon_at $x(vss) $yt
    rect metal1 [expr {$x(vss) - 0.16}] [expr {[ys 8] - 0.13}] $x(Dr) [expr {[ys 8] + 0.13}]
    rect metal1 $x(Dl) [ys 6] $x(Dr) [ys 8]
    mcon_at $x(Dc) [ys 6] h
    stack1 $x(vss) [ys 8]

    # vddc: pull-ups and the read pull-up
    mcon_at $x(Bc) [ys 4] h
    rect metal1 $x(Bc) [expr {[ys 4] - 0.13}] [expr {$x(vddc) + 0.16}] [expr {[ys 4] + 0.13}]
    stack1 $x(vddc) [ys 4]
    mcon_at [expr {$x(Cl) + 0.1}] [ys 6] h
    rect metal1 [expr {$x(vddc) - 0.16}] [expr {[ys 6] - 0.13}] [expr {$x(Cl) + 0.1}] [expr {[ys 6] + 0.13}]
    stack1 $x(vddc) [ys 6]

    # rbl: read pull-up drain and read pull-down drain
    mcon_at [expr {$x(Cr) - 0.1}] [ys 2] h
    rect metal1 [expr {$x(Cr) - 0.1}] [expr {[ys 2] - 0.13}] $x(rbl) [expr {[ys 2] + 0.13}]
    stack1 $x(rbl) [ys 2]
    mcon_at [expr {$x(Dl) + 0.1}] [ys 0] h
    rect metal1 [expr {$x(rbl) - 0.16}] [expr {[ys 0] - 0.13}] [expr {$x(Dl) + 0.1}] [expr {[ys 0] + 0.13}]
    stack1 $x(rbl) [ys 0]

    foreach net {vss vddc rbl} {
        label_at $net metal2 [expr {$x($net) - 0.07}] 0 [expr {$x($net) + 0.07}] $h
    }

    # row lines in metal3
    foreach {net y} {rwl 0.35 wl 1.16 rwlb 1.85} {
        label_at $net metal3 0 [expr {$y - 0.15}] $x(edge) [expr {$y + 0.15}]
    }

    # The cell is flattened, so that the butted taps' implants are cut back against the devices' own.
    flatten $name
    load $name
    save $name
}

# column: read periphery rows below the array, write driver rows above it, all within the cell's width
#   lines   metal3 lines: net x from to; an end at a row's track (track:row) or rail (rail:row), at the
#           landing below the array (foot) or 0.4 um lower (under), or at level k above the array (head:k)
#   turns   where an array line leaves the array for its metal3 line: net end level x
proc column {name cellname below above lines turns ports} {
    global cell cellpitch x
    load $name -silent
    set rowgap 0.2
    set y 0
    set tops {}
    foreach {rowcell xrow} $below {
        lassign $cell($rowcell) height tracks
        box [um $xrow] [um $y] [um $xrow] [um $y]
        getcell $rowcell child 0 0 parent [um $xrow] [um $y]
        identify $rowcell
        dict set tops $rowcell [list $y $tracks $xrow]
        set y [expr {$y + $height + $rowgap}]
    }
    set foot [expr {$y + 0.9}]
    set base [expr {$foot + 0.9}]
    set top [expr {$base + 16 * $cellpitch}]
    for {set r 0} {$r < 16} {incr r} {
        set yr [expr {$base + $r * $cellpitch}]
        box 0 [um $yr] 0 [um $yr]
        getcell $cellname child 0 0 parent 0 [um $yr]
        identify [expr {$cellname eq "glert_bitcell" ? "xc$r" : "xr$r"}]
        foreach {net ty} {rwl 0.35 wl 1.16 rwlb 1.85} {
            label_at $net$r metal3 0 [expr {$yr + $ty - 0.15}] 0.3 [expr {$yr + $ty + 0.15}] 1
        }
        if {$cellname eq "glert_repcell"} {
            # rows 0 to 14 hold 1 (tie at vddc), row 15 holds 0 (tie at vss)
            set ty [expr {$yr + [ys 4]}]
            set xt [expr {$r < 15 ? $x(vddc) : $x(vss)}]
            set xq [expr {$x(q) - 0.045}]
            rect metal2 [expr {min($xt, $xq) - 0.13}] [expr {$ty - 0.13}] [expr {max($xt, $xq) + 0.13}] [expr {$ty + 0.13}]
        }
    }
    set y [expr {$top + 2.6}]
    foreach {rowcell xrow} $above {
        lassign $cell($rowcell) height tracks
        box [um $xrow] [um $y] [um $xrow] [um $y]
        getcell $rowcell child 0 0 parent [um $xrow] [um $y]
        identify $rowcell
        dict set tops $rowcell [list $y $tracks $xrow]
        set y [expr {$y + $height + $rowgap}]
    }
    set level {}
    dict set level foot $foot
    dict set level under [expr {$foot - 0.4}]
    foreach k {0 1 2} { dict set level head:$k [expr {$top + 0.6 + 0.7 * $k}] }

    # metal3 lines
    foreach {net xline from to} $lines {
        set ends {}
        foreach end [list $from $to] {
            lassign [split $end :] where what
            set sign [expr {$end eq $from ? -1 : 1}]
            switch $where {
                rail { lappend ends [expr {[lindex [dict get $tops $what] 0] + ($sign < 0 ? -0.025 : 0.355)}] }
                track {
                    lassign [dict get $tops $what] yrow rowtracks
                    lappend ends [expr {$yrow + [dict get $rowtracks $net] + 0.19 * $sign}]
                }
                default { lappend ends [expr {[dict get $level $end] + 0.19 * $sign}] }
            }
        }
        lassign $ends y1 y2
        rect metal3 [expr {$xline - 0.19}] $y1 [expr {$xline + 0.19}] $y2
    }

    # array lines in metal2: each leaves the array at its end, steps up to metal3 and turns to its line
    foreach {net end where xto} $turns {
        set xa [expr {$net eq "vdd" ? $::xvdd_array : $x($net)}]
        set yt [dict get $level $where]
        if {$net eq "vdd" && $end eq "low"} {
            # under the array vdd turns in metal2, because RBL's metal3 line crosses its path
            via2 $xto $yt
            rect metal2 [expr {min($xa, $xto) - 0.07}] [expr {$yt - 0.07}] [expr {max($xa, $xto) + 0.07}] [expr {$yt + 0.07}]
        } else {
            via2 $xa $yt
            rect metal3 [expr {min($xa, $xto) - 0.19}] [expr {$yt - 0.19}] [expr {max($xa, $xto) + 0.19}] [expr {$yt + 0.19}]
        }
        if {$net eq "vdd"} {
            rect metal2 [expr {$xa - 0.07}] $yt [expr {$xa + 0.07}] [expr {$end eq "low" ? $top : $base}]
        } elseif {$end eq "low"} {
            rect metal2 [expr {$xa - 0.07}] $yt [expr {$xa + 0.07}] $base
        } else {
            rect metal2 [expr {$xa - 0.07}] $top [expr {$xa + 0.07}] $yt
        }
    }

    # labels
    foreach net {bl blb vss vddc rbl} {
        if {$net in {bl blb} && $cellname ne "glert_bitcell"} continue
        label_at $net metal2 [expr {$x($net) - 0.07}] [expr {$top - 0.3}] [expr {$x($net) + 0.07}] $top [expr {$net in {vss vddc}}]
    }
    label_at vdd metal3 [expr {$::xvdd_below - 0.19}] [expr {[dict get $level under] - 0.5}] [expr {$::xvdd_below + 0.19}] [expr {[dict get $level under] + 0.19}] 1
    foreach {net instance xport port} $ports {
        set ty [expr {[lindex [dict get $tops $instance] 0] + [dict get [lindex [dict get $tops $instance] 1] $net]}]
        label_at $port metal2 [expr {$xport - 0.13}] [expr {$ty - 0.14}] [expr {$xport + 0.13}] [expr {$ty + 0.14}] 1
    }
    save $name
    gds write $name.gds
    load $cellname
    gds write $cellname.gds
}

# one periphery row at xrow; drops and power stacks are given in the column's x and shifted to the row's own
proc prow {name file xrow sequence tracks drops power} {
    global cell
    set shifted {}
    foreach {net xd} $drops { lappend shifted $net [expr {$xd - $xrow}] }
    set stacks {}
    foreach {net xd} $power { lappend stacks $net [expr {$xd - $xrow}] }
    set cell($name) [row $name $file $sequence $tracks $shifted $stacks]
    return [list $name $xrow]
}

proc check_block {file} {
    set devices [dict keys [read_block $file]]
    set placed [lsort [dict get $::placed $file]]
    if {[lsort $devices] ne $placed} { error "$file: placed [llength $placed] of [llength $devices] devices once each" }
}

# a failed step must end Magic with an error, not in its prompt
if {[catch {

    bitcell glert_bitcell data
    bitcell glert_repcell replica

    # periphery: NMOS and PMOS rows in pairs, gates of a pair one above the other, power stacks on
    # the supply lines of each side of the array
    set ks $root/spice/glert_keeper_sense.sp
    set wd $root/spice/glert_wdrv.sp
    set xrows 0.5
    set xvss_below 1.86
    set xvdd_below 3.9
    set xvdd_above 5.98
    set xvdd_array 6.66
    set nbelow [list vss $xvss_below]
    set pbelow [list vdd $xvdd_below]

    # keeper and sense latch, bottom to top; the clock inverters sit next to the master stage, whose pass
    # gates and keeper meet RBL next to the array
    set below {}
    lappend below {*}[prow glert_ks_slave_n $ks $xrows {
        master_n xtgsn slave xsfn2 slave_fn xsfn1 vss xsin q
    } {master_n 0 strobe 1 slave 2 clk_n 3 q 4} {master_n 0.5 strobe 1.18 slave 2.54 clk_n 3.22 q 5.26} $nbelow]
    lappend below {*}[prow glert_ks_slave_p $ks $xrows {
        master_n xtgsp slave xsfp2 slave_fp xsfp1 vdd xsip q
    } {master_n 0 clk_n 1 slave 2 strobe 3 q 4} {master_n 0.5 clk_n 3.22 slave 2.54 strobe 1.18 q 5.26} $pbelow]
    lappend below {*}[prow glert_ks_clock_p $ks 1.9 {
        clk_n xclknp vdd xclkpp clk_p
    } {strobe 0 clk_n 1 clk_p 2} {strobe 1.18 clk_n 3.22 clk_p 4.58} $pbelow]
    lappend below {*}[prow glert_ks_clock_n $ks 1.9 {
        clk_n xclknn vss xclkpn clk_p
    } {strobe 0 clk_n 1 clk_p 2} {strobe 1.18 clk_n 3.22 clk_p 4.58} $nbelow]
    lappend below {*}[prow glert_ks_master_n $ks $xrows {
        master_n xmin vss xmfn1 master_fn xmfn2 master xtgmn rbl
    } {master_n 0 master 1 clk_p 2 clk_n 3 rbl 4} [list master_n 0.5 master 2.54 clk_p 4.58 clk_n 3.22 rbl $x(rbl)] $nbelow]
    lappend below {*}[prow glert_ks_master_p $ks $xrows {
        master_n xmip vdd xmfp1 master_fp xmfp2 master xtgmp rbl xkeep vdd
    } {master_n 0 master 1 clk_n 2 clk_p 3 rbl 4 keep_n 5} [list master_n 0.5 master 2.54 clk_n 3.22 clk_p 4.58 rbl $x(rbl)] $pbelow]
    check_block $ks

    # write driver, bottom to top from the array
    set above {}
    lappend above {*}[prow glert_wd_pull_n $wd $xrows {
        blb xblbn1 blb_foot xblbn2 vss xbln2 bl_foot xbln1 bl
    } {blb 0 d 1 en 2 d_n 3 bl 4} {blb 0.5 d 1.86 en 1.18 d_n 5.3 bl 4.4} [list vss $x(vss)]]
    lappend above {*}[prow glert_wd_pull_p $wd $xrows {
        blb xblbp2 vdd xblbp1 blb bl xblp1 vdd xblp2 bl
    } {blb 0 d 1 en 2 bl 3 d_n 4} {blb 0.5 d 1.86 en 1.18 bl 4.4 d_n 5.3} [list vdd $xvdd_above]]
    lappend above {*}[prow glert_wd_enable_p $wd $xrows {
        en xenp vdd xnorp1 nor_mid xnorp2 en_n vdd xdp d_n
    } {en 0 en_n 1 wren 2 wdone 3 d 4 d_n 5} {en 1.18 en_n 3.22 wren 3.9 wdone 4.58 d 1.86 d_n 5.3} [list vdd $xvdd_above]]
    lappend above {*}[prow glert_wd_enable_n $wd $xrows {
        en xenn vss xnorn1 en_n xnorn2 vss xdn d_n
    } {en 0 en_n 1 wren 2 wdone 3 d 4 d_n 5} {en 1.18 en_n 3.22 wren 3.9 wdone 4.58 d 1.86 d_n 5.3} [list vss $x(vss)]]
    check_block $wd

    set kslines [list \
        vss $xvss_below rail:glert_ks_slave_n foot \
        vdd $xvdd_below rail:glert_ks_slave_p under \
        rbl $x(rbl) track:glert_ks_master_n foot \
        master_n 0.5 track:glert_ks_slave_n track:glert_ks_master_p \
        master 2.54 track:glert_ks_master_n track:glert_ks_master_p \
        clk_n 3.22 track:glert_ks_slave_n track:glert_ks_master_p \
        clk_p 4.58 track:glert_ks_clock_p track:glert_ks_master_p \
        strobe 1.18 track:glert_ks_slave_n track:glert_ks_clock_n \
        slave 2.54 track:glert_ks_slave_n track:glert_ks_slave_p \
        q 5.26 track:glert_ks_slave_n track:glert_ks_slave_p]
    set ksturns [list vss low foot $xvss_below rbl low foot $x(rbl) vdd low under $xvdd_below]
    set ksports {keep_n glert_ks_master_p 5.9 keep_n strobe glert_ks_clock_n 1.18 strobe}

    column glert_column glert_bitcell $below $above [concat $kslines [list \
        vss $x(vss) head:2 rail:glert_wd_enable_n \
        vdd $xvdd_above head:1 rail:glert_wd_enable_p \
        bl 4.4 head:0 track:glert_wd_pull_p \
        blb 0.5 head:1 track:glert_wd_pull_p \
        en 1.18 track:glert_wd_pull_n track:glert_wd_enable_n \
        d 1.86 track:glert_wd_pull_n track:glert_wd_enable_n \
        en_n 3.22 track:glert_wd_enable_p track:glert_wd_enable_n \
        wren 3.9 track:glert_wd_enable_p track:glert_wd_enable_n \
        wdone 4.58 track:glert_wd_enable_p track:glert_wd_enable_n \
        d_n 5.3 track:glert_wd_pull_n track:glert_wd_enable_n]] \
        [concat $ksturns [list bl high head:0 4.4 blb high head:1 0.5 vss high head:2 $x(vss) vdd high head:1 $xvdd_above]] \
        [concat $ksports {q glert_ks_slave_n 5.26 q d glert_wd_enable_n 1.86 d wren glert_wd_enable_n 3.9 wren wdone glert_wd_enable_n 4.58 wdone}]

    column glert_replica glert_repcell $below {} $kslines $ksturns \
        [concat $ksports {q glert_ks_slave_n 5.26 rep}]

} message]} {
    puts stderr "layout failed: $message"
    exit 1
}
quit -noprompt
