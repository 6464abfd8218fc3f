# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/lna_half.tcl

# device sizes in um: mos w is the total over ng fingers
# a resistor longer than 17.5 um is drawn as equal segments in series
# names from DPA to DND are dummies at the ends of unit arrays, with every terminal on the bulk
array set size {
    M1     {w 200 l 0.13 ng 40}
    M2A    {w 15.96 l 0.13 ng 6}
    M2B    {w 61.18 l 0.13 ng 23}
    M2D    {w 61.18 l 0.13 ng 23}
    RDI    {w 4 l 1.6}
    CD1I   {w 20 l 20}
    RL1    {w 2 l 9}
    RL2    {w 2 l 9}
    RL3    {w 2 l 9}
    RL4    {w 2 l 9}
    MB     {w 48 l 0.3 ng 24}

    C3     {w 30 l 30}
    RG3B   {w 0.5 l 84.5}
    M3     {w 36 l 0.13 ng 6}
    MS1    {w 64 l 0.5 ng 16}
    MS2    {w 80 l 0.5 ng 16}
    SS2    {w 60 l 0.13 ng 12}
    RF1    {w 4 l 1.8}
    RF2    {w 10 l 0.5}
    CL     {w 10 l 10}
    SF     {w 100 l 0.13 ng 20}
    CF1    {w 30 l 30}
    CF2    {w 30 l 30}
    CF3    {w 30 l 30}
    CF4    {w 30 l 30}
    CF5    {w 30 l 30}
    CF6    {w 30 l 30}
    RB     {w 0.5 l 13.4}

    CGA1   {w 27.3 l 27.3}
    CGA2   {w 27.3 l 27.3}
    CGA3   {w 27.3 l 27.3}
    CGB1   {w 28.8 l 28.8}
    CGB2   {w 28.8 l 28.8}
    CGB3   {w 28.8 l 28.8}
    CGB4   {w 28.8 l 28.8}
    CGB5   {w 28.8 l 28.8}
    CGB6   {w 28.8 l 28.8}
    RG     {w 0.5 l 17}
    RGB    {w 0.5 l 17}
    RSH    {w 4 l 1}
    SSH    {w 20 l 0.13 ng 4}
    M4A    {w 99 l 0.13 ng 18}
    M4B    {w 220 l 0.13 ng 40}
    M4CA   {w 76.5 l 0.13 ng 9}
    M4CB   {w 170 l 0.13 ng 20}
    RS1    {w 0.5 l 3.7}
    RS2    {w 0.5 l 3.7}
    PTF    {w 32 l 0.5 ng 16}
    P1     {w 80 l 2 ng 16}
    P2     {w 80 l 2 ng 16}
    N1     {w 64 l 4 ng 16}
    N2     {w 64 l 4 ng 16}
    RI1    {w 0.5 l 147}
    RI2    {w 0.5 l 147}
    RI3    {w 0.5 l 147}
    CFF    {w 12 l 12}
    CI1    {w 30 l 30}
    CI2    {w 30 l 30}
    CI3    {w 30 l 30}
    CLD    {w 2 l 1 ng 1}
    CLU    {w 2 l 1 ng 1}
    SK     {w 0.4 l 100 ng 1}
    JA     {w 94.5 l 0.13 ng 18}
    RJA    {w 17.4 l 5.75}
    JB     {w 210 l 0.13 ng 40}
    RJB    {w 38.6 l 5.75}
    SJN    {w 8 l 0.13 ng 2}
    SJP    {w 8 l 0.13 ng 2}
    SJC    {w 2 l 0.13 ng 1}
    CJB1   {w 30 l 30}
    CJB2   {w 30 l 30}

    CA     {w 30 l 30}
    RG5    {w 0.5 l 84.5}
    M5     {w 40 l 0.13 ng 8}
    MS5    {w 48 l 0.5 ng 12}
    RE5    {w 10 l 6.07}
    CC1    {w 30 l 30}
    CC2    {w 30 l 30}
    CC3    {w 30 l 30}
    CC4    {w 30 l 30}
    CC5    {w 30 l 30}
    CC6    {w 30 l 30}

    MR     {w 4 l 0.5 ng 1}
    RNB    {w 0.5 l 58}
    CNB    {w 26 l 26}
    NP     {w 4 l 0.5 ng 1}
    MP     {w 32 l 0.5 ng 16}
    RPB    {w 0.5 l 58}
    CPB    {w 26 l 26}
    PB1    {w 52 l 0.5 ng 26}
    N1R    {w 5 l 0.13 ng 1}
    NPC    {w 4 l 0.5 ng 1}
    MPC    {w 640 l 0.5 ng 160}
    RPC    {w 0.5 l 58}
    CPC    {w 20 l 20}
    PB2    {w 320 l 0.5 ng 80}
    NB2    {w 0.4 l 0.13 ng 1}
    RB2    {w 1 l 16}
    PB3    {w 320 l 0.5 ng 80}
    NB3    {w 0.4 l 0.13 ng 1}
    RB3    {w 1 l 16.8}
    PTT    {w 44 l 0.5 ng 44}
    PT0    {w 2 l 0.5 ng 2}
    PT1    {w 4 l 0.5 ng 4}
    PT2    {w 8 l 0.5 ng 8}
    N4R    {w 4 l 0.13 ng 1}
    T0     {w 1 l 0.13 ng 1}
    U0     {w 1 l 0.13 ng 1}
    T1     {w 1 l 0.13 ng 1}
    U1     {w 1 l 0.13 ng 1}
    T2     {w 1 l 0.13 ng 1}
    U2     {w 1 l 0.13 ng 1}
    CK0    {w 10 l 10}
    CK1    {w 10 l 10}
    CK2    {w 10 l 10}
    RO1    {w 0.5 l 60}
    RO2    {w 0.5 l 19.5}
    CVO    {w 20 l 20}
    NG3    {w 4 l 0.5 ng 1}
    RG3T   {w 1 l 4.4}
    PNS    {w 30 l 0.5 ng 15}
    NS     {w 4 l 0.5 ng 1}
    RNS    {w 1 l 7.33}
    RNF    {w 0.5 l 58}
    CNS    {w 26 l 26}
    NBL    {w 4 l 0.5 ng 1}
    PBL    {w 2 l 0.3 ng 1}
    SHN    {w 1 l 0.13 ng 1}
    SHP    {w 2 l 0.13 ng 1}
    SHC    {w 1 l 0.13 ng 1}
    SLN    {w 1 l 0.13 ng 1}
    SLP    {w 2 l 0.13 ng 1}
    SLC    {w 1 l 0.13 ng 1}
    S4HN   {w 1 l 0.13 ng 1}
    S4HP   {w 2 l 0.13 ng 1}
    S4HC   {w 1 l 0.13 ng 1}
    S4BN   {w 1 l 0.13 ng 1}
    S4BP   {w 2 l 0.13 ng 1}
    S4BC   {w 1 l 0.13 ng 1}
    CBL    {w 20 l 20}
    CV     {w 20 l 20}
    CVH    {w 20 l 20}
    CVL    {w 20 l 20}
    CV4    {w 20 l 20}
    CV4H   {w 20 l 20}
    IP     {w 4 l 0.13 ng 1}
    IN     {w 2 l 0.13 ng 1}

    DPA    {w 2 l 0.5 ng 2}
    DPB    {w 2 l 0.5 ng 2}
    DNA    {w 2.66 l 0.13 ng 1}
    DNB    {w 2.66 l 0.13 ng 1}
    DNC    {w 8.5 l 0.13 ng 1}
    DND    {w 8.5 l 0.13 ng 1}
}

# nets as in cells/, with the blocks' inner nets renamed apart
# mos: drain gate source; resistor and capacitor: first second (a capacitor's first is its top plate)
# every nmos and resistor has its bulk on vss, every pmos on vdd
array set device {
    M1     {nmos d1 in vss}
    M2A    {nmos x vcas d1}
    M2B    {nmos x vcash d1}
    M2D    {nmos in_dump vcasl d1}
    RDI    {rppd vdd in_dump}
    CD1I   {cmim in_dump vss}
    RL1    {rppd vdd x}
    RL2    {rppd vdd x}
    RL3    {rppd vdd x}
    RL4    {rppd vdd x}
    MB     {pmos d1 vbl vdd}

    C3     {cmim x g3}
    RG3B   {rhigh v3 g3}
    M3     {nmos vdd g3 s3}
    MS1    {nmos s3 nb vss}
    MS2    {nmos s3 nb e3}
    SS2    {nmos e3 hgb vss}
    RF1    {rppd s3 f1}
    RF2    {rppd f1 f2}
    CL     {cmim f1 s3}
    SF     {nmos s3 hgb f1}
    CF1    {cmim fb f2}
    CF2    {cmim fb f2}
    CF3    {cmim fb f2}
    CF4    {cmim fb f2}
    CF5    {cmim fb f2}
    CF6    {cmim fb f2}
    RB     {rhigh vbin fb}

    CGA1   {cmim in g4a}
    CGA2   {cmim in g4a}
    CGA3   {cmim in g4a}
    CGB1   {cmim in g4b}
    CGB2   {cmim in g4b}
    CGB3   {cmim in g4b}
    CGB4   {cmim in g4b}
    CGB5   {cmim in g4b}
    CGB6   {cmim in g4b}
    RG     {rhigh vg4 g4a}
    RGB    {rhigh vg4b g4b}
    RSH    {rppd g4b ts}
    SSH    {nmos ts hgb vss}
    M4A    {nmos d4a g4a vss}
    M4B    {nmos d4b g4b vss}
    M4CA   {nmos out vcas4 d4a}
    M4CB   {nmos out vcas4h d4b}
    RS1    {rhigh sense sf}
    RS2    {rhigh sf vss}
    PTF    {pmos tail vbp vdd}
    P1     {pmos m sf tail}
    P2     {pmos so vo tail}
    N1     {nmos m m vss}
    N2     {nmos so m vss}
    RI1    {rhigh so ri1}
    RI2    {rhigh ri1 ri2}
    RI3    {rhigh ri2 vinj}
    CFF    {cmim ri1 vinj}
    CI1    {cmim vinj vdd}
    CI2    {cmim vinj vdd}
    CI3    {cmim vinj vdd}
    CLD    {nmos vinj vinj so}
    CLU    {nmos so so vinj}
    SK     {nmos vinj nb vss}
    JA     {pmos out vinj eja}
    RJA    {rppd vdd eja}
    JB     {pmos out vinjb ejb}
    RJB    {rppd vdd ejb}
    SJN    {nmos vinj hg vinjb}
    SJP    {pmos vinj hgb vinjb}
    SJC    {pmos vinjb hg vdd}
    CJB1   {cmim vinjb vdd}
    CJB2   {cmim vinjb vdd}

    CA     {cmim x g5}
    RG5    {rhigh v3 g5}
    M5     {nmos vdd g5 s5}
    MS5    {nmos s5 ns es5}
    RE5    {rppd es5 vss}
    CC1    {cmim out s5}
    CC2    {cmim out s5}
    CC3    {cmim out s5}
    CC4    {cmim out s5}
    CC5    {cmim out s5}
    CC6    {cmim out s5}

    MR     {nmos ibias ibias vss}
    RNB    {rppd ibias nb}
    CNB    {cmim nb vss}
    NP     {nmos pd nb vss}
    MP     {pmos pd pd vdd}
    RPB    {rppd pd vbp}
    CPB    {cmim vbp vdd}
    PB1    {pmos vbin vbp vdd}
    N1R    {nmos vbin vbin vss}
    NPC    {nmos pc nb vss}
    MPC    {pmos pc pc vdd}
    RPC    {rppd pc vbpc}
    CPC    {cmim vbpc vdd}
    PB2    {pmos vcas vbpc vdd}
    NB2    {nmos vcas vcas sc}
    RB2    {rppd sc vss}
    PB3    {pmos vcas4 vbpc vdd}
    NB3    {nmos vcas4 vcas4 sc4}
    RB3    {rppd sc4 vss}
    PTT    {pmos vg4 vbp vdd}
    PT0    {pmos vg4 g0 vdd}
    PT1    {pmos vg4 g1 vdd}
    PT2    {pmos vg4 g2 vdd}
    N4R    {nmos vg4 vg4 vss}
    T0     {nmos g0 t0 vbp}
    U0     {pmos g0 t0 vdd}
    T1     {nmos g1 t1 vbp}
    U1     {pmos g1 t1 vdd}
    T2     {nmos g2 t2 vbp}
    U2     {pmos g2 t2 vdd}
    CK0    {cmim g0 vdd}
    CK1    {cmim g1 vdd}
    CK2    {cmim g2 vdd}
    RO1    {rhigh vdd vo}
    RO2    {rhigh vo vss}
    CVO    {cmim vo vss}
    NG3    {nmos v3 nb vss}
    RG3T   {rppd vdd v3}
    PNS    {pmos nsd vbp vdd}
    NS     {nmos nsd nsd ens}
    RNS    {rppd ens vss}
    RNF    {rppd nsd ns}
    CNS    {cmim ns vss}
    NBL    {nmos vbl nb vss}
    PBL    {pmos vbl vbl vdd}
    SHN    {nmos vcas hg vcash}
    SHP    {pmos vcas hgb vcash}
    SHC    {nmos vcash hgb vss}
    SLN    {nmos vcas hgb vcasl}
    SLP    {pmos vcas hg vcasl}
    SLC    {nmos vcasl hg vss}
    S4HN   {nmos vcas4 hg vcas4h}
    S4HP   {pmos vcas4 hgb vcas4h}
    S4HC   {nmos vcas4h hgb vss}
    S4BN   {nmos vg4 hg vg4b}
    S4BP   {pmos vg4 hgb vg4b}
    S4BC   {nmos vg4b hgb vss}
    CBL    {cmim vbl vdd}
    CV     {cmim vcas vss}
    CVH    {cmim vcash vss}
    CVL    {cmim vcasl vss}
    CV4    {cmim vcas4 vss}
    CV4H   {cmim vcas4h vss}
    IP     {pmos hgb hg vdd}
    IN     {nmos hgb hg vss}

    DPA    {pmos vdd vdd vdd}
    DPB    {pmos vdd vdd vdd}
    DNA    {nmos vss vss vss}
    DNB    {nmos vss vss vss}
    DNC    {nmos vss vss vss}
    DND    {nmos vss vss vss}
}

# nets whose stubs go down to the channel below the device's row, so that a net shared with the row
# below needs no trunk
# the M2 row sends every net but x down, so that x has the channel above it to itself
# the feed-forward cascodes and the injector send their sources down, so that no source stub crosses
# the out strap
array set down {
    M4A    {g4a}
    M4B    {g4b}
    SSH    {ts}
    M4CB   {d4b}
    M4CA   {d4a}
    JB     {ejb}
    JA     {eja}
    NB2    {vcas sc vss}
    DNA    {vss}
    M2D    {d1 in_dump vcasl}
    M2B    {d1 vcash}
    M2A    {d1 vcas}
    DNB    {vss}
    N1R    {vbin vss}
    M1     {d1 in vss}
    RL1    {x}
    RL2    {x}
    RL3    {x}
    RL4    {x}
    C3     {x}
    CA     {x}
    MS1    {s3}
    MS2    {s3}
    SF     {s3 f1}
    MS5    {s5 es5}
}

# shared nets whose track goes to the top of the channel, next to the row above, or to its bottom, next
# to the row below, where most of their stubs come from
set uppermost {d1 s3}
set lowermost {}

# resistors with their second net on the first segment, and resistors whose segments run right to left,
# so that the follower gates end next to C3 and CA
set swapped {RG3B RG5 RB}
set reversed {RG3B}

# resistors drawn at the top of their row, so that the net on their first segment is next to the channel
set topped {RB}

# resistors whose end on a follower gate is joined on metal5 straight to the bottom plate beside it
array set plates {RG3B C3 RG5 CA}

# followers drawn at the top of their row, over the resistor before them and at its end nearest their
# capacitor, with the gate joined on metal5 to that capacitor's bottom plate, which then needs no tab
# their guard rings are tied to vss on the side away from the capacitor
array set followers {M3 C3 M5 CA}

# capacitors with the top plate's tab at the left and the bottom plate's at the right
set flipped {CA}

# stripes that take a net's stubs, where the default ones would cross the d1 stubs of MB or the s3 stub
# of RF1, and devices whose strap takes no stub of its own
array set taps {
    M1     {vss {1 7 9 15 17 31 33 39}}
    M2A    {x {}}
    MS5    {s5 {4 8}}
}

# devices whose straps of these nets run on into those of the device drawn before them
array set chained {M2A x}

# contact coverage in percent of the drain and source stripes, below 100 where the stripes' coupling
# loads a signal net
array set coverage {M1 50 M2A 50 M2B 50 M2D 50 M3 50 M5 50}

# rows from the bottom, by block, each replica beside the device it mirrors
# the input, x and the followers are at the foot, next to the input pin, and the output's devices at the
# head, next to the output pin, with the bias rows between them
# the signal devices sit at the right, next to the trunks
# a row longer than the width limit goes on in the next row
set rows {
    {CF1 CF2 CF3 CF4 CF5 CF6 RB}
    {CGB1 CGB2 CGB3 CGB4 CGB5 CGB6 CGA1 CGA2 CGA3 RG RGB RSH}
    {N4R M4B M4A SSH}
    {PBL MB}
    {NB2 DNA M2B M2A M2D DNB N1R M1}
    {RE5 RDI RG3B M3 C3 RL1 RL2 RL3 RL4 CA RG5 M5 RF1 CL RF2}
    {NBL NG3 NPC NP NS MR MS1 MS2 SS2 MS5 SF}
    {T0 T1 T2 SHN SHC SLN SLC S4HN S4HC S4BN S4BC SJN SK IN}
    {MP PNS MPC PB1 PB2 PB3 DPA PTT PT0 PT1 PT2 DPB U0 U1 U2 SHP SLP S4HP S4BP IP}
    {RI1 RI2 RI3 RNB RPB RPC RNF RNS RB2 RB3 RO1 RO2 RG3T}
    {CI1 CI2 CI3 CFF CJB1 CJB2 CD1I CVO CBL CV CVH CVL CV4 CV4H CNB CPB CPC CNS CK0 CK1 CK2}
    {CC1 CC2 CC3 CC4 CC5 CC6}
    {CLD CLU N2 N1 NB3 DNC M4CB M4CA DND}
    {SJC SJP PTF P1 P2 JB JA}
    {RS2 RJA RJB RS1}
}

set ports {vdd vss in fb out sense ibias hg t2 t1 t0}
set wide {vdd vss}
set signal {in fb x out sense g3 g5 g4a g4b f2 s5 d1 d4a d4b s3 f1}
# ports whose pins are at the head of the cell instead of its foot
set raised {out sense}
# ports that the pair joins to another trunk at their own track, so that their trunks stop there
set stopped {fb}

# lengths in um, lead being the room beside a device for its gate or resistor lead
# the limit keeps the nine C_G units and their resistors in one row, so that g4a and g4b need no trunk
set limit 295
set lead 1.2
set gap 0.8
set segment 17.5
set stub 0.28
set track 0.5
set rail 4.0
set space 0.45
set trunk_space 1.0
set margin 1.2
set tab_room 3.5

proc snap {x} {
    return [format %.3f [expr {round($x * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    lassign [list [expr {min($x1, $x2)}] [expr {max($x1, $x2)}]] x1 x2
    lassign [list [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]] y1 y2
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc bbox {inst} {
    select cell $inst
    return [box values]
}

proc kind {name} {
    return [lindex $::device($name) 0]
}

# label positions of a generated cell, in the cell's own coordinates
proc labels {cell names} {
    load $cell
    select top cell
    set result [dict create origin [lrange [box values] 0 1]]
    foreach name $names {
        box values -9999um -9999um -9999um -9999um
        catch {findlabel $name}
        set b [box values]
        if {[lindex $b 0] > -9000} {
            dict set result $name [list [lindex $b 0] [lindex $b 1]]
        }
    }
    load $::top
    return $result
}

# the span between y0 and y1 that the contacts of every stripe at xs cover, in the cell's own coordinates
proc contacts {cell xs y0 y1} {
    load $cell
    select top cell
    set low -9999
    set high 9999
    foreach x $xs {
        box values [expr {$x - 0.02}]um ${y0}um [expr {$x + 0.02}]um ${y1}um
        select clear
        select area allm1
        lassign [select bbox] - b0 - b1
        set low [expr {max($low, $b0)}]
        set high [expr {min($high, $b1)}]
    }
    select clear
    load $::top
    return [list $low $high]
}

# each terminal is a metal4 stub that runs up to its net's track above the row, or down to the track
# below the row for the nets that the down table names for the device being drawn
set terminals {}
set current {}
set jumpers {}
set straps {}
proc terminal {net x y {width 0.28} {via 1} {half 0.15}} {
    lappend ::terminals [list $net $x $y $width $via $half [lowered $::current $net]]
}

proc lowered {name net} {
    return [expr {[info exists ::down($name)] && $net in $::down($name)}]
}

proc move_to {inst x y} {
    select cell $inst
    move to [snap $x]um [snap $y]um
}

# every device is generated before placement, so that rows can be split by width
# Magic refuses to place a cell on an identical one, so each is made on its own spot below the rows
set made 0
proc generate {name} {
    global size segment
    box values [snap [expr {[incr ::made] * 20.0}]]um -2000um [snap [expr {$::made * 20.0}]]um -2000um
    lassign $size($name) - w - l - ng
    switch [kind $name] {
        nmos - pmos {
            set wf [expr {double($w) / $ng}]
            if {[bare $name]} {
                set options {guard 0 viasrc 0 viadrn 0}
            } elseif {[short $name]} {
                set options {guard 1 viasrc 70 viadrn 70 viagate 0}
            } elseif {$ng == 1} {
                set options {guard 1 viasrc 90 viadrn 90}
            } else {
                set options {guard 1 viasrc 0 viadrn 0}
            }
            if {[info exists ::coverage($name)]} {
                lappend options diffcov $::coverage($name)
            }
            magic::gencell sg13g2::sg13_lv_[kind $name] $name w $wf l $l nf $ng \
                conn_gates 1 topc 1 botc 1 {*}$options
            return [list $name]
        }
        rppd - rhigh {
            set count [expr {int(ceil($l / $segment))}]
            set parts {}
            for {set k 0} {$k < $count} {incr k} {
                set inst [expr {$count > 1 ? "${name}_$k" : $name}]
                box move e 1um
                magic::gencell sg13g2::[kind $name] $inst w $w l [expr {double($l) / $count}] bar 0 guard 0
                lappend parts $inst
            }
            return $parts
        }
        cmim {
            magic::gencell sg13g2::cap_cmim $name w $w l $l
            return [list $name]
        }
    }
}

proc width {name} {
    set total 0.0
    foreach inst $::parts($name) {
        lassign [bbox $inst] x0 y0 x1 y1
        set total [expr {$total + $x1 - $x0 + $::lead + $::gap}]
    }
    if {[bare $name]} {
        set total [expr {$total + 0.4}]
    }
    return [expr {$total - $::gap}]
}

# fingers too short for two straps across them: the sources go down to a strap under the lower gate bar
proc short {name} {
    if {[kind $name] ni {nmos pmos}} {
        return 0
    }
    lassign $::size($name) - w - l - ng
    return [expr {$ng > 1 && double($w) / $ng < 2.5}]
}

# a finger under 0.6 um has no room for vias on its stripes or for a guard ring
proc bare {name} {
    if {[kind $name] ni {nmos pmos}} {
        return 0
    }
    lassign $::size($name) - w - l - ng
    return [expr {double($w) / $ng < 0.6}]
}

# stripes that get a stub: drains every eighth from the fifth, sources every eighth from the second,
# and a supply side twice as many, none closer than three stripes to the other side's
proc stubs {name ng parity net} {
    if {[info exists ::taps($name)] && [dict exists $::taps($name) $net]} {
        return [dict get $::taps($name) $net]
    }
    set double [expr {$net in {vdd vss}}]
    set pattern [expr {$parity ? ($double ? {1 7} : {1}) : ($double ? {4 6} : {4})}]
    set chosen {}
    for {set i $parity} {$i <= $ng} {incr i 2} {
        if {$i % 8 in $pattern} {
            lappend chosen $i
        }
    }
    if {$chosen eq {}} {
        set chosen [expr {$ng - ($ng - $parity) % 2}]
    }
    return $chosen
}

# mos: gate strap on metal3 led to the left, drain strap high, source strap low
# gate contacts at both ends, because with the top ones alone the ring's pSD comes too close to the gates
# several fingers: metal2 only under the straps, because metal2 along every stripe nearly doubles
# the drain to source coupling
# one finger: metal2 on 90% of each stripe, because a full stripe can come within 0.15 um of the gate bar
proc mos {name x y} {
    global size device stub
    lassign $size($name) - w - l - ng
    lassign $device($name) - nd ng_net ns
    set wf [expr {double($w) / $ng}]
    set bare [bare $name]
    set stripes [expr {$ng == 1 ? {D S} : {D0 S1}}]
    set found [labels [instance list celldef $name] [concat $stripes G]]
    lassign [dict get $found origin] ox oy
    set px [expr {$x + ($bare ? 0.9 : $::lead)}]
    set py [expr {$y + ($bare ? 1.0 : 0.0)}]
    move_to $name $px $py
    set dx [expr {$px - $ox}]
    set dy [expr {$py - $oy}]

    # the last stripe has no label
    set x0 [expr {[lindex [dict get $found [lindex $stripes 0]] 0] + $dx}]
    set pitch [expr {[lindex [dict get $found [lindex $stripes 1]] 0] + $dx - $x0}]
    set xs {}
    for {set i 0} {$i <= $ng} {incr i} {
        lappend xs [expr {$x0 + $i * $pitch}]
    }
    set yc [expr {[lindex [dict get $found [lindex $stripes 0]] 1] + $dy}]
    set gy [expr {[lindex [dict get $found G] 1] + $dy}]
    set top_y [expr {min($yc + 0.45 * $wf - 0.17, $gy - 0.4)}]
    set bottom_y [expr {$yc - 0.45 * $wf + 0.17}]

    # on shortened stripes the straps keep 0.06 um inside the contacts
    set shortened [info exists ::coverage($name)]
    if {$shortened} {
        set column {}
        foreach xi $xs {
            lappend column [expr {$xi - $dx}]
        }
        set span [contacts [instance list celldef $name] $column [expr {$yc - $dy - $wf / 2}] [expr {$yc - $dy + $wf / 2}]]
        set top_y [expr {min([lindex $span 1] + $dy - 0.06, $gy - 0.4)}]
        set bottom_y [expr {[lindex $span 0] + $dy + 0.06}]
    }

    # gate, from the lower bar when its net goes down or the gate joins a plate
    set follower [info exists ::followers($name)]
    if {$ng > 1 && !$bare && ![short $name] && ([lowered $name $ng_net] || $follower)} {
        set gy [expr {2 * $yc - $gy}]
    }
    set gx0 [expr {[lindex $xs 0] + 0.1}]
    set gx1 [expr {[lindex $xs end] - 0.1}]
    if {$ng == 1} {
        # a single gate's contact pads are below the metal2 minimum area
        set gx0 [expr {([lindex $xs 0] + [lindex $xs end]) / 2 - 0.1}]
        set gx1 [expr {$gx0 + 0.2}]
        foreach py [list $gy [expr {2 * $yc - $gy}]] {
            rect m2 [expr {$gx0 - 0.35}] [expr {$py - 0.1}] [expr {$gx1 + 0.35}] [expr {$py + 0.1}]
        }
    }
    if {[short $name]} {
        foreach m {m1 m2} {
            rect $m [expr {$gx0 - 0.05}] [expr {$gy - 0.11}] [expr {$gx1 + 0.05}] [expr {$gy + 0.11}]
        }
        rect via1 $gx0 [expr {$gy - 0.1}] $gx1 [expr {$gy + 0.1}]
    }
    rect via2 $gx0 [expr {$gy - 0.1}] $gx1 [expr {$gy + 0.1}]
    if {$bare} {
        rect m3 [expr {$gx0 - 0.15}] [expr {$gy - 0.15}] [expr {$gx1 + 0.15}] [expr {$gy + 0.15}]
        terminal $ng_net [expr {($gx0 + $gx1) / 2}] $gy 0.4
    } elseif {$follower && $::toward > 0} {
        rect m3 [expr {$gx0 - 0.1}] [expr {$gy - 0.15}] $gx1 [expr {$gy + 0.15}]
        lappend ::jumpers [list [expr {$gx1 - 0.15}] $gy $::followers($name)]
    } elseif {$follower} {
        rect m3 [expr {$x + 0.3}] [expr {$gy - 0.15}] $gx1 [expr {$gy + 0.15}]
        lappend ::jumpers [list [expr {$x + 0.5}] $gy $::followers($name)]
    } else {
        rect m3 [expr {$x + 0.3}] [expr {$gy - 0.15}] $gx1 [expr {$gy + 0.15}]
        terminal $ng_net [expr {$x + 0.5}] $gy 0.4
    }

    # drain and source
    if {$bare} {
        # metal1 arms out to via stacks beside the device
        foreach xi $xs net [list $nd $ns] side {-1 1} {
            set xl [expr {$xi + $side * 0.9}]
            rect m1 [expr {min($xi, $xl)}] [expr {$yc - 0.1}] [expr {max($xi, $xl)}] [expr {$yc + 0.1}]
            foreach m {m1 m2} {
                rect $m [expr {$xl - 0.25}] [expr {$yc - 0.25}] [expr {$xl + 0.25}] [expr {$yc + 0.25}]
            }
            foreach v {via1 via2} {
                rect $v [expr {$xl - 0.15}] [expr {$yc - 0.15}] [expr {$xl + 0.15}] [expr {$yc + 0.15}]
            }
            rect m3 [expr {$xl - 0.2}] [expr {$yc - 0.2}] [expr {$xl + 0.2}] [expr {$yc + 0.2}]
            terminal $net $xl $yc $stub
        }
    } elseif {[short $name]} {
        set yb [expr {2 * $yc - $gy}]
        set ns_last [lindex $xs [expr {$ng - ($ng - 1) % 2}]]
        rect m3 [expr {[lindex $xs 0] - 0.14}] [expr {$yc - 0.15}] [expr {[lindex $xs [expr {$ng - $ng % 2}]] + 0.14}] [expr {$yc + 0.15}]
        rect m2 [expr {[lindex $xs 1] - 0.1}] [expr {$yb - 0.15}] [expr {$ns_last + 0.1}] [expr {$yb + 0.15}]
        rect m3 [expr {[lindex $xs 1] - 0.3}] [expr {$yb - 0.15}] [expr {$ns_last + 0.3}] [expr {$yb + 0.15}]
        for {set i 0} {$i <= $ng} {incr i} {
            set xi [lindex $xs $i]
            if {$i % 2} {
                rect m2 [expr {$xi - 0.1}] $yb [expr {$xi + 0.1}] $yc
                rect via2 [expr {$xi - 0.1}] [expr {$yb - 0.1}] [expr {$xi + 0.1}] [expr {$yb + 0.1}]
            } else {
                rect m2 [expr {$xi - 0.14}] [expr {$yc - 0.3}] [expr {$xi + 0.14}] [expr {$yc + 0.3}]
                rect via2 [expr {$xi - 0.1}] [expr {$yc - 0.1}] [expr {$xi + 0.1}] [expr {$yc + 0.1}]
            }
        }
        foreach i [stubs $name $ng 0 $nd] { terminal $nd [lindex $xs $i] $yc $stub }
        foreach i [stubs $name $ng 1 $ns] { terminal $ns [lindex $xs $i] $yb $stub }
    } elseif {$ng == 1} {
        # a single finger's short stripes are widened to the metal2 minimum area
        set h [expr {min(0.4, $top_y - $bottom_y)}]
        set ym [expr {($top_y + $bottom_y) / 2}]
        foreach xi $xs net [list $nd $ns] {
            set half [expr {min(max(0.45 * $wf - 0.12, 0.27), $gy - $yc - 0.36)}]
            rect m2 [expr {$xi - 0.14}] [expr {$yc - $half}] [expr {$xi + 0.14}] [expr {$yc + $half}]
            rect m3 [expr {$xi - 0.14}] [expr {$ym - $h / 2 - 0.2}] [expr {$xi + 0.14}] [expr {$ym + $h / 2}]
            rect via2 [expr {$xi - 0.1}] [expr {$ym - $h / 2}] [expr {$xi + 0.1}] [expr {$ym + $h / 2}]
            terminal $net $xi $ym $stub
        }
    } else {
        set h [expr {min(0.6, ($top_y - $bottom_y - 0.3) / 2)}]

        # on shortened stripes the straps keep their distance, and the metal2 widens to its least area
        set pad 0.15
        if {$shortened} {
            set h [expr {min($h, max(0.3, ($top_y - $bottom_y - 0.85) / 2))}]
            set pad [expr {max($pad, 0.073 / $h)}]
        }
        foreach parity {0 1} net [list $nd $ns] y0 [list [expr {$top_y - $h}] $bottom_y] {
            set y1 [expr {$y0 + $h}]
            set first [lindex $xs $parity]
            set last [lindex $xs [expr {$ng - ($ng - $parity) % 2}]]
            rect m3 [expr {$first - 0.14}] $y0 [expr {$last + 0.14}] $y1
            if {[info exists ::chained($name)] && $net in $::chained($name)} {
                if {![dict exists $::straps $net]} {
                    error "$name has no strap of $net before it"
                }
                lassign [dict get $::straps $net] sx1 sy0 sy1
                if {abs($sy0 - $y0) > 0.001 || abs($sy1 - $y1) > 0.001} {
                    error "$name cannot continue the strap of $net before it"
                }
                rect m3 $sx1 $y0 $first $y1
            }
            dict set ::straps $net [list [expr {$last + 0.14}] $y0 $y1]
            for {set i $parity} {$i <= $ng} {incr i 2} {
                set xi [lindex $xs $i]
                rect m2 [expr {$xi - $pad}] $y0 [expr {$xi + $pad}] $y1
                foreach v {via1 via2} {
                    rect $v [expr {$xi - 0.1}] $y0 [expr {$xi + 0.1}] $y1
                }
            }
            foreach i [stubs $name $ng $parity $net] {
                terminal $net [lindex $xs $i] [expr {($y0 + $y1) / 2}] $stub 1 [expr {max(0.15, $h / 2)}]
            }
        }
    }
    if {$bare} {
        return {}
    }
    set b [labels [instance list celldef $name] B]
    set by [expr {[lindex [dict get $b B] 1] + $dy}]
    if {!$follower} {
        return $by
    }

    # a follower's ring is tied by its own via stack outside the ring, because the row has no rail
    lassign [bbox $name] bx0 - bx1
    set edge [expr {$::toward > 0 ? $bx0 : $bx1}]
    set tx [expr {$edge - $::toward * 0.75}]
    rect m1 $edge [expr {$by - 0.08}] $tx [expr {$by + 0.08}]
    rect m1 [expr {$tx - 0.25}] [expr {$by - 0.25}] [expr {$tx + 0.25}] [expr {$by + 0.25}]
    foreach {m v} {m2 via1 m3 via2 m4 via3} {
        rect $m [expr {$tx - 0.25}] [expr {$by - 0.25}] [expr {$tx + 0.25}] [expr {$by + 0.25}]
        rect $v [expr {$tx - 0.15}] [expr {$by - 0.15}] [expr {$tx + 0.15}] [expr {$by + 0.15}]
    }
    terminal vss $tx $by 0.4 0
    return {}
}

# resistor: segments side by side, joined alternately at the bottom and the top heads
proc res {name x y} {
    global size device
    lassign $size($name) - w - l
    lassign $device($name) - first second
    if {$name in $::swapped} {
        lassign [list $second $first] first second
    }
    set count [llength $::parts($name)]
    set heads {}
    set right $x
    set order [expr {$name in $::reversed ? [lreverse $::parts($name)] : $::parts($name)}]
    foreach inst $order {
        set found [labels [instance list celldef $inst] {R1 R2}]
        lassign [dict get $found origin] ox oy
        move_to $inst $right $y
        set b [bbox $inst]
        set dx [expr {[lindex $b 0] - $ox}]
        set dy [expr {[lindex $b 1] - $oy}]
        set half [expr {max(0.1, $w / 2.0 - 0.3)}]
        set pad [expr {max($half + 0.05, 0.3)}]
        set head {}
        foreach r {R1 R2} {
            lassign [dict get $found $r] lx ly
            set hx [expr {$lx + $dx}]
            set hy [expr {$ly + $dy}]
            # the narrow heads' own metal2 is below the minimum area
            rect m2 [expr {$hx - $pad}] [expr {$hy - 0.2}] [expr {$hx + $pad}] [expr {$hy + 0.2}]
            rect m3 [expr {$hx - $pad}] [expr {$hy - 0.15}] [expr {$hx + $pad}] [expr {$hy + 0.15}]
            rect via2 [expr {$hx - $half}] [expr {$hy - 0.1}] [expr {$hx + $half}] [expr {$hy + 0.1}]
            lappend head $hx $hy
        }
        lappend heads [concat $head [lindex $b 2]]
        set right [expr {[lindex $b 2] + $::lead + $::gap}]
    }
    if {$name in $::reversed} {
        set heads [lreverse $heads]
    }
    for {set k 0} {$k < $count - 1} {incr k} {
        set side [expr {$k % 2 ? 0 : 2}]
        set a [lindex $heads $k]
        set c [lindex $heads [expr {$k + 1}]]
        set hy [lindex $a [expr {$side + 1}]]
        rect m3 [lindex $a $side] [expr {$hy - 0.15}] [lindex $c $side] [expr {$hy + 0.15}]
    }
    set ends [list [list $first [lindex $heads 0] 0]]
    lappend ends [list $second [lindex $heads end] [expr {$count % 2 ? 2 : 0}]]
    foreach end $ends {
        lassign $end net head side
        lassign $head x1 y1 x2 y2 xr
        if {[info exists ::plates($name)] && $net eq [lindex $::device($::plates($name)) 2]} {
            set hx [expr {$side == 0 ? $x1 : $x2}]
            set hy [expr {$side == 0 ? $y1 : $y2}]
            lappend ::jumpers [list $hx $hy $::plates($name)]
        } elseif {$side == 0} {
            terminal $net $x1 $y1 0.3
        } else {
            set xs [expr {$xr + 0.6}]
            rect m3 $x2 [expr {$y2 - 0.15}] [expr {$xs + 0.15}] [expr {$y2 + 0.15}]
            terminal $net $xs $y2 0.3
        }
    }
    return {}
}

# height of a row's tallest device, capacitors with their room for tabs below
proc tallest {line} {
    set tall 0.0
    foreach name $line {
        set lift [expr {[kind $name] eq "cmim" && [info exists ::down($name)] ? $::tab_room : 0.0}]
        foreach inst $::parts($name) {
            lassign [bbox $inst] - y0 - y1
            set tall [expr {max($tall, $y1 - $y0 + $lift)}]
        }
    }
    return $tall
}

# follower over the resistor before it, top aligned with the plates of its capacitor and at the end of
# the resistor nearest it
# toward is 1 when the capacitor lies to the right of the follower and -1 when it lies to the left
proc follower {name host host_x line y} {
    set cap $::followers($name)
    set ::toward [expr {[lsearch $line $cap] > [lsearch $line $name] ? 1 : -1}]
    set fx [expr {$::toward > 0 ? $host_x + [width $host] - [width $name] : $host_x}]
    lassign [bbox $cap] - cy0 - cy1
    lassign [bbox $name] - fy0 - fy1
    set lift [expr {[info exists ::down($cap)] ? $::tab_room : 0.0}]
    mos $name $fx [expr {$y + $lift + ($cy1 - $cy0) - ($fy1 - $fy0)}]
}

# capacitor: bottom plate tab on metal5 at the left, top plate tab on topmetal1 at the right
# units of one run are joined plate to plate across the gap, and only the last one gets the tabs
proc cap {name x y {join {}} {tabs 1}} {
    global device
    lassign $device($name) - first second
    move_to $name $x $y
    lassign [bbox $name] x0 y0 x1 y1
    if {$join ne {}} {
        set px1 [lindex [bbox $join] 2]
        set ym [expr {($y0 + $y1) / 2}]
        rect m5 [expr {$px1 - 1.0}] [expr {$ym - 2.0}] [expr {$x0 + 1.0}] [expr {$ym + 2.0}]
        rect m6 [expr {$px1 - 2.0}] [expr {$ym - 2.0}] [expr {$x0 + 2.0}] [expr {$ym + 2.0}]
    }
    if {!$tabs} {
        return {}
    }

    # a tab whose net goes down is drawn below the plates, and a flipped capacitor has its tabs swapped
    # left for right
    lassign [expr {$name in $::flipped ? [list $x1 -1 $x0 1] : [list $x0 1 $x1 -1]}] bx bs tx ts
    if {$name ni [lmap {follower plate} [array get ::followers] {set plate}]} {
        set y [expr {[lowered $name $second] ? $y0 : $y1}]
        set s [expr {[lowered $name $second] ? -1 : 1}]
        rect m5 [expr {$bx + $bs * 0.6}] [expr {$y - $s * 0.3}] [expr {$bx + $bs * 1.6}] [expr {$y + $s * 1.6}]
        rect via4 [expr {$bx + $bs * 0.85}] [expr {$y + $s * 1.0}] [expr {$bx + $bs * 1.35}] [expr {$y + $s * 1.5}]
        terminal $second [expr {$bx + $bs * 1.1}] [expr {$y + $s * 1.25}] 0.4 0
    }

    set y [expr {[lowered $name $first] ? $y0 : $y1}]
    set s [expr {[lowered $name $first] ? -1 : 1}]
    rect m6 [expr {$tx + $ts * 3.0}] [expr {$y - $s * 2.0}] [expr {$tx + $ts * 1.2}] [expr {$y + $s * 3.4}]
    rect m5 [expr {$tx + $ts * 2.85}] [expr {$y + $s * 1.9}] [expr {$tx + $ts * 1.35}] [expr {$y + $s * 4.3}]
    rect via5 [expr {$tx + $ts * 2.55}] [expr {$y + $s * 2.0}] [expr {$tx + $ts * 1.65}] [expr {$y + $s * 2.9}]
    rect via4 [expr {$tx + $ts * 2.35}] [expr {$y + $s * 3.6}] [expr {$tx + $ts * 1.85}] [expr {$y + $s * 4.1}]
    terminal $first [expr {$tx + $ts * 2.1}] [expr {$y + $s * 3.85}] 0.4 0
    return {}
}

# capacitors of one run: the same nets and size, side by side in a line
proc run {a b} {
    if {$a eq {} || $b eq {} || [kind $a] ne "cmim" || [kind $b] ne "cmim"} {
        return 0
    }
    return [expr {$::device($a) eq $::device($b) && $::size($a) eq $::size($b)}]
}

# draw the half
proc draw_half {} {
    global rows ports wide gap track rail space trunk_space margin terminals limit parts
    set ::top lna_half
    load $::top
    box values 0 0 0 0
    set terminals {}

    set placed [lsort [concat {*}$rows]]
    if {$placed ne [lsort [array names ::device]] || $placed ne [lsort [array names ::size]]} {
        error "rows, sizes and nets name different devices"
    }
    foreach row $rows {
        foreach name $row {
            set parts($name) [generate $name]
        }
    }

    # split rows at the width limit
    set lines {}
    set width 0.0
    foreach row $rows {
        set line {}
        set x $margin
        foreach name $row {
            if {[info exists ::followers($name)]} {
                lappend line $name
                continue
            }
            set w [width $name]
            if {$line ne {} && $x + $w > $limit} {
                lappend lines [list $line $x]
                set width [expr {max($width, $x)}]
                set line {}
                set x $margin
            }
            lappend line $name
            set x [expr {$x + $w + $gap}]
        }
        lappend lines [list $line $x]
        set width [expr {max($width, $x)}]
    }

    # the nets that each line sends down to the channel below it
    set falling {}
    foreach item $lines {
        set nets {}
        foreach name [lindex $item 0] {
            if {[info exists ::down($name)]} {
                set own [lrange $::device($name) 1 end]
                if {[kind $name] in {nmos pmos}} {
                    lappend own [expr {[kind $name] eq "nmos" ? "vss" : "vdd"}]
                }
                foreach net $::down($name) {
                    if {$net ni $own} {
                        error "$name has no terminal on $net"
                    }
                    lappend nets $net
                }
            }
        }
        lappend falling [lsort -unique $nets]
    }
    if {[lindex $falling 0] ne {}} {
        error "the first line has no channel below it"
    }

    # rows flush right, each with its channel of tracks above, so that short rows have short tracks
    set y $margin
    set channels {}
    foreach item $lines above [concat [lrange $falling 1 end] {{}}] {
        lassign $item line end
        set mark [llength $terminals]
        set start [expr {$width - $end + $margin}]
        set x $start
        set rail_y {}
        set placed {}
        foreach name $line previous [concat {{}} [lrange $line 0 end-1]] next [concat [lrange $line 1 end] {{}}] {
            set ::current $name
            if {[info exists ::followers($name)]} {
                follower $name $previous [dict get $placed $previous] $line $y
                continue
            }
            dict set placed $name $x
            switch [kind $name] {
                nmos - pmos {
                    set b [mos $name $x $y]
                    if {$b ne {}} { set rail_y $b }
                }
                rppd - rhigh {
                    if {$name in $::topped} {
                        lassign [bbox [lindex $parts($name) 0]] - r0 - r1
                        res $name $x [expr {$y + [tallest $line] - ($r1 - $r0)}]
                    } else {
                        res $name $x $y
                    }
                }
                cmim {
                    # tabs below the plates need the room under them
                    set lift [expr {[info exists ::down($name)] ? $::tab_room : 0.0}]
                    cap $name $x [expr {$y + $lift}] [expr {[run $previous $name] ? $previous : {}}] [expr {![run $name $next]}]
                }
            }
            set x [expr {$x + [width $name] + $gap}]
        }
        set ::current {}

        # resistor ends and follower gates to the bottom plates beside them, through a via stack off the plate
        foreach jumper $::jumpers {
            lassign $jumper hx hy cap
            lassign [bbox $cap] cx0 - cx1
            set edge [expr {$hx < $cx0 ? $cx0 : $cx1}]
            set side [expr {$hx < $cx0 ? 1 : -1}]
            set vx [expr {$edge - $side * 0.8}]
            rect via3 [expr {$hx - 0.15}] [expr {$hy - 0.15}] [expr {$hx + 0.15}] [expr {$hy + 0.15}]
            rect m4 [expr {$hx - $side * 0.15}] [expr {$hy - 0.2}] [expr {$vx + $side * 0.2}] [expr {$hy + 0.2}]
            rect via4 [expr {$vx - 0.2}] [expr {$hy - 0.2}] [expr {$vx + 0.2}] [expr {$hy + 0.2}]
            rect m5 [expr {$vx - $side * 0.3}] [expr {$hy - 0.3}] [expr {$edge + $side * 0.5}] [expr {$hy + 0.3}]
        }
        set ::jumpers {}

        # bulk rail on metal1 along the guard rings
        if {$rail_y ne {}} {
            set bulk [expr {[kind [lindex $line 0]] eq "nmos" ? "vss" : "vdd"}]
            set x0 [expr {$start - $margin + 0.2}]
            rect m1 $x0 [expr {$rail_y - 0.08}] $x [expr {$rail_y + 0.08}]
            rect m1 $x0 [expr {$rail_y - 0.25}] [expr {$x0 + 0.5}] [expr {$rail_y + 0.25}]
            foreach {m v} {m2 via1 m3 via2 m4 via3} {
                rect $m $x0 [expr {$rail_y - 0.25}] [expr {$x0 + 0.5}] [expr {$rail_y + 0.25}]
                rect $v [expr {$x0 + 0.1}] [expr {$rail_y - 0.15}] [expr {$x0 + 0.4}] [expr {$rail_y + 0.15}]
            }
            # the rail goes down with its row's first device
            set ::current [lindex $line 0]
            terminal $bulk [expr {$x0 + 0.25}] $rail_y 0.4 0
            set ::current {}

            # a bare nmos has no ring of its own, and along a long one the rings beside it are too far from
            # its middle for the 20 um latch-up distance of N+Activ to a substrate tie (LU.b), so a tie runs
            # along the rail under each one over 4 um, 0.5 um in from its ends; the short ones sit between
            # rings
            if {$bulk eq "vss"} {
                foreach name $line {
                    if {[kind $name] ne "nmos" || ![bare $name]} {
                        continue
                    }
                    lassign [bbox $name] bx0 - bx1
                    if {$bx1 - $bx0 < 4.0} {
                        continue
                    }
                    rect psd [expr {$bx0 + 0.5}] [expr {$rail_y - 0.15}] [expr {$bx1 - 0.5}] [expr {$rail_y + 0.15}]
                    rect psc [expr {$bx0 + 0.57}] [expr {$rail_y - 0.08}] [expr {$bx1 - 0.57}] [expr {$rail_y + 0.08}]
                }
            }
        }

        # stubs that go down join the channel below
        set rising {}
        set lowered {}
        foreach t [lrange $terminals $mark end] {
            if {[lindex $t 6]} { lappend lowered $t } else { lappend rising $t }
        }
        if {$lowered ne {}} {
            lset channels end 1 [concat [lindex $channels end 1] $lowered]
        }

        # nets of this line below the shared ones and nets of the line above over them, so that stubs
        # of two nets cannot cross, and the uppermost shared nets at the top, where the stubs are checked
        select top cell
        set ty [expr {[lindex [box values] 3] + $margin}]
        set nets {}
        foreach t $rising { lappend nets [lindex $t 0] }
        set nets [lsort -unique $nets]
        set shared {}
        set mine {}
        foreach net $nets {
            if {$net in $above} { lappend shared $net } else { lappend mine $net }
        }
        set theirs {}
        foreach net $above {
            if {$net ni $nets} { lappend theirs $net }
        }
        set bottom {}
        set middle {}
        set top {}
        foreach net $shared {
            if {$net in $::lowermost} {
                lappend bottom $net
            } elseif {$net in $::uppermost} {
                lappend top $net
            } else {
                lappend middle $net
            }
        }

        # signal nets' tracks are spaced wider, to keep their coupling low
        set tracks {}
        foreach net [concat $bottom $mine $middle $theirs $top] {
            set tw [expr {[lsearch $wide $net] >= 0 ? $rail : $track}]
            set apart [expr {[lsearch $::signal $net] >= 0 ? 1.2 : $space}]
            set ty [expr {$ty + $apart - $space}]
            dict set tracks $net [list $ty [expr {$ty + $tw}]]
            set ty [expr {$ty + $tw + $apart}]
        }
        lappend channels [list $tracks $rising]
        set y [expr {$ty + $margin}]
    }

    # trunks on metal4 right of the rows, for each net that leaves its channel
    # each spans the tracks it joins, and ports reach down to the foot of the cell or up to its head
    set head $y
    set seen {}
    set low {}
    set high {}
    foreach channel $channels {
        dict for {net range} [lindex $channel 0] {
            dict incr seen $net
            if {![dict exists $low $net]} { dict set low $net [lindex $range 0] }
            dict set high $net [lindex $range 1]
        }
    }
    set order {}
    dict for {net count} $seen {
        if {[lsearch $::raised $net] >= 0} {
            dict set high $net $head
        } elseif {[lsearch $ports $net] >= 0 && $net ni $::stopped} {
            dict set low $net 0
        }
        if {$count > 1 || [lsearch $ports $net] >= 0} {
            set class [expr {[lsearch $::signal $net] >= 0 ? 0 : [lsearch $wide $net] >= 0 ? 2 : 1}]
            lappend order [list $class [dict get $low $net] $net]
        }
    }

    # signal nets first, next to the rows, and the supplies last, next to the axis
    # trunks of other nets that do not overlap share a column, taken in order of their lower ends
    # supplies and signal nets have columns of their own, the signal nets' spaced wider
    set trunks {}
    set columns {}
    set tx [expr {$width + 2.0}]
    foreach item [lsort -index 0 -integer [lsort -real -index 1 $order]] {
        set net [lindex $item 2]
        set column -1
        set alone [expr {[lsearch $wide $net] >= 0 || [lsearch $::signal $net] >= 0}]
        if {!$alone} {
            for {set k 0} {$k < [llength $columns]} {incr k} {
                lassign [lindex $columns $k] cx top
                if {$cx ne {} && $top + 2.0 < [dict get $low $net]} {
                    set column $k
                    break
                }
            }
        }
        if {$column < 0} {
            set tw [expr {[lsearch $wide $net] >= 0 ? 10.0 : 0.6}]
            set apart [expr {[lsearch $::signal $net] >= 0 ? 2.0 : $trunk_space}]
            set tx [expr {$tx + $apart - $trunk_space}]
            lappend columns [list [expr {$alone ? {} : $tx}] [dict get $high $net]]
            dict set trunks $net [list $tx [expr {$tx + $tw}]]
            set tx [expr {$tx + $tw + $apart}]
        } else {
            set cx [lindex $columns $column 0]
            lset columns $column 1 [dict get $high $net]
            dict set trunks $net [list $cx [expr {$cx + 0.6}]]
        }
    }

    # stubs up or down to the tracks, tracks out to the trunks
    foreach channel $channels {
        lassign $channel tracks stubs
        set span {}
        set drawn {}
        foreach t $stubs {
            lassign $t net sx sy sw via half lowered
            lassign [dict get $tracks $net] y0 y1
            set x0 [expr {$sx - $sw / 2}]
            set x1 [expr {$sx + $sw / 2}]
            if {$lowered} {
                set piece [list $x0 $y0 $x1 [expr {$sy + $half}]]
            } else {
                set piece [list $x0 [expr {$sy - $half}] $x1 $y1]
            }
            set cut [list $x0 $x1]
            foreach other $drawn {
                lassign $other onet olowered a0 b0 a1 b1
                lassign $piece c0 d0 c1 d1
                if {!($c0 < $a1 + 0.3 && $a0 < $c1 + 0.3 && $d0 < $b1 + 0.3 && $b0 < $d1 + 0.3)} {
                    continue
                }
                if {$onet ne $net && $olowered != $lowered} {
                    error "stubs of $net and $onet cross near x = $sx"
                }

                # a stub of the same net from the other row that lands beside this one is bridged to it,
                # and the two share one via at the track, to avoid a notch and cuts too close
                if {$onet eq $net && $olowered != $lowered} {
                    rect m4 [expr {min($a0, $c0)}] $y0 [expr {max($a1, $c1)}] $y1
                    set cut [list [expr {min($a0, $c0, [lindex $cut 0])}] [expr {max($a1, $c1, [lindex $cut 1])}]]
                }
            }
            lappend drawn [concat [list $net $lowered] $piece]
            rect m4 {*}$piece
            if {$via} {
                rect via3 $x0 [expr {$sy - $half}] $x1 [expr {$sy + $half}]
            }
            rect via3 [lindex $cut 0] $y0 [lindex $cut 1] $y1
            if {[dict exists $span $net]} {
                lassign [dict get $span $net] a b
                dict set span $net [list [expr {min($a, $x0)}] [expr {max($b, $x1)}]]
            } else {
                dict set span $net [list $x0 $x1]
            }
        }
        dict for {net range} $tracks {
            lassign $range y0 y1
            lassign [dict get $span $net] x0 x1
            if {[dict exists $trunks $net]} {
                lassign [dict get $trunks $net] t0 t1
                set x1 $t1
                rect via3 $t0 $y0 $t1 $y1
            }
            rect m3 $x0 $y0 $x1 $y1
        }
    }
    dict for {net range} $trunks {
        lassign $range t0 t1
        rect m4 $t0 [dict get $low $net] $t1 [dict get $high $net]
    }

    # port labels at the ends of the trunks
    set index 0
    foreach net $ports {
        lassign [dict get $trunks $net] t0 t1
        if {$net in $::stopped} {
            box values [snap $t0]um [snap [dict get $low $net]]um [snap $t1]um [snap [dict get $high $net]]um
        } else {
            set base [expr {[lsearch $::raised $net] >= 0 ? $head - 1.0 : 0.0}]
            box values [snap $t0]um [snap $base]um [snap $t1]um [snap [expr {$base + 1.0}]]um
        }
        label $net c m4
        port make [incr index]
    }

    # each trunk with its lower and upper end
    set ends {}
    dict for {net range} $trunks {
        dict set ends $net [concat $range [dict get $low $net] [dict get $high $net]]
    }
    return $ends
}

set half_trunks [draw_half]
select top cell
set half_box [box values]
puts "lna_half size $half_box"
gds write lna_half.gds
