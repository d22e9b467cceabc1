# ==============================================================================
# ctle_hf.tcl    Magic layout of the HF CTLE stage
# ==============================================================================

# Run from the output folder with the kit's magicrc; writes ctle_hf.gds there.
# The left half is drawn in coordinates of x < 0 and every shape and device of
# it is mirrored about x = 0, so that the two sides of the pair match. The
# degeneration resistor, the vbt bus, the rails and bank 2's floating switch
# cross the axis. The switch's wiring cannot be mirrored, since each plate has
# stripes on both sides of the axis, so it is turned by 180 degrees about the
# switch's centre instead, which gives each plate the same junctions and wires.

units microns
drc off
snap internal

# ------------------------------------------------------------------------------
# Kit devices
# ------------------------------------------------------------------------------

# Magic's npn generator draws what the kit's DRC deck refuses, so the kit's
# own npn13G2 (one emitter) is read from its GDS library unchanged.
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

# Magic would load a ctle_hf.mag left in this folder and draw over it.
if {[file exists ctle_hf.mag]} {
    puts stderr "ctle_hf.tcl: run it in an empty folder"
    quit -noprompt
}
load ctle_hf
box values 0 0 0 0

proc generate {name device parameters} {
    magic::gencell sg13g2::$device $name {*}$parameters
    set cell [instance list celldef $name]
    select cell $name
    delete
    select clear
    return $cell
}

# Resistors are drawn with 'bar 0' for rule CntB.h1, and with no guard ring,
# because the substrate is tied at the vss rail and along the switches.
set rload  [generate rload  rsil {w 4 l 25.4 bar 0 guard 0}]
set rdegen [generate rdegen rsil {w 1 l 35.9 bar 0 guard 0}]
set rtail  [generate rtail  rsil {w 16 l 30.8 bar 0 guard 0}]
set bleed  [generate bleed  rhigh {w 0.5 l 6 bar 0 guard 0}]
set cap2   [generate cap2   cap_cmim {w 13.87 l 13.87}]
set cap1   [generate cap1   cap_cmim {w 11.56 l 11.56}]
set cap0   [generate cap0   cap_cmim {w 3.46 l 3.46}]

# Switches: the outer diffusions go to vss and the inner ones to the bottom
# plate, as the schematic's areas assume. Metal2 is put over the vss stripes
# only, because every femtofarad on the bottom plate adds peaking at code 0.
set switch_parameters {l 0.13 viadrn 100 viasrc 0 viagate 0 topc 1 botc 0 conn_gates 1 guard 0}
set switch1 [generate switch1 sg13_lv_nmos [concat {w 10.5 nf 2} $switch_parameters]]
set keeper  [generate keeper  sg13_lv_nmos [concat {w 1 nf 1} $switch_parameters]]
set switch0 [generate switch0 sg13_lv_nmos [concat {w 10.5 nf 1} $switch_parameters]]

# The floating switch's stripes alternate between the two plates, and their
# coupling counts twice in the differential half circuit. So the generator
# draws no vias along them, and the Metal1 beside each contact column is cut
# away here, leaving the contacts' own 0.16 um, which rule M1.c allows.
set switch2 [generate switch2 sg13_lv_nmos {w 5.25 nf 4 l 0.13 viadrn 0 viasrc 0 viagate 0 topc 1 botc 0 conn_gates 1 guard 0}]
load $switch2
foreach dx {-1.02 -0.51 0.0 0.51 1.02} {
    foreach {x1 x2} [list [expr {$dx - 0.13}] [expr {$dx - 0.08}] [expr {$dx + 0.08}] [expr {$dx + 0.13}]] {
        box values $x1 -2.65 $x2 2.46
        erase m1
    }
}
load ctle_hf

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc pair {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

proc place {cell x y {orientation 0}} {
    box values $x $y $x $y
    getcell $cell $orientation child 0 0
}

proc place_pair {cell x y} {
    place $cell $x $y 0
    place $cell [expr {-$x}] $y h
}

# via between two metals over a box, with each metal painted around it
proc single_via {from x1 y1 x2 y2} {
    set layers {m1 m2 m3 m4 m5 m6}
    set cuts {via1 via2 via3 via4 via5}
    set index [expr {$from - 1}]
    rect [lindex $layers $index] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    rect [lindex $layers [expr {$index + 1}]] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    rect [lindex $cuts $index] $x1 $y1 $x2 $y2
}

proc via {from x1 y1 x2 y2} {
    single_via $from $x1 $y1 $x2 $y2
    single_via $from [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

proc port {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

set pitch     6.7
set pair_y    0.0
set tail_y    -10.0
set load_y    18.83
set tail_r_y  -31.2
set switch_x  -96.8
set float_x   2.2
set float_y   -8.35
set stack_x   4.1
set cap2_x    -12.735
set bleed_x   -22.0
set keeper_x  -26.0
set keeper_y  -22.0

set units {}
for {set k 0} {$k < 8} {incr k} {
    lappend units [expr {-23.35 - $pitch * $k}]
}
set tails [lrange $units 2 5]
set middle -46.8

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

foreach x $units {
    place_pair npn13G2 $x $pair_y
}
foreach x $tails {
    place_pair npn13G2 $x $tail_y
}
place_pair $rload $middle $load_y
place_pair $rtail $middle $tail_r_y
place $rdegen 0 $pair_y 90

# banks 1 and 0 share their inner edge, where the top plates meet the spine
place_pair $cap1 -83.345 -4.2
place_pair $cap0 -79.295 -19.0

place_pair $switch1 $switch_x -2.0
place_pair $switch0 $switch_x -15.0

# bank 2 at the centre, between the emitter bus and the vbt line
place_pair $cap2 $cap2_x $float_y
place_pair $switch2 [expr {-$float_x}] $float_y
place_pair $bleed $bleed_x $float_y
place_pair $keeper $keeper_x $keeper_y

# ------------------------------------------------------------------------------
# Input pair: collectors, bases, emitters
# ------------------------------------------------------------------------------

foreach x $units {
    pair m1 [expr {$x - 0.3}] 1.1 [expr {$x + 0.3}] 5.6
    via 1 [expr {$x - 0.2}] 4.3 [expr {$x + 0.2}] 5.5
    pair m1 [expr {$x - 0.3}] -4.0 [expr {$x + 0.3}] -1.1
}
pair m2 -71.2 4.2 -22.4 5.8
pair m1 -71.0 -4.5 -22.7 -3.9
pair m2 -76.9 -0.4 -18.0 0.4

# collector bus to the load
pair m2 -47.8 4.2 -45.8 6.0

# ------------------------------------------------------------------------------
# Tails: collectors up to the emitter bus, bases to vbt, emitters down
# ------------------------------------------------------------------------------

foreach x $tails {
    pair m1 [expr {$x - 0.6}] [expr {$tail_y + 1.1}] [expr {$x + 0.6}] -5.1
    via 1 [expr {$x - 0.45}] -5.9 [expr {$x + 0.45}] -5.2
    pair m2 [expr {$x - 0.6}] -6.0 [expr {$x + 0.6}] -0.3
    pair m1 [expr {$x - 0.3}] -13.9 [expr {$x + 0.3}] [expr {$tail_y - 1.1}]
}
rect m1 -57.5 -14.5 57.5 -13.9
pair m2 -57.8 [expr {$tail_y - 0.75}] -35.8 [expr {$tail_y + 0.75}]
pair m2 -49.8 -15.5 -43.8 $tail_y

# ------------------------------------------------------------------------------
# Supplies and substrate tie
# ------------------------------------------------------------------------------

rect m2 -49.5 31.4 49.5 35.4
rect m1 -95.0 -49.5 95.0 -46.6
rect m2 -95.0 -49.5 95.0 -46.6
rect via1 -90.0 -48.1 90.0 -47.5
box values -60.0 -49.2 60.0 -48.8
sg13g2::subconn_draw

# floating pad: vdd is in the port list only
rect m1 -53.0 34.4 -52.0 35.0

# ------------------------------------------------------------------------------
# Capacitor top plates to the emitter node
# ------------------------------------------------------------------------------

# The spine runs along the inner edge of the top plates, over no other metal
# of the emitter node, and drops to the emitter bus above bank 1.
pair m6 -78.2 -22.285 -76.2 4.2
pair m2 -76.9 -0.4 -76.1 4.0
foreach level {2 3 4 5} {
    via $level -77.5 3.1 -76.5 3.9
}

# ------------------------------------------------------------------------------
# Switches
# ------------------------------------------------------------------------------

# stripe centres of each switch, outer (vss) and inner (bottom plate)
set outer(1) {-0.51 0.51}
set inner(1) {0.0}
set outer(0) {-0.255}
set inner(0) {0.255}
set centre(1) -2.0
set centre(0) -15.0
set half(1) 0.66
set half(0) 0.405
set plate(1) -87.0
set plate(0) -80.5

foreach bit {1 0} {
    set y $centre($bit)
    set left [expr {$switch_x - $half($bit)}]

    # bottom plate comb below the diffusion, up to Metal5
    foreach dx $inner($bit) {
        set x [expr {$switch_x + $dx}]
        pair m1 [expr {$x - 0.13}] [expr {$y - 6.0}] [expr {$x + 0.13}] [expr {$y - 5.2}]
    }
    pair m1 [expr {$left - 0.1}] [expr {$y - 6.4}] -93.5 [expr {$y - 5.6}]
    foreach level {1 2 3 4} {
        via $level -94.4 [expr {$y - 6.3}] -93.6 [expr {$y - 5.7}]
    }
    pair m5 -94.5 [expr {$y - 6.4}] $plate($bit) [expr {$y - 5.6}]

    # vss bar above the gate row, down to the vss line
    foreach dx $outer($bit) {
        set x [expr {$switch_x + $dx}]
        pair m2 [expr {$x - 0.1}] [expr {$y + 5.0}] [expr {$x + 0.1}] [expr {$y + 6.2}]
    }
    pair m2 [expr {$left - 0.1}] [expr {$y + 5.6}] -92.1 [expr {$y + 6.2}]
    via 1 -92.75 [expr {$y + 5.65}] -92.25 [expr {$y + 6.15}]

    # gate out to the left
    pair m1 [expr {$left - 1.6}] [expr {$y + 5.28}] [expr {$left + 0.2}] [expr {$y + 5.47}]
    via 1 [expr {$left - 1.5}] [expr {$y + 5.1}] [expr {$left - 1.0}] [expr {$y + 5.6}]
}

# vss line of the switches, with a substrate tie along it for LU.b
pair m1 -92.9 -46.6 -92.1 4.3
foreach x {-92.8 92.2} {
    box values $x -24.0 [expr {$x + 0.6}] 3.5
    sg13g2::subconn_draw
}

# ------------------------------------------------------------------------------
# Bank 2: top plates, floating switch, bleeds
# ------------------------------------------------------------------------------

# top plates from the inner ends of the emitter bus
foreach level {2 3 4 5} {
    via $level -19.1 -0.4 -18.1 0.4
}
pair m6 [expr {$cap2_x - 6.735}] -2.5 [expr {$cap2_x - 4.735}] 0.75

# The left device has its inner stripes on s2p and its outer ones on s2n, the
# right device the other way round. s2p is combed below the diffusion on
# Metal1, s2n above the gate row on Metal2, and each comb climbs to Metal5 at
# its own end, next to its own plate.
set y $float_y
set s2p_stripes {}
set s2n_stripes {}
foreach dx {-0.51 0.51} {
    lappend s2p_stripes [expr {-$float_x + $dx}]
    lappend s2n_stripes [expr {$float_x + $dx}]
}
foreach dx {-1.02 0.0 1.02} {
    lappend s2n_stripes [expr {-$float_x + $dx}]
    lappend s2p_stripes [expr {$float_x + $dx}]
}

# s2p comb
foreach x $s2p_stripes {
    rect m1 [expr {$x - 0.13}] [expr {$y - 3.1}] [expr {$x + 0.13}] [expr {$y - 2.6}]
}
rect m1 [expr {-$stack_x - 0.4}] [expr {$y - 3.45}] [expr {$float_x + 1.15}] [expr {$y - 3.05}]
foreach level {1 2 3 4} {
    single_via $level [expr {-$stack_x - 0.3}] [expr {$y - 3.55}] [expr {-$stack_x + 0.3}] [expr {$y - 2.95}]
}
rect m5 [expr {$cap2_x + 7.435}] [expr {$y - 3.65}] [expr {-$stack_x + 0.4}] [expr {$y - 2.85}]

# s2n comb
foreach x $s2n_stripes {
    rect m1 [expr {$x - 0.13}] [expr {$y + 2.11}] [expr {$x + 0.13}] [expr {$y + 2.46}]
    rect via1 [expr {$x - 0.1}] [expr {$y + 2.16}] [expr {$x + 0.1}] [expr {$y + 2.36}]
    rect m2 [expr {$x - 0.1}] [expr {$y + 2.1}] [expr {$x + 0.1}] [expr {$y + 3.5}]
}
rect m2 [expr {-$float_x - 1.12}] [expr {$y + 3.3}] [expr {$stack_x + 0.4}] [expr {$y + 3.7}]
foreach level {2 3 4} {
    single_via $level [expr {$stack_x - 0.3}] [expr {$y + 3.2}] [expr {$stack_x + 0.3}] [expr {$y + 3.8}]
}
rect m5 [expr {$stack_x - 0.4}] [expr {$y + 3.1}] [expr {-$cap2_x - 7.435}] [expr {$y + 3.9}]

# gates joined across the axis and dropped on Metal4 to the code2 bus
rect m1 [expr {-$float_x + 1.0}] [expr {$y + 2.67}] [expr {$float_x - 1.0}] [expr {$y + 2.83}]
foreach level {1 2 3} {
    single_via $level -0.2 [expr {$y + 2.55}] 0.2 [expr {$y + 2.95}]
}
rect m4 -0.3 -54.3 0.3 [expr {$y + 3.05}]
single_via 3 -0.2 -54.2 0.2 -53.8

# substrate tie under the switch for LU.b, to vss on Metal2
box values -1.5 [expr {$y - 4.5}] 1.5 [expr {$y - 4.1}]
sg13g2::subconn_draw
single_via 1 -0.2 [expr {$y - 4.5}] 0.2 [expr {$y - 4.1}]
rect m2 -0.3 -46.6 0.3 [expr {$y - 4.0}]

# bleeds from their top heads to the plates and their bottom heads to the rail
set head [expr {$y + 3.24}]
foreach level {2 3 4} {
    via $level [expr {$bleed_x - 0.2}] [expr {$head - 0.2}] [expr {$bleed_x + 0.2}] [expr {$head + 0.2}]
}
pair m5 [expr {$bleed_x - 0.3}] [expr {$head - 0.3}] [expr {$cap2_x - 7.435}] [expr {$head + 0.3}]
pair m2 [expr {$bleed_x - 0.18}] -46.6 [expr {$bleed_x + 0.18}] [expr {$y - 3.1}]

# The keepers pull the plates to vss while code2 is high. The bleeds alone
# take about 6 ns to discharge the plates that the supply ramp lifts with the
# emitters, and until then the floating switch has too little gate drive.
set x $keeper_x
set y $keeper_y
pair m2 [expr {$x - 0.355}] -46.6 [expr {$x - 0.155}] [expr {$y + 0.4}]
pair m1 [expr {$x + 0.125}] [expr {$y - 1.25}] [expr {$x + 0.385}] [expr {$y - 0.45}]
pair m1 [expr {$x + 0.125}] [expr {$y - 1.65}] [expr {$x + 1.5}] [expr {$y - 0.85}]
foreach level {1 2 3 4} {
    via $level [expr {$x + 0.7}] [expr {$y - 1.55}] [expr {$x + 1.3}] [expr {$y - 0.95}]
}
pair m5 [expr {$x + 0.6}] [expr {$y - 1.65}] [expr {$x + 1.4}] [expr {$head + 0.3}]
pair m5 [expr {$x + 0.6}] [expr {$head - 0.3}] [expr {$bleed_x}] [expr {$head + 0.3}]
pair m1 [expr {$x - 1.8}] [expr {$y + 0.53}] [expr {$x + 0.2}] [expr {$y + 0.72}]
foreach level {1 2 3} {
    via $level [expr {$x - 1.8}] [expr {$y + 0.38}] [expr {$x - 1.3}] [expr {$y + 0.88}]
}
pair m4 [expr {$x - 1.85}] -54.3 [expr {$x - 1.25}] [expr {$y + 0.98}]
via 3 [expr {$x - 1.75}] -54.2 [expr {$x - 1.35}] -53.8
box values [expr {$x - 0.9}] [expr {$y - 2.6}] [expr {$x + 0.1}] [expr {$y - 2.2}]
sg13g2::subconn_draw
box values [expr {-$x - 0.1}] [expr {$y - 2.6}] [expr {-$x + 0.9}] [expr {$y - 2.2}]
sg13g2::subconn_draw
via 1 [expr {$x - 0.355}] [expr {$y - 2.55}] [expr {$x - 0.155}] [expr {$y - 2.25}]

# ------------------------------------------------------------------------------
# Code lines
# ------------------------------------------------------------------------------

# Each gate jogs out to its own vertical, the top switch to the outermost, so
# that no vertical crosses another's jog.
set column(1) -102.3
set column(0) -101.3
set bus_y(1) -52.5
set bus_y(0) -51.0
foreach bit {1 0} {
    set y [expr {$centre($bit) + 5.35}]
    set left [expr {$switch_x - $half($bit)}]
    set x $column($bit)
    pair m2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$left - 1.0}] [expr {$y + 0.3}]
    pair m2 [expr {$x - 0.3}] [expr {$bus_y($bit) - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    via 2 [expr {$x - 0.25}] [expr {$bus_y($bit) - 0.25}] [expr {$x + 0.25}] [expr {$bus_y($bit) + 0.25}]
    rect m3 [expr {$x - 0.3}] [expr {$bus_y($bit) - 0.3}] [expr {-$x + 0.3}] [expr {$bus_y($bit) + 0.3}]
}

# code2 keeps its full-width bus, which bank 2's gates reach at the axis
rect m3 -103.6 -54.3 103.6 -53.7

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

port inp   m1 -47.0 -4.5 -46.6 -3.9
port inn   m1 46.6 -4.5 47.0 -3.9
port outn  m2 -40.0 4.2 -39.6 4.9
port outp  m2 39.6 4.2 40.0 4.9
port code2 m3 -0.2 -54.3 0.2 -53.7
port code1 m3 -0.2 -52.8 0.2 -52.2
port code0 m3 -0.2 -51.3 0.2 -50.7
port vbt   m1 -0.2 -14.5 0.2 -13.9
port vcc   m2 -0.2 31.4 0.2 35.4
port vdd   m1 -52.7 34.4 -52.3 35.0
port vss   m1 -0.2 -49.5 0.2 -46.6

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

# drop the library cells that were read but not placed, then save
set unused 1
while {$unused} {
    set unused 0
    foreach cell [cellname list topcells] {
        if {$cell ne "ctle_hf"} {
            cellname delete $cell -noprompt
            set unused 1
        }
    }
}
select top cell
writeall force
gds write ctle_hf.gds
quit -noprompt
