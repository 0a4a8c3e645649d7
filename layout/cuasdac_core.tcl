# cuasdac_core layout

drc off
snap internal
set out build/layout
file mkdir $out

# Geometry helpers in um; mirror reflects about the core's centre line
set width 602.0
set top 268.2
set mirror 0
set origin 0.0
set dir 1
set cuts {}
set islands {}
set verticals {}

proc grid {value} { return [format %.3f [expr {round($value * 200.0) / 200.0}]] }

proc mx {x} {
    global mirror width
    if {$mirror} { return [expr {$width - $x}] }
    return $x
}

proc span {x1 x2} {
    set a [mx $x1]
    set b [mx $x2]
    if {$a > $b} { return [list $b $a] }
    return [list $a $b]
}

proc rect {layer x1 y1 x2 y2} {
    lassign [span $x1 $x2] a b
    box values [grid $a]um [grid $y1]um [grid $b]um [grid $y2]um
    paint $layer
}

# Contacts go in last, so that no later metal paints over them
proc cut {layer x1 y1 x2 y2} {
    global cuts
    lassign [span $x1 $x2] a b
    lappend cuts [list $layer $a $y1 $b $y2]
}

proc place {cell x y {flip 0}} {
    global mirror
    box values 0 0 0 0
    set turn [expr {$flip != $mirror ? "h" : "0"}]
    getcell $cell $turn child 0 0 parent [grid [mx $x]]um [grid $y]um
}

proc pin {name layer x1 y1 x2 y2} {
    lassign [span $x1 $x2] a b
    box values [grid $a]um [grid $y1]um [grid $b]um [grid $y2]um
    label $name FreeSans 0.3um 0 0 0 c $layer
}

# Local frame of one driver or bit cell: x grows by dir from origin
proc lx {x} { global origin dir; return [expr {$origin + $dir * $x}] }
proc lrect {layer x1 y1 x2 y2} { rect $layer [lx $x1] $y1 [lx $x2] $y2 }
proc lcut {layer x1 y1 x2 y2} { cut $layer [lx $x1] $y1 [lx $x2] $y2 }
proc lplace {cell x y} { global dir; place $cell [lx $x] $y [expr {$dir < 0}] }
proc labs {x} { return [mx [lx $x]] }

# Tap strip: diffusion, contacts, local interconnect and metal 1
proc tapstrip {diffusion contact x1 y1 x2 y2} {
    rect $diffusion $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    rect metal1 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    if {abs($x2 - $x1) > abs($y2 - $y1)} { lassign {0.06 0.12} ix iy } else { lassign {0.12 0.06} ix iy }
    cut $contact [expr {$x1 + $ix}] [expr {$y1 + $iy}] [expr {$x2 - $ix}] [expr {$y2 - $iy}]
    cut mcon [expr {$x1 + $ix}] [expr {$y1 + $iy}] [expr {$x2 - $ix}] [expr {$y2 - $iy}]
}

# Heights: bus lines, reference rail, driver band, channel, resistor rows, output straps, MIM rows.
# A static trim line lies between the two gate lines of a tap, whose edges run in opposite directions.
set busnames {vdd trim0 t5a trim1 t5b trim2 g6a trim3 g6b trim4 g5a trim5 g5b}
foreach name $busnames { set bus($name) [expr {0.5 + 0.6 * [lsearch $busnames $name]}] }
set ynfet 15.8
set ypfet 32.3
set y_low 81.5
set y_act 113.91
set y_up 157.1
set strap(outp) {110.9 124.0}
# The MIM plates above need 1.34 um to other metal 3 and 4
set strap(outn) {124.8 138.8}
set rows {60.7 92.2 155.2 186.7 218.2 249.7}

# Unit columns
set pitch 3.33
set first 7.96
set columns 176
proc ux {i} { global first pitch; return [expr {$first + $pitch * ($i + 0.5)}] }
proc boundary {m} { global first pitch; return [expr {$first + $pitch * $m}] }

# Channel row of each net under the array
proc row {net} {
    switch -regexp -- $net {
        {^d5a$} { return {59.675 64.4} }
        {^d6a$} { return {54.65 59.375} }
        {^d6b$} { return {49.625 54.35} }
        {^d5b$} { return {44.6 49.325} }
        {^d[0-9]+a$} { return {54.6 64.4} }
        {^d[0-9]+b$} { return {44.6 54.3} }
        {_d[0-5]$} {
            set y [expr {45.2 + 3.2 * (5 - [string index $net end])}]
            return [list $y [expr {$y + 1.0}]]
        }
    }
    return {}
}

proc outputnet {net} {
    if {$net eq "outp" || $net eq "outn"} { return $net }
    return {}
}

puts "cuasdac_core: device cells"
set unit [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_2p85 l 26.85 guard 0]
# The lower MIM's top contact is narrowed, so that the upper MIM covers it whole
set cap1 [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 30 l 30 ccov 80]
set cap2 [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_2 w 30 l 30]
proc pcell {fingers} {
    return [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 14 l 0.15 nf $fingers guard 0]
}
proc ncell {fingers} {
    return [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 6 l 0.15 nf $fingers guard 0]
}
proc logiccell {type w contact} {
    set other [expr {$contact eq "topc" ? "botc" : "topc"}]
    return [magic::gencell_makecell sky130::sky130_fd_pr__${type}_01v8 w $w l 0.15 nf 1 guard 0 $contact 1 $other 0]
}

cellname create cuasdac_core
load cuasdac_core

# Tap weights and signs; negative taps swap their outputs
set weights {1 2 5 6 9 9 9 9 6 5 2 1}
set signs {- + + - - + + - - + + -}
proc output {tap side} {
    global signs
    set positive [expr {[lindex $signs $tap] eq "+"}]
    if {$positive == ($side eq "a")} { return outp }
    return outn
}

# Unit tables of the active and lower rows, column: {bottom net} {top net}
for {set i 0} {$i < $columns} {incr i} {
    set net($i) {vss vss}
    set lower($i) {vss vss}
}

# Common centroid: side a of each outer tap on the left, side b at the mirrored column, so
# every tap is centred on the array and no drain net crosses it. Taps k and 11-k alternate
# from the ends inwards, smallest first, so each pair also lies close together.
set column 1
foreach tap {0 11 1 10 2 9 3 8 4 7} {
    set count [lindex $weights $tap]
    for {set j 0} {$j < $count} {incr j} {
        set i [expr {$column + $j}]
        set net($i) [list d${tap}a [output $tap a]]
        set net([expr {175 - $i}]) [list d${tap}b [output $tap b]]
    }
    set group($tap) [list $column [expr {$column + $count - 1}]]
    incr column $count
}

# Taps 5 and 6 interleaved about the centre for the trimmed pair; the right half swaps them
set i 70
foreach code {5a 6b 5a 6b 5a 6a 5b 6a 5b 6a 5b 6a 5b 6a 5b 6b 5a 6b} {
    set tap [string index $code 0]
    set side [string index $code 1]
    set swapped [expr {11 - $tap}]
    set net($i) [list d$tap$side [output $tap $side]]
    set net([expr {175 - $i}]) [list d$swapped$side [output $swapped $side]]
    incr i
}

# Print each tap's centroid, and each pair's, in columns from the array's centre
foreach tap {0 1 2 3 4 5 6 7 8 9 10 11} {
    set members {}
    for {set i 0} {$i < $columns} {incr i} {
        if {[regexp "^d${tap}\[ab\]\$" [lindex $net($i) 0]]} { lappend members $i }
    }
    set units($tap) [llength $members]
    set centroid($tap) [expr {double([tcl::mathop::+ {*}$members]) / $units($tap) - ($columns - 1) / 2.0}]
}
foreach tap {0 1 2 3 4 5} {
    set partner [expr {11 - $tap}]
    set pair [expr {($centroid($tap) * $units($tap) + $centroid($partner) * $units($partner)) / ($units($tap) + $units($partner))}]
    puts [format "cuasdac_core: taps %d and %d centroid offsets %+.2f and %+.2f columns, pair %+.2f" \
        $tap $partner $centroid($tap) $centroid($partner) $pair]
}

# Trim ladders beside tap 5, whose weight they trim, listed from the outer end for the
# active row and for the lower row below it. Each inner node is a strap between
# neighbouring heads or a join between the rows, since a long track there slows the
# ladder. No order within one row keeps every node adjacent, so the legs' outer units
# go into the lower row.
set ladderstart 56
set ladder {
    {rn t0} {n0 t0} {n0 n1} {l1 n1} {n2 n1} {n2 n3} {l3 n3}
    {n4 n3} {n4 n5} {l5 n5} {o1 n5} {o1 o2} {o3 o2} {o3 out}
}
set legs {
    {} {l0 n0} {l0 d0} {d1 l1} {l2 n2} {l2 d2} {d3 l3} {l4 n4} {l4 d4} {d5 l5}
}
proc trimnet {prefix node} {
    if {$node eq "out"} { return [expr {$prefix eq "tp" ? "outp" : "outn"}] }
    return ${prefix}_$node
}
foreach prefix {tp tn} {
    set c 0
    foreach pair $ladder leg $legs {
        set i [expr {$prefix eq "tp" ? $ladderstart + $c : 175 - $ladderstart - $c}]
        if {$pair ne ""} {
            set net($i) [lmap node $pair {trimnet $prefix $node}]
        }
        if {$leg ne ""} {
            set lower($i) [lmap node $leg {trimnet $prefix $node}]
        }
        incr c
    }
}

# Write the unit table, for runs with a resistance gradient across the array
set table [open $out/cuasdac_core.units w]
puts $table "# column x_um active_bottom active_top lower_bottom lower_top"
for {set i 0} {$i < $columns} {incr i} {
    puts $table [format "%d %.3f %s %s" $i [ux $i] [join $net($i)] [join $lower($i)]]
}
close $table

puts "cuasdac_core: resistor array"

# Dummy rows above and below, so every active unit has like neighbours; the lower one
# also holds the ladders' outer leg units
for {set i 0} {$i < $columns} {incr i} {
    foreach y [list $y_low $y_act $y_up] { place $unit [ux $i] $y }
}

# Dummies of the upper row shorted to vss at both ends
foreach y [list [expr {$y_up - 15.445}] [expr {$y_up + 13.4}]] {
    rect metal1 6.95 $y 595.05 [expr {$y + 2.045}]
}

# Straps between like heads of neighbouring units in the lower and active rows; the
# active row's taps rise and drop on their own
proc joinable {row name} { return [expr {$row eq "lower" || [regexp {^(t[pn]_|vss$)} $name]}] }
foreach row {lower net} yc [list $y_low $y_act] {
    foreach end {0 1} y [list [expr {$yc - 15.445}] [expr {$yc + 13.4}]] {
        for {set i 0} {$i < $columns} {incr i} {
            set name [lindex [set ${row}($i)] $end]
            if {![joinable $row $name]} continue
            set x [ux $i]
            if {$i == 0 && $name eq "vss"} { rect metal1 6.95 $y [expr {$x + 1.0}] [expr {$y + 2.045}] }
            if {$i == $columns - 1} {
                if {$name eq "vss"} { rect metal1 [expr {$x - 1.0}] $y 595.05 [expr {$y + 2.045}] }
                continue
            }
            if {[lindex [set ${row}([expr {$i + 1}])] $end] eq $name} {
                rect metal1 [expr {$x - 1.0}] $y [expr {$x + $pitch + 1.0}] [expr {$y + 2.045}]
            }
        }
    }
}

# Joins between the lower row's upper heads and the active row's lower heads
for {set i 0} {$i < $columns} {incr i} {
    if {[lindex $lower($i) 1] eq [lindex $net($i) 0]} {
        rect metal1 [expr {[ux $i] - 1.0}] [expr {$y_low + 15.4}] [expr {[ux $i] + 1.0}] [expr {$y_act - 15.4}]
    }
}

# Runs of vss heads cut off by the ladders: the lower row's reach the guard ring,
# directly below or through a metal 2 link at their middle, and the active row's
# upper heads reach their own lower heads
proc runs {row end} {
    global columns
    set list {}
    set first -1
    for {set i 0} {$i <= $columns} {incr i} {
        set here [expr {$i < $columns && [lindex [set ::${row}($i)] $end] eq "vss"}]
        if {$here && $first < 0} { set first $i }
        if {!$here && $first >= 0} {
            if {$first > 0 && $i < $columns} { lappend list $first [expr {$i - 1}] }
            set first -1
        }
    }
    return $list
}
foreach {from to} [runs lower 0] {
    set x [expr {([boundary $from] + [boundary [expr {$to + 1}]]) / 2.0}]
    rect metal1 [expr {$x - 1.0}] 65.3 [expr {$x + 1.0}] [expr {$y_low - 15.3}]
}
foreach {from to} [runs lower 1] {
    set x [expr {([boundary $from] + [boundary [expr {$to + 1}]]) / 2.0}]
    cut via1 [expr {$x - 0.2}] [expr {$y_low - 15.25}] [expr {$x + 0.2}] [expr {$y_low - 13.6}]
    rect metal2 [expr {$x - 0.2}] [expr {$y_low - 15.25}] [expr {$x + 0.2}] [expr {$y_low + 15.25}]
    cut via1 [expr {$x - 0.2}] [expr {$y_low + 13.6}] [expr {$x + 0.2}] [expr {$y_low + 15.25}]
}
foreach {from to} [runs net 1] {
    set x [ux [expr {$from < $columns / 2 ? $from : $to}]]
    cut via1 [expr {$x - 0.3}] [expr {$y_act - 15.25}] [expr {$x + 0.3}] [expr {$y_act - 13.6}]
    rect metal2 [expr {$x - 0.3}] [expr {$y_act - 15.25}] [expr {$x + 0.3}] [expr {$y_act + 15.25}]
    cut via1 [expr {$x - 0.3}] [expr {$y_act + 13.6}] [expr {$x + 0.3}] [expr {$y_act + 15.25}]
}

# Guard ring around the array, tied down to the substrate strip
tapstrip psd psc 7.0 64.95 595.0 65.45
tapstrip psd psc 7.0 173.1 595.0 173.6
tapstrip psd psc 7.0 64.95 7.5 173.6
tapstrip psd psc 594.5 64.95 595.0 173.6
rect metal1 6.95 11.15 7.55 65.0
rect metal1 594.45 11.15 595.05 65.0

# Drop from a unit's lower head to its channel row
proc drop {name x yc} {
    global reach verticals
    lassign [row $name] y1 y2
    cut via1 [expr {$x - 0.3}] [expr {$yc - 15.25}] [expr {$x + 0.3}] [expr {$yc - 13.6}]
    rect metal2 [expr {$x - 0.3}] [expr {$y1 + 0.05}] [expr {$x + 0.3}] [expr {$yc - 13.6}]
    cut via1 [expr {$x - 0.3}] [expr {$y1 + 0.2}] [expr {$x + 0.3}] [expr {$y2 - 0.2}]
    lappend reach($name) $x
    lappend verticals [list $name $x 0.3 [expr {$y1 + 0.05}] [expr {$yc - 13.6}]]
}

# Rise from a unit's upper head to its output strap, which lies over the active row
proc rise {name x} {
    global y_act strap
    lassign $strap($name) y1 y2
    cut via1 [expr {$x - 0.3}] [expr {$y_act + 13.6}] [expr {$x + 0.3}] [expr {$y_act + 15.25}]
    set low [expr {min($y_act + 13.6, $y2 - 5.5)}]
    rect metal2 [expr {$x - 0.3}] $low [expr {$x + 0.3}] [expr {$y_act + 15.25}]
    cut via2 [expr {$x - 0.25}] [expr {$low + 0.15}] [expr {$x + 0.25}] [expr {$low + 1.35}]
}

# Upper-head trim taps of the lower row run down between columns, on the centre side
proc through {name x} {
    global y_low reach width verticals
    set xb [expr {$x < $width / 2 ? $x + 1.665 : $x - 1.665}]
    lassign [row $name] y1 y2
    cut via1 [expr {$x - 0.3}] [expr {$y_low + 13.6}] [expr {$x + 0.3}] [expr {$y_low + 15.25}]
    rect metal2 [expr {min($x, $xb) - 0.3}] [expr {$y_low + 13.7}] [expr {max($x, $xb) + 0.3}] [expr {$y_low + 14.3}]
    rect metal2 [expr {$xb - 0.2}] [expr {$y1 + 0.05}] [expr {$xb + 0.2}] [expr {$y_low + 14.3}]
    cut via1 [expr {$xb - 0.2}] [expr {$y1 + 0.2}] [expr {$xb + 0.2}] [expr {$y2 - 0.2}]
    lappend reach($name) $xb
    lappend verticals [list $name $xb 0.2 [expr {$y1 + 0.05}] [expr {$y_low + 14.3}]]
}

# Head wiring of the taps and of the ladders' ends
for {set i 1} {$i < 175} {incr i} {
    set x [ux $i]
    lassign $net($i) below above
    if {[row $below] ne ""} { drop $below $x $y_act }
    if {[outputnet $above] ne ""} { rise [outputnet $above] $x }
    lassign $lower($i) below above
    if {[row $below] ne ""} { drop $below $x $y_low }
    if {[row $above] ne ""} { through $above $x }
}

# Ladder terminations reach the lower vrefn plane through a via 2 just above the MIM rows
for {set i 1} {$i < 175} {incr i} {
    if {![regexp {_rn$} [lindex $net($i) 0]]} continue
    set x [ux $i]
    set gap 108.55
    cut via1 [expr {$x - 0.3}] [expr {$y_act - 15.25}] [expr {$x + 0.3}] [expr {$y_act - 13.6}]
    rect metal2 [expr {$x - 0.3}] [expr {$y_act - 15.25}] [expr {$x + 0.3}] [expr {$gap + 0.3}]
    cut via2 [expr {$x - 0.25}] [expr {$gap - 0.25}] [expr {$x + 0.25}] [expr {$gap + 0.25}]
}

puts "cuasdac_core: drivers"

proc half {fingers} { return [expr {$fingers == 1 ? 0.365 : $fingers * 0.24 + 0.145}] }
proc footprint {fingers} { return [expr {1.7 + 2 * [half $fingers]}] }
proc lmin {list} { return [tcl::mathfunc::min {*}$list] }
proc lmax {list} { return [tcl::mathfunc::max {*}$list] }

# Source and drain stripes, drain first
proc stripes {xc fingers} {
    if {$fingers == 1} { return [list [expr {$xc - 0.22}] [expr {$xc + 0.22}]] }
    set list {}
    for {set j 0} {$j <= $fingers} {incr j} { lappend list [expr {$xc + ($j - $fingers / 2.0) * 0.48}] }
    return $list
}

# Gate contacts alternate between the two ends of the fingers
proc pads {xc fingers end} {
    if {$fingers == 1} { return [list $xc] }
    set list {}
    for {set f 1} {$f <= $fingers} {incr f} {
        if {($f % 2 == 1) == ($end eq "bottom")} { lappend list [expr {$xc + ($f - 0.5 - $fingers / 2.0) * 0.48}] }
    }
    return $list
}

# Driver in the local frame: gate strap at 0, fingers from 1.1, returns its pfet span
proc driver {name pfingers nfingers gatefrom gatebus {slack 1.0}} {
    global ynfet ypfet bus reach busreach verticals islands
    set xp [expr {1.1 + [half $pfingers]}]
    set xn [expr {1.1 + [half $nfingers]}]
    set pr [expr {1.1 + 2 * [half $pfingers]}]
    set nr [expr {1.1 + 2 * [half $nfingers]}]
    lplace [pcell $pfingers] $xp $ypfet
    lplace [ncell $nfingers] $xn $ynfet

    # Gate strap and the four rows of gate contacts
    lrect metal2 0 $gatefrom 0.5 [expr {$ypfet + 7.5}]
    if {$gatebus ne ""} {
        lcut via1 0.05 [expr {$bus($gatebus) - 0.17}] 0.45 [expr {$bus($gatebus) + 0.17}]
        lappend busreach($gatebus) [labs 0.25]
    }
    foreach {xc fingers y offset} [list $xn $nfingers $ynfet 3.275 $xp $pfingers $ypfet 7.32] {
        foreach end {bottom top} sign {-1 1} {
            set yc [expr {$y + $sign * $offset}]
            lrect metal1 0 [expr {$yc - 0.115}] [expr {[lmax [pads $xc $fingers $end]] + 0.145}] [expr {$yc + 0.115}]
            lcut via1 0.05 [expr {$yc - 0.2}] 0.45 [expr {$yc + 0.2}]
        }
    }

    # Nfet sources down to the vrefn rail, drains up to the pfet drains
    lrect metal2 1.1 7.3 $nr 15.5
    lcut via2 1.15 7.4 [expr {$nr - 0.05}] 10.4
    lrect metal2 1.1 16.1 $nr 29.3
    lrect metal2 1.1 25.5 $pr 29.3
    set j 0
    foreach xs [stripes $xn $nfingers] {
        if {$j % 2} {
            lcut via1 [expr {$xs - 0.13}] 13.1 [expr {$xs + 0.13}] 15.4
        } else {
            lcut via1 [expr {$xs - 0.13}] 16.2 [expr {$xs + 0.13}] 18.5
        }
        incr j
    }
    set drains {}
    set sources {}
    set j 0
    foreach xs [stripes $xp $pfingers] {
        if {$j % 2} {
            lappend sources $xs
        } else {
            lcut via1 [expr {$xs - 0.13}] 25.6 [expr {$xs + 0.13}] 29.2
            lappend drains $xs
        }
        incr j
    }

    # Drain straps on column boundaries, clear of the units' drops
    lassign [row $name] y1 y2
    set taken {}
    set chosen {}
    foreach xs $drains {
        set at [labs $xs]
        set m [expr {round(($at - [boundary 0]) / 3.33)}]
        if {abs($at - [boundary $m]) <= $slack && [lsearch $taken $m] < 0} {
            lappend taken $m
            lappend chosen $xs
        }
    }
    if {$chosen eq ""} { error "driver $name has no drain on a column boundary" }
    foreach xs $chosen {
        lrect metal2 [expr {$xs - 0.19}] 25.5 [expr {$xs + 0.19}] [expr {$y2 - 0.05}]
        lcut via1 [expr {$xs - 0.19}] [expr {$y1 + 0.2}] [expr {$xs + 0.19}] [expr {$y2 - 0.2}]
        lappend reach($name) [labs $xs]
        lappend verticals [list $name [labs $xs] 0.19 25.5 [expr {$y2 - 0.05}]]
    }

    # Pfet sources up to the vrefp rail in segments between the straps
    set edges [list -100.0 {*}[lsort -real $chosen] 100.0]
    set pieces {}
    foreach left [lrange $edges 0 end-1] right [lrange $edges 1 end] {
        set a [expr {max($left + 0.35, 1.1)}]
        set b [expr {min($right - 0.35, $pr)}]
        set inner {}
        foreach xs $drains { if {$xs > $a && $xs < $b} { lappend inner $xs } }
        foreach xs $inner next [concat [lrange $inner 1 end] [list [expr {$b + 0.15}]]] {
            if {$next - 0.15 - $a > 2.9} {
                lappend pieces $a [expr {$xs - 0.15}]
                set a [expr {$xs + 0.15}]
            }
        }
        lappend pieces $a $b
    }

    # Segments stay under 3 um wide, so the narrow-metal spacing holds next to the straps
    foreach {a b} $pieces {
        set inside {}
        foreach xs $sources { if {$xs > $a && $xs < $b} { lappend inside $xs } }
        if {$inside eq ""} { continue }
        lappend islands [lsort -real [list [labs $a] [labs $b]]]
        lrect metal2 $a 29.9 $b 43.4
        foreach xs $inside { lcut via1 [expr {$xs - 0.13}] 30.0 [expr {$xs + 0.13}] 39.2 }
        lcut via1 [expr {$a + 0.05}] 40.2 [expr {$b - 0.05}] 40.6
        lcut via2 [expr {$a + 0.05}] 42.55 [expr {$b - 0.05}] 43.25
    }
    return [list [labs 1.1] [labs $pr]]
}

# Tap drivers under their own units, packed from the left where a group is narrower than
# its driver; side b is the mirror image of side a
set x 8.0
foreach tap {0 11 1 10 2 9 3 8 4 7} {
    lassign $group($tap) i1 i2
    set centre [expr {([boundary $i1] + [boundary [expr {$i2 + 1}]]) / 2.0}]
    set pfingers [expr {4 * [lindex $weights $tap]}]
    set size [footprint $pfingers]
    set x [expr {max($centre - $size / 2.0, $x)}]
    foreach mirror {0 1} side {a b} well {left right} {
        set origin $x
        set dir 1
        lappend wells($well) {*}[driver d$tap$side $pfingers [expr {$pfingers / 2}] 0.0 ""]
        pin g$tap$side metal2 $x 0.0 [expr {$x + 0.5}] 0.3
    }
    set x [expr {$x + $size}]
}
set mirror 0

# Centre pair drivers in halves on both sides of the centre, so each track is fed from both
# ends; the halves stand apart to leave room for the gate line copies between them
set size [footprint 18]
set centre [expr {([boundary 70] + [boundary 88]) / 2.0 - 1.6}]
foreach mirror {0 1} well {centre_left centre_right} {
    set x [expr {$centre - 2 * $size}]
    foreach code {5a 5b 6a 6b} {
        set tap [string index $code 0]
        set side [string index $code 1]
        if {$mirror} { set tap [expr {11 - $tap}] }
        set origin $x
        set dir 1
        set from [expr {$mirror ? $bus(g$tap$side) - 0.17 : 0.0}]
        lappend wells($well) {*}[driver d$tap$side 18 9 $from g$tap$side]
        if {!$mirror} { pin g$tap$side metal2 $x 0.0 [expr {$x + 0.5}] 0.3 }
        set x [expr {$x + $size}]
    }
}
set mirror 0

# Pfet wells on vrefp with their taps
foreach well {left centre_left centre_right right} {
    set a [lmin $wells($well)]
    set b [lmax $wells($well)]
    rect nwell [expr {$a - 0.6}] 23.3 [expr {$b + 0.6}] 40.95
    tapstrip nsd nsc $a 40.15 $b 40.65
    tapstrip nsd nsc $a 23.6 $b 24.1
}

puts "cuasdac_core: trim bits"

# Logic columns, each x, nfet width, pfet width, gate, nfet drain and source, pfet drain and source
set logic {
    3.75 2.7 4.6 selb gate vss gate vdd
    4.85 0.5 1.0 sel selb vss selb vdd
    5.95 0.42 0.84 code codeb vss codeb vdd
    7.05 0.42 0.84 codeb other sel same sel
    8.15 0.42 0.84 code same sel other sel
}
set nline [dict create codeb 12.75 same 13.31 sel 13.87 other 14.43 selb 14.99 gate 15.55]
set pline [dict create gate 26.75 selb 27.31 sel 27.87 same 28.43 other 28.99 codeb 29.55]
set gline [dict create selb 19.5 sel 20.06 codeb 20.62 code 21.18]
# Static verticals lie between the switching ones
set vertical [dict create sel 9.3 code 9.8 selb 10.3 codeb 10.8 same 11.3 vdd 11.8 other 12.3]

proc ltap {diffusion contact x1 y1 x2 y2} {
    set a [lx $x1]
    set b [lx $x2]
    tapstrip $diffusion $contact [lmin [list $a $b]] $y1 [lmax [list $a $b]] $y2
}

# Logic columns in a vdd well of their own. Channel lines on metal 2 join the columns, a
# metal 1 vertical joins the lines of a net, and the nets in down reach their bus lines.
# The net gate runs to the bit driver's gate strap instead.
proc logic {columns nline pline gline vertical down well {pinned ""} {pinname ""}} {
    global bus busreach
    lassign $well w1 w2
    lrect nwell $w1 21.0 $w2 31.0
    ltap nsd nsc [expr {$w1 + 0.25}] 30.3 [expr {$w2 - 0.3}] 30.8
    lrect metal1 [expr {$w2 - 0.3}] 30.25 [expr {[dict get $vertical vdd] + 0.13}] 30.85
    set join [dict create]
    foreach {xc wn wp gate nd ns pd ps} $columns {
        lplace [logiccell nfet $wn topc] $xc [expr {16.4 + $wn / 2.0 + 0.155}]
        lplace [logiccell pfet $wp botc] $xc [expr {26.0 - $wp / 2.0 - 0.18}]
        foreach stripe [list [expr {$xc - 0.22}] [expr {$xc + 0.22}]] n [list $nd $ns] p [list $pd $ps] {
            if {$n eq "vss"} {
                lrect metal1 [expr {$stripe - 0.115}] 11.8 [expr {$stripe + 0.115}] 16.4
            } else {
                set y [dict get $nline $n]
                lrect metal1 [expr {$stripe - 0.115}] [expr {$y - 0.16}] [expr {$stripe + 0.115}] 16.4
                lcut via1 [expr {$stripe - 0.13}] [expr {$y - 0.16}] [expr {$stripe + 0.13}] [expr {$y + 0.16}]
                dict lappend join n,$n $stripe
            }
            if {$p eq "vdd"} {
                lrect metal1 [expr {$stripe - 0.115}] 26.0 [expr {$stripe + 0.115}] 30.3
            } else {
                set y [dict get $pline $p]
                lrect metal1 [expr {$stripe - 0.115}] 26.0 [expr {$stripe + 0.115}] [expr {$y + 0.16}]
                lcut via1 [expr {$stripe - 0.13}] [expr {$y - 0.16}] [expr {$stripe + 0.13}] [expr {$y + 0.16}]
                dict lappend join p,$p $stripe
            }
        }
        set y [dict get $gline $gate]
        lrect metal1 [expr {$xc - 0.13}] [expr {16.4 + $wn + 0.16}] [expr {$xc + 0.13}] [expr {26.0 - $wp - 0.205}]
        lcut via1 [expr {$xc - 0.13}] [expr {$y - 0.16}] [expr {$xc + 0.13}] [expr {$y + 0.16}]
        dict lappend join g,$gate $xc
    }

    # Channel lines run to their vertical, or to the driver's gate strap
    set spans [dict create]
    dict for {key xs} $join {
        lassign [split $key ,] channel name
        set y [dict get [dict get [dict create n $nline p $pline g $gline] $channel] $name]
        if {$name eq "gate"} {
            lrect metal2 2.15 [expr {$y - 0.14}] [expr {[lmax $xs] + 0.13}] [expr {$y + 0.14}]
            continue
        }
        set v [dict get $vertical $name]
        lrect metal2 [expr {[lmin $xs] - 0.13}] [expr {$y - 0.14}] [expr {$v + 0.13}] [expr {$y + 0.14}]
        lcut via1 [expr {$v - 0.13}] [expr {$y - 0.16}] [expr {$v + 0.13}] [expr {$y + 0.16}]
        dict lappend spans $name $y
    }

    # Verticals, and the inputs and supply down to their bus lines
    dict lappend spans vdd 30.55
    dict for {name ys} $spans {
        set v [dict get $vertical $name]
        if {[dict exists $down $name]} { lappend ys 12.16 }
        lrect metal1 [expr {$v - 0.13}] [expr {[lmin $ys] - 0.16}] [expr {$v + 0.13}] [expr {[lmax $ys] + 0.16}]
    }
    dict for {name line} $down {
        set v [dict get $vertical $name]
        set y $bus($line)
        set bottom [expr {$name eq $pinned ? 0.0 : $y - 0.17}]
        lcut via1 [expr {$v - 0.13}] 12.0 [expr {$v + 0.13}] 12.32
        lrect metal2 [expr {$v - 0.13}] $bottom [expr {$v + 0.13}] 12.32
        lcut via1 [expr {$v - 0.13}] [expr {$y - 0.17}] [expr {$v + 0.13}] [expr {$y + 0.17}]
        lappend busreach($line) [labs $v]
        if {$name eq $pinned} { pin $pinname metal2 [lx [expr {$v - 0.13}]] 0.0 [lx [expr {$v + 0.13}]] 0.3 }
    }
}

# One trim bit: its driver beside the mux and buffer logic; inputs drop to the bus lines
proc bitcell {prefix bit same other pin} {
    global origin dir logic nline pline gline vertical
    set cell $origin

    # Bit driver with its gate strap towards the logic
    set origin [lx 2.65]
    set dir [expr {-$dir}]
    driver ${prefix}_d$bit 4 1 12.3 "" 0.3
    set dir [expr {-$dir}]
    set origin $cell
    set edge [expr {1.55 - 2 * [half 4]}]
    lrect nwell [expr {$edge - 0.18}] 23.3 1.73 40.95
    ltap nsd nsc $edge 40.15 1.55 40.65
    ltap nsd nsc $edge 23.6 1.55 24.1

    # Mux, select inverter and buffer in a vdd well of their own
    set down [dict create code trim$bit same $same other $other vdd vdd]
    logic $logic $nline $pline $gline $vertical $down {3.05 8.9} [expr {$pin ? "code" : ""}] trim$bit
}


# Six bit cells under each ladder, ending next to the centre drivers to keep the t5a
# and t5b lines short. Each driver's drain strap must lie within 0.3 um of a column
# boundary, where it merges with any through of its own net instead of leaving a
# metal 2 notch beside it.
foreach mirror {0 1} prefix {tp tn} same {t5a t5b} other {t5b t5a} {
    for {set bit 0} {$bit < 6} {incr bit} {
        set base [expr {[boundary 47] + 1.6 + 13.73 * $bit}]
        foreach shift {0 0.1 -0.1 0.2 -0.2 0.3 -0.3 0.4 -0.4} {
            set fits 0
            foreach xs {-0.515 0.445 1.405} {
                set at [expr {$base + $shift + $xs}]
                set m [expr {round(($at - [boundary 0]) / 3.33)}]
                if {abs($at - [boundary $m]) <= 0.3} { set fits 1 }
            }
            if {$fits} break
        }
        set origin [expr {$base + $shift}]
        set dir 1
        bitcell $prefix $bit $same $other [expr {!$mirror}]
    }
}
set mirror 0

# Copies of tap 5's gate lines for the trim, and the same load on tap 6's gate lines as
# the mirror image, between the halves of the centre drivers
# The output stages' gate lines lie lowest, within their short gate strips
set copycolumns {
    3.75 2.7 4.6 mida outa vss outa vdd
    4.85 1.0 2.0 ina mida vss mida vdd
    5.95 1.0 2.0 inb midb vss midb vdd
    7.05 2.7 4.6 midb outb vss outb vdd
}
set copyn [dict create outa 12.75 mida 13.31 midb 13.87 outb 14.43]
set copyp [dict create outa 26.75 mida 27.31 midb 27.87 outb 28.43]
set copyg [dict create mida 19.5 midb 20.06 ina 20.62 inb 21.18]
set copyv [dict create ina 8.3 mida 8.8 outa 9.3 vdd 9.8 outb 10.3 midb 10.8 inb 11.3]
foreach mirror {0 1} tap {5 6} {
    set origin 289.4
    set dir 1
    set down [dict create ina g${tap}a inb g${tap}b vdd vdd]
    if {$tap == 5} { dict set down outa t5a; dict set down outb t5b }
    logic $copycolumns $copyn $copyp $copyg $copyv $down {3.05 7.9}
}
set mirror 0
set origin 0.0
set dir 1

puts "cuasdac_core: channel, lanes and bus lines"

# Vertical metal 2 of different nets must not meet where channel tracks cross
foreach a $verticals {
    foreach b $verticals {
        lassign $a name1 x1 half1 low1 high1
        lassign $b name2 x2 half2 low2 high2
        if {$name1 ne $name2 && abs($x1 - $x2) < $half1 + $half2 + 0.3 && $low1 < $high2 && $low2 < $high1} {
            error "metal 2 of $name1 and $name2 meet near x = $x1"
        }
    }
}

# Channel tracks, each as long as its drops and straps need
foreach name [array names reach] {
    lassign [row $name] y1 y2
    rect metal1 [expr {[lmin $reach($name)] - 0.35}] $y1 [expr {[lmax $reach($name)] + 0.35}] $y2
}

# Output straps on metal 3 and 4 across the array, outp below outn
foreach name {outp outn} {
    lassign $strap($name) y1 y2
    foreach layer {metal3 metal4} { rect $layer 8.0 $y1 594.0 $y2 }
    cut via3 8.5 [expr {$y1 + 0.5}] 593.5 [expr {$y1 + 1.5}]
    cut via3 8.5 [expr {$y2 - 1.5}] 593.5 [expr {$y2 - 0.5}]
}

# Outputs leave at the top where the centre MIM column is left out. outn rises on metal 3
# and 4, and outp crosses the outn strap on metal 5.
set exit(outn) {301.7 318.2}
set exit(outp) {283.7 299.3}
lassign $exit(outn) a b
foreach layer {metal3 metal4} { rect $layer $a [lindex $strap(outn) 0] $b $top }
cut via3 [expr {$a + 0.5}] 141.0 [expr {$b - 0.5}] 235.5
lassign $exit(outp) a b
rect metal5 $a 108.9 $b $top
cut via4 [expr {$a + 0.5}] 111.4 [expr {$b - 0.5}] 123.3
foreach layer {metal3 metal4} { rect $layer [expr {$a - 0.4}] 139.8 $b $top }
cut via3 [expr {$a + 0.5}] 141.0 [expr {$b - 0.5}] 235.5
cut via4 [expr {$a + 0.5}] 141.0 [expr {$b - 0.5}] 235.5
pin outp metal5 $a [expr {$top - 0.3}] $b $top
pin outn metal4 [lindex $exit(outn) 0] [expr {$top - 0.3}] [lindex $exit(outn) 1] $top

# Bus lines below the rail, where the pins reach them
foreach name $busnames {
    set a [expr {$name eq "vdd" ? 0.3 : [lmin $busreach($name)] - 0.3}]
    set b [expr {[lmax $busreach($name)] + 0.3}]
    rect metal1 $a [expr {$bus($name) - 0.15}] $b [expr {$bus($name) + 0.15}]
}
pin vdd metal1 0.4 [expr {$bus(vdd) - 0.1}] 1.4 [expr {$bus(vdd) + 0.1}]

# Substrate strip right under the nfets
tapstrip psd psc 0.3 11.25 601.7 11.75
pin vss metal1 0.4 11.3 1.4 11.7

puts "cuasdac_core: rails and decoupling"

# vrefn on metal 3 from the nfet sources up to the output straps. The pfet sources pass
# through it on islands that keep 1.2 um to the MIM bottom plates.
rect metal3 0.3 7.2 601.7 110.45
set merged {}
foreach island [lsort -real -index 0 $islands] {
    lassign $island a b
    if {[llength $merged] && $a - [lindex $merged end] < 1.2} {
        lset merged end [expr {max($b, [lindex $merged end])}]
    } else {
        lappend merged $a $b
    }
}
foreach {a b} $merged {
    box values [grid [expr {$a - 0.45}]]um 41.95um [grid [expr {$b + 0.45}]]um 44.75um
    erase metal3
    rect metal3 $a 42.4 $b 44.3
    cut via3 [expr {$a + 0.05}] 43.45 [expr {$b - 0.05}] 44.15
}

# vrefp on metal 4 and 5 over the drivers, where no MIM row is placed
rect metal4 0.3 7.4 601.7 45.16
rect metal5 0.3 7.4 601.7 41.2
cut via4 0.8 8.0 601.2 40.6

# vrefn plane above the output straps, cut by the centre exits
rect metal3 0.3 140.0 282.82 [expr {$top - 0.5}]
rect metal3 321.3 140.0 601.7 [expr {$top - 0.5}]
pin vrefn metal3 300.0 7.5 302.0 8.5
pin vrefp metal4 300.0 43.4 302.0 44.1

# Stacked MIM over the array, clear of the rails over the drivers
set pitchx 35.4
proc capx {k} { global pitchx; return [expr {19.09 + $pitchx * $k}] }
for {set k 0} {$k < 17} {incr k} {
    if {$k == 8} continue
    set x [capx $k]
    foreach y $rows {
        place $cap1 $x $y
        place $cap2 [expr {$x - 1.76}] $y
    }

    # Plates of a column joined: vrefp on metal 4, vrefn and the upper contacts on metal 5.
    # Above the output straps vrefp reaches the upper plates through the metal 5 strips.
    rect metal4 [expr {$x - 18.505}] 41.54 [expr {$x + 14.985}] 107.6
    rect metal4 [expr {$x - 18.505}] 139.8 [expr {$x + 14.985}] [expr {$top - 3.1}]
    rect metal5 [expr {$x - 18.025}] 42.8 [expr {$x + 11.815}] [expr {$top - 0.5}]
    rect metal5 [expr {$x + 13.495}] 41.0 [expr {$x + 15.095}] [expr {$top - 3.095}]

    # vrefn planes reach the upper vrefn plates through metal 4 pads
    foreach y [list 108.6 [expr {$top - 2.1}]] {
        rect metal4 [expr {$x - 16.0}] $y [expr {$x + 9.5}] [expr {$y + 1.6}]
        cut via3 [expr {$x - 15.8}] [expr {$y + 0.15}] [expr {$x - 4.0}] [expr {$y + 1.45}]
        cut via4 [expr {$x - 3.0}] [expr {$y + 0.2}] [expr {$x + 9.3}] [expr {$y + 1.4}]
    }
}

puts "cuasdac_core: contacts and output"
foreach item $cuts {
    lassign $item layer a y1 b y2
    box values [grid $a]um [grid $y1]um [grid $b]um [grid $y2]um
    paint $layer
}
box values 0 0 [grid $width]um [grid $top]um
property FIXED_BBOX "0 0 [expr {round($width * 200)}] [expr {round($top * 200)}]"
select top cell
gds write $out/cuasdac_core.gds
puts "cuasdac_core: wrote $out/cuasdac_core.gds"
quit -noprompt
