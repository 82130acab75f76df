# =============================================================================
# strobe_core.tcl    drawn core of one discriminator channel
# =============================================================================

drc off
snap internal
load strobe_core

# -----------------------------------------------------------------------------
# Grid
# -----------------------------------------------------------------------------
# Rows of generated devices alternate with channels of metal2 tracks. Each
# pin reaches its net's track on a metal1 stub; metal3 straps join the
# tracks of a net between channels, and metal4 bars bring the MIM plates to
# the straps.
set pitch     0.6     ;# track pitch in a channel
set margin    0.6     ;# ring centre line to the first track
set strap     0.7     ;# metal3 strap pitch
set left      1.0     ;# default start of a row
set width     59.5    ;# last strap column
set dnwmargin 1.7     ;# device ring to deep n-well edge

array set model {
    n   sky130_fd_pr__nfet_01v8
    ns  sky130_fd_pr__nfet_01v8
    nl  sky130_fd_pr__nfet_01v8_lvt
    nlw sky130_fd_pr__nfet_01v8_lvt
    p   sky130_fd_pr__pfet_01v8
    pl  sky130_fd_pr__pfet_01v8_lvt
}

# The two sides of each differential node take the two ends of a channel
# half, and their straps keep apart, because coupling between them counts
# twice against the signal. The inputs keep to the channel's edges and the
# hysteresis controls and undershoot switch gates to its middle, because
# 0.75 fF from HB to INP kicked the input 1.6 mV at every hit.
set first {GP DP OP CP INP VBL}
set last  {CN ON DN GN UK VK HA HB}

# Nets with a strap column of their own
array set column {GP 34.05 DP 34.75 DN 35.45 GN 36.15 HB 47.65 VR 39.95}

# The straps of these nets keep the columns on either side free. HA and HB
# climb from the output stage all the way up to the hysteresis switches,
# and CP and CN would couple across neighbouring straps.
set alone {HA HB CP CN}

set rowtop  0.0       ;# top of the last row
set lastkind {}       ;# wells at the top of the last row
set channel 0         ;# channel below the next row
set upnets  {}        ;# nets waiting in the next channel's lower half
set pins    {}        ;# net x y channel half
set bars    {}        ;# net x y of each MIM plate bar
set keepout {}        ;# MIM areas that no strap may cross
set dummies 0

proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# The metal pads are longer than the cut along the wire, which meets the
# one-direction overlap rules without widening the wire.
proc via {type x y} {
    set pads [dict get {
        mcon {m1 0.115 0.145 mcon 0.085 0.085}
        via1 {m1 0.13 0.18 m2 0.18 0.13 via1 0.13 0.13}
        via2 {m2 0.19 0.15 m3 0.17 0.17 via2 0.14 0.14}
        via3 {m3 0.2 0.2 m4 0.2 0.2 via3 0.16 0.16}
    } $type]
    foreach {layer hx hy} $pads {
        rect $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    }
}

# Pin into the channel below or above its row
proc pin {net x y dir} {
    global pins channel upnets
    if {$dir eq "down"} {
        lappend pins [list $net $x $y [expr {$channel - 1}] d]
    } else {
        lappend pins [list $net $x $y $channel u]
        lappend upnets $net
    }
}

# Track order within a channel half
proc rank {a b} {
    global first last
    foreach net {a b} {
        set i [lsearch $first [set $net]]
        set j [lsearch $last [set $net]]
        set key($net) [expr {$i >= 0 ? $i - 100 : ($j >= 0 ? $j + 100 : 0)}]
    }
    if {$key(a) != $key(b)} {return [expr {$key(a) < $key(b) ? -1 : 1}]}
    return [string compare $a $b]
}

# Channel under a new row; tracks are placed once every pin is known. A net
# on both sides normally shares one track, and the spare 0.4 um and the
# margins leave room for one that cannot. Deep n-well must keep 4.5 um from
# any other n-well, so that pair of rows gets a taller channel.
proc newrow {downnets height kind} {
    global rowtop lastkind channel upnets chan pitch margin
    set up   [lsort -unique $upnets]
    set down [lsort -unique $downnets]
    set nets [lsort -unique [concat $up $down]]
    set gap  [expr {2 * $margin + 0.4 + $pitch * [llength $nets]}]
    if {[lsort [concat $kind $lastkind]] eq "dnw nw"} {set gap [expr {max($gap, 4.3)}]}
    set base [expr {$rowtop + $gap}]
    set chan($channel) [list $rowtop $base $up $down]
    set rowtop [expr {$base + $height}]
    set lastkind $kind
    set upnets {}
    incr channel
    return $base
}

# Generated device with its ring corner at x y
proc place {name device x y args} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$device $name {*}$args
    return [cellname property [instance list celldef $name] FIXED_BBOX]
}

# -----------------------------------------------------------------------------
# Transistor row
# -----------------------------------------------------------------------------
# One line a device: name, type, finger width, length, fingers, then the
# drain, gate, source and body nets. A name of "dummy" draws a dummy. With
# an even finger count the source stripes lie inside, so a fast node is
# listed as the source, which halves its diffusion. Repeated sink units on a
# fast node are drawn as the fingers of one device for the same reason.
# Type ns draws a series stack of nfet_01v8 units as the fingers of one
# device, wired at its two end stripes only, so its inner nodes take no
# tracks. Neighbours with the same well and body share their guard ring
# sides; nlw devices sit in one deep n-well, each in its own p-well.
proc row {gates table {x ""}} {
    global model left width dnwmargin dummies
    if {$x eq ""} {set x $left}
    set up [expr {$gates eq "up"}]
    set sd [expr {$up ? "down" : "up"}]

    set down {}
    set height 0
    set lift 0
    set kind {}
    foreach {name type w l nf d g s b} $table {
        if {$up} {lappend down $d $s $b} else {lappend down $g}
        set t [expr {[string match p* $type] ? 0.485 : 0.44}]
        set height [expr {max($height, $w + $t + 0.83)}]
        if {[string match p* $type]} {set kind nw}
        if {$type eq "nlw"} {
            set lift [expr {$dnwmargin + 0.6}]
            set kind dnw
            if {$up} {lappend down VDDA}
        }
    }
    set base [expr {[newrow $down [expr {$height + 2 * $lift}] $kind] + $lift}]

    set previous {}
    set well {}
    foreach {name type w l nf d g s b} [concat $table {end - 0 0 0 - - - -}] {
        if {$well ne {} && $type ne "nlw"} {
            # Deep n-well, tap and p-well walls
            set bottom [expr {$base - $dnwmargin}]
            set top [expr {$base + $wellheight + $dnwmargin}]
            box [um $well] [um $bottom] [um [expr {$x + $dnwmargin}]] [um $top]
            sky130::deep_nwell_draw
            foreach wall $walls {
                rect nwell [expr {$wall - 0.5}] $bottom [expr {$wall + 0.5}] $top
            }
            set tapy [expr {$up ? $bottom - 0.03 : $top + 0.03}]
            via mcon [expr {$well + 0.6}] $tapy
            pin VDDA [expr {$well + 0.6}] $tapy $sd
            set x [expr {$x + $dnwmargin + ([string match p* $type] ? 5.0 : 2.0)}]
            set well {}
            set previous {}
        }
        if {$name eq "end"} break

        set class [list [string index $type 0] $b]
        if {$type eq "nlw"} {
            if {$well eq {}} {
                if {$previous ne {}} {set x [expr {$x + 2.0}]}
                set well $x
                set walls {}
                set wellheight 0
                set x [expr {$x + $dnwmargin}]
            } else {
                lappend walls [expr {$x + 1.2}]
                set x [expr {$x + 2.4}]
            }
        } elseif {$previous ne {} && $class ne $previous} {
            set x [expr {$x + 2.0}]
        }
        set previous $class
        if {$name eq "dummy"} {set name DUMMY[incr dummies]}

        # Gates are contacted on one side only, so that drain and source
        # stripes can leave the other way. The right ring side carries no
        # contacts because it lies on the next device's left side.
        set extra [expr {$up ? {topc 1 botc 0} : {topc 0 botc 1}}]
        if {$nf > 1 && $l < 0.26} {lappend extra min_allc 0}
        lassign [place $name $model($type) $x $base w $w l $l nf $nf grc 0 guard 1 {*}$extra] \
            llx lly urx ury
        set ox [expr {$x - $llx * 0.005}]
        set oy [expr {$base - $lly * 0.005}]
        if {$type eq "nlw"} {set wellheight [expr {max($wellheight, ($ury - $lly) * 0.005)}]}

        # Stripes, gate bar and body corner
        set t  [expr {[string match p* $type] ? 0.485 : 0.44}]
        set he [expr {$nf > 1 ? max($l, 0.185) / 2.0 : $l / 2.0}]
        set dx [expr {2 * $he + 0.29}]
        set sign [expr {$up ? 1 : -1}]
        set y0 [expr {$oy - $sign * ($t - 0.13) / 2}]
        for {set k 0} {$k <= $nf} {incr k} {
            set net [expr {$k % 2 ? $s : $d}]
            if {$type eq "ns"} {
                if {$k > 0 && $k < $nf} continue
                set net [expr {$k ? $s : $d}]
            }
            pin $net [expr {$ox + ($k - $nf / 2.0) * $dx}] $y0 $sd
        }
        set gy [expr {$y0 + $sign * ($w / 2.0 + $t - 0.165)}]
        set span [expr {($nf - 1) / 2.0 * $dx + 0.1}]
        rect m1 [expr {$ox - $span}] [expr {$gy - 0.115}] [expr {$ox + $span}] [expr {$gy + 0.115}]
        pin $g $ox $gy $gates
        set corner [expr {$up ? $base : $base + ($ury - $lly) * 0.005}]
        via mcon $x $corner
        pin $b $x $corner $sd
        set x [expr {$ox + $urx * 0.005}]
    }
    if {$x > $width} {error "row ending in $name is [expr {$x - $width}] um too wide"}
}

# -----------------------------------------------------------------------------
# Resistor strip
# -----------------------------------------------------------------------------
# res_high_po_0p69 L=6.45 units side by side in one generator array. Each
# chain is a count, the net at its first and last head, and the side
# (b or t) where it starts; it snakes through adjacent units on metal1.
proc strip {name chains {x ""}} {
    global left stripy
    if {$x eq ""} {set x $left}
    set units 0
    set down VSS
    foreach {count from to side} $chains {
        incr units $count
        set last [expr {$count % 2 ? ($side eq "b" ? "t" : "b") : $side}]
        if {$side eq "b"} {lappend down $from}
        if {$last eq "b"} {lappend down $to}
    }
    set base [newrow $down 11.74 {}]
    lassign [place $name sky130_fd_pr__res_high_po_0p69 $x $base l 6.45 nx $units guard 1] llx lly urx
    set ox [expr {$x - $llx * 0.005}]
    set oy [expr {$base - $lly * 0.005}]
    set stripy($name) [list $x $oy [expr {$x + ($urx - $llx) * 0.005}]]
    via mcon $x $base
    pin VSS $x $base down

    set column 0
    foreach {count from to side} $chains {
        for {set unit 0} {$unit < $count} {incr unit} {
            set hx [expr {$ox + ($column - ($units - 1) / 2.0) * 1.17}]
            set hy [expr {$oy + ($side eq "b" ? -4.22 : 4.22)}]
            if {$unit == 0} {pin $from $hx $hy [expr {$side eq "b" ? "down" : "up"}]}
            set side [expr {$side eq "b" ? "t" : "b"}]
            set hy [expr {$oy + ($side eq "b" ? -4.22 : 4.22)}]
            if {$unit == $count - 1} {
                pin $to $hx $hy [expr {$side eq "b" ? "down" : "up"}]
            } else {
                rect m1 $hx [expr {$hy - 0.25}] [expr {$hx + 1.17}] [expr {$hy + 0.25}]
            }
            incr column
        }
    }
}

# -----------------------------------------------------------------------------
# Output stage
# -----------------------------------------------------------------------------
# Every row takes its gates from the channel above and hands its outputs to
# the channel below, so each stage's output meets the next stage's gates in
# one channel and needs no strap. The pfets on VDDD keep to their own rows,
# apart from the wells on VDDA.

# HIT driver
row up {
    XMDP   p    3     0.25  2   VDDD  SA     HIT   VDDD
    XMDN   n    1     0.15  1   HIT   SA     VSS   VSS
} 40.0

# Level shifter to VDDD
row up {
    XMKPA  p    0.42  0.25  1   SA    SB     VDDD  VDDD
    XMKPB  p    0.42  0.25  1   SB    SA     VDDD  VDDD
    XMKB   n    1     0.15  1   SB    HB     VSS   VSS
} 40.0

# HB inverter and shifter input
row up {
    XHBP   p    0.84  0.15  1   HB    HA     VDDA  VDDA
    XHBN   n    0.42  0.15  1   HB    HA     VSS   VSS
    XMKA   n    1.5   0.15  1   SA    HA     VSS   VSS
} 40.0

# READY gate
row up {
    XMGP1  p    2     0.25  2   VDDA  RB     GX    VDDA
    XMGP2  p    3     0.15  1   HA    XL     GX    VDDA
    XMGN1  n    0.42  0.15  1   HA    XL     VSS   VSS
    XMGN2  n    0.42  0.15  1   HA    RB     VSS   VSS
} 38.0

# Level restorer and READY inverter
row up {
    XMRP   p    0.42  0.25  1   RB    READY  VDDA  VDDA
    XMLS1  p    0.42  0.15  1   LS1   FB     VDDA  VDDA
    XMLP1  p    0.42  0.25  1   XL    XH     LS1   VDDA
    XMLP2  p    0.42  0.25  1   XH    XL     LS2   VDDA
    XMLN1  nl   2     0.15  1   XL    FB     VSS   VSS
    XMRN   n    0.42  0.15  1   RB    READY  VSS   VSS
} 36.0

# Second stage
row up {
    XMBP   pl   2     0.35  2   VR    FA     FB    VR
    XMBN   n    0.42  0.15  1   FB    FA     VSS   VSS
    XMLN2  nl   1     0.15  1   XH    FA     VSS   VSS
    XMLS2  p    0.42  0.15  1   LS2   FA     VDDA  VDDA
} 36.0
set vrstages $rowtop

# First stage and sleep hold
row up {
    XMAS   p    0.42  0.25  1   FA    READY  VDDA  VDDA
    XMAP   pl   5     1     4   VR    FO     FA    VR
    XMAN   n    2     1     4   VSS   NB     FA    VSS
} 33.0

# Follower and replica
row up {
    XMFS   n    2     1     2   VSS   NB     FO    VSS
    XMF    nlw  4     0.25  2   VDDA  CP     FO    FO
    XMR    nlw  4     0.25  2   VDDA  VDDA   VR    VR
    XMRS1  n    2     1     1   VR    NB     VSS   VSS
    XMRS2  n    2     1     1   VR    NB     VSS   VSS
} 28.0

# -----------------------------------------------------------------------------
# Comparator
# -----------------------------------------------------------------------------
# Loads in halves, mirrored about the clamps at the centre of the row,
# drains up to the pair's.
row down {
    XMCB1  p    4     1     1   VDDA  PB     CB    VDDA
    XKB1   pl   2     0.5   5   KA    KA     VDDA  VDDA
    dummy  pl   1.1   0.5   1   VDDA  VDDA   VDDA  VDDA
    XMLPa  pl   1.1   0.5   1   CP    CP     VDDA  VDDA
    XMXNa  pl   1.1   0.5   1   CN    CP     VDDA  VDDA
    XMXPa  pl   1.32  0.5   1   CP    CN     VDDA  VDDA
    XMLNa  pl   1.1   0.5   1   CN    CN     VDDA  VDDA
    XKP    pl   1.4   0.4   1   CP    KG     CN    VDDA
    XKN    pl   1.4   0.4   1   CN    KG     CP    VDDA
    XMLNb  pl   1.1   0.5   1   CN    CN     VDDA  VDDA
    XMXPb  pl   1.32  0.5   1   CP    CN     VDDA  VDDA
    XMXNb  pl   1.1   0.5   1   CN    CP     VDDA  VDDA
    XMLPb  pl   1.1   0.5   1   CP    CP     VDDA  VDDA
    dummy  pl   1.1   0.5   1   VDDA  VDDA   VDDA  VDDA
    XKB2   pl   2     0.4   7   KG    KG     KA    VDDA
    XMCB2  p    4     1     1   VDDA  PB     CB    VDDA
} 16.0

# Tail, then the pair as ABBA in W=4 units, drains on the middle stripe.
row up {
    XMCT1  n    4     0.5   2   CTAIL CB     VSS   VSS
    XMCT2  n    4     0.5   2   CTAIL CB     VSS   VSS
    XMCT3  n    4     0.5   2   CTAIL CB     VSS   VSS
    XMCD   n    4     0.5   2   CB    CB     VSS   VSS
    XMCT4  n    4     0.5   2   CTAIL CB     VSS   VSS
    XMCT5  n    4     0.5   2   CTAIL CB     VSS   VSS
    XMCT6  n    4     0.5   2   CTAIL CB     VSS   VSS
    XKBS   n    2     1     1   KG    NB     VSS   VSS
    dummy  nl   2     0.5   2   VSS   VSS    VSS   VSS
    XMCP1  nl   2     0.5   2   CTAIL OP     CN    VSS
    XMCN1  nl   2     0.5   2   CTAIL ON     CP    VSS
    XMCN2  nl   2     0.5   2   CTAIL ON     CP    VSS
    XMCP2  nl   2     0.5   2   CTAIL OP     CN    VSS
    dummy  nl   2     0.5   2   VSS   VSS    VSS   VSS
} 6.5

# -----------------------------------------------------------------------------
# Preamplifier
# -----------------------------------------------------------------------------
# The input side's shift network: RLN and RSN under XCSN.
strip RFIELDN {
    2   VSS   VSS   b
    1   VDDA  DN    t
    7   DN    GN    b
    2   VSS   VSS   b
} 8.0

# Input pair, GT and GD: one lvt unit (W=16 as four fingers of 4) in a
# common-centroid array of two rows around the followers. The hysteresis
# switches and one stack of the current sit beside the array, where XHSN
# meets DN in the channel above, and the other stack beside the followers;
# HA and HB come up from the output stage.
row down {
    dummy  nl   4     0.5   4   VSS   VSS    VSS   VSS
    XMRF3  nl   4     0.5   4   TAIL  VBL    DP    VSS
    XMIN3  nl   4     0.5   4   TAIL  INP    DN    VSS
    XMDM   nl   4     0.5   4   GDA   VMID   GN    VSS
    XMTB   nl   4     0.5   4   GTS   VBL    GTD   VSS
    XMIN4  nl   4     0.5   4   TAIL  INP    DN    VSS
    XMRF4  nl   4     0.5   4   TAIL  VBL    DP    VSS
    dummy  nl   4     0.5   4   VSS   VSS    VSS   VSS
    XHSD   n    0.42  0.15  1   VDDA  HB     HS    VSS
    XHSN   n    0.42  0.15  1   DN    HA     HS    VSS
    XHI5   n    2     1     1   HS    NB     HS5   VSS
    XHI6   n    2     1     1   HS5   NB     HS6   VSS
    XHI7   n    2     1     1   HS6   NB     HS7   VSS
    XHI8   n    2     1     1   HS7   NB     VSS   VSS
}

row up {
    XMDA1  n    2.03  1     1   GDA   NB     VSS   VSS
    XMDA2  n    2.03  1     1   GDA   NB     VSS   VSS
    XMDB1  n    2.03  1     1   GDB   NB     VSS   VSS
    XMDB2  n    2.03  1     1   GDB   NB     VSS   VSS
    XMFP   nlw  4     0.25  4   VDDA  GP     OP    OP
    XMFN   nlw  4     0.25  4   VDDA  GN     ON    ON
    XMSP1  n    2     1     1   OP    NB     VSS   VSS
    XMSN1  n    2     1     1   ON    NB     VSS   VSS
    XMSP2  n    2     1     1   OP    NB     VSS   VSS
    XMSN2  n    2     1     1   ON    NB     VSS   VSS
    XMSP3  n    2     1     1   OP    NB     VSS   VSS
    XMSN3  n    2     1     1   ON    NB     VSS   VSS
    XMSP4  n    2     1     1   OP    NB     VSS   VSS
    XMSN4  n    2     1     1   ON    NB     VSS   VSS
    XHI1   n    2     1     1   HS    NB     HS1   VSS
    XHI2   n    2     1     1   HS1   NB     HS2   VSS
    XHI3   n    2     1     1   HS2   NB     HS3   VSS
    XHI4   n    2     1     1   HS3   NB     VSS   VSS
}

# The undershoot switch and its sinks follow the array, beside the straps of
# DN and DP. XUSW is one finger of 8 um, because narrower fingers fall in
# another model bin, and it sets this row's height.
row up {
    dummy  nl   4     0.5   4   VSS   VSS    VSS   VSS
    XMIN1  nl   4     0.5   4   TAIL  INP    DN    VSS
    XMRF1  nl   4     0.5   4   TAIL  VBL    DP    VSS
    XMTH   nl   4     0.5   4   GTS   VTHR   GP    VSS
    XMDD   nl   4     0.5   4   GDB   VDAC   GDD   VSS
    XMRF2  nl   4     0.5   4   TAIL  VBL    DP    VSS
    XMIN2  nl   4     0.5   4   TAIL  INP    DN    VSS
    dummy  nl   4     0.5   4   VSS   VSS    VSS   VSS
    XVSN   pl   1     0.35  1   VCN   VK     DN    VDDA
    XUSW   pl   8     0.35  1   DN    UK     DP    VDDA
    XVSP   pl   1     0.35  1   DP    VK     VCP   VDDA
    XVCN   n    2     1     2   VSS   NB     VCN   VSS
    XVCP   n    2     1     2   VSS   NB     VCP   VSS
}

# Undershoot catch: sense pairs, tails and mirrors. UK and VK meet the
# switch gates in the channel below.
row up {
    XUPA   p    0.5   0.5   1   UA    UA     VDDA  VDDA
    XUPK   p    0.5   0.5   6   VDDA  UA     UK    VDDA
    XUT    ns   2     1     2   VSS   NB     UT    VSS
    XUDI   nl   4     1     1   UA    INP    UT    VSS
    XUDR   nl   4     1     1   UT    VBL    UK    VSS
    XVDR   nl   4     1     1   VK    VBL    VT    VSS
    XVDI   nl   4     1     1   VT    INP    VA    VSS
    XVT    ns   2     1     4   VT    NB     VSS   VSS
    XVPK   p    0.5   0.5   2   VDDA  VA     VK    VDDA
    XVPA   p    0.5   0.5   1   VA    VA     VDDA  VDDA
}

# Standing current return: its diode, its NB unit and two W=16 copies a
# side, each side as one device of eight fingers with GP and GN inside.
row down {
    XMPS   n    2     1     1   PK    NB     VSS   VSS
    XMPD   p    4     1     4   VDDA  PK     PK    VDDA
    XMPP   p    4     1     8   VDDA  PK     GP    VDDA
    XMPN   p    4     1     8   VDDA  PK     GN    VDDA
}

# The reference side's shift network under XCSP, then the idle drains and
# the degeneration.
strip RFIELDP {
    2   VSS   VSS   b
    1   VDDA  DP    b
    7   DP    GP    t
    2   VSS   VSS   b
} 8.0

strip RFIELDQ {
    2   VSS   VSS   b
    12  VDDA  GTD   b
    14  GDA   GDB   b
    12  VDDA  GDD   b
    2   VSS   VSS   b
}

row up {
    dummy  n    2     1     1   VSS   VSS    VSS   VSS
    XMTT1  n    2.03  1     1   GTS   NB     VSS   VSS
    XMTT2  n    2.03  1     1   GTS   NB     VSS   VSS
    XMTL1  n    2     1     1   TAIL  NB     VSS   VSS
    XMTL2  n    2     1     1   TAIL  NB     VSS   VSS
    XMTL3  n    2     1     1   TAIL  NB     VSS   VSS
    XMTL4  n    2     1     1   TAIL  NB     VSS   VSS
    XMTL5  n    2     1     1   TAIL  NB     VSS   VSS
    XMTL6  n    2     1     1   TAIL  NB     VSS   VSS
    XMTL7  n    2     1     1   TAIL  NB     VSS   VSS
    XMTL8  n    2     1     1   TAIL  NB     VSS   VSS
    XMTL9  n    2     1     1   TAIL  NB     VSS   VSS
    XMTL10 n    2     1     1   TAIL  NB     VSS   VSS
    XMTL11 n    2     1     1   TAIL  NB     VSS   VSS
    XMTL12 n    2     1     1   TAIL  NB     VSS   VSS
    XMTL13 n    2     1     1   TAIL  NB     VSS   VSS
    XMTL14 n    2     1     1   TAIL  NB     VSS   VSS
    XMTL15 n    2     1     1   TAIL  NB     VSS   VSS
    XMTL16 n    2     1     1   TAIL  NB     VSS   VSS
    XMTT3  n    2.03  1     1   GTS   NB     VSS   VSS
    XMTT4  n    2.03  1     1   GTS   NB     VSS   VSS
    dummy  n    2     1     1   VSS   VSS    VSS   VSS
}
newrow {} 0 {}

# -----------------------------------------------------------------------------
# MIM capacitors
# -----------------------------------------------------------------------------
# Each plate is brought out on a metal4 bar to its net's strap; the bottom
# plate through the generator's metal4 strip on the right edge. Bars run
# below the capacitor for dir -1 and above it for dir 1.
proc mim {name w l x y top bottom dir} {
    global bars keepout
    place $name sky130_fd_pr__cap_mim_m3_1 $x $y w $w l $l
    set ox [expr {$x + $w / 2.0 + 0.93}]
    set oy [expr {$y + $l / 2.0 + 0.2}]
    set strip [expr {$ox - 0.73 + $w / 2.0 + 1.4}]
    set plate [expr {$ox - 0.73 + $w / 2.0 - 4.0}]
    set edge  [expr {$oy + $dir * ($l / 2.0 - 0.3)}]
    set ystrip [expr {$oy + $dir * ($l / 2.0 + 0.7)}]
    set yplate [expr {$oy + $dir * ($l / 2.0 + 1.5)}]
    rect m4 [expr {$strip - 0.24}] $edge [expr {$strip + 0.24}] $ystrip
    rect m4 [expr {$plate - 0.5}] $edge [expr {$plate + 0.5}] $yplate
    lappend bars [list $bottom [expr {$strip - 0.24}] $ystrip] [list $top [expr {$plate - 0.5}] $yplate]
    lappend keepout [list [expr {$x - 1.6}] [expr {$y - 1.6}] [expr {$x + $w + 3.46}] [expr {$y + $l + 2.0}]]
}

# Shift capacitors over their own side's RL and RS
foreach {name field top bottom dir} {XCSP RFIELDP GP DP -1 XCSN RFIELDN GN DN 1} {
    mim $name 30 30 0.5 [expr {[lindex $stripy($field) 1] - 15.2}] $top $bottom $dir
}

# XCR beside the stages on VR
mim XCR 8 8 2.0 [expr {$vrstages - 4.0}] VR VSS -1

# -----------------------------------------------------------------------------
# Straps
# -----------------------------------------------------------------------------
# Tracks
foreach p $pins {
    lassign $p net x y c half
    lappend stubs($c,$half,$net) $x
}

# A net with pins on both sides of a channel shares one middle track,
# unless a stub from below to a higher shared track would cross a stub from
# above to a lower one. The rest fill the channel from its edges.
foreach c [array names chan] {
    lassign $chan($c) bottom top up down
    set shared {}
    foreach net [lsort -command rank $up] {
        if {$net ni $down} continue
        set clear 1
        foreach other $shared {
            foreach xb $stubs($c,u,$net) {
                foreach xa $stubs($c,d,$other) {
                    if {abs($xa - $xb) < 0.45} {set clear 0}
                }
            }
        }
        if {$clear} {lappend shared $net}
    }
    set y [expr {$bottom + $margin}]
    foreach net [concat [lsort -command rank $up] $shared] {
        if {$net in $shared && ![info exists placed($c,$net)]} {
            set placed($c,$net) 1
            continue
        }
        set track($c,u,$net) $y
        set y [expr {$y + $pitch}]
    }
    set y [expr {$top - $margin}]
    foreach net [lsort -command rank $down] {
        if {$net in $shared} {
            set track($c,d,$net) $track($c,u,$net)
            continue
        }
        set track($c,d,$net) $y
        set y [expr {$y - $pitch}]
    }
    foreach net $up {
        if {[info exists track($c,u,$net)] && $track($c,u,$net) > $y + $pitch / 2} {
            error "channel $c is one track short"
        }
    }
}

foreach p $pins {
    lassign $p net x y c half
    if {[info exists track($c,u,$net)] && [info exists track($c,d,$net)] &&
        $track($c,u,$net) == $track($c,d,$net)} {set half u}
    lappend tracks($net) $c,$half
    lappend xs($c,$half,$net) $x
    lappend pinx($net) $x
}
foreach b $bars {
    lassign $b net x y
    lappend pinx($net) $x
    set xmin($net) [expr {$x + 0.6}]
}

# Each net that meets more than one track or a MIM bar gets one metal3
# strap, on the free column nearest its pins or its own column.
set spans {}
foreach net [array names tracks] {
    set ys {}
    foreach key [lsort -unique $tracks($net)] {lappend ys $track($key,$net)}
    set ys [lsort -real -unique $ys]
    foreach b $bars {if {[lindex $b 0] eq $net} {lappend ys [lindex $b 2]}}
    if {[llength $ys] > 1} {
        set y1 [tcl::mathfunc::min {*}$ys]
        set y2 [tcl::mathfunc::max {*}$ys]
        lappend spans [list [expr {[info exists column($net)] ? 1e3 : $y2 - $y1}] $net $y1 $y2]
    }
}
set taken {}
foreach span [lsort -real -decreasing -index 0 $spans] {
    lassign $span length net y1 y2
    if {[info exists column($net)]} {
        set want $column($net)
    } else {
        set want [expr {([tcl::mathfunc::max {*}$pinx($net)] + [tcl::mathfunc::min {*}$pinx($net)]) / 2}]
    }
    set best {}
    for {set x 0.75} {$x <= $width} {set x [expr {$x + $strap}]} {
        if {[info exists xmin($net)] && $x < $xmin($net)} continue
        set free 1
        set reach [expr {$net in $alone ? 1.01 * $strap : 0.01}]
        foreach t $taken {
            lassign $t tx ty1 ty2
            if {abs($tx - $x) < $reach && $ty1 < $y2 + 1.0 && $ty2 > $y1 - 1.0} {set free 0}
        }
        foreach k $keepout {
            lassign $k kx1 ky1 kx2 ky2
            if {$x > $kx1 && $x < $kx2 && $ky1 < $y2 + 0.5 && $ky2 > $y1 - 0.5} {set free 0}
        }
        if {$free && ($best eq {} || abs($x - $want) < abs($best - $want))} {set best $x}
    }
    if {$best eq {}} {error "no strap column for $net"}
    lappend taken [list $best $y1 $y2]
    if {$net in $alone} {
        lappend taken [list [expr {$best - $strap}] $y1 $y2] [list [expr {$best + $strap}] $y1 $y2]
    }
    set riser($net) $best
    rect m3 [expr {$best - 0.15}] [expr {$y1 - 0.2}] [expr {$best + 0.15}] [expr {$y2 + 0.2}]
}

# Ports leave on the lowest track of their net at the left edge.
set ports {INP VBL VTHR VDAC VMID NB PB READY HIT VDDA VDDD VSS}
foreach net $ports {
    set low {}
    foreach key [lsort -unique $tracks($net)] {
        if {$low eq {} || $track($key,$net) < $track($low,$net)} {set low $key}
    }
    lappend xs($low,$net) 0.25
    set portkey($net) $low
}

# Tracks, stubs and bars
foreach key [array names xs] {
    lassign [split $key ,] c half net
    set y $track($c,$half,$net)
    set x1 [tcl::mathfunc::min {*}$xs($key)]
    set x2 [tcl::mathfunc::max {*}$xs($key)]
    if {[info exists riser($net)]} {
        set x1 [expr {min($x1, $riser($net))}]
        set x2 [expr {max($x2, $riser($net))}]
        via via2 $riser($net) $y
    }
    rect m2 [expr {$x1 - 0.25}] [expr {$y - 0.15}] [expr {$x2 + 0.25}] [expr {$y + 0.15}]
}
# Stubs that reach a shared track from both sides may land closer than the
# via spacing; such neighbours share one via and a metal1 bridge.
foreach p $pins {
    lassign $p net x y c half
    set ty $track($c,$half,$net)
    rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $ty
    lappend landed($ty,$net) $x
}
foreach key [array names landed] {
    set ty [lindex [split $key ,] 0]
    set group {}
    foreach x [concat [lsort -real -unique $landed($key)] 1e6] {
        if {$group ne {} && $x - [lindex $group end] >= 0.6} {
            rect m1 [expr {[lindex $group 0] - 0.13}] [expr {$ty - 0.18}] \
                [expr {[lindex $group end] + 0.13}] [expr {$ty + 0.18}]
            via via1 [lindex $group 0] $ty
            set group {}
        }
        lappend group $x
    }
}
foreach b $bars {
    lassign $b net x y
    rect m4 $x [expr {$y - 0.2}] $riser($net) [expr {$y + 0.2}]
    via via3 $riser($net) $y
}

# -----------------------------------------------------------------------------
# Ports and probe labels
# -----------------------------------------------------------------------------
foreach net $ports {
    set y $track($portkey($net),$net)
    box 0um [um [expr {$y - 0.15}]] 0.3um [um [expr {$y + 0.15}]]
    label $net FreeSans 0.2um 0 0 0 c metal2
    port make
}
foreach net {OP ON CP CN} {
    set key [lindex [lsort -unique $tracks($net)] 0]
    set x [lindex $xs($key,$net) 0]
    set y $track($key,$net)
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net FreeSans 0.2um 0 0 0 c metal2
}

# -----------------------------------------------------------------------------
# GDS
# -----------------------------------------------------------------------------
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "strobe_core: %.2f x %.2f um" [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}]]
file mkdir build/gds
gds write build/gds/strobe_core.gds
quit -noprompt
