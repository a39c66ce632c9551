# A1 common-mode amplifier from the kit's device generators; writes build/layout/a1_cmfb.gds (run from the project root)
# finger budget: 9 bias fingers, 8 sense and reference fingers, 2 diodes

source [file join [file dirname [info script]] paint.tcl]

# Pin plan (metal3, each on the edge facing its neighbour): a1_cmfb is placed
# to the right of a1_sink, so outp, outn and b are on the left edge (outp
# above outn, b below them); ib_cm, vcm and vss on the bottom edge, towards
# the bias; vdd on the top edge.

# ---------------------------------------------------------------------------
# Device cells

# bias: xmt as two halves of 4 fingers of 32 um, xmr one such finger
mos cf_tail pfet_01v8_lvt 32 4 4 {} 16.205 16.435 8.415
mos cf_ref pfet_01v8_lvt 32 4 1 {} 16.205 16.435 1.98
mos cf_pair pfet_01v8_lvt 8 1 2 {} 4.205 4.435 1.125
mos cf_diode nfet_01v8 16 2 1 {} 8.16 8.39 0.98
set half(cf_tail) 15.7
set half(cf_ref) 15.7
set half(cf_pair) 3.7
set half(cf_diode) 7.7

load a1_cmfb -silent
box values 0 0 0 0

# ---------------------------------------------------------------------------
# Heights, edges and buses

set yd    0.0           ;# diodes
set yi    15.0          ;# sense and reference island
set yt    40.0          ;# bias row
set xedge 23.2          ;# left edge, where the pins end
set ybot  -9.3          ;# bottom edge
set ytop  [expr {$yt + 17.8}]

foreach {net x} {ib_cm 0.0 vcm -1.6 vss 1.6 a -3.6 b 3.6 t 7.0 vdd -20.0} {
    lappend bus($net) $x
}

# ---------------------------------------------------------------------------
# Bias row in the vdd well: xmt's halves (T) about xmr (R), with well taps
# between them, since a tap must lie within 15 um of every p diffusion

set sd [tracks $yt {vdd {-14.0 -4.0 6.0} t {-9.0 1.0 11.0} ib_cm 14.0}]
set gt [dict create ib_cm [expr {$yt + 17.4}]]
device cf_tail -12.7 $yt vdd t ib_cm
device cf_ref 0.0 $yt vdd ib_cm ib_cm
device cf_tail 12.7 $yt vdd t ib_cm
foreach x {-22.3 -3.1 3.1 22.3} {
    tap_column n $x [expr {$yt - 15.9}] [expr {$yt + 15.9}] vdd [dict get $sd vdd]
}
rect nwell -22.7 [expr {$yt - 17.1}] 22.7 [expr {$yt + 17.1}]

# ---------------------------------------------------------------------------
# Sense and reference pairs, one well on their common source t. One letter a
# device of two fingers: A the sense pair (xma1 on outp at the left, xma2 on
# outn at the right), B the reference pair (xmb1, xmb2 on vcm). Both
# centroids sit on x = 0. There are no dummies: an edge difference between
# A and B only moves A1's output common mode by a few mV, against a static
# error of 50 to 90 mV that the loop gain sets.

set plan {A B B A}
set names {xma1 xmb1 xmb2 xma2}
array set pair {
    xma1 {a outp}
    xma2 {a outn}
    xmb1 {b vcm}
    xmb2 {b vcm}
}
set sd [tracks $yi {t {-3.0 3.0} a 1.0 b -1.0}]
set gt [dict create outn [expr {$yi + 5.2}] outp [expr {$yi + 6.2}] vcm [expr {$yi + 7.0}]]
foreach name $names x {-5.4 -1.8 1.8 5.4} {
    lassign $pair($name) d g
    device cf_pair $x $yi t $d $g
}
foreach x {-7.6 7.6} {
    tap_column n $x [expr {$yi - 3.9}] [expr {$yi + 3.9}] t [dict get $sd t]
}
rect nwell -8.1 [expr {$yi - 4.6}] 8.1 [expr {$yi + 4.6}]

# ---------------------------------------------------------------------------
# Diodes, xmda on the left and xmdb its mirror image, drains inwards

set sd [tracks $yd {vss {-5.0 3.0} a {-1.0 6.0} b {-1.0 6.0}}]
set gt [dict create a [expr {$yd + 9.4}] b [expr {$yd + 9.4}]]
device cf_diode -4.0 $yd vss a a
device cf_diode 4.0 $yd b vss b
foreach x {-6.5 6.5} {
    tap_column p $x [expr {$yd - 7.9}] [expr {$yd + 7.9}] vss [dict get $sd vss]
}

# ---------------------------------------------------------------------------
# Tracks to the pins

set xpin [expr {-$xedge + 0.4}]
lappend reach(outp|[expr {$yi + 6.2}]) $xpin
# outp runs on over xma2 too, so that both gate tracks cross the same wiring
lappend reach(outp|[expr {$yi + 6.2}]) 5.4
lappend reach(outn|[expr {$yi + 5.2}]) $xpin
lappend reach(b|[expr {$yi - 1.0}]) $xpin
join_tracks [dict create ib_cm $ybot vcm $ybot vss $ybot]
rect m3 -20.4 [expr {$yt + 5.6}] -19.6 $ytop

# inner nets read by the operating-point bench
port a m3 -3.6 [expr {$yi + 1.0}]
port t m3 7.0 [expr {$yi + 3.0}]
edge_pin outp $xpin [expr {$yi + 6.2}] left -$xedge
edge_pin outn $xpin [expr {$yi + 5.2}] left -$xedge
edge_pin b $xpin [expr {$yi - 1.0}] left -$xedge
foreach net {ib_cm vcm vss} { edge_pin $net $bus($net) $ybot bottom $ybot 0 }
edge_pin vdd $bus(vdd) $ytop top $ytop 0

finish a1_cmfb $out
quit -noprompt
