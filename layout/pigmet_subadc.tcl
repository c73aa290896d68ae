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
    set stack {}
    foreach line [split [read $handle] "\n"] {
        set words [regexp -all -inline {\S+} $line]
        set key [string tolower [lindex $words 0]]
        if {$key eq ".subckt"} {lappend stack [lindex $words 1]; continue}
        if {$key eq ".ends"} {set stack [lrange $stack 0 end-1]; continue}
        set cell [lindex $stack end]
        if {![string match X* [lindex $words 0]]} continue
        set w ""
        set l ""
        foreach word $words {
            if {[regexp {^([wl])=\{?([^\}]*)\}?$} $word -> key value]} {
                set $key [expr double([string map {scale 1 pair 1} $value])]
            }
        }
        if {$w ne ""} {set sizes($cell.[lindex $words 0]) [list $w $l]}
    }
    close $handle
}
read_sizes $root/cells/pigmet_subadc.spice
proc size {cell device} {
    global sizes
    set subckt [string trimright pigmet_subadc_$cell _]
    return $sizes($subckt.$device)
}
proc w {cell device} {lindex [size $cell $device] 0}
proc l {cell device} {lindex [size $cell $device] 1}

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
    lassign $args w l
    if {[string match *fet* $model]} {
        set parameters [list w $w l $l nf 1 m 1 guard 0 topc 0 botc 0]
    } elseif {[string match *res_high_po* $model]} {
        set parameters [list w $w l $l nx 1 m 1 guard 0]
    } else {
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
    hw metal1 $yOut $yx $px 0.36
    via1 $a $yPad
    via1 $yx $yOut
    cell_end $name
    set pin($name) [dict create A [list $a $yPad] Y [list $yx $yOut] width $width]
}

# Skewed inverter of the ready detector: A, Y
# The wide NMOS is split into parallel fingers of at most 1.5 um, each its own device, joined
# by a poly bar and a metal1 bar above them. The long PMOS sits over the middle finger.
proc draw_skew {name wn wp lp} {
    global nfet pfet yN yP yPad yOut rowH pin
    cell_begin $name
    set fingers [expr {int(ceil($wn/1.5 - 1e-9))}]
    set wf [expr {$wn/$fingers}]
    set top [expr {$yN+$wf}]
    set last [expr {0.9 + ($fingers-1)*1.0}]
    set mid [expr {0.9 + ($fingers-1)*0.5}]
    set width [expr {$last + 0.6}]
    rails $width
    for {set k 0} {$k < $fingers} {incr k} {
        set c [expr {0.9 + $k*1.0}]
        fet $nfet $wf 0.15 $c [expr {$yN+$wf/2}]
        nvss [sd $c 0.15 -1]
        vw metal1 [sd $c 0.15 1] [expr {$top-0.2}] [expr {$top+0.43}]
    }
    fet $pfet $wp $lp $mid [expr {$yP-$wp/2}]

    # gates: poly bar over the fingers, pad on the left, strip up to the PMOS
    rect poly 0.825 [expr {$top+0.13}] [expr {$last+0.075}] [expr {$yPad+0.13}]
    rect poly 0.4 [expr {$yPad-0.13}] 0.9 [expr {$yPad+0.13}]
    gpad 0.4 $yPad
    rect poly [expr {$mid-0.075}] $yPad [expr {$mid+0.075}] [expr {$yP-$wp}]

    # output: metal1 bar over the fingers' drains, up to the PMOS drain
    set y [sd $mid $lp 1]
    hw metal1 [expr {$top+0.315}] [sd 0.9 0.15 1] [sd $last 0.15 1] 0.23
    vw metal1 $y [expr {$top+0.2}] [expr {$yP-$wp+0.2}]
    pvdd [sd $mid $lp -1]
    via1 0.4 $yPad
    via1 $y $yOut
    cell_end $name
    set pin($name) [dict create A [list 0.4 $yPad] Y [list $y $yOut] width $width]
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
# The pull-up stack runs XN, BI, AI, VDD as in the schematic. The shared source node OS
# runs under the NMOS row.
proc draw_oai {name} {
    global yPad yOut yN pin
    cell_begin $name
    set x1 0.9
    set x2 2.4
    set x3 3.9
    set width 5.1
    rails $width
    set wn3 [w xnor XNO3]
    set wn [w xnor XNO2]
    set wp1 [w xnor XPO1]
    set wp3 [w xnor XPO3]
    set nb [column $x1 $wn3 0.15 $wp3 0.15 -1]
    set bi [column $x2 $wn 0.15 $wp1 0.15 -1]
    set ai [column $x3 [w xnor XNO1] 0.15 [w xnor XPO2] 0.15 1]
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
draw_skew pm_xnor_skew [w xnor XNA] [w xnor XPA] [l xnor XPA]
draw_inv pm_xnor_out [w xnor XNY] [l xnor XNY] [w xnor XPY] [l xnor XPY]
draw_nand pm_nand [w nand XNA] [w nand XPA]
draw_nand pm_xnor_nand [w xnor XNN1] [w xnor XPN1]
draw_nor pm_nor [w nor XNA] [w nor XPA]
draw_oai pm_xnor_oai

# ---------------------------------------------------------------------------
# StrongARM
# From the bottom: VDD rail, reset and latch PMOS, the cross-coupling gap, latch NMOS,
# the X and Y tracks, the four input tracks, the input quad, the TAIL bar, the tail
# and the VSS rail. The quad is one row of split units in the order
# SIGP REFM SIGM REFP REFP SIGM REFM SIGP between two dummies, every unit with its source
# on the left, so all units carry current the same way. The dummies are tied to TAIL, so the
# last SIGP drain faces a TAIL strip like every other drain. Gate risers run on the source
# side of each unit, away from its drain riser.

# vertical substrate tap strap on metal1
proc ptap_v {x y1 y2} {
    rect psd [expr {$x-0.14}] $y1 [expr {$x+0.14}] $y2
    rect psc [expr {$x-0.085}] [expr {$y1+0.15}] [expr {$x+0.085}] [expr {$y2-0.45}]
    rect locali [expr {$x-0.085}] [expr {$y1+0.05}] [expr {$x+0.085}] [expr {$y2-0.35}]
    rect viali [expr {$x-0.085}] [expr {$y1+0.15}] [expr {$x+0.085}] [expr {$y2-0.45}]
    rect metal1 [expr {$x-0.2}] $y1 [expr {$x+0.2}] $y2
}

proc draw_strongarm {name} {
    global nfet pfet lvt pin
    cell_begin $name
    set width 18.5
    set xc 9.0
    set wt [w strongarm XTAIL]
    set yPadQ 10.7
    set yq 11.15
    set yBar 14.1
    set yTail [expr {$yBar+0.6}]
    set top [expr {$yTail+$wt+1.4}]

    # rails and taps
    rect metal1 0 0 $width 0.4
    rect nwell 0 -0.25 $width 2.85
    rect nsd 0.2 0.06 [expr {$width-0.2}] 0.34
    rect nsc 0.35 0.115 [expr {$width-0.35}] 0.285
    rect locali 0.2 0.1 [expr {$width-0.2}] 0.3
    rect viali 0.35 0.115 [expr {$width-0.35}] 0.285
    rect metal1 0 [expr {$top-0.4}] $width $top
    rect psd 0.2 [expr {$top-0.34}] [expr {$width-0.2}] [expr {$top-0.06}]
    rect psc 0.35 [expr {$top-0.285}] [expr {$width-0.35}] [expr {$top-0.115}]
    rect locali 0.2 [expr {$top-0.3}] [expr {$width-0.2}] [expr {$top-0.1}]
    rect viali 0.35 [expr {$top-0.285}] [expr {$width-0.35}] [expr {$top-0.115}]
    ptap_v [expr {$xc-7.0}] 3.3 [expr {$top-0.2}]
    ptap_v [expr {$xc+7.0}] 3.3 [expr {$top-0.2}]

    # latch, gates in the gap: OUTB at 3.1 on the left, OUTA at 3.8 on the right
    set wl [w strongarm XNLA]
    set wpl [w strongarm XPLA]
    set c1 [expr {$xc-0.75}]
    set c2 [expr {$xc+0.75}]
    foreach c [list $c1 $c2] {
        fet $nfet $wl 0.15 $c [expr {4.4+$wl/2}]
        fet $pfet $wpl 0.15 $c [expr {2.4-$wpl/2}]
        rect poly [expr {$c-0.075}] 2.4 [expr {$c+0.075}] 4.4
    }
    rect poly [expr {$c1-0.5}] 2.97 $c1 3.23
    gpad [expr {$c1-0.5}] 3.1
    rect poly $c2 3.67 [expr {$c2+0.5}] 3.93
    gpad [expr {$c2+0.5}] 3.8
    set outa [expr {$c1+0.22}]
    set outb [expr {$c2-0.22}]
    vw metal1 $outa 2.2 4.6
    vw metal1 $outb 2.2 4.6
    via1 $outb 3.1
    via1 [expr {$c1-0.5}] 3.1
    hw metal2 3.1 [expr {$c1-0.5}] $outb 0.3
    via1 $outa 3.8
    via1 [expr {$c2+0.5}] 3.8
    hw metal2 3.8 $outa [expr {$c2+0.5}] 0.3
    vw metal1 [expr {$c1-0.22}] 0.2 [expr {2.6-$wpl}]
    vw metal1 [expr {$c2+0.22}] 0.2 [expr {2.6-$wpl}]

    # resets on CLK, drains to OUTA, OUTB, X and Y
    set wr [w strongarm XRSA]
    foreach {dx net} {-3.75 X -2.25 OUTA 2.25 OUTB 3.75 Y} {
        set c [expr {$xc+$dx}]
        set side [expr {$dx < 0 ? 1 : -1}]
        fet $pfet $wr 0.15 $c [expr {2.4-$wr/2}]
        rect poly [expr {$c-0.075}] 2.4 [expr {$c+0.075}] 3.1
        gpad $c 3.1
        vw metal1 $c 3.1 4.9
        via1 $c 4.9
        vw metal1 [expr {$c-0.22*$side}] 0.2 [expr {2.6-$wr}]
        set drain [expr {$c+0.22*$side}]
        via1 $drain 2.1
        switch $net {
            OUTA {via1 $outa 2.1; hw metal2 2.1 $drain $outa 0.3}
            OUTB {via1 $outb 2.1; hw metal2 2.1 $outb $drain 0.3}
            X {via2 $drain 2.1; vw metal3 $drain 2.1 7.1 0.3; via2 $drain 7.1}
            Y {via2 $drain 2.1; vw metal3 $drain 2.1 6.5 0.3; via2 $drain 6.5}
        }
    }
    hw metal2 4.9 0.5 [expr {$xc+3.75}] 0.3

    # latch sources to X and Y
    vw metal1 [expr {$c1-0.22}] [expr {4.6}] 7.1
    via1 [expr {$c1-0.22}] 7.1
    vw metal1 [expr {$c2+0.22}] [expr {4.6}] 6.5
    via1 [expr {$c2+0.22}] 6.5

    # input quad
    set wq [expr {[w strongarm XSIGP]/2.0}]
    set lq [l strongarm XSIGP]
    set tracks {SIGP 8.3 SIGM 8.9 REFP 9.5 REFM 10.1}
    set order {DUMMY SIGP REFM SIGM REFP REFP SIGM REFM SIGP DUMMY}
    for {set k 0} {$k < 10} {incr k} {
        set c [expr {$xc + ($k-4.5)*1.3}]
        set input [lindex $order $k]
        fet $lvt $wq $lq $c [expr {$yq+$wq/2}]
        set g [expr {$c-0.3}]
        rect poly [expr {$c-$lq/2}] $yPadQ [expr {$c+$lq/2}] $yq
        gpad $g $yPadQ
        set left [expr {$c-$lq/2-0.145}]
        set right [expr {$c+$lq/2+0.145}]
        if {$input eq "DUMMY"} {
            vw metal1 $left [expr {$yPadQ-0.1}] [expr {$yq+0.3}]
            rect metal1 [expr {$left-0.115}] [expr {$yq+$wq-0.3}] [expr {$right+0.115}] [expr {$yBar+0.15}]
            continue
        }
        set gate [dict get $tracks $input]
        vw metal1 $g $gate $yPadQ
        via1 $g $gate
        set drain [expr {$input in {SIGP REFM} ? 7.1 : 6.5}]
        vw metal1 $right $drain [expr {$yq+0.3}]
        via1 $right $drain
        vw metal1 $left [expr {$yq+$wq-0.3}] [expr {$yBar+0.15}]
    }
    set first [expr {$xc-3.5*1.3}]
    set last [expr {$xc+3.5*1.3}]
    hw metal1 $yBar [expr {$first-1.3-$lq/2-0.26}] [expr {$last+1.3+$lq/2+0.26}] 0.3

    # X and Y tracks of one length between two VSS shields, so both see the same load
    foreach y {5.9 6.5 7.1 7.7} {
        hw metal2 $y [expr {$xc-7.0}] [expr {$xc+7.0}] 0.3
    }
    foreach y {5.9 7.7} {
        via1 [expr {$xc-7.0}] $y
        via1 [expr {$xc+7.0}] $y
    }

    # input tracks out to the right edge, up to the top
    set x 15.8
    foreach input {SIGP REFM SIGM REFP} {
        set y [dict get $tracks $input]
        hw metal2 $y [expr {$first-0.3}] $x 0.3
        via2 $x $y
        vw metal3 $x $y $top 0.3
        dict set pins $input [list $x $top]
        set x [expr {$x+0.75}]
    }

    # tail and its gate on CLK
    fet $nfet $wt 0.15 $xc [expr {$yTail+$wt/2}]
    vw metal1 [expr {$xc+0.22}] [expr {$yBar-0.15}] [expr {$yTail+0.2}]
    vw metal1 [expr {$xc-0.22}] [expr {$yTail+$wt-0.2}] [expr {$top-0.2}]
    set yClk [expr {$yTail+$wt+0.45}]
    rect poly [expr {$xc-0.075}] [expr {$yTail+$wt}] [expr {$xc+0.075}] $yClk
    rect poly $xc [expr {$yClk-0.13}] [expr {$xc+0.5}] [expr {$yClk+0.13}]
    gpad [expr {$xc+0.5}] $yClk
    via1 [expr {$xc+0.5}] $yClk
    hw metal2 $yClk 0.5 [expr {$xc+0.5}] 0.3
    via2 0.5 $yClk
    via2 0.5 4.9
    vw metal3 0.5 -0.5 $yClk 0.3

    # outputs down through the VDD rail
    vw metal2 $outa -0.5 2.1 0.3
    vw metal2 $outb -0.5 2.1 0.3
    cell_end $name
    set pin($name) [dict merge $pins [dict create OUTA [list $outa 0] OUTB [list $outb 0] CLK {0.5 0} \
        width $width height $top]]
}
draw_strongarm pm_strongarm

# ---------------------------------------------------------------------------
# Channel wiring
# A gate's pin rises in metal2 from its via1 to a metal3 track above the gate row.

proc gate {cell x {y 0}} {
    global pin
    place $cell $x $y
    set result [dict create]
    dict for {key value} $pin($cell) {
        if {$key in {width height}} continue
        dict set result $key [list [expr {[lindex $value 0]+$x}] [expr {[lindex $value 1]+$y}]]
    }
    return $result
}
proc drop {point y} {
    lassign $point x from
    vw metal2 $x $from $y 0.2
    via2 $x $y
}
proc track {y x1 x2} {hw metal3 $y $x1 $x2 0.3}
proc stack {x y} {via1 $x $y; via2 $x $y; via3 $x $y; square metal3 $x $y 0.5}

# ---------------------------------------------------------------------------
# Front end: comparator over its gate row
# OUTA, OUTB, RDY, SETD, CLRD and STROBE run the whole width of the cell, so two
# front ends placed edge to edge are joined node for node.

set frontTracks {AI 6.6 BI 7.3 NB 8.0 XN 8.7 SETD 9.4 OUTA 10.1 RDY 10.8 OUTB 11.5 CLRD 12.2 STROBE 12.9}
set ySA 13.6

proc draw_front {name} {
    global pin frontTracks ySA
    cell_begin $name
    set x 0.5
    foreach {key cell} {xia pm_inv ska pm_xnor_skew skb pm_xnor_skew nand pm_xnor_nand oai pm_xnor_oai
            out pm_xnor_out xib pm_inv} {
        set p($key) [gate $cell $x]
        set x [expr {$x + [dict get $pin($cell) width]}]
    }
    set width [expr {$x + 0.5}]
    set xSA [expr {($width - [dict get $pin(pm_strongarm) width]) / 2}]
    set p(sa) [gate pm_strongarm $xSA $ySA]
    set sa $p(sa)

    # ready detector inside
    set t $frontTracks
    track [dict get $t AI] [lindex [dict get $p(ska) Y] 0] [lindex [dict get $p(oai) AI] 0]
    foreach point [list [dict get $p(ska) Y] [dict get $p(nand) A] [dict get $p(oai) AI]] {drop $point [dict get $t AI]}
    # BI runs on as far as AI, so both skewed inverters drive the same wire
    set span [expr {[lindex [dict get $p(oai) AI] 0] - [lindex [dict get $p(ska) Y] 0]}]
    track [dict get $t BI] [lindex [dict get $p(skb) Y] 0] [expr {[lindex [dict get $p(skb) Y] 0] + $span}]
    foreach point [list [dict get $p(skb) Y] [dict get $p(nand) B] [dict get $p(oai) BI]] {drop $point [dict get $t BI]}
    track [dict get $t NB] [lindex [dict get $p(nand) Y] 0] [lindex [dict get $p(oai) NB] 0]
    foreach point [list [dict get $p(nand) Y] [dict get $p(oai) NB]] {drop $point [dict get $t NB]}
    track [dict get $t XN] [lindex [dict get $p(oai) Y] 0] [lindex [dict get $p(out) A] 0]
    foreach point [list [dict get $p(oai) Y] [dict get $p(out) A]] {drop $point [dict get $t XN]}

    # comparator outputs, ready, set and clear across the whole cell
    foreach net {OUTA OUTB RDY SETD CLRD STROBE} {track [dict get $t $net] 0 $width}
    foreach point [list [dict get $p(xia) A] [dict get $p(ska) A] [dict get $sa OUTA]] {drop $point [dict get $t OUTA]}
    foreach point [list [dict get $p(skb) A] [dict get $p(xib) A] [dict get $sa OUTB]] {drop $point [dict get $t OUTB]}
    drop [dict get $p(out) Y] [dict get $t RDY]
    drop [dict get $p(xia) Y] [dict get $t SETD]
    drop [dict get $p(xib) Y] [dict get $t CLRD]
    vw metal3 [lindex [dict get $sa CLK] 0] [dict get $t STROBE] $ySA 0.3

    # supplies: VDD straps on metal1 at both edges, VSS on metal4 at the left
    rect metal1 0 0 $width 0.4
    rect metal1 0 5.6 $width 6.0
    rect metal1 0 $ySA $width [expr {$ySA+0.4}]
    vw metal1 0.2 5.6 [expr {$ySA+0.4}] 0.4
    vw metal1 [expr {$width-0.2}] 5.6 [expr {$ySA+0.4}] 0.4
    set top [expr {$ySA + [dict get $pin(pm_strongarm) height]}]
    stack [expr {$xSA+1.1}] 0.2
    stack [expr {$xSA+1.1}] [expr {$top-0.2}]
    vw metal4 [expr {$xSA+1.1}] 0.2 [expr {$top-0.2}] 0.6

    cell_end $name
    set pin($name) [dict create width $width height $top xSA $xSA \
        SIGP [dict get $sa SIGP] SIGM [dict get $sa SIGM] REFP [dict get $sa REFP] REFM [dict get $sa REFM]]
}
draw_front pm_front

# ---------------------------------------------------------------------------
# Quantizer slice: front end, then the hold latches, the arbiter and the flag latches
# in one gate row to its right

proc draw_slice {name} {
    global pin frontTracks
    cell_begin $name
    place pm_front 0 0
    set front [dict get $pin(pm_front) width]
    set top [dict get $pin(pm_front) height]
    set x [expr {$front + 0.6}]
    foreach {key cell} {ds pm_nor dr pm_nor do pm_inv stb pm_inv ig pm_nor arm pm_nand arr pm_nand igr pm_nor
            fs pm_nor fr pm_nor fo pm_inv} {
        set p($key) [gate $cell $x]
        set x [expr {$x + [dict get $pin($cell) width]}]
    }
    set width [expr {$x + 0.5}]
    rect metal1 $front 0 $width 0.4
    rect metal1 $front 5.6 $width 6.0
    rect nwell [expr {$front-0.5}] 3.55 [expr {$front+0.6}] 6.25

    # front end outputs and the strobe carried on from the front end's tracks
    set t $frontTracks
    foreach {net key port} {CLRD ds A SETD dr A RDY arm A STROBE stb A} {
        set point [dict get $p($key) $port]
        track [dict get $t $net] $front [lindex $point 0]
        drop $point [dict get $t $net]
    }
    track [dict get $t STROBE] $front $width

    # nets of the row, each a track and its pins
    # The arbiter sits between its two gating NORs, so GRANT and GRANTREF are about as long,
    # and they run on neighbouring tracks with nothing else beside them.
    foreach {y pins} {
        6.6 {ds Y dr B}
        7.3 {dr Y ds B do A}
        7.3 {stb Y ig B igr B}
        8.7 {arm Y arr B ig A}
        9.4 {arr Y arm B igr A}
        6.6 {ig Y fs A}
        8.0 {igr Y fr A}
        8.7 {fs Y fr B}
        7.3 {fr Y fs B fo A}
    } {
        set points {}
        foreach {key port} $pins {lappend points [dict get $p($key) $port]}
        set xs [lmap point $points {lindex $point 0}]
        track $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
        foreach point $points {drop $point $y}
    }

    # outputs and both arbiter inputs rise to the top edge
    foreach {net key port} {D do Y F fo Y RDYREF arr A RDYLOAD arm A} {
        set point [dict get $p($key) $port]
        vw metal2 [lindex $point 0] [lindex $point 1] $top 0.2
        dict set pins $net [list [lindex $point 0] $top]
    }
    cell_end $name
    set pin($name) [dict merge $pin(pm_front) $pins [dict create width $width]]
}
draw_slice pm_slice

# ---------------------------------------------------------------------------
# Top: two slices with the replica's two front ends between them, all in one
# orientation on one STROBE track, the input buses above them, then the resistor
# networks and the decoupling capacitors

proc label_port {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# via3 onto a bus from a metal3 riser
proc tobus {x y1 y2} {vw metal3 $x $y1 $y2 0.3; via3 $x $y2}

cell_begin pigmet_subadc
set front [dict get $pin(pm_front) width]
set slice [dict get $pin(pm_slice) width]
set height [dict get $pin(pm_front) height]
set xS1 0
set xRA [expr {$slice + 1.0}]
set xRB [expr {$xRA + $front}]
set xS2 [expr {$xRB + $front + 1.0}]
set width [expr {$xS2 + $slice}]
place pm_slice $xS1 0
place pm_front $xRA 0
place pm_front $xRB 0
place pm_slice $xS2 0

# rails, wells and the strobe across the gaps
foreach {x1 x2} [list $slice $xRA [expr {$xRB+$front}] $xS2] {
    rect metal1 $x1 0 $x2 0.4
    rect metal1 $x1 5.6 $x2 6.0
    hw metal3 [dict get $frontTracks STROBE] $x1 $x2 0.3
}
rect nwell [expr {$xRB-0.5}] 3.55 [expr {$xRB+0.5}] 6.25
set xSA [dict get $pin(pm_front) xSA]
rect nwell [expr {$xRB-$xSA}] [expr {$ySA-0.25}] [expr {$xRB+$xSA}] [expr {$ySA+2.85}]

# buses on metal4
# RDYREF and the slices' matching ready lines swing rail to rail once a cycle, so they run
# between VSS lines.
set bus {VSS 35.0 RDYREF 36.0 SHIELD 37.0 RDY 38.0 SHIELD2 39.0 RESP 40.0 RESN 41.0 TAP3 42.0 TAP5 43.0
    REPSIGP 44.0 REPSIGM 45.0 REPREFP 46.0 REPREFM 47.0}
set busTop 48.2
dict for {net y} $bus {set reach($net) {}}
proc reach {net x} {global reach; lappend reach($net) $x}

# comparator inputs
foreach {x1 sigp sigm refp refm} [list $xS1 RESP RESN TAP3 TAP5 $xRA REPSIGP REPSIGM REPREFP REPREFM \
        $xRB REPSIGP REPSIGM REPREFP REPREFM $xS2 RESP RESN TAP5 TAP3] {
    foreach {port net} [list SIGP $sigp SIGM $sigm REFP $refp REFM $refm] {
        set x [expr {$x1 + [lindex [dict get $pin(pm_front) $port] 0]}]
        tobus $x $height [dict get $bus $net]
        reach $net $x
    }
}

# VSS lines from the front ends' VSS straps
foreach x1 [list $xS1 $xRA $xRB $xS2] {
    set x [expr {$x1 + [dict get $pin(pm_front) xSA] + 1.1}]
    vw metal4 $x [expr {$height-0.2}] [dict get $bus VSS] 0.6
    reach VSS $x
    via3 $x [dict get $bus VSS]
    tobus $x [dict get $bus VSS] [dict get $bus SHIELD]
    tobus $x [dict get $bus SHIELD] [dict get $bus SHIELD2]
    reach SHIELD $x
    reach SHIELD2 $x
}

# replica ready from the join of the two front ends, slices' ready inputs
set x $xRB
via3 $x [dict get $frontTracks RDY]
vw metal4 $x [dict get $frontTracks RDY] [expr {$height+0.5}] 0.42
via3 $x [expr {$height+0.5}]
tobus $x [expr {$height+0.5}] [dict get $bus RDYREF]
reach RDYREF $x
foreach x1 [list $xS1 $xS2] {
    set x [expr {$x1 + [lindex [dict get $pin(pm_slice) RDYREF] 0]}]
    via2 $x $height
    tobus $x $height [dict get $bus RDYREF]
    reach RDYREF $x
}

# a slice's own ready carries half the replica's ready wiring
# Each of the replica's two detectors drives half of RDYREF, so a slice's detector gets the
# same riser and a shielded line of the length that matches it in the extracted netlist.
foreach x1 [list $xS1 $xS2] side {1 -1} rdyLine {39.0 54.5} {
    set x [expr {$x1 + [lindex [dict get $pin(pm_slice) RDYLOAD] 0]}]
    via2 $x $height
    tobus $x $height [dict get $bus RDY]
    hw metal4 [dict get $bus RDY] $x [expr {$x+$side*$rdyLine}] 0.5
}

# resistor networks: serpentine chains, taps at the bottom, ends at the top
set pitch 4.5
set rx0 37.5
set yR [expr {$busTop + 9.4}]
set chains {
    0 8 XL1 {2 TAP3 4 TAP5} {VREFN VREFP}
    8 8 XM1 {2 REPREFM 4 REPREFP} {VREFN VREFP}
    16 4 XP1 {0 REPSIGP} {VRP VREFP}
    20 4 XN1 {0 REPSIGM} {VRN VREFN}
}
set head 7.5
foreach {k0 n first taps ends} $chains {
    set res [device sky130_fd_pr__res_high_po_2p85 [w "" $first] [l "" $first]]
    for {set i 0} {$i < $n} {incr i} {
        place $res [expr {$rx0 + ($k0+$i)*$pitch}] $yR
    }
    for {set i 0} {$i < $n-1} {incr i} {
        set x1 [expr {$rx0 + ($k0+$i)*$pitch}]
        set y [expr {$i % 2 == 0 ? $yR-$head : $yR+$head}]
        hw metal1 $y $x1 [expr {$x1+$pitch}] 0.8
    }
    foreach {i net} $taps {
        set x [expr {$rx0 + ($k0+$i+0.5)*$pitch}]
        via1 $x [expr {$yR-$head}]
        via2 $x [expr {$yR-$head}]
        tobus $x [expr {$yR-$head}] [dict get $bus $net]
        reach $net $x
    }
    set endX([lindex $ends 0],$k0) [expr {$rx0 + $k0*$pitch}]
    set endX([lindex $ends 1],$k0) [expr {$rx0 + ($k0+$n-1)*$pitch}]
}
set rowEnd [expr {$rx0 + 23*$pitch}]
set yTop [expr {$yR+$head}]
foreach {net y} [list VREFN [expr {$yR+10.0}] VREFP [expr {$yR+11.0}]] {
    set xs {}
    foreach key [array names endX $net,*] {
        set x $endX($key)
        vw metal1 $x $yTop $y 0.4
        via1 $x $y
        lappend xs $x
    }
    hw metal2 $y [expr {[tcl::mathfunc::min {*}$xs]-0.5}] [expr {[tcl::mathfunc::max {*}$xs]+0.5}] 0.4
    set portY($net) $y
    set portX($net) [expr {[tcl::mathfunc::min {*}$xs]-0.5}]
}

# decoupling capacitors, two rows of five
# Lower caps drop straight to the bus region; upper caps come down through the gaps
# between the lower caps.
set capOf {TAP3 XC3 TAP5 XC5 REPSIGP XCRP1 REPSIGM XCRN1 REPREFP XCFP1 REPREFM XCFM1}
proc cap {net} {global capOf; device sky130_fd_pr__cap_mim_m3_1 [w "" [dict get $capOf $net]] [l "" [dict get $capOf $net]]}
set cx0 31.0
set capPitch 25.86
set yC1 [expr {$yR + 23.4}]
set yC2 [expr {$yC1 + 25.4}]
set lower {TAP3 TAP5 REPSIGP REPSIGM REPREFP}
set upper {REPSIGP REPSIGM REPREFP REPREFM REPREFM}
for {set j 0} {$j < 5} {incr j} {
    set xc [expr {$cx0 + 11.93 + $j*$capPitch}]
    place [cap [lindex $lower $j]] $xc $yC1
    place [cap [lindex $upper $j]] $xc $yC2
    set net [lindex $lower $j]
    set x [expr {$xc-5.0}]
    vw metal4 $x $busTop [expr {$yC1-10.0}] 1.0
    via3 $x $busTop
    tobus $x $busTop [dict get $bus $net]
    reach $net $x
    set net [lindex $upper $j]
    set x [expr {$xc+12.93}]
    set yGap [expr {$yC1+12.7}]
    vw metal4 [expr {$xc-5.0}] $yGap [expr {$yC2-10.0}] 1.0
    hw metal4 $yGap [expr {$xc-5.5}] [expr {$x+0.5}] 1.0
    vw metal4 $x $busTop [expr {$yGap+0.5}] 1.0
    via3 $x $busTop
    tobus $x $busTop [dict get $bus $net]
    reach $net $x
    rect metal3 [expr {$xc-2}] [expr {$yC1+11.0}] [expr {$xc+2}] [expr {$yC2-11.0}]
    if {$j < 4} {rect metal3 [expr {$xc+11.5}] [expr {$yC1-5}] [expr {$xc+14.4}] [expr {$yC1+5}]}
}

# bottom plates to VSS on the replica's and the second slice's comparator rails
foreach x [list [expr {$xRA+$xSA+5.9}] [expr {$xS2+$xSA+2.2}]] {
    via1 $x [expr {$height-0.2}]
    via2 $x [expr {$height-0.2}]
    vw metal3 $x [expr {$height-0.2}] [expr {$yC1-10.0}] 0.6
}

# buses as long as their taps
dict for {net y} $bus {
    if {$net eq "RDY"} continue
    puts "layout: bus $net at $y um, [llength $reach($net)] taps"
    set xs $reach($net)
    hw metal4 $y [expr {[tcl::mathfunc::min {*}$xs]-0.5}] [expr {[tcl::mathfunc::max {*}$xs]+0.5}] 0.5
    set portX($net) [expr {[tcl::mathfunc::min {*}$xs]-0.5}]
    set portY($net) $y
}

# ports in the schematic's order
set x1 [expr {$slice + 0.1}]
set x2 [expr {$xRA - 0.1}]
label_port VDD metal1 $x1 5.6 $x2 6.0
label_port VSS metal1 $x1 0 $x2 0.4
foreach net {RESP RESN} {
    label_port $net metal4 $portX($net) [expr {$portY($net)-0.25}] [expr {$portX($net)+0.5}] [expr {$portY($net)+0.25}]
}
foreach net {VREFP VREFN} {
    label_port $net metal2 $portX($net) [expr {$portY($net)-0.2}] [expr {$portX($net)+0.4}] [expr {$portY($net)+0.2}]
}
label_port VCM metal2 [expr {$rx0-3.0}] [expr {$yR+12.0}] [expr {$rx0-2.0}] [expr {$yR+12.4}]
foreach {net k} {VRP 16 VRN 20} {
    set x [expr {$rx0 + $k*$pitch}]
    label_port $net metal1 [expr {$x-0.5}] [expr {$yTop}] [expr {$x+0.5}] [expr {$yTop+0.8}]
}
set yS [dict get $frontTracks STROBE]
label_port STROBE metal3 $slice [expr {$yS-0.15}] $xRA [expr {$yS+0.15}]
foreach {net x1 port} [list D1 $xS1 D D2 $xS2 D F1 $xS1 F F2 $xS2 F] {
    set x [expr {$x1 + [lindex [dict get $pin(pm_slice) $port] 0]}]
    via2 $x $height
    label_port $net metal3 [expr {$x-0.2}] $height [expr {$x+0.2}] [expr {$height+0.8}]
}

cell_end pigmet_subadc
gds write pigmet_subadc.gds
puts "layout: wrote [file join [pwd] pigmet_subadc.gds]"
quit -noprompt
