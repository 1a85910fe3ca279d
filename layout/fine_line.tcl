set output build/layout
file mkdir $output

# FLOORPLAN
# Three rows share their rails: the odd units (line_b) at the bottom, the chain turned upside
# down in the middle, the even units (line_a) at the top. y = 0 is the bottom vss rail.
set row 3.45
set pitch 2.42
set base_b 0.0
set base_chain $row
set base_a [expr {2 * $row}]
set left -1.1
set right [expr {16 * $pitch + 0.9}]

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# The generator centres a cell on its whole extent, so a gate contact on one side moves the
# diffusion 0.095 um to the other. x and y here are the centre of the diffusion.
proc device {kind x y w l fingers contact} {
    global devices
    set top [expr {$contact eq "top"}]
    set bottom [expr {$contact eq "bottom"}]
    set key "$kind $w $l $fingers $contact"
    if {![info exists devices($key)]} {
        set devices($key) [magic::gencell_makecell sg13g2::$kind w $w l $l nf $fingers \
            topc $top botc $bottom guard 0 doports 0 viasrc 0 viadrn 0 viagate 0]
        load fine_line
    }
    set shift [expr {0.095 * ($top - $bottom)}]
    box values 0 0 0 0
    getcell $devices($key) child 0 0 parent [um $x] [um [expr {$y + $shift}]]
}

proc via {x y direction} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    units internal
    sg13g2::via1_draw $direction
    units microns
}

proc poly_contact {x y} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.08}]
}

proc pin {name x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c m1
}

# Rail on metal1 over a tap strip of the given diffusion and contact
proc rail {y diffusion contact} {
    global left right
    rect m1 $left [expr {$y - 0.2}] $right [expr {$y + 0.2}]
    rect $diffusion [expr {$left + 0.1}] [expr {$y - 0.15}] [expr {$right - 0.1}] [expr {$y + 0.15}]
    rect $contact [expr {$left + 0.17}] [expr {$y - 0.08}] [expr {$right - 0.17}] [expr {$y + 0.08}]
}

# VARACTOR UNIT
# Select inverter on the left (gate g1), varactor pair on the right (gate g2, on the line).
# x0 is the left edge of the unit and y0 its vss rail.
proc unit {x0 y0 select} {
    set g1 [expr {$x0 + 0.60}]
    set g2 [expr {$x0 + 1.76}]

    device sg13_lv_nmos $g1 [expr {$y0 + 0.90}] 0.3 0.13 1 none
    device sg13_lv_nmos $g2 [expr {$y0 + 1.06}] 0.62 0.37 1 top
    device sg13_lv_pmos $g1 [expr {$y0 + 2.52}] 0.3 0.13 1 top
    device sg13_lv_pmos $g2 [expr {$y0 + 2.36}] 0.62 0.37 1 none

    # gates
    rect poly [expr {$g1 - 0.065}] [expr {$y0 + 1.20}] [expr {$g1 + 0.065}] [expr {$y0 + 2.22}]
    rect poly [expr {$g2 - 0.185}] [expr {$y0 + 1.70}] [expr {$g2 + 0.185}] [expr {$y0 + 1.90}]

    # supplies
    # The pmos source turns left before it rises, to clear the select contact above its gate.
    rect m1 [expr {$x0 + 0.05}] [expr {$y0 + 2.44}] [expr {$x0 + 0.27}] [expr {$y0 + 3.45}]
    rect m1 [expr {$g1 - 0.385}] $y0 [expr {$g1 - 0.125}] [expr {$y0 + 0.98}]

    # sel_b
    rect m1 [expr {$g1 + 0.125}] [expr {$y0 + 0.43}] [expr {$g1 + 0.385}] [expr {$y0 + 2.60}]
    rect m1 [expr {$g1 + 0.125}] [expr {$y0 + 0.43}] [expr {$g2 + 0.505}] [expr {$y0 + 0.63}]
    rect m1 [expr {$g2 - 0.505}] [expr {$y0 + 0.43}] [expr {$g2 - 0.245}] [expr {$y0 + 1.30}]
    rect m1 [expr {$g2 + 0.245}] [expr {$y0 + 0.43}] [expr {$g2 + 0.505}] [expr {$y0 + 1.30}]

    # select
    rect m1 [expr {$g1 - 0.13}] [expr {$y0 + 2.79}] [expr {$g2 + 0.505}] [expr {$y0 + 2.99}]
    rect m1 [expr {$g2 - 0.505}] [expr {$y0 + 2.12}] [expr {$g2 - 0.245}] [expr {$y0 + 2.99}]
    rect m1 [expr {$g2 + 0.245}] [expr {$y0 + 2.12}] [expr {$g2 + 0.505}] [expr {$y0 + 2.99}]
    pin $select [expr {$g2 - 0.2}] [expr {$y0 + 2.79}] [expr {$g2 + 0.2}] [expr {$y0 + 2.99}]

    # line
    rect m1 [expr {$g2 - 0.165}] [expr {$y0 + 1.51}] [expr {$g2 + 0.165}] [expr {$y0 + 1.80}]
    via $g2 [expr {$y0 + 1.65}] vert
    return $g2
}

# CHAIN STAGE
# pmos on the vdd rail at y0, nmos under the vss rail above it, every gate joined in poly and
# reached through one contact on the left, between the rows. Two fingers share the output
# contact in the middle. Returns the input and output x.
proc stage {x y0 l fingers} {
    device sg13_lv_pmos $x [expr {$y0 + 1.10}] 1.0 $l $fingers none
    device sg13_lv_nmos $x [expr {$y0 + 2.65}] 0.5 $l $fingers none

    if {$fingers == 2} {
        set step [expr {$l + 0.38}]
        set gates [list [expr {$x - $step / 2}] [expr {$x + $step / 2}]]
        set sources [list [expr {$x - $step}] [expr {$x + $step}]]
        set output $x
    } else {
        set step [expr {$l / 2 + 0.19}]
        set gates [list $x]
        set sources [list [expr {$x - $step}]]
        set output [expr {$x + $step}]
    }
    set input [lindex $sources 0]
    set half [expr {$l / 2}]

    # gates
    foreach gate $gates {
        rect poly [expr {$gate - $half}] [expr {$y0 + 1.70}] [expr {$gate + $half}] [expr {$y0 + 2.30}]
    }
    rect poly $input [expr {$y0 + 1.85}] [expr {[lindex $gates end] + $half}] [expr {$y0 + 2.15}]
    poly_contact $input [expr {$y0 + 2.00}]

    # supplies
    foreach source $sources {
        rect m1 [expr {$source - 0.13}] $y0 [expr {$source + 0.13}] [expr {$y0 + 1.53}]
        rect m1 [expr {$source - 0.13}] [expr {$y0 + 2.47}] [expr {$source + 0.13}] [expr {$y0 + 3.45}]
    }

    # output
    rect m1 [expr {$output - 0.13}] [expr {$y0 + 0.67}] [expr {$output + 0.13}] [expr {$y0 + 2.83}]
    return [list $input $output]
}

proc wire {from to y0} {
    rect m1 [expr {$from - 0.13}] [expr {$y0 + 1.90}] [expr {$to + 0.13}] [expr {$y0 + 2.10}]
}

# Input contact widened for a via to a line
proc tap_line {x y0} {
    rect m1 [expr {$x - 0.15}] [expr {$y0 + 1.83}] [expr {$x + 0.15}] [expr {$y0 + 2.17}]
    via $x [expr {$y0 + 2.00}] horz
}

drc off
load fine_line

# RAILS AND WELLS
rail $base_b psd psc
rail $base_chain nsd nsc
rail $base_a psd psc
rail [expr {3 * $row}] nsd nsc
rect nwell [expr {$left - 0.2}] [expr {$base_b + 1.70}] [expr {$right + 0.2}] [expr {$base_chain + 2.00}]
rect nwell [expr {$left - 0.2}] [expr {$base_a + 1.70}] [expr {$right + 0.2}] [expr {3 * $row + 0.40}]

# UNITS
set gates_a {}
for {set k 0} {$k < 16} {incr k} {
    lappend gates_a [unit [expr {$k * $pitch}] $base_a f[expr {2 * $k}]]
}
set gates_b {}
for {set k 0} {$k < 15} {incr k} {
    lappend gates_b [unit [expr {$k * $pitch}] $base_b f[expr {2 * $k + 1}]]
}

# CHAIN
# nx_fine_inv, nx_fine_inv, nx_inv_1, nx_fine_inv, nx_fine_inv, nx_inv_2, with 0.4 um between
# diffusions. A two-finger stage draws its nmos as two 0.5 um fingers where the schematic has one
# of 1.0 um, which LVS merges.
set edge 0.3
set ports {}
foreach {l fingers} {0.26 2 0.26 2 0.13 1 0.26 2 0.26 2 0.13 2} {
    set half [expr {$fingers == 2 ? $l + 0.53 : $l / 2 + 0.34}]
    lappend ports {*}[stage [expr {$edge + $half}] $base_chain $l $fingers]
    set edge [expr {$edge + 2 * $half + 0.4}]
}
lassign $ports in1 out1 in2 out2 in3 out3 in4 out4 in5 out5 in6 out6

wire $out2 $in3 $base_chain
wire $out3 $in4 $base_chain
wire $out5 $in6 $base_chain
rect m1 -0.2 [expr {$base_chain + 1.90}] [expr {$in1 + 0.13}] [expr {$base_chain + 2.10}]
pin in -0.2 [expr {$base_chain + 1.90}] 0.1 [expr {$base_chain + 2.10}]
rect m1 [expr {$out6 - 0.13}] [expr {$base_chain + 1.90}] 11.5 [expr {$base_chain + 2.10}]
pin out 11.2 [expr {$base_chain + 1.90}] 11.5 [expr {$base_chain + 2.10}]

# LINES
# Stages 1 and 2 reach line_a above the chain, stages 4 and 5 line_b below it, on metal2.
set line_a [expr {$base_a + 1.65}]
set line_b [expr {$base_b + 1.65}]
set start [expr {min($out1, [lindex $gates_a 0]) - 0.1}]
rect m2 $start [expr {$line_a - 0.1}] [expr {[lindex $gates_a end] + 0.1}] [expr {$line_a + 0.1}]
set start [expr {min($out4, [lindex $gates_b 0]) - 0.1}]
rect m2 $start [expr {$line_b - 0.1}] [expr {[lindex $gates_b end] + 0.1}] [expr {$line_b + 0.1}]

via $out1 [expr {$base_chain + 2.65}] vert
rect m2 [expr {$out1 - 0.1}] [expr {$base_chain + 2.55}] [expr {$out1 + 0.1}] $line_a
tap_line $in2 $base_chain
rect m2 [expr {$in2 - 0.1}] [expr {$base_chain + 1.90}] [expr {$in2 + 0.1}] $line_a

via $out4 [expr {$base_chain + 1.10}] vert
rect m2 [expr {$out4 - 0.1}] $line_b [expr {$out4 + 0.1}] [expr {$base_chain + 1.20}]
tap_line $in5 $base_chain
rect m2 [expr {$in5 - 0.1}] $line_b [expr {$in5 + 0.1}] [expr {$base_chain + 2.10}]

# SUPPLY STRAPS
# vss joins its two rails on the left, vdd on the right, both on metal2 across the other rail.
set strap_vss [expr {$left + 0.35}]
set strap_vdd [expr {$right - 0.35}]
rect m2 [expr {$strap_vss - 0.2}] [expr {$base_b - 0.2}] [expr {$strap_vss + 0.2}] [expr {$base_a + 0.2}]
via $strap_vss $base_b horz
via $strap_vss $base_a horz
rect m2 [expr {$strap_vdd - 0.2}] [expr {$base_chain - 0.2}] [expr {$strap_vdd + 0.2}] [expr {3 * $row + 0.2}]
via $strap_vdd $base_chain horz
via $strap_vdd [expr {3 * $row}] horz
pin vss [expr {$right - 0.3}] [expr {$base_b - 0.2}] $right [expr {$base_b + 0.2}]
pin vdd $left [expr {3 * $row - 0.2}] [expr {$left + 0.3}] [expr {3 * $row + 0.2}]

# OUTPUT
gds write $output/fine_line.gds
quit -noprompt
