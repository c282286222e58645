# ============================================================================
# csa_core.tcl : drawn core of the charge amplifier, Magic in batch
# ============================================================================
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
#       layout/csa_core.tcl, run in build/layout, writes csa.gds and the
#       extracted netlist csa_fingers.spice
#
# Each device brings its nets to pins (gate bar on the left, even diffusion
# columns on a metal2 bus above, odd ones on a bus below, tap columns at
# both sides), and a metal3 riser takes each pin to its net's metal4 track.

# ----------------------------------------------------------------------------
# input device
# ----------------------------------------------------------------------------
# Finger width and length as in the schematic's M1, drawn as segments with a
# well tie on either side (LU.a), and a two-finger dummy at each end.
set input_w        50
set input_l        0.45
set input_fingers  18
set input_segments 4

# ----------------------------------------------------------------------------
# drawing helpers
# ----------------------------------------------------------------------------
proc snap {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc place {cell x y} {
    getcell $cell child 0 0 parent [snap $x]um [snap $y]um
}

# one via stack cell for each pair of metals
proc via {bottom top x y} {
    global vias
    if {![info exists vias($bottom,$top)]} {
        set vias($bottom,$top) [magic::gencell_makecell sg13g2::via metalbot $bottom metaltop $top]
    }
    place $vias($bottom,$top) $x $y
}

# a pin is a point where a riser starts: net, x, y, and the metal it sits on
proc pin {net x y metal} { lappend ::pins [list $net $x $y $metal] }

# ----------------------------------------------------------------------------
# one transistor with its buses, gate pin and tap
# ----------------------------------------------------------------------------
set cursor 46.0
set gap    2.5

proc fet {type w l nf gate even odd bulk} {
    global cursor gap
    set cell [magic::gencell_makecell sg13g2::$type w $w l $l nf $nf guard 0 conn_gates 1 viagate 0]

    # geometry from the generated cell
    load $cell
    select top cell
    lassign [box values] - bottom - top
    lassign [expr {$nf == 1 ? {D S} : {D0 S1}}] first second
    findlabel $first
    set x0 [lindex [box values] 0]
    findlabel $second
    set pitch [expr {[lindex [box values] 0] - $x0}]
    findlabel G
    set gate_y [lindex [box values] 1]
    load csa

    set cx   [expr {$cursor + 3.0 - $x0}]
    place $cell $cx 0
    set x0   [expr {$cx + $x0}]
    set xn   [expr {$x0 + $nf * $pitch}]
    set span [expr {$xn - $x0}]
    set xl   [expr {$x0 - 2.2}]
    set xt   [expr {$xn + 1.0}]

    # The tap columns at the two ends reach the middle of the active area only
    # if they stand less than twice the latch-up reach (LU.a, LU.b: 20 um)
    # apart, so a wider device, long channel or many fingers, also gets a tie
    # strip above its gate bar. 36 um leaves 2 um of the reach to spare.
    set half  [expr {max($w, 1.0) / 2.0}]
    set ys    [expr {$gate_y + 0.6}]
    set strip [expr {$xt - $xl > 36.0}]
    set tie_top [expr {$strip ? $ys + 0.2 : $half}]
    set well_top [expr {$tie_top + 0.65}]

    # even columns up to the top bus, odd columns down to the bottom bus
    # A single finger gets short buses, and its pins stand clear of the tap
    # risers, since IN beside FB adds to Cf.
    set bus_top [expr {max($top, $well_top) + 0.25}]
    set bus_bot [expr {min($bottom, -$half - 0.65) - 0.25}]
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$x0 + $i * $pitch}]
        if {$i % 2 == 0} {
            rect metal2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] [expr {$bus_top + 0.4}]
        } else {
            rect metal2 [expr {$x - 0.1}] [expr {$bus_bot - 0.4}] [expr {$x + 0.1}] 0
        }
    }
    set inset [expr {min(2.0, $span / 4.0)}]
    if {$nf == 1} {
        set even_x [expr {$x0 + $inset}]
        set odd_x  [expr {$xn - $inset}]
        lassign [list $x0 $even_x $odd_x $xn] even_from even_to odd_from odd_to
    } else {
        set even_x [expr {$x0 + 0.25 * $span}]
        set odd_x  [expr {$x0 + 0.75 * $span}]
        lassign [list $x0 $xn $x0 $xn] even_from even_to odd_from odd_to
    }
    rect metal2 [expr {$even_from - 0.5}] $bus_top [expr {$even_to + 0.5}] [expr {$bus_top + 0.4}]
    rect metal2 [expr {$odd_from - 0.5}] [expr {$bus_bot - 0.4}] [expr {$odd_to + 0.5}] $bus_bot
    pin $even $even_x [expr {$bus_top + 0.2}] metal2
    pin $odd  $odd_x  [expr {$bus_bot - 0.2}] metal2

    # gate bar out to the left
    set xg [expr {$x0 - 1.0}]
    rect metal1 [expr {$xg - 0.2}] [expr {$gate_y - 0.08}] [expr {$x0 + 0.3}] [expr {$gate_y + 0.08}]
    pin $gate $xg $gate_y metal1

    # tap columns on both sides, in an extended well for a PMOS
    if {$type eq "sg13_hv_pmos"} {
        rect nwell [expr {$xl - 0.8}] [expr {-$half - 0.65}] [expr {$xt + 0.8}] $well_top
        set diff hvnsubdiff
    } else {
        set diff hvpsubdiff
    }
    foreach x [list $xl $xt] {
        rect $diff [expr {$x - 0.15}] [expr {-$half}] [expr {$x + 0.15}] $tie_top
        rect ${diff}cont [expr {$x - 0.08}] [expr {-$half + 0.07}] [expr {$x + 0.08}] [expr {$tie_top - 0.07}]
        rect metal1 [expr {$x - 0.08}] [expr {-$half + 0.02}] [expr {$x + 0.08}] [expr {$tie_top - 0.02}]
        pin $bulk $x [expr {$tie_top - 0.3}] metal1
    }
    if {$strip} {
        rect $diff $xl [expr {$ys - 0.2}] $xt [expr {$ys + 0.2}]
        rect ${diff}cont $xl [expr {$ys - 0.08}] $xt [expr {$ys + 0.08}]
    }

    set cursor [expr {$xt + 0.8 + $gap}]
}

# ----------------------------------------------------------------------------
# Cf and Cinj with a ring of dummies
# ----------------------------------------------------------------------------
# Three rows of 5.65 um units at 10 um by 12 um. Cf is 5.45 um, since the
# wiring adds about 3.5 fF from IN to FB. Cf and Cinj sit in the
# middle of the middle row, their bottom plates joined and taken to IN once,
# away from the FB riser. A dummy has both plates on VSS, so LVS drops it.
set cmim [magic::gencell_makecell sg13g2::cap_cmim w 5.65 l 5.65]
set cf   [magic::gencell_makecell sg13g2::cap_cmim w 5.45 l 5.45]
load csa
for {set row -1} {$row <= 1} {incr row} {
    for {set col 0} {$col < 4} {incr col} {
        set x [expr {5.0 + 10.0 * $col}]
        set y [expr {12.0 * $row}]
        place [expr {$row == 0 && $col == 1 ? $cf : $cmim}] $x $y
        set dir [expr {$row < 0 ? -1 : 1}]
        if {$row == 0 && ($col == 1 || $col == 2)} {
            # top plate up to its pin, the joined bottom plates down from Cinj
            set top_net [expr {$col == 1 ? "fb" : "inj"}]
            rect metal6 [expr {$x + 0.8}] [expr {$y + 2.0}] [expr {$x + 2.44}] [expr {$y + 6.82}]
            pin $top_net [expr {$x + 1.62}] [expr {$y + 6.0}] metal6
            if {$col == 2} {
                rect metal5 [expr {$x - 2.5}] [expr {$y - 6.5}] [expr {$x - 1.5}] [expr {$y - 3.0}]
                pin in [expr {$x - 2.0}] [expr {$y - 6.0}] metal5
            }
        } else {
            rect metal5 [expr {$x - 1.0}] [expr {$y + $dir * 3.0}] [expr {$x + 1.0}] [expr {$y + $dir * 6.5}]
            rect metal6 [expr {$x - 0.82}] [expr {$y + $dir * 2.0}] [expr {$x + 0.82}] [expr {$y + $dir * 6.32}]
            via metal5 metal6 $x [expr {$y + $dir * 5.5}]
            pin vss $x [expr {$y + $dir * 5.5}] metal5
        }
    }
}
rect metal5 18.0 -1.0 22.0 1.0

# ----------------------------------------------------------------------------
# devices, left to right
# ----------------------------------------------------------------------------
#   type         w         l         nf              gate   even   odd    bulk
fet sg13_hv_pmos 0.5       4         1               in     in     fb     vdda
fet sg13_hv_pmos 0.5       40        1               vgf    fb     in     fb
fet sg13_hv_pmos 0.5       40        1               vgf    fb     in     fb
fet sg13_hv_pmos 5         4         5               vgf    fb     vgf    fb
fet sg13_hv_pmos 5         4         5               vgf    fb     vgf    fb
fet sg13_hv_pmos $input_w  $input_l  2               vdda   vdda   vdda   vdda
for {set i 0} {$i < $input_segments} {incr i} {
    fet sg13_hv_pmos $input_w  $input_l  $input_fingers  in     vdda   p1     vdda
}
fet sg13_hv_pmos $input_w  $input_l  2               vdda   vdda   vdda   vdda
fet sg13_hv_pmos 50        0.45      8               vcp1f  p1     f      vdda
fet sg13_hv_nmos 10        0.5       50              vcn1   f2     f      vss
fet sg13_hv_nmos 10        1         46              nb     sn     f2     vss
fet sg13_hv_nmos 10        2         8               vcn    f      out    vss
fet sg13_hv_pmos 20        1         10              vcp    pc     out    vdda
fet sg13_hv_pmos 20        2         6               vbp    vdda   pc     vdda

# ----------------------------------------------------------------------------
# channel: a metal4 track for each net, metal3 risers from the pins
# ----------------------------------------------------------------------------
# IN and FB lie at the two ends of the channel: their coupling adds to Cf.
set nets  {in vdda inj vgf p1 f f2 sn out pc vss vcp1f vcn1 vcn vcp vbp nb fb}
set ports {in out inj fb vgf vdda vss sn nb vcp1f vcn1 vcn vcp vbp}
set track0 29.0
set pitch  1.0

foreach net $nets {
    set y [expr {$track0 + $pitch * [lsearch $nets $net]}]
    set xmin 1e9
    set xmax -1e9
    foreach p $::pins {
        lassign $p n x py metal
        if {$n ne $net} continue
        if {$metal in {metal5 metal6}} { via metal3 $metal $x $py } else { via $metal metal3 $x $py }
        rect metal3 [expr {$x - 0.15}] $py [expr {$x + 0.15}] $y
        via metal3 metal4 $x $y
        set xmin [expr {min($xmin, $x)}]
        set xmax [expr {max($xmax, $x)}]
    }
    rect metal4 [expr {$xmin - 1.0}] [expr {$y - 0.15}] [expr {$xmax + 0.5}] [expr {$y + 0.15}]

    # label at the left end of the track, a port for the cell's pins
    box values [snap [expr {$xmin - 1.0}]]um [snap [expr {$y - 0.15}]]um \
        [snap [expr {$xmin - 0.7}]]um [snap [expr {$y + 0.15}]]um
    label $net c metal4
    if {[lsearch $ports $net] >= 0} {
        select area label
        port make [expr {[lsearch $ports $net] + 1}]
        select clear
    }
}

# ----------------------------------------------------------------------------
# output
# ----------------------------------------------------------------------------
select top cell
writeall force
gds write csa.gds

# flat extraction, capacitance only, with parallel fingers merged into M
extract path extracted
extract all
ext2spice hierarchy off
ext2spice format ngspice
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice subcircuit top on
ext2spice -p extracted -o csa_fingers.spice
quit -noprompt
