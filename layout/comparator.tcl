# ------------------------------------------------------------
# comparator.tcl   Comparator layout from the kit's device generators
# ------------------------------------------------------------

# ------------------------------------------------------------
# Drawing helpers, in um
# ------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box values {*}[lmap v [list $x1 $y1 $x2 $y2] {format %.3fum $v}]
    paint $layer
}

proc hwire {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.18}] [expr {$y - 0.14}] [expr {$x + 0.18}] [expr {$y + 0.14}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.165}] [expr {$x + 0.2}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# horizontal metal2 track
proc track {y x1 x2} {
    hwire m2 $y [expr {min($x1, $x2) - 0.19}] [expr {max($x1, $x2) + 0.19}] 0.28
}

# vertical metal3 riser, landing on the metal2 tracks at ys
proc riser {x ys} {
    vwire m3 $x [expr {[tcl::mathfunc::min {*}$ys] - 0.165}] [expr {[tcl::mathfunc::max {*}$ys] + 0.165}] 0.4
    foreach y $ys {via2 $x $y}
}

proc label_on {layer name x1 y1 x2 y2} {
    box values {*}[lmap v [list $x1 $y1 $x2 $y2] {format %.3fum $v}]
    label $name c $layer
}

# substrate or well tap row, contact row centred on y
proc taprow {kind x1 x2 y} {
    set diffusion [dict get {p psd n nsd} $kind]
    set contact [dict get {p psc n nsc} $kind]
    rect $diffusion [expr {$x1 - 0.12}] [expr {$y - 0.085}] [expr {$x2 + 0.12}] [expr {$y + 0.085}]
    rect li [expr {$x1 - 0.08}] [expr {$y - 0.085}] [expr {$x2 + 0.08}] [expr {$y + 0.085}]
    rect $contact $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect m1 [expr {$x1 - 0.06}] [expr {$y - 0.25}] [expr {$x2 + 0.06}] [expr {$y + 0.25}]
    rect mcon $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
}

# ------------------------------------------------------------
# Device cells
# ------------------------------------------------------------
# Every transistor is one finger with its gate contact on one side only.
# The generator centres the bounding box, which then puts the channel
# centre below the cell origin by yshift.
set kinds {
    n {model sky130_fd_pr__nfet_01v8 yshift -0.155 gate 0.275}
    p {model sky130_fd_pr__pfet_01v8 yshift -0.18  gate 0.32}
}

proc device {name kind w l} {
    global kinds cell
    set model [dict get $kinds $kind model]
    load $name -silent
    box values 0 0 0 0
    sky130::${model}_draw [dict merge [sky130::${model}_defaults] \
        [list w $w l $l nf 1 m 1 guard 0 topc 1 botc 0]]
    set cell($name) [list $kind $w $l]
}

device pair_unit  n 2   0.5
device bias_unit  n 2   2
device latch_n    n 1   0.15
device input_n    n 1   0.3
device latch_p    p 1   0.15
device reset_p    p 0.5 0.15
device mirror_p   p 4   1

load load_array -silent
box values 0 0 0 0
sky130::sky130_fd_pr__res_high_po_0p35_draw [dict merge \
    [sky130::sky130_fd_pr__res_high_po_0p35_defaults] {w 0.35 l 62 nx 10 guard 1}]

# ------------------------------------------------------------
# Placement with pin bookkeeping
# ------------------------------------------------------------
load comparator -silent
snap internal

# orient: "" or h (mirror in x: drain east) and v (mirror in y: gate below)
proc place {name unit x y {orient ""}} {
    global kinds cell pin
    lassign $cell($unit) kind w l
    set magic_orient [dict get {"" 0 h h v v hv 180} $orient]
    box values 0 0 0 0
    getcell $unit $magic_orient child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    set side [expr {[string match *h* $orient] ? -1 : 1}]
    set up [expr {[string match *v* $orient] ? -1 : 1}]
    set centre [dict get $kinds $kind yshift]
    set reach [expr {$l / 2.0 + 0.145}]
    set pin($name,D) [expr {$x - $side * $reach}]
    set pin($name,S) [expr {$x + $side * $reach}]
    set pin($name,gx) $x
    set pin($name,G) [expr {$y + $up * ($centre + $w / 2.0 + [dict get $kinds $kind gate])}]
    set pin($name,gw) [expr {max($l - 0.16, 0.17) / 2.0 + 0.06}]
    set ends [list [expr {$y + $up * ($centre - $w / 2.0)}] [expr {$y + $up * ($centre + $w / 2.0)}]]
    set pin($name,lo) [tcl::mathfunc::min {*}$ends]
    set pin($name,hi) [tcl::mathfunc::max {*}$ends]
}

# drain or source strip to a metal2 track (or a rail when via is 0)
proc sd {name term y {via 1}} {
    global pin
    set x $pin($name,$term)
    vwire m1 $x $y [expr {($pin($name,lo) + $pin($name,hi)) / 2.0}] 0.23
    if {$via} {via1 $x $y}
}

proc gate {name y} {
    global pin
    vwire m1 $pin($name,gx) $y $pin($name,G) 0.23
    via1 $pin($name,gx) $y
}

# dummy: drain, source and gate joined, then taken to the tap at y
proc dummy {name y} {
    global pin
    set x1 [expr {min($pin($name,D), $pin($name,S)) - 0.115}]
    set x2 [expr {max($pin($name,D), $pin($name,S)) + 0.115}]
    set g $pin($name,G)
    set near [expr {abs($g - $pin($name,hi)) < abs($g - $pin($name,lo)) ? $pin($name,hi) : $pin($name,lo)}]
    set far [expr {$near == $pin($name,hi) ? $pin($name,lo) : $pin($name,hi)}]
    rect m1 $x1 [expr {min($g, $near) - 0.115}] $x2 [expr {max($g, $near) + 0.115}]
    rect m1 $x1 [expr {min($y, $far)}] $x2 [expr {max($y, $far)}]
}

# ------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------
set vss_y     0.0
set vdd_y     13.2
set right     69.1

set bias_x    2.5
set bias_y    2.2
set mirror_y  6.4
set pair_x    30.0
set pair_y1   6.7
set pair_y2   3.0
set arm_x     51.0
set latch_x   62.6
set nmos_y    3.7
set pmos_y    9.2
set load_x    38.0
set load_y    20.4

# lower, gate and upper channels of the StrongARM and latch
set L1 1.4
set L2 2.0
set L3 2.6
set G1 5.0
set G2 5.6
set G3 6.2
set G4 6.8
set G5 7.4
set G6 8.0
set U1 10.6
set U2 11.2

# top channel, loads to preamplifier and latch inputs
set pre_n_y 14.4
set pre_p_y 15.0

# tail, shared by the bias row and the lower pair row
set tail_track 2.6

# ------------------------------------------------------------
# Rails and wells
# ------------------------------------------------------------
taprow p 0.6 $right $vss_y
rect m1 0.6 [expr {$vdd_y - 0.25}] $right [expr {$vdd_y + 0.25}]

set mirror_x [expr {$bias_x + 4 * 3.2}]
rect nwell [expr {$mirror_x - 1.5}] 3.9 [expr {$mirror_x + 1.8}] [expr {$vdd_y + 0.6}]
taprow n [expr {$mirror_x - 1.1}] [expr {$mirror_x + 1.4}] $vdd_y
rect nwell [expr {$arm_x - 5.8}] 8.3 [expr {$latch_x + 4.2}] [expr {$vdd_y + 0.6}]
taprow n [expr {$arm_x - 5.3}] [expr {$latch_x + 3.7}] $vdd_y

# ------------------------------------------------------------
# Bias diode and tail units, one row
# ------------------------------------------------------------
# dummy, three tails, the diode, two tails, dummy
set roles {dummy tail tail tail diode tail tail dummy}
for {set k 0} {$k < 8} {incr k} {
    place bias$k bias_unit [expr {$bias_x + 3.2 * $k}] $bias_y
    switch [lindex $roles $k] {
        dummy {dummy bias$k $vss_y}
        tail  {sd bias$k D $tail_track; sd bias$k S $vss_y 0}
        diode {sd bias$k S $vss_y 0; vwire m1 $pin(bias$k,D) $pin(bias$k,hi) $pin(bias$k,G) 0.23}
    }
}
# gate bar over every active unit
rect m1 [expr {$pin(bias1,gx) - $pin(bias1,gw)}] [expr {$pin(bias1,G) - 0.115}] \
        [expr {$pin(bias6,gx) + $pin(bias6,gw)}] [expr {$pin(bias1,G) + 0.115}]

# 1 uA mirror from vbp, its drain dropped onto the gate bar
place mirror mirror_p $mirror_x $mirror_y
vwire m1 $pin(mirror,D) $pin(bias4,G) $pin(mirror,hi) 0.23
rect m1 [expr {$pin(mirror,S) - 0.115}] 6.8 [expr {$mirror_x + 1.73}] 7.2
vwire m1 [expr {$mirror_x + 1.5}] 6.8 $vdd_y 0.46
gate mirror 9.4
track 9.4 [expr {$mirror_x - 3.0}] $mirror_x

# ------------------------------------------------------------
# Input pair, common centroid in two rows
# ------------------------------------------------------------
# A is xm1 (inp, pre_n), B is xm2 (inn, pre_p)
set row1 {dummy A B B A dummy}
set row2 {dummy B A A B dummy}
set pren_x  [expr {$pair_x - 1.0}]
set tail_x  [expr {$pair_x - 2.2}]
set inp_x   [expr {$pair_x - 3.4}]
set prep_x  [expr {$pair_x + 10.0}]
set inn_x   [expr {$pair_x + 11.2}]
set middle  4.85
taprow p [expr {$pair_x - 0.4}] [expr {$pair_x + 9.4}] $middle

foreach row {1 2} roles [list $row1 $row2] y [list $pair_y1 $pair_y2] orient {"" v} \
        tracks [list {5.95 6.55 7.15 8.6 9.8} [list $tail_track 3.2 3.8 1.2 0.6]] {
    lassign $tracks tail_y pren_y prep_y inp_y inn_y
    for {set k 0} {$k < 6} {incr k} {
        set name pair$row$k
        place $name pair_unit [expr {$pair_x + 1.8 * $k}] $y $orient
        switch [lindex $roles $k] {
            dummy {dummy $name $middle}
            A {sd $name D $pren_y; sd $name S $tail_y; gate $name $inp_y}
            B {sd $name D $prep_y; sd $name S $tail_y; gate $name $inn_y}
        }
    }
    track $tail_y $tail_x $pin(pair${row}4,S)
    track $pren_y $pren_x [tcl::mathfunc::max {*}[lmap k {1 2 3 4} {
        expr {[lindex $roles $k] eq "A" ? $pin(pair$row$k,D) : 0}}]]
    track $prep_y $prep_x [tcl::mathfunc::min {*}[lmap k {1 2 3 4} {
        expr {[lindex $roles $k] eq "B" ? $pin(pair$row$k,D) : 99}}]]
    track $inp_y $inp_x $pin(pair${row}4,gx)
    track $inn_y $inn_x $pin(pair${row}1,gx)
}
# the lower dummies also tie the middle tap row to the vss rail
foreach k {0 5} {
    rect m1 [expr {$pin(pair2$k,gx) - 0.51}] $vss_y [expr {$pin(pair2$k,gx) + 0.51}] $pin(pair2$k,G)
}
track $tail_track $pin(bias1,D) $tail_x
riser $tail_x [list $tail_track 5.95]
riser $inp_x  {1.2 8.6}
riser $inn_x  {0.6 9.8}
riser $pren_x [list 3.2 6.55 $pre_n_y]
riser $prep_x [list 3.8 7.15 $pre_p_y]

# ------------------------------------------------------------
# StrongARM latch, symmetric about arm_x
# ------------------------------------------------------------
foreach {name unit dx orient} {
    ms1  input_n -4.0 ""    ms3  latch_n -2.4 ""    ms0a latch_n -0.8 ""
    ms0b latch_n  0.8 h     ms4  latch_n  2.4 h     ms2  input_n  4.0 h
} {
    place $name $unit [expr {$arm_x + $dx}] $nmos_y $orient
}
foreach {name unit dx orient} {
    mr3 reset_p -4.8 v      mr1 reset_p -3.2 v      ms5 latch_p -1.6 v
    ms6 latch_p  1.6 hv     mr2 reset_p  3.2 hv     mr4 reset_p  4.8 hv
} {
    place $name $unit [expr {$arm_x + $dx}] $pmos_y $orient
}

set saa_x  [expr {$arm_x - 5.6}]
set sab_x  [expr {$arm_x + 5.6}]
set prep2_x [expr {$arm_x - 4.4}]
set pren2_x [expr {$arm_x + 4.4}]
set outa_x [expr {$arm_x - 2.1}]
set outb_x [expr {$arm_x + 2.1}]

# tail node and both sides of the input pair
foreach name {ms1 ms2} {sd $name S $L3}
foreach name {ms0a ms0b} {sd $name D $L3; sd $name S $vss_y 0}
track $L3 $pin(ms1,S) $pin(ms2,S)
sd ms1 D $L2; sd ms3 S $L2; track $L2 $saa_x $pin(ms3,S)
sd ms2 D $L2; sd ms4 S $L2; track $L2 $pin(ms4,S) $sab_x
sd ms3 D $L1; track $L1 $pin(ms3,D) $outa_x
sd ms4 D $L1; track $L1 $outb_x $pin(ms4,D)

# reset devices and cross-coupled PMOS
foreach name {mr1 mr2 mr3 mr4 ms5 ms6} {sd $name S $vdd_y 0}
sd mr3 D $U1; track $U1 $saa_x $pin(mr3,D)
sd mr4 D $U1; track $U1 $pin(mr4,D) $sab_x
sd mr1 D $U2; sd ms5 D $U2; track $U2 $pin(mr1,D) $pin(ms5,D)
sd mr2 D $U2; sd ms6 D $U2; track $U2 $pin(ms6,D) $pin(mr2,D)

# gates
gate ms1 $G1; track $G1 $prep2_x $pin(ms1,gx)
gate ms2 $G1; track $G1 $pin(ms2,gx) $pren2_x
foreach name {ms0a ms0b mr1 mr2 mr3 mr4} {gate $name $G4}
track $G4 $pin(mr3,gx) $pin(mr4,gx)
foreach name {ms4 ms6} {gate $name $G3}
foreach name {ms3 ms5} {gate $name $G5}

riser $saa_x [list $L2 $U1]
riser $sab_x [list $L2 $U1]
riser $outa_x [list $L1 $G3 $U2]
riser $outb_x [list $L1 $G5 $U2]
riser $prep2_x [list $G1 $pre_p_y]
riser $pren2_x [list $G1 $pre_n_y]

# ------------------------------------------------------------
# NAND SR latch beside it
# ------------------------------------------------------------
foreach {name unit dx orient} {
    mq4 latch_n -2.4 h      mq3 latch_n -0.8 h
    mq7 latch_n  0.8 ""     mq8 latch_n  2.4 ""
} {
    place $name $unit [expr {$latch_x + $dx}] $nmos_y $orient
}
foreach {name unit dx orient} {
    mq1 latch_p -3.2 v      mq2 latch_p -1.6 v
    mq6 latch_p  1.6 hv     mq5 latch_p  3.2 hv
} {
    place $name $unit [expr {$latch_x + $dx}] $pmos_y $orient
}

set bit_x  [expr {$latch_x - 4.0}]
set bitb_x [expr {$latch_x + 4.0}]

foreach name {mq4 mq8} {sd $name S $vss_y 0}
sd mq4 D $L3; sd mq3 S $L3; track $L3 $pin(mq4,D) $pin(mq3,S)
sd mq8 D $L3; sd mq7 S $L3; track $L3 $pin(mq7,S) $pin(mq8,D)
sd mq3 D $L2; track $L2 $bit_x $pin(mq3,D)
sd mq7 D $L2; track $L2 $pin(mq7,D) $bitb_x

foreach name {mq1 mq2 mq5 mq6} {sd $name S $vdd_y 0}
sd mq1 D $U1; sd mq2 D $U1; track $U1 $bit_x $pin(mq2,D)
sd mq6 D $U2; sd mq5 D $U2; track $U2 $pin(mq6,D) $bitb_x

foreach name {mq1 mq4} {gate $name $G3}
# out_a runs on past the latch as far as out_b, to balance their loads
track $G3 $outa_x $pin(mq5,gx)
foreach name {mq5 mq8} {gate $name $G5}
track $G5 $pin(ms3,gx) $pin(mq5,gx)
foreach name {mq6 mq7} {gate $name $G2}
track $G2 $bit_x $pin(mq6,gx)
foreach name {mq2 mq3} {gate $name $G6}
track $G6 $pin(mq2,gx) $bitb_x

riser $bit_x  [list $L2 $G2 $U1]
riser $bitb_x [list $L2 $G6 $U2]

# ------------------------------------------------------------
# Load resistors, interleaved, with a dummy bar at each end
# ------------------------------------------------------------
# Turned a quarter clockwise: bar k runs along x at bar_y(k), bar 0 on top.
box values 0 0 0 0
getcell load_array 90 child 0 0 parent [format %.3fum $load_x] [format %.3fum $load_y]
proc bar_y {k} {global load_y; expr {$load_y + 3.735 - 0.83 * $k}}
set west_pad [expr {$load_x - 32.0}]
set east_pad [expr {$load_x + 32.0}]

# xrn on the odd bars, xrp on the even ones, each a chain of four
foreach {x k1 k2} [list [expr {$east_pad + 0.5}] 1 3  [expr {$east_pad + 0.5}] 5 7 \
                        [expr {$east_pad - 0.5}] 2 4  [expr {$east_pad - 0.5}] 6 8 \
                        [expr {$west_pad + 0.5}] 3 5  [expr {$west_pad - 0.5}] 4 6 \
                        $west_pad 1 2] {
    via1 $x [bar_y $k1]
    via1 $x [bar_y $k2]
    vwire m2 $x [bar_y $k1] [bar_y $k2] 0.26
}

# The generator draws the guard ring in li alone; contact it to metal1 on
# three sides so that the dummy bars and the vss riser can reach it.
set ring_w [expr {$load_x - 33.645}]
set ring_e [expr {$load_x + 33.645}]
set ring_s [expr {$load_y - 4.475}]
set ring_n [expr {$load_y + 4.475}]
foreach {x1 y1 x2 y2} [list $ring_w $ring_s $ring_w $ring_n  $ring_e $ring_s $ring_e $ring_n \
                            $ring_w $ring_s $ring_e $ring_s] {
    set ex [expr {$x1 == $x2 ? 0.115 : 0.145}]
    set ey [expr {$x1 == $x2 ? 0.145 : 0.115}]
    rect m1 [expr {$x1 - $ex}] [expr {$y1 - $ey}] [expr {$x2 + $ex}] [expr {$y2 + $ey}]
    rect mcon [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
}

# dummy bars to the guard ring at both ends
foreach k {0 9} {
    rect m1 [expr {$load_x - 34.0}] [expr {[bar_y $k] - 0.125}] [expr {$west_pad - 0.5}] [expr {[bar_y $k] + 0.125}]
    rect m1 [expr {$east_pad + 0.5}] [expr {[bar_y $k] - 0.125}] [expr {$load_x + 34.0}] [expr {[bar_y $k] + 0.125}]
}

# outputs and supply leave the west end over the ring on metal2
set vdd_x   1.4
set prep3_x 2.2
set pren3_x 3.0
via1 $west_pad [bar_y 7]
track [bar_y 7] $pren3_x $west_pad
via1 $west_pad [bar_y 8]
track [bar_y 8] $prep3_x $west_pad
track [bar_y 1] $vdd_x $west_pad
riser $pren3_x [list [bar_y 7] $pre_n_y]
riser $prep3_x [list [bar_y 8] $pre_p_y]
riser $vdd_x [list [bar_y 1] $vdd_y]
via1 $vdd_x $vdd_y

# pre_p runs on to the end of pre_n's track, so both outputs carry the same
# wire length into the latch.
track $pre_n_y $pren3_x $pren2_x
track $pre_p_y $prep3_x $pren2_x

# guard ring to the vss rail
set ring_x 68.6
via1 $ring_x $ring_s
riser $ring_x [list $vss_y $ring_s]
via1 $ring_x $vss_y

# ------------------------------------------------------------
# Port labels
# ------------------------------------------------------------
label_on m1 vss  0.6 -0.25 2.0 0.25
label_on m1 vdd  0.6 [expr {$vdd_y - 0.25}] 1.2 [expr {$vdd_y + 0.25}]
label_on m3 inp  [expr {$inp_x - 0.2}] 3.0 [expr {$inp_x + 0.2}] 4.0
label_on m3 inn  [expr {$inn_x - 0.2}] 3.0 [expr {$inn_x + 0.2}] 4.0
label_on m2 clk  $arm_x [expr {$G4 - 0.14}] [expr {$arm_x + 0.2}] [expr {$G4 + 0.14}]
label_on m2 vbp  [expr {$mirror_x - 3.0}] 9.26 [expr {$mirror_x - 2.6}] 9.54
label_on m3 bit  [expr {$bit_x - 0.2}] 3.0 [expr {$bit_x + 0.2}] 4.0
label_on m3 bit_b [expr {$bitb_x - 0.2}] 3.0 [expr {$bitb_x + 0.2}] 4.0
label_on m3 pre_n [expr {$pren_x - 0.2}] 10.0 [expr {$pren_x + 0.2}] 11.0
label_on m3 pre_p [expr {$prep_x - 0.2}] 10.0 [expr {$prep_x + 0.2}] 11.0

# ------------------------------------------------------------
# Output
# ------------------------------------------------------------
select top cell
gds write comparator
quit -noprompt
