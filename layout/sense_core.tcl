# ==============================================================================
# sense_core.tcl -- Magic layout of the replica, conveyor and sense resistor
# ==============================================================================
#
# Run from the output folder:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc sense_core.tcl
#
# Devices come from the kit's generators, placed with the lower left corner
# of their guard ring's centre line at the given point, so that neighbours
# placed one ring pitch apart share their ring. Each row carries horizontal
# metal2 straps, one height per net, with via1 wherever a strap crosses a
# source, drain or gate contact of its own net. Vertical metal3 risers, one
# x position per net, join the straps of different rows.

drc off
snap internal
load sense_core_draw -force

set ::wires   {}
set ::contacts {}
array set ::spacing {metal1 0.2 metal2 0.2 metal3 0.35 metal4 0.35}

# ------------------------------------------------------------------------------
# Drawing primitives
# ------------------------------------------------------------------------------

proc to_um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc draw_box {layer x1 y1 x2 y2} {
    box [to_um [expr {min($x1, $x2)}]] [to_um [expr {min($y1, $y2)}]] \
        [to_um [expr {max($x1, $x2)}]] [to_um [expr {max($y1, $y2)}]]
    paint $layer
}

# A wire of one net must keep its spacing to every wire of another net on
# the same layer. The check stops the script, so a short never reaches DRC.
proc draw_wire {layer net x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]
    set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]
    set yb [expr {max($y1, $y2)}]
    set gap $::spacing($layer)
    foreach other $::wires {
        lassign $other olayer onet oxa oya oxb oyb
        if {$olayer ne $layer || $onet eq $net} continue
        if {$xa < $oxb + $gap && $oxa < $xb + $gap &&
            $ya < $oyb + $gap && $oya < $yb + $gap} {
            error "$layer short: $net ($xa $ya $xb $yb) against $onet ($oxa $oya $oxb $oyb)"
        }
    }
    lappend ::wires [list $layer $net $xa $ya $xb $yb]
    draw_box $layer $xa $ya $xb $yb
}

proc draw_via {layer net x y {size 0}} {
    if {$size == 0} {
        set size [dict get {via1 0.26 via2 0.28 via3 0.32} $layer]
    }
    switch $layer {
        via1 {set below metal1; set above metal2}
        via2 {set below metal2; set above metal3}
        via3 {set below metal3; set above metal4}
    }

    # both metals overlap the cut's square by 0.06 on every side
    set half [expr {$size / 2.0 + 0.06}]
    draw_wire $below $net [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    draw_wire $above $net [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    set half [expr {$size / 2.0}]
    draw_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# A transistor with one diffusion strip for each entry of stripes (source
# and drain nets in order) and one gate for each entry of gates. A gate net
# written as bottom:NET is taken from the bottom contact (needs bottom 1).
proc draw_mos {name type w l x0 y0 stripes gates {bottom 0}} {
    set pmos [string match pfet* $type]
    set fingers [expr {[llength $stripes] - 1}]
    set pitch [expr {$l + 0.29}]
    set half_x [expr {($fingers * $pitch + 0.29) / 2.0 + 0.525}]
    if {$bottom} {
        set half_y [expr {$w / 2.0 + ($pmos ? 1.01 : 0.965)}]
        set shift 0.0
    } else {
        set half_y [expr {$w / 2.0 + ($pmos ? 0.835 : 0.81)}]
        set shift [expr {$pmos ? -0.18 : -0.155}]
    }
    set to_pad [expr {$pmos ? 0.32 : 0.275}]

    box [to_um $x0] [to_um $y0] [to_um $x0] [to_um $y0]
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $fingers m 1 \
        topc 1 botc $bottom guard 1

    set cx [expr {$x0 + $half_x}]
    set cy [expr {$y0 + $half_y}]
    set low [expr {$cy + $shift - $w / 2.0}]
    set high [expr {$cy + $shift + $w / 2.0}]
    set first [expr {$cx - $fingers * $pitch / 2.0}]
    for {set index 0} {$index <= $fingers} {incr index} {
        lappend ::contacts [list stripe [lindex $stripes $index] \
            [expr {$first + $index * $pitch}] $low $high]
    }

    # gate contacts, joined in runs of one net
    set runs {}
    for {set index 0} {$index < $fingers} {incr index} {
        set net [lindex $gates [expr {min($index, [llength $gates] - 1)}]]
        set y [expr {$high + $to_pad}]
        if {[string match bottom:* $net]} {
            set net [string range $net 7 end]
            set y [expr {$low - $to_pad}]
        }
        set centre [expr {$first + ($index + 0.5) * $pitch}]
        set last [lindex $runs end]
        if {$last ne "" && [lindex $last 0] eq $net && [lindex $last 1] == $y
                && [lindex $last 3] == $index - 1} {
            set runs [lreplace $runs end end [list $net $y [lindex $last 2] $index $centre]]
        } else {
            lappend runs [list $net $y $centre $index $centre]
        }
    }
    # NMOS gate contacts sit closer to the stripes, so their bars are thinner
    set reach [expr {$l / 2.0 - 0.05}]
    set bar [expr {$pmos ? 0.15 : 0.115}]
    foreach run $runs {
        lassign $run net y start index stop
        draw_wire metal1 $net [expr {$start - $reach}] [expr {$y - $bar}] [expr {$stop + $reach}] [expr {$y + $bar}]
        for {set x $start} {$x <= $stop + 0.01} {set x [expr {$x + $pitch}]} {
            lappend ::contacts [list pad $net $x $y $y]
        }
    }

    # A dummy at either end takes its gate from the outer stripe, so that
    # all its terminals are one net and LVS drops it.
    foreach index [list 0 [expr {$fingers - 1}]] stripe [list 0 $fingers] side {-1 1} {
        set net [lindex $gates [expr {min($index, [llength $gates] - 1)}]]
        if {$net ne [lindex $stripes $stripe] || $fingers < 2} continue
        set x [expr {$first + $stripe * $pitch}]
        set y [expr {$high + $to_pad}]
        set centre [expr {$first + ($index + 0.5) * $pitch}]
        draw_wire metal1 $net [expr {$x - 0.115}] [expr {$high - 0.2}] [expr {$x + 0.115}] [expr {$y + $bar}]
        draw_wire metal1 $net $x [expr {$y - $bar}] $centre [expr {$y + $bar}]
    }

    # stripes and guard ring are the generator's, kept out of the short check
    return [list [expr {2 * $half_x}] [expr {2 * $half_y}] $low $high]
}

# ------------------------------------------------------------------------------
# Wiring
# ------------------------------------------------------------------------------

# A strap of net at height y from x1 to x2, with via1 on every contact of
# the net that it crosses.
proc draw_strap {net y x1 x2} {
    set xa [expr {min($x1, $x2)}]
    set xb [expr {max($x1, $x2)}]
    set count 0
    foreach contact $::contacts {
        lassign $contact kind cnet x low high
        if {$cnet ne $net || $x < $xa - 0.01 || $x > $xb + 0.01} continue
        if {$kind eq "stripe" && ($y < $low + 0.3 || $y > $high - 0.3)} continue
        if {$kind eq "pad" && abs($y - $low) > 0.01} continue

        draw_via via1 $net $x $y
        incr count
    }
    if {$count == 0} {
        error "strap $net at $y from $xa to $xb meets no contact"
    }
    draw_wire metal2 $net $xa [expr {$y - 0.2}] $xb [expr {$y + 0.2}]
}

# a plain metal2 run, for straps that only carry a net to its riser
proc draw_run {net y x1 x2} {
    draw_wire metal2 $net $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

# A metal3 riser at x through the given strap heights, with via2 at each.
proc draw_riser {net x heights} {
    set low [tcl::mathfunc::min {*}$heights]
    set high [tcl::mathfunc::max {*}$heights]
    draw_wire metal3 $net [expr {$x - 0.2}] [expr {$low - 0.2}] [expr {$x + 0.2}] [expr {$high + 0.2}]
    foreach y $heights {
        draw_via via2 $net $x $y
    }
}

# The guard rings of a row share one line. Metal1 over the whole line joins
# the generator's pieces, and a strap takes it to the body net.
proc draw_ring {net y x1 x2 {step 6.0}} {
    draw_box locali $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    draw_box mcon [expr {$x1 + 0.5}] [expr {$y - 0.085}] [expr {$x2 - 0.5}] [expr {$y + 0.085}]
    draw_wire metal1 $net $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    for {set x [expr {$x1 + 1.0}]} {$x < $x2 - 0.5} {set x [expr {$x + $step}]} {
        draw_via via1 $net $x $y
    }
    draw_wire metal2 $net $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

proc draw_port {name layer x y} {
    box [to_um [expr {$x - 0.1}]] [to_um [expr {$y - 0.1}]] [to_um [expr {$x + 0.1}]] [to_um [expr {$y + 0.1}]]
    label $name c $layer
    port make
}


# ==============================================================================
# Floorplan
# ==============================================================================
# Rows from the bottom: passives, two NMOS sink rows, the NMOS follower and
# bias row, two PMOS cascode rows, two PMOS mirror rows, two J cascode rows
# with the replica, and two J source rows. Heights are guard ring lines.
# No finger is wider than 28 um (PMOS) or 20 um (NMOS), so every diffusion
# lies within 15 um of its guard ring for latch-up.

set y_s1 80.0
set y_s2 [expr {$y_s1 + 21.62}]
set y_f  [expr {$y_s2 + 21.62 + 2.0}]
set y_c2 [expr {$y_f + 21.93 + 4.0}]
set y_c1 [expr {$y_c2 + 26.67}]
set y_m2 [expr {$y_c1 + 26.67}]
set y_m1 [expr {$y_m2 + 26.67}]
set y_k1 [expr {$y_m1 + 26.67}]
set y_k2 [expr {$y_k1 + 21.67}]
set y_j1 [expr {$y_k2 + 21.67}]
set y_j2 [expr {$y_j1 + 29.67}]
set y_top [expr {$y_j2 + 29.67}]

# strap height above the diffusion edge of a row
proc row_at {row offset} {
    return [expr {[set ::y_$row] + 0.655 + $offset}]
}

# gate strap height of a row of fingers w wide
proc row_pad {row w {pmos 1}} {
    return [expr {[set ::y_$row] + 0.655 + $w + ($pmos ? 0.32 : 0.275)}]
}

# riser positions, one for each net that crosses rows
array set rise {
    Y 3.0  FOLDM 5.5  FOLLOW 12.0  X 15.0  JXMID 20.0  SINKMID 25.0
    COPYMID 31.0  COPY 33.0  JCMID 38.0  NCAS 55.0  CTRL_SINK 49.5
    NCASLOW 60.0  JDMID 62.0  IB 70.0  PCAS 78.0  INMID 100.0
    ZMID 102.0  DMID 104.0  ISNS 110.0  VSS 120.0  PBIAS 130.0
    NBIAS 140.0  FOLD 144.0  CTRL 148.0  VIN 300.0
}

# ------------------------------------------------------------------------------
# J sources
# ------------------------------------------------------------------------------
# Two rows of 28/16 fingers on a shared VIN source. Drains come in pairs of
# fingers, placed symmetric about the centre so that J at X, J at the mirror
# input and the follower's J share one centroid. The end fingers are dummies.

set slots {PBIAS JDMID JXMID JCMID FOLDM JDMID JCMID JXMID JDMID PBIAS}
set stripes {VIN VIN}
foreach slot $slots {lappend stripes $slot VIN}
lappend stripes NCAS NCAS

foreach row {j1 j2} {
    set gates [concat VIN [lrepeat 21 PBIAS] NCAS]
    set size [draw_mos jsrc_$row pfet_g5v0d10v5 28 16 0 [set y_$row] $stripes $gates]
    set x_j_end [lindex $size 0]
    draw_ring VIN [set y_$row] 0 $x_j_end
    draw_strap VIN    [row_at $row 2]  0 $x_j_end
    draw_strap PBIAS  [row_at $row 6]  0 $x_j_end
    draw_strap JDMID  [row_at $row 10] 0 $x_j_end
    draw_strap JXMID  [row_at $row 14] 0 $x_j_end
    draw_strap JCMID  [row_at $row 18] 0 $x_j_end
    draw_strap FOLDM  [row_at $row 22] 0 $x_j_end
    draw_strap NCAS   [row_at $row 26] 0 $x_j_end
    draw_strap PBIAS  [row_pad $row 28] 0 $x_j_end
}

# ------------------------------------------------------------------------------
# J cascodes, PCAS diode, replica and fold PMOS
# ------------------------------------------------------------------------------

foreach row {k1 k2} {
    set x 0.0
    foreach {name stripes} {
        b7c {NBIAS FOLDM NBIAS}
        jxc {X JXMID X JXMID X}
        jcc {COPY JCMID COPY JCMID COPY}
        jdc {FOLLOW JDMID FOLLOW JDMID FOLLOW JDMID FOLLOW}
    } {
        set size [draw_mos ${name}_$row pfet_g5v0d10v5 20 4 $x [set y_$row] $stripes PCAS]
        set x [expr {$x + [lindex $size 0]}]
    }
    set x_row_end $x
    set x_cascodes_end [expr {$x - 0.4}]

    # The diode and the replica sit in the lower row only. The replica lies
    # between dummies of its own size and takes its gate from the bottom
    # contact, clear of the dummies' gates.
    if {$row eq "k1"} {
        set x_b4 $x
        set size [draw_mos b4 pfet_g5v0d10v5 4.5 10.5 $x $y_k1 {PCAS VIN} PCAS]
        set x [expr {$x + [lindex $size 0]}]
        set x_rep $x
        set size [draw_mos replica pfet_g5v0d10v5 12 2 $x $y_k1 {VIN VIN X X} {VIN bottom:PG X} 1]
        set x [expr {$x + [lindex $size 0]}]
        set x_rep_end $x
        set x_row_end $x
        set y_rep_low [lindex $size 2]
        set y_rep_high [lindex $size 3]

        draw_strap PCAS [row_at k1 1.0] [expr {$x_b4 + 0.4}] [expr {$x_b4 + 6}]
        draw_strap PCAS [row_pad k1 4.5] [expr {$x_b4 + 0.4}] [expr {$x_b4 + 7.5}]
        draw_strap VIN  [row_at k1 3.2] [expr {$x_b4 + 0.4}] $rise(VIN)
        draw_strap PG   [expr {$y_rep_low - 0.32}] $x_rep $x_rep_end
        draw_strap X    [row_at k1 9.5] 0 $x_rep_end
    } else {
        draw_strap X    [row_at k2 9.5] 0 $x_cascodes_end
    }

    draw_ring VIN [set y_$row] 0 $x_row_end
    draw_strap FOLDM  [row_at $row 1.5]  0 $x_cascodes_end
    draw_strap JXMID  [row_at $row 3.5]  0 $x_cascodes_end
    draw_strap JCMID  [row_at $row 5.5]  0 $x_cascodes_end
    draw_strap JDMID  [row_at $row 7.5]  0 $x_cascodes_end
    draw_strap COPY   [row_at $row 11.5] 0 $x_cascodes_end
    draw_strap NBIAS  [row_at $row 13.5] 0 $x_cascodes_end
    draw_strap FOLLOW [row_at $row 15.5] $rise(FOLLOW) $x_cascodes_end
    draw_strap PCAS   [row_pad $row 20]  0 $rise(PCAS)
}
draw_run NBIAS [row_at k1 13.5] $x_cascodes_end $rise(NBIAS)
draw_run NBIAS [row_at k2 13.5] $x_cascodes_end $rise(NBIAS)

# The fold PMOS share a well at Y, apart from the VIN well.
set x_fold 334.0
set size [draw_mos fb pfet_g5v0d10v5 20 2 $x_fold $y_k1 {FOLD Y} FOLD]
set x_f [expr {$x_fold + [lindex $size 0]}]
set size [draw_mos f pfet_g5v0d10v5 20 2 $x_f $y_k1 {CTRL FOLLOW CTRL} FOLD]
set x_fold_end [expr {$x_f + [lindex $size 0]}]
draw_ring Y $y_k1 $x_fold $x_fold_end
draw_strap CTRL   [row_at k1 7.5]  $rise(CTRL) $x_fold_end
draw_strap FOLD   [row_at k1 5.5]  $x_fold [expr {$x_fold + 3.5}]
draw_strap FOLD   [row_pad k1 20]  $rise(FOLD) $x_fold_end
draw_strap FOLLOW [row_at k1 15.5] $x_rep_end $x_fold_end
draw_run   FOLLOW [row_at k1 15.5] $x_cascodes_end $x_rep_end
draw_strap Y      [row_at k1 17.5] $rise(Y) $x_fold_end
draw_riser FOLD [expr {$x_fold + 2.0}] [list [row_at k1 5.5] [row_pad k1 20]]
draw_riser Y    [expr {$x_fold_end - 1.0}] [list $y_k1 [row_at k1 17.5]]

# ------------------------------------------------------------------------------
# Mirror rows
# ------------------------------------------------------------------------------
# The three halves share VIN and the gate COPY. Each row holds three drain
# pairs of every half, and the upper row runs in the reverse order of the
# lower one, so the halves share one centroid.

set mirror_slots {INMID ZMID DMID DMID ZMID INMID INMID ZMID DMID}

foreach row {m1 m2} {
    set slots [expr {$row eq "m1" ? $mirror_slots : [lreverse $mirror_slots]}]
    set stripes {VIN VIN}
    foreach slot $slots {lappend stripes $slot VIN}
    lappend stripes VIN
    set gates [concat VIN [lrepeat 18 COPY] VIN]
    set size [draw_mos mirror_$row pfet_g5v0d10v5 25 16 0 [set y_$row] $stripes $gates]
    set x_m_end [lindex $size 0]
    draw_ring VIN [set y_$row] 0 $x_m_end
    draw_strap VIN   [row_at $row 3]  0 $x_m_end
    draw_strap INMID [row_at $row 8]  0 $x_m_end
    draw_strap ZMID  [row_at $row 13] 0 $x_m_end
    draw_strap DMID  [row_at $row 18] 0 $x_m_end
    draw_strap COPY  [row_pad $row 25] 0 $x_m_end
}

# ------------------------------------------------------------------------------
# Mirror cascode rows
# ------------------------------------------------------------------------------
# Four fingers a device, the three cascodes in turn.

set slots {
    INMID ZMID DMID DMID ZMID INMID
    INMID ZMID DMID DMID ZMID INMID
    INMID ZMID DMID DMID ZMID INMID
}

foreach row {c1 c2} {
    set x 0.0
    set index 0
    foreach slot $slots {
        switch $slot {
            INMID {set stripes {COPY INMID COPY INMID COPY}}
            ZMID  {set stripes {ISNS ZMID ISNS ZMID ISNS}}
            DMID  {set stripes {FOLLOW DMID FOLLOW DMID FOLLOW}}
        }
        set size [draw_mos casc_${row}_$index pfet_g5v0d10v5 25 4 $x [set y_$row] $stripes PCAS]
        set x [expr {$x + [lindex $size 0]}]
        incr index
    }
    draw_ring VIN [set y_$row] 0 $x
    draw_strap COPY   [row_at $row 2]  0 $x
    draw_strap ISNS   [row_at $row 5]  0 $x
    draw_strap FOLLOW [row_at $row 8]  0 $x
    draw_strap INMID  [row_at $row 12] 0 $x
    draw_strap ZMID   [row_at $row 16] 0 $x
    draw_strap DMID   [row_at $row 20] 0 $x
    draw_strap PCAS   [row_pad $row 25] 0 $x
}
set x_c_end $x

# ------------------------------------------------------------------------------
# Follower, X diode, sink cascodes and NMOS bias
# ------------------------------------------------------------------------------
# The follower (gate Y) and the X diode (gate X) are interdigitated A B B A
# on one SHARED source. The X gates come from the bottom contacts. NMOS
# devices keep their own rings 1 um apart, because a shared ring leaves
# their tip implants closer than hvntm.2 allows.

set gap_n 1.0

set x 0.0
set size [draw_mos follower nfet_05v0_nvt 20 4 $x $y_f {X SHARED FOLLOW SHARED X} \
    {bottom:X Y Y bottom:X} 1]
set x_follower_end [expr {$x + [lindex $size 0]}]
set y_follower_low [lindex $size 2]
set y_follower_high [lindex $size 3]
set x [expr {$x + [lindex $size 0] + $gap_n}]

set x_sc $x
set size [draw_mos sink_casc nfet_g5v0d10v5 20 2 $x $y_f {SHARED SINKMID SHARED SINKMID SHARED} NCAS]
set x [expr {$x + [lindex $size 0] + $gap_n}]
set x_kc $x
set size [draw_mos copy_casc nfet_g5v0d10v5 20 2 $x $y_f {COPY COPYMID COPY} NCAS]
set x [expr {$x + [lindex $size 0] + $gap_n}]
set x_kc_end [expr {$x - $gap_n}]

# start-up sink on COPY
set x_st $x
set size [draw_mos startup nfet_g5v0d10v5 1 8 $x $y_f {COPY VSS} STARTUP]
set x [expr {$x + [lindex $size 0] + $gap_n}]
set x_st_end [expr {$x - $gap_n}]

set x_b6 $x
set size [draw_mos ncas_diode nfet_g5v0d10v5 1 16 $x $y_f {NCAS NCASLOW} NCAS]
set x [expr {$x + [lindex $size 0] + $gap_n}]
set x_b6_end [expr {$x - $gap_n}]

# IB diode and PBIAS copy share fingers I P P I, then the PCAS leg
set x_bb $x
set size [draw_mos nbias nfet_g5v0d10v5 5 8 $x $y_f {VSS IB VSS PBIAS VSS PBIAS VSS IB VSS PCAS PCAS} \
    [concat [lrepeat 9 IB] PCAS]]
set x [expr {$x + [lindex $size 0] + $gap_n}]
set x_f_end [expr {$x - $gap_n}]

draw_ring VSS $y_f 0 $x_f_end
draw_strap SHARED  [row_at f 4]  0 [expr {$x_kc - 1.4}]
draw_strap FOLLOW  [row_at f 8]  8.0 $rise(FOLLOW)
draw_strap X       [row_at f 12] 0 [expr {$x_follower_end - 0.4}]
draw_strap X       [expr {$y_follower_low - 0.275}] 0 [expr {$x_follower_end - 0.4}]
draw_strap Y       [expr {$y_follower_high + 0.275}] 0 [expr {$x_follower_end - 0.4}]
draw_strap SINKMID [row_at f 16] $x_sc [expr {$x_kc - 1.4}]
draw_strap COPY    [row_at f 10] [expr {$x_kc + 0.4}] [expr {$x_kc_end - 0.4}]
draw_strap COPYMID [row_at f 14] $rise(COPYMID) $x_kc_end
draw_strap NCAS    [row_pad f 20 0] [expr {$x_sc + 0.4}] $rise(NCAS)
draw_strap COPY    [row_at f 0.5] $rise(COPY) [expr {$x_st_end - 0.4}]
draw_strap STARTUP [row_pad f 1 0] [expr {$x_st + 0.4}] [expr {$x_st_end - 0.4}]
draw_strap NCASLOW [row_at f 0.5] [expr {$x_b6 + 0.4}] [expr {$x_b6_end - 0.4}]
draw_strap NCAS    [row_pad f 1 0] [expr {$x_b6 + 0.4}] [expr {$x_b6_end - 0.4}]
draw_strap VSS     [row_at f 0.8] [expr {$x_bb + 0.4}] [expr {$x_f_end - 0.4}]
draw_strap IB      [row_at f 2.0] [expr {$x_bb + 0.4}] [expr {$x_f_end - 0.4}]
draw_strap PBIAS   [row_at f 3.2] [expr {$x_bb + 0.4}] [expr {$x_f_end - 0.4}]
draw_strap PCAS    [row_at f 4.4] $rise(PCAS) [expr {$x_f_end - 0.4}]
draw_strap IB      [row_pad f 5 0] [expr {$x_bb + 0.4}] [expr {$x_f_end - 0.4}]

# The two short devices reach their nets in metal1: the start-up sink's
# source goes down to the guard ring, the NCAS diode's drain up to its gate.
set st_source [expr {$x_st_end - 0.525 - 0.145}]
draw_wire metal1 VSS [expr {$st_source - 0.145}] $y_f [expr {$st_source + 0.145}] [expr {$y_f + 1.0}]
set b6_drain [expr {$x_b6 + 0.525 + 0.145}]
draw_wire metal1 NCAS [expr {$b6_drain - 0.145}] [expr {$y_f + 1.3}] [expr {$b6_drain + 0.145}] [row_pad f 1 0]
draw_wire metal1 NCAS [expr {$b6_drain - 0.145}] [expr {[row_pad f 1 0] - 0.15}] [expr {$b6_drain + 1.0}] [expr {[row_pad f 1 0] + 0.15}]

# ------------------------------------------------------------------------------
# Sink rows
# ------------------------------------------------------------------------------
# Sink units S1 S2, K K, S2 S1 twice on their own degeneration nodes, then
# the NBIAS bank: mirror diode, CTRL fold source and FOLD source on one
# source.

foreach row {s1 s2} {
    set x 0.0
    foreach {name stripes} {
        sink_a {DEG1 SINKMID DEG2}
        sink_k {DEGK COPYMID DEGK}
        sink_b {DEG2 SINKMID DEG1}
        sink_c {DEG1 SINKMID DEG2}
        sink_l {DEGK COPYMID DEGK}
        sink_d {DEG2 SINKMID DEG1}
    } {
        set size [draw_mos ${name}_$row nfet_g5v0d10v5 20 8 $x [set y_$row] $stripes CTRL]
        set x [expr {$x + [lindex $size 0] + $gap_n}]
    }
    set x_sinks_end [expr {$x - $gap_n}]
    set size [draw_mos fold_bias_$row nfet_g5v0d10v5 20 16 $x [set y_$row] \
        {VSS NBIAS VSS CTRL VSS FOLD FOLD} {NBIAS NBIAS NBIAS NBIAS NBIAS FOLD}]
    set x_s_end [expr {$x + [lindex $size 0]}]

    draw_ring VSS [set y_$row] 0 $x_s_end
    draw_strap DEG1    [row_at $row 2]  0 [expr {$x_sinks_end - 0.4}]
    draw_strap DEG2    [row_at $row 5]  0 [expr {$x_sinks_end - 0.4}]
    draw_strap DEGK    [row_at $row 8]  0 [expr {$x_sinks_end - 0.4}]
    draw_strap SINKMID [row_at $row 11] 0 [expr {$x_sinks_end - 0.4}]
    draw_strap COPYMID [row_at $row 14] 0 [expr {$x_sinks_end - 0.4}]
    draw_strap CTRL    [row_pad $row 20 0] 0 [expr {$x_sinks_end - 0.4}]
    draw_strap VSS     [row_at $row 3.5]  [expr {$x_sinks_end + 0.4}] [expr {$x_s_end - 0.4}]
    draw_strap NBIAS   [row_at $row 9.5]  [expr {$x_sinks_end + 0.4}] [expr {$x_s_end - 0.4}]
    draw_strap CTRL    [row_at $row 12.5] $rise(CTRL_SINK) [expr {$x_s_end - 0.4}]
    draw_strap FOLD    [row_at $row 17]   [expr {$x_sinks_end + 0.4}] [expr {$x_s_end - 0.4}]
    draw_strap NBIAS   [row_pad $row 20 0] [expr {$x_sinks_end + 0.4}] [expr {$x_s_end - 0.4}]
    draw_riser CTRL $rise(CTRL_SINK) [list [row_pad $row 20 0] [row_at $row 12.5]]
}

# ------------------------------------------------------------------------------
# Passives
# ------------------------------------------------------------------------------
# Degeneration resistors as pairs of units in series, each joined at the
# bottom, in the order A K B B K A between dummies, so DEG1 (A), DEGK (K)
# and DEG2 (B) share one centroid. Then the compensation capacitor as five
# MIM units, the sense resistor's four units between dummies, and the NCAS
# bias resistor between dummies. Every dummy has both ends at VSS, and every
# resistor body is the substrate, VSS.

set y_a 2.0

box [to_um 0] [to_um $y_a] [to_um 0] [to_um $y_a]
magic::gencell sky130::sky130_fd_pr__res_high_po_5p73 degeneration l 68.7 nx 14 guard 1
set x_deg_end 87.59
set cx [expr {$x_deg_end / 2.0}]
set cy [expr {$y_a + 36.995}]
set deg_top [expr {$cy + 35.35}]
set deg_bottom [expr {$cy - 35.35}]
set strap_offset {DEG1 2 DEG2 5 DEGK 8}
set deg_bottoms {VSS MA1 MA1 MK1 MK1 MB1 MB1 MB2 MB2 MK2 MK2 MA2 MA2 VSS}
foreach index {0 1 2 3 4 5 6 7 8 9 10 11 12 13} \
        top    {VSS DEG1 VSS DEGK VSS VSS DEG2 DEG2 VSS VSS DEGK VSS DEG1 VSS} \
        bottom $deg_bottoms {
    set x [expr {$cx + ($index - 6.5) * 6.21}]
    set deg_x($index) $x
    draw_via via1 $top $x $deg_top
    if {$top eq "VSS"} {
        draw_wire metal2 VSS [expr {$x - 0.2}] $y_a [expr {$x + 0.2}] $deg_top
    } else {
        draw_riser $top $x [list $deg_top [row_at s1 [dict get $strap_offset $top]] \
            [row_at s2 [dict get $strap_offset $top]]]
    }
    if {$bottom eq "VSS"} {
        draw_via via1 VSS $x $deg_bottom
    }
}
foreach left {1 3 5 7 9 11} {
    draw_wire metal1 [lindex $deg_bottoms $left] $deg_x($left) [expr {$deg_bottom - 0.3}] \
        $deg_x([expr {$left + 1}]) [expr {$deg_bottom + 0.3}]
}
draw_ring VSS $y_a 0 $x_deg_end

set x_cap 96.0
for {set index 0} {$index < 5} {incr index} {
    box [to_um $x_cap] [to_um $y_a] [to_um $x_cap] [to_um $y_a]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 ctrl_cap_$index w 29 l 29 nx 1
    set cx [expr {$x_cap + 15.43}]
    set cy [expr {$y_a + 14.7}]
    draw_wire metal4 CTRL [expr {$cx - 1.0}] [expr {$cy + 13.0}] [expr {$cx + 1.0}] [expr {$cy + 17.2}]
    if {$index < 4} {
        draw_wire metal3 VSS [expr {$cx + 15.0}] $y_a [expr {$cx + 17.0}] [expr {$cy + 5.0}]
        draw_via via2 VSS [expr {$cx + 16.0}] $y_a
    }
    set x_cap [expr {$x_cap + 32.0}]
}
set y_cap_bus [expr {$y_a + 14.7 + 16.7}]
draw_wire metal4 CTRL 109.0 [expr {$y_cap_bus - 0.5}] 242.0 [expr {$y_cap_bus + 0.5}]
draw_via via3 CTRL $rise(CTRL) $y_cap_bus

set x_sense 261.0
box [to_um $x_sense] [to_um $y_a] [to_um $x_sense] [to_um $y_a]
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 sense l 12.36 nx 6 guard 1
set cx [expr {$x_sense + 5.995}]
set cy [expr {$y_a + 8.825}]
set sense_top [expr {$cy + 7.18}]
set sense_bottom [expr {$cy - 7.18}]
foreach index {0 1 2 3 4 5} top {VSS VSNS MID2 MID2 SNSRTN VSS} bottom {VSS MID1 MID1 MID3 MID3 VSS} {
    set x [expr {$cx + ($index - 2.5) * 1.89}]
    set sense_x($index) $x
    if {$top eq "VSS"} {
        draw_via via1 VSS $x $sense_top
        draw_via via1 VSS $x $sense_bottom
        draw_wire metal2 VSS [expr {$x - 0.2}] $y_a [expr {$x + 0.2}] $sense_top
    }
}
draw_wire metal1 MID1 $sense_x(1) [expr {$sense_bottom - 0.3}] $sense_x(2) [expr {$sense_bottom + 0.3}]
draw_wire metal1 MID2 $sense_x(2) [expr {$sense_top - 0.3}] $sense_x(3) [expr {$sense_top + 0.3}]
draw_wire metal1 MID3 $sense_x(3) [expr {$sense_bottom - 0.3}] $sense_x(4) [expr {$sense_bottom + 0.3}]
draw_ring VSS $y_a $x_sense [expr {$x_sense + 11.99}]

set x_ncas 278.0
box [to_um $x_ncas] [to_um $y_a] [to_um $x_ncas] [to_um $y_a]
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 ncas_resistor l 10 nx 3 guard 1
set cx [expr {$x_ncas + 1.57}]
set cy [expr {$y_a + 7.645}]
set ncas_top [expr {$cy + 6.0}]
set ncas_bottom [expr {$cy - 6.0}]
foreach index {0 1 2} top {VSS NCASLOW VSS} {
    set x [expr {$cx + ($index - 1) * 0.83}]
    draw_via via1 $top $x $ncas_top
    draw_via via1 VSS $x $ncas_bottom
    if {$top eq "VSS"} {
        draw_wire metal2 VSS [expr {$x - 0.2}] $y_a [expr {$x + 0.2}] $ncas_top
    }
}
draw_wire metal2 VSS [expr {$cx - 1.0}] [expr {$ncas_bottom - 0.2}] [expr {$cx + 1.0}] [expr {$ncas_bottom + 0.2}]
draw_ring VSS $y_a $x_ncas [expr {$x_ncas + 3.14}]

# NCASLOW comes down from the NCAS diode, along the gap above the passives
set y_ncas_run 78.0
draw_riser NCASLOW $rise(NCASLOW) [list $y_ncas_run [row_at f 0.5]]
draw_run NCASLOW $y_ncas_run $rise(NCASLOW) $cx
draw_wire metal2 NCASLOW [expr {$cx - 0.2}] $ncas_top [expr {$cx + 0.2}] $y_ncas_run

# one VSS line along the passives' rings, onto the capacitors' bottom plates
draw_run VSS $y_a 0 [expr {$x_ncas + 3.14}]

# ------------------------------------------------------------------------------
# Risers
# ------------------------------------------------------------------------------

draw_riser Y       $rise(Y)       [list [expr {$y_follower_high + 0.275}] [row_at k1 17.5]]
draw_riser FOLDM   $rise(FOLDM)   [list [row_at k1 1.5] [row_at k2 1.5] [row_at j1 22] [row_at j2 22]]
draw_riser FOLLOW  $rise(FOLLOW)  [list [row_at f 8] [row_at c2 8] [row_at c1 8] [row_at k1 15.5] [row_at k2 15.5]]
draw_riser X       $rise(X)       [list [expr {$y_follower_low - 0.275}] [row_at f 12] [row_at k1 9.5] [row_at k2 9.5]]
draw_riser JXMID   $rise(JXMID)   [list [row_at k1 3.5] [row_at k2 3.5] [row_at j1 14] [row_at j2 14]]
draw_riser SINKMID $rise(SINKMID) [list [row_at s1 11] [row_at s2 11] [row_at f 16]]
draw_riser COPYMID $rise(COPYMID) [list [row_at s1 14] [row_at s2 14] [row_at f 14]]
draw_riser COPY    $rise(COPY)    [list [row_at f 0.5] [row_at f 10] [row_at c2 2] [row_at c1 2] \
    [row_pad m2 25] [row_pad m1 25] [row_at k1 11.5] [row_at k2 11.5]]
draw_riser JCMID   $rise(JCMID)   [list [row_at k1 5.5] [row_at k2 5.5] [row_at j1 18] [row_at j2 18]]
draw_riser NCAS    $rise(NCAS)    [list [row_pad f 1 0] [row_pad f 20 0] [row_at j1 26] [row_at j2 26]]
draw_riser JDMID   $rise(JDMID)   [list [row_at k1 7.5] [row_at k2 7.5] [row_at j1 10] [row_at j2 10]]
draw_riser IB      $rise(IB)      [list [row_at f 2.0] [row_pad f 5 0]]
draw_riser PCAS    $rise(PCAS)    [list [row_at f 4.4] [row_pad c2 25] [row_pad c1 25] [row_at k1 1.0] \
    [row_pad k1 4.5] [row_pad k1 20] [row_pad k2 20]]
draw_riser INMID   $rise(INMID)   [list [row_at c2 12] [row_at c1 12] [row_at m2 8] [row_at m1 8]]
draw_riser ZMID    $rise(ZMID)    [list [row_at c2 16] [row_at c1 16] [row_at m2 13] [row_at m1 13]]
draw_riser DMID    $rise(DMID)    [list [row_at c2 20] [row_at c1 20] [row_at m2 18] [row_at m1 18]]
draw_riser ISNS    $rise(ISNS)    [list [row_at c2 5] [row_at c1 5]]
draw_wire metal3 VSS [expr {$rise(VSS) - 0.2}] 20.0 [expr {$rise(VSS) + 0.2}] $y_s1
draw_riser VSS     $rise(VSS)     [list $y_s1 [row_at s1 3.5] $y_s2 [row_at s2 3.5] $y_f [row_at f 0.8]]
draw_riser PBIAS   $rise(PBIAS)   [list [row_at f 3.2] [row_at j1 6] [row_pad j1 28] [row_at j2 6] [row_pad j2 28]]
draw_riser NBIAS   $rise(NBIAS)   [list [row_at s1 9.5] [row_pad s1 20 0] [row_at s2 9.5] [row_pad s2 20 0] \
    [row_at k1 13.5] [row_at k2 13.5]]
draw_riser FOLD    $rise(FOLD)    [list [row_at s1 17] [row_at s2 17] [row_pad k1 20]]
draw_riser CTRL    $rise(CTRL)    [list $y_cap_bus [row_at s1 12.5] [row_at s2 12.5] [row_at k1 7.5]]
draw_riser VIN     $rise(VIN)     [list $y_m2 [row_at m2 3] $y_m1 [row_at m1 3] \
    $y_k1 [row_at k1 3.2] $y_j1 [row_at j1 2] $y_j2 [row_at j2 2]]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

draw_port VIN     metal3 $rise(VIN) [row_at j2 2]
draw_port VSS     metal2 1.0 $y_a
draw_port VOUT    metal2 [expr {$x_fold - 2.0}] [row_at k1 17.5]
draw_port PG      metal2 [expr {$x_rep + 1.0}] [expr {$y_rep_low - 0.32}]
draw_port ISNS    metal3 $rise(ISNS) [row_at c1 5]
draw_port VSNS    metal1 $sense_x(1) $sense_top
draw_port SNSRTN  metal1 $sense_x(4) $sense_top
draw_port IB      metal3 $rise(IB) [row_pad f 5 0]
draw_port STARTUP metal2 [expr {$x_st + 1.3}] [row_pad f 1 0]

# ==============================================================================
# Output
# ==============================================================================
# The generator cells live only in memory, so the drawing is flattened into
# sense_core before it is written.

select top cell
expand
flatten sense_core
load sense_core
select top cell
save sense_core
gds write sense_core.gds
quit -noprompt
