# Read the kit tech LEF, our site LEF and one cell LEF into OpenROAD and check
# the cell against the template. OpenROAD's read_lef only *warns* about an
# unknown layer or site, so callers must also fail on any "[WARNING" or
# "[ERROR" in the output; this script checks what the warnings do not cover.
# usage: BIRDIV_LEF=build/inv_x1.lef openroad -exit -no_init verify/lef_check.tcl
# env: BIRDIV_LEF (required), BIRDIV_BUILD (default <repo>/build), PDK_ROOT.
# Prints "lef_check CELL: N problems"; exits 1 if N > 0.

set repo [file dirname [file dirname [file normalize [info script]]]]
set build [expr {[info exists ::env(BIRDIV_BUILD)] ? $::env(BIRDIV_BUILD) : "$repo/build"}]
set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set problems 0
proc problem {msg} { global problems; incr problems; puts "lef_check PROBLEM: $msg" }

# Template numbers come from the tech file, as in verify/tech.py.
set tpl [dict create]
set f [open "$repo/tech/tall12.tech"]
foreach line [split [read $f] "\n"] {
    if {[regexp {^\s*tpl\s+(\S+)\s+(\S+)} $line -> k v]} { dict set tpl $k $v }
}
close $f

if {![info exists ::env(BIRDIV_LEF)]} { puts "lef_check: set BIRDIV_LEF"; exit 2 }
foreach lef [list "$pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef" \
                 "$build/tall12.tech.lef" $::env(BIRDIV_LEF)] {
    if {![file exists $lef]} { puts "lef_check: missing $lef"; exit 2 }
    read_lef $lef
}

set db [ord::get_db]
set dbu [[$db getTech] getDbUnitsPerMicron]
proc um2dbu {v} { global dbu; return [expr {round($v * $dbu)}] }
set lib [lindex [$db getLibs] end]
set masters [$lib getMasters]
if {[llength $masters] != 1} { problem "[llength $masters] macros in $::env(BIRDIV_LEF), want 1" }
foreach m $masters {
    set name [$m getName]
    set site [$m getSite]
    if {$site eq "NULL"} {
        problem "$name: no known SITE"
    } else {
        if {[$site getName] ne "tall12site"} { problem "$name: SITE [$site getName]" }
        if {[$site getHeight] != [um2dbu [dict get $tpl row_height]]} { problem "site height [$site getHeight]" }
        if {[$site getWidth] != [um2dbu [dict get $tpl site_width]]} { problem "site width [$site getWidth]" }
    }
    if {[$m getHeight] != [um2dbu [dict get $tpl row_height]]} { problem "$name: height [$m getHeight]" }
    if {[$m getWidth] % [um2dbu [dict get $tpl site_width]] != 0} { problem "$name: width [$m getWidth] not whole sites" }
    set pins {}
    foreach t [$m getMTerms] {
        lappend pins [$t getName]
        set nbox 0
        foreach p [$t getMPins] { incr nbox [llength [$p getGeometry]] }
        if {$nbox == 0} { problem "$name: pin [$t getName] has no shapes" }
    }
    foreach p {VDD VSS} { if {[lsearch $pins $p] < 0} { problem "$name: no $p pin" } }
    puts "lef_check $name: pins [lsort $pins], $problems problems"
}
exit [expr {$problems > 0}]
