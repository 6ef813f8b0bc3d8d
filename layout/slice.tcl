# Retiming slice: master latch, slave latch, follower pair and pre-driver in one row
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/slice.tcl

gds readonly true
gds rescale false
gds read build/slice_devices.gds
load retime_slice -silent

source layout/common.tcl

# Every terminal is brought out on a Metal2 stub to its own Metal3 column right of its device,
# and each column climbs to its net's Metal4 track in the channel above the row.
set column_pitch 1.0
set cursor 0.0
set column 0.0
set pins {}

proc pin {net from y1 y2} {
    set x $::column
    rect metal2 $from $y1 [expr {$x + 0.3}] $y2
    set middle [expr {($y1 + $y2) / 2}]
    via 2 [expr {$x - 0.2}] [expr {$middle - 0.2}] [expr {$x + 0.2}] [expr {$middle + 0.2}]
    lappend ::pins $net $x [expr {$middle - 0.3}]
    set ::column [expr {$x + $::column_pitch}]
}

proc columns_from {right} { set ::column [expr {$right + 0.9}] }
proc next_device {} { set ::cursor [expr {$::column - $::column_pitch + 1.6}] }

# npn13G2 with Nx emitters: collector, emitter and base out to the right
proc npn {nx collector base emitter} {
    set x [expr {$::cursor + 3.35}]
    set span [expr {1.85 * ($nx - 1)}]
    place npn13G2_nx$nx $x 0
    set right [expr {$x + 0.975 + $span}]
    columns_from $right

    rect metal1 [expr {$x - 0.925}] 1.0 [expr {$x + 0.925 + $span}] 2.3
    via 1 [expr {$x - 0.7}] 1.9 [expr {$x + 0.7 + $span}] 2.4
    pin $collector [expr {$x - 0.8}] 1.8 2.5

    pin $emitter [expr {$x + 0.9 + $span}] -0.4 0.4

    rect metal1 [expr {$x - 0.975}] -2.7 [expr {$x + 0.975 + $span}] -1.02
    via 1 [expr {$x - 0.7}] -2.5 [expr {$x + 0.7 + $span}] -2.0
    pin $base [expr {$x - 0.8}] -2.6 -1.9
    next_device
}

# hv NMOS of ng 10 um fingers: gate strap below, drain and source bars on Metal2
proc nmos {ng drain gate source} {
    set x [expr {$::cursor + 0.5}]
    set width [expr {1.38 * $ng + 0.3}]
    place nmoshv_m$ng $x 0
    columns_from [expr {$x + $width + 0.3}]

    rect poly [expr {$x + 0.34}] -1.3 [expr {$x + $width - 0.34}] -0.18
    rect polycont [expr {$x + 0.5}] -1.15 [expr {$x + $width - 0.5}] -0.45
    via 1 [expr {$x + 0.6}] -1.0 [expr {$x + $width - 0.6}] -0.6
    pin $gate [expr {$x + 0.5}] -1.1 -0.5

    for {set strip 0} {$strip <= $ng} {incr strip} {
        set centre [expr {$x + 0.15 + 1.38 * $strip}]
        set y [expr {$strip % 2 ? 1.0 : 7.0}]
        via 1 [expr {$centre - 0.1}] $y [expr {$centre + 0.1}] [expr {$y + 2.0}]
    }
    pin $drain [expr {$x - 0.1}] 0.9 3.1
    pin $source [expr {$x - 0.1}] 6.9 9.1
    next_device
}

# rppd of the kit PCell: both heads taken out, the bottom head first
proc rppd {cell width length bottom top} {
    set x [expr {$::cursor + 0.5}]
    place $cell $x 0
    columns_from [expr {$x + $width + 0.2}]
    set inner [expr {min(0.1, $width / 2 - 0.2)}]

    rect metal1 [expr {$x + 0.02}] -1.3 [expr {$x + $width - 0.02}] -0.13
    via 1 [expr {$x + 0.02 + $inner}] -1.2 [expr {$x + $width - 0.02 - $inner}] -0.7
    pin $bottom [expr {$x + 0.02}] -1.3 -0.6

    set head [expr {$length + 0.13}]
    rect metal1 [expr {$x + 0.02}] $head [expr {$x + $width - 0.02}] [expr {$head + 1.17}]
    via 1 [expr {$x + 0.02 + $inner}] [expr {$head + 0.57}] [expr {$x + $width - 0.02 - $inner}] [expr {$head + 1.07}]
    pin $top [expr {$x + 0.02}] [expr {$head + 0.47}] [expr {$head + 1.17}]
    next_device
}

# Master latch, open while the clock is low, so its clock pair takes ckn on the track side.
# The clock pair sits at the left end, where the clock enters.
npn 1 master_track ckn master_tail
npn 1 master_hold ckp master_tail
npn 1 mn dp master_track
npn 1 mp dn master_track
npn 1 mn mp master_hold
npn 1 mp mn master_hold
rppd rppd_master_load 0.6 0.8 vcc mp
rppd rppd_master_load 0.6 0.8 vcc mn
nmos 6 master_tail vbn vss

# slave latch
npn 1 slave_track ckp slave_tail
npn 1 slave_hold ckn slave_tail
npn 1 qn mp slave_track
npn 1 qp mn slave_track
npn 1 qn qp slave_hold
npn 1 qp qn slave_hold
rppd rppd_slave_load 1.0 0.8 vcc qp
rppd rppd_slave_load 1.0 0.8 vcc qn
rppd rppd_slave_tail 2.0 1.3 slave_tail slave_sink
nmos 10 slave_sink vbn vss

# follower pair
npn 1 vcc qp ep
npn 1 vcc qn en
rppd rppd_follower 1.0 2.42 ep follower_sinkp
rppd rppd_follower 1.0 2.42 en follower_sinkn
nmos 5 follower_sinkp vbn vss
nmos 5 follower_sinkn vbn vss

# pre-driver
npn 2 sn ep driver_tail
npn 2 sp en driver_tail
rppd rppd_driver_load 8.0 2.62 common sn
rppd rppd_driver_load 8.0 2.62 common sp
rppd rppd_driver_common 8.0 5.28 vcc common
rppd rppd_driver_tail 8.0 1.9 driver_tail driver_sink
nmos 32 driver_sink vbn vss

# Substrate contact strip under the row, tied to vss at its right end
set x [expr {$cursor + 0.5}]
rect psd -0.2 -7.4 [expr {$x + 1.7}] -6.2
rect psc 0 -7.2 [expr {$x + 1.5}] -6.4
via 1 $x -7.0 [expr {$x + 1.5}] -6.6
columns_from [expr {$x + 1.6}]
pin vss $x -7.1 -6.5
next_device

# Tracks, one a net, bottom to top. The latch and follower nodes take the lowest tracks, so their
# columns are shortest, and vcc and common sit close enough to both reach the MIM capacitor.
set tracks {mp mn qp qn ep en master_track master_hold slave_track slave_hold sp sn ckp ckn dp dn
    master_tail slave_tail driver_tail vcc slave_sink common follower_sinkp follower_sinkn driver_sink
    vbn vss}
set track_base 12.0
set track_pitch 1.0
set track_y {}
set index 0
foreach net $tracks {
    dict set track_y $net [expr {$track_base + $index * $track_pitch}]
    incr index
}

# columns up to their tracks
set span {}
foreach {net x y} $pins {
    set top [dict get $track_y $net]
    rect metal3 [expr {$x - 0.3}] $y [expr {$x + 0.3}] [expr {$top + 0.3}]
    via 3 [expr {$x - 0.2}] [expr {$top - 0.2}] [expr {$x + 0.2}] [expr {$top + 0.2}]
    if {[dict exists $span $net]} {
        lassign [dict get $span $net] left right
        dict set span $net [list [expr {min($left, $x)}] [expr {max($right, $x)}]]
    } else {
        dict set span $net [list $x $x]
    }
}

# MIM capacitor right of the last column: its bottom plate is widened left onto the vcc track,
# and its top plate left onto a Metal5 island on the common track.
set vcc_y [dict get $track_y vcc]
set common_y [dict get $track_y common]
set cap_x [expr {$cursor + 9.0}]
set cap_y [expr {$common_y + 2.5 - 35.0}]
place cmim_driver $cap_x $cap_y
rect metal5 [expr {$cap_x - 4.0}] [expr {$vcc_y - 1.5}] [expr {$cap_x + 0.5}] [expr {$vcc_y + 2.0}]
via 4 [expr {$cap_x - 3.5}] [expr {$vcc_y - 0.2}] [expr {$cap_x - 1.5}] [expr {$vcc_y + 0.2}]
dict set span vcc [list [lindex [dict get $span vcc] 0] [expr {$cap_x - 1.5}]]

rect metal5 [expr {$cap_x - 8.0}] [expr {$common_y - 1.4}] [expr {$cap_x - 5.0}] [expr {$common_y + 1.4}]
rect metal6 [expr {$cap_x - 8.0}] [expr {$common_y - 1.4}] [expr {$cap_x + 2.0}] [expr {$common_y + 1.4}]
rect via5 [expr {$cap_x - 7.4}] [expr {$common_y - 0.8}] [expr {$cap_x - 5.6}] [expr {$common_y + 0.8}]
via 4 [expr {$cap_x - 7.5}] [expr {$common_y - 0.2}] [expr {$cap_x - 5.5}] [expr {$common_y + 0.2}]
dict set span common [list [lindex [dict get $span common] 0] [expr {$cap_x - 5.5}]]

# The inputs and supplies reach the left edge, where the clock enters. The outputs end at their
# last column, because every micrometre of their tracks loads the latch and the base lines.
set inputs {dp dn ckp ckn vbn vcc vss}
dict for {net extent} $span {
    lassign $extent left right
    if {$net in $inputs} { set left 0.0 }
    set y [dict get $track_y $net]
    rect metal4 [expr {$left - 0.3}] [expr {$y - 0.3}] [expr {$right + 0.3}] [expr {$y + 0.3}]
}
foreach net {dp dn ckp ckn qp qn sp sn vbn vcc vss} {
    set left [lindex [dict get $span $net] 0]
    if {$net in $inputs} { set left 0.0 }
    set y [dict get $track_y $net]
    box [expr {$left - 0.3}] [expr {$y - 0.3}] [expr {$left + 1.5}] [expr {$y + 0.3}]
    label $net FreeSans 0.3 0 0 0 c metal4
}

gds write build/retime_slice.gds
quit -noprompt
