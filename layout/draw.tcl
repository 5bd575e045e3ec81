proc i {v} {return [expr {int(round($v / 0.005))}]}

proc r {layer x1 y1 x2 y2} {
    box values [i [expr {min($x1,$x2)}]] [i [expr {min($y1,$y2)}]] [i [expr {max($x1,$x2)}]] [i [expr {max($y1,$y2)}]]
    paint $layer
}

proc sq {layer x y half} {r $layer [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}]}

# via1 and via2 with their pads
proc via1 {x y} {sq metal1 $x $y 0.16; sq metal2 $x $y 0.16; sq m2c $x $y 0.13}
proc via2 {x y {long y}} {
    set dx [expr {$long eq "x" ? 0.3 : 0.2}]
    set dy [expr {$long eq "y" ? 0.3 : 0.2}]
    r metal2 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    sq metal3 $x $y 0.2
    sq m3c $x $y 0.16
}

# the kit's generators draw at the origin, so each distinct device is drawn
# once into its own cell and placed by its origin
proc place {type params x y} {
    set name [string map {. p} "${type}_[join [dict values $params] _]"]
    if {[lsearch [cellname list allcells] $name] < 0} {
        load $name -force
        box values 0 0 0 0
        sky130::sky130_fd_pr__${type}_draw [dict merge [sky130::sky130_fd_pr__${type}_defaults] $params]
        load $::edit
    }
    box values [i $x] [i $y] [i $x] [i $y]
    getcell $name child 0 0 parent [i $x] [i $y]
}

proc stub {net x y} {lappend ::stubs [list $::channel $net $x $y]}

proc tapstrip {kind net x1 x2 y} {
    set diff [expr {$kind eq "n" ? "nsubdiff" : "psubdiff"}]
    set cont [expr {$kind eq "n" ? "nsc" : "psc"}]
    r $diff $x1 $y $x2 [expr {$y + 0.5}]
    r locali $x1 $y $x2 [expr {$y + 0.5}]
    for {set xc [expr {$x1 + 0.5}]} {$xc < $x2 - 0.3} {set xc [expr {$xc + 2.0}]} {
        sq $cont $xc [expr {$y + 0.25}] 0.085
    }
    sq mcon [expr {$x1 + 0.5}] [expr {$y + 0.25}] 0.085
    r metal1 [expr {$x1 + 0.34}] [expr {$y + 0.09}] [expr {$x1 + 0.66}] [expr {$y + 0.41}]
    via1 [expr {$x1 + 0.5}] [expr {$y + 0.25}]
    stub $net [expr {$x1 + 0.5}] [expr {$y + 0.25}]
}
