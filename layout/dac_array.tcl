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
set pattern(n) {
    {np1  nm1  na*  np2  nm2}
    {np2  nm1  nb*  np1* nm2*}
    {nb   na   nr   na   nb}
    {nm2  np1  nb   nm1* np2*}
    {nm2  np2  na   nm1  np1}
}

# Tracks over each row of mirrors, bottom first. XP and XM run the whole
# width of every row, so both sides carry the same metal.
set tracks(p) {pp1_hi pm1_hi pp2_hi XP PREF XM pm2_hi pp3_hi pm3_hi}
set tracks(n) {unit_a na_hi np1_hi nm1_hi XP NREF XM np2_hi nm2_hi nb_hi unit_b}

# Vertical straps east of the arrays, by column
set straps(p) {PREF PCASB XP XM pp1_hi pm1_hi pp2_hi pm2_hi pp3_hi pm3_hi}
set straps(n) {NREF NCASB XP XM np1_hi nm1_hi np2_hi nm2_hi na_hi nb_hi unit_a unit_b}

# Block geometry: devices, pitches, centre of the first tile, grid size,
# cascode offset from its mirror, lowest track, bias nets and taps
array set block {
    p,mirror pmirror  p,casc pcasc  p,pitch_x 17  p,pitch_y 28
    p,x0 16.03  p,y0 127  p,cols 9  p,rows 6
    p,casc_x 8.04   p,casc_y 13.5  p,track0 -7.2
    p,gate PREF  p,cas PCASB  p,tap_x 8.5   p,tap nsd  p,tap_contact nsc
    n,mirror nmirror  n,casc ncasc  n,pitch_x 22  n,pitch_y 16
    n,x0 17.585 n,y0 8   n,cols 7  n,rows 7
    n,casc_x 10.54  n,casc_y 6.5   n,track0 -4.0
    n,gate NREF  n,cas NCASB  n,tap_x 11.0  n,tap psd  n,tap_contact psc
}

set track_pitch 0.8
set strap_x0    162
set switch_x    175

# Right-hand straps of the switch column
array set side_x {dump 179 RANGE 180 range_n 181 KAP 182 KAM 183 KBP 184 KBM 185}

# Guard ring centre lines
set ring_left   5.0
set ring_right  187.5
set n_ring_low  2.0
set n_ring_high 110.0
set inv_y       111.0
set p_ring_low  114.75
set p_ring_high 279.0

proc strap_x {side net} {
    global straps strap_x0
    return [expr {$strap_x0 + [lsearch -exact $straps($side) $net]}]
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

    # cascode drain to its track
    if {$unit eq "pr"} {
        set net PREF
    } elseif {$unit eq "nr"} {
        set net NREF
    } elseif {$sub == 1} {
        switch -glob $unit {
            pp* - np* {set net XP}
            pm* - nm* {set net XM}
            na        {set net unit_a}
            nb        {set net unit_b}
        }
    } else {
        set net ${unit}_hi
    }
    set ddx [expr {$cx + $strip_x($casc)}]
    via via1 $ddx $cy 0.26 [expr {$sy_high - $sy_low}]
    set bottom [expr {$y + $block($side,track0) - 0.4}]
    vline metal2 $ddx $sy_high $bottom
    via via2 $ddx [track_y $side $row $net]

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
    global block pattern strip_x strip_h gate_y gate_w tracks strap_x0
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

    # dummy ring
    for {set col 0} {$col < $cols} {incr col} {
        for {set row 0} {$row < $rows} {incr row} {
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
    set track_end [expr {$strap_x0 + 11.45}]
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
            hline metal3 $left $track_end $ty 0.4
            via via2 [strap_x $side $net] $ty
        }
    }
}

array_block p
array_block n

# ----------------------------------------------------------------------------
# Straps
# ----------------------------------------------------------------------------
set p_low  [expr {$p_ring_low + 1.0}]
set p_high [expr {$p_ring_high - 1.0}]
set n_low  [expr {$n_ring_low + 1.0}]
set n_high [expr {$n_ring_high - 1.0}]
set top    [expr {$p_ring_high + 1.5}]
set bottom [expr {$n_ring_low - 1.5}]

foreach net {PREF PCASB} {
    vline metal2 [strap_x p $net] $p_low $top 0.5
}
foreach net {NREF NCASB} {
    vline metal2 [strap_x n $net] $bottom $n_high 0.5
}
foreach net {pp1_hi pm1_hi pp2_hi pm2_hi pp3_hi pm3_hi} {
    vline metal2 [strap_x p $net] $p_low $p_high 0.5
}
foreach net {np1_hi nm1_hi np2_hi nm2_hi na_hi nb_hi unit_a unit_b} {
    vline metal2 [strap_x n $net] $n_low $n_high 0.5
}
foreach net {XP XM} {
    vline metal2 [strap_x p $net] $n_low $top 0.5
}
vline metal2 $side_x(dump)    $n_low $p_high 0.5
vline metal2 $side_x(RANGE)   $n_low $top    0.5
vline metal2 $side_x(range_n) $n_low $p_high 0.5
foreach net {KAP KAM KBP KBM} {
    vline metal2 $side_x($net) $bottom $n_high 0.5
}

# ----------------------------------------------------------------------------
# Range switches and keys
# ----------------------------------------------------------------------------
# A pair is two devices that share the node between them (the unit's switched
# node, or unit_a or unit_b for the keys). The west device's gate climbs over
# the east one on its way to the gate straps.
proc pair {kind west east x y west_drain shared east_drain west_gate east_gate} {
    global strip_x strip_h gate_y gate_w side_x
    set gap [expr {$kind eq "pswitch" ? 1.8 : 1.6}]
    set ex [expr {$x + $gap}]
    place $kind $west $x $y
    place $kind $east $ex $y
    set sx $strip_x($kind)
    set lead [expr {$strip_h($kind) > 1.5 ? 0.8 : 0.4}]

    # west drain and shared node on metal3 to the straps
    set low [expr {$y - $lead}]
    set high [expr {$y + ($east_drain eq "dump" ? $lead : 0)}]
    stack [expr {$x - $sx}] $low
    hline metal3 [expr {$x - $sx}] [expr {[strap_x p XP] - 0.45}] $low 0.4
    via via2 [strap_x_any $west_drain] $low

    set inner [expr {$sx - 0.115}]
    rect metal1 [expr {$x + $inner}] [expr {$high - 0.16}] [expr {$ex - $inner}] [expr {$high + 0.16}]
    stack [expr {($x + $ex) / 2}] $high
    hline metal3 [expr {($x + $ex) / 2}] [expr {[strap_x p XP] - 0.45}] $high 0.4
    via via2 [strap_x_any $shared] $high

    # east drain: dump on metal2, or the other input node on metal3
    if {$east_drain eq "dump"} {
        via via1 [expr {$ex + $sx}] $y
        hline metal2 [expr {$ex + $sx}] $side_x(dump) $y 0.32
    } else {
        set far [expr {$y + $lead}]
        stack [expr {$ex + $sx}] $far
        hline metal3 [expr {$ex + $sx}] [expr {[strap_x p XP] - 0.45}] $far 0.4
        via via2 [strap_x_any $east_drain] $far
    }

    # gates, with the unused contact strips widened to the metal1 minimum area
    set gw $gate_w($kind)
    hline metal1 [expr {$x - 0.25}] [expr {$x + 0.25}] [expr {$y - $gate_y($kind)}]
    hline metal1 [expr {$ex - 0.25}] [expr {$ex + 0.25}] [expr {$y + $gate_y($kind)}]
    set climb [expr {$y + $gate_y($kind) + 0.58}]
    rect metal1 [expr {$x - $gw}] [expr {$y + $gate_y($kind)}] [expr {$x + $gw}] [expr {$climb + 0.115}]
    hline metal1 [expr {$x - $gw}] $side_x($west_gate) $climb
    via via1 $side_x($west_gate) $climb
    set under [expr {$y - $gate_y($kind)}]
    hline metal1 [expr {$ex - $gw}] $side_x($east_gate) $under
    via via1 $side_x($east_gate) $under
}

# A strap of either block, found by name
proc strap_x_any {net} {
    global straps
    if {[lsearch -exact $straps(p) $net] >= 0} {return [strap_x p $net]}
    return [strap_x n $net]
}

# unit, node fed in the +/-10 uA range, height above the first active row
set x [expr {$switch_x + 0.8}]
set y [row_y p 1]
foreach {unit output height} {
    pp1  XP       3.5
    pm1  XM      12
    pp2  XP      31.5
    pm2  XM      40
    pp3  XP      59.5
    pm3  XM      68
} {
    pair pswitch ${unit}_so ${unit}_sd $x [expr {$y + $height}] \
        $output ${unit}_hi dump range_n RANGE
}
set y [row_y n 1]
foreach {unit output height} {
    np1  XP       6
    nm1  XM       9.8
    np2  XP      22
    nm2  XM      25.8
    na   unit_a  38
    nb   unit_b  41.8
} {
    pair nswitch ${unit}_so ${unit}_sd $x [expr {$y + $height}] \
        $output ${unit}_hi dump RANGE range_n
}
pair nkey key_ap key_am $x [expr {[row_y n 4] + 8}] XP unit_a XM KAP KAM
pair nkey key_bp key_bm $x [expr {[row_y n 5] + 8}] XP unit_b XM KBP KBM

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
diode nbias ncas NCASB [expr {$switch_x + 3.0}] [expr {[row_y n 0] + 6}]

# ----------------------------------------------------------------------------
# Range inverter
# ----------------------------------------------------------------------------
# The kit cell sits between the two guard rings. Its well is joined to the
# PMOS block well, and its rails run to the rings.
set inv_x [expr {$switch_x + 0.5}]
box values [at $inv_x] [at $inv_y] [at $inv_x] [at $inv_y]
getcell sky130_fd_sc_hd__inv_1 child 0 0
identify range_inv

rect nwell [expr {$inv_x - 0.19}] [expr {$inv_y + 1.305}] [expr {$inv_x + 1.57}] [expr {$p_ring_low}]
rect metal1 [expr {$inv_x + 0.2}] [expr {$inv_y + 2.9}] [expr {$inv_x + 1.18}] $p_ring_low
rect metal1 [expr {$inv_x + 0.2}] $n_ring_high [expr {$inv_x + 1.18}] [expr {$inv_y - 0.2}]

# input A and output Y
rect mcon   [expr {$inv_x + 0.40}] [expr {$inv_y + 1.11}] [expr {$inv_x + 0.57}] [expr {$inv_y + 1.28}]
rect metal1 [expr {$inv_x + 0.34}] [expr {$inv_y + 1.08}] $side_x(RANGE) [expr {$inv_y + 1.31}]
via via1 $side_x(RANGE) [expr {$inv_y + 1.195}]
rect mcon   [expr {$inv_x + 0.85}] [expr {$inv_y + 1.70}] [expr {$inv_x + 1.02}] [expr {$inv_y + 1.87}]
rect metal1 [expr {$inv_x + 0.79}] [expr {$inv_y + 1.67}] $side_x(range_n) [expr {$inv_y + 1.90}]
via via1 $side_x(range_n) [expr {$inv_y + 1.785}]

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
proc pin {name index layer x1 y1 x2 y2} {
    box values [at $x1] [at $y1] [at $x2] [at $y2]
    label $name c $layer
    port make $index
}

set pin_top    [expr {$top - 0.5}]
set pin_bottom [expr {$bottom + 0.5}]
set index 1
foreach {name layer x y} [list \
    VDD   metal1 [expr {($ring_left + $ring_right) / 2}] [expr {$p_ring_high + 0.2}] \
    VSS   metal1 [expr {($ring_left + $ring_right) / 2}] [expr {$n_ring_low + 0.2}] \
    XP    metal2 [strap_x p XP]    $pin_top \
    XM    metal2 [strap_x p XM]    $pin_top \
    KAP   metal2 $side_x(KAP)      $pin_bottom \
    KAM   metal2 $side_x(KAM)      $pin_bottom \
    KBP   metal2 $side_x(KBP)      $pin_bottom \
    KBM   metal2 $side_x(KBM)      $pin_bottom \
    RANGE metal2 $side_x(RANGE)    $pin_top \
    PREF  metal2 [strap_x p PREF]  $pin_top \
    NREF  metal2 [strap_x n NREF]  $pin_bottom \
    PCASB metal2 [strap_x p PCASB] $pin_top \
    NCASB metal2 [strap_x n NCASB] $pin_bottom] {
    pin $name $index $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    incr index
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
select top cell
gds write $gds_file
puts "dac_array: wrote $gds_file"
quit -noprompt
