# ----------------------------------------------------------------------------
# eqlatch_pair.tcl  Drawn even and odd EQ_Latch pair
# ----------------------------------------------------------------------------

set out_dir build/layout
if {[info exists env(LAYOUT_OUT)]} {set out_dir $env(LAYOUT_OUT)}

# ---- Devices -------------------------------------------------------------------

# One EQ_Latch as the eqlatch subcircuit holds it. Kinds: n nfet_01v8,
# nl nfet_01v8_lvt, p pfet_01v8. Every finger is w/nf wide.
set device_table {
    XMB   n   8      1    4    ib          ib          vss
    XMR   n   288    1    144  tail        ib          vss
    XMRL  n   288    1    144  rtail       ib          vss
    XRDP  p   4      0.15 1    clkn_r      clkp        vdd
    XRDN  n   2      0.15 1    clkn_r      clkp        vss
    XCP1P p   4      0.15 1    cut_p       clkp        vdd
    XCP1N n   4      0.15 1    cut_p       clkp        vss
    XCP2P p   12     0.15 2    clkp_s      cut_p       vdd
    XCP2N n   8      0.15 1    clkp_s      cut_p       vss
    XCN1P p   8      0.15 2    cut_n       clkn        vdd
    XCN1N n   2      0.15 1    cut_n       clkn        vss
    XCN2P p   12     0.15 2    clkn_s      cut_n       vdd
    XCN2N n   4      0.15 1    clkn_s      cut_n       vss
    XMCT  n   12     0.15 3    track_tail  clkn_s      tail
    XMCD  n   12     0.15 3    vdd         clkp_s      tail
    XMCR  n   12     0.15 3    latch_tail  clkp        rtail
    XMCE  n   12     0.15 3    vdd         clkn_r      rtail
    XMDP  nl  12     0.15 4    outn        inp         track_tail
    XMDN  nl  12     0.15 4    outp        inn         track_tail
    XMRP  nl  20     0.15 4    outn        outp        latch_tail
    XMRN  nl  20     0.15 4    outp        outn        latch_tail
    XMTA4 n   72     1    16   tap1_unit4  ib          vss
    XMTA3 n   36     1    8    tap1_unit3  ib          vss
    XMTA2 n   18     1    4    tap1_unit2  ib          vss
    XMTA1 n   9      1    2    tap1_unit1  ib          vss
    XMTA0 n   4.5    1    1    tap1_unit0  ib          vss
    XSTA4 n   4      0.15 1    tap1_dac    tap1_4      tap1_unit4
    XSTA3 n   2      0.15 1    tap1_dac    tap1_3      tap1_unit3
    XSTA2 n   1      0.15 1    tap1_dac    tap1_2      tap1_unit2
    XSTA1 n   0.5    0.15 1    tap1_dac    tap1_1      tap1_unit1
    XSTA0 n   0.42   0.15 1    tap1_dac    tap1_0      tap1_unit0
    XCTAT n   5      0.15 1    tap1_source clkn_s      tap1_dac
    XCTAD n   5      0.15 1    vdd         clkp_s      tap1_dac
    XT1P  nl  16     0.15 4    outp        t1p         tap1_source
    XT1N  nl  16     0.15 4    outn        t1n         tap1_source
    XMTB3 n   18.16  1    8    tap2_unit3  ib          vss
    XMTB2 n   9.08   1    4    tap2_unit2  ib          vss
    XMTB1 n   4.54   1    2    tap2_unit1  ib          vss
    XMTB0 n   2.27   1    1    tap2_unit0  ib          vss
    XSTB3 n   2      0.15 1    tap2_dac    tap2_3      tap2_unit3
    XSTB2 n   1      0.15 1    tap2_dac    tap2_2      tap2_unit2
    XSTB1 n   0.5    0.15 1    tap2_dac    tap2_1      tap2_unit1
    XSTB0 n   0.42   0.15 1    tap2_dac    tap2_0      tap2_unit0
    XCTBT n   1.5    0.15 1    tap2_source clkn_s      tap2_dac
    XCTBD n   1.5    0.15 1    vdd         clkp_s      tap2_dac
    XI2P  p   1      0.15 1    tap2_sign_n tap2_4      vdd
    XI2N  n   0.5    0.15 1    tap2_sign_n tap2_4      vss
    XG2A  p   1      0.15 1    t2p         tap2_4      tap2_gate_p
    XG2B  p   1      0.15 1    t2n         tap2_4      tap2_gate_n
    XG2C  p   1      0.15 1    t2p         tap2_sign_n tap2_gate_n
    XG2D  p   1      0.15 1    t2n         tap2_sign_n tap2_gate_p
    XT2P  nl  4      0.15 1    outp        tap2_gate_p tap2_source
    XT2N  nl  4      0.15 1    outn        tap2_gate_n tap2_source
    XMTC3 n   12.4   1    8    tap3_unit3  ib          vss
    XMTC2 n   6.2    1    4    tap3_unit2  ib          vss
    XMTC1 n   3.1    1    2    tap3_unit1  ib          vss
    XMTC0 n   1.55   1    1    tap3_unit0  ib          vss
    XSTC3 n   2      0.15 1    tap3_dac    tap3_3      tap3_unit3
    XSTC2 n   1      0.15 1    tap3_dac    tap3_2      tap3_unit2
    XSTC1 n   0.5    0.15 1    tap3_dac    tap3_1      tap3_unit1
    XSTC0 n   0.42   0.15 1    tap3_dac    tap3_0      tap3_unit0
    XCTCT n   1      0.15 1    tap3_source clkn_s      tap3_dac
    XCTCD n   1      0.15 1    vdd         clkp_s      tap3_dac
    XI3P  p   1      0.15 1    tap3_sign_n tap3_4      vdd
    XI3N  n   0.5    0.15 1    tap3_sign_n tap3_4      vss
    XG3A  p   1      0.15 1    t3p         tap3_4      tap3_gate_p
    XG3B  p   1      0.15 1    t3n         tap3_4      tap3_gate_n
    XG3C  p   1      0.15 1    t3p         tap3_sign_n tap3_gate_n
    XG3D  p   1      0.15 1    t3n         tap3_sign_n tap3_gate_p
    XT3P  nl  3      0.15 1    outp        tap3_gate_p tap3_source
    XT3N  nl  3      0.15 1    outn        tap3_gate_n tap3_source
    XMTR4 n   27.68  1    16   trim_unit4  ib          vss
    XMTR3 n   13.84  1    8    trim_unit3  ib          vss
    XMTR2 n   6.92   1    4    trim_unit2  ib          vss
    XMTR1 n   3.46   1    2    trim_unit1  ib          vss
    XMTR0 n   1.73   1    1    trim_unit0  ib          vss
    XSTR4 n   4      0.15 1    trim_dac    trim_4      trim_unit4
    XSTR3 n   2      0.15 1    trim_dac    trim_3      trim_unit3
    XSTR2 n   1      0.15 1    trim_dac    trim_2      trim_unit2
    XSTR1 n   0.5    0.15 1    trim_dac    trim_1      trim_unit1
    XSTR0 n   0.42   0.15 1    trim_dac    trim_0      trim_unit0
    XCTRT n   2.25   0.15 1    trim_source clkn_s      trim_dac
    XCTRD n   2.25   0.15 1    vdd         clkp_s      trim_dac
    XI5P  p   1      0.15 1    trim_sign_n trim_5      vdd
    XI5N  n   0.5    0.15 1    trim_sign_n trim_5      vss
    XTRP  nl  4      0.15 1    outn        trim_sign_n trim_source
    XTRN  nl  4      0.15 1    outp        trim_5      trim_source
    XMLV4 n   134.4  1    64   level_unit4 ib          vss
    XMLV3 n   67.2   1    32   level_unit3 ib          vss
    XMLV2 n   33.6   1    16   level_unit2 ib          vss
    XMLV1 n   16.8   1    8    level_unit1 ib          vss
    XMLV0 n   8.4    1    4    level_unit0 ib          vss
    XSLV4 n   8      0.15 2    level_dac   lvl_4       level_unit4
    XSLV3 n   4      0.15 2    level_dac   lvl_3       level_unit3
    XSLV2 n   2      0.15 2    level_dac   lvl_2       level_unit2
    XSLV1 n   1      0.15 2    level_dac   lvl_1       level_unit1
    XSLV0 n   0.84   0.15 2    level_dac   lvl_0       level_unit0
    XCLVT n   10.8   0.15 3    level_source clkn_s     level_dac
    XCLVD n   10.8   0.15 3    vdd         clkp_s      level_dac
    XLVP  nl  8      0.15 2    outp        vdd         level_source
    XLVN  nl  8      0.15 2    outn        vss         level_source
}

# loads (res_high_po) and the bias capacitor (cap_mim_m3_1)
set resistor_table {
    XRLP  5.73  3.0  outp  vdd
    XRLN  5.73  3.0  outn  vdd
}
set capacitor_table {
    XCB   10    10   ib   vss
}

# ---- Floorplan -----------------------------------------------------------------

# Rows from the bottom up, each a list of diffusion segments and loads. A
# segment lists its fingers from left to right as DEVICE:count. The rows
# mirror onto the odd latch about the axis on the right.
#
# Every summing switch, the tap-1 and trim pairs too, sits in the switch row
# beside the local clock drivers. clkp_s and clkn_s then stay within the two
# channels of that row, and the long spines run on the DAC outputs instead.
set floorplan {
    {{XMR:16} {XMR:16} {XMR:12}}
    {{XMR:16} {XMR:16} {XMR:12}}
    {{XMTA4:16} {XSTA4:1} {XMTA3:8} {XSTA3:1} {XMTA2:4} {XSTA2:1} {XMTA1:2} {XSTA1:1}
     {XMTA0:1} {XSTA0:1}}
    {{XMR:16} {XMR:16} {XMR:12}}
    {{XMRL:16} {XMRL:16} {XMRL:12}}
    {{XMRL:16} {XMRL:16} {XMRL:12}}
    {{XMTR4:16} {XSTR4:1} {XMTR3:8} {XSTR3:1} {XMTR2:4} {XSTR2:1} {XMTR1:2} {XSTR1:1}
     {XMTR0:1} {XSTR0:1}}
    {{XMRL:16} {XMRL:16} {XMRL:12}}
    {{XMRL:12 XMB:4 XMR:12}}
    {{XMLV4:16} {XMLV4:16} {XMLV4:12}}
    {{XMTB3:8} {XSTB3:1} {XMTB2:4} {XSTB2:1} {XMTB1:2} {XSTB1:1} {XMTB0:1} {XSTB0:1}
     {XMTC3:8} {XSTC3:1} {XMTC2:4} {XSTC2:1} {XMTC1:2} {XSTC1:1} {XMTC0:1} {XSTC0:1}}
    {{XMLV4:16} {XMLV4:4 XMLV3:12} {XMLV3:12}}
    {{XMLV3:8} {XMLV2:16} {XMLV1:8 XMLV0:4} {XSLV4:2} {XSLV3:2} {XSLV2:2} {XSLV1:2} {XSLV0:2}}
    {{XMCT:3} {XMCD:3} {XMCR:3} {XMCE:3} {XRDN:1} {XCP1N:1} {XCN1N:1} {XCP2N:1} {XCN2N:1}
     {XRDP:1} {XCP1P:1} {XCN1P:2} {XCP2P:2 XCN2P:2}
     {XCTAT:1} {XCTAD:1} {XCTBT:1} {XCTBD:1} {XCTCT:1} {XCTCD:1} {XCTRT:1} {XCTRD:1}
     {XCLVT:3} {XCLVD:3} {XI2N:1} {XI3N:1} {XI5N:1}
     {XI2P:1} {XG2A:1 XG2D:1 XG2B:1 XG2C:1} {XI3P:1} {XG3A:1 XG3D:1 XG3B:1 XG3C:1} {XI5P:1}}
    {{XLVP:2 XLVN:2} {XT3P:1 XT3N:1} {XT1N:2 XT1P:4 XT1N:2} {XT2P:1 XTRN:1 XTRP:1 XT2N:1}
     {XMRP:2 XMRN:4 XMRP:2} {XMDP:2 XMDN:4 XMDP:2}}
    {XCB XRLP XRLN}
}

# Pair nets of each latch net. Nets absent here are inner nets of one latch.
set shared_nets {inp inn vdd vss tap1_4 tap1_3 tap1_2 tap1_1 tap1_0
    tap2_4 tap2_3 tap2_2 tap2_1 tap2_0 tap3_4 tap3_3 tap3_2 tap3_1 tap3_0}
set even_nets {
    outp se_p  outn se_n  clkp ckp  clkn ckn  t1p d1o_p  t1n d1o_n
    t2p d1e_p  t2n d1e_n  t3p ro_p  t3n ro_n  ib ib_e
    trim_5 trim_e_5  trim_4 trim_e_4  trim_3 trim_e_3  trim_2 trim_e_2
    trim_1 trim_e_1  trim_0 trim_e_0
}
set odd_nets {
    outp so_p  outn so_n  clkp ckn  clkn ckp  t1p d1e_p  t1n d1e_n
    t2p d1o_p  t2n d1o_n  t3p re_p  t3n re_n  ib ib_o
    trim_5 trim_o_5  trim_4 trim_o_4  trim_3 trim_o_3  trim_2 trim_o_2
    trim_1 trim_o_1  trim_0 trim_o_0
}

# The pair ties the level code of both latches low.
set tied_nets {lvl_4 vss  lvl_3 vss  lvl_2 vss  lvl_1 vss  lvl_0 vss}

# Nets whose two sides must see the same wiring
set matched_pairs {outp outn inp inn}
set summing_nets  {outp outn}

# Pairs kept apart by a vss track where both reach a channel from one row,
# nearest the row first. The two summing-switch clocks swing against each
# other, which would double their coupling.
set shielded_pairs {outp outn clkp_s clkn_s}

# Clock and tap-1/2 inputs swap roles between the latches, so each pair net
# crosses the axis on its own strap.
set crossings {
    ckp    clkp  clkn
    ckn    clkn  clkp
    d1o_p  t1p   t2p
    d1o_n  t1n   t2n
    d1e_p  t2p   t1p
    d1e_n  t2n   t1n
}

# ---- Rules and pitches ---------------------------------------------------------

set strip         0.29
set contact_inset 0.06
set tap_width     0.41
set diff_gap      0.30
set well_margin   0.18
set well_gap      0.60
set load_gap      1.00
set tap_spacing   8.0
set track_pitch   0.64
set track_width   0.34
set track_margin  0.25
set spine_pitch   0.80
set spine_width   0.40
set gate_drop     0.24
set gate_bar      0.35
set gate_step     0.60
set power_width   1.60
set cap_clearance 1.10
set rail_width    2.00

# ---- Drawing helpers -----------------------------------------------------------

set mirror    0
set axis      0
set dry       0
set flip      0
set flip_sum  0

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    global mirror axis dry flip flip_sum
    if {$dry} return
    if {$flip} {
        set flipped [expr {$flip_sum - $y2}]
        set y2 [expr {$flip_sum - $y1}]
        set y1 $flipped
    }
    if {$mirror} {
        set flipped [expr {2.0 * $axis - $x2}]
        set x2 [expr {2.0 * $axis - $x1}]
        set x1 $flipped
    }
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc centred {layer x y half_width half_height} {
    rect $layer [expr {$x - $half_width}] [expr {$y - $half_height}] \
        [expr {$x + $half_width}] [expr {$y + $half_height}]
}

proc port_label {name layer x y} {
    global mirror axis
    if {$mirror} {set x [expr {2.0 * $axis - $x}]}
    set x [snap $x]
    set y [snap $y]
    box values [expr {$x - 0.05}]um [expr {$y - 0.05}]um [expr {$x + 0.05}]um [expr {$y + 0.05}]um
    label $name c $layer
    port make
}

# ---- Device table lookup -------------------------------------------------------

array set tied $tied_nets
foreach {name kind w l nf drain gate source} $device_table {
    if {[info exists tied($gate)]} {set gate $tied($gate)}
    set device($name) [list $kind $w $l $nf $drain $gate $source]
    set fingers_drawn($name) 0
}

proc device_field {name field} {
    global device
    set index [lsearch {kind w l nf drain gate source} $field]
    return [lindex $device($name) $index]
}

proc finger_width {name} {
    return [expr {[device_field $name w] / double([device_field $name nf])}]
}

# ---- Row elements --------------------------------------------------------------

# Every element leaves pins: {x y net side layer}. Side up goes to the
# channel above the row, side down to the channel below.

# strips of a segment, so that neighbouring fingers share their diffusion
proc segment_strips {fingers} {
    foreach first {source drain} {
        set strips [list [device_field [lindex $fingers 0] $first]]
        set good 1
        foreach name $fingers {
            set here [lindex $strips end]
            set drain [device_field $name drain]
            set source [device_field $name source]
            if {$here eq $source} {
                lappend strips $drain
            } elseif {$here eq $drain} {
                lappend strips $source
            } else {
                set good 0
                break
            }
        }
        if {$good} {return $strips}
    }
    error "fingers $fingers share no diffusion"
}

proc expand_fingers {tokens} {
    global fingers_drawn
    set fingers {}
    foreach token $tokens {
        lassign [split $token :] name count
        incr fingers_drawn($name) $count
        for {set i 0} {$i < $count} {incr i} {lappend fingers $name}
    }
    return $fingers
}

# width of a segment along the row
proc segment_length {fingers} {
    global strip
    set length [expr {[device_field [lindex $fingers 0] l] + $strip}]
    return [expr {[llength $fingers] * $length + $strip}]
}

# one diffusion with its fingers, contacts and strap vias
proc draw_segment {x0 yd fingers} {
    global strip contact_inset gate_drop gate_bar gate_step
    set first [lindex $fingers 0]
    set kind [device_field $first kind]
    set l [device_field $first l]
    set w [finger_width $first]
    foreach name $fingers {
        if {[device_field $name l] != $l || abs([finger_width $name] - $w) > 1e-6 ||
            [device_field $name kind] ne $kind} {
            error "segment $fingers mixes sizes"
        }
    }
    set strips [segment_strips $fingers]
    set pitch [expr {$l + $strip}]
    set length [segment_length $fingers]
    set diff [expr {$kind eq "p" ? "pdiff" : "ndiff"}]
    set contact [expr {$kind eq "p" ? "pdc" : "ndc"}]
    set pins {}

    # diffusion
    rect $diff $x0 $yd [expr {$x0 + $length}] [expr {$yd + $w}]

    # source and drain strips
    for {set i 0} {$i < [llength $strips]} {incr i} {
        set sx [expr {$x0 + $i * $pitch}]
        set cx [expr {$sx + $strip / 2.0}]
        rect $contact [expr {$cx - 0.085}] [expr {$yd + $contact_inset}] \
            [expr {$cx + 0.085}] [expr {$yd + $w - $contact_inset}]
        rect locali [expr {$cx - 0.085}] [expr {$yd - 0.02}] \
            [expr {$cx + 0.085}] [expr {$yd + $w + 0.02}]
        rect mcon [expr {$cx - 0.085}] [expr {$yd + $contact_inset}] \
            [expr {$cx + 0.085}] [expr {$yd + $w - $contact_inset}]
        rect metal1 [expr {$cx - 0.13}] $yd [expr {$cx + 0.13}] [expr {$yd + $w + 0.34}]
        rect via1 [expr {$cx - 0.13}] [expr {$yd + $w + 0.05}] \
            [expr {$cx + 0.13}] [expr {$yd + $w + 0.31}]
        lappend pins [list $cx [expr {$yd + $w + 0.18}] [lindex $strips $i] up m2]
    }

    # Gate groups, staggered where two narrow bars would meet. Matched nets
    # take bars of two fingers at most, so both sides of a common-centroid
    # pair carry the same number of gate contacts.
    global matched_pairs
    set groups {}
    set start 0
    for {set i 1} {$i <= [llength $fingers]} {incr i} {
        set net_here [device_field [lindex $fingers $start] gate]
        set full [expr {$net_here in $matched_pairs && $i - $start == 2}]
        if {$i == [llength $fingers] || [device_field [lindex $fingers $i] gate] ne $net_here || $full} {
            lappend groups [list $start [expr {$i - 1}] $net_here]
            set start $i
        }
    }
    set lowest 0
    set previous_level -1
    set previous_narrow 0
    foreach group $groups {
        lassign $group first_finger last_finger net
        set gx1 [expr {$x0 + $strip + $first_finger * $pitch}]
        set gx2 [expr {$x0 + $strip + $last_finger * $pitch + $l}]
        set narrow [expr {$gx2 - $gx1 < 0.33}]
        set level 0
        if {$narrow && $previous_narrow && $previous_level == 0} {set level 1}
        set previous_level $level
        set previous_narrow $narrow
        if {$level > $lowest} {set lowest $level}

        set bar_top [expr {$yd - $gate_drop - $level * $gate_step}]
        set bar_bottom [expr {$bar_top - $gate_bar}]
        set cx [expr {($gx1 + $gx2) / 2.0}]
        set cy [expr {$bar_bottom + $gate_bar / 2.0}]
        for {set f $first_finger} {$f <= $last_finger} {incr f} {
            set fx [expr {$x0 + $strip + $f * $pitch}]
            rect poly $fx $bar_bottom [expr {$fx + $l}] [expr {$yd + $w + 0.13}]
            if {$kind eq "nl"} {rect nfetlvt $fx $yd [expr {$fx + $l}] [expr {$yd + $w}]}
        }
        set px1 [expr {$narrow ? $cx - 0.135 : $gx1}]
        set px2 [expr {$narrow ? $cx + 0.135 : $gx2}]
        rect poly $px1 $bar_bottom $px2 $bar_top
        set cx1 [expr {$px1 + 0.05}]
        set cx2 [expr {$px2 - 0.05}]
        rect pc $cx1 [expr {$cy - 0.085}] $cx2 [expr {$cy + 0.085}]
        rect locali $cx1 [expr {$cy - 0.165}] $cx2 [expr {$cy + 0.165}]
        rect mcon $cx1 [expr {$cy - 0.085}] $cx2 [expr {$cy + 0.085}]
        set mx1 [expr {min($cx1 - 0.06, $cx - 0.16)}]
        set mx2 [expr {max($cx2 + 0.06, $cx + 0.16)}]
        rect metal1 $mx1 [expr {$cy - 0.16}] $mx2 [expr {$cy + 0.16}]
        rect via1 [expr {$cx - 0.13}] [expr {$cy - 0.13}] [expr {$cx + 0.13}] [expr {$cy + 0.13}]
        lappend pins [list $cx $cy $net down m2]
    }
    set below [expr {$gate_drop + $gate_bar + $lowest * $gate_step + 0.05}]
    return [list $length $w $below [expr {$w + 0.34}] $pins]
}

# substrate or well tap, one contact strip tied to vss or vdd
proc draw_tap {x0 yd height kind} {
    global tap_width
    set cx [expr {$x0 + $tap_width / 2.0}]
    if {$kind eq "p"} {
        set diff nsd
        set contact nsc
        set net vdd
    } else {
        set diff psd
        set contact psc
        set net vss
    }
    rect $diff $x0 $yd [expr {$x0 + $tap_width}] [expr {$yd + $height}]
    rect $contact [expr {$cx - 0.085}] [expr {$yd + 0.12}] [expr {$cx + 0.085}] [expr {$yd + $height - 0.12}]
    rect locali [expr {$cx - 0.085}] [expr {$yd + 0.04}] [expr {$cx + 0.085}] [expr {$yd + $height - 0.04}]
    rect mcon [expr {$cx - 0.085}] [expr {$yd + 0.12}] [expr {$cx + 0.085}] [expr {$yd + $height - 0.12}]
    rect metal1 [expr {$cx - 0.13}] [expr {$yd + 0.06}] [expr {$cx + 0.13}] [expr {$yd + $height + 0.34}]
    rect via1 [expr {$cx - 0.13}] [expr {$yd + $height + 0.05}] [expr {$cx + 0.13}] [expr {$yd + $height + 0.31}]
    return [list [list $cx [expr {$yd + $height + 0.18}] $net up m2]]
}

# res_high_po with its poly heads, upper terminal up and lower one down
proc draw_resistor {name x0 yd w l top bottom} {
    global pin_shift
    set body [expr {$l - 0.16}]
    set head 2.16
    set x1 $x0
    set x2 [expr {$x0 + $w}]
    set cx [expr {$x0 + $w / 2.0}]
    set lower_top [expr {$yd + $head}]
    set upper_bottom [expr {$lower_top + $body}]
    set upper_top [expr {$upper_bottom + $head}]
    rect xpc $x1 $yd $x2 $lower_top
    rect ppolyres $x1 $lower_top $x2 $upper_bottom
    rect xpc $x1 $upper_bottom $x2 $upper_top
    set pins {}
    foreach {y1 y2 net side} [list $yd $lower_top $bottom down $upper_bottom $upper_top $top up] {
        rect mcon [expr {$x1 + 0.08}] [expr {$y1 + 0.085}] [expr {$x2 - 0.08}] [expr {$y2 - 0.085}]
        rect metal1 [expr {$x1 + 0.02}] [expr {$y1 + 0.055}] [expr {$x2 - 0.02}] [expr {$y2 - 0.055}]
        set vy [expr {$side eq "up" ? $y2 - 0.3 : $y1 + 0.3}]
        set vx $cx
        if {[info exists pin_shift($name,$net)]} {set vx [expr {$cx + $pin_shift($name,$net)}]}
        rect via1 [expr {$vx - 0.13}] [expr {$vy - 0.13}] [expr {$vx + 0.13}] [expr {$vy + 0.13}]
        lappend pins [list $vx $vy $net $side m2]
    }
    return [list $w [expr {$upper_top - $yd}] $pins]
}

# MIM capacitor, top plate and bottom plate both brought down on metal4
proc draw_capacitor {x0 yd w l top bottom} {
    global cap_clearance
    set cx [expr {$x0 + 0.2}]
    set cy [expr {$yd + $cap_clearance + 0.2}]
    rect metal3 $x0 [expr {$cy - 0.2}] [expr {$cx + $w + 1.66}] [expr {$cy + $l + 0.2}]
    rect mimcap $cx $cy [expr {$cx + $w}] [expr {$cy + $l}]
    rect mimcc [expr {$cx + 0.2}] [expr {$cy + 0.2}] [expr {$cx + $w - 0.2}] [expr {$cy + $l - 0.2}]
    rect metal4 [expr {$cx + 0.195}] [expr {$cy + 0.195}] [expr {$cx + $w - 0.195}] [expr {$cy + $l - 0.195}]
    set strap_x [expr {$cx + $w + 1.24}]
    rect via3 $strap_x [expr {$cy - 0.06}] [expr {$strap_x + 0.32}] [expr {$cy + $l + 0.06}]
    rect metal4 [expr {$strap_x - 0.08}] [expr {$cy - 0.14}] [expr {$strap_x + 0.4}] [expr {$cy + $l + 0.14}]
    set pins [list \
        [list [expr {$cx + $w / 2.0}] [expr {$cy + 0.5}] $top down m4] \
        [list [expr {$strap_x + 0.16}] [expr {$cy}] $bottom down m4]]
    return [list [expr {$w + 1.86}] [expr {$l + 0.4 + 2.0 * $cap_clearance}] $pins]
}

# ---- Row placement -------------------------------------------------------------

# Lay out one row with its diffusion baseline at yd. Taps open and close every
# run of one kind and stand no more than tap_spacing apart inside a run.
# Returns {length below above pins}.
proc draw_row {row yd {x0 0.0}} {
    global tap_width diff_gap well_margin well_gap load_gap tap_spacing
    global resistor capacitor load_span
    set x $x0
    set pins {}
    set below 0.6
    set above 0.34
    set run ""
    set last_tap 0.0
    set wells {}
    set items [concat $row [list END]]

    # Strips end on one line, so their straps to the channel stay short.
    set strip_line 0.0
    foreach item $row {
        set name [lindex [split [lindex $item 0] :] 0]
        if {[info exists resistor($name)] || [info exists capacitor($name)]} continue
        set strip_line [expr {max($strip_line, [finger_width $name])}]
    }

    foreach item $items {
        set name [lindex [split [lindex $item 0] :] 0]
        set load [expr {[info exists resistor($name)] || [info exists capacitor($name)]}]
        set kind ""
        if {$name ne "END" && !$load} {
            set fingers [expand_fingers $item]
            set kind [expr {[device_field [lindex $fingers 0] kind] eq "p" ? "p" : "n"}]
            set w [finger_width [lindex $fingers 0]]
        }

        # close the run on a change of kind
        if {$run ne "" && $run ne $kind} {
            set pins [concat $pins [draw_tap $x [expr {$yd + $strip_line - $run_height}] $run_height $run]]
            set x [expr {$x + $tap_width}]
            if {$run eq "p"} {lappend wells [list $run_start $x $run_height]}
            set run ""
            set x [expr {$x + ($kind eq "" ? $load_gap : $well_gap)}]
        }
        if {$name eq "END"} break

        if {$load} {
            if {[info exists resistor($name)]} {
                lassign $resistor($name) w l top bottom
                lassign [draw_resistor $name $x $yd $w $l $top $bottom] length height new_pins
                set load_span($name) [list $x [expr {$x + $w}]]
            } else {
                lassign $capacitor($name) w l top bottom
                lassign [draw_capacitor $x $yd $w $l $top $bottom] length height new_pins
                set load_span($name) [list $x [expr {$x + $length}]]
            }
            set x [expr {$x + $length + $load_gap}]
            if {$height > $above} {set above $height}
            set pins [concat $pins $new_pins]
            continue
        }

        # open a run, or add a tap where the last one is too far back
        if {$run eq ""} {
            set run $kind
            set run_start $x
            set run_height [expr {max(0.42, min($w, 2.0))}]
            set pins [concat $pins [draw_tap $x [expr {$yd + $strip_line - $run_height}] $run_height $run]]
            set last_tap $x
            set x [expr {$x + $tap_width + $diff_gap}]
        } elseif {$x - $last_tap > $tap_spacing} {
            set height [expr {max(0.42, min($w, 2.0))}]
            set pins [concat $pins [draw_tap $x [expr {$yd + $strip_line - $height}] $height $run]]
            set last_tap $x
            set x [expr {$x + $tap_width + $diff_gap}]
        }
        if {$kind eq "p" && $w > $run_height} {set run_height $w}

        set drop [expr {$strip_line - $w}]
        lassign [draw_segment $x [expr {$yd + $drop}] $fingers] length w seg_below seg_above new_pins
        set pins [concat $pins $new_pins]
        set x [expr {$x + $length + $diff_gap}]
        set below [expr {max($below, $seg_below - $drop)}]
        set above [expr {max($above, $seg_above + $drop)}]
    }

    # one well over each run of pfets and their taps
    foreach well $wells {
        lassign $well x1 x2 height
        rect nwell [expr {$x1 - $well_margin}] [expr {$yd + $strip_line - $height - $well_margin}] \
            [expr {$x2 + $well_margin}] [expr {$yd + $strip_line + $well_margin}]
    }
    return [list [expr {$x - $x0}] $below $above $pins]
}

foreach {name w l top bottom} $resistor_table {set resistor($name) [list $w $l $top $bottom]}
foreach {name w l top bottom} $capacitor_table {set capacitor($name) [list $w $l $top $bottom]}

# ---- Pins of every row ---------------------------------------------------------

# Odd rows are drawn upside down, so two rows share each channel of strips
# and each channel of gates.
set row_count [llength $floorplan]
set dry 1
set width 0.0
for {set r 0} {$r < $row_count} {incr r} {
    lassign [draw_row [lindex $floorplan $r] 0.0] length below above pins
    set row_flip($r) [expr {$r % 2}]
    if {$row_flip($r)} {
        set row_below($r) $above
        set row_above($r) $below
    } else {
        set row_below($r) $below
        set row_above($r) $above
    }
    if {$length > $width} {set width $length}
    set row_length($r) $length
    set dry_pins($r) $pins
}
set dry 0

# Rows are flush with the axis side, where the shared nets leave.
for {set r 0} {$r < $row_count} {incr r} {
    set row_offset($r) [expr {$width - $row_length($r)}]
    set row_pins($r) {}
    foreach pin $dry_pins($r) {
        lassign $pin x y net side layer
        if {$row_flip($r)} {set side [expr {$side eq "up" ? "down" : "up"}]}
        lappend row_pins($r) [list [expr {$x + $row_offset($r)}] $net [expr {$side eq "up" ? $r : $r - 1}] $side $layer]
    }
    if {[info exists load_span]} {
        foreach name [array names load_span] {
            if {[lsearch -exact [lindex $floorplan $r] $name] >= 0} {
                set load_span($name) [lmap x $load_span($name) {expr {$x + $row_offset($r)}}]
            }
        }
    }
}

# A load pin moves along its head to sit over a strip of its own net in the
# channel it faces. Its strap then falls on a rising strap of the same net
# instead of beside one of another net.
for {set r 0} {$r < $row_count} {incr r} {
    foreach name [lindex $floorplan $r] {
        if {![info exists resistor($name)]} continue
        lassign $load_span($name) x1 x2
        set centre [expr {($x1 + $x2) / 2.0}]
        set moved {}
        foreach pin $row_pins($r) {
            lassign $pin x net channel side layer
            if {abs($x - $centre) < 1e-6 && $net in [lrange $resistor($name) 2 3]} {
                set best $x
                foreach other_row [array names row_pins] {
                    if {$other_row == $r} continue
                    foreach other $row_pins($other_row) {
                        lassign $other other_x other_net other_channel
                        if {$other_net ne $net || $other_channel != $channel} continue
                        if {$other_x < $x1 + 0.4 || $other_x > $x2 - 0.4} continue
                        if {$best == $x || abs($other_x - $centre) < abs($best - $centre)} {set best $other_x}
                    }
                }
                set pin_shift($name,$net) [expr {$best - $centre}]
                set pin [lreplace $pin 0 0 $best]
            }
            lappend moved $pin
        }
        set row_pins($r) $moved
    }
}

foreach name [array names device] {
    if {$fingers_drawn($name) != [device_field $name nf]} {
        error "$name has $fingers_drawn($name) fingers drawn of [device_field $name nf]"
    }
}

# ---- Nets and channels ----------------------------------------------------------

set axis [expr {$width + 3.0}]
array set even_map $even_nets
proc role {net} {
    global shared_nets even_map
    if {$net in $shared_nets} {return joined}
    if {[info exists even_map($net)]} {return port}
    return inner
}

# Pins reach channel c from row c below (lower half) or row c + 1 above
# (upper half).
foreach r [array names row_pins] {
    foreach pin $row_pins($r) {
        lassign $pin x net channel side layer
        set half [expr {$r == $channel ? "lower" : "upper"}]
        lappend net_x($net) $x
        lappend net_channels($net) $channel
        lappend pins_at($channel,$net,$half) $x
        lappend channel_nets($channel) $net
    }
}

# A net reaching a channel from both rows takes one middle track. Middle
# tracks are ordered so that a strap rising to one never overlaps a nearby
# strap falling to another. Where no such order exists, those nets take a
# lower and an upper track each, joined by their spines.
proc middle_order {c nets} {
    global pins_at
    array set after {}
    foreach a $nets {set count($a) 0}
    foreach a $nets {
        foreach b $nets {
            if {$a eq $b} continue
            set below 0
            foreach rising $pins_at($c,$a,lower) {
                foreach falling $pins_at($c,$b,upper) {
                    if {abs($rising - $falling) < 0.6} {set below 1}
                }
            }
            if {$below} {
                lappend after($a) $b
                incr count($b)
            }
        }
    }
    set order {}
    set ready [lsort [lmap n $nets {expr {$count($n) == 0 ? $n : [continue]}}]]
    while {[llength $ready]} {
        set net [lindex $ready 0]
        set ready [lrange $ready 1 end]
        lappend order $net
        if {![info exists after($net)]} continue
        foreach next $after($net) {
            if {[incr count($next) -1] == 0} {lappend ready $next}
        }
        set ready [lsort $ready]
    }
    if {[llength $order] != [llength $nets]} {return ""}
    return $order
}

set split_nets {}
for {set c -1} {$c < $row_count} {incr c} {
    set channel_keys($c) {}
    set summing_first($c) 0
    set shields($c) {}
    if {![info exists channel_nets($c)]} continue
    set middle {}
    foreach net [lsort -unique $channel_nets($c)] {
        if {[info exists pins_at($c,$net,lower)] && [info exists pins_at($c,$net,upper)]} {
            lappend middle $net
        } elseif {[info exists pins_at($c,$net,lower)]} {
            lappend channel_keys($c) $net/lower
        } else {
            lappend channel_keys($c) $net/upper
        }
    }
    set middle_nets($c) [middle_order $c $middle]
    if {$middle_nets($c) eq "" && [llength $middle]} {
        foreach net $middle {
            lappend channel_keys($c) $net/lower $net/upper
            lappend split_nets $net
        }
    } else {
        foreach net $middle_nets($c) {lappend channel_keys($c) $net/middle}
    }
    set middle_keys($c) [lmap net $middle_nets($c) {string cat $net /middle}]

    # Where the load straps meet the summing strips, the two summing tracks
    # go next to the row with a vss track between them, so that their
    # coupling turns into ground capacitance. An empty track (~gap) keeps the
    # tail tracks off the upper one.
    if {[llength $middle_nets($c)] && [lsort $middle_nets($c)] eq [lsort $summing_nets]} {
        set summing_first($c) 1
        set index [lsearch -exact $channel_keys($c) vss/lower]
        if {$index >= 0} {set channel_keys($c) [lreplace $channel_keys($c) $index $index]}
        lassign $middle_keys($c) first second
        set middle_keys($c) [list $first vss/middle $second ~gap/middle]
        lappend channel_keys($c) vss/middle ~gap/middle
    }

    # Shielded pairs reached from one row only (the regeneration gates, the
    # summing-switch clocks) sit next to that row with a vss track between
    # them.
    foreach {first second} $shielded_pairs {
        if {$first in $summing_nets && $summing_first($c)} continue
        foreach half {lower upper} {
            if {[lsearch -exact $channel_keys($c) $first/$half] >= 0 &&
                [lsearch -exact $channel_keys($c) $second/$half] >= 0} {
                lappend shields($c) [list $half $first $second]
                lappend channel_keys($c) vss/shield.$half.$first
                set shield_pair($c,vss/shield.$half.$first) [list $first $second]
            }
        }
    }
}

# Each crossing takes the channel within reach of both spines that has the
# fewest nets running to the axis already.
foreach c [array names channel_keys] {
    set axis_load($c) 0
    foreach key $channel_keys($c) {
        if {[role [lindex [split $key /] 0]] eq "joined"} {incr axis_load($c)}
    }
}
set crossing_channel {}
foreach {pair_net even_role odd_role} $crossings {
    set reach [concat $net_channels($even_role) $net_channels($odd_role)]
    set channel ""
    for {set c [tcl::mathfunc::min {*}$reach]} {$c <= [tcl::mathfunc::max {*}$reach]} {incr c} {
        if {$channel eq "" || $axis_load($c) < $axis_load($channel)} {set channel $c}
    }
    incr axis_load($channel)
    lappend crossing_channel $pair_net $channel
    lappend net_channels($even_role) $channel
    lappend net_channels($odd_role) $channel
}
array set crossing_at $crossing_channel
set crossing_roles {}
foreach {pair_net even_role odd_role} $crossings {lappend crossing_roles $even_role}

# ---- Spines ---------------------------------------------------------------------

# Power spines sit at the axis, vss on it and vdd beside it on each side.
set vss_spine_x $axis
set vdd_spine_x [expr {$axis - 1.8}]
set spine_limit [expr {$axis - 2.9}]

# Spines may not cross a capacitor or the metal4 it drops into the channel.
# Ranges count rows and channels together: row r is 2r, channel c is 2c + 1.
set obstacles {}
for {set r 0} {$r < $row_count} {incr r} {
    foreach item [lindex $floorplan $r] {
        if {![info exists capacitor($item)]} continue
        lassign $load_span($item) x1 x2
        foreach pin $row_pins($r) {
            lassign $pin x net channel side layer
            if {$layer eq "m4"} {
                set span [lsort -integer [list [expr {2 * $r}] [expr {2 * $channel + 1}]]]
                lappend obstacles [list {*}$span [expr {$x1 - 0.7}] [expr {$x2 + 0.7}]]
            }
        }
    }
}

# A net spanning more than one channel, crossing to the other latch or split
# in a channel gets a metal4 spine near the middle of its pins.
set spine_nets {}
foreach net [array names net_channels] {
    if {$net in {vss vdd}} continue
    set channels [lsort -integer -unique $net_channels($net)]
    set net_channels($net) $channels
    if {[llength $channels] > 1 || $net in $crossing_roles || $net in $split_nets} {
        lappend spine_nets [list $net [expr {[lindex $channels end] - [lindex $channels 0]}]]
    }
}
set placed {}
foreach entry [lsort -integer -decreasing -index 1 [lsort -index 0 $spine_nets]] {
    set net [lindex $entry 0]
    set low [expr {2 * [lindex $net_channels($net) 0] + 1}]
    set high [expr {2 * [lindex $net_channels($net) end] + 1}]
    set desired [expr {[tcl::mathop::+ {*}$net_x($net)] / [llength $net_x($net)]}]
    if {$net in $crossing_roles || [role $net] eq "joined"} {set desired $spine_limit}
    set columns {}
    for {set x 0.5} {$x <= $spine_limit} {set x [expr {$x + $spine_pitch}]} {
        lappend columns [list $x [expr {abs($x - $desired)}]]
    }
    set chosen ""
    foreach column [lsort -real -index 1 $columns] {
        set x [lindex $column 0]
        set free 1
        foreach other [concat $placed $obstacles] {
            lassign $other other_low other_high x1 x2
            if {$other_high < $low || $other_low > $high} continue
            if {$x + $spine_pitch / 2.0 > $x1 && $x - $spine_pitch / 2.0 < $x2} {
                set free 0
                break
            }
        }
        if {$free} {
            set chosen $x
            break
        }
    }
    if {$chosen eq ""} {error "no room for the spine of $net"}
    set spine_x($net) $chosen
    lappend placed [list $low $high [expr {$chosen - 0.2}] [expr {$chosen + 0.2}]]
}
set spine_x(vss) $vss_spine_x
set spine_x(vdd) $vdd_spine_x

# ---- Channel tracks -------------------------------------------------------------

proc left_edge {intervals} {
    set ends {}
    set result {}
    foreach interval [lsort -real -index 1 $intervals] {
        lassign $interval key x1 x2
        set track -1
        for {set t 0} {$t < [llength $ends]} {incr t} {
            if {[lindex $ends $t] + 0.35 <= $x1} {
                set track $t
                break
            }
        }
        if {$track < 0} {
            set track [llength $ends]
            lappend ends $x2
        } else {
            lset ends $track $x2
        }
        lappend result $key $track
    }
    return [list [llength $ends] $result]
}

for {set c -1} {$c < $row_count} {incr c} {
    foreach group {crossing lower middle upper} {set groups($group) {}}
    foreach key $channel_keys($c) {
        lassign [split $key /] net half
        set xs {}
        foreach side {lower upper} {
            if {($half eq $side || $half eq "middle") && [info exists pins_at($c,$net,$side)]} {
                set xs [concat $xs $pins_at($c,$net,$side)]
            }
        }
        set guarded {}
        if {$summing_first($c) && $key in {vss/middle ~gap/middle}} {set guarded $summing_nets}
        if {[info exists shield_pair($c,$key)]} {set guarded $shield_pair($c,$key)}
        foreach net_here $guarded {
            foreach side {lower upper} {
                if {[info exists pins_at($c,$net_here,$side)]} {set xs [concat $xs $pins_at($c,$net_here,$side)]}
            }
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - $track_margin}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + $track_margin}]
        if {[info exists spine_x($net)]} {
            set x1 [expr {min($x1, $spine_x($net) - $track_margin)}]
            set x2 [expr {max($x2, $spine_x($net) + $track_margin)}]
        }
        if {[role $net] eq "joined"} {set x2 $axis}
        if {$x2 - $x1 < 0.8} {set x2 [expr {$x1 + 0.8}]}
        set extent($key) [list $x1 $x2]
    }

    # both sides of a summing node or input get tracks of one length
    foreach {first second} $matched_pairs {
        foreach half {lower middle upper} {
            if {[info exists extent($first/$half)] && [info exists extent($second/$half)]} {
                set xs [concat $extent($first/$half) $extent($second/$half)]
                set extent($first/$half) [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
                set extent($second/$half) $extent($first/$half)
            }
        }
    }
    foreach key $channel_keys($c) {
        set group [lindex [split $key /] 1]
        if {[string match shield.* $group]} {set group [lindex [split $group .] 1]}
        lappend groups($group) [list $key {*}$extent($key)]
    }
    array unset extent
    foreach {pair_net even_role odd_role} $crossings {
        if {$crossing_at($pair_net) != $c} continue
        set x1 [expr {min($spine_x($even_role), $spine_x($odd_role)) - $track_margin}]
        lappend groups(crossing) [list "=$pair_net" $x1 $axis]
    }

    # crossings at the bottom, then lower, middle in their order, upper,
    # except that a summing channel puts its middle tracks first
    set order {crossing lower middle upper}
    if {$summing_first($c)} {set order {crossing middle lower upper}}
    set base 0
    set channel_tracks($c) {}
    foreach group $order {
        if {$group eq "middle"} {
            set assignment {}
            set count 0
            foreach key $middle_keys($c) {
                lappend assignment $key $count
                incr count
            }
        } elseif {[lsearch -index 0 $shields($c) $group] >= 0} {
            set shielded_keys {}
            foreach shield $shields($c) {
                lassign $shield half first second
                if {$half ne $group} continue
                set keys [list $second/$half vss/shield.$half.$first $first/$half]
                if {$group eq "upper"} {
                    set shielded_keys [concat $keys $shielded_keys]
                } else {
                    lappend shielded_keys {*}$keys
                }
            }
            set others [lmap interval $groups($group) {
                expr {[lindex $interval 0] in $shielded_keys ? [continue] : $interval}
            }]
            lassign [left_edge $others] count assignment
            if {$group eq "upper"} {
                foreach key $shielded_keys {
                    lappend assignment $key $count
                    incr count
                }
            } else {
                set shift [llength $shielded_keys]
                set assignment [concat {*}[lmap {key track} $assignment {list $key [expr {$track + $shift}]}]]
                set track 0
                foreach key $shielded_keys {
                    lappend assignment $key $track
                    incr track
                }
                incr count $shift
            }
        } else {
            lassign [left_edge $groups($group)] count assignment
        }
        foreach {key track} $assignment {set track_index($c,$key) [expr {$base + $track}]}
        foreach interval $groups($group) {
            lassign $interval key x1 x2
            lappend channel_tracks($c) [list $key $track_index($c,$key) $x1 $x2]
        }
        incr base $count
    }
    set track_count($c) $base
}

# ---- Vertical placement ---------------------------------------------------------

set y 0.0
for {set c -1} {$c < $row_count} {incr c} {
    for {set t 0} {$t < $track_count($c)} {incr t} {
        set track_y($c,$t) [expr {$y + 0.3 + $t * $track_pitch}]
    }
    set y [expr {$y + 0.6 + max(0, $track_count($c) - 1) * $track_pitch}]
    set r [expr {$c + 1}]
    if {$r < $row_count} {
        set row_base($r) $y
        set y [expr {$y + $row_below($r) + $row_above($r)}]
    }
}
set top $y

proc key_y {c key} {
    global track_index track_y
    return $track_y($c,$track_index($c,$key))
}

# track of a pin arriving from one half
proc pin_track_y {c net half} {
    global track_index
    if {[info exists track_index($c,$net/middle)]} {return [key_y $c $net/middle]}
    return [key_y $c $net/$half]
}

# every track of a net, over all channels
proc net_tracks {net} {
    global track_index
    set ys {}
    foreach name [array names track_index *,$net/*] {
        lassign [split $name ,] c key
        lappend ys [key_y $c $key]
    }
    return [lsort -real $ys]
}

# ---- Drawing of one latch -------------------------------------------------------

proc draw_latch {odd} {
    global row_count floorplan row_flip row_base row_below row_above row_offset flip flip_sum mirror
    global channel_tracks track_count track_width spine_x net_channels crossings crossing_at
    global axis spine_width
    array unset landings
    set mirror $odd
    set straps {}
    foreach name [array names ::fingers_drawn] {set ::fingers_drawn($name) 0}

    # rows and their straps
    for {set r 0} {$r < $row_count} {incr r} {
        if {$row_flip($r)} {
            set flip 1
            set flip_sum [expr {$row_base($r) + $row_below($r)}]
            set yd 0.0
        } else {
            set flip 0
            set yd [expr {$row_base($r) + $row_below($r)}]
        }
        lassign [draw_row [lindex $floorplan $r] $yd $row_offset($r)] length below above pins
        foreach pin $pins {
            lassign $pin x y net side layer
            if {$flip} {
                set y [expr {$flip_sum - $y}]
                set side [expr {$side eq "up" ? "down" : "up"}]
            }
            set c [expr {$side eq "up" ? $r : $r - 1}]
            set half [expr {$side eq "up" ? "lower" : "upper"}]
            lappend straps [list $x $y $net $c [pin_track_y $c $net $half] $layer]
        }
    }
    set flip 0

    # Straps of one net that land close together share one via and a bridge,
    # because two vias there would break the via and metal2 spacing.
    foreach strap $straps {
        lassign $strap x y net c t layer
        if {$layer eq "m4"} {
            rect metal4 [expr {$x - 0.3}] [expr {min($y, $t) - 0.2}] [expr {$x + 0.3}] [expr {max($y, $t) + 0.2}]
            centred via3 $x $t 0.16 0.16
        } else {
            rect metal2 [expr {$x - 0.13}] [expr {min($y, $t) - 0.19}] [expr {$x + 0.13}] [expr {max($y, $t) + 0.19}]
            lappend landings($t,$net) $x
        }
        if {[info exists ::env(LAYOUT_DEBUG)]} {puts "STRAP $odd $x $y $net $c $t"}
    }
    foreach key [array names landings] {
        lassign [split $key ,] t net
        set last ""
        foreach x [lsort -real $landings($key)] {
            if {$last ne "" && $x - $last < 0.6} {
                rect metal2 [expr {$last - 0.14}] [expr {$t - 0.225}] [expr {$x + 0.14}] [expr {$t + 0.225}]
                set last $x
                continue
            }
            rect metal2 [expr {$x - 0.14}] [expr {$t - 0.225}] [expr {$x + 0.14}] [expr {$t + 0.225}]
            centred via2 $x $t 0.14 0.14
            set last $x
        }
    }

    # tracks
    for {set c -1} {$c < $row_count} {incr c} {
        if {![info exists channel_tracks($c)]} continue
        foreach track $channel_tracks($c) {
            lassign $track key index x1 x2
            if {[string index $key 0] in {= ~}} continue
            set t [key_y $c $key]
            rect metal3 $x1 [expr {$t - $track_width / 2.0}] $x2 [expr {$t + $track_width / 2.0}]
        }
    }

    # spines with a via on every track they meet
    foreach net [array names spine_x] {
        if {$net in {vss vdd}} continue
        set ys [net_tracks $net]
        foreach {pair_net even_role odd_role} $crossings {
            if {($odd ? $odd_role : $even_role) eq $net} {
                lappend ys [key_y $crossing_at($pair_net) "=$pair_net"]
            }
        }
        set x $spine_x($net)
        set half [expr {$spine_width / 2.0}]
        rect metal4 [expr {$x - $half}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
            [expr {$x + $half}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
        foreach y $ys {centred via3 $x $y 0.16 0.16}
    }
}

# ---- Pair -----------------------------------------------------------------------

load eqlatch_pair -force
box values 0 0 0 0
draw_latch 0
draw_latch 1
set mirror 0

# crossing straps, drawn once across the axis
foreach {pair_net even_role odd_role} $crossings {
    set t [key_y $crossing_at($pair_net) "=$pair_net"]
    set x1 $spine_x($even_role)
    set x2 [expr {2.0 * $axis - $spine_x($odd_role)}]
    rect metal3 [expr {min($x1, $x2) - $track_margin}] [expr {$t - $track_width / 2.0}] \
        [expr {max($x1, $x2) + $track_margin}] [expr {$t + $track_width / 2.0}]
    port_label $pair_net metal3 $axis $t
}

# power spines and rails
set rail_low [expr {-1.0 - $rail_width}]
set rail_high [expr {$top + 1.0}]
set vss_ys [net_tracks vss]
rect metal4 [expr {$axis - $power_width / 2.0}] [expr {$rail_low + 0.3}] \
    [expr {$axis + $power_width / 2.0}] [expr {[lindex $vss_ys end] + 0.2}]
foreach y $vss_ys {centred via3 $axis $y 0.16 0.16}
centred via4 $axis [expr {$rail_low + $rail_width / 2.0}] 0.59 0.59
set vdd_ys [net_tracks vdd]
foreach x [list $vdd_spine_x [expr {2.0 * $axis - $vdd_spine_x}]] {
    rect metal4 [expr {$x - 0.6}] [expr {[lindex $vdd_ys 0] - 0.2}] \
        [expr {$x + 0.6}] [expr {$rail_high + $rail_width - 0.3}]
    foreach y $vdd_ys {centred via3 $x $y 0.16 0.16}
    centred via4 $x [expr {$rail_high + $rail_width / 2.0}] 0.59 0.59
}
set pair_width [expr {2.0 * $axis}]
rect metal5 -0.5 $rail_low [expr {$pair_width + 0.5}] [expr {$rail_low + $rail_width}]
rect metal5 -0.5 $rail_high [expr {$pair_width + 0.5}] [expr {$rail_high + $rail_width}]
port_label vss metal5 $axis [expr {$rail_low + $rail_width / 2.0}]
port_label vdd metal5 $axis [expr {$rail_high + $rail_width / 2.0}]

# ---- Port labels ---------------------------------------------------------------

array set odd_map $odd_nets
foreach net [lsort [array names net_channels]] {
    set role [role $net]
    if {$role eq "inner" || $net in {vss vdd} || $net in $crossing_roles} continue
    set c [lindex $net_channels($net) 0]
    foreach track $channel_tracks($c) {
        lassign $track key index x1 x2
        if {[lindex [split $key /] 0] eq $net} break
    }
    set t [key_y $c $key]
    if {$role eq "joined"} {
        port_label $net metal3 [expr {$axis - 0.3}] $t
    } else {
        set mirror 0
        port_label $even_map($net) metal3 [expr {$x1 + 0.3}] $t
        set mirror 1
        port_label $odd_map($net) metal3 [expr {$x1 + 0.3}] $t
        set mirror 0
    }
}

# ---- Output ---------------------------------------------------------------------

file mkdir $out_dir
select top cell
puts "eqlatch_pair: [format %.2f $pair_width] x [format %.2f [expr {$rail_high + $rail_width - $rail_low}]] um"
cd $out_dir
save eqlatch_pair
gds write eqlatch_pair.gds
quit -noprompt
