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

proc fet_cell {kind w l nf side} {
    global kinds origin
    set name [string map {. p} "pixel_${kind}fet_${w}_${l}_${nf}_$side"]
    if {![info exists origin($name)]} {
        set top [expr {$side eq "n"}]
        device_cell $name [dict get $kinds $kind model] \
            [list w $w l $l nf $nf guard 0 topc $top botc [expr {1 - $top}]] \
            [dict get $kinds $kind diffusion]
    }
    return $name
}

set unit_cap pixel_mim_unit
device_cell $unit_cap sky130_fd_pr__cap_mim_m3_1 {w 2 l 2} mimcap

# ------------------------------------------------------------
# Placement with terminal bookkeeping
# ------------------------------------------------------------
load pixel -silent

# device: kind, size, fingers, channel centre and gate side (n or s)
proc fet {name kind w l nf x y side} {
    global kinds origin dev
    set cell [fet_cell $kind $w $l $nf $side]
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

# drain or source contact j of a device to its track
proc sd {name j channel net} {
    set d [dict get $::dev $name]
    stub $channel $net [sd_x $name $j] [dict get $d end]
}

# gate finger i of a device to its track
proc gate {name i channel net} {
    set d [dict get $::dev $name]
    stub $channel $net [gate_x $name $i] [dict get $d pad]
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

# rows of devices, channel centres
set row_a 9.5
set row_b 18.5
set row_c 28.5
set row_d 40.0

# channel tracks; nets that share a y lie apart in x
tracks ca0 {amp 4.0 vcn 4.6 cg 5.2 pre 5.2 vbn 5.8 share 5.8}
tracks cab {mid 11.8 x 11.8 tail 12.4 vx 12.4 sel 13.0 sel_b 13.6 plate 14.2
            n 14.8 amp_b 15.4}
tracks cbc {tail 20.2 shield 20.2 d1 20.8 col 20.8 n 21.4 od 22.0 plate 22.0
            vcn 22.6 cg 23.2 o 23.8 vpre 24.4 ow 24.4 vdd 25.0}
tracks ccd {d1 32.2 pre_b 32.2 n 32.8 sel_b 33.4 amp_b 34.0 plate 34.0
            x 34.6 shield 34.6 o 35.2 ow 35.8 vr 35.8}
tracks cd  {share_b 43.2 amp 43.2 amp_b 43.8}

# capacitor column, unit centres
set cap_x 6.6
set cap_units {dummy c1 c1 c1 c2 c1 c1 c1 dummy cx}
for {set k 0} {$k < 10} {incr k} {set cap_y($k) [expr {23.8 + ($k - 4) * 3.6}]}
set n_exit $cap_y(1)
set x_exit $cap_y(9)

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

# ------------------------------------------------------------
# Shield on metal4, with islands for the nets it must not touch
# ------------------------------------------------------------
rect m4 $shield_lo $shield_lo $shield_hi $shield_hi

# C1 and C_X contacts and their joins to the wall
foreach k {1 2 3 5 6 7 9} {
    clear m4 $shield_lo [expr {$cap_y($k) - 1.54}] [expr {$cap_x - 2.16 + 0.4}] [expr {$cap_y($k) + 1.54}]
}

# top plates of C1, C2 and C_X with their exits
foreach k {1 2 3 4 5 6 7 9} {
    clear m4 [expr {$cap_x - 1.205}] [expr {$cap_y($k) - 1.205}] \
        [expr {$cap_x + 1.205}] [expr {$cap_y($k) + 1.205}]
}
clear m4 [expr {$cap_x - 0.7}] $cap_y(1) [expr {$cap_x + 0.7}] $cap_y(7)
foreach y [list $n_exit $x_exit] {
    clear m4 [expr {$cap_x + 0.7}] [expr {$y - 0.7}] 10.9 [expr {$y + 0.7}]
}

# C2 bottom-plate contact, on o
clear m4 [expr {$cap_x + 1.76}] [expr {$cap_y(4) - 1.54}] [expr {$cap_x + 3.04}] [expr {$cap_y(4) + 1.54}]

# ------------------------------------------------------------
# Capacitor column: C1 six units and C2 between two dummies, C_X above
# ------------------------------------------------------------
# C1 and C_X turn their bottom-plate contacts to the wall and join it
# outside the plate's edge, because a vss island under the plate costs
# more plate capacitance. C2 and the dummies face the other way, so the
# dummies' plates both join the shield and C2's contact is an island.
lassign $origin($unit_cap) cap_cx cap_cy
for {set k 0} {$k < 10} {incr k} {
    set kind [lindex $cap_units $k]
    set y $cap_y($k)
    box values 0 0 0 0
    set orient [expr {$kind in {c1 cx} ? "h" : "0"}]
    getcell $unit_cap $orient child [um $cap_cx] [um $cap_cy] parent [um $cap_x] [um $y]
    if {$orient eq "h"} {
        rect m3 1.4 [expr {$y - 1.0}] [expr {$cap_x - 2.4}] [expr {$y + 1.0}]
        rect m4 1.4 [expr {$y - 1.0}] [expr {$cap_x - 2.4}] [expr {$y + 1.0}]
    }
}

# top plates of C1 and C2 joined on metal4, taken out at unit 1
for {set k 1} {$k < 7} {incr k} {
    rect m4 [expr {$cap_x - 0.3}] $cap_y($k) [expr {$cap_x + 0.3}] $cap_y([expr {$k + 1}])
}
rect m4 [expr {$cap_x + 0.7}] [expr {$n_exit - 0.3}] 10.45 [expr {$n_exit + 0.3}]
via3 10.2 $n_exit

rect m4 [expr {$cap_x + 0.7}] [expr {$x_exit - 0.3}] 10.45 [expr {$x_exit + 0.3}]
via3 10.2 $x_exit
via2 10.2 $x_exit

# C2 bottom plate to the o track
via2 [expr {$cap_x + 1.6}] $track(cbc,o)
lappend reach(cbc,o) [expr {$cap_x + 1.6}]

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

# Row B: input pair, dummy, A B B A, dummy
fet xpair n 1 1 6 $ota $row_b s
foreach j {0 1 5 6} {sd xpair $j cbc d1}
foreach j {2 4}     {sd xpair $j cbc tail}
sd xpair 3 cbc od
foreach {i net} {1 plate 2 n 3 n 4 plate} {gate xpair $i cab $net}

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
# Plate switches beside the OTA, around the plate riser
# ------------------------------------------------------------
set plate_x 21.3

fet xshn  n 1.5 0.15 1 22.6 $row_a s
finger xshn  cab plate x    ca0 share

fet xspre p 3   0.15 1 26.0 $row_c n
finger xspre cbc plate vpre ccd pre_b

# share and restore PMOS in the shield well
fet xshp  p 2   0.15 1 20.0 $row_d n
fet xsrs  p 4   0.15 1 22.6 $row_d n
finger xshp  ccd plate x    cd share_b
finger xsrs  ccd plate vr   cd amp_b
tap n 24.0 38.5 24.6 41.5
to_shield 24.3 41.0
rect nwell 19.3 37.7 24.9 42.3

riser plate $plate_x {cab cbc ccd}

# ------------------------------------------------------------
# Switches
# ------------------------------------------------------------
tap p 27.9 2.0 28.6 19.6
rect m1 27.9 1.4 28.6 2.0

# Row A: X switches, gates below
fet xsxp n 1   0.15 1 32.0 $row_a s
fet xsxa n 1   0.15 1 34.0 $row_a s
finger xsxp cab x     vx ca0 pre
finger xsxa cab x     vx ca0 amp

# Row B: short, shield and read NMOS, gates below
fet xsfn n 1 0.15 1 31.0 $row_b s
fet xsdn n 1 0.15 1 33.0 $row_b s
fet xsrn n 2 0.15 1 35.0 $row_b s
finger xsfn cbc o n      cab amp_b
finger xsdn cbc o shield cab amp_b
finger xsrn cbc o col    cab sel

# Row C: PMOS on vdd, gates above
fet xsrpa  p 3    0.15 1 39.0 $row_c n
fet xsrpb  p 3    0.15 1 41.0 $row_c n
fet xcgp   p 0.42 0.15 1 43.0 $row_c n
fet xwdd   p 0.42 1    1 45.0 $row_c n
finger xsrpa cbc o     col  ccd sel_b
finger xsrpb cbc o     col  ccd sel_b
finger xcgp  cbc vcn   cg   ccd sel_b
finger xwdd  cbc ow    vdd  ccd amp_b

tap n 27.2 28.2 35.5 28.8
foreach x {27.6 31.0 35.0} {stub cbc vdd $x 28.5}
# second vdd tap, so no PMOS lies 15 um or more from one (LU.3)
tap n 10.4 26.2 11.0 30.8
stub cbc vdd 10.7 26.2
rect nwell 10.2 25.7 46.2 31.4

# Row D: PMOS in the switched well ow
fet xsfp p 1.5  0.15 1 37.8 $row_d n
fet xsdp p 1.5  0.15 1 39.8 $row_d n
fet xwsh p 0.42 0.15 1 41.8 $row_d n
finger xsfp ccd o     n      cd amp
finger xsdp ccd o     shield cd amp
finger xwsh ccd ow    shield cd amp

tap n 43.0 38.5 43.6 41.5
stub ccd ow 43.3 38.5
rect nwell 37.1 37.7 43.9 42.3

# ------------------------------------------------------------
# Risers between channels
# ------------------------------------------------------------
riser n      10.2 {cab}
vline m3 10.2 [expr {$n_exit - 0.2}] $track(cab,n) 0.34
riser n      30.4 {cab cbc ccd}
riser o      26.1 {cbc ccd}
riser cg     26.8 {ca0 cbc}
riser vcn    27.5 {ca0 cbc}
riser x      29.0 {cab ccd}
riser ow     45.7 {cbc ccd}
riser sel_b  46.4 {cab ccd}
riser amp_b  47.1 {cab ccd cd}
riser amp    47.8 {ca0 cd}

# C_X top plate to the x riser, above the OTA
rect m2 10.0 [expr {$x_exit - 0.15}] 29.2 [expr {$x_exit + 0.15}]
vline m3 29.0 $track(ccd,x) [expr {$x_exit + 0.2}] 0.34
via2 29.0 $x_exit

# ------------------------------------------------------------
# Shield drops
# ------------------------------------------------------------
foreach {channel x} {cbc 33.7 ccd 42.3} {
    set y $track($channel,shield)
    via2 $x $y
    via3 $x $y
    lappend reach($channel,shield) $x
}
draw_tracks

# ------------------------------------------------------------
# Sense plate on metal5, taken down to the plate riser
# ------------------------------------------------------------
set plate_y $row_c
clear m4 [expr {$plate_x - 1.2}] [expr {$plate_y - 1.2}] [expr {$plate_x + 1.2}] [expr {$plate_y + 1.2}]
centred m3   $plate_x $plate_y 1.0 1.0
centred via3 $plate_x $plate_y 0.8 0.8
centred m4   $plate_x $plate_y 1.6 1.6
centred via4 $plate_x $plate_y 1.18 1.18
rect m5 $plate_lo $plate_lo $plate_hi $plate_hi

# ------------------------------------------------------------
# Labels
# ------------------------------------------------------------
proc track_pin {net channel} {
    global track reach
    pin $net m2 [expr {[tcl::mathfunc::min {*}$reach($channel,$net)] - 0.2}] $track($channel,$net)
}

pin plate  m5 25.4 35.0
pin shield m4 40.0 45.0
pin vss    m1 25.4 0.2
foreach {net channel} {
    vdd cbc  col cbc  sel cab  sel_b cab  pre ca0  pre_b ccd  share ca0  share_b cd
    amp ca0  amp_b cab  vbn ca0  vcn ca0  vpre cbc  vx cab  vr ccd
    od cbc  o cbc  n cab  x cab
    tail cab  d1 cbc  mid cab  ow cbc  cg ca0
} {
    track_pin $net $channel
}

# ------------------------------------------------------------
# Output
# ------------------------------------------------------------
gds write pixel
quit -noprompt
