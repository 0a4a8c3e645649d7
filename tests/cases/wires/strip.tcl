# Small layouts for tests/test_wires.py: a metal strip between a pin and a few devices
#
# WIRES_PARAMS holds name value pairs, all lengths in um:
#   gds FILE  cell NAME  kind output|rail
#   width W   of the strips or the rail
#   outp L1 outn L2 layer metal1..metal5   lengths and layer of the two strips (output)
#   length L  pin P  where the pin sits along the rail, from its left end (rail, on metal 2)
#   narrow {X1 X2 W2}  the rail is W2 wide from X1 to X2 (rail, optional)
# output: two strips, outp and outn, each with its pin at the left end and three res_high_po
#   units at the right end, their far heads and the substrate on vss.
# rail: vrefn rail with two nfet drivers whose sources rise to it 0.35 um left of L/2 and of
#   L - 0.6, drains d0a and d1a, gates g, substrate vss.

drc off
snap internal
array set p {layer metal1 pin 0 narrow {}}
array set p $::env(WIRES_PARAMS)

proc grid {value} { return [format %.3f [expr {round($value * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $name FreeSans 0.3um 0 0 0 c $layer
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [grid $x]um [grid $y]um
}

# Substrate tap under metal 1
proc tap {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    rect metal1 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect psc [expr {$x1 + 0.06}] [expr {$y1 + 0.12}] [expr {$x2 - 0.06}] [expr {$y2 - 0.12}]
    rect mcon [expr {$x1 + 0.06}] [expr {$y1 + 0.12}] [expr {$x2 - 0.06}] [expr {$y2 - 0.12}]
}

# Metal 1 up to the given metal, with a via between each pair, over one box
set metals {metal1 metal2 metal3 metal4 metal5}
set vias {via1 via2 via3 via4}
proc stack {top x1 y1 x2 y2} {
    global metals vias
    set level [lsearch $metals $top]
    for {set i 0} {$i <= $level} {incr i} { rect [lindex $metals $i] $x1 $y1 $x2 $y2 }
    for {set i 0} {$i < $level} {incr i} {
        rect [lindex $vias $i] [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    }
}

set W $p(width)
cellname create $p(cell)
load $p(cell)

if {$p(kind) eq "output"} {
    set unit [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_2p85 l 26.85 guard 0]
    load $p(cell)
    # One strip from its pin to three units whose heads' metal 1 lies 13.4 to 15.445 um
    # above and below their centre y0; the strip joins the upper bar by a via stack
    proc strip {name length y0} {
        global p unit
        set W $p(width)
        set yc [expr {$y0 + 14.4}]
        set left [expr {$length + 2.0}]
        set xs {}
        for {set i 0} {$i < 3} {incr i} { lappend xs [expr {$left + 1.5 + 4.0 * $i}] }
        foreach x $xs { place $unit $x $y0 }
        set right [expr {[lindex $xs end] + 1.5}]
        rect metal1 $left [expr {$y0 + 13.4}] $right [expr {$y0 + 15.445}]
        rect metal1 $left [expr {$y0 - 16.55}] [expr {$right + 2.0}] [expr {$y0 - 13.4}]
        tap [expr {$left + 0.05}] [expr {$y0 - 16.5}] [expr {$right - 0.05}] [expr {$y0 - 16.0}]
        rect $p(layer) 0.0 [expr {$yc - $W / 2.0}] $left [expr {$yc + $W / 2.0}]
        stack $p(layer) $length [expr {$y0 + 13.4}] $left [expr {$y0 + 15.445}]
        pin $name $p(layer) 0.0 [expr {$yc - $W / 2.0}] 0.3 [expr {$yc + $W / 2.0}]
        return $right
    }
    set right [strip outp $p(outp) 0.0]
    set right [expr {max($right, [strip outn $p(outn) -40.0])}]
    # the two vss bars joined at the right
    rect metal1 [expr {$right + 1.0}] -56.55 [expr {$right + 2.0}] -13.4
    foreach y0 {0.0 -40.0} { rect metal1 [expr {$right - 1.0}] [expr {$y0 - 16.55}] [expr {$right + 2.0}] [expr {$y0 - 13.4}] }
    pin vss metal1 [expr {$right + 1.0}] -30.0 [expr {$right + 2.0}] -29.0
} else {
    set fet [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1 guard 0 topc 0 botc 1]
    load $p(cell)
    set L $p(length)
    set y0 10.0
    # rail, narrowed from X1 to X2 if asked
    if {[llength $p(narrow)] == 3} {
        lassign $p(narrow) a b wn
        rect metal2 0.0 $y0 $a [expr {$y0 + $W}]
        rect metal2 $a $y0 $b [expr {$y0 + $wn}]
        rect metal2 $b $y0 $L [expr {$y0 + $W}]
    } else {
        rect metal2 0.0 $y0 $L [expr {$y0 + $W}]
    }
    # drivers below the rail; source (left) by via 1 up to it, drain (right) on metal 1 under
    # it to its pin above
    set k 0
    foreach x [list [expr {$L / 2.0}] [expr {$L - 0.6}]] {
        place $fet $x 5.0
        rect metal1 [expr {$x - 0.335}] 5.5 [expr {$x - 0.105}] 7.0
        rect metal1 [expr {$x - 0.6}] 6.4 [expr {$x - 0.105}] 7.0
        rect via1 [expr {$x - 0.55}] 6.5 [expr {$x - 0.15}] 6.9
        rect metal2 [expr {$x - 0.6}] 6.4 [expr {$x - 0.1}] [expr {$y0 + 0.1}]
        rect metal1 [expr {$x + 0.105}] 5.5 [expr {$x + 0.335}] [expr {$y0 + $W + 2.0}]
        pin d${k}a metal1 [expr {$x + 0.105}] [expr {$y0 + $W + 1.7}] [expr {$x + 0.335}] [expr {$y0 + $W + 2.0}]
        rect metal1 [expr {$x - 0.145}] 1.6 [expr {$x + 0.145}] 4.5
        incr k
    }
    rect metal1 [expr {$L / 2.0 - 0.5}] 1.6 $L 2.0
    pin g metal1 [expr {$L / 2.0 - 0.5}] 1.6 [expr {$L / 2.0 - 0.2}] 2.0
    tap [expr {$L / 2.0 - 0.5}] 0.3 [expr {$L / 2.0 + 0.5}] 0.8
    pin vss metal1 [expr {$L / 2.0 - 0.5}] 0.25 [expr {$L / 2.0 - 0.2}] 0.85
    pin vrefn metal2 $p(pin) $y0 [expr {$p(pin) + 0.3}] [expr {$y0 + $W}]
}

select top cell
gds write $p(gds)
puts "$p(cell): wrote $p(gds)"
quit -noprompt
