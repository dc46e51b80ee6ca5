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

# Gate contacts of fingers 1 to nf - 2 joined in metal1 from y1 to y2
proc plate {name y1 y2} {
    set half [expr {[get $name l] / 2 - 0.02}]
    set last [expr {[get $name nf] - 2}]
    rect metal1 [expr {[gate_x $name 1] - $half}] $y1 [expr {[gate_x $name $last] + $half}] $y2
}

proc swap {pattern} {return [string map {A B B A} $pattern]}

# ----------------------------------------------------------------------------
# Nets of each unit letter: gate, drain
# ----------------------------------------------------------------------------
set p_nets  {A {inp dp1} B {inn dp2} S {vsw tsw}}
set n_nets  {A {inp dn1} B {inn dn2}}
set mirror  {1 {ibt ibt} 2 {ibt tp} 3 {ibt vsw} 6 {ibt ips}}
set steer   {4 {tsw tsw} 5 {tsw tn} 7 {tsw ips}}
set diode   {V {vsw vsw}}

set p_row        SABSSBASSABSSABSSBASSABS
set n_row        ABBA
set tail_row     212232
set tail_low_row 2126232

rect nwell -21.3 47.6 21.3 90.8
ring nsd nsc -21.1 47.8 21.1 90.6
ring psd psc -22.5 0 22.5 47.2

# ----------------------------------------------------------------------------
# NMOS: n pair, vsw diode, steering mirror Mb4 Mb5 and its copy Mb7
# ----------------------------------------------------------------------------
# The n pair rows face each other across four gate buses (inp inn inn inp)
# and read A B B A below and B A A B above, so both devices share one
# centroid. Each row carries the buses dn1, tn and dn2 from its bottom up,
# so each drain has one bus beside the gate buses.
row n_low nfet_01v8_lvt 7 3 10 0 1.1 0
units n_low $n_row $n_nets 4.6 {inp 8.94 inn 9.64} {dn1 2.3 dn2 6.9}
row n_high nfet_01v8_lvt 7 3 10 0 11.88 1
units n_high [swap $n_row] $n_nets 15.38 {inn 10.34 inp 11.04} {dn1 13.08 dn2 17.68}

foreach name {n_low n_high} {
    dummy_to_strip $name 0 0
    dummy_to_strip $name 9 10
}
foreach y {2.3 6.9 13.08 17.68} {bus $y -10.2 10.2 0.5}
foreach y {4.6 15.38} {bus $y -16.7 16.7 0.5}
foreach y {8.94 9.64 10.34 11.04} {bus $y -11.9 11.9}

# middle tap
tap psd psc -22.5 27.48 22.5 27.98

# vsw diode in the n pair's device and finger, sources on the middle tap
row vsw_diode nfet_01v8_lvt 7 3 8 0 19.88 1
units vsw_diode VVV $diode {27.73 ring} {} {vsw 23.38}
plate vsw_diode [get vsw_diode pad_low] [get vsw_diode pad_high]
foreach j {2 4 6} {strip vsw_diode $j [get vsw_diode pad_high] 0}
dummy_to_strip vsw_diode 0 0
dummy_to_strip vsw_diode 7 8
bus 23.38 -6.8 6.8

# Mb5 sits on the middle tap and Mb4 under the top of the ring. They face
# each other across one gate plate of tsw, which also takes the drains of
# Mb4. Their fingers are 8.25 and 8 um wide, so each has a row of its own.
row mb5 nfet_01v8 8.25 4 10 0 28.58 0
units mb5 5555 $steer {27.73 ring} {} {tn 32.7}
row mb4 nfet_01v8 8 4 10 0 38.1 1
units mb4 4444 $steer {46.95 ring} {} {tsw 37.465}

plate mb5 [get mb5 pad_low] [get mb4 pad_high]
foreach name {mb5 mb4} {
    dummy_to_strip $name 0 0
    dummy_to_strip $name 9 10
}
bus 32.7 -13.1 13.1
bus 37.465 -13.1 19.5

# Mb7 is two single fingers of 5 um in the strip between the n pair and the
# right side of the ring, with their gate contacts on one plate between them.
# The sources are tied sideways to the ring and the drains face the n pair.
# tsw comes down to the plate in metal3 from its bus above Mb5.
row mb7_low nfet_01v8 5 4 1 19.3 15.61 0
row mb7_high nfet_01v8 5 4 1 19.3 21.88 1
foreach {name y} {mb7_low 18.11 mb7_high 24.38} {
    strip $name 0 $y
    rect metal1 21.33 [expr {[get $name bottom] + 0.1}] 22.0 [expr {[get $name top] - 0.1}]
}
rect metal1 [expr {19.3 - 1.98}] [get mb7_low pad_low] [expr {19.3 + 1.98}] [get mb7_high pad_high]
via1 19.3 21.245

# ----------------------------------------------------------------------------
# PMOS: p pair with Msw, tail mirror Mb1 Mb2 Mb3 Mb6
# ----------------------------------------------------------------------------
# The two rows face each other across five gate buses (inp inn vsw inn inp),
# and each row reaches only its own half of them. The lower row carries
# drains dp1 tsw dp2 and the upper one dp2 tsw dp1, so each drain has one
# bus beside the gate buses.
set p_gates      {inp 63.535 inn 64.235 vsw 64.935}
set p_gates_flip {inp 66.335 inn 65.635 vsw 64.935}

row p_low pfet_01v8_lvt 13.75 0.5 50 0 48.9 0
units p_low $p_row $p_nets 50.275 $p_gates {dp1 53.025 tsw 55.775 dp2 58.525}
strip p_low 0 61.275
strip p_low 50 61.275
for {set j 1} {$j < 50} {incr j 2} {strip p_low $j 61.275}

row p_high pfet_01v8_lvt 13.75 0.5 50 0 67.22 1
units p_high [swap $p_row] $p_nets 68.595 $p_gates_flip {dp2 71.345 tsw 74.095 dp1 76.845}
strip p_high 0 79.595
strip p_high 50 79.595
for {set j 1} {$j < 50} {incr j 2} {strip p_high $j 79.595}

foreach name {p_low p_high} {
    dummy_to_strip $name 0 0
    dummy_to_strip $name 49 50
}
foreach y {50.275 53.025 55.775 58.525 61.275 68.595 71.345 74.095 76.845 79.595} {
    bus $y -20.0 20.0 1.0
}
foreach y {63.535 64.235 64.935 65.635 66.335} {bus $y -18.8 18.8}

# The tap between the p pair and the tail keeps every p diffusion within
# 15 um of an n tap (LU.3).
tap nsd nsc -21.1 81.35 21.1 81.85

# Tail mirror, sources to the taps, gates on one plate of ibt. Mb6 is the
# middle unit of the lower row, which is one unit longer than the upper row.
# The plate is stepped, because the upper row's dummy gates lie above the
# outermost active fingers of the lower row.
row tail_low pfet_01v8_lvt 1 2 16 0 84.25 0
units tail_low $tail_low_row $mirror {81.6 ring} {} {ibt 82.35 ips 82.35 tp 83.05 vsw 83.75}
row tail_high pfet_01v8_lvt 1 2 14 0 86.55 1
units tail_high [string reverse $tail_row] $mirror {90.35 ring} {} {ibt 88.05 tp 88.75 vsw 89.45}

foreach name {tail_low tail_high} {
    set nf [get $name nf]
    dummy_to_strip $name 0 0
    dummy_to_strip $name [expr {$nf - 1}] $nf
}
rect metal1 [expr {[gate_x tail_low 1] - 0.98}] [get tail_low pad_low] [expr {[gate_x tail_low 14] + 0.98}] [get tail_low pad_high]
rect metal1 [expr {[gate_x tail_high 1] - 0.98}] [get tail_low pad_low] [expr {[gate_x tail_high 12] + 0.98}] [get tail_high pad_high]
bus 82.35 -9.32 -5.7
bus 82.35 -0.16 17.34
bus 83.05 -13.9 13.9
bus 83.75 -2.6 9.32
bus 88.05 -6.2 7.1
bus 88.75 -11.7 11.7
bus 89.45 -7.1 2.6

# ----------------------------------------------------------------------------
# Vertical wiring in metal3
# ----------------------------------------------------------------------------
# tp
foreach x {-0.395 0.395} {
    spine $x 50.075 88.95
    foreach y {50.275 61.275 68.595 79.595 83.05 88.75} {via2 $x $y}
}
# tsw, with a branch down to Mb7
foreach x {-1.185 1.185} {
    spine $x 37.265 74.295
    foreach y {37.465 55.775 74.095} {via2 $x $y}
}
spine 19.3 21.045 37.665
foreach y {21.245 37.465} {via2 19.3 $y}
# vsw, down to its diode on the right only
foreach x {-2.37 2.37} {
    spine $x 64.735 89.65
    foreach y {64.935 83.75 89.45} {via2 $x $y}
}
spine 2.37 23.18 64.735
via2 2.37 23.38

# inp and inn
spine -3.95 0 66.535
foreach y {8.94 11.04 63.535 66.335} {via2 -3.95 $y}
spine 3.95 0 66.535
foreach y {9.64 10.34 64.235 65.635} {via2 3.95 $y}

# dp1 and dp2
spine -5.135 0 77.045
foreach y {53.025 76.845} {via2 -5.135 $y}
spine 5.135 0 77.045
foreach y {58.525 71.345} {via2 5.135 $y}

# dn1 and dn2
spine -6.265 0 13.28
foreach y {2.3 13.08} {via2 -6.265 $y}
spine 6.265 0 17.88
foreach y {6.9 17.68} {via2 6.265 $y}

# tn
spine -2.765 4.4 32.9
foreach y {4.6 15.38 32.7} {via2 -2.765 $y}

# ips, from Mb7 up to Mb6
spine 17.155 0 82.55
foreach y {18.11 24.38 82.35} {via2 17.155 $y}

# ibt, with the gate plate of the tail
spine -6.0 82.15 90.8
foreach y {82.35 88.05} {via2 -6.0 $y}
via1 -5.5 85.9
rect metal2 -6.185 85.74 -5.34 86.06
via2 -6.0 85.9

# ----------------------------------------------------------------------------
# Ports, in the order of the subcircuit
# ----------------------------------------------------------------------------
set index 1
foreach {name layer x y} {
    vdd metal1  0      90.12
    vss metal1  0      0.04
    inp metal3  -3.95  0.3
    inn metal3  3.95   0.3
    ibt metal3  -6.0   90.6
    dp1 metal3  -5.135 0.3
    dp2 metal3  5.135  0.3
    dn1 metal3  -6.265 0.3
    dn2 metal3  6.265  0.3
    ips metal3  17.155 0.3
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
