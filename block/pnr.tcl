# Place and route the demonstrator block block/demo89.v with OpenROAD on the
# tall12 site, signals on Metal3..Metal5 (cells own Metal1/Metal2).
# usage: openroad -exit -no_init block/pnr.tcl
# env (all optional): BIRDIV_BUILD (default <repo>/build), BIRDIV_BLOCK_OUT
#   (default $BIRDIV_BUILD/block), PDK_ROOT (default /opt/pdk),
#   BIRDIV_THREADS (default 2), BIRDIV_UTIL (row utilisation, default 0.65).
# reads: the library LEFs BUILD/<cell>.lef, the typ Liberty and, once the
#   layout is written, the block's constraints block/demo89.sdc.
# writes: OUT/demo89.def, OUT/demo89.v (routed, with VDD/VSS), OUT/demo89.odb,
#   OUT/droute.drc (TritonRoute's own violations, empty when clean),
#   OUT/demo89.timing.rpt (OpenSTA against demo89.sdc, no wire RC).
# Floorplan: two rows, row 0 R0 and row 1 MX, so they share the VDD rail.
# A margin left and right of the rows holds the supply: the Metal1 rails run
# on into it (special wires), a vertical Metal2 strap with Via1 landings joins
# the two VSS rails, and the block pins VDD (Metal1) and VSS (Metal2) sit
# there, away from any cell's own Metal2.

set repo  [file dirname [file dirname [file normalize [info script]]]]
proc env_or {name default} {
    return [expr {[info exists ::env($name)] ? $::env($name) : $default}]
}
set build   [env_or BIRDIV_BUILD "$repo/build"]
set out     [env_or BIRDIV_BLOCK_OUT "$build/block"]
set pdk     [env_or PDK_ROOT "/opt/pdk"]
set threads [env_or BIRDIV_THREADS 2]
set util    [env_or BIRDIV_UTIL 0.65]
set top demo89

proc need {path} {
    if {![file exists $path]} { puts "pnr: missing $path"; exit 2 }
    return $path
}

# ---- template numbers from tech/tall12.tech (as verify/lef_check.tcl) ----
set tpl [dict create]
set f [open [need "$repo/tech/tall12.tech"]]
foreach line [split [read $f] "\n"] {
    if {[regexp {^\s*tpl\s+(\S+)\s+(\S+)} $line -> k v]} { dict set tpl $k $v }
}
close $f
foreach k {row_height site_width m1_pitch m1_offset m2_pitch m2_offset rail_width} {
    if {![dict exists $tpl $k]} { puts "pnr: tech/tall12.tech has no tpl $k"; exit 2 }
}
set H    [dict get $tpl row_height]
set SW   [dict get $tpl site_width]
set RW   [dict get $tpl rail_width]

# ---- libraries -------------------------------------------------------------
set cells {}
set f [open [need "$repo/cells/LIBRARY"]]
foreach line [split [read $f] "\n"] {
    set line [string trim $line]
    if {$line ne "" && ![string match "#*" $line]} { lappend cells $line }
}
close $f
# All inputs are checked before anything is read.
foreach p [list "$pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef" "$build/tall12.tech.lef" \
               "$repo/liberty/birdiv_typ_1p20V_25C.lib" "$repo/block/prescaler89.v" "$repo/block/$top.v" \
               "$repo/block/$top.sdc"] { need $p }
read_lef [need "$pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"]
read_lef [need "$build/tall12.tech.lef"]
# The library's own cell LEFs, as a user reads them.
foreach c $cells { read_lef [need "$build/$c.lef"] }
read_liberty [need "$repo/liberty/birdiv_typ_1p20V_25C.lib"]
read_verilog [need "$repo/block/prescaler89.v"]
read_verilog [need "$repo/block/$top.v"]
link_design $top
set_thread_count $threads
file mkdir $out

set db    [ord::get_db]
set tech  [$db getTech]
set block [ord::get_db_block]
set dbu   [$tech getDbUnitsPerMicron]
proc dbu {um} { global dbu; return [expr {int(round($um * $dbu))}] }
proc um {d}   { global dbu; return [expr {double($d) / $dbu}] }

# ---- floorplan -------------------------------------------------------------
# Core: two rows, wide enough for the instances at $util (row ends get a tap
# each). Margins are whole sites / whole Metal1 tracks so that the absolute
# track grids below stay on the template's grid inside every row.
set area_sites 0
foreach inst [$block getInsts] {
    incr area_sites [expr {[[$inst getMaster] getWidth] / [dbu $SW]}]
}
set tapw [expr {[[$db findMaster tap] getWidth] / [dbu $SW]}]
set row_sites [expr {int(ceil($area_sites / (2.0 * $util))) + 2 * $tapw}]
set core_w [expr {$row_sites * $SW}]
set mx [expr {10 * $SW}]                          ;# left/right supply margin
set my $H                                         ;# bottom/top pin margin (the floorplan snaps the core to whole rows)
set die_w [expr {$core_w + 2 * $mx}]
set die_h [expr {2 * $H + 2 * $my}]
initialize_floorplan -site tall12site \
    -die_area  [list 0 0 $die_w $die_h] \
    -core_area [list $mx $my [expr {$mx + $core_w}] [expr {$my + 2 * $H}]]
# Row 0 must be R0 and row 1 MX (shared VDD rail); say so rather than trust it.
set rows [lsort -command {apply {{a b} {expr {[lindex [$a getOrigin] 1] - [lindex [$b getOrigin] 1]}}}} [$block getRows]]
if {[llength $rows] != 2} { puts "pnr: [llength $rows] rows, want 2"; exit 1 }
if {[[lindex $rows 0] getOrient] ne "R0" || [[lindex $rows 1] getOrient] ne "MX"} {
    puts "pnr: row orientations [[lindex $rows 0] getOrient]/[[lindex $rows 1] getOrient], want R0/MX"; exit 1
}

# Tracks: Metal1 and Metal2 on the template grid; the upper horizontal layers
# (Metal3, Metal5) on the Metal1 grid and Metal4 on the Metal2 grid, so a
# stack from a Metal2 pin lands on a track all the way up.
set hp [dict get $tpl m1_pitch]; set ho [dict get $tpl m1_offset]
set vp [dict get $tpl m2_pitch]; set vo [dict get $tpl m2_offset]
foreach {layer pitch offset} [list Metal1 $hp $ho Metal3 $hp $ho Metal5 $hp $ho] {
    make_tracks $layer -x_pitch $vp -x_offset $vo -y_pitch $pitch -y_offset $offset
}
foreach {layer pitch offset} [list Metal2 $vp $vo Metal4 $vp $vo] {
    make_tracks $layer -x_pitch $pitch -x_offset $offset -y_pitch $hp -y_offset $ho
}

# ---- supply ----------------------------------------------------------------
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

set m1 [$tech findLayer Metal1]
set m2 [$tech findLayer Metal2]
set v1 [$tech findVia Via1_XY]
if {$v1 eq "NULL"} { puts "pnr: kit tech LEF has no via Via1_XY"; exit 2 }
set y0 $my                          ;# bottom of row 0
set vss_ys [list [expr {$y0 + $RW / 2}] [expr {$y0 + 2 * $H - $RW / 2}]]
set vdd_y  [expr {$y0 + $H}]        ;# centre of the shared VDD rail (2 x RW high)
set strap_w 0.80
set strap_gap [expr {3 * $SW}]      ;# strap to core edge
proc sbox {sw layer x0 y0 x1 y1} {
    odb::dbSBox_create $sw $layer [dbu $x0] [dbu $y0] [dbu $x1] [dbu $y1] STRIPE
}
proc bpin {net name layer x0 y0 x1 y1} {
    set bt [$::block findBTerm $name]
    if {$bt eq "NULL"} {
        set bt [odb::dbBTerm_create $net $name]
        $bt setIoType INOUT
        $bt setSigType [$net getSigType]
        $bt setSpecial
    }
    set bp [odb::dbBPin_create $bt]
    odb::dbBox_create $bp $layer [dbu $x0] [dbu $y0] [dbu $x1] [dbu $y1]
    $bp setPlacementStatus FIRM
}
foreach {name type} {VDD POWER VSS GROUND} {
    set net [$block findNet $name]
    $net setSpecial
    $net setSigType $type
    $net setWildConnected
}
set vdd [$block findNet VDD]
set vss [$block findNet VSS]
set swd [odb::dbSWire_create $vdd ROUTED]
set sws [odb::dbSWire_create $vss ROUTED]
# Each side: x of the core edge and the direction outwards. The strap stands
# $strap_gap off the core so no cell Metal2 (nor the rows' NWell overhang) is near it.
foreach {edge dir} [list $mx -1 [expr {$mx + $core_w}] 1] {
    set s_in  [expr {$edge + $dir * $strap_gap}]
    set s_out [expr {$s_in + $dir * $strap_w}]
    set sx0 [expr {min($s_in, $s_out)}]; set sx1 [expr {max($s_in, $s_out)}]
    set sxc [expr {($sx0 + $sx1) / 2}]
    set rx0 [expr {min($edge, $s_out)}]; set rx1 [expr {max($edge, $s_out)}]
    # Metal1 rails continued to the outer edge of the strap
    foreach y $vss_ys { sbox $sws $m1 $rx0 [expr {$y - $RW / 2}] $rx1 [expr {$y + $RW / 2}] }
    sbox $swd $m1 $rx0 [expr {$vdd_y - $RW}] $rx1 [expr {$vdd_y + $RW}]
    # Metal2 strap over both VSS rails, two Via1 cuts on each
    sbox $sws $m2 $sx0 [expr {$y0}] $sx1 [expr {$y0 + 2 * $H}]
    foreach y $vss_ys {
        foreach dx {-0.205 0.205} {
            odb::dbSBox_create $sws $v1 [dbu [expr {$sxc + $dx}]] [dbu $y] STRIPE
        }
    }
    # block supply pins: VSS on the strap, VDD on the rail between strap and core
    bpin $vss VSS $m2 $sx0 $y0 $sx1 [expr {$y0 + 2 * $H}]
    set px0 [expr {min($s_in, $edge)}]; set px1 [expr {max($s_in, $edge)}]
    bpin $vdd VDD $m1 $px0 [expr {$vdd_y - $RW}] $px1 [expr {$vdd_y + $RW}]
}

# ---- taps, pins, placement -------------------------------------------------
# Every logic cell has its own taps; a tap cell closes each row end (no taps
# in between: they would split the rows below the 51 um of div23_tmr_x1).
place_endcaps -left_edge tap -right_edge tap
place_pins -hor_layers Metal3 -ver_layers Metal4 -exclude left:* -exclude right:*
global_placement -density [expr {$util + 0.05}]
detailed_placement
check_placement -verbose
filler_placement {fill4 fill2 fill1}
check_placement -verbose
global_connect                      ;# the end taps and fillers came after the first one

# ---- routing: signals on Metal3..Metal5, Via2 onto the Metal2 pins ------------
set_routing_layers -signal Metal3-Metal5
global_route -congestion_iterations 50
detailed_route -output_drc "$out/droute.drc" -verbose 1
set ndrc 0
if {[file exists "$out/droute.drc"]} {
    set f [open "$out/droute.drc"]; set t [read $f]; close $f
    set ndrc [regexp -all -line {^violation type} $t]
}

write_def "$out/$top.def"
write_verilog -include_pwr_gnd "$out/$top.v"
write_db "$out/$top.odb"

# ---- timing against the block's constraints ---------------------------------
# The SDC is read only now, after the layout is written. Nothing above is
# timing-driven, but read before placement it makes OpenROAD mark the 14 nets
# of the clock network USE CLOCK and the router then routes them differently
# (a run with the SDC read after link_design gave another route of the same
# placement; 2026-12-16). Read here, it cannot change the layout.
# No wire RC is estimated (spec/flow.toml [block] rc = "none"): the figures
# are the typ Liberty's cell delays into pin loads only, so they are optimistic.
read_sdc [need "$repo/block/$top.sdc"]
set rpt "$out/$top.timing.rpt"
report_clock_properties > $rpt
report_checks -path_delay min_max -format full_clock_expanded -digits 4 >> $rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 4 >> $rpt
puts [format "pnr %s: timing (typ Liberty, no wire RC, %s): worst setup slack %.4f ns, worst hold slack %.4f ns, limit violations: max_transition %d, max_capacitance %d, max_fanout %d" \
    $top $rpt [sta::worst_slack -max] [sta::worst_slack -min] \
    [sta::max_slew_violation_count] [sta::max_capacitance_violation_count] [sta::max_fanout_violation_count]]

set nins [llength [$block getInsts]]
set sum 0
foreach inst [$block getInsts] {
    set m [$inst getMaster]
    if {[$m getName] ni {fill1 fill2 fill4}} { incr sum [expr {[$m getWidth] * [$m getHeight]}] }
}
set core_area [expr {$core_w * 2 * $H}]
puts [format "pnr %s: die %.2f x %.2f um, core %.2f x %.2f um, %d instances, utilisation %.1f %% (without fillers), detailed-route violations %d" \
    $top $die_w $die_h $core_w [expr {2 * $H}] $nins [expr {100.0 * [um [um $sum]] / $core_area}] $ndrc]
exit [expr {$ndrc > 0}]
