# A1 current sinks from the kit's device generators; writes build/layout/a1_sink.gds (run from the project root)
# finger budget: 4 sink fingers and 2 dummies

source [file join [file dirname [info script]] paint.tcl]

# Pin plan (metal3, each on the edge facing its neighbour): outp and outn on
# the left edge facing the A1 core, outp above the centre line (y = 0) and
# outn mirrored below; a1_cmfb is placed to the right, so b is on the right
# edge; vss on the bottom edge.

# ---------------------------------------------------------------------------
# Device cell: one finger of 24 um, half a sink

mos sk_unit nfet_01v8 24 2 1 {} 12.16 12.39 0.98
set half(sk_unit) 11.5

load a1_sink -silent
box values 0 0 0 0

# ---------------------------------------------------------------------------
# Edges and heights

set xtap  10.4          ;# substrate tap columns
set xedge 11.2          ;# left and right edges, where the pins end
set ybot  -13.7         ;# bottom edge, so that y = 0 is the centre line
set yb    13.4          ;# gate track

# ---------------------------------------------------------------------------
# Sinks, one finger a letter: D dummy, A xmsp (outp), B xmsn (outn). Both
# centroids sit on x = 0. Every finger has its source on the left, so each
# drain strip has the same neighbours and outp and outn see the same wiring
# capacitance.

set plan {D A B B A D}
array set drain {A outp B outn}
set sd [tracks 0.0 {outp {4.0 10.0} outn {-4.0 -10.0} vss {-7.0 0.0 7.0}}]
set gt [dict create b $yb]
foreach name $plan x {-8.0 -4.8 -1.6 1.6 4.8 8.0} {
    if {$name eq "D"} {
        device sk_unit $x 0.0 vss vss vss 1
    } else {
        device sk_unit $x 0.0 vss $drain($name) b
    }
}

# substrate taps on both sides
foreach x [list -$xtap $xtap] {
    tap_column p $x -12.4 12.4 vss [dict get $sd vss]
}

# ---------------------------------------------------------------------------
# Tracks to the pins: outp and outn run out to the left edge, b to the
# right edge, and the vss bus down to the bottom edge.

set xpin [expr {$xedge - 0.4}]
lappend reach(outp|4.0) -$xpin
lappend reach(outn|-4.0) -$xpin
lappend reach(b|$yb) $xpin
lappend bus(vss) 0.0
join_tracks [dict create vss $ybot]

edge_pin outp -$xpin 4.0 left -$xedge
edge_pin outn -$xpin -4.0 left -$xedge
edge_pin b $xpin $yb right $xedge
edge_pin vss 0.0 $ybot bottom $ybot 0

finish a1_sink $out
quit -noprompt
