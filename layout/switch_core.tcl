# mode-ladder switch core, drawn for Magic in batch (make layout)

# switch arrays: 5 um units in rows, drains on pa; rows fed from both ends
set arrays {
    p18 {kind pfet rows 5 rail v18 gate g18 well vdrv}
    p14 {kind pfet rows 7 rail v14 gate g14 well vdrv}
    p10 {kind pfet rows 2 rail v10 gate g10p well vdrv}
    n10 {kind nlvt rows 16 rail v10 gate g10n well vss}
    n06 {kind nfet rows 1 rail v06 gate g06 well vss}
}
set power_gap 2.6
set bar_inset 0.4

# Arrays, tails and banks take their sizes from the core schematic, so a resized array,
# tail or bank unit is drawn as simulated. Levels are named by their array.
set levels {18 p18 14 p14 10p p10 10n n10 06 n06}
set tails {}
set banks {}
set f [open cells/switch_core.spice]
while {[gets $f line] >= 0} {
    set words [regexp -all -inline {\S+} $line]
    set inst [lindex $words 0]
    if {[regexp {^xt(\S+)$} $inst -> key] && [dict exists $levels $key]} {
        lassign $words - in trim gate rel
        set spec [dict create type [string index [lindex $words 7] end] in $in trim $trim gate $gate rel $rel]
        foreach p [lrange $words 8 end] { lassign [split $p =] k v; dict set spec $k $v }
        dict set tails [dict get $levels $key] $spec
    } elseif {[regexp {^xb(\S+)$} $inst -> key] && [dict exists $levels $key]} {
        set spec {}
        foreach p [lrange $words 13 end] { lassign [split $p =] k v; dict set spec $k $v }
        dict set banks [dict get $levels $key] $spec
    }
}
close $f
if {[dict size $tails] != 5 || [dict size $banks] != 5} { error "core schematic: [dict size $tails] tails, [dict size $banks] banks" }

# unit counts and lengths of the arrays
set models {pfet sky130_fd_pr__pfet_01v8 nfet sky130_fd_pr__nfet_01v8 nlvt sky130_fd_pr__nfet_01v8_lvt}
set f [open cells/switch_arrays.spice]
while {[gets $f line] >= 0} {
    if {![regexp {^x(\S+)\s+pa\s+\S+\s+\S+\s+\S+\s+(\S+)\s+(.*)$} $line -> name model params] || ![dict exists $arrays $name]} continue
    set spec {}
    foreach p [regexp -all -inline {\S+} $params] { lassign [split $p =] k v; dict set spec $k $v }
    if {$model ne [dict get $models [dict get $arrays $name kind]] || [dict get $spec w] != 5 || [dict get $spec mult] != [dict get $spec m]} {
        error "switch array $name: $model w=[dict get $spec w] m=[dict get $spec m] mult=[dict get $spec mult] is not a row of 5 um units"
    }
    dict set arrays $name units [dict get $spec m]
    dict set arrays $name l [dict get $spec l]
}
close $f
dict for {name a} $arrays {
    if {![dict exists $a units]} { error "switch array $name is not in the arrays schematic" }
}

# off-sense guard: sense inverters, NAND pull-ups and pull-downs, release drivers
set release_p {}
set f [open cells/driver_tail.spice]
while {[gets $f line] >= 0} {
    if {[regexp {^xb\d+\s+(rel\S+)\s.*guard_rise\s+p=(\d+)} $line -> rel p]} { dict set release_p $rel $p }
    if {[regexp {^xs10\s.*guard_rise\s+p=(\d+)} $line -> p]} { set sense_p $p }
    if {[regexp {^xa(\d+)\s+n\d+\s+(.*\S)\s+vdrv\s+vss\s+guard_nand\d} $line -> level inputs]} { dict set nand_inputs $level $inputs }
    regexp {^\.subckt (guard_nand\d)} $line -> nand
    if {[regexp {^xna y a s1 vss sky130_fd_pr__nfet_01v8 w=(\S+) l=0.15 m=(\d+)} $line -> w n]} { dict set nand_size $nand [list $w $n] }
}
close $f
if {[dict size $release_p] != 4 || ![info exists sense_p] || ![info exists nand_size] || [dict size $nand_size] != 2 || ![info exists nand_inputs] || [dict size $nand_inputs] != 4} { error "guard schematic: release drivers, sense inverter, NAND stacks or NAND inputs not found" }

# one block per device: name kind w l fingers gate a b
set guard_p [list s10_p pfet 4 0.18 $sense_p f10n o10 vdrv s06_p pfet 4 0.18 $sense_p f06 o06 vdrv]
set guard_n [list s10_n nfet 2 0.15 1 f10n o10 vss s06_n nfet 2 0.15 1 f06 o06 vss]
dict for {level inputs} $nand_inputs {
    lassign [dict get $nand_size guard_nand[llength $inputs]] nand_w nand_n
    set node n$level
    set k 0
    foreach input $inputs {
        lappend guard_p a${level}_p$k pfet 2 0.18 1 $input n$level vdrv
        set next [expr {$k == [llength $inputs] - 1 ? "vss" : "a${level}_s$k"}]
        lappend guard_n a${level}_n$k nfet $nand_w 0.15 $nand_n $input $node $next
        set node $next
        incr k
    }
}
foreach k {3 2 1 0} {
    lappend guard_p i${k}_p pfet 1 0.18 1 b$k b${k}_b vdrv
    lappend guard_n i${k}_n nfet 0.5 0.15 1 b$k b${k}_b vss
}
dict for {rel p} $release_p {
    set level [string range $rel 3 end]
    lappend guard_p b${level}_p pfet 4 0.18 $p n$level $rel vdrv
    lappend guard_n b${level}_n nfet 2 0.15 1 n$level $rel vss
}

# Nets on the vertical lane, left to right, with their widths. The trim code lines and the
# rails stand between the fronts and the releases, because those switch together.
set lane {vdrv 2.0 rel06 0.6 vss 2.0 o10 0.6 o06 0.6 n18 0.6 n14 0.6 n10 0.6 n06 0.6
    b0_b 0.6 f18 0.6 b1_b 0.6 f14 0.6 b2_b 0.6 f10p 0.6 b3_b 0.6 f10n 0.6 b0 0.6 f06 0.6
    b1 0.6 rel18 0.6 b2 0.6 rel14 0.6 b3 0.6 rel10 0.6}

# Lane lines stand 1.4 um apart and every narrow channel track keeps a free track above
# it. At the 0.6 um and 0.4 um minimum spaces the fronts, the guard nets and the releases
# each carried 60 to 90 fF of coupling, much of it to the nets that switch with them.
set lane_space 1.4
set track_slot 2

# channel tracks: wide nets and the ones that reach the array edge come first
set wide {vdrv 3 vss 3 g18 3 g14 3 g10p 2 g10n 4 g06 2}
set sections {n06 p10 n10 p14 p18}
set guard_section n10
set channel_height {n06 28 p10 26 n10 26 p14 26 p18 26}
set guard_channel {20 20 26 30}
set max_fingers 30
set strap_pitch 4.0

set top switch_core
set pitch 0.48

# ---------------------------------------------------------------- helpers

proc um {v} { return [format %.3fum [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc label_at {net layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $net c $layer
}

# one generated device cell per kind, size and finger count
# With a cover under 100 the generator puts first metal on the lower part of every even
# (drain) column and the upper part of every odd one, where each meets its bar, so the two
# nets of a device face each other on local interconnect only.
set cover 100

proc devcell {kind w l nf} {
    global made top cover
    set part [expr {$w < 1.4 ? 100 : $cover}]
    set name [string map {. p} "${kind}_w${w}_l${l}_f${nf}_c$part"]
    if {![info exists made($name)]} {
        load $name -silent
        box values 0 0 0 0
        set gen [dict get {pfet sky130_fd_pr__pfet_01v8 nfet sky130_fd_pr__nfet_01v8
            nlvt sky130_fd_pr__nfet_01v8_lvt phvt sky130_fd_pr__pfet_01v8_hvt} $kind]
        sky130::${gen}_draw [dict merge [sky130::${gen}_defaults] [list w $w l $l nf $nf guard 0 \
            viadrn [expr {$part < 100 ? "+$part" : 100}] viasrc [expr {$part < 100 ? "-$part" : 100}]]]
        set made($name) 1
        load $top
    }
    return $name
}

proc mimcell {side} {
    global made top
    set name [string map {. p} "mim_$side"]
    if {![info exists made($name)]} {
        load $name -silent
        box values 0 0 0 0
        sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
            [list w $side l $side]]
        set made($name) 1
        load $top
    }
    return $name
}

proc place {name x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $name child 0 0
}

# Rows of one multi-finger device. Even diffusion columns are net a (lower m2 bar), odd
# ones net b (upper bar). Gate strips meet a spine on the left, taps a spine left of it.
# In power mode the bars are doubled on m3 and m4, the gate strips meet a second spine on
# the right, and the taps stay on local interconnect; otherwise m3 straps join the rows.
proc block {kind w l nf rows x0 y0 mode} {
    global pitch power_gap strap_pitch bar_inset
    set narrow [expr {$w < 1.4}]
    set h [expr {$w + ($mode eq "power" ? $power_gap : ($narrow ? 2.9 : 2.1))}]
    set dw [expr {$nf * $pitch + 0.29}]
    set x1 [expr {$x0 + $dw}]
    set y1 [expr {$y0 + $rows * $h}]
    set pairs [expr {max(1, int(($dw + 0.2) / $strap_pitch))}]
    set xr [expr {$mode eq "power" ? $x1 : max($x1, $x0 + ($pairs == 1 ? 2.9 : $strap_pitch * $pairs))}]
    set inset [expr {$mode eq "power" ? $bar_inset : 0.12}]
    set cell [devcell $kind $w $l $nf]
    set centres {}
    for {set r 0} {$r < $rows} {incr r} {
        set yc [expr {$y0 + ($r + 0.5) * $h}]
        lappend centres $yc
        place $cell [expr {$x0 + $dw / 2.0}] $yc
        set top [expr {$yc + $w / 2.0}]
        set bot [expr {$yc - $w / 2.0}]

        # gate strips over the alternating poly contacts, on m1 alone, because a second layer
        # next to the bars adds more Miller charge than it saves in delay
        set gx1 [expr {$mode eq "power" ? $x1 + 0.9 : $x1 - 0.2}]
        foreach {g1 g2} [list [expr {$top + 0.16}] [expr {$top + 0.66}] [expr {$bot - 0.66}] [expr {$bot - 0.16}]] {
            rect m1 [expr {$x0 - 0.9}] $g1 $gx1 $g2
        }

        # A narrow device has no room for bars inside its diffusion: its bars run outside
        # the gate strips and every column reaches its own bar on metal2.
        if {$narrow} {
            set lo [list [expr {$bot - 1.3}] [expr {$bot - 0.9}]]
            set hi [list [expr {$top + 0.9}] [expr {$top + 1.3}]]
            rect m2 $x0 {*}[lindex $lo 0] $xr {*}[lindex $lo 1]
            rect m2 $x0 {*}[lindex $hi 0] $xr {*}[lindex $hi 1]
            for {set k 0} {$k <= $nf} {incr k} {
                set cx [expr {$x0 + 0.145 + $k * $pitch}]
                rect m1 [expr {$cx - 0.13}] [expr {$yc - 0.2}] [expr {$cx + 0.13}] [expr {$yc + 0.2}]
                rect via1 [expr {$cx - 0.13}] [expr {$yc - 0.13}] [expr {$cx + 0.13}] [expr {$yc + 0.13}]
                if {$k % 2} {
                    rect m2 [expr {$cx - 0.16}] [expr {$yc - 0.16}] [expr {$cx + 0.16}] [lindex $hi 1]
                } else {
                    rect m2 [expr {$cx - 0.16}] [lindex $lo 0] [expr {$cx + 0.16}] [expr {$yc + 0.16}]
                }
            }
            for {set i 0} {$i < $pairs} {incr i} {
                set xa [expr {$x0 + 0.2 + $strap_pitch * $i}]
                set xb [expr {$xa + $strap_pitch / 2.0}]
                rect via2 [expr {$xa + 0.05}] [expr {[lindex $lo 0] + 0.05}] [expr {$xa + 0.55}] [expr {[lindex $lo 1] - 0.05}]
                rect via2 [expr {$xb + 0.05}] [expr {[lindex $hi 0] + 0.05}] [expr {$xb + 0.55}] [expr {[lindex $hi 1] - 0.05}]
            }
            continue
        }

        # source and drain bars, kept clear of the gate strips by the wide-metal space
        set btop [expr {$top - $inset}]
        set bbot [expr {$bot + $inset}]
        rect m2 $x0 [expr {$yc + 0.2}] $xr $btop
        rect m2 $x0 $bbot $xr [expr {$yc - 0.2}]
        for {set k 0} {$k <= $nf} {incr k} {
            set cx [expr {$x0 + 0.145 + $k * $pitch}]
            if {$k % 2} {
                set v1 [expr {$yc + 0.26}]; set v2 [expr {$btop - 0.06}]
            } else {
                set v1 [expr {$bbot + 0.06}]; set v2 [expr {$yc - 0.26}]
            }
            rect m1 [expr {$cx - 0.13}] [expr {$v1 - 0.03}] [expr {$cx + 0.13}] [expr {$v2 + 0.03}]
            rect via1 [expr {$cx - 0.13}] $v1 [expr {$cx + 0.13}] $v2
        }
        if {$mode eq "power"} {
            set b0 [expr {$x0 + 0.3}]
            rect m3 $b0 [expr {$yc + 0.2}] $x1 $btop
            rect m3 $b0 $bbot $x1 [expr {$yc - 0.2}]
            rect via2 [expr {$b0 + 0.05}] [expr {$yc + 0.25}] [expr {$x1 - 0.05}] [expr {$btop - 0.05}]
            rect via2 [expr {$b0 + 0.05}] [expr {$bbot + 0.05}] [expr {$x1 - 0.05}] [expr {$yc - 0.25}]
            rect m4 $b0 [expr {$yc + 0.2}] $x1 $btop
            rect m4 $b0 $bbot $x1 [expr {$yc - 0.2}]
            rect via3 [expr {$b0 + 0.06}] [expr {$yc + 0.26}] [expr {$x1 - 0.06}] [expr {$btop - 0.06}]
            rect via3 [expr {$b0 + 0.06}] [expr {$bbot + 0.06}] [expr {$x1 - 0.06}] [expr {$yc - 0.26}]
        } else {
            for {set i 0} {$i < $pairs} {incr i} {
                set xa [expr {$x0 + 0.2 + $strap_pitch * $i}]
                set xb [expr {$xa + $strap_pitch / 2.0}]
                rect via2 [expr {$xa + 0.05}] [expr {$bbot + 0.05}] [expr {$xa + 0.55}] [expr {$yc - 0.25}]
                rect via2 [expr {$xb + 0.05}] [expr {$yc + 0.25}] [expr {$xb + 0.55}] [expr {$btop - 0.05}]
            }
        }
    }

    # taps on every row boundary, reached through local interconnect under the gate spine
    if {$kind in {pfet phvt}} {
        set diff nsd; set cont nsc
        rect nwell [expr {$x0 - 2.2}] [expr {$y0 - 0.8}] [expr {$xr + 2.2}] [expr {$y1 + 0.8}]
    } else {
        set diff psd; set cont psc
    }
    for {set r 0} {$r <= $rows} {incr r} {
        set yb [expr {$y0 + $r * $h}]
        rect $diff $x0 [expr {$yb - 0.25}] $x1 [expr {$yb + 0.25}]
        rect li [expr {$x0 - 1.85}] [expr {$yb - 0.165}] $x1 [expr {$yb + 0.165}]
        rect $cont [expr {$x0 + 0.1}] [expr {$yb - 0.085}] [expr {$x1 - 0.1}] [expr {$yb + 0.085}]
        if {$mode ne "power"} {
            rect m1 $x0 [expr {$yb - 0.2}] $x1 [expr {$yb + 0.2}]
            rect mcon [expr {$x0 + 0.2}] [expr {$yb - 0.085}] [expr {$x1 - 0.2}] [expr {$yb + 0.085}]
        }
        rect mcon [expr {$x0 - 1.75}] [expr {$yb - 0.085}] [expr {$x0 - 1.35}] [expr {$yb + 0.085}]
    }
    set ty0 [expr {$y0 - 0.2}]
    set ty1 [expr {$y1 + 0.2}]
    rect m1 [expr {$x0 - 1.85}] $ty0 [expr {$x0 - 1.25}] $ty1
    rect m2 [expr {$x0 - 1.85}] $ty0 [expr {$x0 - 1.25}] $ty1
    rect via1 [expr {$x0 - 1.8}] [expr {$ty0 + 0.05}] [expr {$x0 - 1.3}] [expr {$ty1 - 0.05}]

    # gate spine
    set gy0 [expr {[lindex $centres 0] - $w / 2.0 - 0.66}]
    set gy1 [expr {[lindex $centres end] + $w / 2.0 + 0.66}]
    rect m1 [expr {$x0 - 0.9}] $gy0 [expr {$x0 - 0.3}] $gy1
    rect m2 [expr {$x0 - 0.9}] $gy0 [expr {$x0 - 0.3}] $gy1
    rect via1 [expr {$x0 - 0.85}] [expr {$gy0 + 0.05}] [expr {$x0 - 0.35}] [expr {$gy1 - 0.05}]
    if {$mode eq "power"} {
        rect m1 [expr {$x1 + 0.3}] $gy0 [expr {$x1 + 0.9}] $gy1
        rect m2 [expr {$x1 + 0.3}] $gy0 [expr {$x1 + 0.9}] $gy1
        rect via1 [expr {$x1 + 0.35}] [expr {$gy0 + 0.05}] [expr {$x1 + 0.85}] [expr {$gy1 - 0.05}]
        rect via2 [expr {$x1 + 0.35}] [expr {$gy0 + 0.12}] [expr {$x1 + 0.85}] [expr {$gy1 - 0.12}]
    }

    # m3 over both spines
    rect via2 [expr {$x0 - 1.8}] [expr {$ty0 + 0.12}] [expr {$x0 - 1.3}] [expr {$ty1 - 0.12}]
    rect via2 [expr {$x0 - 0.85}] [expr {$gy0 + 0.12}] [expr {$x0 - 0.35}] [expr {$gy1 - 0.12}]
    set a {}; set b {}
    if {$mode ne "power"} {
        for {set i 0} {$i < $pairs} {incr i} {
            set xa [expr {$x0 + 0.2 + $strap_pitch * $i}]
            set xb [expr {$xa + $strap_pitch / 2.0}]
            lappend a [list $xa [expr {$xa + 0.6}]]
            lappend b [list $xb [expr {$xb + 0.6}]]
        }
    }
    return [dict create x0 $x0 x1 $x1 xr $xr y0 $y0 y1 $y1 ty0 $ty0 ty1 $ty1 gy0 $gy0 gy1 $gy1 \
        tap [list [expr {$x0 - 1.85}] [expr {$x0 - 1.25}]] \
        gate [list [expr {$x0 - 0.9}] [expr {$x0 - 0.3}]] gate_right [list [expr {$x1 + 0.3}] [expr {$x1 + 0.9}]] \
        a $a b $b rowy $centres]
}

# widths a block needs left and right of its diffusion
proc block_extent {kind nf} {
    global pitch strap_pitch
    set dw [expr {$nf * $pitch + 0.29}]
    set pairs [expr {max(1, int(($dw + 0.2) / $strap_pitch))}]
    set right [expr {max($dw, $pairs == 1 ? 2.9 : $strap_pitch * $pairs)}]
    if {$kind in {pfet phvt}} { return [list 2.2 [expr {$right + 1.6}]] }
    return [list 1.9 $right]
}

# fewest equal rows that keep a row within max_fingers
proc split_rows {nf} {
    global max_fingers
    for {set r 1} {$r <= $nf} {incr r} {
        if {$nf % $r == 0 && $nf / $r <= $max_fingers} { return $r }
    }
    return $nf
}

# ---------------------------------------------------------------- band and channel

# Place a band of blocks left to right from x; each block's gate, a, b and tap straps
# go down into the channel below as stubs. Returns the right edge.
proc band {specs x ybase} {
    global stubs
    set previous ""
    foreach spec $specs {
        lassign $spec kind w l nf gate a b well
        set rows [split_rows $nf]
        set per [expr {$nf / $rows}]
        lassign [block_extent $kind $per] left right
        set gap [expr {$previous eq "" ? 0.5 : ($previous eq $kind ? 0.6 : 3.0)}]
        set x0 [expr {$x + $gap + $left}]
        set d [block $kind $w $l $per $rows $x0 $ybase signal]
        set top [expr {[dict get $d y1] + 0.2}]
        lappend stubs [list $gate {*}[dict get $d gate] $top]
        lappend stubs [list $well {*}[dict get $d tap] $top]
        foreach s [dict get $d a] { lappend stubs [list $a {*}$s $top] }
        foreach s [dict get $d b] { lappend stubs [list $b {*}$s $top] }
        set x [expr {$x0 + $right}]
        set previous $kind
    }
    return $x
}

# Assign each net of the channel a track from the bottom up and draw tracks, stubs and
# vias. Lines are vertical m3 that run through the channel (lane, array edge).
proc channel {cy0 cy1 local} {
    global stubs lane_lines wide line_y track_slot
    set lines [concat $lane_lines $local]
    set nets {}
    foreach s $stubs { set n [lindex $s 0]; if {[lsearch $nets $n] < 0} { lappend nets $n } }
    set order {}
    foreach n [dict keys $wide] { if {[lsearch $nets $n] >= 0} { lappend order $n } }
    foreach n $nets { if {[lsearch $order $n] < 0} { lappend order $n } }
    set used {}
    foreach n $order {
        set span {}
        foreach s $stubs { if {[lindex $s 0] eq $n} { lappend span [lindex $s 1] [lindex $s 2] } }
        foreach l $lines { if {[lindex $l 0] eq $n} { lappend span [lindex $l 1] [lindex $l 2] } }
        set xa [tcl::mathfunc::min {*}$span]
        set xb [tcl::mathfunc::max {*}$span]
        set size [expr {[dict exists $wide $n] ? [dict get $wide $n] : $track_slot}]
        for {set t 0} {1} {incr t} {
            set free 1
            foreach u $used {
                lassign $u ut usize ua ub
                if {$t < $ut + $usize && $ut < $t + $size && $xa < $ub + 1.0 && $ua < $xb + 1.0} { set free 0 }
            }
            if {$free} break
        }
        lappend used [list $t $size $xa $xb]
        set ty [expr {$cy0 + 0.5 + $t * 1.0}]
        set ty2 [expr {$ty + ([dict exists $wide $n] ? $size - 0.4 : 0.6)}]
        if {$ty2 > $cy1 - 0.5} { error "channel at $cy0 is full at net $n" }
        rect m4 $xa $ty $xb $ty2
        foreach s $stubs {
            lassign $s sn s1 s2 stop
            if {$sn ne $n} continue
            rect m3 $s1 $ty $s2 $stop
            rect via3 [expr {$s1 + 0.1}] [expr {$ty + 0.1}] [expr {$s2 - 0.1}] [expr {$ty2 - 0.1}]
        }
        foreach l $lines {
            lassign $l ln l1 l2 key
            if {$ln ne $n} continue
            rect via3 [expr {$l1 + 0.1}] [expr {$ty + 0.1}] [expr {$l2 - 0.1}] [expr {$ty2 - 0.1}]
            lappend line_y($key) $ty $ty2
        }
        dict set ::tracks $n [list $xa $ty $xb $ty2]
        set top_track [expr {max([info exists top_track] ? $top_track : 0, $ty2 - $cy0)}]
    }
    puts "channel at $cy0: [format %.1f $top_track] of [format %.1f [expr {$cy1 - $cy0}]] um"
    set stubs {}
}

# widths of a band before it is drawn
proc band_width {specs} {
    set x 0.0
    set previous ""
    foreach spec $specs {
        lassign $spec kind w l nf
        lassign [block_extent $kind [expr {$nf / [split_rows $nf]}]] left right
        set x [expr {$x + ($previous eq "" ? 0.5 : ($previous eq $kind ? 0.6 : 3.0)) + $left + $right}]
        set previous $kind
    }
    return $x
}

# whole units of a width, or a script error
proc units {width size} {
    set n [expr {round($width / double($size))}]
    if {abs($n * $size - $width) > 1e-6} { error "$width um is not a whole number of $size um units" }
    return $n
}

proc tail_specs {name} {
    global tails
    dict with tails $name {}
    set mid ${name}_mid
    set pp [list pfet [expr {[info exists wpp] ? $wpp : 4}] 0.18 $pm $in $trim vdrv vdrv]
    if {$type eq "p"} {
        return [list [list pfet 0.42 0.18 1 $rel $gate vdrv vdrv] $pp \
            [list phvt 5 0.18 [units $wlp 5] $trim $gate vdrv vdrv] \
            [list nfet 4 0.15 $nm $in $trim vss vss] \
            [list nfet 5 0.15 [units $wln 5] $trim $gate $mid vss] \
            [list nfet 5 0.15 [units $wlg 5] $rel $mid vss vss] \
            [list nfet 0.42 0.15 1 $in $mid vss vss]]
    }
    set off ${name}_off
    return [list [list pfet 0.42 0.18 1 $in $off vdrv vdrv] [list pfet 0.42 0.18 1 $rel $trim vdrv vdrv] $pp \
        [list pfet 5 0.18 [units $wlp 5] $trim $gate vdrv vdrv] \
        [list nfet 0.42 0.15 1 $in $off vss vss] \
        [list nfet 0.42 0.15 1 $off $mid vss vss] \
        [list nfet 4 0.15 $nm $in $trim $mid vss] \
        [list nfet 4 0.15 [units $wlg 4] $rel $mid vss vss] \
        [list nfet 5 0.15 [units $wln 5] $trim $gate vss vss]]
}

# Transmission gates of a bank, the node on the odd columns. Each bit's units share one
# multi-finger device of each kind.
proc bank_switches {name} {
    global banks
    set trim [dict get $::tails $name trim]
    set specs {}
    foreach kind {nfet pfet} {
        foreach k {0 1 2 3} {
            if {$kind eq "nfet"} {
                lappend specs [list nfet [dict get $banks $name wn] 0.15 [expr {1 << $k}] b$k ${name}_x$k $trim vss]
            } else {
                lappend specs [list pfet [dict get $banks $name wp] 0.18 [expr {1 << $k}] b${k}_b ${name}_x$k $trim vdrv]
            }
        }
    }
    return $specs
}

# unit order of a bank, top row first; d is a dummy
set bank_rows {{d 3 2 3 2 3 d} {d 1 3 0 3 1 d} {d 3 2 3 2 3 d}}

# Common-centroid grid of MIM units on one metal3 sheet (vss) for every row, so the units
# stand at the 1.2 um bottom-plate space. Each top plate drops on metal4 to its bit line
# (metal2) in the gap under its row; the lines sit 1.34 um from every MIM, which Magic
# asks of metal3 that is not a plate, because the vias land on a metal3 pad.
proc bank_lines {row} {
    set nets {}
    foreach u $row { if {$u ne "d" && [lsearch $nets $u] < 0} { lappend nets $u } }
    return $nets
}

# rows from the top: capacitor top, capacitor bottom and lowest line of each
proc bank_rows_y {side top} {
    global bank_rows
    set y $top
    set out {}
    foreach row $bank_rows {
        set ct [expr {$y - ($out eq "" ? 0.5 : 1.34)}]
        set cb [expr {$ct - $side}]
        set y [expr {$cb - 1.34 - 0.8 * [llength [bank_lines $row]] + 0.3}]
        lappend out [list $ct $cb $y]
    }
    return $out
}

proc bank_height {side} {
    return [expr {-[lindex [bank_rows_y $side 0.0] end 2] + 0.5}]
}

proc bank {name x ybase} {
    global banks bank_rows stubs
    set side [dict get $banks $name side]
    set px [expr {$side + 1.2}]
    set vx [expr {$x + 7 * $px + 1.8}]
    set verts [list vss ${name}_x3 ${name}_x2 ${name}_x1 ${name}_x0]
    set ends {}

    set top [expr {$ybase + [bank_height $side]}]
    foreach row $bank_rows rowy [bank_rows_y $side $top] {
        lassign $rowy ct cb
        set nets [bank_lines $row]
        rect m3 $x [expr {$cb - 0.2}] [expr {$vx + 0.6}] [expr {$ct + 0.2}]

        foreach u $nets {
            set j [lsearch $nets $u]
            set ly1 [expr {$cb - 1.34 - $j * 0.8}]
            set ly0 [expr {$ly1 - 0.5}]
            set ly($u) $ly0
            set lx [expr {$vx + [lsearch $verts ${name}_x$u] * 1.0}]
            set first [lsearch $row $u]
            rect m2 [expr {$x + 1.2 + $first * $px + $side / 2.0 - 0.3}] $ly0 [expr {$lx + 0.6}] $ly1
            rect m3 $lx $ly0 [expr {$lx + 0.6}] $ly1
            rect via2 [expr {$lx + 0.05}] [expr {$ly0 + 0.05}] [expr {$lx + 0.55}] [expr {$ly1 - 0.05}]
            dict lappend ends ${name}_x$u $ly1
        }

        for {set c 0} {$c < 7} {incr c} {
            set u [lindex $row $c]
            set cx0 [expr {$x + 1.2 + $c * $px}]
            set cx1 [expr {$cx0 + $side}]
            rect mimcap $cx0 $cb $cx1 $ct
            rect mimcc [expr {$cx0 + 0.2}] [expr {$cb + 0.2}] [expr {$cx1 - 0.2}] [expr {$ct - 0.2}]
            rect m4 [expr {$cx0 + 0.195}] [expr {$cb + 0.195}] [expr {$cx1 - 0.195}] [expr {$ct - 0.195}]
            if {$u eq "d"} {
                # dummies: top plate tied to the sheet beside the unit
                if {$c == 0} {
                    rect m4 [expr {$x + 0.2}] [expr {$cb + 0.195}] [expr {$cx0 + 0.5}] [expr {$ct - 0.195}]
                    rect via3 [expr {$x + 0.3}] [expr {$cb + 0.3}] [expr {$x + 0.8}] [expr {$ct - 0.3}]
                } else {
                    rect m4 [expr {$cx1 - 0.5}] [expr {$cb + 0.195}] [expr {$vx + 0.5}] [expr {$ct - 0.195}]
                    rect via3 [expr {$vx - 0.4}] [expr {$cb + 0.3}] [expr {$vx + 0.1}] [expr {$ct - 0.3}]
                }
                continue
            }
            set xc [expr {($cx0 + $cx1) / 2.0}]
            rect m4 [expr {$xc - 0.3}] $ly($u) [expr {$xc + 0.3}] [expr {$cb + 0.5}]
            rect m3 [expr {$xc - 0.3}] $ly($u) [expr {$xc + 0.3}] [expr {$ly($u) + 0.5}]
            rect via3 [expr {$xc - 0.25}] [expr {$ly($u) + 0.05}] [expr {$xc + 0.25}] [expr {$ly($u) + 0.45}]
            rect via2 [expr {$xc - 0.25}] [expr {$ly($u) + 0.05}] [expr {$xc + 0.25}] [expr {$ly($u) + 0.45}]
        }
    }

    # sheet rows joined on the vss line; every line drops to the channel
    lappend stubs [list vss $vx [expr {$vx + 0.6}] [expr {$top - 0.3}]]
    foreach n [lrange $verts 1 end] {
        set lx [expr {$vx + [lsearch $verts $n] * 1.0}]
        lappend stubs [list $n $lx [expr {$lx + 0.6}] [tcl::mathfunc::max {*}[dict get $ends $n]]]
    }
    set ::cover 45
    set right [band [bank_switches $name] [expr {$vx + 5.0}] $ybase]
    set ::cover 100
    return [list $right $top]
}

proc bank_width {name} {
    global banks
    set px [expr {[dict get $banks $name side] + 1.2}]
    return [expr {7 * $px + 6.8 + [band_width [bank_switches $name]]}]
}

# ---------------------------------------------------------------- floorplan

load $top -silent
set stubs {}
set lane_lines {}
set straps {}
set tracks {}
set pins {}

# Guard bands in the bank column over the n10 bank, where the n10 array leaves room. Each
# level's NAND and release driver share one band, so the NAND output and its inner stack
# nodes stay in that band's channel and never reach the lane.
proc guard_group {name} {
    if {[regexp {^[ab](\d+)_} $name -> level]} { return $level }
    return [string index $name 0]
}
set guard_order {}
foreach level {18 14 10 06} { lappend guard_order $level }
lappend guard_order s i
set guard_groups {}
foreach key $guard_order {
    set specs {}
    foreach part {guard_p guard_n} {
        foreach {name kind w l nf gate a b} [set $part] {
            if {[guard_group $name] ne $key} continue
            lappend specs [list $kind $w $l $nf $gate $a $b [expr {$kind eq "pfet" ? "vdrv" : "vss"}]]
        }
    }
    lappend guard_groups $specs
}
proc guard_pack {width} {
    set bands {}
    set current {}
    foreach group $::guard_groups {
        if {$current ne "" && [band_width [concat $current $group]] > $width - 1.0} {
            lappend bands $current
            set current {}
        }
        set current [concat $current $group]
    }
    lappend bands $current
    return $bands
}

# columns: banks, lane, tails and guard, arrays
set bank_end 0.0
foreach name [dict keys $banks] { set bank_end [expr {max($bank_end, [bank_width $name])}] }

# Widen the bank column until the guard bands fit their channels, because the banks
# alone may leave it too narrow for them.
set guard_bands [guard_pack $bank_end]
while {[llength $guard_bands] > [llength $guard_channel]} {
    set bank_end [expr {$bank_end + 0.5}]
    set guard_bands [guard_pack $bank_end]
}
set x [expr {$bank_end + 2.0}]
foreach {net width} $lane {
    lappend lane_lines [list $net $x [expr {$x + $width}] lane_$net]
    set line_y(lane_$net) {}
    set x [expr {$x + $width + $lane_space}]
}
set tail_x [expr {$x + 1.0}]
set tail_end 0.0
foreach name [dict keys $tails] {
    set tail_end [expr {max($tail_end, [band_width [tail_specs $name]])}]
}
set array_x [expr {$tail_x + $tail_end + 4.0}]
set array_right 0.0
dict for {name a} $arrays {
    set nf [expr {[dict get $a units] / [dict get $a rows]}]
    set array_right [expr {max($array_right, $array_x + $nf * $pitch + 0.29 + 0.9)}]
}

# one section for each level, from the bottom: bank, tail, and the array at the right
# over the section's channel; the guard sits in the tail column of its own section
set y 0.0
foreach name $sections {
    set band_y [expr {$y + [dict get $channel_height $name] + 1.0}]
    lassign [bank $name 0.0 $band_y] bank_right bank_top
    band [tail_specs $name] $tail_x $band_y
    set band_top $bank_top
    foreach s $stubs { set band_top [expr {max($band_top, [lindex $s 3])}] }

    dict with arrays $name {}
    set nf [units $units $rows]
    set d [block $kind 5 $l $nf $rows $array_x $band_y power]
    set local [list [list $gate {*}[dict get $d gate] gate_$name] \
        [list $gate {*}[dict get $d gate_right] gate_right_$name] \
        [list $well {*}[dict get $d tap] tap_$name]]
    set edge(gate_$name) [dict get $d gate]
    set edge(gate_right_$name) [dict get $d gate_right]
    set edge(tap_$name) [dict get $d tap]
    set line_y(gate_$name) [list [dict get $d gy0] [dict get $d gy1]]
    set line_y(gate_right_$name) [list [dict get $d gy0] [dict get $d gy1]]
    set line_y(tap_$name) [list [dict get $d ty0] [dict get $d ty1]]

    # m5 straps, drains on the lower bars and the rail on the upper ones
    set x1 [dict get $d x1]
    for {set s [expr {$array_x + 0.5}]} {$s + 5.6 <= $x1} {set s [expr {$s + 7.2}]} {
        foreach {net xs upper} [list pa $s 0 $rail [expr {$s + 3.6}] 1] {
            foreach yc [dict get $d rowy] {
                if {$upper} {
                    set b0 [expr {$yc + 0.25}]; set b1 [expr {$yc + 2.45 - $bar_inset}]
                } else {
                    set b0 [expr {$yc - 2.45 + $bar_inset}]; set b1 [expr {$yc - 0.25}]
                }
                rect via4 [expr {$xs + 0.2}] [expr {$b0 + 0.05}] [expr {$xs + 1.8}] [expr {$b1 - 0.05}]
                dict lappend straps "$net $xs" $b0 $b1
            }
        }
    }

    # rail bar on the right edge, joined to the upper bars of every row
    set rows_y [dict get $d rowy]
    set r0 [expr {[lindex $rows_y 0] + 0.2}]
    set r1 [expr {[lindex $rows_y end] + 3.25}]
    set xe $array_right
    foreach yc $rows_y { rect m4 $x1 [expr {$yc + 0.2}] [expr {$xe + 1.8}] [expr {$yc + 3.25}] }
    rect m4 [expr {$xe + 1.6}] $r0 [expr {$xe + 5.0}] $r1
    rect via4 [expr {$xe + 1.8}] [expr {$r0 + 0.1}] [expr {$xe + 4.8}] [expr {$r1 - 0.1}]
    rect m5 [expr {$xe + 1.5}] [expr {$r0 - 0.1}] [expr {$xe + 5.1}] [expr {$r1 + 0.1}]
    dict lappend pins $rail [list [expr {$xe + 1.5}] $r0 [expr {$xe + 5.1}] $r1]
    set array_box($name) [list [dict get $d y0] [dict get $d y1]]

    channel $y [expr {$band_y - 1.0}] $local
    set y [expr {$band_top + 2.5}]

    if {$name eq $guard_section} {
        foreach specs $guard_bands height [lrange $guard_channel 0 [llength $guard_bands]-1] {
            set band_y [expr {$y + $height + 1.0}]
            band $specs 0.0 $band_y
            set band_top 0.0
            foreach s $stubs { set band_top [expr {max($band_top, [lindex $s 3])}] }
            channel $y [expr {$band_y - 1.0}] {}
            set y [expr {$band_top + 2.5}]
        }
    }
    set y [expr {max($y, [dict get $d y1] + 3.3)}]
}

# vertical lines of the lane and the array edges; pins run down to the bottom edge
foreach net {vdrv vss b3 b2 b1 b0 f18 f14 f10p f10n f06} { lappend line_y(lane_$net) 0.0 }
foreach l $lane_lines { lassign $l net x1 x2 key; set edge($key) [list $x1 $x2] }
foreach key [array names line_y] {
    if {[llength $line_y($key)] == 0} continue
    lassign $edge($key) x1 x2
    set ys $line_y($key)
    rect m3 $x1 [expr {[tcl::mathfunc::min {*}$ys] - 0.1}] $x2 [expr {[tcl::mathfunc::max {*}$ys] + 0.1}]
}

# m5 straps over the arrays; a rail shared by two arrays runs across the gap
dict for {key ys} $straps {
    lassign $key net xs
    set y0 [tcl::mathfunc::min {*}$ys]
    set y1 [tcl::mathfunc::max {*}$ys]
    rect m5 $xs [expr {$y0 - 0.2}] [expr {$xs + 2.0}] [expr {$y1 + 0.2}]
}

# PA bar between the p18 and p14 arrays, where the two largest currents meet
set right $array_right
set pa0 [expr {[lindex $array_box(p14) 1] + 1.8}]
set pa1 [expr {[lindex $array_box(p18) 0] + 0.2}]
rect m5 $array_x $pa0 [expr {$right + 5.1}] $pa1
dict lappend pins pa [list $array_x $pa0 [expr {$right + 5.1}] $pa1]

# pins and probed nets
dict for {net boxes} $pins { foreach b $boxes { label_at $net metal5 {*}$b } }
foreach net {vdrv vss b3 b2 b1 b0 f18 f14 f10p f10n f06} {
    lassign $edge(lane_$net) x1 x2
    label_at $net metal3 $x1 -0.1 $x2 1.0
}
foreach net {rel18 rel14 rel10 rel06 o10 o06 n18 n14 n10 n06} {
    lassign $edge(lane_$net) x1 x2
    set ys $line_y(lane_$net)
    label_at $net metal3 $x1 [tcl::mathfunc::min {*}$ys] $x2 [tcl::mathfunc::max {*}$ys]
}
foreach net {g18 g14 g10p g10n g06 tr18 tr14 tr10p tr10n tr06} {
    label_at $net metal4 {*}[dict get $tracks $net]
}

select top cell
puts "switch_core [box values] bank_end $bank_end tail_x $tail_x tail_end $tail_end array_x $array_x"
file mkdir build/gds
gds write build/gds/$top.gds
quit -noprompt
