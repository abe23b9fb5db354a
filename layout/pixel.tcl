# ------------------------------------------------------------
# pixel.tcl   Pixel layout from the kit's device generators
# ------------------------------------------------------------

# ------------------------------------------------------------
# Drawing helpers, in um
# ------------------------------------------------------------
proc um {value} {format %.3fum $value}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc clear {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    erase $layer
}

proc centred {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] \
        [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

proc via1 {x y} {
    centred via1 $x $y 0.26 0.26
    centred m1   $x $y 0.26 0.32
    centred m2   $x $y 0.32 0.30
}

proc via2 {x y} {
    centred via2 $x $y 0.28 0.28
    centred m2   $x $y 0.38 0.30
    centred m3   $x $y 0.34 0.40
}

proc via3 {x y} {
    centred via3 $x $y 0.32 0.32
    centred m3   $x $y 0.5 0.5
    centred m4   $x $y 0.42 0.42
}

# metal1 up to the shield above
proc to_shield {x y} {
    via1 $x $y
    via2 $x $y
    via3 $x $y
}

proc pin {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}

# tap strip, contacts inset 0.2
proc tap {kind x1 y1 x2 y2} {
    set diffusion [dict get {p psd n nsd} $kind]
    set contact   [dict get {p psc n nsc} $kind]
    rect $diffusion $x1 $y1 $x2 $y2
    rect li [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect $contact [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect m1 $x1 $y1 $x2 $y2
}

# ------------------------------------------------------------
# Device cells
# ------------------------------------------------------------
# Each transistor has its gate contacts on one side only, so its drain
# and source strips leave on the other side in metal1. The generator
# centres the bounding box, so the channel centre is measured from the
# diffusion.
proc device_cell {name model params diffusion} {
    global origin
    load $name -silent
    box values 0 0 0 0
    sky130::${model}_draw [dict merge [sky130::${model}_defaults] $params]
    select top cell
    select clear
    select area $diffusion
    lassign [lmap value [select bbox] {magic::i2u $value}] x1 y1 x2 y2
    select clear
    set origin($name) [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

set kinds {
    n {model sky130_fd_pr__nfet_01v8 diffusion ndiff gap 0.275}
    p {model sky130_fd_pr__pfet_01v8 diffusion pdiff gap 0.32}
}

# ends, for a single finger, puts the metal of each contact at one end
# of its strip (n or s) over half its diffusion contacts, so drain and
# source face each other mostly in local interconnect. gate_cover
# narrows the gate contacts, in percent of the gate length.
proc fet_cell {kind w l nf side {ends {}} {gate_cover 100}} {
    global kinds origin
    set name [string map {. p} "pixel_${kind}fet_${w}_${l}_${nf}_$side[join $ends {}]"]
    if {$gate_cover != 100} {append name _g$gate_cover}
    if {![info exists origin($name)]} {
        set top [expr {$side eq "n"}]
        set params [list w $w l $l nf $nf guard 0 topc $top botc [expr {1 - $top}] \
            polycov $gate_cover viagate $gate_cover]
        if {$ends ne {}} {
            lassign [lmap end $ends {dict get {n -40 s +40} $end}] drain source
            lappend params viadrn $drain viasrc $source diffcov 50
        }
        device_cell $name [dict get $kinds $kind model] $params [dict get $kinds $kind diffusion]
    }
    return $name
}

# MIM unit with its top-plate contact over 20 % of the plate, which
# takes two fifths off the unit's own fringe from top plate to bottom
# plate
set unit_cap pixel_mim_unit
device_cell $unit_cap sky130_fd_pr__cap_mim_m3_1 {w 2 l 2 ccov 20} mimcap

# ------------------------------------------------------------
# Placement with terminal bookkeeping
# ------------------------------------------------------------
load pixel -silent

# device: kind, size, fingers, channel centre, gate side (n or s), and
# optionally contact ends and gate contact cover as in fet_cell
proc fet {name kind w l nf x y side {ends {}} {gate_cover 100}} {
    global kinds origin dev
    set cell [fet_cell $kind $w $l $nf $side $ends $gate_cover]
    load pixel
    lassign $origin($cell) cx cy
    box values 0 0 0 0
    getcell $cell child [um $cx] [um $cy] parent [um $x] [um $y]
    set pitch [expr {$l + 0.29}]
    set sign [expr {$side eq "n" ? 1 : -1}]
    dict set dev $name [dict create x $x y $y w $w l $l nf $nf pitch $pitch sign $sign \
        pad [expr {$y + $sign * ($w / 2.0 + [dict get $kinds $kind gap])}] \
        end [expr {$y - $sign * $w / 2.0}]]
}

# x of drain or source contact j, and of gate finger i
proc sd_x {name j} {
    set d [dict get $::dev $name]
    expr {[dict get $d x] + ($j - [dict get $d nf] / 2.0) * [dict get $d pitch]}
}

proc gate_x {name i} {
    set d [dict get $::dev $name]
    expr {[dict get $d x] + ($i - ([dict get $d nf] - 1) / 2.0) * [dict get $d pitch]}
}

# ------------------------------------------------------------
# Channels: horizontal metal2 tracks, metal1 stubs, metal3 risers
# ------------------------------------------------------------
# track(CHANNEL,NET) is the track's y; reach(CHANNEL,NET) the x of
# every via on it, from which the track is drawn at the end.
proc vline {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc stub {channel net x from} {
    global track reach
    set y $track($channel,$net)
    vline m1 $x $from $y 0.26
    via1 $x $y
    lappend reach($channel,$net) $x
}

# drain or source contact j of a device to its track, from inside the
# diffusion so that it meets end metal too
proc sd {name j channel net} {
    set d [dict get $::dev $name]
    stub $channel $net [sd_x $name $j] [expr {[dict get $d end] + [dict get $d sign] * 0.3}]
}

# gate finger i of a device to its track
proc gate {name i channel net} {
    set d [dict get $::dev $name]
    stub $channel $net [gate_x $name $i] [dict get $d pad]
}

# contact j of a device taken up to metal2 at y, off its end metal
proc pick {name j y} {
    via1 [sd_x $name $j] $y
}

# single-finger switch: drain, gate and source to their tracks
proc finger {name sd_channel drain source gate_channel gate_net} {
    sd $name 0 $sd_channel $drain
    sd $name 1 $sd_channel $source
    gate $name 0 $gate_channel $gate_net
}

proc riser {net x channels} {
    global track reach
    set ys {}
    foreach channel $channels {
        set y $track($channel,$net)
        via2 $x $y
        lappend reach($channel,$net) $x
        lappend ys $y
    }
    vline m3 $x [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}] 0.34
}

proc draw_tracks {} {
    global track reach
    foreach key [array names reach] {
        set xs $reach($key)
        set y $track($key)
        rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$y - 0.15}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y + 0.15}]
    }
}

proc tracks {channel pairs} {
    global track
    foreach {net y} $pairs {set track($channel,$net) $y}
}

# ------------------------------------------------------------
# Floorplan, in um from the cell's lower left corner
# ------------------------------------------------------------
set pitch     50.8
set wall      1.6
set plate_lo  5.4
set plate_hi  45.4
set shield_lo 3.6
set shield_hi 47.2
# the capacitor column and its vss guard sit left of the shield
set shield_left 5.01

# rows of devices, channel centres
set row_a 9.5
set row_b 18.5
set row_c 28.5
set row_d 40.0

# channel tracks; nets that share a y lie apart in x
tracks ca0 {ow 2.8 fb 3.4 fb_b 4.0 vcn 4.6 cg 5.2 vbn 5.8}
tracks cab {mid 11.8 tail 12.4 sel 13.0 sel_b 13.6 plate 14.2 fb 15.4}
tracks nb  {n 17.0}
tracks cbc {tail 20.2 shield 20.2 d1 20.8 col 20.8 od 22.0 plate 22.0 rw 22.0
            vcn 22.6 cg 23.2 o 23.8 vpre 24.4 ow 24.4 vdd 25.0}
tracks ccd {d1 32.2 pre_b 32.2 amp 32.8 sel 32.8 sel_b 33.4 amp_b 34.0 fb 34.0 shield 34.6
            o 35.2 ow 35.8 pre 35.8 share 35.8 share_b 35.8}
tracks cd  {vr 42.5 park_b 42.5 fb_b 43.2 x 44.0}

# capacitor column in the left edge strip, unit centres at a 3.6 um
# pitch. N leaves on metal3 between units 2 and 3, which stand 1.7 um
# further apart so that its pad keeps 1.2 um from the bottom plates.
set cap_x 3.2
set cap_units {dummy c1 c1 c1 c2 c1 c1 c1 c1 dummy}
set cap_last [expr {[llength $cap_units] - 1}]
set cap_below 3
set c2_unit [lsearch $cap_units c2]
set n_exit 17.0
set exit_half 2.65
for {set k 0} {$k <= $cap_last} {incr k} {
    if {$k < $cap_below} {
        set cap_y($k) [expr {$n_exit - $exit_half - ($cap_below - 1 - $k) * 3.6}]
    } else {
        set cap_y($k) [expr {$n_exit + $exit_half + ($k - $cap_below) * 3.6}]
    }
}

# sharing capacitor in the top edge strip
set cx_x 16.8
set cx_y 46.8

# ------------------------------------------------------------
# Grounded wall and substrate ring at the cell edge
# ------------------------------------------------------------
# Every via row stands 0.4 um in from the edge, so a neighbour's wall
# at the next pitch merges with this one and keeps via spacing.
proc ring {layer inset} {
    global pitch
    set far [expr {$pitch - $inset}]
    set width [expr {$::wall - 2 * $inset}]
    rect $layer $inset $inset $far [expr {$inset + $width}]
    rect $layer $inset [expr {$far - $width}] $far $far
    rect $layer $inset $inset [expr {$inset + $width}] $far
    rect $layer [expr {$far - $width}] $inset $far $far
}

ring psd  0.35
ring li   0.4
ring psc  0.5
ring mcon 0.5
foreach layer {m1 m2 m3 m4 m5} {ring $layer 0}
foreach layer {via1 via2 via3} {ring $layer 0.4}
ring via4 0.21

# The column's own bottom-plate contacts land in the left wall, whose
# via3 row is left out there so that the two cut arrays cannot collide.
clear via3 0.4 [expr {$cap_y(0) - 1.6}] 1.2 [expr {$cap_y($cap_last) + 1.6}]

# The wall's metal3 is C1's bottom plate but not C2's, so it stops
# short of C2's MIM for the 1.34 um spacing to unrelated metal3.
foreach layer {m3 via2} {
    clear $layer 0 [expr {$cap_y($c2_unit) - 2.35}] $wall [expr {$cap_y($c2_unit) + 2.35}]
}

# ------------------------------------------------------------
# Shield on metal4
# ------------------------------------------------------------
rect m4 $shield_left $shield_lo $shield_hi $shield_hi

# ------------------------------------------------------------
# Capacitor column: C1 seven units and C2 between two dummies
# ------------------------------------------------------------
# The column lies outside the sense plate, so no top plate faces it.
# C1 keeps the schematic's plate order (top plate on N) and its metal3
# bottom plates run into the wall. C2 faces the other way, its
# bottom-plate contact on O just inside the plate edge. N's strap on
# metal4 has no vss guard beside it, because wiring from N to vss does
# not follow the MIM corner and moves the gain.
lassign $origin($unit_cap) cap_cx cap_cy
for {set k 0} {$k <= $cap_last} {incr k} {
    set kind [lindex $cap_units $k]
    set orient [expr {$kind eq "c2" ? "0" : "h"}]
    box values 0 0 0 0
    getcell $unit_cap $orient child [um $cap_cx] [um $cap_cy] parent [um $cap_x] [um $cap_y($k)]
}

# dummies: top plates to the wall
foreach k [list 0 $cap_last] {
    rect m4 1.4 [expr {$cap_y($k) - 0.805}] [expr {$cap_x + 0.325}] [expr {$cap_y($k) + 0.805}]
}

# top plates of C1 and C2 joined on metal4, taken down at the gap
# between units 2 and 3 to the N track
rect m4 $cap_x $cap_y(1) [expr {$cap_x + 0.3}] $cap_y([expr {$cap_last - 1}])
via3 $cap_x $n_exit
via2 $cap_x $n_exit
lappend reach(nb,n) $cap_x

# C2 bottom plate to the o track
set o_exit [expr {$cap_y($c2_unit) - 0.8}]
via2 5.6 $o_exit
vline m2 5.6 $track(cbc,o) $o_exit 0.3
lappend reach(cbc,o) 5.6
clear m4 [expr {$cap_x + 1.76}] [expr {$cap_y($c2_unit) - 1.54}] [expr {$cap_x + 3.04}] [expr {$cap_y($c2_unit) + 1.54}]

# ------------------------------------------------------------
# Sharing capacitor above the plate edge
# ------------------------------------------------------------
# Turned so that its bottom-plate contact lands in the top wall. X
# leaves on metal4 to the east and drops on metal3 to the x track.
box values 0 0 0 0
getcell $unit_cap 270 child [um $cap_cx] [um $cap_cy] parent [um $cx_x] [um $cx_y]
set x_drop [expr {$cx_x + 2.8}]
clear m4 [expr {$cx_x - 1.8}] [expr {$cx_y - 1.8}] [expr {$x_drop + 1.2}] $shield_hi
rect m4 [expr {$cx_x + 0.7}] [expr {$cx_y - 0.21}] [expr {$x_drop + 0.21}] [expr {$cx_y + 0.21}]
via3 $x_drop $cx_y
via2 $x_drop $cx_y
vline m2 $x_drop $track(cd,x) $cx_y 0.3
lappend reach(cd,x) $x_drop

# ------------------------------------------------------------
# OTA
# ------------------------------------------------------------
set ota 18.0

# substrate tap spine, on the wall
tap p 10.85 2.0 11.55 19.6
rect m1 10.85 1.4 11.55 2.0

# Row A: tail, cascode and cascode gate select
fet xm5  n 1.5  2    1 13.4       $row_a s
fet xm6  n 3    0.5  1 16.0       $row_a s
fet xcgn n 0.42 0.15 1 18.6       $row_a n
fet xcgd n 0.42 0.15 1 20.2       $row_a n

rect m1 11.55 [expr {$row_a - 0.5}] [expr {[sd_x xm5 0] + 0.115}] [expr {$row_a + 0.5}]
sd   xm5 1 cab mid
gate xm5 0 ca0 vbn
sd   xm6 0 cab mid
sd   xm6 1 cab tail
gate xm6 0 ca0 cg
finger xcgn ca0 vcn cg  cab sel
sd   xcgd 0 ca0 cg
vline m1 [sd_x xcgd 1] [dict get $dev xcgd end] 1.4 0.26
gate xcgd 0 cab sel_b

# Row B: input pair, dummy, A B B A, dummy. Narrow gate contacts keep
# the plate's pads apart from N's.
fet xpair n 1 1 6 $ota $row_b s {} 30
foreach j {0 1 5 6} {sd xpair $j cbc d1}
foreach j {2 4}     {sd xpair $j cbc tail}
sd xpair 3 cbc od
foreach {i channel net} {1 cab plate 2 nb n 3 nb n 4 cab plate} {gate xpair $i $channel $net}

# Dummy gates join their outer drain, so each dummy is shorted.
proc dummy_gate {name i j} {
    set d [dict get $::dev $name]
    set gx [gate_x $name $i]
    set sx [sd_x $name $j]
    set pad [dict get $d pad]
    set edge [expr {[dict get $d y] + [dict get $d sign] * [dict get $d w] / 2.0}]
    rect m1 [expr {min($gx, $sx) - 0.115}] [expr {min($pad, $edge) - 0.115}] \
        [expr {max($gx, $sx) + 0.115}] [expr {max($pad, $edge) + 0.115}]
}
dummy_gate xpair 0 0
dummy_gate xpair 5 6

# Row C: mirror, dummy, A A B B B B A A, dummy, sources on vdd
fet xmir p 5 1 10 $ota $row_c n
foreach j {0 1 3 5 7 9 10} {sd xmir $j cbc vdd}
foreach j {2 8} {sd xmir $j cbc d1}
foreach j {4 6} {sd xmir $j cbc od}
dummy_gate xmir 0 0
dummy_gate xmir 9 10
set pad [dict get $dev xmir pad]
rect m1 [expr {[gate_x xmir 1] - 0.48}] [expr {$pad - 0.115}] \
    [expr {[gate_x xmir 8] + 0.48}] [expr {$pad + 0.115}]
gate xmir 4 ccd d1

riser tail 13.3 {cab cbc}
riser d1   18.0 {cbc ccd}

# ------------------------------------------------------------
# O-N short beside the capacitor column
# ------------------------------------------------------------
# Each half has its N metal at the north end, up to the N track, and
# its O metal at the south end, taken off on metal2. The PMOS sits in
# its own piece of the switched well.
fet xsfn n 1   0.15 1 6.8 15.4  s {n s}
fet xsfp p 1.5 0.15 1 9.1 15.65 s {s n}
sd   xsfn 0 nb n
sd   xsfp 1 nb n
gate xsfn 0 ca0 fb
gate xsfp 0 ca0 fb_b

set o_pick 15.2
pick xsfn 1 $o_pick
pick xsfp 0 $o_pick
rect m2 [expr {[sd_x xsfn 1] - 0.16}] [expr {$o_pick - 0.15}] \
    [expr {[sd_x xsfp 0] + 0.16}] [expr {$o_pick + 0.15}]
via2 8.0 $o_pick
vline m3 8.0 [expr {$o_pick - 0.2}] [expr {$track(cbc,o) + 0.2}] 0.34
via2 8.0 $track(cbc,o)
lappend reach(cbc,o) 8.0

tap n 7.8 14.3 8.4 16.5
stub ca0 ow 8.1 14.3
rect nwell 7.6 13.9 9.75 16.9

# ------------------------------------------------------------
# Plate switches beside the OTA, around the plate riser
# ------------------------------------------------------------
set plate_x 23.6

fet xspre p 3   0.15 1 26.0 $row_c n
finger xspre cbc plate vpre ccd pre_b

riser plate $plate_x {cab cbc}

# ------------------------------------------------------------
# Share, restore and X switches under the sharing capacitor
# ------------------------------------------------------------
# Row D, gates below on the ccd channel. X leaves every switch at the
# north end for the x track; the plate and vx contacts leave at the
# south end on metal2 lines of their own, so X runs beside the plate
# only along the diffusions.
fet xsxp n 1   0.15 1 12.0 $row_d s {s n}
fet xsxa n 1   0.15 1 14.0 $row_d s {n s}
fet xshn n 3   0.15 1 16.0 $row_d s {s n}
fet xshp p 4   0.15 1 20.0 $row_d s {s n}
fet xsrs p 4   0.15 1 22.6 $row_d s {s n}
sd xsxp 1 cd x
sd xsxa 0 cd x
sd xshn 1 cd x
sd xshp 1 cd x
sd xsrs 1 cd vr
gate xsxp 0 ccd pre
gate xsxa 0 ccd amp
gate xshn 0 ccd share
gate xshp 0 ccd share_b
gate xsrs 0 ccd amp_b

set vx_pick [expr {$row_d - 0.25}]
pick xsxp 0 $vx_pick
pick xsxa 1 $vx_pick
rect m2 [expr {[sd_x xsxp 0] - 0.16}] [expr {$vx_pick - 0.15}] \
    [expr {[sd_x xsxa 1] + 0.16}] [expr {$vx_pick + 0.15}]

set plate_pick [expr {$row_d - 1.1}]
foreach name {xshn xshp xsrs} {pick $name 0 $plate_pick}
set plate_drop_x 18.0
rect m2 [expr {[sd_x xshn 0] - 0.16}] [expr {$plate_pick - 0.15}] \
    [expr {[sd_x xsrs 0] + 0.16}] [expr {$plate_pick + 0.15}]

# share and restore PMOS in the shield well
tap n 24.0 38.5 24.6 41.5
to_shield 24.3 41.0
rect nwell 19.3 37.2 24.9 42.5

# substrate tap for the row D NMOS, taken up to the wall
tap p 10.1 38.5 10.7 41.5
rect m1 10.1 41.5 10.7 49.2

# ------------------------------------------------------------
# Switches
# ------------------------------------------------------------
tap p 27.9 2.0 28.6 19.6
rect m1 27.9 1.4 28.6 2.0

# Row B: shield and read NMOS, gates below
fet xsdn n 1 0.15 1 33.0 $row_b s
fet xsrn n 2 0.15 1 35.0 $row_b s
finger xsdn cbc o shield cab fb
finger xsrn cbc o col    cab sel

# Row C: PMOS on vdd, gates above
fet xcgp   p 0.42 0.15 1 29.0 $row_c n
fet xwdd   p 0.42 1    1 31.0 $row_c n
fet xrwd   p 0.42 1    1 33.4 $row_c n
finger xcgp  cbc vcn   cg   ccd sel_b
finger xwdd  cbc ow    vdd  ccd fb
finger xrwd  cbc vdd   rw   ccd sel

tap n 27.2 26.8 27.8 30.2
stub cbc vdd 27.5 26.8
# second vdd tap, so no PMOS lies 15 um or more from one (LU.3)
tap n 10.4 26.2 11.0 30.8
stub cbc vdd 10.7 26.2
rect nwell 10.2 25.7 34.7 31.4

# Row C: read PMOS and the well's tie to O in the switched well rw, the
# tie as one device of two fingers with rwm between them
fet xsrpa  p 3    0.15 1 37.2 $row_c n
fet xsrpb  p 3    0.15 1 39.2 $row_c n
fet xrwo   p 0.42 1    2 43.6 $row_c n
finger xsrpa cbc o     col  ccd sel_b
finger xsrpb cbc o     col  ccd sel_b
sd   xrwo 0 cbc rw
sd   xrwo 2 cbc o
gate xrwo 0 ccd sel_b
gate xrwo 1 ccd sel_b

tap n 40.6 26.8 41.2 30.2
stub cbc rw 40.9 26.8
rect nwell 36.2 25.7 45.6 31.4

# Row D: PMOS in the switched well ow
fet xsdp p 1.5  0.15 1 39.8 $row_d n
fet xwsh p 0.42 0.15 1 41.8 $row_d n
finger xsdp ccd o     shield cd fb_b
finger xwsh ccd ow    shield cd fb_b

tap n 43.0 38.5 43.6 41.5
stub ccd ow 43.3 38.5
rect nwell 38.9 37.7 43.9 42.3

# Row D: idle park PMOS. Its well is a strip of the row C vdd well
# reaching up across the ccd channel, so it needs no tap or vdd wire of
# its own.
fet xspk p 0.42 0.15 1 28.2 $row_d n
gate xspk 0 cd park_b
rect nwell 27.4 31.0 29.0 41.2

# shield contact up to metal4
set park_from [expr {[dict get $dev xspk end] + 0.3}]
set park_shield 39.2
vline m1 [sd_x xspk 0] $park_from $park_shield 0.26
to_shield [sd_x xspk 0] $park_shield

# vpre contact down to its cbc track
set park_vpre 38.2
set vpre_x [sd_x xspk 1]
vline m1 $vpre_x $park_from $park_vpre 0.26
via1 $vpre_x $park_vpre
via2 $vpre_x $park_vpre
vline m3 $vpre_x [expr {$track(cbc,vpre) - 0.2}] [expr {$park_vpre + 0.2}] 0.34
via2 $vpre_x $track(cbc,vpre)
lappend reach(cbc,vpre) $vpre_x

# ------------------------------------------------------------
# Risers between channels
# ------------------------------------------------------------
riser o      26.1 {cbc ccd}
riser cg     26.8 {ca0 cbc}
riser vcn    27.5 {ca0 cbc}
riser sel    45.0 {cab ccd}
riser ow     45.7 {ca0 cbc ccd}
riser sel_b  46.4 {cab ccd}
riser fb     47.1 {ca0 cab ccd}
riser fb_b   47.8 {ca0 cd}

# ------------------------------------------------------------
# Shield drops
# ------------------------------------------------------------
foreach {channel x} {cbc 33.7 ccd 42.3} {
    set y $track($channel,shield)
    via2 $x $y
    via3 $x $y
    lappend reach($channel,shield) $x
}

# ------------------------------------------------------------
# Sense plate on metal5, with drops to the riser and the cd channel
# ------------------------------------------------------------
proc plate_drop {x y} {
    clear m4 [expr {$x - 1.2}] [expr {$y - 1.2}] [expr {$x + 1.2}] [expr {$y + 1.2}]
    centred m3   $x $y 1.0 1.0
    centred via3 $x $y 0.8 0.8
    centred m4   $x $y 1.6 1.6
    centred via4 $x $y 1.18 1.18
}

plate_drop $plate_x 17.6

plate_drop $plate_drop_x $plate_pick
via2 $plate_drop_x $plate_pick

draw_tracks
rect m5 $plate_lo $plate_lo $plate_hi $plate_hi

# ------------------------------------------------------------
# Labels
# ------------------------------------------------------------
proc track_pin {net channel} {
    global track reach
    pin $net m2 [expr {[tcl::mathfunc::min {*}$reach($channel,$net)] - 0.2}] $track($channel,$net)
}

pin plate  m5 25.4 35.0
pin vx     m2 [sd_x xsxp 0] $vx_pick
pin shield m4 40.0 45.0
pin vss    m1 25.4 0.2
foreach {net channel} {
    vdd cbc  col cbc  sel cab  sel_b cab  pre ccd  pre_b ccd  share ccd  share_b ccd
    amp ccd  amp_b ccd  fb ca0  fb_b ca0  vbn ca0  vcn ca0  vpre cbc  vr cd
    park_b cd  od cbc  o cbc  n nb  x cd
    tail cab  d1 cbc  mid cab  ow cbc  cg ca0  rw cbc
} {
    track_pin $net $channel
}

# ------------------------------------------------------------
# Output
# ------------------------------------------------------------
gds write pixel
quit -noprompt
