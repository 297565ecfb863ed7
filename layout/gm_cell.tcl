# gm_cell layout: builds the core cell of circuits/gm_cell.spice in Magic from the kit's device
# generators (sg13g2::sg13_lv_pmos_draw, sg13g2::sg13_lv_nmos_draw), places and wires it, and
# writes the GDS. Run from the project's root, in batch (layout/layout.mk, target `layout`):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         layout/gm_cell.tcl            (env GM_CELL_GDS: the output, default build/gds/gm_cell.gds)
#
# Form. Every device finger is one generated single-finger "bar" (gate length along x); a group
# of like fingers is a column of bars, and a device with ng fingers is ng bars whose ends are joined
# (netgen adds parallel widths), a series stack keeps each of its nodes (ends zig-zag on Metal1).
# Columns stand side by side in horizontal rows; between rows run channels: Metal2 stubs leave
# the columns vertically, Metal3 tracks run along the channel, Metal4 risers join channels.
#   row vdd_well  tails Pta, Ptb mirrored about the nf/vcn source column (n-well on vdd)
#   row array     input arrays: four columns A B B A (A: side p, well sa; B: side n, well sb), each
#                 column's M, 1 and N units placed symmetrically about its middle, a dummy unit
#                 at each end; side p's N unit and side n's sit in the middles of columns 0 and 1,
#                 dummies in the middles of columns 2 and 3
#   row mb        MB's halves (wells sa, sb) mirrored about the middle, their sm ends facing
#   row mr        MR (well sm), centred under them
#   row nmos      I_r sink (four columns), fold stacks Nfp, Nfn and CMFB tails Nt1, Nt2 as mirrored
#                 columns about the DDA cross quad (sense pairs on one diagonal, references on
#                 the other); then an n-well on vdd with the output tops and the cmc diode, next
#                 to the cascodes Ncp, Ncn, then the nf leg (Ndc, Nd) and the vcn diodes
# Well and substrate taps: a strip along the top and the bottom of every region, joined on Metal1.
# Sizes below are those of circuits/gm_cell.spice: a size change there is a one-line edit here.

# ==== sizes: w is the device's total width (um), ng its fingers, l its length ================
# input arrays: one unit is one finger; each side is M : 1 : N units
set arr_unit_w 0.5 ;  set arr_l 16
set n_M 8          ;  set n_1 16    ;  set n_N 1
set n_end_dummy 1                   ;# dummy units at each end of every array column
# tails Pta, Ptb (pbias)
set tail_w 3.5  ; set tail_l 40 ; set tail_ng 7
# MB: four series units; MR: two series units
set mb_w 1      ; set mb_l 90
set mr_w 1      ; set mr_l 160
# I_r sink: 16 series units from nbias
set ng_w 6      ; set ng_l 5  ; set ng_ng 2 ; set ng_n 16 ; set ng_cols 4
# fold sinks: 4 series units a side, gate nf
set nf_w 3      ; set nf_l 5  ; set nf_ng 3 ; set nf_n 4
# nf leg: PMOS source, cascode Ndc, 4-stack diode Nd
set pfd_w 3     ; set pfd_l 40 ; set pfd_ng 6
set ndc_w 4     ; set ndc_l 1
set nd_w 4      ; set nd_l 5  ; set nd_ng 4 ; set nd_n 4
# cascodes Ncp, Ncn; top sources Ptp, Ptn
set nc_w 4      ; set nc_l 1
set ptop_w 0.5  ; set ptop_l 20
# vcn: PMOS source and two stacked NMOS diodes
set pvc_w 1     ; set pvc_l 40 ; set pvc_ng 2
set nv_w 0.5    ; set nv_l 20
# DDA CMFB: tails (4 series units each), pairs, cmc diode
set nt_w 4      ; set nt_l 5  ; set nt_ng 4 ; set nt_n 4
set dda_w 2     ; set dda_l 2
set pm_w 2.7    ; set pm_l 15

# ==== layout rules of this script (um) ========================================================
set pitch_extra 0.9   ;# bar pitch = finger width + this (gate heads 0.35 apart)
set gcont 1.6         ;# length of a bar's gate contact (one head, on top): short, for less
                      ;# gate-to-well capacitance on the inputs (the head's poly runs the whole l)
set trk 0.6           ;# Metal2/3/4 track pitch (0.3 wide, 0.3 apart)
set blk_gap 1.0       ;# between columns of one well
set well_gap 1.8      ;# NW.b1: n-wells of different nets
set well_margin 1.2   ;# n-well (or row) edge to the nearest column
set tapzone 1.5       ;# row edge to the column area: a tap strip lies in it
set chan_min 2.2      ;# least channel height (keeps n-wells of different nets 1.8 apart)

if {[info exists env(GM_CELL_GDS)]} {set outgds $env(GM_CELL_GDS)} else {set outgds build/gds/gm_cell.gds}

# ==== helpers ====================================================================================
units internal
proc i {x} {return [expr {int(round($x * 200.0))}]}      ;# um to Magic internal units (5 nm)
proc snap {x} {return [expr {round($x * 200.0) / 200.0}]}
proc fingerw {w ng} {return [snap [expr {double($w) / $ng}]]}      ;# one finger's width
set paints {}
proc rect {layer x1 y1 x2 y2} {
    global paints
    if {$x1 > $x2} {set t $x1; set x1 $x2; set x2 $t}
    if {$y1 > $y2} {set t $y1; set y1 $y2; set y2 $t}
    lappend paints [list $layer [i $x1] [i $y1] [i $x2] [i $y2]]
}
proc vwire {layer x y1 y2 {w 0.3}} {rect $layer [expr {$x-$w/2}] $y1 [expr {$x+$w/2}] $y2}
proc hwire {layer y x1 x2 {w 0.3}} {rect $layer $x1 [expr {$y-$w/2}] $x2 [expr {$y+$w/2}]}
# a via between metal n and n+1: a 0.2 um cut area and 0.3 um pads on both metals
proc via {n x y} {
    set lo "metal$n"; set hi "metal[expr {$n+1}]"
    rect $lo [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    rect $hi [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    rect "via$n" [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}
proc fail {msg} {puts stderr "gm_cell.tcl: $msg"; exit 1}

# one generated bar (single finger) per device kind, width and length: the generator draws it
# about its own origin; its geometry is read back (channel centre, gate contact) so that bars
# are placed by their channel. One gate head on top, contacted over gcont um, Metal1 only.
set barcells {}
proc barcell {dev fw l} {
    global barcells gcont
    set name [string map {. p} "gm_cell_${dev}_w[format %g $fw]_l[format %g $l]"]
    if {[dict exists $barcells $name]} {return [dict get $barcells $name]}
    load $name
    box values 0 0 0 0
    set cov [expr {min(100, int(ceil(100.0 * $gcont / ($l - 0.14))))}]
    set p [dict create w $fw l $l nf 1 m 1 guard 0 doports 0 topc 1 botc 0 polycov $cov \
               viasrc 0 viadrn 0 viagate 0 full_metal 1]
    if {$dev eq "pmos"} {
        sg13g2::sg13_lv_pmos_draw [dict merge [sg13g2::sg13_lv_pmos_defaults] $p]
        set ch pmos
    } else {
        sg13g2::sg13_lv_nmos_draw [dict merge [sg13g2::sg13_lv_nmos_defaults] $p]
        set ch nmos
    }
    set info [dict create cell $name]
    foreach {key layer} [list chan $ch gate polycont] {
        box values -10000000 -10000000 10000000 10000000
        select clear
        select area $layer
        dict set info $key [lmap v [select bbox] {expr {$v / 200.0}}]
    }
    select clear
    # the channel centre (y) is where a bar is placed; the gate contact's centre above it
    set yc [expr {([lindex [dict get $info chan] 1] + [lindex [dict get $info chan] 3]) / 2.0}]
    dict set info yc $yc
    dict set info gy [expr {([lindex [dict get $info gate] 1] + [lindex [dict get $info gate] 3]) / 2.0 - $yc}]
    dict set info gx [expr {[lindex [dict get $info gate] 2]}]
    dict set barcells $name $info
    return $info
}

# ==== the netlist as columns ===================================================================
# A column: dev, finger width fw, length l, bars (top to bottom) each {left right gate}, well
# (PMOS: the n-well's net), mirror (1 swaps left and right). Nets of one column that appear
# nowhere else and sit on one side in one run stay on Metal1 inside it (series nodes).
set cols {}
proc column {name dev fw l bars {well ""} {mirror 0}} {
    global cols
    dict set cols $name [dict create name $name dev $dev fw $fw l $l bars $bars well $well mirror $mirror]
}
# a series stack of n units of f fingers each from node top to node bot, inner nodes pfx2..pfxn
# (units first..last of it in one column); the ends alternate sides so that each inner node is
# one Metal1 run
proc stack {top bot pfx n f gate {first 1} {last 0}} {
    if {$last == 0} {set last $n}
    set bars {}
    for {set e $first} {$e <= $last} {incr e} {
        set a [expr {$e == 1 ? $top : "$pfx$e"}]
        set b [expr {$e == $n ? $bot : "$pfx[expr {$e+1}]"}]
        for {set k 0} {$k < $f} {incr k} {
            if {($e - $first) % 2 == 0} {lappend bars [list $a $b $gate]} else {lappend bars [list $b $a $gate]}
        }
    }
    return $bars
}
proc repeat {n bar} {set r {}; for {set k 0} {$k < $n} {incr k} {lappend r $bar}; return $r}

# -- input arrays: side p (inp, well sa) drains: M vss, 1 fn, N fp; side n (inn, sb): vss, fp, fn
set T [expr {$n_M + $n_1 + $n_N}]
set R [expr {($T + 1) / 2}]          ;# slots a column: each side fills two columns
if {$R % 2 == 0} {fail "array: slots per column ($R) must be odd (a middle slot)"}
# per column counts: split M and 1 evenly; the odd unit N goes to the middle slot of one column,
# the other column's middle slot holds a dummy
proc array_column {side which} {
    global n_M n_1 n_N R n_end_dummy
    if {$side eq "p"} {set g inp; set s sa; set d1 fn; set dN fp} else {set g inn; set s sb; set d1 fp; set dN fn}
    set mc [expr {$which == 0 ? ($n_M + 1) / 2 : $n_M / 2}]
    set sc [expr {$which == 0 ? ($n_1 + 1) / 2 : $n_1 / 2}]
    set nc [expr {$which == 0 ? ($n_N + 1) / 2 : $n_N / 2}]
    set dc [expr {$R - $mc - $sc - $nc}]
    if {$mc % 2 || $sc % 2} {fail "array: M and 1 must split into even counts a column"}
    if {$nc + $dc != 1} {fail "array: N must be one unit a side"}
    if {$nc} {set mid [list $dN $s $g]} else {set mid [list $s $s $s]}
    # pairs from the ends inwards: M pairs spread evenly among the (R-1)/2 pair places
    set np [expr {($R - 1) / 2}]; set mp [expr {$mc / 2}]
    set half {}
    for {set k 0} {$k < $np} {incr k} {lappend half [list $d1 $s $g]}
    for {set k 0} {$k < $mp} {incr k} {
        lset half [expr {int(($k + 0.5) * $np / $mp)}] [list vss $s $g]
    }
    set bars [repeat $n_end_dummy [list $s $s $s]]
    set bars [concat $bars $half [list $mid] [lreverse $half] [repeat $n_end_dummy [list $s $s $s]]]
    return $bars
}
set afw $arr_unit_w
column arr_p0 pmos $afw $arr_l [array_column p 0] sa 0
column arr_n0 pmos $afw $arr_l [array_column n 0] sb 0
column arr_n1 pmos $afw $arr_l [array_column n 1] sb 1
column arr_p1 pmos $afw $arr_l [array_column p 1] sa 1

# -- vdd well: tails, nf and vcn sources, tops, cmc diode
column Pta pmos [fingerw $tail_w $tail_ng] $tail_l [repeat $tail_ng {sa vdd pbias}] vdd 0
column Ptb pmos [fingerw $tail_w $tail_ng] $tail_l [repeat $tail_ng {sb vdd pbias}] vdd 1
if {abs([fingerw $pfd_w $pfd_ng] - [fingerw $pvc_w $pvc_ng]) > 1e-9 || $pfd_l != $pvc_l} {fail "Pfd and Pvc share a column: same finger"}
column Pfv pmos [fingerw $pfd_w $pfd_ng] $pfd_l \
    [concat [repeat $pfd_ng {nf vdd pbias}] [repeat $pvc_ng {vcn vdd pbias}]] vdd 0
column Ptop pmos $ptop_w $ptop_l {{outp vdd cmc} {outn vdd cmc}} vdd 0
column Pm pmos $pm_w $pm_l {{cmc vdd cmc}} vdd 0

# -- MB's halves: MB1 over MB2 (well sa) and, mirrored, MB4 over MB3 (well sb); both halves'
# sm ends face each other across the middle, MR (well sm) below them
column MBa pmos $mb_w $mb_l {{mb1 sa g} {mb1 sm g}} sa 0
column MBb pmos $mb_w $mb_l {{mb3 sb g} {mb3 sm g}} sb 1
column MR pmos $mr_w $mr_l {{sm mr1 g} {g mr1 g}} sm 0

# -- NMOS
if {$ng_n % $ng_cols} {fail "I_r sink: $ng_n units do not fill $ng_cols columns"}
set per [expr {$ng_n / $ng_cols}]
for {set c 0} {$c < $ng_cols} {incr c} {
    column Ng$c nmos [fingerw $ng_w $ng_ng] $ng_l \
        [stack g vss g $ng_n $ng_ng nbias [expr {$c*$per+1}] [expr {($c+1)*$per}]]
}
column Nfp nmos [fingerw $nf_w $nf_ng] $nf_l [stack fp vss fp $nf_n $nf_ng nf] "" 0
column Nfn nmos [fingerw $nf_w $nf_ng] $nf_l [stack fn vss fn $nf_n $nf_ng nf] "" 1
column Ncp nmos $nc_w $nc_l {{outp fp vcn}} "" 0
column Ncn nmos $nc_w $nc_l {{outn fn vcn}} "" 1
column Nt1 nmos [fingerw $nt_w $nt_ng] $nt_l [stack c1 vss c1 $nt_n $nt_ng nbias] "" 0
column Nt2 nmos [fingerw $nt_w $nt_ng] $nt_l [stack c2 vss c2 $nt_n $nt_ng nbias] "" 1
# DDA cross quad: sense devices on one diagonal, reference devices on the other
column QL nmos $dda_w $dda_l {{vdd c1 outp} {cmc c1 vcm}} "" 0
column QR nmos $dda_w $dda_l {{vdd c2 outn} {cmc c2 vcm}} "" 1
set bars_QR [dict get $cols QR bars]
dict set cols QR bars [lreverse $bars_QR]      ;# QR: reference on top, sense below
column Ndc nmos $ndc_w $ndc_l {{nf nd1 vcn}} "" 0
column Nd nmos [fingerw $nd_w $nd_ng] $nd_l [stack nd1 vss nd $nd_n $nd_ng nf] "" 0
column Nv nmos $nv_w $nv_l {{vcn nv vcn} {vss nv nv}} "" 0

# ==== rows, top to bottom =======================================================================
set ngcols {}; for {set c 0} {$c < $ng_cols} {incr c} {lappend ngcols Ng$c}
# a row: its name and its columns, left to right (a change of well starts a new n-well or
# substrate region with its own taps)
set rows [list \
    [list vdd_well {Pta Pfv Ptb}] \
    [list array    {arr_p0 arr_n0 arr_n1 arr_p1}] \
    [list mb       {MBa MBb}] \
    [list mr       {MR}] \
    [list nmos     [concat $ngcols {Nfp Nt1 QL QR Nt2 Nfn Ptop Pm Ncp Ncn Ndc Nd Nv}]] ]
set ports {vdd vss inp inn outp outn vcm pbias nbias cmc}

# ==== column geometry ============================================================================
# per column: which nets leave it (external), their side tracks, its gate nets, width, height
set netcols {}
dict for {cn c} $cols {
    foreach b [dict get $c bars] {foreach n $b {dict lappend netcols $n $cn}}
}
proc uniq {l} {set r {}; foreach x $l {if {[lsearch -exact $r $x] < 0} {lappend r $x}}; return $r}
dict for {cn c} $cols {
    set bars [dict get $c bars]
    set fw [dict get $c fw]; set l [dict get $c l]
    set pitch [snap [expr {$fw + $pitch_extra}]]
    set gates [uniq [lmap b $bars {lindex $b 2}]]
    set ext {}
    foreach n [uniq [concat {*}$bars]] {
        set others [uniq [dict get $netcols $n]]
        set runs 0
        foreach s {0 1} {
            set prev 0
            foreach b $bars {
                set here [expr {[lindex $b $s] eq $n}]
                if {$here && !$prev} {incr runs}
                set prev $here
            }
        }
        if {[llength $others] > 1 || [lsearch -exact $gates $n] >= 0 || $runs != 1 \
            || [lsearch -exact $::ports $n] >= 0} {lappend ext $n}
    }
    # side tracks (logical sides 0 = left, 1 = right), outward in order of first appearance
    set tr0 {}; set tr1 {}
    foreach b $bars {
        if {[lsearch -exact $ext [lindex $b 0]] >= 0} {lappend tr0 [lindex $b 0]}
        if {[lsearch -exact $ext [lindex $b 1]] >= 0} {lappend tr1 [lindex $b 1]}
    }
    set tr0 [uniq $tr0]; set tr1 [uniq $tr1]
    set hw0 [expr {$l/2.0 + 0.94}]; set hw1 $hw0
    if {[llength $tr0]} {set hw0 [expr {$l/2.0 + 0.7 + $trk*([llength $tr0]-1) + 0.45}]}
    if {[llength $tr1]} {set hw1 [expr {$l/2.0 + 0.7 + $trk*([llength $tr1]-1) + 0.45}]}
    if {[llength $gates] > 1 && $trk*[llength $gates] > $l - 0.3} {fail "$cn: too many gate nets for l"}
    dict set cols $cn pitch $pitch
    dict set cols $cn gates $gates
    dict set cols $cn ext $ext
    dict set cols $cn tr0 $tr0
    dict set cols $cn tr1 $tr1
    dict set cols $cn hw0 [snap $hw0]
    dict set cols $cn hw1 [snap $hw1]
    dict set cols $cn height [snap [expr {([llength $bars]-1)*$pitch + $fw + 2.25}]]
}

# ==== rows: x placement, wells, pins ===========================================================
# which rows each net appears in (for the exit side of each pin)
set netrows {}
set ri 0
foreach r $rows {
    foreach cn [lindex $r 1] {foreach n [dict get $cols $cn ext] {dict lappend netrows $n $ri}}
    incr ri
}
set nrows [llength $rows]
proc exitdir {net r} {
    global netrows nrows
    set above 0; set below 0
    foreach x [uniq [dict get $netrows $net]] {if {$x < $r} {set above 1}; if {$x > $r} {set below 1}}
    if {$above} {return n}
    if {$below} {return s}
    return [expr {$r == $nrows - 1 ? "n" : "s"}]
}

set rowinfo {}
set ri 0
set maxw 0
foreach r $rows {
    lassign $r rname rcols
    set x 0.0
    set regions {}        ;# {well x1 x2}
    set place {}
    set prevwell "-"
    foreach cn $rcols {
        set c [dict get $cols $cn]
        set well [dict get $c well]
        if {[dict get $c dev] eq "nmos"} {set well "vss"}        ;# NMOS: substrate regions
        set m [dict get $c mirror]
        set hl [dict get $c [expr {$m ? "hw1" : "hw0"}]]
        set hr [dict get $c [expr {$m ? "hw0" : "hw1"}]]
        if {$prevwell eq "-"} {
            set x [expr {$x + $well_margin}]
            lappend regions [list $well [expr {$x - $well_margin}] 0 [dict get $c dev]]
        } elseif {$well ne $prevwell} {
            lset regions end 2 [expr {$x + $well_margin}]
            set x [expr {$x + 2*$well_margin + $well_gap}]
            lappend regions [list $well [expr {$x - $well_margin}] 0 [dict get $c dev]]
        } else {
            set x [expr {$x + $blk_gap}]
        }
        set cx [snap [expr {$x + $hl}]]
        dict set place $cn $cx
        set x [expr {$cx + $hr}]
        set prevwell $well
    }
    lset regions end 2 [expr {$x + $well_margin}]
    set width [expr {$x + $well_margin}]
    set h 0
    foreach cn $rcols {set h [expr {max($h, [dict get $cols $cn height])}]}
    dict set rowinfo $ri [dict create name $rname cols $rcols place $place regions $regions \
                            width $width height [snap [expr {$h + 2*$tapzone}]]]
    set maxw [expr {max($maxw, $width)}]
    incr ri
}
# centre every row on the widest
dict for {ri r} $rowinfo {
    set dx [snap [expr {($maxw - [dict get $r width]) / 2.0}]]
    set p [dict get $r place]
    dict for {cn cx} $p {dict set p $cn [expr {$cx + $dx}]}
    dict set rowinfo $ri place $p
    dict set rowinfo $ri regions [lmap g [dict get $r regions] {list [lindex $g 0] [expr {[lindex $g 1]+$dx}] [expr {[lindex $g 2]+$dx}] [lindex $g 3]}]
}

# pins of a row: {net x dir} (a Metal2 stub from the column to the row's edge and on into the channel)
proc colpins {ri cn cx} {
    global cols trk
    set c [dict get $cols $cn]
    set l [dict get $c l]; set m [dict get $c mirror]
    set pins {}
    foreach s {0 1} {
        set phys [expr {$s ^ $m}]           ;# 0 = left, 1 = right
        set sg [expr {$phys ? 1 : -1}]
        set k 0
        foreach n [dict get $c tr$s] {
            lappend pins [list $n [snap [expr {$cx + $sg*($l/2.0 + 0.7 + $trk*$k)}]] [exitdir $n $ri] track]
            incr k
        }
    }
    set gates [dict get $c gates]
    set ng [llength $gates]
    set k 0
    foreach g $gates {
        set gx [expr {$ng == 1 ? 0.0 : ($k - ($ng-1)/2.0)*$trk}]
        if {$m} {set gx [expr {-$gx}]}
        lappend pins [list $g [snap [expr {$cx + $gx}]] [exitdir $g $ri] gate]
        incr k
    }
    return $pins
}
set regtap {}      ;# per row: region taps {well x1 x2 pinx dir}
dict for {ri r} $rowinfo {
    set pins {}
    dict for {cn cx} [dict get $r place] {set pins [concat $pins [colpins $ri $cn $cx]]}
    set taps {}
    foreach g [dict get $r regions] {
        lassign $g well x1 x2 dev
        set px [snap [expr {$x1 + 0.6}]]
        set d [exitdir $well $ri]
        lappend pins [list $well $px $d tap]
        lappend taps [list $well $x1 $x2 $px $d $dev]
    }
    dict set rowinfo $ri pins $pins
    dict set rowinfo $ri taps $taps
    # GM_CELL_DEBUG set: print each row's columns and pins
    if {[info exists ::env(GM_CELL_DEBUG)]} {puts "row $ri [dict get $r name] place [dict get $r place]"; foreach p $pins {puts "  pin $p"}}
}

# ==== channels: channel k lies above row k (k = 0 .. nrows) ====================================
# each net in a channel gets one Metal3 track; nets whose pins come only from below lie low,
# only from above high; for the rest, a pin from below must end under a pin from above at the
# same x, so they are ordered by those constraints
set chans {}
for {set k 0} {$k <= $nrows} {incr k} {
    set pins {}
    if {$k > 0} {foreach p [dict get $rowinfo [expr {$k-1}] pins] {if {[lindex $p 2] eq "s"} {lappend pins [list {*}$p down]}}}
    if {$k < $nrows} {foreach p [dict get $rowinfo $k pins] {if {[lindex $p 2] eq "n"} {lappend pins [list {*}$p up]}}}
    # pins enter the channel: "up" from the row below, "down" from the row above
    set nets [uniq [lmap p $pins {lindex $p 0}]]
    set lo {}; set hi {}; set mid {}
    foreach n $nets {
        set u 0; set d 0
        foreach p $pins {if {[lindex $p 0] eq $n} {if {[lindex $p 4] eq "up"} {set u 1} else {set d 1}}}
        if {$u && !$d} {lappend lo $n} elseif {$d && !$u} {lappend hi $n} else {lappend mid $n}
    }
    # order mid nets: a below-pin of net a near an above-pin of net b needs track(a) < track(b)
    set before {}
    foreach pa $pins {
        if {[lindex $pa 4] ne "up"} continue
        foreach pb $pins {
            if {[lindex $pb 4] ne "down" || [lindex $pa 0] eq [lindex $pb 0]} continue
            if {abs([lindex $pa 1] - [lindex $pb 1]) < $trk - 1e-6} {
                if {[lsearch -exact $hi [lindex $pa 0]] >= 0 || [lsearch -exact $lo [lindex $pb 0]] >= 0} {
                    fail "channel $k: pins of [lindex $pa 0] and [lindex $pb 0] cross at x = [lindex $pa 1]"
                }
                dict lappend before [lindex $pa 0] [lindex $pb 0]
            }
        }
    }
    set order {}
    set rest $mid
    while {[llength $rest]} {
        set picked ""
        foreach a $rest {
            set ok 1
            foreach b $rest {
                if {$b ne $a && [dict exists $before $b] && [lsearch -exact [dict get $before $b] $a] >= 0} {set ok 0}
            }
            if {$ok} {set picked $a; break}
        }
        if {$picked eq ""} {fail "channel $k: no track order for $rest"}
        lappend order $picked
        set rest [lsearch -all -inline -not -exact $rest $picked]
    }
    set tracks [concat $lo $order $hi]
    set h [expr {max($chan_min, $trk*[llength $tracks] + 0.8)}]
    if {[llength $tracks] == 0 && ($k == 0 || $k == $nrows)} {set h 0}     ;# no empty edge channel
    dict set chans $k [dict create pins $pins tracks $tracks height [snap $h]]
}

# ==== y placement ================================================================================
set y 0.0
for {set k 0} {$k <= $nrows} {incr k} {
    set ch [dict get $chans $k]
    dict set chans $k top $y
    set nt [llength [dict get $ch tracks]]
    # track j (0 = lowest) at bottom + 0.4 + 0.15 + trk j, the whole set centred in the channel
    set hgt [dict get $ch height]
    set base [expr {$y - $hgt/2.0 - $trk*($nt-1)/2.0}]
    set ty {}
    set j 0
    foreach n [dict get $ch tracks] {dict set ty $n [snap [expr {$base + $trk*$j}]]; incr j}
    dict set chans $k ty $ty
    set y [expr {$y - $hgt}]
    dict set chans $k bottom $y
    if {$k < $nrows} {
        dict set rowinfo $k top $y
        set y [expr {$y - [dict get $rowinfo $k height]}]
        dict set rowinfo $k bottom $y
    }
}

# ==== paint: rows ================================================================================
set instances {}
dict for {ri r} $rowinfo {
    set rtop [dict get $r top]; set rbot [dict get $r bottom]
    set ctop [expr {$rtop - $tapzone}]      ;# columns hang from here
    dict for {cn cx} [dict get $r place] {
        set c [dict get $cols $cn]
        set bars [dict get $c bars]
        set fw [dict get $c fw]; set l [dict get $c l]; set m [dict get $c mirror]
        set pitch [dict get $c pitch]
        set ext [dict get $c ext]
        set bi [barcell [dict get $c dev] $fw $l]
        set cell [dict get $bi cell]
        set gy [dict get $bi gy]                           ;# gate contact above the channel centre
        if {$trk * ([llength [dict get $c gates]] - 1) / 2.0 + 0.15 > [dict get $bi gx] + 0.05} {
            fail "$cn: its gate contacts are too short for [llength [dict get $c gates]] gate nets"
        }
        set y0 [snap [expr {$ctop - 1.25 - $fw/2.0}]]     ;# channel centre of the top bar
        set nb [llength $bars]
        set ylast [expr {$y0 - ($nb-1)*$pitch}]
        for {set b 0} {$b < $nb} {incr b} {
            lappend instances [list $cell $cx [expr {$y0 - $b*$pitch - [dict get $bi yc]}]]
        }
        set pad [expr {$fw/2.0 - 0.07}]
        # sides
        foreach s {0 1} {
            set phys [expr {$s ^ $m}]
            set sg [expr {$phys ? 1 : -1}]
            set tr [dict get $c tr$s]
            # internal runs on Metal1
            set b 0
            while {$b < $nb} {
                set n [lindex $bars $b $s]
                set e $b
                while {$e + 1 < $nb && [lindex $bars [expr {$e+1}] $s] eq $n} {incr e}
                if {[lsearch -exact $ext $n] < 0} {
                    set ya [expr {$y0 - $b*$pitch + $pad}]
                    set yb [expr {$y0 - $e*$pitch - $pad}]
                    rect metal1 [expr {$cx + $sg*($l/2.0 + 0.14)}] $yb [expr {$cx + $sg*($l/2.0 + 0.44)}] $ya
                }
                set b [expr {$e + 1}]
            }
            # external: a Metal1 stub from each bar's end to the net's track, the track to the row edge
            set k 0
            foreach n $tr {
                set tx [expr {$cx + $sg*($l/2.0 + 0.7 + $trk*$k)}]
                set ys {}
                for {set b 0} {$b < $nb} {incr b} {
                    if {[lindex $bars $b $s] ne $n} continue
                    set yb [expr {$y0 - $b*$pitch}]
                    lappend ys $yb
                    rect metal1 [expr {$cx + $sg*($l/2.0 + 0.04)}] [expr {$yb - 0.15}] [expr {$tx + $sg*0.15}] [expr {$yb + 0.15}]
                    via 1 $tx $yb
                }
                set d [exitdir $n $ri]
                if {$d eq "n"} {vwire metal2 $tx [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] $rtop} \
                else {vwire metal2 $tx [expr {[tcl::mathfunc::max {*}$ys] + 0.15}] $rbot}
                incr k
            }
        }
        # gates
        set gates [dict get $c gates]
        set ng [llength $gates]
        set k 0
        foreach g $gates {
            set gx [expr {$ng == 1 ? 0.0 : ($k - ($ng-1)/2.0)*$trk}]
            if {$m} {set gx [expr {-$gx}]}
            set gx [expr {$cx + $gx}]
            set d [exitdir $g $ri]
            # each bar of this net: a Via1 on its gate contact (Metal1 widened to 0.3 um)
            set ys {}
            for {set b 0} {$b < $nb} {incr b} {
                if {[lindex $bars $b 2] ne $g} continue
                set yg [expr {$y0 - $b*$pitch + $gy}]
                lappend ys $yg
                rect metal1 [expr {$gx - 0.15}] [expr {$yg - 0.15}] [expr {$gx + 0.15}] [expr {$yg + 0.15}]
                rect via1 [expr {$gx - 0.1}] [expr {$yg - 0.1}] [expr {$gx + 0.1}] [expr {$yg + 0.1}]
                if {$ng > 1} {
                    # several gate nets: a Metal2 pad, a Via2 and a Metal3 strap for each net
                    rect metal2 [expr {$gx - 0.15}] [expr {$yg - 0.25}] [expr {$gx + 0.15}] [expr {$yg + 0.25}]
                    via 2 $gx $yg
                }
            }
            set ymin [tcl::mathfunc::min {*}$ys]; set ymax [tcl::mathfunc::max {*}$ys]
            if {$ng == 1} {
                # one gate net: a Metal2 strap over all the bars' contacts, on to the row edge
                if {$d eq "n"} {vwire metal2 $gx [expr {$ymin - 0.15}] $rtop} else {vwire metal2 $gx [expr {$ymax + 0.15}] $rbot}
            } elseif {$d eq "n"} {
                # the Metal3 strap, then down to Metal2 beyond the column's end
                set ye [expr {$y0 + $fw/2.0 + 1.0}]
                vwire metal3 $gx $ymin $ye
                via 2 $gx $ye
                vwire metal2 $gx [expr {$ye - 0.15}] $rtop
            } else {
                set ye [expr {$ylast - $fw/2.0 - 0.75}]
                vwire metal3 $gx $ye $ymax
                via 2 $gx $ye
                vwire metal2 $gx $rbot [expr {$ye + 0.15}]
            }
            incr k
        }
    }
    # wells and taps: an n-well a region (PMOS rows), tap strips at the row's top and bottom
    # joined on Metal1 at the region's left end, one pin
    foreach t [dict get $r taps] {
        lassign $t well x1 x2 px d dev
        if {$dev eq "pmos"} {
            rect nwell $x1 $rbot $x2 $rtop
            set dt nsd; set ct nsc
        } else {
            set dt psd; set ct psc
        }
        foreach yt [list [expr {$rtop - 0.6}] [expr {$rbot + 0.6}]] {
            rect $dt [expr {$x1 + 0.45}] [expr {$yt - 0.25}] [expr {$x2 - 0.45}] [expr {$yt + 0.25}]
            rect $ct [expr {$x1 + 0.57}] [expr {$yt - 0.08}] [expr {$x2 - 0.57}] [expr {$yt + 0.08}]
            rect metal1 [expr {$x1 + 0.45}] [expr {$yt - 0.15}] [expr {$x2 - 0.45}] [expr {$yt + 0.15}]
        }
        rect metal1 [expr {$x1 + 0.45}] [expr {$rbot + 0.45}] [expr {$x1 + 0.75}] [expr {$rtop - 0.45}]
        if {$d eq "n"} {
            via 1 $px [expr {$rtop - 0.6}]
            vwire metal2 $px [expr {$rtop - 0.75}] $rtop
        } else {
            via 1 $px [expr {$rbot + 0.6}]
            vwire metal2 $px $rbot [expr {$rbot + 0.75}]
        }
    }
}

# ==== paint: channels and risers ================================================================
set span {}       ;# per channel per net: {xmin xmax} of its track
dict for {k ch} $chans {
    set ty [dict get $ch ty]
    foreach p [dict get $ch pins] {
        lassign $p n x d kind way
        set yt [dict get $ty $n]
        if {$way eq "up"} {vwire metal2 $x [dict get $ch bottom] [expr {$yt + 0.15}]} \
        else {vwire metal2 $x [expr {$yt - 0.15}] [dict get $ch top]}
        via 2 $x $yt
        if {[dict exists $span $k $n]} {
            lassign [dict get $span $k $n] a b
            dict set span $k $n [list [expr {min($a,$x)}] [expr {max($b,$x)}]]
        } else {dict set span $k $n [list $x $x]}
    }
}
# risers: a net in more than one channel gets one Metal4 riser through all of them
set netchans {}
dict for {k s} $span {dict for {n ab} $s {dict lappend netchans $n $k}}
set risers {}     ;# {x ytop ybot}
dict for {n ks} $netchans {
    if {[llength $ks] < 2} continue
    set ys [lmap k $ks {dict get $chans $k ty $n}]
    set yt [tcl::mathfunc::max {*}$ys]; set yb [tcl::mathfunc::min {*}$ys]
    set xs {}
    foreach k $ks {lassign [dict get $span $k $n] a b; lappend xs $a $b}
    set xc [snap [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]]
    set xr ""
    for {set t 0} {$t < 2000} {incr t} {
        set cand [snap [expr {$xc + (($t % 2) ? -1 : 1) * (($t + 1) / 2) * $trk}]]
        set ok 1
        foreach r $risers {
            lassign $r rx rt rb
            if {abs($rx - $cand) < $trk - 1e-6 && !($rb > $yt + 0.3 || $rt < $yb - 0.3)} {set ok 0; break}
        }
        if {$ok} {set xr $cand; break}
    }
    lappend risers [list $xr $yt $yb]
    vwire metal4 $xr [expr {$yb - 0.15}] [expr {$yt + 0.15}]
    foreach k $ks {
        via 3 $xr [dict get $chans $k ty $n]
        lassign [dict get $span $k $n] a b
        dict set span $k $n [list [expr {min($a,$xr)}] [expr {max($b,$xr)}]]
    }
}
# tracks, and the port labels on them
set portlabels {}
dict for {k s} $span {
    dict for {n ab} $s {
        lassign $ab a b
        if {$b - $a < 1.0} {set a [expr {($a+$b)/2.0 - 0.5}]; set b [expr {$a + 1.0}]}
        set yt [dict get $chans $k ty $n]
        if {[lsearch -exact $ports $n] >= 0 && ![dict exists $portlabels $n]} {
            # a port's label: on the track, 1 um beyond its left end (clear of the cuts)
            set a [expr {$a - 1.0}]
            dict set portlabels $n [list [expr {$a + 0.2}] $yt]
        }
        hwire metal3 $yt [expr {$a - 0.15}] [expr {$b + 0.15}]
    }
}
foreach n $ports {if {![dict exists $portlabels $n]} {fail "port $n has no track"}}

# ==== write =====================================================================================
load gm_cell
box values 0 0 0 0
foreach inst $instances {
    lassign $inst cell x y
    box values [i $x] [i $y] [i $x] [i $y]
    getcell $cell child 0 0
}
# wells and diffusions first, then metals, then cuts
foreach pass {{nwell} {nsd psd} {nsc psc} {metal1} {metal2} {metal3} {metal4} {via1} {via2} {via3}} {
    foreach p $paints {
        lassign $p layer x1 y1 x2 y2
        if {[lsearch -exact $pass $layer] < 0} continue
        box values $x1 $y1 $x2 $y2
        paint $layer
    }
}
set pi 1
foreach n $ports {
    lassign [dict get $portlabels $n] x y
    box values [i [expr {$x - 0.1}]] [i [expr {$y - 0.1}]] [i [expr {$x + 0.1}]] [i [expr {$y + 0.1}]]
    label $n c metal3
    port make $pi
    incr pi
}
select top cell
set bb [box values]
puts "gm_cell: [format %.2f [expr {([lindex $bb 2]-[lindex $bb 0])/200.0}]] x [format %.2f [expr {([lindex $bb 3]-[lindex $bb 1])/200.0}]] um"
file mkdir [file dirname $outgds]
gds write $outgds
puts "gm_cell: wrote $outgds"
quit -noprompt
