set build $::env(LAYOUT_BUILD)
snap internal
load swap_draw -force
set edit swap_draw

source layout/draw.tcl

set stubs {}
set channel upper

# one device with its gate towards the channel, drain and source straps above
set ydiff 4.0
proc device {type w l gate drain source} {
    set pitch [expr {$l + 0.29}]
    set width [expr {$pitch + 0.29}]
    set x0 [expr {$::x + 1.0}]
    set dc [expr {[string match p* $type] ? 0.18 : 0.155}]
    set gp [expr {[string match p* $type] ? 0.435 : 0.39}]
    set gq [expr {[string match p* $type] ? 0.205 : 0.16}]
    set bottom $::ydiff
    set top [expr {$bottom + $w}]
    place $type [dict create w $w l $l nf 1 guard 0 topc 0 botc 1] [expr {$x0 + $width / 2.0}] [expr {$bottom + $w / 2.0 - $dc}]

    set xg [expr {$x0 + 0.29 + $l / 2.0}]
    r metal1 [expr {$xg - 0.16}] [expr {$bottom - $gp - 0.35}] [expr {$xg + 0.16}] [expr {$bottom - $gq}]
    via1 $xg [expr {$bottom - $gp - 0.19}]
    stub $gate $xg [expr {$bottom - $gp - 0.19}]

    set xc [expr {$x0 + 0.145 + $pitch}]
    r metal1 [expr {$xc - 0.115}] $bottom [expr {$xc + 0.115}] [expr {$top + 0.6}]
    set xd [expr {$x0 - 0.8}]
    r metal1 [expr {$xd - 0.16}] [expr {$top + 0.3}] [expr {$xc + 0.115}] [expr {$top + 0.6}]
    via1 $xd [expr {$top + 0.45}]
    stub $drain $xd [expr {$top + 0.45}]

    set xc [expr {$x0 + 0.145}]
    r metal1 [expr {$xc - 0.16}] $bottom [expr {$xc + 0.16}] $top
    via1 $xc [expr {$top - 0.18}]
    r metal2 [expr {$xc - 0.13}] [expr {$top - 0.3}] [expr {$xc + 0.13}] [expr {$top + 1.2}]
    set xs [expr {$x0 + $width + 0.8}]
    r metal2 [expr {$x0 + 0.015}] [expr {$top + 0.9}] [expr {$xs + 0.16}] [expr {$top + 1.2}]
    stub $source $xs [expr {$top + 1.2}]

    set ::x [expr {$xs + 1.0}]
}

# sizes of each kind of switch, as in the schematic
set sizes {
    gate   {nfet_01v8_lvt 1 0.15 pfet_01v8_lvt 1 1}
    output {nfet_01v8_lvt 1 0.15 pfet_01v8_lvt 1 2}
    drive  {nfet_01v8 2 0.5}
}

set switches {
    {gate   AINP VR SEAT SEATB}
    {drive  AOUT VG SEAT {}}
    {gate   AINP a_select SEATB SEAT}
    {gate   a_select VBE CAL CALB}
    {gate   a_select VPTAT CALB CAL}
    {output AOUT CMPO SEATB SEAT}
    {gate   BINP VR SEATB SEAT}
    {drive  BOUT VG SEATB {}}
    {gate   BINP b_select SEAT SEATB}
    {gate   b_select VBE CAL CALB}
    {gate   b_select VPTAT CALB CAL}
    {output BOUT CMPO SEAT SEATB}
}

# pfets in one well
set x 0.0
set x [expr {$x + 2.5}]
foreach s $switches {
    lassign $s kind a b en en_b
    lassign [dict get $sizes $kind] ntype nw nl ptype pw pl
    if {$ptype ne ""} {device $ptype $pw $pl $en_b $a $b}
}
r nwell 0.5 [expr {$ydiff - 1.6}] $x [expr {$ydiff + 4.0}]
tapstrip n VDD 0.8 [expr {$x - 0.3}] [expr {$ydiff + 3.0}]

# the nfet row is drawn upright in its own cell and placed upside down
# under the channel
load swap_lower -force
set edit swap_lower
set channel lower
set x 0.0
set x [expr {$x + 2.5}]
foreach s $switches {
    lassign $s kind a b en en_b
    lassign [dict get $sizes $kind] ntype nw nl
    device $ntype $nw $nl $en $a $b
}
tapstrip p VSS 0.8 [expr {$x - 0.3}] [expr {$ydiff + 3.6}]

# channel, upper tracks then lower tracks, with a riser for each net in both
load swap_draw
set edit swap_draw
set ports {VBE VR VG VPTAT AINP AOUT BINP BOUT CMPO SEAT SEATB CAL CALB VDD VSS}
foreach side {upper lower} {
    set nets($side) {}
    foreach s $stubs {
        lassign $s where net
        if {$where eq $side && [lsearch $nets($side) $net] < 0} {lappend nets($side) $net}
    }
}
set ylower [expr {-0.8 * ([llength $nets(upper)] + [llength $nets(lower)]) - 3.0}]
box values 0 [i $ylower] 0 [i $ylower]
getcell swap_lower v child 0 0 parent 0 [i $ylower]

set xriser -1.0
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
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        if {$side eq "upper" && [lsearch $nets(lower) $net] >= 0} {
            set xr [expr {$xriser - 0.8 * [llength [array names riser]]}]
            set riser($net) $xr
            set x1 [expr {min($x1, $xr - 0.2)}]
        }
        if {$side eq "lower" && [info exists riser($net)]} {
            set x1 [expr {min($x1, $riser($net) - 0.2)}]
        }
        set labelled [expr {$side eq "upper" || [lsearch $nets(upper) $net] < 0}]
        if {$labelled && [lsearch $ports $net] >= 0} {
            lappend labels [list $net $x2 $yt]
        }
        set x2 [expr {max($x2, $x1 + 1.0)}]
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
    if {[lsearch -index 0 $labels $p] < 0} {error "port $p has no track"}
}

# ports go on after flattening, which would keep a cell with ports whole
flatten -nosubcircuit swap
load swap
foreach l $labels {
    lassign $l net x2 yt
    box values [i [expr {$x2 - 0.3}]] [i [expr {$yt - 0.15}]] [i $x2] [i [expr {$yt + 0.15}]]
    label $net c metal3
    port make [expr {[lsearch $ports $net] + 1}]
}
cd $build
save swap
gds write swap.gds

quit -noprompt
