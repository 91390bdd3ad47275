# ONELAC window core layout

# Coordinates are in um. Procedures that take u draw at x = side * u, so the
# upper comparator (side -1) and the lower one (side 1) are mirror images.
set side 1

# Paint a box
proc r {layer u1 y1 u2 y2} {
    set x1 [expr {$::side * $u1}]
    set x2 [expr {$::side * $u2}]
    box values [format %.3f [expr {min($x1, $x2)}]] [format %.3f [expr {min($y1, $y2)}]] \
        [format %.3f [expr {max($x1, $x2)}]] [format %.3f [expr {max($y1, $y2)}]]
    paint $layer
}

# Draw a cut with its landing pads
proc cut {layer u y} {
    r $layer [expr {$u - 0.1}] [expr {$y - 0.1}] [expr {$u + 0.1}] [expr {$y + 0.1}]
}
proc via1 {u y} {
    r metal1 [expr {$u - 0.15}] [expr {$y - 0.16}] [expr {$u + 0.15}] [expr {$y + 0.16}]
    r metal2 [expr {$u - 0.15}] [expr {$y - 0.15}] [expr {$u + 0.15}] [expr {$y + 0.15}]
    cut via1 $u $y
}
proc via2 {u y} {
    r metal2 [expr {$u - 0.15}] [expr {$y - 0.15}] [expr {$u + 0.15}] [expr {$y + 0.15}]
    r metal3 [expr {$u - 0.15}] [expr {$y - 0.25}] [expr {$u + 0.15}] [expr {$y + 0.25}]
    cut via2 $u $y
}

# Stack metal1 to metal3; the metal2 pad is widened to its minimum area
proc stack {u y} {
    via1 $u $y
    via2 $u $y
    r metal2 [expr {$u - 0.25}] [expr {$y - 0.15}] [expr {$u + 0.25}] [expr {$y + 0.15}]
}

# Draw wires: horizontal metal2, vertical metal1 and metal3
proc m2 {u1 u2 y} {r metal2 [expr {$u1 - 0.15}] [expr {$y - 0.19}] [expr {$u2 + 0.15}] [expr {$y + 0.19}]}
proc m3 {u y1 y2} {r metal3 [expr {$u - 0.15}] [expr {$y1 - 0.25}] [expr {$u + 0.15}] [expr {$y2 + 0.25}]}
proc m1 {u y1 y2} {r metal1 [expr {$u - 0.15}] $y1 [expr {$u + 0.15}] $y2}

# Place a generated transistor with its diffusion centred on (u, y); the top
# of the cell is the poly of its top gate contact, whether or not the bottom
# one is drawn
proc device {name type w l nf u y {bottom 1}} {
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf botc $bottom \
        viasrc 0 viadrn 0 viagate 0
    select cell $name
    set bounds [box values]
    set top [expr {$y + max($w / 2.0, 0.15) + 0.37}]
    set dx [expr {$::side * $u - ([lindex $bounds 0] + [lindex $bounds 2]) / 2.0}]
    set dy [expr {$top - [lindex $bounds 3]}]
    move e [format %.3f $dx]um
    move n [format %.3f $dy]um
    select clear
}

# Source and drain stripe i and gate j of a device centred on u
proc pitch {w l} {expr {($l < 0.2 && $w < 0.3) ? 0.57 : $l + 0.38}}
proc stripe {u w l nf i} {expr {$u + ($i - $nf / 2.0) * [pitch $w $l]}}
proc finger {u w l nf j} {expr {$u + ($j + 0.5 - $nf / 2.0) * [pitch $w $l]}}

# Join the gate contacts of fingers j1 to j2 with metal1 (top or bottom row)
proc gatebar {u y w l nf j1 j2 {sense 1}} {
    set half [expr {$l < 0.2 ? 0.13 : $l / 2.0 - 0.06}]
    set centre [expr {$y + $sense * (max($w / 2.0, 0.15) + 0.22)}]
    set height [expr {$l < 0.2 ? 0.08 : 0.105}]
    r metal1 [expr {[finger $u $w $l $nf $j1] - $half}] [expr {$centre - $height}] \
        [expr {[finger $u $w $l $nf $j2] + $half}] [expr {$centre + $height}]
}

# Draw a contacted tap ring on the centre lines of a rectangle
proc ring {diffusion contact u1 y1 u2 y2} {
    foreach {a b c d} [list $u1 $y1 $u2 $y1  $u1 $y2 $u2 $y2  $u1 $y1 $u1 $y2  $u2 $y1 $u2 $y2] {
        r $diffusion [expr {$a - 0.18}] [expr {$b - 0.18}] [expr {$c + 0.18}] [expr {$d + 0.18}]
        r metal1 [expr {$a - 0.15}] [expr {$b - 0.15}] [expr {$c + 0.15}] [expr {$d + 0.15}]
        r $contact [expr {$a - 0.08}] [expr {$b - 0.08}] [expr {$c + 0.08}] [expr {$d + 0.08}]
    }
}

# Label a port on metal
proc pin {name layer u y index} {
    r $layer [expr {$u - 0.1}] [expr {$y - 0.1}] [expr {$u + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    port make $index
}

load onelac_window
cellname delete (UNNAMED)

# Rows
set yl 1.5
set yc2 5.6
set yc1 11.8
set yb2 19.9
set yb1 25.1
set ya 32.75
set yv 39.3
set ring_c 15.45
set ring_b_low [expr {$yb2 - 3.15}]
set ring_b_high [expr {$yb1 + 3.15}]
set ring_a_low 31.05
set ring_a_high 34.9
set ring_v_low 37.7
set ring_v_high 41.45

# One comparator, drawn on one side
proc comparator {s drive} {
    global yl yc1 yc2 yb1 yb2 ya yv ring_c ring_b_low ring_b_high ring_a_low
    set ::side $s

    # Input pair: two rows of ten 4/2 fingers, dummies at the ends,
    # A A B B B B A A over B B A A A A B B (A is MAUP or MADN)
    foreach row {1 2} y [list $yb1 $yb2] {
        device ${drive}_pair$row pmos 4 2 10 19 $y
        gatebar 19 $y 4 2 10 1 2
        gatebar 19 $y 4 2 10 7 8
        gatebar 19 $y 4 2 10 3 6 -1
        r metal1 6.95 [expr {$y + 1.8}] 7.6 [expr {$y + 2.325}]
        r metal1 30.4 [expr {$y + 1.8}] 31.05 [expr {$y + 2.325}]

        # Straps: tail on top, then the drains of A and of B
        m2 6.17 31.83 [expr {$y + 1.2}]
        foreach i {0 1 3 5 7 9 10} {via1 [stripe 19 4 2 10 $i] [expr {$y + 1.2}]}
        via1 6.17 [expr {$y + 1.2}]
        via1 31.83 [expr {$y + 1.2}]
        if {$row == 1} {
            m2 11.86 26.14 $y
            m2 16.62 21.38 [expr {$y - 1.2}]
            foreach i {2 8} {via1 [stripe 19 4 2 10 $i] $y}
            foreach i {4 6} {via1 [stripe 19 4 2 10 $i] [expr {$y - 1.2}]}
        } else {
            m2 16.62 21.38 $y
            m2 11.86 26.14 [expr {$y - 1.2}]
            foreach i {4 6} {via1 [stripe 19 4 2 10 $i] $y}
            foreach i {2 8} {via1 [stripe 19 4 2 10 $i] [expr {$y - 1.2}]}
        }
    }

    # Gate lines: outer fingers above row 1 and below row 2, inner fingers between
    set top [expr {$yb1 + 2.22}]
    set bottom [expr {$yb2 - 2.22}]
    r metal2 9.4 [expr {$top - 0.15}] 28.6 [expr {$top + 0.15}]
    r metal2 9.4 [expr {$bottom - 0.15}] 28.6 [expr {$bottom + 0.15}]
    r metal2 9.4 [expr {$yb2 + 2.07}] 28.6 [expr {$yb1 - 2.07}]
    foreach u {10.67 27.33} {cut via1 $u $top; cut via1 $u [expr {$yb2 + 2.22}]}
    foreach u {15.43 17.81 20.19 22.57} {
        cut via1 $u [expr {$yb1 - 2.22}]
        cut via1 $u $bottom
    }
    m3 9.9 $bottom $top
    via2 9.9 $top
    via2 9.9 $bottom

    # Pair well and its ring, tied to the tail
    ring nsd nsc 6.17 $ring_b_low 31.83 $ring_b_high
    r nwell 5.69 [expr {$ring_b_low - 0.48}] 32.31 [expr {$ring_b_high + 0.48}]

    # Mirror loads: two rows of two 5/10 fingers, L K over K L
    device ${drive}_load1 nmos 5 10 2 19 $yc1 0
    device ${drive}_load2 nmos 5 10 2 19 $yc2 0
    foreach y [list $yc1 $yc2] {gatebar 19 $y 5 10 2 0 1}
    r metal1 8.47 [expr {$yc1 + 2.3}] 9.1 [expr {$yc1 + 2.825}]
    r metal1 28.9 [expr {$yc2 + 2.3}] 29.53 [expr {$yc2 + 2.825}]
    r metal1 7.9 [expr {$yc2 + 2.615}] 8.2 [expr {$yc1 + 2.825}]
    r metal1 7.9 [expr {$yc2 + 2.615}] 9.0 [expr {$yc2 + 2.825}]
    r metal1 7.9 [expr {$yc1 + 2.615}] 9.0 [expr {$yc1 + 2.825}]

    # Load sources: row 2 straight down to the ring, row 1 through metal2
    m1 19 0 [expr {$yc2 - 2.3}]
    via1 19 [expr {$yc1 + 1.5}]
    via1 6.5 [expr {$yc1 + 1.5}]
    m2 6.5 19 [expr {$yc1 + 1.5}]

    # First-stage output from both rows to the second stage
    via1 29.38 [expr {$yc1 - 1.5}]
    m2 20.2 29.38 [expr {$yc1 - 1.5}]
    via1 8.62 [expr {$yc2 - 1.5}]
    m2 8.62 20.2 [expr {$yc2 - 1.5}]
    via2 20.2 [expr {$yc1 - 1.5}]
    via2 20.2 [expr {$yc2 - 1.5}]
    m3 20.2 [expr {$yc2 - 1.5}] [expr {$yb1 - 1.2}]
    via2 20.2 [expr {$yb1 - 1.2}]
    via2 20.2 [expr {$yb2 - 1.2}]

    # Mirror node from the pair to the load gates
    m3 17.8 [expr {$yc1 + 2.72}] $yb1
    stack 17.8 [expr {$yc1 + 2.72}]
    via2 17.8 $yb1
    via2 17.8 $yb2

    # Second stage and its replica, with their gates on the load rows
    device ${drive}_stage nmos 2 1 1 32.4 $yc1 0
    device ${drive}_replica nmos 2 1 1 32.4 $yc2 0
    r metal1 29.23 [expr {$yc1 + 1.115}] 32.84 [expr {$yc1 + 1.325}]
    r metal1 29.23 [expr {$yc2 + 1.115}] 32.84 [expr {$yc2 + 1.325}]

    # Sources to the ring, drains to the second-stage and replica lines
    via1 31.71 [expr {$yc1 - 0.45}]
    via1 31.71 [expr {$yc2 - 0.45}]
    r metal2 31.56 [expr {$yc2 - 0.45}] 31.86 [expr {$yc1 - 0.45}]
    m1 31.71 0 [expr {$yc2 - 0.8}]
    via1 33.09 [expr {$yc1 - 0.45}]
    m2 33.09 34.9 [expr {$yc1 - 0.45}]
    via2 34.9 [expr {$yc1 - 0.45}]
    via1 33.09 [expr {$yc2 - 0.45}]
    m2 33.09 33.9 [expr {$yc2 - 0.45}]
    via2 33.9 [expr {$yc2 - 0.45}]

    # Power-down pull-down and output inverter pull-downs
    device ${drive}_park nmos 0.15 0.13 1 34.615 $yl 0
    device ${drive}_pull nmos 0.15 0.13 2 36.47 $yl 0
    m1 34.33 0 $yl
    m1 36.47 0 $yl
    foreach u {34.9 35.9 37.04} {
        r metal1 [expr {$u - 0.13}] 0.7 [expr {$u + 0.13}] $yl
        via1 $u 0.85
    }
    m2 35.9 37.04 0.85
    stack 34.9 0.85
    via2 35.9 0.85

    # Gates: power-down to its bus, the inverter's to the second stage
    foreach u {34.615 36.755} {
        r metal1 [expr {$u - 0.13}] [expr {$yl + 0.3}] [expr {$u + 0.13}] 2.5
        via1 $u 2.5
    }
    r metal1 36.055 [expr {$yl + 0.3}] 36.315 3.1
    via1 36.185 3.1
    m2 34.9 36.185 3.1
    via2 34.9 3.1

    # Tail source, replica diode and second-stage load
    device ${drive}_tail pmos 2 2 4 7.5 $ya 0
    device ${drive}_diode pmos 2 2 5 19.11 $ya 0
    device ${drive}_load pmos 2 2 4 30.72 $ya 0
    gatebar 19.11 $ya 2 2 5 0 4
    gatebar 30.72 $ya 2 2 4 0 3
    r metal1 [finger 19.11 2 2 5 4] [expr {$ya + 1.115}] [finger 30.72 2 2 4 0] [expr {$ya + 1.325}]

    # Sources down to the rail ring, diode drains up to their gates
    foreach u {2.74 7.5 12.26 13.16 17.92 22.68 25.96 30.72 35.48} {m1 $u $ring_a_low [expr {$ya - 0.8}]}
    foreach u {15.54 20.3 25.06} {m1 $u [expr {$ya + 0.8}] [expr {$ya + 1.2}]}

    # Tail to both pair rows, replica and second stage down to the NMOS
    foreach u {5.12 9.88} {via1 $u [expr {$ya - 0.45}]}
    m2 5.12 9.88 [expr {$ya - 0.45}]
    via2 9.0 [expr {$ya - 0.45}]
    m3 9.0 [expr {$yb2 + 1.2}] [expr {$ya - 0.45}]
    via2 9.0 [expr {$yb1 + 1.2}]
    via2 9.0 [expr {$yb2 + 1.2}]
    via1 25.06 [expr {$ya + 0.45}]
    m2 25.06 33.9 [expr {$ya + 0.45}]
    via2 33.9 [expr {$ya + 0.45}]
    m3 33.9 [expr {$yc2 - 0.45}] [expr {$ya + 0.45}]
    foreach u {28.34 33.1} {via1 $u [expr {$ya - 0.45}]}
    m2 28.34 34.9 [expr {$ya - 0.45}]
    via2 34.9 [expr {$ya - 0.45}]

    # Output inverter pull-up
    device ${drive}_up pmos 0.3 0.13 1 35.645 $yv 0

    # Source to the logic supply, drain and gate to their lines
    r metal1 35.26 [expr {$yv - 1.05}] 35.52 $yv
    via1 35.39 [expr {$yv - 0.9}]
    r metal1 35.77 [expr {$yv - 0.6}] 36.03 $yv
    stack 35.9 [expr {$yv - 0.25}]
    r metal1 34.75 [expr {$yv + 0.29}] 35.775 [expr {$yv + 0.51}]
    stack 34.9 [expr {$yv + 0.4}]
    m3 34.9 0.85 [expr {$yv + 0.4}]
    m3 35.9 0.85 [expr {$yv - 0.25}]
    pin $drive metal2 36.47 0.85 [expr {$drive == "up" ? 6 : 7}]
}

comparator -1 up
comparator 1 dn
set side 1

# Rail well: bias diode, park switch, tails, diodes and loads, with its ring
device MPD pmos 2 2 1 -1.0 $ya 0
device MPU pmos 0.15 0.13 1 1.2 $ya 0

# Join the tail gates to the bias diode, park its drain and take the sources down
r metal1 -12.01 [expr {$ya + 1.115}] 12.01 [expr {$ya + 1.325}]
r metal1 0.04 [expr {$ya + 0.8}] 0.34 [expr {$ya + 1.2}]
r metal1 0.04 [expr {$ya - 0.08}] 1.045 [expr {$ya + 0.08}]
m1 -2.19 $ring_a_low [expr {$ya - 0.8}]
r metal1 1.355 $ring_a_low 1.615 $ya

# Run pdb and pb to the centre lines
r metal1 1.07 [expr {$ya + 0.29}] 1.33 [expr {$ya + 0.5}]
stack 1.2 [expr {$ya + 0.5}]
via1 0.19 [expr {$ya - 0.45}]
m2 -3.0 0.19 [expr {$ya - 0.45}]
via2 -3.0 [expr {$ya - 0.45}]
ring nsd nsc -36.45 $ring_a_low 36.45 $ring_a_high
r nwell -36.93 [expr {$ring_a_low - 0.48}] 36.93 [expr {$ring_a_high + 0.48}]

# Supply well: header, logic supply switch and power-down inverter pull-up
device MHDR pmos 2 0.13 4 -1.6 $yv 0
device MLH pmos 0.15 0.13 2 0.63 $yv 0

# Join the power-down gates
gatebar -1.6 $yv 2 0.13 4 0 3
gatebar 0.63 $yv 0.15 0.13 2 0 1
r metal1 -0.8 [expr {$yv + 1.115}] 0.45 [expr {$yv + 1.325}]
r metal1 0.25 [expr {$yv + 0.29}] 0.45 [expr {$yv + 1.325}]
stack -0.1 [expr {$yv + 1.22}]
m3 -0.1 2.5 [expr {$yv + 1.22}]

# Take the sources to the supply ring and the header drains to the rail ring
foreach x {-2.62 -1.6 -0.58} {m1 $x $ring_v_low [expr {$yv - 0.8}]}
r metal1 -0.07 $ring_v_low 0.19 $yv
foreach x {-2.11 -1.09} {via1 $x [expr {$yv - 0.3}]}
m2 -2.11 -1.09 [expr {$yv - 0.3}]
via2 -1.6 [expr {$yv - 0.3}]
m3 -1.6 $ring_a_high [expr {$yv - 0.3}]
stack -1.6 $ring_a_high

# Logic supply bus and pdb
r metal1 0.5 [expr {$yv - 1.05}] 0.76 $yv
via1 0.63 [expr {$yv - 0.9}]
m2 -35.39 35.39 [expr {$yv - 0.9}]
r metal1 1.07 [expr {$yv - 0.45}] 1.33 $yv
stack 1.2 [expr {$yv - 0.3}]
m3 1.2 0.85 [expr {$yv - 0.3}]
ring nsd nsc -36.85 $ring_v_low 36.85 $ring_v_high
r nwell -37.33 [expr {$ring_v_low - 0.48}] 37.33 [expr {$ring_v_high + 0.48}]

# Bias mirror, power-down switches and their bias start switch
device MBD nmos 2 4 2 0 $yc2 0
device MBO nmos 0.15 0.13 2 1.77 $yl 0
device MBS nmos 0.5 0.13 1 -3.255 $yl 0

# Tie the sources to the ring, the bias diode to its gates and ibias to its switch
gatebar 0 $yc2 2 4 2 0 1
r metal1 4.0 [expr {$yc2 + 0.8}] 4.53 [expr {$yc2 + 1.325}]
m1 0 0 [expr {$yc2 - 0.8}]
m1 1.77 0 $yl
r metal1 4.23 [expr {$yl - 0.08}] 4.53 [expr {$yc2 - 0.8}]
r metal1 2.21 [expr {$yl - 0.08}] 4.53 [expr {$yl + 0.08}]

# Join the mirror output to the start switch
r metal1 -4.53 [expr {$yl - 0.18}] -4.23 [expr {$yc2 - 0.8}]
r metal1 -4.53 [expr {$yl - 0.18}] -3.38 [expr {$yl + 0.18}]

# Switch gates: pd to its bus, pdb to its line
gatebar 1.77 $yl 0.15 0.13 2 0 1
r metal1 1.62 [expr {$yl + 0.3}] 1.92 2.5
via1 1.77 2.5
r metal1 -3.385 [expr {$yl + 0.4}] -3.125 3.1
via1 -3.255 3.1
m2 -3.255 1.2 3.1
via2 1.2 3.1

# Switch drains to the pdb and pb lines
foreach x {1.2 -3.0} {
    r metal1 [expr {$x - 0.13}] 0.7 [expr {$x + 0.13}] $yl
    stack $x 0.85
}
m3 -3.0 0.85 [expr {$ya - 0.45}]

# Power-down bus
via2 -0.1 2.5
m2 -36.755 36.755 2.5

# Input crossing: vin runs from the upper pair's outer gates to the lower
# pair's inner gates
r metal2 -9.4 [expr {$yb1 + 2.07}] -1.45 [expr {$yb1 + 2.37}]
r metal2 1.75 [expr {$yb2 + 2.07}] 9.4 [expr {$yb1 - 2.07}]
r metal2 -1.75 [expr {$yb1 - 2.9}] 1.75 [expr {$yb1 - 2.3}]
m3 -1.6 [expr {$yb1 - 2.6}] [expr {$yb1 + 2.22}]
via2 -1.6 [expr {$yb1 + 2.22}]
via2 -1.6 [expr {$yb1 - 2.6}]

# Substrate ring round the NMOS, with taps between the bias and the loads
ring psd psc -38.0 0 38.0 $ring_c
foreach x {-6.5 6.5} {
    r psd [expr {$x - 0.18}] 0 [expr {$x + 0.18}] $ring_c
    r metal1 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $ring_c
    r psc [expr {$x - 0.08}] 0 [expr {$x + 0.08}] $ring_c
}

# Ports
pin vin metal2 -4.0 [expr {$yb1 + 2.22}] 1
pin vth_hi metal2 -19.0 [expr {$yb1 - 2.6}] 2
pin vth_lo metal2 19.0 [expr {$yb1 + 2.22}] 3
pin ibias metal1 3.5 $yl 4
pin pd metal2 -20.0 2.5 5
pin vdda metal1 0 $ring_v_high 8
pin vssa metal1 -20.0 0 9

select top cell
writeall force
gds write onelac_window
quit -noprompt
