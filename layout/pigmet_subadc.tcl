# Pigmet sub-ADC layout

set root [file normalize [file join [file dirname [info script]] ..]]
set out $root/build/layout
file mkdir $out
cd $out
foreach stale [glob -nocomplain *.mag *.gds] {file delete $stale}
puts "layout: drawing pigmet_subadc in $out"

# Coordinates are in um. The generators refine Magic's internal grid as they go, so
# every coordinate is passed with its unit.
proc um {value} {format %.3fum $value}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}

# horizontal and vertical wires by centre line
proc hw {layer y x1 x2 {w 0.23}} {rect $layer $x1 [expr {$y-$w/2}] $x2 [expr {$y+$w/2}]}
proc vw {layer x y1 y2 {w 0.23}} {rect $layer [expr {$x-$w/2}] $y1 [expr {$x+$w/2}] $y2}

proc square {layer x y size} {
    set h [expr {$size/2.0}]
    rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}

# Via1 to via3 with their metal pads, drawn at Magic's contact sizes
proc via1 {x y} {square via1 $x $y 0.26; square metal1 $x $y 0.36; square metal2 $x $y 0.36}
proc via2 {x y} {square via2 $x $y 0.28; square metal2 $x $y 0.38; square metal3 $x $y 0.40}
proc via3 {x y} {square via3 $x $y 0.32; square metal3 $x $y 0.42; square metal4 $x $y 0.42}

# Poly contact pad for a gate, up to metal1
proc gpad {x y} {
    square poly $x $y 0.37
    square polycont $x $y 0.17
    square locali $x $y 0.33
    square viali $x $y 0.17
    square metal1 $x $y 0.33
}

# Device sizes from the schematic, at scale and pair 1
proc read_sizes {path} {
    global sizes
    set handle [open $path]
    set cell ""
    foreach line [split [read $handle] "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt"} {set cell [lindex $words 1]; continue}
        if {![string match X* [lindex $words 0]]} continue
        set w ""
        set l ""
        foreach word $words {
            if {[regexp {^([wl])=\{?([^\}]*)\}?$} $word -> key value]} {
                set $key [expr [string map {scale 1 pair 1} $value]]
            }
        }
        if {$w ne ""} {set sizes($cell.[lindex $words 0]) [list $w $l]}
    }
    close $handle
}
read_sizes $root/cells/pigmet_subadc.spice
proc w {cell device} {global sizes; lindex $sizes(pigmet_subadc_$cell.$device) 0}
proc l {cell device} {global sizes; lindex $sizes(pigmet_subadc_$cell.$device) 1}

# Kit generators
# A device cell is drawn once per model and size, with no gate contact, so its channel
# is centred on the cell's origin.
set drawn {}
proc device {model args} {
    global drawn current
    set name [string map {. p sky130_fd_pr__ {}} "${model}_[join $args _]"]
    if {[lsearch -exact $drawn $name] >= 0} {return $name}
    load $name
    box values 0 0 0 0
    if {[string match *fet* $model]} {
        lassign $args w l
        set parameters [list w $w l $l nf 1 m 1 guard 0 topc 0 botc 0]
    } elseif {[string match *res_high_po* $model]} {
        lassign $args w l
        set parameters [list w $w l $l nx 1 m 1 guard 0]
    } else {
        lassign $args w l
        set parameters [list w $w l $l nx 1 ny 1]
    }
    sky130::${model}_draw [dict merge [sky130::${model}_defaults] $parameters]
    save $name
    load $current
    lappend drawn $name
    return $name
}

proc place {cell x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0 parent [um $x] [um $y]
}

proc fet {model w l x y} {place [device $model $w $l] $x $y}
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set lvt sky130_fd_pr__nfet_01v8_lvt

# Source and drain strips sit L/2 + 0.145 um either side of the gate.
proc sd {x l side} {expr {$x + $side * ($l / 2.0 + 0.145)}}

proc cell_begin {name} {
    global current
    set current $name
    load $name
    select top cell
    puts "layout: drawing $name"
}
proc cell_end {name} {save $name}

# ---------------------------------------------------------------------------
# Gate row
# Every gate is a row of columns, an NMOS under a PMOS on one poly gate, between a
# VSS rail with its substrate taps and a VDD rail with its well taps. Inside a gate
# all wiring is metal1. Pins are via1 pads that the level above reaches in metal2.

set rowH 6.0
set yN 0.9
set yP 5.15
set yPad 2.85
set yOut 3.35

proc rails {width} {
    global rowH
    set x1 0.2
    set x2 [expr {$width-0.2}]
    rect metal1 0 0 $width 0.4
    rect psd $x1 0.06 $x2 0.34
    rect psc [expr {$x1+0.15}] 0.115 [expr {$x2-0.15}] 0.285
    rect locali $x1 0.1 $x2 0.3
    rect viali [expr {$x1+0.15}] 0.115 [expr {$x2-0.15}] 0.285
    rect metal1 0 [expr {$rowH-0.4}] $width $rowH
    rect nwell 0 3.55 $width [expr {$rowH+0.25}]
    rect nsd $x1 [expr {$rowH-0.34}] $x2 [expr {$rowH-0.06}]
    rect nsc [expr {$x1+0.15}] [expr {$rowH-0.285}] [expr {$x2-0.15}] [expr {$rowH-0.115}]
    rect locali $x1 [expr {$rowH-0.3}] $x2 [expr {$rowH-0.1}]
    rect viali [expr {$x1+0.15}] [expr {$rowH-0.285}] [expr {$x2-0.15}] [expr {$rowH-0.115}]
}

# one column: NMOS and PMOS on a common gate, contacted in the gap on side -1 or +1
proc column {x wn ln wp lp side} {
    global nfet pfet yN yP yPad
    fet $nfet $wn $ln $x [expr {$yN + $wn/2.0}]
    fet $pfet $wp $lp $x [expr {$yP - $wp/2.0}]
    rect poly [expr {$x-$ln/2}] [expr {$yN+$wn}] [expr {$x+$ln/2}] [expr {$yP-$wp}]
    set xp [expr {$x + $side*0.5}]
    rect poly $x [expr {$yPad-0.13}] $xp [expr {$yPad+0.13}]
    gpad $xp $yPad
    return $xp
}

# strip hookups: N strips down to VSS, P strips up to VDD, bridges between neighbours
proc nvss {x} {global yN; vw metal1 $x 0.2 [expr {$yN+0.2}]}
proc pvdd {x} {global yP rowH; vw metal1 $x [expr {$yP-0.2}] [expr {$rowH-0.2}]}
proc nbridge {x1 x2 wn} {global yN; hw metal1 [expr {$yN+$wn/2.0}] $x1 $x2 0.24}
proc pbridge {x1 x2 wp} {global yP; hw metal1 [expr {$yP-$wp/2.0}] $x1 $x2 0.24}
proc nup {x} {global yN yOut; vw metal1 $x [expr {$yN+0.2}] [expr {$yOut+0.115}]}
proc pdown {x} {global yP yOut; vw metal1 $x [expr {$yOut-0.115}] [expr {$yP-0.2}]}
proc out {x1 x2} {global yOut; hw metal1 $yOut $x1 $x2}

# Inverter: A, Y
proc draw_inv {name wn ln wp lp} {
    global yPad yOut pin
    cell_begin $name
    set x [expr {0.9 + max($lp,$ln)/2 - 0.075}]
    set width [expr {2*$x}]
    rails $width
    set a [column $x $wn $ln $wp $lp -1]
    nvss [sd $x $ln -1]
    pvdd [sd $x $lp -1]
    set yx [sd $x $ln 1]
    set px [sd $x $lp 1]
    nup $yx
    pdown $px
    out $yx $px
    via1 $a $yPad
    via1 $yx $yOut
    cell_end $name
    set pin($name) [dict create A [list $a $yPad] Y [list $yx $yOut] width $width]
}

# NAND2: A, B, Y with the series pull-down; B sits next to VSS
proc draw_nand {name wn wp} {
    global yPad yOut pin
    cell_begin $name
    set x1 0.9
    set x2 2.4
    set width 3.3
    rails $width
    set b [column $x1 $wn 0.15 $wp 0.15 -1]
    set a [column $x2 $wn 0.15 $wp 0.15 -1]
    nvss [sd $x1 0.15 -1]
    nbridge [sd $x1 0.15 1] [sd $x2 0.15 -1] $wn
    pvdd [sd $x1 0.15 -1]
    pvdd [sd $x2 0.15 1]
    pbridge [sd $x1 0.15 1] [sd $x2 0.15 -1] $wp
    set mid [expr {($x1+$x2)/2}]
    nup [sd $x2 0.15 1]
    out $mid [sd $x2 0.15 1]
    pdown $mid
    via1 $a $yPad
    via1 $b $yPad
    set yx [expr {[sd $x2 0.15 1] + 0.05}]
    via1 $yx $yOut
    cell_end $name
    set pin($name) [dict create A [list $a $yPad] B [list $b $yPad] Y [list $yx $yOut] width $width]
}

# NOR2: A, B, Y with the series pull-up; A sits next to VDD
proc draw_nor {name wn wp} {
    global yPad yOut pin
    cell_begin $name
    set x1 0.9
    set x2 2.4
    set width 3.6
    rails $width
    set a [column $x1 $wn 0.15 $wp 0.15 -1]
    set b [column $x2 $wn 0.15 $wp 0.15 1]
    nvss [sd $x1 0.15 -1]
    nvss [sd $x2 0.15 1]
    nbridge [sd $x1 0.15 1] [sd $x2 0.15 -1] $wn
    pvdd [sd $x1 0.15 -1]
    pbridge [sd $x1 0.15 1] [sd $x2 0.15 -1] $wp
    set mid [expr {($x1+$x2)/2}]
    nup $mid
    out $mid [sd $x2 0.15 1]
    pdown [sd $x2 0.15 1]
    via1 $a $yPad
    via1 $b $yPad
    via1 $mid $yOut
    cell_end $name
    set pin($name) [dict create A [list $a $yPad] B [list $b $yPad] Y [list $mid $yOut] width $width]
}

# OAI21 of the ready detector: XN = not((AI or BI) and NB)
# The shared source node OS runs under the NMOS row.
proc draw_oai {name} {
    global yPad yOut yN pin
    cell_begin $name
    set x1 0.9
    set x2 2.4
    set x3 3.9
    set width 5.1
    rails $width
    set wn3 [w xnor XNO3]
    set wn [w xnor XNO1]
    set wp1 [w xnor XPO1]
    set wp3 [w xnor XPO3]
    set nb [column $x1 $wn3 0.15 $wp3 0.15 -1]
    set ai [column $x2 $wn 0.15 $wp1 0.15 -1]
    set bi [column $x3 $wn 0.15 $wp1 0.15 1]
    nvss [sd $x1 0.15 -1]
    nbridge [sd $x1 0.15 1] [sd $x2 0.15 -1] [expr {min($wn,$wn3)}]
    nbridge [sd $x2 0.15 1] [sd $x3 0.15 -1] $wn
    set os1 [expr {($x1+$x2)/2}]
    vw metal1 $os1 0.55 [expr {$yN+min($wn,$wn3)/2}]
    vw metal1 [sd $x3 0.15 1] 0.55 [expr {$yN+0.2}]
    hw metal1 0.65 [expr {$os1-0.115}] [expr {[sd $x3 0.15 1]+0.115}] 0.2
    pvdd [sd $x1 0.15 -1]
    pvdd [sd $x3 0.15 1]
    pbridge [sd $x1 0.15 1] [sd $x2 0.15 -1] [expr {min($wp1,$wp3)}]
    pbridge [sd $x2 0.15 1] [sd $x3 0.15 -1] $wp1
    set xn [expr {($x2+$x3)/2}]
    nup $xn
    out $os1 $xn
    pdown $os1
    foreach x [list $nb $ai $bi] {via1 $x $yPad}
    via1 $xn $yOut
    cell_end $name
    set pin($name) [dict create NB [list $nb $yPad] AI [list $ai $yPad] BI [list $bi $yPad] \
        Y [list $xn $yOut] width $width]
}

draw_inv pm_inv [w inv XN] [l inv XN] [w inv XP] [l inv XP]
draw_inv pm_xnor_skew [w xnor XNA] [l xnor XNA] [w xnor XPA] [l xnor XPA]
draw_inv pm_xnor_out [w xnor XNY] [l xnor XNY] [w xnor XPY] [l xnor XPY]
draw_nand pm_nand [w nand XNA] [w nand XPA]
draw_nand pm_xnor_nand [w xnor XNN1] [w xnor XPN1]
draw_nor pm_nor [w nor XNA] [w nor XPA]
draw_oai pm_xnor_oai
