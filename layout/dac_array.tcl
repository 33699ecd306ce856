# ============================================================================
# dac_array.tcl   common-centroid layout of the DAC and offset array
# ============================================================================
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/dac_array.tcl
# Every length is in um, and the kit's generators draw each device centred on
# its own origin.

set gds_file build/layout/dac_array.gds
file mkdir [file dirname $gds_file]

load dac_array -force
units internal
snap internal

# ----------------------------------------------------------------------------
# Drawing primitives
# ----------------------------------------------------------------------------
proc at {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [at $x1] [at $y1] [at $x2] [at $y2]
    paint $layer
}

# via1 or via2 with its cut area w x h centred on x y, and metal pads around
proc via {cut x y {w 0} {h 0}} {
    if {$cut eq "via1"} {
        set size 0.26
        set layers {metal1 metal2}
        set pad 0.03
    } else {
        set size 0.28
        set layers {metal2 metal3}
        set pad 0.06
    }
    set w [expr {max($w, $size) / 2.0}]
    set h [expr {max($h, $size) / 2.0}]
    foreach layer $layers {
        rect $layer [expr {$x - $w - $pad}] [expr {$y - $h - $pad}] \
            [expr {$x + $w + $pad}] [expr {$y + $h + $pad}]
    }
    rect $cut [expr {$x - $w}] [expr {$y - $h}] [expr {$x + $w}] [expr {$y + $h}]
}

proc stack {x y} {
    via via1 $x $y
    via via2 $x $y
}

proc hline {layer x1 x2 y {width 0.23}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] \
        [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc vline {layer x y1 y2 {width 0.32}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] \
        [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# One generated cell for each kind of device, placed as its own instance for
# every sub-unit. No device is a multiplier.
set kinds {
    pmirror  pfet_01v8      {w 20   l 15}
    pcasc    pfet_01v8_lvt  {w 4    l 0.5}
    pswitch  pfet_01v8_lvt  {w 4    l 0.35}
    pbias    pfet_01v8_lvt  {w 0.5  l 2}
    nmirror  nfet_01v8      {w 8    l 20}
    ncasc    nfet_01v8      {w 2    l 0.5}
    nswitch  nfet_01v8_lvt  {w 2    l 0.15}
    nkey     nfet_01v8_lvt  {w 4    l 0.15}
    nbias    nfet_01v8      {w 0.42 l 5}
}

load prototypes -force
set slot 0
foreach {kind device size} $kinds {
    box values [at [expr {$slot * 40}]] 0 [at [expr {$slot * 40}]] 0
    magic::gencell sky130::sky130_fd_pr__$device $kind {*}$size nf 1 guard 0
    set cell($kind) [instance list celldef $kind]
    incr slot
}
load dac_array

proc place {kind name x y} {
    global cell
    box values [at $x] [at $y] [at $x] [at $y]
    getcell $cell($kind) child 0 0
    identify $name
}

# Terminal geometry of the generated devices: centre of the source and drain
# strips (x), their half length, centre of the gate contact strips (y) and
# the half width of those strips.
array set strip_x {pmirror 7.645  pcasc 0.395 pswitch 0.32 pbias 1.145
                   nmirror 10.145 ncasc 0.395 nswitch 0.22 nkey 0.22 nbias 2.645}
array set strip_h {pmirror 10     pcasc 2     pswitch 2    pbias 0.25
                   nmirror 4      ncasc 1     nswitch 1    nkey 2     nbias 0.21}
array set gate_y  {pmirror 10.32  pcasc 2.32  pswitch 2.32 pbias 0.57
                   nmirror 4.275  ncasc 1.275 nswitch 1.275 nkey 2.275 nbias 0.485}
array set gate_w  {pmirror 7.48   pcasc 0.23  pswitch 0.155 pbias 0.98
                   nmirror 9.98   ncasc 0.23  nswitch 0.145 nkey 0.145 nbias 2.48}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# Unit patterns, bottom row first. Every unit is two pairs of sub-units
# mirrored through the centre of its block. Sub-unit 1, the one that feeds
# the output in both ranges, is starred; in each block the starred sub-units
# of the XP side have the same centroid as those of the XM side.
set pattern(p) {
    {pp1  pm1  pp2  pr   pm2  pp3  pm3}
    {pm3  pp2  pm1* pr   pp1* pm2  pp3}
    {pp3  pm2  pp1  pr   pm1  pp2* pm3*}
    {pm3  pp3* pm2* pr   pp2  pm1  pp1}
}
# Sub-unit 1 of A sits in the top row and that of B in the second, next to
# the stages of their keys, so that the key nodes stay short (below).
set pattern(n) {
    {np1  nm1  na   np2  nm2}
    {np2  nm1  nb*  np1* nm2*}
    {nb   na   nr   na   nb}
    {nm2  np1  nb   nm1* np2*}
    {nm2  np2  na*  nm1  np1}
}

# Tracks over each row of mirrors, bottom first. A row carries the track of
# its block's reference gate and those of the units with a tile in it
# (steered nets, below).
set tracks(p) {pp1_hi pm1_hi pp2_hi pp1_lo pm1_lo pp2_lo PREF pm2_lo pp3_lo pm3_lo pm2_hi pp3_hi pm3_hi}
set tracks(n) {unit_a na_hi np1_hi nm1_hi np1_lo nm1_lo NREF np2_lo nm2_lo np2_hi nm2_hi nb_hi unit_b}

# Vertical straps east of the arrays, by column. XP and XM take the same
# columns in both blocks.
set straps(p) {PREF PCASB XP XM pp1_lo pp1_hi pm1_lo pm1_hi pp2_lo pp2_hi pm2_lo pm2_hi
               pp3_lo pp3_hi pm3_lo pm3_hi}
set straps(n) {NREF NCASB XP XM np1_lo np1_hi nm1_lo nm1_hi np2_lo np2_hi nm2_lo nm2_hi
               na_hi nb_hi unit_a unit_b}

# Steered nets move between XP and XM: the node of unit A or B (with its
# sub-units 2 to 4 in the +/-10 uA range) on every change of code, and the
# nodes of the chopped units on every chop edge. Each such move carries the
# net's capacitance times the OTA's input offset from one side to the other,
# a charge that neither CHOP nor the rotation reverses (design notes,
# section 1.10). So every track but the reference gates runs only where it
# is needed: only in a row with a tile on it, from the westmost such tile
# to its strap, and its strap only between its lowest and highest via.
set steered_nets {}
foreach net [concat $tracks(p) $tracks(n)] {
    if {$net ni {PREF NREF}} {
        lappend steered_nets $net
    }
}

# Block geometry: devices, pitches, centre of the first tile, grid size,
# cascode offset from its mirror, lowest track, bias nets and taps
array set block {
    p,mirror pmirror  p,casc pcasc  p,pitch_x 17  p,pitch_y 28
    p,x0 16.03  p,y0 136.25  p,cols 9  p,rows 6
    p,casc_x 8.04   p,casc_y 13.5  p,track0 -7.2
    p,gate PREF  p,cas PCASB  p,tap_x 8.5   p,tap nsd  p,tap_contact nsc
    n,mirror nmirror  n,casc ncasc  n,pitch_x 22  n,pitch_y 16
    n,x0 17.585 n,y0 8   n,cols 7  n,rows 7
    n,casc_x 10.54  n,casc_y 6.5   n,track0 -4.0
    n,gate NREF  n,cas NCASB  n,tap_x 11.0  n,tap psd  n,tap_contact psc
}

# The bias feed takes the middle place of the NMOS block's bottom row of
# dummies (column, row).
set feed_tile {3 0}

set track_pitch 0.8
set strap_x0    162
set switch_x    179

# Gate straps east of the switch column, dump first. Every gate reaches its
# strap on metal1 and dump on metal2.
set side {dump RANGE CHOP chop_n range_n home_n swap_n home swap KAP KAM KBP KBM}
set index 0
foreach net $side {
    set side_x($net) [expr {188.5 + $index}]
    incr index
}

# Guard ring centre lines; the decode row sits between the two rings
set ring_left   5.0
set ring_right  203.0
set n_ring_low  2.0
set n_ring_high 110.0
set cell_y      115.4
set p_ring_low  124.0
set p_ring_high 288.25

proc strap_x {side net} {
    global straps strap_x0
    return [expr {$strap_x0 + [lsearch -exact $straps($side) $net]}]
}

# A strap of either block, found by name
proc strap_x_any {net} {
    global straps
    if {[lsearch -exact $straps(p) $net] >= 0} {return [strap_x p $net]}
    return [strap_x n $net]
}

proc col_x {side col} {
    global block
    return [expr {$block($side,x0) + $col * $block($side,pitch_x)}]
}

proc row_y {side row} {
    global block
    return [expr {$block($side,y0) + $row * $block($side,pitch_y)}]
}

proc track_y {side row net} {
    global tracks block track_pitch
    set index [lsearch -exact $tracks($side) $net]
    return [expr {[row_y $side $row] + $block($side,track0) + $index * $track_pitch}]
}

# ----------------------------------------------------------------------------
# Mirror array
# ----------------------------------------------------------------------------
# Each tile is a mirror sub-unit with its cascode to the north-east. The
# mirror drain reaches the cascode source on metal2, and the cascode drain
# drops on metal2 to the tracks over the mirror. Every drop has the same
# length, whichever track it lands on.
proc tile {side unit sub col row} {
    global block strip_x strip_h gate_y
    set mirror $block($side,mirror)
    set casc   $block($side,casc)
    set x [col_x $side $col]
    set y [row_y $side $row]
    set cx [expr {$x + $block($side,casc_x)}]
    set cy [expr {$y + $block($side,casc_y)}]

    place $mirror ${unit}_m$sub $x $y
    place $casc   ${unit}_c$sub $cx $cy

    # drain to cascode source
    set dx [expr {$x + $strip_x($mirror)}]
    set top [expr {$y + $strip_h($mirror) - 0.4}]
    set length [expr {0.4 * $strip_h($mirror)}]
    via via1 $dx [expr {$top - $length / 2}] 0.26 $length
    set sy_low  [expr {$cy - 0.85 * $strip_h($casc)}]
    set sy_high [expr {$cy + 0.85 * $strip_h($casc)}]
    via via1 $dx $cy 0.26 [expr {$sy_high - $sy_low}]
    vline metal2 $dx [expr {$top - $length}] $sy_high

    # cascode drain to its track: sub-unit 1 of a steered unit goes to the
    # unit's own swap pair, A and B to their keys, the rest to the unit's
    # steering stage
    if {$unit eq "pr"} {
        set net PREF
    } elseif {$unit eq "nr"} {
        set net NREF
    } elseif {$sub == 1} {
        switch -glob $unit {
            na      {set net unit_a}
            nb      {set net unit_b}
            default {set net ${unit}_lo}
        }
    } else {
        set net ${unit}_hi
    }
    set ddx [expr {$cx + $strip_x($casc)}]
    via via1 $ddx $cy 0.26 [expr {$sy_high - $sy_low}]
    set bottom [expr {$y + $block($side,track0) - 0.4}]
    vline metal2 $ddx $sy_high $bottom
    via via2 $ddx [track_y $side $row $net]
    lappend ::drops($side,$row,$net) $ddx

    # gate to the bias line under the row
    set gy [expr {$y - $gate_y($mirror)}]
    rect metal1 [expr {$x - 1}] [expr {$gy - 0.5}] [expr {$x + 1}] $gy
}

# Dummies have gate, source and drain tied to the supply, so LVS drops them.
proc dummy {side col row} {
    global block strip_x strip_h gate_y gate_w
    set mirror $block($side,mirror)
    set x [col_x $side $col]
    set y [row_y $side $row]
    place $mirror dummy_${side}_${col}_$row $x $y
    set sx  [expr {$strip_x($mirror) + 0.115}]
    set low [expr {$y + $strip_h($mirror) - 0.2}]
    set high [expr {$y + $gate_y($mirror) + 0.115}]
    rect metal1 [expr {$x - $sx}] $low [expr {$x - $gate_w($mirror)}] $high
    rect metal1 [expr {$x + $gate_w($mirror)}] $low [expr {$x + $sx}] $high
}

proc array_block {side} {
    global block pattern strip_x strip_h gate_y gate_w tracks straps strap_x0 feed_tile
    set cols $block($side,cols)
    set rows $block($side,rows)
    set mirror $block($side,mirror)

    # sub-unit 1 is the starred one, the others count on from 2
    set row 1
    foreach line $pattern($side) {
        set col 1
        foreach entry $line {
            set unit [string trimright $entry *]
            if {![info exists next($unit)]} {
                set next($unit) [expr {[string match ?r $unit] ? 1 : 2}]
            }
            if {$entry ne $unit} {
                set sub 1
            } else {
                set sub $next($unit)
                incr next($unit)
            }
            tile $side $unit $sub $col $row
            incr col
        }
        incr row
    }

    # dummy ring, less the place of the bias feed
    for {set col 0} {$col < $cols} {incr col} {
        for {set row 0} {$row < $rows} {incr row} {
            if {$side eq "n" && [list $col $row] eq $feed_tile} {
                continue
            }
            if {$col == 0 || $row == 0 || $col == $cols - 1 || $row == $rows - 1} {
                dummy $side $col $row
            }
        }
    }

    # supply stripes on every mirror source
    set ring_low  [expr {$side eq "p" ? $::p_ring_low  : $::n_ring_low}]
    set ring_high [expr {$side eq "p" ? $::p_ring_high : $::n_ring_high}]
    set length [expr {1.92 * $strip_h($mirror)}]
    for {set col 0} {$col < $cols} {incr col} {
        set sx [expr {[col_x $side $col] - $strip_x($mirror)}]
        vline metal2 $sx $ring_low [expr {$ring_high + 0.4}]
        via via1 $sx [expr {$ring_low + 0.2}]
        via via1 $sx [expr {$ring_high + 0.2}]
        for {set row 0} {$row < $rows} {incr row} {
            via via1 $sx [row_y $side $row] 0.26 $length
        }
    }

    # Well and substrate taps between the mirror columns, within the 15 um
    # that latch-up allows. Each tap reaches its supply on local interconnect
    # through the source of the mirror to its east, or through the drain of
    # the last dummy.
    set half $strip_h($mirror)
    for {set col 0} {$col < $cols} {incr col} {
        set x [col_x $side $col]
        set tx [expr {$x + $block($side,tap_x)}]
        if {$col < $cols - 1} {
            set reach [expr {[col_x $side [expr {$col + 1}]] - $strip_x($mirror)}]
        } else {
            set reach [expr {$x + $strip_x($mirror)}]
        }
        for {set row 0} {$row < $rows} {incr row} {
            set y [row_y $side $row]
            rect $block($side,tap) [expr {$tx - 0.25}] [expr {$y - $half}] [expr {$tx + 0.25}] [expr {$y + $half}]
            rect locali [expr {$tx - 0.2}] [expr {$y - $half + 0.1}] [expr {$tx + 0.2}] [expr {$y + $half - 0.1}]
            rect $block($side,tap_contact) [expr {$tx - 0.085}] [expr {$y - $half + 0.3}] \
                [expr {$tx + 0.085}] [expr {$y + $half - 0.3}]
            hline locali $tx $reach $y 0.3
        }
    }

    # gate and cascode bias lines, tracks
    set left [expr {[col_x $side 0] - $strip_x($mirror) - 0.5}]
    set track_end [expr {$strap_x0 + [llength $straps($side)] - 0.55}]
    for {set row 1} {$row < $rows - 1} {incr row} {
        set y [row_y $side $row]
        set gate_line [expr {$y - $gate_y($mirror) - 0.425}]
        set first [expr {[col_x $side 1] - $gate_w($mirror)}]
        set gate_strap [strap_x $side $block($side,gate)]
        hline metal1 $first $gate_strap $gate_line
        via via1 $gate_strap $gate_line

        set cas_line [expr {$y + $block($side,casc_y) + $gate_y($block($side,casc))}]
        set first [expr {[col_x $side 1] + $block($side,casc_x) - $gate_w($block($side,casc))}]
        set cas_strap [strap_x $side $block($side,cas)]
        hline metal1 $first $cas_strap $cas_line
        via via1 $cas_strap $cas_line

        foreach net $tracks($side) {
            set ty [track_y $side $row $net]
            if {[lsearch -exact $::steered_nets $net] < 0} {
                hline metal3 $left $track_end $ty 0.4
            } elseif {[info exists ::drops($side,$row,$net)]} {
                set west [expr {[tcl::mathfunc::min {*}$::drops($side,$row,$net)] - 0.2}]
                hline metal3 $west $track_end $ty 0.4
                lappend ::strap_y($net) $ty
            } else {
                continue
            }
            via via2 [strap_x $side $net] $ty
        }
    }
}

array_block p
array_block n

# ----------------------------------------------------------------------------
# Bias feed
# ----------------------------------------------------------------------------
# One more NMOS sub-unit, with no cascode, in its place in the ring of
# dummies. Its source is on the supply stripe like every other's, its gate
# line runs under the row to the NREF strap, and its drain drops on metal2
# to the IBIAS pin.
lassign $feed_tile col row
set x [col_x n $col]
set y [row_y n $row]
place nmirror nf_m1 $x $y
set gy [expr {$y - $gate_y(nmirror)}]
rect metal1 [expr {$x - 1}] [expr {$gy - 0.5}] [expr {$x + 1}] $gy
hline metal1 [expr {$x - 1}] [strap_x n NREF] [expr {$gy - 0.425}]
via via1 [strap_x n NREF] [expr {$gy - 0.425}]
set feed_x [expr {$x + $strip_x(nmirror)}]
set feed_top [expr {$y - 0.8}]
via via1 $feed_x [expr {$feed_top - 1.2}] 0.26 2.4

# ----------------------------------------------------------------------------
# Straps
# ----------------------------------------------------------------------------
set p_low  [expr {$p_ring_low + 1.0}]
set p_high [expr {$p_ring_high - 1.0}]
set n_low  [expr {$n_ring_low + 1.0}]
set n_high [expr {$n_ring_high - 1.0}]

# Straps that leave the array end in leads of their own, one height each,
# over the PMOS ring or under the NMOS ring, so that the pins stand apart:
# net, strap, pin position on the edge
set top    [expr {$p_ring_high + 1.5}]
set bottom [expr {$n_ring_low - 4.5}]
set leads_top [list \
    PREF  [strap_x p PREF]  48 \
    PCASB [strap_x p PCASB] 76 \
    XP    [strap_x p XP]    104 \
    XM    [strap_x p XM]    132 \
    RANGE $side_x(RANGE)    160 \
    CHOP  $side_x(CHOP)     188]
set leads_bottom [list \
    NREF  [strap_x n NREF]  38 \
    NCASB [strap_x n NCASB] 62 \
    KAP   $side_x(KAP)      118 \
    KAM   $side_x(KAM)      142 \
    KBP   $side_x(KBP)      166 \
    KBM   $side_x(KBM)      190]
set step 0
foreach {net x pin_x} $leads_top {
    set lead_y($net) [expr {$top + $step * 0.8}]
    set lead_x($net) $pin_x
    incr step
}
set step 0
foreach {net x pin_x} $leads_bottom {
    set lead_y($net) [expr {$bottom - $step * 0.8}]
    set lead_x($net) $pin_x
    incr step
}

vline metal2 [strap_x p PREF]  $p_low $lead_y(PREF)  0.5
vline metal2 [strap_x p PCASB] $p_low $lead_y(PCASB) 0.5
vline metal2 [strap_x n NREF]  $lead_y(NREF)  $n_high 0.5
vline metal2 [strap_x n NCASB] $lead_y(NCASB) $n_high 0.5
foreach net [lrange $straps(p) 4 end] {
    if {[lsearch -exact $steered_nets $net] < 0} {
        vline metal2 [strap_x p $net] $p_low $p_high 0.5
    }
}
foreach net [lrange $straps(n) 4 end] {
    if {[lsearch -exact $steered_nets $net] < 0} {
        vline metal2 [strap_x n $net] $n_low $n_high 0.5
    }
}
foreach net {XP XM} {
    vline metal2 [strap_x p $net] $n_low $lead_y($net) 0.5
}
foreach net $side {
    switch -glob $net {
        RANGE - CHOP {vline metal2 $side_x($net) $n_low $lead_y($net) 0.5}
        K*           {vline metal2 $side_x($net) $lead_y($net) $n_high 0.5}
        default      {vline metal2 $side_x($net) $n_low $p_high 0.5}
    }
}
# the drain of the bias feed, down to its pin
vline metal2 $feed_x [expr {$bottom - 0.2}] $feed_top

# ----------------------------------------------------------------------------
# Taps of the switch column
# ----------------------------------------------------------------------------
# The switches and diodes lie further than latch-up allows from the taps of
# the arrays, so a stripe of tap runs west of them from ring to ring of each
# block, merged with the ring at both ends.
proc tap_stripe {diff contact x y1 y2} {
    rect $diff    [expr {$x - 0.25}]  $y1 [expr {$x + 0.25}]  $y2
    rect locali   [expr {$x - 0.2}]   $y1 [expr {$x + 0.2}]   $y2
    rect $contact [expr {$x - 0.085}] [expr {$y1 + 1.0}] [expr {$x + 0.085}] [expr {$y2 - 1.0}]
}
set tap_x [expr {$switch_x - 0.7}]
tap_stripe nsd nsc $tap_x $p_ring_low $p_ring_high
tap_stripe psd psc $tap_x $n_ring_low $n_ring_high

# ----------------------------------------------------------------------------
# Steering switches and keys
# ----------------------------------------------------------------------------
# A stage is a row of switches of one kind, west to east, each given as its
# name, the nets of its west and east strips and its gate net. Facing strips
# of neighbours on one net share a metal1 bridge. Every node but dump rises
# or drops on metal2 to its net's level in the stage (levels: net, height
# over the stage) and runs west on metal3 to its strap; dump, always the east
# end, runs east on metal2 to its strap. The gates of the first `up` devices
# leave over the stage and the rest under it, each on its own metal1 line to
# its gate strap; the further west a device, the further out its line.
proc stage {kind y devices levels up} {
    global strip_x gate_y gate_w side_x switch_x
    set gap [expr {$kind eq "pswitch" ? 1.8 : 1.6}]
    set sx $strip_x($kind)
    set gy $gate_y($kind)
    set gw $gate_w($kind)
    set count [expr {[llength $devices] / 4}]
    set west_end [expr {[strap_x p XP] - 0.45}]

    set nodes {}
    set i 0
    foreach {name west east gate} $devices {
        set x [expr {$switch_x + 0.8 + $i * $gap}]
        place $kind $name $x $y
        if {[llength $nodes] && [lindex $nodes end 1] eq $west} {
            set wx [lindex $nodes end 0]
            rect metal1 [expr {$wx - 0.115}] [expr {$y - 0.16}] \
                [expr {$x - $sx + 0.115}] [expr {$y + 0.16}]
            lset nodes end [list [expr {($wx + $x - $sx) / 2}] $west]
        } else {
            lappend nodes [list [expr {$x - $sx}] $west]
        }
        lappend nodes [list [expr {$x + $sx}] $east]

        # gate, with the unused contact strip widened to the metal1 minimum area
        if {$i < $up} {
            set line [expr {$y + $gy + 0.58 + ($up - 1 - $i) * 0.46}]
            rect metal1 [expr {$x - $gw}] [expr {$y + $gy}] [expr {$x + $gw}] [expr {$line + 0.115}]
            hline metal1 [expr {$x - 0.25}] [expr {$x + 0.25}] [expr {$y - $gy}]
        } else {
            set line [expr {$y - $gy - 0.58 - ($count - 1 - $i) * 0.46}]
            rect metal1 [expr {$x - $gw}] [expr {$line - 0.115}] [expr {$x + $gw}] [expr {$y - $gy}]
            hline metal1 [expr {$x - 0.25}] [expr {$x + 0.25}] [expr {$y + $gy}]
        }
        hline metal1 [expr {$x - $gw}] $side_x($gate) $line
        via via1 $side_x($gate) $line
        incr i
    }

    foreach node $nodes {
        lassign $node x net
        via via1 $x $y
        if {$net eq "dump"} {
            hline metal2 $x $side_x(dump) $y 0.32
            continue
        }
        set level [expr {$y + [dict get $levels $net]}]
        if {$level != $y} {
            vline metal2 $x $y $level
        }
        via via2 $x $level
        hline metal3 $x $west_end $level 0.4
        via via2 [strap_x_any $net] $level
        if {[lsearch -exact $::steered_nets $net] >= 0} {
            lappend ::strap_y($net) $level
        }
    }
}

# The five switches of one offset or base unit at height y: the swap pair
# of sub-unit 1 (S1H, S1S) in the middle, flanked by the home and swap
# switches of sub-units 2 to 4 (SH, SS), with their dump switch (SD) at the
# east end. drains: of S1H, S1S, SH and SS; gates: of S1H, S1S, SH, SS, SD.
proc steer {kind unit drains gates y} {
    lassign $drains d1h d1s dh ds
    lassign $gates g1h g1s gh gs gd
    set lo ${unit}_lo
    set hi ${unit}_hi
    stage $kind $y [list \
        ${unit}_sh  $hi  $dh  $gh \
        ${unit}_s1h $d1h $lo  $g1h \
        ${unit}_s1s $lo  $d1s $g1s \
        ${unit}_ss  $ds  $hi  $gs \
        ${unit}_sd  $hi  dump $gd] \
        [list XP -1.2 XM -0.4 $lo 0.4 $hi 1.2] 2
}

# unit, drains of its switches S1H, S1S, SH and SS, height of its stage over
# the first active row. Each stage's levels lie between the tracks of two rows.
set y [row_y p 1]
foreach {unit d1h d1s dh ds height} {
    pp1  XP  XM  XP  XM   7.1
    pm1  XM  XP  XM  XP  16.1
    pp2  XP  XM  XP  XM  35.1
    pm2  XM  XP  XM  XP  44.1
    pp3  XP  XM  XP  XM  63.1
    pm3  XM  XP  XM  XP  72.1
} {
    steer pswitch $unit [list $d1h $d1s $dh $ds] {CHOP chop_n home_n swap_n RANGE} \
        [expr {$y + $height}]
}
set y [row_y n 1]
foreach {unit d1h d1s dh ds height} {
    np1  XP  XM  XP  XM   8.8
    nm1  XM  XP  XM  XP  24.8
    np2  XP  XM  XP  XM  40.8
    nm2  XM  XP  XM  XP  56.8
} {
    steer nswitch $unit [list $d1h $d1s $dh $ds] {chop_n CHOP home swap range_n} \
        [expr {$y + $height}]
}

# Units A and B switch sub-units 2 to 4 between their key node and dump; the
# keys hand the key node to either side. A sits over the last row of tracks,
# B under the first.
set y [row_y n 0]
stage nswitch [expr {$y + 96}] {na_so unit_a na_hi RANGE  na_sd na_hi dump range_n} \
    {unit_a -0.4 na_hi 0.4} 1
stage nkey    [expr {$y + 90}] {key_ap XP unit_a KAP  key_am unit_a XM KAM} \
    {XP -0.8 unit_a 0 XM 0.8} 1
stage nswitch [expr {$y + 8}]  {nb_so unit_b nb_hi RANGE  nb_sd nb_hi dump range_n} \
    {unit_b -0.4 nb_hi 0.4} 1
stage nkey    [expr {$y + 2}]  {key_bp XP unit_b KBP  key_bm unit_b XM KBM} \
    {XP -0.8 unit_b 0 XM 0.8} 1

# straps of the steered nets, between their lowest and highest via
foreach net $steered_nets {
    set ys [lsort -real $strap_y($net)]
    vline metal2 [strap_x_any $net] [expr {[lindex $ys 0] - 0.2}] [expr {[lindex $ys end] + 0.2}] 0.5
}

# ----------------------------------------------------------------------------
# Cascode bias diodes
# ----------------------------------------------------------------------------
# Each diode's source runs on metal1 to the east side of its guard ring.
proc diode {kind name net x y} {
    global strip_x strip_h gate_y gate_w ring_right
    place $kind $name $x $y
    set sx $strip_x($kind)
    rect metal1 [expr {$x - $sx - 0.115}] $y [expr {$x - $gate_w($kind)}] \
        [expr {$y + $gate_y($kind) + 0.115}]
    stack [expr {$x - $sx}] $y
    hline metal3 [expr {$x - $sx}] [expr {[strap_x_any $net] - 0.45}] $y 0.4
    via via2 [strap_x_any $net] $y
    hline metal1 [expr {$x + $sx - 0.115}] $ring_right $y
}
diode pbias pcas PCASB [expr {$switch_x + 1.5}] [expr {[row_y p 4] + 5}]
diode nbias ncas NCASB [expr {$switch_x + 3.0}] [expr {[row_y n 0] - 3.5}]

# ----------------------------------------------------------------------------
# Range and chop decode
# ----------------------------------------------------------------------------
# Six kit cells abut in a row between the two guard rings. Their well is
# joined to the PMOS block well, and their rails run to the rings. Every
# input drops on metal2 to its net's level under the row, every output
# rises to its level over it, and the levels run east on metal3 to the gate
# straps, which carry the decoded nets to the switches.
# kit cell, instance, inputs (pin, net), output net
set decode {
    inv_1    range_inv  {A RANGE}           range_n
    inv_1    chop_inv   {A CHOP}            chop_n
    nand2_1  home_nand  {A RANGE B chop_n}  home_n
    nand2_1  swap_nand  {A RANGE B CHOP}    swap_n
    inv_1    home_inv   {A home_n}          home
    inv_1    swap_inv   {A swap_n}          swap
}
# contact on each pin's local interconnect, from the cell's origin
array set access {
    inv_1,A   {0.485 1.195}  inv_1,Y   {0.935 1.785}
    nand2_1,A {1.105 1.195}  nand2_1,B {0.265 1.195}  nand2_1,Y {0.70 1.90}
}
set under {RANGE CHOP chop_n home_n swap_n}
set over  {range_n chop_n home_n swap_n home swap}

proc decode_pin {x y net level} {
    global side_x
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    via via1 $x $y
    vline metal2 $x $y $level 0.2
    via via2 $x $level
    hline metal3 $x $side_x($net) $level 0.4
    via via2 $side_x($net) $level
}

set cell_x [expr {$switch_x + 0.2}]
set x $cell_x
foreach {library name inputs output} $decode {
    box values [at $x] [at $cell_y] [at $x] [at $cell_y]
    getcell sky130_fd_sc_hd__$library child 0 0
    identify $name
    foreach {pin net} $inputs {
        lassign $access($library,$pin) px py
        set level [expr {$n_ring_high + 1.2 + [lsearch -exact $under $net] * 0.8}]
        decode_pin [expr {$x + $px}] [expr {$cell_y + $py}] $net $level
    }
    lassign $access($library,Y) px py
    set level [expr {$cell_y + 3.6 + [lsearch -exact $over $output] * 0.8}]
    decode_pin [expr {$x + $px}] [expr {$cell_y + $py}] $output $level

    rect metal1 [expr {$x + 0.2}] [expr {$cell_y + 2.9}] [expr {$x + 1.18}] $p_ring_low
    rect metal1 [expr {$x + 0.2}] $n_ring_high [expr {$x + 1.18}] [expr {$cell_y - 0.2}]
    set x [expr {$x + 1.38}]
}
rect nwell [expr {$cell_x - 0.19}] [expr {$cell_y + 1.305}] [expr {$x + 0.19}] $p_ring_low

# ----------------------------------------------------------------------------
# Guard rings
# ----------------------------------------------------------------------------
# Each side is 1 um of tap, with the diffusion contacts in one lane and the
# metal1 contacts in the other. Contacts stop short of the corners. Metal1
# covers -0.05 to +0.45 um from the centre line, where the supply stripes land.
proc ring {diff contact x1 y1 x2 y2} {
    foreach {ax ay bx by horizontal} [list $x1 $y1 $x2 $y1 1  $x1 $y2 $x2 $y2 1 \
                                           $x1 $y1 $x1 $y2 0  $x2 $y1 $x2 $y2 0] {
        rect $diff  [expr {$ax - 0.5}]  [expr {$ay - 0.5}]  [expr {$bx + 0.5}]  [expr {$by + 0.5}]
        rect locali [expr {$ax - 0.45}] [expr {$ay - 0.45}] [expr {$bx + 0.45}] [expr {$by + 0.45}]
        if {$horizontal} {
            rect metal1   [expr {$ax - 0.45}] [expr {$ay - 0.05}]  [expr {$bx + 0.45}] [expr {$by + 0.45}]
            rect $contact [expr {$ax + 0.8}]  [expr {$ay - 0.285}] [expr {$bx - 0.8}]  [expr {$by - 0.115}]
            rect mcon     [expr {$ax + 0.8}]  [expr {$ay + 0.115}] [expr {$bx - 0.8}]  [expr {$by + 0.285}]
        } else {
            rect metal1   [expr {$ax - 0.05}]  [expr {$ay - 0.45}] [expr {$bx + 0.45}]  [expr {$by + 0.45}]
            rect $contact [expr {$ax - 0.285}] [expr {$ay + 0.8}]  [expr {$bx - 0.115}] [expr {$by - 0.8}]
            rect mcon     [expr {$ax + 0.115}] [expr {$ay + 0.8}]  [expr {$bx + 0.285}] [expr {$by - 0.8}]
        }
    }
}

rect nwell [expr {$ring_left - 0.75}] [expr {$p_ring_low - 0.75}] \
    [expr {$ring_right + 0.75}] [expr {$p_ring_high + 0.75}]
ring nsd nsc $ring_left $p_ring_low $ring_right $p_ring_high
ring psd psc $ring_left $n_ring_low $ring_right $n_ring_high

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
proc pin {name index layer x y} {
    box values [at [expr {$x - 0.15}]] [at [expr {$y - 0.15}]] \
        [at [expr {$x + 0.15}]] [at [expr {$y + 0.15}]]
    label $name c $layer
    port make $index
}

# leads from the straps to their pins
foreach {net x pin_x} [concat $leads_top $leads_bottom] {
    via via2 $x $lead_y($net)
    hline metal3 $x $pin_x $lead_y($net) 0.4
    rect metal3 [expr {$pin_x - 0.2}] [expr {$lead_y($net) - 0.2}] \
        [expr {$pin_x + 0.2}] [expr {$lead_y($net) + 0.2}]
}

# supply tabs out of the rings, so that their pins stand by the others
set vdd_x 20
set vss_x 14
rect metal1 [expr {$vdd_x - 0.5}] $p_ring_high [expr {$vdd_x + 0.5}] [expr {$top + 0.2}]
rect metal1 [expr {$vss_x - 0.5}] [expr {$bottom - 0.2}] [expr {$vss_x + 0.5}] $n_ring_low

# in the order of the schematic's ports
set index 1
foreach {name layer x y} [list \
    VDD   metal1 $vdd_x         $top \
    VSS   metal1 $vss_x         $bottom \
    XP    metal3 $lead_x(XP)    $lead_y(XP) \
    XM    metal3 $lead_x(XM)    $lead_y(XM) \
    KAP   metal3 $lead_x(KAP)   $lead_y(KAP) \
    KAM   metal3 $lead_x(KAM)   $lead_y(KAM) \
    KBP   metal3 $lead_x(KBP)   $lead_y(KBP) \
    KBM   metal3 $lead_x(KBM)   $lead_y(KBM) \
    RANGE metal3 $lead_x(RANGE) $lead_y(RANGE) \
    CHOP  metal3 $lead_x(CHOP)  $lead_y(CHOP) \
    PREF  metal3 $lead_x(PREF)  $lead_y(PREF) \
    NREF  metal3 $lead_x(NREF)  $lead_y(NREF) \
    PCASB metal3 $lead_x(PCASB) $lead_y(PCASB) \
    NCASB metal3 $lead_x(NCASB) $lead_y(NCASB) \
    IBIAS metal2 $feed_x        $bottom] {
    pin $name $index $layer $x $y
    incr index
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
select top cell
gds write $gds_file
puts "dac_array: wrote $gds_file"
quit -noprompt
