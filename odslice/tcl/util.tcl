# Helpers for the odslice block flow (plain OpenROAD Tcl).

# A step marker: block.py reads these lines to time every step.
proc odslice_step {name} {
    puts "ODSLICE_STEP $name [clock milliseconds]"
    flush stdout
}

proc odslice_um {dbu} {
    return [expr {double($dbu) / [[ord::get_db_tech] getDbUnitsPerMicron]}]
}

# Fail unless the core is exactly x 0..width, y y0..y1 with the expected number of rows.
proc odslice_check_core {width y0 y1 nrows} {
    set block [ord::get_db_block]
    set core [$block getCoreArea]
    set got [list [odslice_um [$core xMin]] [odslice_um [$core yMin]] [odslice_um [$core xMax]] [odslice_um [$core yMax]]]
    set want [list 0.0 $y0 $width $y1]
    foreach g $got w $want {
        if {abs($g - $w) > 1e-6} {
            puts "ODSLICE_ERROR core area is $got, expected $want (initialize_floorplan snapped it)"
            exit 3
        }
    }
    set rows [llength [$block getRows]]
    if {$rows != $nrows} {
        puts "ODSLICE_ERROR $rows rows, expected $nrows"
        exit 3
    }
    puts "ODSLICE_CORE $got rows $rows"
}

# Sizes and counts as JSON for the report.
proc odslice_report_design {path} {
    set block [ord::get_db_block]
    set die [$block getDieArea]
    set core [$block getCoreArea]
    set counts [dict create]
    set logic_area 0.0
    set tap_area 0.0
    set fill_area 0.0
    foreach inst [$block getInsts] {
        set m [$inst getMaster]
        set a [expr {[odslice_um [$m getWidth]] * [odslice_um [$m getHeight]]}]
        dict incr counts [$m getName]
        set type [$m getType]
        if {$type eq "CORE_SPACER"} {
            set fill_area [expr {$fill_area + $a}]
        } elseif {$type eq "CORE_WELLTAP"} {
            set tap_area [expr {$tap_area + $a}]
        } else {
            set logic_area [expr {$logic_area + $a}]
        }
    }
    set f [open $path w]
    puts $f "\{"
    puts $f "  \"die\": \[[odslice_um [$die xMin]], [odslice_um [$die yMin]], [odslice_um [$die xMax]], [odslice_um [$die yMax]]\],"
    puts $f "  \"core\": \[[odslice_um [$core xMin]], [odslice_um [$core yMin]], [odslice_um [$core xMax]], [odslice_um [$core yMax]]\],"
    puts $f "  \"rows\": [llength [$block getRows]],"
    puts $f "  \"logic_area\": $logic_area, \"tap_area\": $tap_area, \"fill_area\": $fill_area,"
    set items {}
    dict for {k v} $counts { lappend items "\"$k\": $v" }
    puts $f "  \"masters\": \{[join $items {, }]\}"
    puts $f "\}"
    close $f
}

# TAP has no pSD over its NWell half while every other row cell has pSD there across its full width. TAPs
# in the two rows that share a VDDIO rail, offset by exactly one TAP width, leave the neighbours' pSD touching
# corner to corner on the rail (kit DRC pSD.a / pSD.b). tapcell's checkerboard produces exactly that. Move a
# (non-endcap) TAP by one site until no pSD-free stretch of one row starts where one of the other row ends.
# Prints ODSLICE_TAPFIX for every move.
proc odslice_tap_spans {block tap_master y} {
    # merged x spans of the TAPs whose bottom edge is at y, each {x0 x1 {insts}}
    set taps {}
    foreach inst [$block getInsts] {
        if {[[$inst getMaster] getName] ne $tap_master} { continue }
        set b [$inst getBBox]
        if {[$b yMin] == $y} { lappend taps [list [$b xMin] [$b xMax] $inst] }
    }
    set spans {}
    foreach t [lsort -integer -index 0 $taps] {
        lassign $t x0 x1 inst
        if {[llength $spans] && [lindex $spans end 1] == $x0} {
            lassign [lindex $spans end] a b l
            lset spans end [list $a $x1 [concat $l [list $inst]]]
        } else {
            lappend spans [list $x0 $x1 [list $inst]]
        }
    }
    return $spans
}

proc odslice_movable_tap {insts} {
    foreach inst $insts {
        if {![string match "PHY_EDGE*" [$inst getName]]} { return $inst }
    }
    return ""
}

proc odslice_fix_tap_corners {tap_master} {
    set block [ord::get_db_block]
    set site_w [[[lindex [$block getRows] 0] getSite] getWidth]
    set rows {}
    foreach row [$block getRows] {
        lappend rows [list [[$row getBBox] yMin] [$row getOrient]]
    }
    set rows [lsort -integer -index 0 $rows]
    set moved 0
    for {set i 0} {$i + 1 < [llength $rows]} {incr i} {
        lassign [lindex $rows $i] ylo olo
        lassign [lindex $rows [expr {$i + 1}]] yhi ohi
        # rows sharing the VDDIO rail: R0 below (NWell on top), MX above (NWell at the bottom)
        if {$olo ne "R0" || $ohi ne "MX"} { continue }
        for {set pass 0} {$pass < 50} {incr pass} {
            set hit ""
            foreach h [odslice_tap_spans $block $tap_master $yhi] {
                foreach l [odslice_tap_spans $block $tap_master $ylo] {
                    if {[lindex $h 0] == [lindex $l 1] || [lindex $h 1] == [lindex $l 0]} {
                        set hit [list $h $l]
                        break
                    }
                }
                if {$hit ne ""} { break }
            }
            if {$hit eq ""} { break }
            lassign $hit h l
            # move a TAP of the upper span right by one site, else one of the lower span left
            set inst [odslice_movable_tap [lindex $h 2]]
            set dx $site_w
            if {$inst eq ""} {
                set inst [odslice_movable_tap [lindex $l 2]]
                set dx [expr {-$site_w}]
            }
            if {$inst eq ""} {
                puts "ODSLICE_ERROR TAP corner at rows y=[odslice_um $ylo]/[odslice_um $yhi] between endcaps only"
                exit 3
            }
            set o [$inst getLocation]
            set nx [expr {[lindex $o 0] + $dx}]
            $inst setPlacementStatus PLACED
            $inst setLocation $nx [lindex $o 1]
            $inst setPlacementStatus FIRM
            puts "ODSLICE_TAPFIX [$inst getName] x [odslice_um [lindex $o 0]] -> [odslice_um $nx]"
            incr moved
        }
    }
    puts "ODSLICE_TAPFIX_COUNT $moved"
}

# Worst setup slack and slew / capacitance violations at the flow's (slow) corner, for block.py's log.
proc odslice_report_timing {tag} {
    puts "ODSLICE_TIMING $tag wns [sta::worst_slack -max] slew_viol [sta::max_slew_violation_count] cap_viol [sta::max_capacitance_violation_count]"
}

# Sign-off timing of one corner, read by odslice/block/sta.py (read_timing) for every timing verdict (odslice block,
# orfs-run). Tab-separated lines, one field per column, nothing to pick from:
#   ODSLICE_WORST  corner max|min  slack     the tool's own worst slack over every path group (sta::worst_slack)
#   ODSLICE_PATH   corner max|min  group check startpoint endpoint slack arrival
#                                            the worst path of each path group (clock groups, asynchronous, ...)
# then the max transition / max capacitance violators of the corner (report_check_types), between markers.
# max: setup side (setup, recovery, output setup); min: hold side (hold, removal, output hold). Slacks in ns.
proc odslice_report_corner_timing {corner} {
    foreach mm {max min} {
        puts "ODSLICE_WORST\t$corner\t$mm\t[sta::worst_slack -$mm -corner $corner]"
        foreach g [sta::path_group_names] {
            foreach pe [find_timing_paths -path_delay $mm -group_path_count 1 -corner $corner -path_group [list $g]] {
                puts [join [list ODSLICE_PATH $corner $mm $g [$pe check_role] \
                            [get_full_name [get_property $pe startpoint]] [get_full_name [get_property $pe endpoint]] \
                            [sta::time_sta_ui [$pe slack]] [sta::time_sta_ui [$pe data_arrival_time]]] "\t"]
            }
        }
    }
    puts "ODSLICE_DRV_BEGIN\t$corner"
    report_check_types -max_slew -max_capacitance -violators -corner $corner -max_count 1000000
    puts "ODSLICE_DRV_END\t$corner"
}

# Pins with a max transition / max capacitance violation at any corner (the union of the corners' violators).
proc odslice_report_drv_total {} {
    puts "ODSLICE_DRV_TOTAL\t[sta::max_slew_violation_count]\t[sta::max_capacitance_violation_count]"
}

# The floorplan the template needs (the ORFS platform's tapcell.tcl and pdn.tcl): rows of SITE (site width,
# row height as the template), the core a whole number of rows high, the lowest row R0 (VSS at its bottom, so
# the VDD stripe offsets hold). Returns the number of rows; prints ODSLICE_ERROR and exits 3 otherwise.
proc odslice_check_template {site site_w row_h} {
    set block [ord::get_db_block]
    set rows [$block getRows]
    if {[llength $rows] == 0} {
        puts "ODSLICE_ERROR no rows: initialize_floorplan with -site $site first"
        exit 3
    }
    set lowest ""
    foreach row $rows {
        set s [$row getSite]
        if {[$s getName] ne $site} {
            puts "ODSLICE_ERROR row [$row getName] uses site [$s getName], not $site (set PLACE_SITE = $site)"
            exit 3
        }
        if {abs([odslice_um [$s getWidth]] - $site_w) > 1e-6 || abs([odslice_um [$s getHeight]] - $row_h) > 1e-6} {
            puts "ODSLICE_ERROR site $site is [odslice_um [$s getWidth]] x [odslice_um [$s getHeight]] um, expected $site_w x $row_h"
            exit 3
        }
        if {$lowest eq "" || [[$row getBBox] yMin] < [[$lowest getBBox] yMin]} { set lowest $row }
    }
    set core [$block getCoreArea]
    set h [expr {[odslice_um [$core yMax]] - [odslice_um [$core yMin]]}]
    set n [expr {round($h / $row_h)}]
    if {abs($n * $row_h - $h) > 1e-6 || $n != [llength $rows]} {
        puts "ODSLICE_ERROR core height $h um is not [llength $rows] whole rows of $row_h um; give a CORE_AREA of whole rows"
        exit 3
    }
    if {[$lowest getOrient] ne "R0"} {
        puts "ODSLICE_ERROR the lowest row is [$lowest getOrient], expected R0"
        exit 3
    }
    return $n
}

# ORFS runs a plain `pdngen` after its PDN_TCL; the odslice grid needs `pdngen -skip_trim` (see flow.tcl.j2).
proc odslice_pdngen_skip_trim {} {
    if {[info commands ::odslice_pdngen_plain] eq ""} {
        rename ::pdngen ::odslice_pdngen_plain
        proc ::pdngen {args} {
            puts "ODSLICE_PDNGEN -skip_trim $args"
            uplevel 1 [list ::odslice_pdngen_plain -skip_trim {*}$args]
        }
    }
}

# Every input -> output path of a block without a clock (the pad slice), both output edges, at one corner, read by
# odslice/block/padslice.py (read_pad_paths): one tab-separated line per input and edge, the worst (latest) path,
#   ODSLICE_PADPATH corner input rise|fall arrival pin pin ...   (arrival in ns; the pins the path runs through)
proc odslice_report_pad_paths {corner inputs output} {
    foreach in $inputs {
        foreach rf {rise fall} {
            foreach pe [find_timing_paths -from [get_ports $in] -${rf}_to [get_ports $output] -unconstrained \
                            -path_delay max -corner $corner] {
                set pins {}
                foreach pt [get_property $pe points] { lappend pins [get_full_name [get_property $pt pin]] }
                puts [join [concat [list ODSLICE_PADPATH $corner $in $rf [sta::time_sta_ui [$pe data_arrival_time]]] \
                            $pins] "\t"]
            }
        }
    }
    puts "ODSLICE_PADPATH_END\t$corner"
}
