# ----------------------------------------------------------------------------
# input_stage.tcl  Drawn input stage, written to build/layout
# ----------------------------------------------------------------------------
# Coordinates are in um, x = 0 on the axis of the pairs, y = 0 at the bottom
# of the p+ ring. Every row is one kit device with its fingers wired one by
# one, so the units of several devices share one diffusion.

set root [file dirname [file dirname [file normalize [info script]]]]
set out  $root/build/layout
file mkdir $out
cd $out

snap internal
units internal
load input_stage
box values 0 0 0 0

source $root/layout/draw.tcl

# ----------------------------------------------------------------------------
# Rows of fingers
# ----------------------------------------------------------------------------
# A row is placed by the bottom of its diffusion. A flipped row has its gate
# contacts below the diffusion.

proc row {name type w l nf x bottom flipped} {
    global rows
    set params [sky130::sky130_fd_pr__${type}_defaults]
    dict set params w $w
    dict set params l $l
    dict set params nf $nf
    dict set params guard 0
    dict set params botc 0
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$params]

    load $cell
    set diffusion [expr {[string index $type 0] eq "p" ? "pdiff" : "ndiff"}]
    select top cell
    select area $diffusion
    set low [lindex [select bbox] 1]
    select top cell
    select area polycont
    lassign [select bbox] - contact_low - contact_high
    load input_stage

    box values 0 0 0 0
    set top [expr {$bottom + $w}]
    if {$flipped} {
        set instance [getcell $cell v child 0 $low parent [i $x] [i $top]]
        set pad_low  [expr {$bottom - ($contact_high - $low) / 200.0 + $w - 0.03}]
        set pad_high [expr {$bottom - ($contact_low - $low) / 200.0 + $w + 0.03}]
    } else {
        set instance [getcell $cell child 0 $low parent [i $x] [i $bottom]]
        set pad_low  [expr {$bottom + ($contact_low - $low) / 200.0 - 0.03}]
        set pad_high [expr {$bottom + ($contact_high - $low) / 200.0 + 0.03}]
    }
    select cell $instance
    identify $name
    dict set rows $name [dict create x $x pitch [expr {$l + 0.29}] nf $nf l $l \
        bottom $bottom top $top pad_low $pad_low pad_high $pad_high flipped $flipped]
}

proc get {name key} {
    global rows
    return [dict get $rows $name $key]
}

proc contact_x {name j} {
    return [expr {[get $name x] + ($j - [get $name nf] / 2.0) * [get $name pitch]}]
}

proc gate_x {name k} {
    return [expr {[get $name x] + ($k - ([get $name nf] - 1) / 2.0) * [get $name pitch]}]
}

# Source or drain strip j carried in metal1 to height y, with a via1 there
# unless the strip ends on metal1 already.
proc strip {name j y {via 1}} {
    set x [contact_x $name $j]
    set bottom [get $name bottom]
    set top [get $name top]
    set end [expr {$y < $bottom ? $y - 0.16 : $y + 0.16}]
    if {$y < $bottom + 0.16 || $y > $top - 0.16} {
        set from [expr {$y < $bottom ? $bottom + 0.1 : $top - 0.1}]
        rect metal1 [expr {$x - 0.115}] [expr {min($from, $end)}] [expr {$x + 0.115}] [expr {max($from, $end)}]
    }
    if {$via} {via1 $x $y}
}

# Gate contact of finger k carried in metal1 to height y, with a via1 there
proc gate {name k y} {
    set x [gate_x $name $k]
    set pad [expr {[get $name flipped] ? [get $name pad_high] : [get $name pad_low]}]
    set end [expr {$y < $pad ? $y - 0.16 : $y + 0.16}]
    rect metal1 [expr {$x - 0.23}] [expr {min($pad, $end)}] [expr {$x + 0.23}] [expr {max($pad, $end)}]
    via1 $x $y
}

# Dummy finger k tied to the end strip j beside it. LVS drops a dummy only
# when its gate, source and drain are one net, so a dummy gate is never tied
# to a rail that its diffusion does not share.
proc dummy_to_strip {name k j} {
    set strip [contact_x $name $j]
    set gate [gate_x $name $k]
    if {[get $name flipped]} {
        set y1 [get $name pad_low]
        set y2 [expr {[get $name bottom] + 0.1}]
    } else {
        set y1 [expr {[get $name top] - 0.1}]
        set y2 [get $name pad_high]
    }
    rect metal1 [expr {min($strip - 0.115, $gate)}] $y1 [expr {max($strip + 0.115, $gate)}] $y2
}

# Units of two fingers share their drain j = 2u + 2. Odd strips and both end
# strips are the common source, and fingers 0 and nf - 1 are dummies.
# A source height on a guard ring takes no via.
proc units {name pattern nets sources gate_ys drain_ys} {
    lassign $sources source_y rail
    set via [expr {$rail ne "ring"}]
    set nf [get $name nf]
    for {set j 1} {$j < $nf} {incr j 2} {strip $name $j $source_y $via}
    strip $name 0 $source_y $via
    strip $name $nf $source_y $via
    set u 0
    foreach letter [split $pattern ""] {
        lassign [dict get $nets $letter] gate drain
        strip $name [expr {2 * $u + 2}] [dict get $drain_ys $drain]
        foreach k [list [expr {2 * $u + 1}] [expr {2 * $u + 2}]] {
            if {[dict exists $gate_ys $gate]} {gate $name $k [dict get $gate_ys $gate]}
        }
        incr u
    }
}

proc swap {pattern} {return [string map {A B B A} $pattern]}

# ----------------------------------------------------------------------------
# Nets of each unit letter: gate, drain
# ----------------------------------------------------------------------------
set p_nets  {A {inp dp1} B {inn dp2} S {vsw tsw}}
set n_nets  {A {inp dn1} B {inn dn2}}
set mirror  {1 {ibt ibt} 2 {ibt tp} 3 {ibt vsw}}
set steer   {4 {tsw tsw} 5 {tsw tn}}

set p_row      SABSSBASSABSSABSSBASSABS
set n_row      ABBABAAB
set tail_row   212232
set steer_row  4554

rect nwell -21.3 11.2 21.3 54.4
ring nsd nsc -21.1 11.4 21.1 54.2
ring psd psc -21.3 0 21.3 10.8

# ----------------------------------------------------------------------------
# NMOS: steering mirror Mb4 Mb5, vsw diode, n pair
# ----------------------------------------------------------------------------
row steer nfet_01v8 2 2 10 0 1.1 0
units steer $steer_row $steer {0.25 ring} {} {tsw 1.6 tn 2.6}

# gates of Mb4 and Mb5, with the drains of Mb4
rect metal1 [expr {[gate_x steer 1] - 0.98}] [get steer pad_low] [expr {[gate_x steer 8] + 0.98}] [get steer pad_high]
foreach j {2 8} {strip steer $j [get steer pad_low] 0}
dummy_to_strip steer 0 0
dummy_to_strip steer 9 10
bus 1.6 -7.1 7.1
bus 2.6 -3.0 2.5

# vsw diode, gate and drain to one strip
row vsw_diode nfet_01v8_lvt 0.42 2 1 15 1.1 0
strip vsw_diode 1 0.25 0
dummy_to_strip vsw_diode 0 0
gate vsw_diode 0 3.8
bus 3.8 2.17 15.16

# n pair, drains dn1 tn dn2 over the diffusion, gates inp inn above it
row n_pair nfet_01v8_lvt 3.5 1.5 18 0 4.6 0
units n_pair $n_row $n_nets 6.35 {inp 8.95 inn 9.65} {dn1 5.2 dn2 7.5}
dummy_to_strip n_pair 0 0
dummy_to_strip n_pair 17 18
foreach y {5.2 7.5} {bus $y -16.3 16.3 0.5}
bus 6.35 -16.3 16.3 0.5
bus 8.95 -13.7 13.7
bus 9.65 -13.7 13.7

# ----------------------------------------------------------------------------
# PMOS: p pair with Msw, tail mirror Mb1 Mb2 Mb3
# ----------------------------------------------------------------------------
# The two rows face each other across five gate buses (inp inn vsw inn inp),
# and each row reaches only its own half of them. The lower row carries
# drains dp1 tsw dp2 and the upper one dp2 tsw dp1, so each drain has one
# bus beside the gate buses.
set p_gates      {inp 27.135 inn 27.835 vsw 28.535}
set p_gates_flip {inp 29.935 inn 29.235 vsw 28.535}

row p_low pfet_01v8_lvt 13.75 0.5 50 0 12.5 0
units p_low $p_row $p_nets 13.875 $p_gates {dp1 16.625 tsw 19.375 dp2 22.125}
strip p_low 0 24.875
strip p_low 50 24.875
for {set j 1} {$j < 50} {incr j 2} {strip p_low $j 24.875}

row p_high pfet_01v8_lvt 13.75 0.5 50 0 30.82 1
units p_high [swap $p_row] $p_nets 32.195 $p_gates_flip {dp2 34.945 tsw 37.695 dp1 40.445}
strip p_high 0 43.195
strip p_high 50 43.195
for {set j 1} {$j < 50} {incr j 2} {strip p_high $j 43.195}

foreach name {p_low p_high} {
    dummy_to_strip $name 0 0
    dummy_to_strip $name 49 50
}
foreach y {13.875 16.625 19.375 22.125 24.875 32.195 34.945 37.695 40.445 43.195} {
    bus $y -20.0 20.0 1.0
}
foreach y {27.135 27.835 28.535 29.235 29.935} {bus $y -18.8 18.8}

# The tap between the p pair and the tail keeps every p diffusion within
# 15 um of an n tap (LU.3).
tap nsd nsc -21.1 44.95 21.1 45.45

# tail mirror, sources to the taps, gates on one plate of ibt
row tail_low pfet_01v8_lvt 1 2 14 0 47.85 0
units tail_low $tail_row $mirror {45.2 ring} {} {ibt 45.95 tp 46.65 vsw 47.35}
row tail_high pfet_01v8_lvt 1 2 14 0 50.15 1
units tail_high [string reverse $tail_row] $mirror {53.95 ring} {} {ibt 51.65 tp 52.35 vsw 53.05}

foreach name {tail_low tail_high} {
    dummy_to_strip $name 0 0
    dummy_to_strip $name 13 14
}
rect metal1 [expr {[gate_x tail_low 1] - 0.98}] [get tail_low pad_low] [expr {[gate_x tail_low 12] + 0.98}] [get tail_high pad_high]
bus 45.95 -7.1 -5.7
bus 46.65 -11.7 11.7
bus 47.35 -2.6 7.1
bus 51.65 -6.2 7.1
bus 52.35 -11.7 11.7
bus 53.05 -7.1 2.6

# ----------------------------------------------------------------------------
# Vertical wiring in metal3
# ----------------------------------------------------------------------------
# tp
foreach x {-0.395 0.395} {
    spine $x 13.675 52.55
    foreach y {13.875 24.875 32.195 43.195 46.65 52.35} {via2 $x $y}
}
# tsw
foreach x {-1.185 1.185} {
    spine $x 1.4 37.895
    foreach y {1.6 19.375 37.695} {via2 $x $y}
}
# vsw, down to its diode on the right only
foreach x {-2.37 2.37} {
    spine $x 28.335 53.25
    foreach y {28.535 47.35 53.05} {via2 $x $y}
}
spine 2.37 3.6 28.335
via2 2.37 3.8

# inp and inn
spine -3.95 0 30.135
foreach y {8.95 27.135 29.935} {via2 -3.95 $y}
spine 3.95 0 30.135
foreach y {9.65 27.835 29.235} {via2 3.95 $y}

# dp1 and dp2
spine -5.135 0 40.645
foreach y {16.625 40.445} {via2 -5.135 $y}
spine 5.135 0 40.645
foreach y {22.125 34.945} {via2 5.135 $y}

# dn1 and dn2
spine -6.265 0 7.7
via2 -6.265 5.2
spine 6.265 0 7.7
via2 6.265 7.5

# tn
spine -2.765 2.4 6.55
foreach y {2.6 6.35} {via2 -2.765 $y}

# ibt, with the gate plate of the tail
spine -6.0 45.75 54.4
foreach y {45.95 51.65} {via2 -6.0 $y}
via1 -5.5 49.5
rect metal2 -6.185 49.34 -5.34 49.66
via2 -6.0 49.5

# ----------------------------------------------------------------------------
# Ports, in the order of the subcircuit
# ----------------------------------------------------------------------------
set index 1
foreach {name layer x y} {
    vdd metal1  0      53.72
    vss metal1  0      0.04
    inp metal3  -3.95  0.3
    inn metal3  3.95   0.3
    ibt metal3  -6.0   54.2
    dp1 metal3  -5.135 0.3
    dp2 metal3  5.135  0.3
    dn1 metal3  -6.265 0.3
    dn2 metal3  6.265  0.3
} {
    box values [i $x] [i $y] [i $x] [i $y]
    label $name c $layer
    port make $index
    incr index
}

select top cell
puts "input_stage bbox um: [lmap v [box values] {expr {$v / 200.0}}]"
gds write $out/input_stage.gds
quit -noprompt
