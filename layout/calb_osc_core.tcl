# run from the project root (make layout): the script empties build/layout and writes the cell there

set out build/layout
file delete -force $out
file mkdir $out
cd $out
load calb_osc_core -silent
snap internal

proc ongrid {v} { return [format %.3f [expr {round($v * 200) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box [ongrid $x1]um [ongrid $y1]um [ongrid $x2]um [ongrid $y2]um
    paint $layer
}

proc pad {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via {kind x y} {
    switch $kind {
        1 {
            rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
            rect metal2 [expr {$x - 0.16}] [expr {$y - 0.15}] [expr {$x + 0.16}] [expr {$y + 0.15}]
            pad via1 $x $y 0.13
        }
        2 { pad metal2 $x $y 0.22; pad metal3 $x $y 0.22; pad via2 $x $y 0.14 }
        3 { pad metal3 $x $y 0.25; pad metal4 $x $y 0.8;  pad via3 $x $y 0.16 }
        4 { pad metal4 $x $y 0.8;  pad metal5 $x $y 1.0;  pad via4 $x $y 0.59 }
    }
}

# device table: name model w l drain gate source
# pfets take VDD and nfets VSS as body, through the left side of their guard ring

set rows {
    {nfet {
        {MNRON nfet_01v8 0.42 0.15 RUNB_ON RUN_ON VSS}
        {MRSON nfet_01v8 1 0.15 TON RUNB_ON VSS}
        {MNROFF nfet_01v8 0.42 0.15 RUNB_OFF RUN_OFF VSS}
        {MRSOFF nfet_01v8 1 0.15 TOFF RUNB_OFF VSS}
        {MNRPFET nfet_01v8 0.42 0.15 RUNB_PFET RUN_PFET VSS}
        {MRSPFET nfet_01v8 1 0.15 TPFET RUNB_PFET VSS}
    }}
    {nfet {
        {MDPFET nfet_01v8_lvt 8 0.5 DPFET TPFET VSS}
        {MNAPFET nfet_01v8 0.42 0.15 DPFETA DPFET VSS}
        {MFBPFET nfet_01v8 1 0.15 DPFET DPFETA DPFETF}
        {MFEPFET nfet_01v8 1 0.15 DPFETF RUN_PFET VSS}
        {MNBPFET nfet_01v8 0.42 0.5 DPFETB DPFETA VSS}
        {MNCPFET nfet_01v8 0.42 0.15 DONE_PFET DPFETB VSS}
        {MDON nfet_01v8_lvt 8 0.5 DON TON VSS}
        {MNAON nfet_01v8 0.42 0.15 DONA DON VSS}
        {MFBON nfet_01v8 1 0.15 DON DONA DONF}
        {MFEON nfet_01v8 1 0.15 DONF RUN_ON VSS}
        {MNBON nfet_01v8 0.42 0.5 DONB DONA VSS}
        {MNCON nfet_01v8 0.42 0.15 DONE_ON DONB VSS}
        {MDOFF nfet_01v8_lvt 8 0.5 DOFF TOFF VSS}
        {MNAOFF nfet_01v8 0.42 0.15 DOFFA DOFF VSS}
        {MFBOFF nfet_01v8 1 0.15 DOFF DOFFA DOFFF}
        {MFEOFF nfet_01v8 1 0.15 DOFFF RUN_OFF VSS}
        {MNBOFF nfet_01v8 0.42 0.5 DOFFB DOFFA VSS}
        {MNCOFF nfet_01v8 0.42 0.15 DONE_OFF DOFFB VSS}
    }}
    {pfet {
        {MLPFET pfet_01v8_lvt 4 0.5 DPFET IB VDD}
        {MPAPFET pfet_01v8 4 0.15 DPFETA DPFET VDD}
        {MPBPFET pfet_01v8 2 0.15 DPFETB DPFETA VDD}
        {MPCPFET pfet_01v8 0.84 0.15 DONE_PFET DPFETB VDD}
        {MLON pfet_01v8_lvt 4 0.5 DON IB VDD}
        {MPAON pfet_01v8 4 0.15 DONA DON VDD}
        {MPBON pfet_01v8 2 0.15 DONB DONA VDD}
        {MPCON pfet_01v8 0.84 0.15 DONE_ON DONB VDD}
        {MLOFF pfet_01v8_lvt 4 0.5 DOFF IB VDD}
        {MPAOFF pfet_01v8 4 0.15 DOFFA DOFF VDD}
        {MPBOFF pfet_01v8 2 0.15 DOFFB DOFFA VDD}
        {MPCOFF pfet_01v8 0.84 0.15 DONE_OFF DOFFB VDD}
    }}
    {pfet {
        {MSD pfet_01v8 1 0.15 SD VSS VDD}
        {MPRON pfet_01v8 0.84 0.15 RUNB_ON RUN_ON VDD}
        {MSWON pfet_01v8 3 0.15 SON RUNB_ON VDD}
        {MPROFF pfet_01v8 0.84 0.15 RUNB_OFF RUN_OFF VDD}
        {MSWOFF1 pfet_01v8 4 0.15 SOFF RUNB_OFF VDD}
        {MSWOFF2 pfet_01v8 4 0.15 SOFF RUNB_OFF VDD}
        {MPRPFET pfet_01v8 0.84 0.15 RUNB_PFET RUN_PFET VDD}
        {MSWPFET pfet_01v8 3 0.15 SPFET RUNB_PFET VDD}
    }}
    {pfet {
        {MPPFET1 pfet_01v8_lvt 4 2 TPFET IB SPFET}
        {MPPFET2 pfet_01v8_lvt 4 2 TPFET IB SPFET}
        {MPD pfet_01v8_lvt 1.15 2 IB IB SD}
        {MPPFET3 pfet_01v8_lvt 4 2 TPFET IB SPFET}
    }}
}

# mirror row: off units (F), on units (O) and the on half's shorted units (X), interdigitated about the centre
set pattern {F X F O F X F O X F X F O F X F}
set mirror {{MEND1 pfet_01v8_lvt 4 2 VDD VDD VDD}}
array set count {F 0 O 0 X 0}
foreach letter $pattern {
    set k [incr count($letter)]
    switch $letter {
        F { lappend mirror [list MPOFF$k pfet_01v8_lvt 4 2 TOFF IB SOFF] }
        O { lappend mirror [list MPON$k pfet_01v8_lvt 4 2 TON IB SON] }
        X { lappend mirror [list MXON$k pfet_01v8_lvt 4 2 SON IB SON] }
    }
}
lappend mirror {MEND2 pfet_01v8_lvt 4 2 VDD VDD VDD}
lappend rows [list pfet $mirror]

# rows, each with its gate tracks below and its drain, source and body tracks above
set pitch 0.9
proc terminal {channel net x y} {
    upvar #0 taps taps
    lappend taps($channel) [list $net $x $y]
}

# rows end flush at the trunks, so the narrow rows get short tracks
set widest 0.0
foreach row $rows {
    set width 0.0
    foreach d [lindex $row 1] { set width [expr {$width + [lindex $d 3] + 1.96}] }
    set rowwidth([lsearch -exact $rows $row]) $width
    set widest [expr {max($widest, $width)}]
}

set y 0.0
set channel 0
foreach row $rows {
    lassign $row kind devices
    set half 0.0
    set gatenets {}
    set sdnets {}
    foreach d $devices {
        lassign $d name model w l drain gate source
        set h [expr {$w / 2.0 + ($kind eq "pfet" ? 0.92 : 0.895)}]
        if {$h > $half} { set half $h }
        if {[lsearch $gatenets $gate] < 0} { lappend gatenets $gate }
        foreach n [list $drain $source [expr {$kind eq "pfet" ? "VDD" : "VSS"}]] {
            if {[lsearch $sdnets $n] < 0} { lappend sdnets $n }
        }
    }
    set centre [expr {$y + 1.0 + [llength $gatenets] * $pitch + 1.0 + $half}]
    set gatechannel $channel
    set sdchannel [expr {$channel + 1}]
    set i 0
    foreach n $gatenets {
        set tracky($gatechannel,$n) [expr {$centre - $half - 1.0 - $i * $pitch}]
        incr i
    }
    set i 0
    foreach n $sdnets {
        set tracky($sdchannel,$n) [expr {$centre + $half + 1.0 + $i * $pitch}]
        incr i
    }
    set taps($gatechannel) {}
    set taps($sdchannel) {}

    set x [expr {$widest - $rowwidth([lsearch -exact $rows $row])}]
    foreach d $devices {
        lassign $d name model w l drain gate source
        set p [expr {$kind eq "pfet"}]
        set body [expr {$p ? "VDD" : "VSS"}]
        set wellx [expr {$l / 2.0 + 0.98}]
        set ox [expr {$x + $wellx}]
        set hx [expr {$l / 2.0 + 0.715}]
        set hy [expr {$w / 2.0 + ($p ? 0.655 : 0.63)}]
        box [ongrid [expr {$ox - $hx}]]um [ongrid [expr {$centre - $hy}]]um [ongrid [expr {$ox - $hx}]]um [ongrid [expr {$centre - $hy}]]um
        magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf 1 m 1 guard 1 topc 0 botc 1 viagl 100
        # terminal offsets of the generator's devices with topc 0, botc 1 and viagl 100, read from its output
        set offset [expr {$p ? 0.18 : 0.155}]
        set sdx [expr {$l / 2.0 + 0.145}]
        terminal $sdchannel $source [expr {$ox - $sdx}] [expr {$centre + $offset}]
        terminal $sdchannel $drain [expr {$ox + $sdx}] [expr {$centre + $offset}]
        terminal $sdchannel $body [expr {$ox - $hx}] $centre
        terminal $gatechannel $gate $ox [expr {$centre - $w / 2.0 - ($p ? 0.14 : 0.12)}]
        set x [expr {$x + 2 * $wellx}]
    }
    set rowright($sdchannel) $x
    set rowright($gatechannel) $x
    set y [expr {$centre + $half + 1.0 + [llength $sdnets] * $pitch}]
    incr channel 2
}
set rowstop $y

# trunks right of the rows: one vertical metal3 line a net, the off half's nearest its rows because its detector node sets the fixed delay,
# then the nets strapped on metal5 and VSS beside the array
set nets {TOFF DOFF DOFFA DOFFF DOFFB DONE_OFF SOFF RUNB_OFF RUN_OFF
    VDD IB SD RUN_ON RUNB_ON SON DON DONA DONF DONB DONE_ON
    RUN_PFET RUNB_PFET SPFET DPFET DPFETA DPFETF DPFETB DONE_PFET}
set capnets {TPFET TON}
set rowsright 0.0
foreach ch [array names rowright] { set rowsright [expr {max($rowsright, $rowright($ch))}] }
set x [expr {$rowsright + 2.0}]
foreach net $nets {
    set trunkx($net) $x
    set x [expr {$x + 1.0}]
}
set x [expr {$x + 2.0}]
foreach net $capnets {
    set trunkx($net) $x
    set x [expr {$x + 4.0}]
}
set trunkx(VSS) $x
lappend nets VSS {*}$capnets
foreach net $nets { set trunky($net) {} }

# stubs on metal1, tracks on metal2, a via2 onto each trunk
foreach ch [array names taps] {
    array unset reach
    foreach t $taps($ch) {
        lassign $t net x ty
        set yy $tracky($ch,$net)
        rect metal1 [expr {$x - 0.115}] [expr {min($ty, $yy)}] [expr {$x + 0.115}] [expr {max($ty, $yy)}]
        via 1 $x $yy
        if {![info exists reach($net)] || $x < $reach($net)} { set reach($net) $x }
    }
    foreach net [array names reach] {
        set yy $tracky($ch,$net)
        rect metal2 [expr {$reach($net) - 0.2}] [expr {$yy - 0.15}] [expr {$trunkx($net) + 0.22}] [expr {$yy + 0.15}]
        via 2 $trunkx($net) $yy
        lappend trunky($net) $yy
    }
}

# IB bypass units below the array; their bars run under the trunks below the lowest track
set pitchx 20.5
set pitchy 19.0
set capx0 [expr {$trunkx(VSS) + 3.0}]
set bypassy 10.0
set capy0 [expr {$bypassy + 8.7 + 4.0}]
set xc [expr {$capx0 + 9.43}]
foreach name {CB1 CB2} {
    set yc $bypassy
    box [ongrid [expr {$xc - 9.43}]]um [ongrid [expr {$yc - 8.7}]]um [ongrid [expr {$xc - 9.43}]]um [ongrid [expr {$yc - 8.7}]]um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 17 l 17 nx 1 ny 1
    rect metal3 [expr {$xc - 8.0}] [expr {$yc - 12.8}] [expr {$xc - 6.0}] [expr {$yc - 8.6}]
    via 2 [expr {$xc - 7.0}] [expr {$yc - 12.5}]
    rect metal4 [expr {$xc - 1.0}] [expr {$yc - 11.4}] [expr {$xc + 1.0}] [expr {$yc - 8.0}]
    via 3 $xc [expr {$yc - 11.0}]
    rect metal3 [expr {$xc - 0.25}] [expr {$yc - 11.25}] [expr {$xc + 1.75}] [expr {$yc - 10.75}]
    via 2 [expr {$xc + 1.5}] [expr {$yc - 11.0}]
    set last $xc
    set xc [expr {$xc + 22.0}]
}
rect metal2 [expr {$trunkx(IB) - 0.2}] [expr {$bypassy - 12.65}] [expr {$last - 6.8}] [expr {$bypassy - 12.35}]
via 2 $trunkx(IB) [expr {$bypassy - 12.5}]
lappend trunky(IB) [expr {$bypassy - 12.5}]
rect metal2 [expr {$trunkx(VDD) - 0.2}] [expr {$bypassy - 11.15}] [expr {$last + 1.7}] [expr {$bypassy - 10.85}]
via 2 $trunkx(VDD) [expr {$bypassy - 11.0}]
lappend trunky(VDD) [expr {$bypassy - 11.0}]

# capacitor array: 5 x 5 core with C_OFF in the centre, ring of dummies and the pfet timer's units
proc unitcentre {r c} {
    upvar #0 capx0 x0 capy0 y0 pitchx px pitchy py
    return [list [expr {$x0 + 9.43 + $c * $px}] [expr {$y0 + 8.7 + $r * $py}]]
}
for {set r 0} {$r < 7} {incr r} {
    for {set c 0} {$c < 7} {incr c} {
        set ring [expr {$r == 0 || $r == 6 || $c == 0 || $c == 6}]
        if {$r == 3 && $c == 3} {
            set role TOFF
        } elseif {!$ring} {
            set role TON
        } elseif {$r == 0 || ($r == 1 && $c == 6)} {
            set role TPFET
        } else {
            set role DUMMY
        }
        set unit($r,$c) $role
        lassign [unitcentre $r $c] xc yc
        box [ongrid [expr {$xc - 9.43}]]um [ongrid [expr {$yc - 8.7}]]um [ongrid [expr {$xc - 9.43}]]um [ongrid [expr {$yc - 8.7}]]um
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 C${role}_${r}_$c w 17 l 17 nx 1 ny 1
        if {$role eq "DUMMY"} {
            rect metal4 [expr {$xc + 7.4}] [expr {$yc - 1.0}] [expr {$xc + 9.1}] [expr {$yc + 1.0}]
        }
        if {$c < 6} {
            rect metal3 [expr {$xc + 9.3}] [expr {$yc - 3.0}] [expr {$xc + $pitchx - 9.3}] [expr {$yc + 3.0}]
        }
        if {$r < 6} {
            rect metal3 [expr {$xc - 3.0}] [expr {$yc + 8.6}] [expr {$xc + 3.0}] [expr {$yc + $pitchy - 8.6}]
        }
    }
}

# VSS trunk into the bottom plates of the left column
lassign [unitcentre 3 0] xc yc
lappend trunky(VSS) $yc
rect metal3 [expr {$trunkx(VSS) - 0.2}] [expr {$yc - 1.5}] [expr {$xc - 9.0}] [expr {$yc + 1.5}]

# top plates: metal4 links down the columns, metal5 straps along rows 0, 1 and 5
proc link {r c} {
    upvar #0 pitchy py
    lassign [unitcentre $r $c] xc yc
    rect metal4 [expr {$xc - 1.0}] [expr {$yc + 8.2}] [expr {$xc + 1.0}] [expr {$yc + $py - 8.2}]
}
for {set r 0} {$r < 6} {incr r} {
    for {set c 0} {$c < 7} {incr c} {
        set a $unit($r,$c)
        set b $unit([expr {$r + 1}],$c)
        if {$a eq $b && ($a eq "TON" || $a eq "TPFET")} { link $r $c }
    }
}
proc strap {r cols {net ""}} {
    upvar #0 trunkx trunkx trunky trunky
    lassign [unitcentre $r [lindex $cols 0]] xs yc
    lassign [unitcentre $r [lindex $cols end]] xe yc
    if {$net ne ""} {
        set xs $trunkx($net)
        via 4 $xs $yc
        rect metal4 [expr {$xs - 0.8}] [expr {$yc - 2.0}] [expr {$xs + 0.8}] $yc
        via 3 $xs [expr {$yc - 2.0}]
        lappend trunky($net) [expr {$yc - 2.0}]
    }
    rect metal5 [expr {$xs - 1.0}] [expr {$yc - 1.0}] [expr {$xe + 1.0}] [expr {$yc + 1.0}]
    foreach c $cols {
        lassign [unitcentre $r $c] xc yc
        via 4 $xc $yc
    }
}
strap 0 {0 1 2 3 4 5 6} TPFET
strap 1 {1 2 3 4 5} TON
strap 5 {1 2 3 4 5}

# C_OFF leaves on metal4 down the free lane left of its column, which passes beside the plates and over none
lassign [unitcentre 3 3] xc yc
set lanex [expr {$xc - 10.06}]
set laney [expr {$capy0 - 1.5}]
rect metal4 [expr {$lanex - 0.4}] [expr {$yc - 0.4}] [expr {$xc - 8.9}] [expr {$yc + 0.4}]
rect metal4 [expr {$lanex - 0.2}] [expr {$laney - 0.2}] [expr {$lanex + 0.2}] [expr {$yc + 0.4}]
rect metal4 [expr {$trunkx(TOFF) - 0.2}] [expr {$laney - 0.2}] [expr {$lanex + 0.2}] [expr {$laney + 0.2}]
via 3 $trunkx(TOFF) $laney
lappend trunky(TOFF) $laney

# trunks and port labels
set ports {VDD VSS IB RUN_ON RUN_OFF RUN_PFET DONE_ON DONE_OFF DONE_PFET}
foreach net $nets {
    set ys [lsort -real $trunky($net)]
    if {[llength $ys] == 0} continue
    set x $trunkx($net)
    set lo [lindex $ys 0]
    set hi [expr {max([lindex $ys end], $lo + 1.0)}]
    rect metal3 [expr {$x - 0.2}] [expr {$lo - 0.22}] [expr {$x + 0.2}] [expr {$hi + 0.22}]
    if {[lsearch $ports $net] >= 0} {
        set ym [expr {($lo + $hi) / 2.0}]
        box [ongrid [expr {$x - 0.2}]]um [ongrid [expr {$ym - 0.2}]]um [ongrid [expr {$x + 0.2}]]um [ongrid [expr {$ym + 0.2}]]um
        label $net c metal3
        port make
    }
}

select top cell
port renumber
save calb_osc_core
gds write calb_osc_core.gds
quit -noprompt
