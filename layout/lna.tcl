# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/lna.tcl

source [file join [file dirname [info script]] lna_half.tcl]

# nets strapped across the axis, and each half's pins joined in the pair
set shared {vdd vss ibias hg t2 t1 t0}
set joined {{in fb} {out sense}}
set pins {{in inp inn} {out outp outn}}
set split 4.0
set pitch 1.6

load lna
box values 0 0 0 0
getcell lna_half
identify Xp
lassign [bbox Xp] x0 y0 x1 y1
set axis [expr {$x1 + $split / 2}]

# half coordinates to the pair's
set shift [expr {$x0 - [lindex $half_box 0]}]
set lift [expr {$y0 - [lindex $half_box 1]}]
dict for {net range} $half_trunks {
    lassign $range t0 t1 low high
    dict set half_trunks $net [list [expr {$t0 + $shift}] [expr {$t1 + $shift}] [expr {$low + $lift}] [expr {$high + $lift}]]
}

# the port of a joined pair whose trunk stops at its track, if there is one
proc stopped_in {pair} {
    foreach net $pair {
        if {$net in $::stopped} {
            return $net
        }
    }
    return {}
}

box values [snap [expr {$x1 + $split}]]um [snap $y0]um [snap [expr {$x1 + $split}]]um [snap $y0]um
getcell lna_half
identify Xn
sideways
move_to Xn [expr {$x1 + $split}] $y0

proc mirror {x} {
    return [expr {2 * $::axis - $x}]
}

# straps below the halves on metal3, each reached by metal4 from the trunks
set y [expr {$y0 - 1.0}]
set straps {}
foreach net $shared {
    set tw [expr {[lsearch $wide $net] >= 0 ? 6.0 : 0.5}]
    dict set straps $net [list [expr {$y - $tw}] $y]
    set y [expr {$y - $tw - $pitch / 2}]
}

# the joins of the raised ports run above the halves, and a port whose trunk stops at its track needs
# no strap
set above [expr {$y1 + 1.0}]
foreach pair $joined {
    if {[stopped_in $pair] ne {}} {
        continue
    } elseif {[lindex $pair 0] in $raised} {
        dict set straps $pair [list $above [expr {$above + 0.5}]]
        set above [expr {$above + 0.5 + $pitch / 2}]
    } else {
        dict set straps $pair [list [expr {$y - 0.5}] $y]
        set y [expr {$y - 0.5 - $pitch / 2}]
    }
}
set bottom [expr {$y - 1.0}]
set top [expr {$above + 0.2}]

proc reach {t0 t1 s0 s1} {
    if {$s0 > $::y1} {
        rect m4 $t0 $::y1 $t1 $s1
    } else {
        rect m4 $t0 $s0 $t1 $::y0
    }
    rect via3 $t0 $s0 $t1 $s1
}

foreach net $shared {
    lassign [dict get $straps $net] s0 s1
    lassign [dict get $half_trunks $net] t0 t1
    reach $t0 $t1 $s0 $s1
    reach [mirror $t1] [mirror $t0] $s0 $s1
    rect m3 $t0 $s0 [mirror $t0] $s1
}
foreach pair $joined {
    set net [stopped_in $pair]
    if {$net ne {}} {
        # metal3 from the stopped trunk at its track to the trunk of its partner
        set other [lsearch -inline -not -exact $pair $net]
        lassign [dict get $half_trunks $net] a0 a1 j0 j1
        lassign [dict get $half_trunks $other] b0 b1
        set a [expr {min($a0, $b0)}]
        set b [expr {max($a1, $b1)}]
        rect m3 $a $j0 $b $j1
        rect m3 [mirror $b] $j0 [mirror $a] $j1
        rect via3 $b0 $j0 $b1 $j1
        rect via3 [mirror $b1] $j0 [mirror $b0] $j1
        continue
    }
    lassign [dict get $straps $pair] s0 s1
    set xs {}
    foreach net $pair {
        lassign [dict get $half_trunks $net] t0 t1
        reach $t0 $t1 $s0 $s1
        reach [mirror $t1] [mirror $t0] $s0 $s1
        lappend xs $t0 $t1
    }
    set a [tcl::mathfunc::min {*}$xs]
    set b [tcl::mathfunc::max {*}$xs]
    rect m3 $a $s0 $b $s1
    rect m3 [mirror $b] $s0 [mirror $a] $s1
}

# pins on the trunks at the bottom edge, and those of the raised ports at the top edge
proc pin {name t0 t1 index {raised 0}} {
    if {$raised} {
        rect m4 $t0 $::y1 $t1 $::top
        box values [snap $t0]um [snap [expr {$::top - 1.0}]]um [snap $t1]um [snap $::top]um
    } else {
        rect m4 $t0 $::bottom $t1 $::y0
        box values [snap $t0]um [snap $::bottom]um [snap $t1]um [snap [expr {$::bottom + 1.0}]]um
    }
    label $name c m4
    port make $index
}
set index 0
foreach name {vdd vss} {
    lassign [dict get $half_trunks $name] t0 t1
    pin $name $t0 $t1 [incr index]
}
foreach item $pins {
    lassign $item net p n
    lassign [dict get $half_trunks $net] t0 t1
    set up [expr {$net in $raised}]
    pin $p $t0 $t1 [incr index] $up
    pin $n [mirror $t1] [mirror $t0] [incr index] $up
}
foreach name {ibias hg t2 t1 t0} {
    lassign [dict get $half_trunks $name] t0 t1
    pin $name $t0 $t1 [incr index]
}

select top cell
puts "lna size [box values]"
gds write lna.gds
