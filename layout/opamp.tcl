set build $::env(LAYOUT_BUILD)
snap internal
load opamp_draw -force
set edit opamp_draw

source layout/draw.tcl

proc draw {type w l nf x y topc} {
    place $type [dict create w $w l $l nf $nf guard 0 topc $topc botc [expr {1 - $topc}]] $x $y
}

proc cell {name x y} {
    box values [i $x] [i $y] [i $x] [i $y]
    getcell sky130_fd_sc_hd__$name child 0 0 parent [i $x] [i $y]
}

# channel stubs: each net gets one metal3 track in the channel of its row,
# and every terminal reaches it on its own metal2 column
set stubs {}
set channel upper

# input array

set pitch_row 2.9
set finger 2.29
set bus0 67.5
set buspitch 1.2

set unitA {25 INP FIRST plain}
set unitB {25 INN MIRROR plain}
set dummyrow {0 {} {} dummy}
set rows [list [list $dummyrow $dummyrow]]
for {set k 0} {$k < 17} {incr k} {lappend rows [list $unitA $unitB]}
set trim {{6 16} {6 16} {5 16} {4 8} {3 4} {2 2} {1 1}}
foreach t $trim {
    lassign $t bit n
    lappend rows [list [list $n g${bit}1 d${bit}1 plain] [list $n g${bit}2 d${bit}2 plain]]
}
lappend rows {{1 g01 d01 centre} {1 g02 d02 centre}}
lappend rows {{2 gh2 dh2 series} {2 gh1 dh1 series}}
foreach t [lreverse $trim] {
    lassign $t bit n
    lappend rows [list [list $n g${bit}2 d${bit}2 plain] [list $n g${bit}1 d${bit}1 plain]]
}
for {set k 0} {$k < 17} {incr k} {lappend rows [list $unitB $unitA]}
lappend rows [list $dummyrow $dummyrow]

# the drain buses of the halves that rest on one side lie next to that
# side's bus, so that most of their coupling is to their own node
set arraynets {tail INP INN}
foreach bit {0 1 2 3 4 5 6 h} {lappend arraynets d${bit}2}
lappend arraynets MIRROR FIRST
foreach bit {0 1 2 3 4 5 6 h} {lappend arraynets d${bit}1}
foreach bit {0 1 2 3 4 5 6 h} {lappend arraynets g${bit}1 g${bit}2}
proc bus {net} {return [expr {$::bus0 + [lsearch $::arraynets $net] * $::buspitch}]}
set busedge [expr {$::bus0 + [llength $arraynets] * $::buspitch}]

# nets that leave the array for the lower channel alone, on metal2 columns
# through the upper channel
set through {}
foreach net $arraynets {
    if {[string match d* $net] || $net in {FIRST MIRROR}} {lappend through $net}
}
set columns {}

# each bus reaches only the highest row that it serves on its side
proc reach {net s y} {
    if {![info exists ::reach($net,$s)] || $y > $::reach($net,$s)} {set ::reach($net,$s) $y}
}

set nrows [llength $rows]
set ybottom 6.0
set ytop [expr {$ybottom + ($nrows - 1) * $pitch_row}]

proc halfrow {s cy half} {
    lassign $half n gate drain kind

    # the halves of the two smallest units can't be split, so they sit at
    # the centre with no dummy between them
    set ua 3.98
    set ndummy [expr {26 - $n}]
    set dummies {0.6 1}
    if {$kind in {centre series}} {
        set ua 0.6
        incr ndummy
        set dummies {}
    }
    set ud [expr {$ua + $n * $::finger + 0.29 + 0.8}]
    if {$kind eq "dummy"} {set ud $ua}
    lappend dummies $ud $ndummy

    # dummies, every terminal on tail
    foreach {u0 nf} $dummies {
        set width [expr {$nf * $::finger + 0.29}]
        draw pfet_01v8_lvt 0.42 2 $nf [expr {$s * ($u0 + $width / 2)}] $cy 1
        r metal1 [expr {$s * ($u0 + 0.03)}] [expr {$cy - 0.39}] [expr {$s * ($u0 + $width - 0.03)}] [expr {$cy + 0.465}]
        set uc [expr {$u0 + 0.145}]
        via1 [expr {$s * $uc}] [expr {$cy - 0.18}]
        r metal2 [expr {$s * ($uc - 0.13)}] [expr {$cy - 0.3}] [expr {$s * ($uc + 0.13)}] [expr {$cy - 1.4}]
    }

    # source strap to the tail bus
    reach tail $s $cy
    r metal2 [expr {$s * 0.6}] [expr {$cy - 1.55}] [expr {$s * ([bus tail] + 0.2)}] [expr {$cy - 1.25}]
    via2 [expr {$s * [bus tail]}] [expr {$cy - 1.4}] x
    if {$kind eq "dummy"} return

    # active fingers
    reach $gate $s $cy
    reach $drain $s $cy
    set width [expr {$n * $::finger + 0.29}]
    draw pfet_01v8_lvt 0.42 2 $n [expr {$s * ($ua + $width / 2)}] $cy 1
    r metal1 [expr {$s * ($ua + 0.31)}] [expr {$cy + 0.235}] [expr {$s * ($ua + $width - 0.31)}] [expr {$cy + 0.465}]
    set ug [expr {$ua + 1.29}]
    r metal1 [expr {$s * ($ug - 0.16)}] [expr {$cy + 0.235}] [expr {$s * ($ug + 0.16)}] [expr {$cy + 0.72}]
    via1 [expr {$s * $ug}] [expr {$cy + 0.56}]
    r metal2 [expr {$s * ($ug - 0.16)}] [expr {$cy + 0.4}] [expr {$s * ($ug + 0.16)}] [expr {$cy + 1.1}]
    r metal2 [expr {$s * ($ug - 0.16)}] [expr {$cy + 0.8}] [expr {$s * ([bus $gate] + 0.2)}] [expr {$cy + 1.1}]
    via2 [expr {$s * [bus $gate]}] [expr {$cy + 0.95}] x

    set first_drain ""
    for {set j 0} {$j <= $n} {incr j} {
        set uc [expr {$ua + 0.145 + $j * $::finger}]
        if {$kind eq "series" && $j == 1} continue
        set is_drain [expr {$kind eq "series" ? $j == 2 : $j % 2 == 1}]
        if {$is_drain} {
            if {$first_drain eq ""} {set first_drain $uc}
            r metal1 [expr {$s * ($uc - 0.115)}] [expr {$cy - 0.39}] [expr {$s * ($uc + 0.115)}] [expr {$cy - 0.8}]
        } else {
            r metal1 [expr {$s * ($uc - 0.16)}] [expr {$cy - 0.39}] [expr {$s * ($uc + 0.16)}] [expr {$cy + 0.03}]
            via1 [expr {$s * $uc}] [expr {$cy - 0.18}]
            r metal2 [expr {$s * ($uc - 0.13)}] [expr {$cy - 0.3}] [expr {$s * ($uc + 0.13)}] [expr {$cy - 1.4}]
        }
    }

    # drain strap to its bus
    r metal1 [expr {$s * ($first_drain - 0.115)}] [expr {$cy - 0.95}] [expr {$s * ([bus $drain] + 0.2)}] [expr {$cy - 0.65}]
    via1 [expr {$s * [bus $drain]}] [expr {$cy - 0.8}]
    via2 [expr {$s * [bus $drain]}] [expr {$cy - 0.8}] x
}

set row 0
foreach pair $rows {
    set cy [expr {$ytop - $row * $pitch_row}]
    halfrow -1 $cy [lindex $pair 0]
    halfrow 1 $cy [lindex $pair 1]

    # well taps between rows keep every finger within the latch-up distance
    if {$row < $nrows - 1} {
        r nsubdiff -66.1 [expr {$cy - 1.9}] 66.1 [expr {$cy - 1.6}]
        r locali -66.1 [expr {$cy - 1.9}] 66.1 [expr {$cy - 1.6}]
        for {set xt -64.0} {$xt < 64.5} {set xt [expr {$xt + 4.0}]} {
            sq nsc $xt [expr {$cy - 1.75}] 0.085
        }
    }

    # tap ring contacts on the source strap
    foreach s {-1 1} {
        set x [expr {$s * 65.8}]
        sq nsc $x [expr {$cy - 1.4}] 0.085
        sq mcon $x [expr {$cy - 1.4}] 0.085
        via1 $x [expr {$cy - 1.4}]
    }
    incr row
}

# tap ring, well and buses
set ringtop [expr {$ytop + 1.8}]
set ringbottom [expr {$ybottom - 2.4}]
foreach s {-1 1} {
    r nsubdiff [expr {$s * 65.5}] $ringbottom [expr {$s * 66.1}] $ringtop
    r locali [expr {$s * 65.5}] $ringbottom [expr {$s * 66.1}] $ringtop
}
foreach y [list $ringbottom $ringtop] {
    r nsubdiff -66.1 [expr {$y - 0.3}] 66.1 [expr {$y + 0.3}]
    r locali -66.1 [expr {$y - 0.3}] 66.1 [expr {$y + 0.3}]
}
r nwell -66.6 [expr {$ringbottom - 0.8}] 66.6 [expr {$ringtop + 0.8}]

set busbottom [expr {$ringbottom - 1.5}]
foreach net $arraynets {
    foreach s {-1 1} {
        if {![info exists reach($net,$s)]} continue
        set x [expr {$s * [bus $net]}]
        r metal3 [expr {$x - 0.2}] $busbottom [expr {$x + 0.2}] [expr {$reach($net,$s) + 1.2}]
        via2 $x $busbottom
        if {$net in $through} {
            lappend columns [list $net $x $busbottom]
        } else {
            stub $net $x $busbottom
        }
    }
}

# other devices, in rows with the gate towards the channel

set x [expr {$busedge + 5.0}]
set ydiff 4.0

proc device {type w l nf gate drain source} {
    set pitch [expr {$l + 0.29}]
    set width [expr {$nf * $pitch + 0.29}]
    set x0 [expr {$::x + 1.0}]
    set dc [expr {[string match p* $type] ? 0.18 : 0.155}]
    set gp [expr {[string match p* $type] ? 0.435 : 0.39}]
    set gq [expr {[string match p* $type] ? 0.205 : 0.16}]
    set bottom $::ydiff
    set top [expr {$bottom + $w}]
    draw $type $w $l $nf [expr {$x0 + $width / 2.0}] [expr {$bottom + $w / 2.0 - $dc}] 0

    # gate
    set xg [expr {$x0 + 0.29 + $l / 2.0}]
    if {$nf > 1} {
        r metal1 [expr {$x0 + 0.31}] [expr {$bottom - $gp}] [expr {$x0 + $width - 0.31}] [expr {$bottom - $gq}]
    }
    r metal1 [expr {$xg - 0.16}] [expr {$bottom - $gp - 0.35}] [expr {$xg + 0.16}] [expr {$bottom - $gq}]
    via1 $xg [expr {$bottom - $gp - 0.19}]
    stub $gate $xg [expr {$bottom - $gp - 0.19}]

    # drain and source straps above
    set last_drain 0
    for {set j 0} {$j <= $nf} {incr j} {
        set xc [expr {$x0 + 0.145 + $j * $pitch}]
        if {$j % 2} {
            r metal1 [expr {$xc - 0.115}] $bottom [expr {$xc + 0.115}] [expr {$top + 0.6}]
            set last_drain $xc
        } else {
            r metal1 [expr {$xc - 0.16}] $bottom [expr {$xc + 0.16}] $top
            via1 $xc [expr {$top - 0.18}]
            r metal2 [expr {$xc - 0.13}] [expr {$top - 0.3}] [expr {$xc + 0.13}] [expr {$top + 1.2}]
        }
    }
    set xd [expr {$x0 - 0.8}]
    r metal1 [expr {$xd - 0.16}] [expr {$top + 0.3}] [expr {$last_drain + 0.115}] [expr {$top + 0.6}]
    via1 $xd [expr {$top + 0.45}]
    stub $drain $xd [expr {$top + 0.45}]
    set xs [expr {$x0 + $width + 0.8}]
    r metal2 [expr {$x0 + 0.015}] [expr {$top + 0.9}] [expr {$xs + 0.16}] [expr {$top + 1.2}]
    stub $source $xs [expr {$top + 1.2}]

    set ::x [expr {$xs + 1.0}]
}

set units {01 02 11 12 21 22 31 32 41 42 51 52 61 62 h1 h2}

# second stage, miller capacitor and nulling resistor on the substrate next
# to the output pfets, so that OUT and both plates stay local
set nstart $x
set x [expr {$x + 2.5}]
device nfet_01v8 3 0.6 32 FIRST drive VSS
device nfet_01v8 0.42 0.15 1 CMPM plate1 BALANCE
device nfet_01v8 0.42 0.15 1 CMPMB plate1 zero0
tapstrip p VSS [expr {$nstart + 0.8}] [expr {$x - 0.3}] [expr {$ydiff + 11.6}]

# nulling resistor, four segments in series
set x [expr {$x + 2.0}]
set yres [expr {$ydiff + 21.3}]
foreach {top bottom} {FIRST zero3 zero3 zero2 zero2 zero1 zero1 zero0} {
    place res_high_po_0p35 [dict create l 37.5 guard 0] $x $yres
    via1 $x [expr {$yres - 20.5}]
    stub $bottom $x [expr {$yres - 20.5}]
    via1 $x [expr {$yres + 20.5}]
    r metal2 [expr {$x - 0.13}] [expr {$yres + 20.37}] [expr {$x + 1.03}] [expr {$yres + 20.63}]
    stub $top [expr {$x + 0.9}] [expr {$yres + 20.63}]
    set x [expr {$x + 3.0}]
}

# miller capacitor, top plate on plate1
set x [expr {$x + 27.0}]
set ycap [expr {$ydiff + 31.0}]
place cap_mim_m3_1 [dict create w 50 l 50] $x $ycap
set ylink [expr {$ycap - 28.0}]
r metal4 [expr {$x - 11.0}] [expr {$ylink - 0.5}] [expr {$x - 9.0}] [expr {$ycap - 22.0}]
sq metal3 [expr {$x - 10.0}] $ylink 0.4
sq via3 [expr {$x - 10.0}] $ylink 0.2
via2 [expr {$x - 10.0}] $ylink
stub plate1 [expr {$x - 10.0}] $ylink
r metal3 [expr {$x + 9.0}] $ylink [expr {$x + 11.0}] [expr {$ycap - 24.0}]
via2 [expr {$x + 10.0}] $ylink
stub plate2 [expr {$x + 10.0}] $ylink
set x [expr {$x + 30.0}]

# output cascode and plate switches
set nstart $x
set x [expr {$x + 2.5}]
device nfet_01v8 0.42 8 1 CASN CASN VSS
device nfet_01v8 0.42 0.15 1 CMPM plate2 VGREP
device nfet_01v8 0.42 0.15 1 CMPMB plate2 OUT
device nfet_01v8 10 4 1 CASN OUT drive
tapstrip p VSS [expr {$nstart + 0.8}] [expr {$x - 0.3}] [expr {$ydiff + 11.6}]

# pfets in one well
set pstart $x
set x [expr {$x + 2.5}]
device pfet_01v8 0.42 0.15 1 CMPM plate2 OUT
device pfet_01v8 6 1 1 VC OUT source
device pfet_01v8 1.5 4 1 VG source VDD
device pfet_01v8 0.42 0.15 1 CMPMB plate2 VGREP
device pfet_01v8 1 4 3 VG tail VDD
device pfet_01v8 0.42 16 1 VG rep1s VDD
device pfet_01v8 4 1 2 VC CLAMP rep1s
device pfet_01v8 0.42 16 1 VGREP VGREP VDD
device pfet_01v8 1 16 1 VG rep3s VDD
device pfet_01v8 4 1 1 VC CASN rep3s
foreach u $units {
    device pfet_01v8 0.42 0.15 1 sb$u g$u INP
    device pfet_01v8 0.42 0.15 1 sa$u g$u INN
}
r nwell [expr {$pstart + 0.5}] [expr {$ydiff - 1.6}] $x [expr {$ydiff + 7.6}]
tapstrip n VDD [expr {$pstart + 0.8}] [expr {$x - 0.3}] [expr {$ydiff + 6.6}]

# trim select cells
set x [expr {$x + 3.0}]
set cellstart $x
set cells {}
lappend cells {inv_1 TRIM7 SIGNB} {inv_1 CMPM CMPMB}
foreach bit {0 1 2 3 4 5 6 h} {
    set in [expr {$bit eq "h" ? "CMPMB" : "TRIM$bit"}]
    lappend cells [list nand2_1 $in SIGNB sa${bit}1] [list inv_1 sa${bit}1 sb${bit}1]
    lappend cells [list nand2_1 $in TRIM7 sb${bit}2] [list inv_1 sb${bit}2 sa${bit}2]
}
set ycell [expr {$ydiff + 0.24}]
set count 0
foreach c $cells {
    if {$count % 8 == 0} {
        cell tapvpwrvgnd_1 $x $ycell
        set x [expr {$x + 0.46}]
    }
    incr count
    lassign $c name a b y
    cell $name $x $ycell
    if {$name eq "inv_1"} {
        set pins [list 0.445 $a 0.905 $b]
        set width 1.38
    } else {
        set pins [list 0.225 $b 0.685 $y 1.145 $a]
        set width 1.38
    }
    foreach {px net} $pins {
        set yp [expr {$ycell + 1.19}]
        sq mcon [expr {$x + $px}] $yp 0.085
        via1 [expr {$x + $px}] $yp
        stub $net [expr {$x + $px}] $yp
    }
    set x [expr {$x + $width}]
}
cell tapvpwrvgnd_1 $x $ycell
set x [expr {$x + 0.46}]
r metal1 [expr {$cellstart - 1.0}] [expr {$ycell + 2.48}] $cellstart [expr {$ycell + 2.96}]
via1 [expr {$cellstart - 0.8}] [expr {$ycell + 2.72}]
stub VDD [expr {$cellstart - 0.8}] [expr {$ycell + 2.72}]
r metal1 $x [expr {$ycell - 0.24}] [expr {$x + 1.0}] [expr {$ycell + 0.24}]
via1 [expr {$x + 0.8}] $ycell
stub VSS [expr {$x + 0.8}] $ycell
set x [expr {$x + 3.0}]

# the lower row is drawn upright in its own cell and placed upside down
# under the second channel
load opamp_lower -force
set edit opamp_lower
set channel lower
set x [expr {0.8 - $busedge}]

# the drain switches sit under the array, clear of the bus columns
set gates {}
set drains {}
foreach u $units {
    lappend gates [list sa$u g$u INP] [list sb$u g$u INN]
    lappend drains [list sa$u d$u FIRST] [list sb$u d$u MIRROR]
}
set nstart $x
set x [expr {$x + 2.5}]
set left [expr {int((-56.5 - $x) / 3.53)}]
foreach switch [concat [lrange $gates 0 [expr {$left - 1}]] $drains [lrange $gates $left end]] {
    device nfet_01v8 0.42 0.15 1 {*}$switch
}
device nfet_01v8 3 0.6 64 CLAMP CLAMP BALANCE
device nfet_01v8 3 0.6 4 BALANCE BALANCE VSS
device nfet_01v8 3 0.6 4 BALANCE VGREP VSS
device nfet_01v8 3 0.6 32 MIRROR MIRROR VSS
device nfet_01v8 3 0.6 31 MIRROR FIRST VSS
device nfet_01v8 3 0.6 1 FIRST FIRST VSS
device nfet_01v8 3 0.6 1 CLAMP VDD FIRST
device nfet_01v8 3 0.6 1 CLAMP VDD MIRROR
tapstrip p VSS [expr {$nstart + 0.8}] [expr {$x - 0.3}] [expr {$ydiff + 11.6}]

# channels, upper then lower, with a riser for each net in both
load opamp_draw
set edit opamp_draw
set ports {INP INN OUT TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CMPM VG VC VDD VSS}
foreach side {upper lower} {
    set nets($side) {}
    foreach s $stubs {
        lassign $s where net
        if {$where eq $side && [lsearch $nets($side) $net] < 0} {lappend nets($side) $net}
    }
}

# the second stage's nets take the first upper tracks, and the column nets
# the last lower tracks, which no other stub of the lower row reaches
set local {OUT plate2 drive plate1 zero0 zero1 zero2 zero3}
set nets(upper) [concat $local [lmap net $nets(upper) {expr {$net in $local ? [continue] : $net}}]]
set nets(lower) [concat [lmap net $nets(lower) {expr {$net in $through ? [continue] : $net}}] $through]
foreach s $stubs {
    lassign $s where net xp
    if {$where eq "lower" && $net in $through && abs($xp) > $bus0 - 1.0 && abs($xp) < $busedge} {
        error "$net stub at $xp crosses the bus columns"
    }
}

set ylower [expr {-0.8 * ([llength $nets(upper)] + [llength $nets(lower)]) - 3.0}]
box values 0 [i $ylower] 0 [i $ylower]
getcell opamp_lower v child 0 0 parent 0 [i $ylower]

set xriser [expr {-3.2 - $busedge}]
set labels {}
foreach side {upper lower} {
    set k 0
    foreach net $nets($side) {
        if {$side eq "upper"} {
            set yt [expr {-0.8 * ($k + 1)}]
        } else {
            set yt [expr {$ylower + 0.8 * ($k + 1)}]
        }
        set track($side,$net) $yt
        set xs {}
        foreach s $stubs {
            lassign $s where name xp yp
            if {$where ne $side || $name ne $net} continue
            if {$where eq "lower"} {set yp [expr {$ylower - $yp}]}
            lappend xs $xp
            r metal2 [expr {$xp - 0.1}] $yt [expr {$xp + 0.1}] $yp
            via2 $xp $yt
        }

        # a column net joins its columns in the lower channel, and an upper
        # track of its own joins the nearest column on the way down
        set joined {}
        foreach c $columns {
            lassign $c name xc yc
            if {$name ne $net} continue
            if {$side eq "lower"} {
                r metal2 [expr {$xc - 0.1}] $yt [expr {$xc + 0.1}] $yc
                lappend joined $xc
            } elseif {$joined eq "" || abs($xc - [lindex $xs 0]) < abs($joined - [lindex $xs 0])} {
                set joined $xc
            }
        }
        foreach xc $joined {
            via2 $xc $yt
            lappend xs $xc
        }

        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        if {$side eq "upper" && $net in $ports} {
            if {$net ne "OUT"} {set x1 [expr {min($x1, $xriser + 1.8)}]}
            lappend labels [list $net $x1 $yt]
        } elseif {[lsearch -index 0 $labels $net] < 0} {
            lappend labels [list $net $x1 $yt]
        }
        if {$side eq "upper" && $net in $nets(lower) && $net ni $through} {
            set xr [expr {$xriser - 0.8 * [llength [array names riser]]}]
            set riser($net) $xr
            set x1 [expr {min($x1, $xr - 0.2)}]
        }
        if {$side eq "lower" && [info exists riser($net)]} {
            set x1 [expr {min($x1, $riser($net) - 0.2)}]
        }
        r metal3 $x1 [expr {$yt - 0.15}] $x2 [expr {$yt + 0.15}]
        incr k
    }
}
foreach net [array names riser] {
    set xr $riser($net)
    r metal2 [expr {$xr - 0.1}] $track(lower,$net) [expr {$xr + 0.1}] $track(upper,$net)
    via2 $xr $track(upper,$net)
    via2 $xr $track(lower,$net)
}
foreach p $ports {
    if {[lsearch $nets(upper) $p] < 0} {error "port $p has no track in the upper channel"}
}

# ports go on after flattening, which would keep a cell with ports whole
flatten -nosubcircuit opamp
load opamp
foreach l $labels {
    lassign $l net x1 yt
    box values [i $x1] [i [expr {$yt - 0.15}]] [i [expr {$x1 + 0.3}]] [i [expr {$yt + 0.15}]]
    label $net c metal3
    if {[lsearch $ports $net] >= 0} {port make [expr {[lsearch $ports $net] + 1}]}
}
cd $build
save opamp
gds write opamp.gds

quit -noprompt
