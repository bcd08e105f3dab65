# DEVICES
# Each finger of a device is drawn as one unit on its own diffusion, so a device of
# nf fingers and m units takes nf*m units. Width w is per finger.
#   name   type     w     l     units  drain       gate       source
set devices {
    MIB    nfet     3     2     2      ib          ib         vss
    MFN    nfetlvt  0.42  0.15  1      ib          rst        ibf
    MFC    nfet     20    20    8      vss         ibf        vss
    MRC    nfetlvt  5     0.5   16     vbp         ib         rs
    MRP    nfet     3     2     4      rs          ibf        vss
    MCD    nfet     1     14    1      vcn         vcn        vss
    MGC    nfetlvt  5     0.5   16     vgg         ib         gs
    MRG    nfet     3     2     4      gs          ibf        vss
    MSR    nfet     1     6     1      vsn         vsn        vss
    MPR    pfet     10.5  3     4      vr          vbp        vdd
    MGR    pfetlvt  10    2     16     vbp         vgg        vr
    MCB    pfet     10.5  3     1      vcn         vbp        vdd
    MSB    pfet     10.5  3     1      vsn         vbp        vdd
    MGB    pfetlvt  1     2     6      vgg         vgg        vdd
    MPP    pfet     10.5  3     19     fbp         vbp        vdd
    MPN    pfet     10.5  3     19     fbn         vbp        vdd
    MGP    pfetlvt  10    2     16     gga_out_p   vgg        fbp
    MGN    pfetlvt  10    2     16     gga_out_n   vgg        fbn
    MSP    nfet     1     6     4      sp          vsn        vss
    MSN    nfet     1     6     4      sn          vsn        vss
    MUP    nfet     3     0.5   7      gga_out_p   vcn        sp
    MUN    nfet     3     0.5   7      gga_out_n   vcn        sn
    MAP    nfetlvt  3     2     2      fbp         gap        xa
    MAN    nfetlvt  3     2     2      fbn         gan        xa
    MBP    nfetlvt  3     2     2      fbp         gbp        xb
    MBN    nfetlvt  3     2     2      fbn         gbn        xb
    MCP    nfetlvt  3     2     1      outp        gbp        xc
    MCN    nfetlvt  3     2     1      outn        gbn        xc
    MWAP   pfetlvt  3     0.35  2      gap         p1b        gga_out_p
    MWBP   pfetlvt  3     0.35  2      gbp         p2b        gga_out_p
    MWAN   pfetlvt  3     0.35  2      gan         p1b        gga_out_n
    MWBN   pfetlvt  3     0.35  2      gbn         p2b        gga_out_n
    MDAP   pfetlvt  3     0.35  1      gap         p1d        gap
    MDBP   pfetlvt  3     0.35  1      gbp         p2d        gbp
    MDAN   pfetlvt  3     0.35  1      gan         p1d        gan
    MDBN   pfetlvt  3     0.35  1      gbn         p2d        gbn
    MIP    pfetlvt  3     0.35  7      fbp         p1db       inp
    MJP    pfetlvt  3     0.35  7      q           p2db       inp
    MIN    pfetlvt  3     0.35  7      fbn         p1db       inn
    MJN    pfetlvt  3     0.35  7      q           p2db       inn
    MNP    nfet     2     4     1      fbp         cmfb_gate  vss
    MNN    nfet     2     4     1      fbn         cmfb_gate  vss
    MOP    pfet     10.5  3     3      outp        vbp        vdd
    MON    pfet     10.5  3     3      outn        vbp        vdd
    MTA    nfet     3     2     12     xa          ibf        vss
    MTB    nfet     3     2     12     xb          ibf        vss
    MTC    nfet     3     2     6      xc          ibf        vss
    MLA    nfet     6     1     4      la          la         xa
    MLB    nfet     6     1     4      lb          lb         xb
    MLC    nfet     6     1     2      lc          lc         xc
    MLPA   pfet     5.25  3     2      la          vbp        vdd
    MLPB   pfet     5.25  3     2      lb          vbp        vdd
    MLPC   pfet     5.25  3     1      lc          vbp        vdd
    MLNA   nfet     3     4     2      xa          ibf        vss
    MLNB   nfet     3     4     2      xb          ibf        vss
    MLNC   nfet     3     4     1      xc          ibf        vss
    MKA    nfetlvt  1     0.15  1      cmfb_gate   p1d        la
    MKB    nfetlvt  1     0.15  1      cmfb_gate   p2d        lb
    MKPA   pfetlvt  1     0.35  1      cmfb_gate   p1db       la
    MKPB   pfetlvt  1     0.35  1      cmfb_gate   p2db       lb
    MXA    nfetlvt  1     0.15  1      gap         rst        gan
    MXB    nfetlvt  1     0.15  1      gbp         rst        gbn
    MXPA   pfetlvt  1     0.35  1      gap         rstb       gan
    MXPB   pfetlvt  1     0.35  1      gbp         rstb       gbn
    MQ     pfet     10.5  3     2      q           vbp        vdd
    MH     pfetlvt  10    2     4      vss         vgg        q
    MRN    nfet     1     0.15  1      rstb        rst        vss
    MRI    pfet     1     0.15  1      rstb        rst        vdd
}

# Memory capacitors, left to right, top plate net; bottom plates are vss
set capacitors {CAP gap CBP gbp CBN gbn CAN gan}
set capacitor_size 44

# Bias filter resistor: name, segment length, segments, their pitch, the two end nets
set resistor {RF 185 6 0.72 ib ibf}

# ROWS
# Rows from the bottom. A name takes the next finger of that device, d:NAME draws a
# dummy of its size with every terminal on the row's bulk, and units after a | are
# mirrored, source on the right, so the second half of a row is the first reflected.
# r:NAME reflects that one unit against its half, so that neighbouring units face each
# other with the same net. A switch whose memory gate faced the next switch's amplifier
# output coupled the two pairs' gates by a few fF.
# The filter capacitor MFC has a row of its own. Beside the small switches its 20 um
# height made their stubs run side by side for 25 um, a few fF from gate to gate.
set rows {
    {n {MFC MFC MFC MFC MFC MFC MFC MFC}}
    {n {d:MTA MTA MTB MTC MTB MTA MTA MTB MTC MTB MTA MTA MTB MTC MTB MTA
        MTA MTB MTC MTB MTA MTA MTB MTC MTB MTA MTA MTB MTC MTB MTA d:MTA
        MLNA MLNB MLNC MLNB MLNA}}
    {n {d:MAP MAP MBP MCP MBP MAP MAN MBN MCN MBN MAN d:MAP MLA MLB MLC MLB MLA MLA MLB MLC MLB MLA}}
    {n {d:MSP MSP MSP MSR MSP MSP MUP MUP MUP MUP MUP MUP MUP MNP
        | MNN MUN MUN MUN MUN MUN MUN MUN MSN MSN MSN MSN d:MSN}}
    {n {MIB MIB MFN MRC MRC MRC MRC MRC MRC MRC MRC MRC MRC MRC MRC MRC MRC MRC MRC MRP MRP MRP MRP MCD MGC MGC MGC MGC MGC MGC MGC MGC MGC MGC MGC MGC MGC MGC MGC MGC
        MRG MRG MRG MRG MKA MKB d:MXA MXA d:MXA MXB d:MXA MRN}}
    {p {d:MPP MPP MPP MPP MPP MPP MPP MPP MPP MPP MPP MPP MPP MPP MPP MPP MPP MPP MPP MPP
        | MPN MPN MPN MPN MPN MPN MPN MPN MPN MPN MPN MPN MPN MPN MPN MPN MPN MPN MPN d:MPN}}
    {p {d:MGP MGP MGP MGP MGP MGP MGP MGP MGP MGP MGP MGP MGP MGP MGP MGP MGP MH MH MGR MGR MGR MGR MGR MGR MGR MGR
        | MGR MGR MGR MGR MGR MGR MGR MGR MH MH MGN MGN MGN MGN MGN MGN MGN MGN MGN MGN MGN MGN MGN MGN MGN MGN d:MGN}}
    {p {d:MOP MOP MOP MOP MQ | MQ MON MON MON d:MON}}
    {p {MDAP r:MWAP MWBP r:MWBP MWAP d:MWAP MDBP MIP MIP MIP MIP MIP MIP MIP MJP MJP MJP MJP MJP MJP MJP
        | MJN MJN MJN MJN MJN MJN MJN MIN MIN MIN MIN MIN MIN MIN MDBN d:MWAN MWAN r:MWBN MWBN r:MWAN MDAN}}
    {p {MPR MPR MSB MCB MPR MPR MGB MGB MGB MGB MGB MGB MLPA MLPB MLPC MLPB MLPA MKPA MKPB d:MXPA MXPA d:MXPA MXPB d:MXPA MRI}}
}

set ports {vdd vss inp inn fbp fbn outp outn p1 p1b p2 p2b p1d p1db p2d p2db rst ib}

# Memory gates and the filtered bias line. Their tracks and spines have a vss shield on each
# side, because a few fF from a neighbouring wire onto one gate of a pair reads as transfer
# error, and a supply step coupled onto ibf moves every tail and sink at once.
set quiet_nets {gap gan gbp gbn ibf}

# PITCHES
set unit_gap 0.27
set type_gap 1.0
set ring_margin 0.6
set ring_band 0.5
set track_pitch 0.8
set spine_pitch 1.0
set channel_margin 1.2

# DRAWING HELPERS
drc off
snap internal
cellname rename (UNNAMED) si_integrator1

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Pads grow each via's metals to the enclosures that the via types alone do not give,
# along y for the lower metal of via1 and via2, where stubs and stripes run.
proc via {layer x y} {
    array set size {via1 0.26 via2 0.28 via3 0.32}
    array set below {via1 m1 via2 m2 via3 m3}
    array set above {via1 m2 via2 m3 via3 m4}
    array set grow_below {via1 {0 0.06} via2 {0 0.05} via3 {0.03 0.03}}
    array set grow_above {via1 {0 0.06} via2 {0.03 0.03} via3 {0.01 0.01}}
    set h [expr {$size($layer) / 2.0}]
    lassign $grow_below($layer) gx gy
    rect $below($layer) [expr {$x - $h - $gx}] [expr {$y - $h - $gy}] [expr {$x + $h + $gx}] [expr {$y + $h + $gy}]
    lassign $grow_above($layer) gx gy
    rect $above($layer) [expr {$x - $h - $gx}] [expr {$y - $h - $gy}] [expr {$x + $h + $gx}] [expr {$y + $h + $gy}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc unit_width {l} {
    set gap [expr {max(0.055, 0.55 - $l / 2.0 - 0.085)}]
    return [expr {$l + 2 * ($gap + 0.23)}]
}

# One finger with its diffusion at (x, y). Returns its terminals as {net x y}, each a
# via1 on metal1 where a metal2 stub starts.
proc draw_unit {type w l x y drain gate source mirror} {
    if {[string match n* $type]} {
        set diff ndiff; set contact ndc
    } else {
        set diff pdiff; set contact pdc
    }
    set gap [expr {max(0.055, 0.55 - $l / 2.0 - 0.085)}]
    set side [expr {$gap + 0.23}]
    set width [expr {$l + 2 * $side}]
    set gate_left [expr {$x + $side}]
    set gate_right [expr {$gate_left + $l}]
    set gate_x [expr {$gate_left + $l / 2.0}]
    set top [expr {$y + $w}]
    set head [expr {$top + 0.45}]

    rect $diff $x $y [expr {$x + $width}] $top
    rect poly $gate_left [expr {$y - 0.13}] $gate_right $head
    rect $type $gate_left $y $gate_right $top
    rect poly [expr {$gate_x - 0.185}] [expr {$head - 0.185}] [expr {$gate_x + 0.185}] [expr {$head + 0.185}]
    rect li [expr {$gate_x - 0.085}] [expr {$head - 0.165}] [expr {$gate_x + 0.085}] [expr {$head + 0.165}]
    rect pc [expr {$gate_x - 0.085}] [expr {$head - 0.085}] [expr {$gate_x + 0.085}] [expr {$head + 0.085}]
    rect mcon [expr {$gate_x - 0.085}] [expr {$head - 0.085}] [expr {$gate_x + 0.085}] [expr {$head + 0.085}]
    via via1 $gate_x $head

    set left_x [expr {$x + 0.145}]
    set right_x [expr {$x + $width - 0.145}]
    foreach cx [list $left_x $right_x] {
        rect li [expr {$cx - 0.085}] [expr {$y - 0.02}] [expr {$cx + 0.085}] [expr {$top + 0.02}]
        rect $contact [expr {$cx - 0.085}] [expr {$y + 0.06}] [expr {$cx + 0.085}] [expr {$top - 0.06}]
        rect mcon [expr {$cx - 0.085}] [expr {$y + 0.06}] [expr {$cx + 0.085}] [expr {$top - 0.06}]
        rect m1 [expr {$cx - 0.13}] $y [expr {$cx + 0.13}] $top
        via via1 $cx [expr {$top - 0.22}]
    }
    if {$mirror} {
        set terminals [list $drain $left_x $source $right_x]
    } else {
        set terminals [list $source $left_x $drain $right_x]
    }
    return [list [list [lindex $terminals 0] [lindex $terminals 1] [expr {$top - 0.22}]] \
                 [list $gate $gate_x $head] \
                 [list [lindex $terminals 2] [lindex $terminals 3] [expr {$top - 0.22}]]]
}

# Tap ring on the inside box; returns the via1 where its stub starts
proc draw_ring {kind x1 y1 x2 y2} {
    global ring_band
    if {$kind eq "n"} {
        set diff psd; set contact psc
    } else {
        set diff nsd; set contact nsc
    }
    set b $ring_band
    set ox1 [expr {$x1 - $b}]; set oy1 [expr {$y1 - $b}]
    set ox2 [expr {$x2 + $b}]; set oy2 [expr {$y2 + $b}]
    if {$kind eq "p"} {
        rect nwell [expr {$ox1 - 0.2}] [expr {$oy1 - 0.2}] [expr {$ox2 + 0.2}] [expr {$oy2 + 0.2}]
    }
    set c [expr {$b / 2.0}]
    foreach {ax1 ay1 ax2 ay2} [list $ox1 $oy1 $ox2 $y1  $ox1 $y2 $ox2 $oy2  $ox1 $oy1 $x1 $oy2  $x2 $oy1 $ox2 $oy2] {
        rect $diff $ax1 $ay1 $ax2 $ay2
    }
    set mx1 [expr {$ox1 + $c}]; set my1 [expr {$oy1 + $c}]
    set mx2 [expr {$ox2 - $c}]; set my2 [expr {$oy2 - $c}]
    foreach {ax1 ay1 ax2 ay2} [list $mx1 $my1 $mx2 $my1  $mx1 $my2 $mx2 $my2  $mx1 $my1 $mx1 $my2  $mx2 $my1 $mx2 $my2] {
        rect li [expr {$ax1 - 0.165}] [expr {$ay1 - 0.165}] [expr {$ax2 + 0.165}] [expr {$ay2 + 0.165}]
        rect $contact [expr {$ax1 - 0.085}] [expr {$ay1 - 0.085}] [expr {$ax2 + 0.085}] [expr {$ay2 + 0.085}]
        rect mcon [expr {$ax1 - 0.085}] [expr {$ay1 - 0.085}] [expr {$ax2 + 0.085}] [expr {$ay2 + 0.085}]
        rect m1 [expr {$ax1 - 0.165}] [expr {$ay1 - 0.165}] [expr {$ax2 + 0.165}] [expr {$ay2 + 0.165}]
    }
    via via1 [expr {$mx1 + 0.6}] $my2
    return [list [expr {$mx1 + 0.6}] $my2 $oy2]
}

# Resistor segments stacked along y, each with its two heads, joined head to head on
# alternate sides; returns the two free heads as terminals
proc draw_resistor {x y length segments pitch left right} {
    set head 2.2
    set x2 [expr {$x + $head + $length}]
    for {set i 0} {$i < $segments} {incr i} {
        set yi [expr {$y + $i * $pitch}]
        rect xpc $x $yi [expr {$x + $head}] [expr {$yi + 0.35}]
        rect ppres [expr {$x + $head}] $yi $x2 [expr {$yi + 0.35}]
        rect xpc $x2 $yi [expr {$x2 + $head}] [expr {$yi + 0.35}]
        foreach hx [list $x $x2] {
            rect li [expr {$hx - 0.08}] [expr {$yi - 0.08}] [expr {$hx + $head + 0.08}] [expr {$yi + 0.43}]
            rect mcon [expr {$hx + 0.2}] [expr {$yi + 0.09}] [expr {$hx + $head - 0.2}] [expr {$yi + 0.26}]
            rect m1 [expr {$hx + 0.1}] [expr {$yi - 0.05}] [expr {$hx + $head - 0.1}] [expr {$yi + 0.4}]
        }
    }

    # Joints
    for {set i 0} {$i < $segments - 1} {incr i} {
        set yi [expr {$y + $i * $pitch}]
        set hx [expr {$i % 2 == 0 ? $x2 : $x}]
        rect li [expr {$hx - 0.08}] [expr {$yi - 0.08}] [expr {$hx + $head + 0.08}] [expr {$yi + $pitch + 0.43}]
        rect m1 [expr {$hx + 0.1}] [expr {$yi - 0.05}] [expr {$hx + $head - 0.1}] [expr {$yi + $pitch + 0.4}]
    }

    # Free heads. With an even count both ends sit on the left, so their vias are set apart along x.
    set last [expr {$segments - 1}]
    set y_last [expr {$y + $last * $pitch + 0.175}]
    set first_x [expr {$x + 0.6}]
    if {$segments % 2 == 0} {
        set last_x [expr {$x + $head - 0.6}]
    } else {
        set last_x [expr {$x2 + $head / 2.0}]
    }
    via via1 $first_x [expr {$y + 0.175}]
    via via1 $last_x $y_last
    return [list [list $left $first_x [expr {$y + 0.175}]] [list $right $last_x $y_last]]
}

# CHANNELS
# Each net of a row gets one metal3 track in the channel above it; every terminal rises on
# metal2 to its track. The top channel also takes the capacitor plates.
proc channel_nets {terminals} {
    set nets {}
    foreach t $terminals {
        set n [lindex $t 0]
        if {[lsearch -exact $nets $n] < 0} { lappend nets $n }
    }
    return [lsort $nets]
}

proc reserve_channel {r extra} {
    global channel row_top track span channel_top channel_of track_pitch channel_margin quiet_nets shield_tracks
    set nets [channel_nets $channel($r)]
    foreach n $extra {
        if {[lsearch -exact $nets $n] < 0} { lappend nets $n }
    }

    # Memory gates take the lowest tracks, so their stubs are the shortest
    set first {}
    set rest {}
    foreach n $nets {
        if {[lsearch -exact $quiet_nets $n] >= 0} { lappend first $n } else { lappend rest $n }
    }
    set nets [concat $first $rest]

    set ty [expr {$row_top($r) + $channel_margin}]
    set shield_tracks($r) {}
    set shielded 0
    foreach n $nets {
        set quiet [expr {[lsearch -exact $quiet_nets $n] >= 0}]
        if {$quiet && !$shielded} {
            lappend shield_tracks($r) $ty
            set ty [expr {$ty + $track_pitch}]
        }
        set track($r,$n) $ty
        set span($r,$n) {}
        set ty [expr {$ty + $track_pitch}]
        lappend channel_of($n) $r
        set shielded 0
        if {$quiet} {
            lappend shield_tracks($r) $ty
            set ty [expr {$ty + $track_pitch}]
            set shielded 1
        }
    }
    set channel_top($r) [expr {$ty - $track_pitch + $channel_margin}]
}

proc draw_channel {r} {
    global channel track span
    foreach t $channel($r) {
        lassign $t n tx tyv
        set yt $track($r,$n)
        rect m2 [expr {$tx - 0.13}] $tyv [expr {$tx + 0.13}] $yt
        via via2 $tx $yt
        lappend span($r,$n) $tx
    }
}

# DEVICE TABLE
foreach {name type w l units drain gate source} $devices {
    set device($name) [list $type $w $l $drain $gate $source]
    set drawn($name) 0
    set wanted($name) $units
}

# PLACEMENT
# channel($r) lists the terminals {net x y} whose stubs rise into the channel above row r
set y 0.0
set rows_drawn {}
set r 0

set x [expr {$ring_band + $ring_margin}]
set base [expr {$y + $ring_band + $ring_margin}]
lassign $resistor rname rlength rsegments rpitch rleft rright
set channel($r) [draw_resistor $x $base $rlength $rsegments $rpitch $rleft $rright]
set x2 [expr {$x + $rlength + 4.4 + 0.5}]
set resistor_top [expr {$base + ($rsegments - 1) * $rpitch + 0.35}]
lassign [draw_ring n 0 [expr {$base - $ring_margin}] [expr {$x2 + $ring_margin}] [expr {$resistor_top + $ring_margin}]] rx ry top
lappend channel($r) [list vss $rx $ry]
set row_top($r) $top
reserve_channel $r {}

set extra_nets {}
foreach {cname cnet} $capacitors { lappend extra_nets $cnet }
set last_row [llength $rows]

foreach row $rows {
    incr r
    lassign $row kind items
    set bulk [expr {$kind eq "n" ? "vss" : "vdd"}]
    set y [expr {$channel_top([expr {$r - 1}]) + 0.3}]
    set base [expr {$y + $ring_band + $ring_margin + ($kind eq "p" ? 0.2 : 0.0)}]
    set x [expr {$ring_band + $ring_margin + ($kind eq "p" ? 0.2 : 0.0) + 0.6}]
    set channel($r) {}
    set mirror 0
    set last_type ""
    set content_top $base
    foreach item $items {
        if {$item eq "|"} {
            set mirror 1
            continue
        }
        set flip $mirror
        if {[string match r:* $item]} {
            set flip [expr {!$mirror}]
            set item [string range $item 2 end]
        }
        if {[string match d:* $item]} {
            set name [string range $item 2 end]
            lassign $device($name) type w l
            lassign [list $bulk $bulk $bulk] drain gate source
        } else {
            set name $item
            lassign $device($name) type w l drain gate source
            incr drawn($name)
        }
        if {$last_type ne "" && $last_type ne $type} {
            set x [expr {$x + $type_gap}]
        }
        set last_type $type
        foreach terminal [draw_unit $type $w $l $x $base $drain $gate $source $flip] {
            lappend channel($r) $terminal
        }
        set content_top [expr {max($content_top, $base + $w + 0.635)}]
        set x [expr {$x + [unit_width $l] + $unit_gap}]
    }
    set x1 [expr {$ring_band + ($kind eq "p" ? 0.2 : 0.0)}]
    lassign [draw_ring $kind $x1 [expr {$base - $ring_margin}] [expr {$x - $unit_gap + $ring_margin}] [expr {$content_top + $ring_margin}]] rx ry top
    lappend channel($r) [list $bulk $rx $ry]
    set row_top($r) [expr {$top + ($kind eq "p" ? 0.2 : 0.0)}]
    reserve_channel $r [expr {$r == $last_row ? $extra_nets : {}}]
}

for {set r 0} {$r <= $last_row} {incr r} {
    draw_channel $r
}
set cap_pitch [expr {$capacitor_size + 2.0}]

foreach name [array names wanted] {
    if {$drawn($name) != $wanted($name)} {
        error "$name has $drawn($name) units drawn against $wanted($name)"
    }
}

# Capacitor plates land on their tracks in the top channel
set cap_y0 [expr {$channel_top($last_row) + 1.0}]
set cx 2.0
foreach {cname cnet} $capacitors {
    set cx2 [expr {$cx + $capacitor_size}]
    set cy2 [expr {$cap_y0 + $capacitor_size}]
    rect mimcap $cx $cap_y0 $cx2 $cy2
    rect mimcc [expr {$cx + 0.5}] [expr {$cap_y0 + 0.5}] [expr {$cx2 - 0.5}] [expr {$cy2 - 0.5}]
    rect m4 [expr {$cx + 0.4}] [expr {$cap_y0 + 0.4}] [expr {$cx2 - 0.4}] [expr {$cy2 - 0.4}]
    set sx [expr {$cx + $capacitor_size / 2.0}]
    set yt $track($last_row,$cnet)
    rect m4 [expr {$sx - 0.5}] $yt [expr {$sx + 0.5}] [expr {$cap_y0 + 1.0}]
    via via3 $sx $yt
    lappend span($last_row,$cnet) $sx
    set cx [expr {$cx + $cap_pitch}]
}
set cap_x2 [expr {$cx - 2.0}]

# SPINES
# A net in more than one channel, or a port, joins its tracks on a metal4 spine left of the rows
set spine_x -1.5
set shield_spines {}
set shielded 0
foreach n [lsort [array names channel_of]] {
    set rs $channel_of($n)
    if {[llength $rs] < 2 && $n ne "vss"} { continue }
    set quiet [expr {[lsearch -exact $quiet_nets $n] >= 0}]
    if {$quiet && !$shielded} {
        lappend shield_spines $spine_x
        set spine_x [expr {$spine_x - $spine_pitch}]
    }
    set spine($n) $spine_x
    set spine_x [expr {$spine_x - $spine_pitch}]
    set shielded 0
    if {$quiet} {
        lappend shield_spines $spine_x
        set spine_x [expr {$spine_x - $spine_pitch}]
        set shielded 1
    }
}
foreach key [array names span] {
    lassign [split $key ,] r n
    set xs $span($key)
    if {[info exists spine($n)]} { lappend xs $spine($n) }
    set yt $track($r,$n)
    set lo [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
    set hi [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    rect m3 $lo [expr {$yt - 0.2}] $hi [expr {$yt + 0.2}]
}
foreach n [array names spine] {
    set sx $spine($n)
    set ys {}
    foreach r $channel_of($n) {
        lappend ys $track($r,$n)
        via via3 $sx $track($r,$n)
    }
    if {$n eq "vss"} { lappend ys [expr {$cap_y0 + 1.0}] }
    rect m4 [expr {$sx - 0.25}] [expr {[tcl::mathfunc::min {*}$ys] - 0.25}] [expr {$sx + 0.25}] [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
}

# Shields: metal3 tracks across each channel from the vss spine, and metal4 spines over the
# height of the memory gates' spines, joined to every shield track that they cross
set shield_ys {}
foreach r [array names shield_tracks] {
    set right 0.0
    foreach key [array names span $r,*] {
        foreach x $span($key) { set right [expr {max($right, $x)}] }
    }
    foreach yt $shield_tracks($r) {
        rect m3 [expr {$spine(vss) - 0.3}] [expr {$yt - 0.2}] [expr {$right + 0.3}] [expr {$yt + 0.2}]
        via via3 $spine(vss) $yt
        lappend shield_ys $yt
    }
}
set quiet_ys {}
foreach n $quiet_nets {
    foreach r $channel_of($n) { lappend quiet_ys $track($r,$n) }
}
set quiet_low [tcl::mathfunc::min {*}$quiet_ys]
set quiet_high [tcl::mathfunc::max {*}$quiet_ys]
foreach sx $shield_spines {
    set ys {}
    foreach yt $shield_ys {
        if {$yt > $quiet_low - 1.0 && $yt < $quiet_high + 1.0} {
            via via3 $sx $yt
            lappend ys $yt
        }
    }
    rect m4 [expr {$sx - 0.25}] [expr {[tcl::mathfunc::min {*}$ys] - 0.25}] [expr {$sx + 0.25}] [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
}
set vss_low [tcl::mathfunc::min {*}$shield_ys]
set sx $spine(vss)
rect m4 [expr {$sx - 0.25}] [expr {$vss_low - 0.25}] [expr {$sx + 0.25}] [expr {$cap_y0 + 1.25}]

# Bottom plates: one metal3 sheet under the four capacitors, tied to the vss spine
set sx $spine(vss)
rect m3 [expr {$sx - 0.3}] [expr {$cap_y0 - 0.5}] [expr {$cap_x2 + 1.0}] [expr {$cap_y0 + $capacitor_size + 1.0}]
via via3 $sx [expr {$cap_y0 + 1.0}]

# PORTS
set index 0
foreach n $ports {
    incr index
    if {![info exists channel_of($n)]} {
        # A port that no device uses gets a pad of its own below the spines
        set px [expr {$spine_x - 1.0 * $index}]
        rect m3 [expr {$px - 0.3}] 0 [expr {$px + 0.3}] 0.6
        box values [expr {$px - 0.3}]um 0um [expr {$px + 0.3}]um 0.6um
        label $n c m3
    } elseif {[info exists spine($n)]} {
        set r [lindex $channel_of($n) 0]
        box values [expr {$spine($n) - 0.25}]um [expr {$track($r,$n) - 0.2}]um [expr {$spine($n) + 0.25}]um [expr {$track($r,$n) + 0.2}]um
        label $n c m4
    } else {
        set r [lindex $channel_of($n) 0]
        set xs $span($r,$n)
        set lx [tcl::mathfunc::min {*}$xs]
        box values [expr {$lx - 0.3}]um [expr {$track($r,$n) - 0.2}]um [expr {$lx + 0.3}]um [expr {$track($r,$n) + 0.2}]um
        label $n c m3
    }
    port make $index
}

# OUTPUT
select top cell
set out [expr {[info exists ::env(LAYOUT_OUT)] ? $::env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out
if {[info exists ::env(LAYOUT_DRC)]} {
    drc on
    drc check
    drc catchup
    puts "magic drc: [drc list count total]"
    set why [drc listall why]
    foreach {rule boxes} $why { puts "  $rule: [llength $boxes] [lrange $boxes 0 2]" }
}
cd $out
save si_integrator1
gds write si_integrator1
puts "layout: [box values]"
quit -noprompt
