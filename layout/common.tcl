# Drawing procedures shared by the Magic scripts of the drawn blocks

proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

proc place {cell x y} {
    getcell $cell child 0 0 parent $x $y
}

# Vias get 0.1 um of metal all round, so every cut at the array's edge meets the endcap rules
proc via {level x1 y1 x2 y2} {
    set lower [expr {$level == 1 ? "metal1" : "metal$level"}]
    set upper metal[expr {$level + 1}]
    foreach layer [list $lower $upper] {
        rect $layer [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    }
    rect via$level $x1 $y1 $x2 $y2
}
