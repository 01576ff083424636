# ------------------------------------------------------------------------------
# pin_access.tcl : OpenROAD reads every LEF and reaches every pin
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

# The tests point LEF_DIR and OUT_DIR at copies. The counts are written only
# when every check passes.
set site_name escrow_latch_site
set lef_dir   [env_or LEF_DIR lef]
set out_dir   [env_or OUT_DIR build/pins]
set tech_lef  [kit_file kit.tech_lef]
set report    [file join $out_dir access_points.txt]

file mkdir $out_dir
file delete -force $report

proc fail {message} {
    puts "pins: FAIL $message"
    exit 1
}

# ---- LEF files ------------------------------------------------------------------

proc read_lef_file {path} {
    read_clean pins $path
    puts "pins: read $path"
}

set site_lef [file join $lef_dir $site_name.lef]
set cell_lefs [lsort [glob -nocomplain -directory $lef_dir *.lef]]
set cell_lefs [lsearch -all -inline -not -exact $cell_lefs $site_lef]
if {[llength $cell_lefs] == 0} {
    fail "$lef_dir holds no cell LEF"
}

read_lef_file $tech_lef
read_lef_file $site_lef
foreach path $cell_lefs {
    read_lef_file $path
}

# ---- design ---------------------------------------------------------------------

set db   [ord::get_db]
set tech [$db getTech]
set site NULL
set masters {}
foreach lib [$db getLibs] {
    set found [$lib findSite $site_name]
    if {$found ne "NULL"} {
        set site $found
    }
    foreach master [$lib getMasters] {
        lappend masters $master
    }
}
if {$site eq "NULL"} {
    fail "no site $site_name in $site_lef"
}
set site_width [$site getWidth]

set row_width 0
foreach master $masters {
    set own [$master getSite]
    if {$own eq "NULL" || [$own getName] ne $site_name} {
        fail "[$master getName] is not on $site_name"
    }
    set row_width [expr {$row_width + [$master getWidth]}]

    # The on-track count takes the rails and the VGND track from these pins.
    lassign [$master getOrigin] origin_x origin_y
    if {$origin_x != 0 || $origin_y != 0} {
        fail "[$master getName] has its origin at $origin_x $origin_y, not 0 0"
    }
    foreach name [fact supplies] {
        set mterm [$master findMTerm $name]
        set found 0
        if {$mterm ne "NULL"} {
            foreach mpin [$mterm getMPins] {
                foreach box [$mpin getGeometry] {
                    if {[$box getTechLayer] ne "NULL" && [[$box getTechLayer] getName] eq "met1"} {
                        set found 1
                    }
                }
            }
        }
        if {!$found} {
            fail "[$master getName] has no met1 shape of $name"
        }
    }
}

set chip  [odb::dbChip_create $db $tech]
set block [odb::dbBlock_create $chip pins]
$block setDieArea [odb::Rect x 0 0 $row_width [$site getHeight]]
odb::dbRow_create $block row $site 0 0 R0 HORIZONTAL [expr {$row_width / $site_width}] $site_width
make_tracks
set_routing_layers -signal met1-met5

proc signal {mterm} {
    return [expr {[lsearch -exact {POWER GROUND} [$mterm getSigType]] < 0}]
}

# ---- shapes and tracks ----------------------------------------------------------

set met1    [$tech findLayer met1]
set spacing [$met1 getSpacing]
set wire    [$met1 getWidth]
if {$spacing <= 0 || $wire <= 0} {
    fail "met1 of $tech_lef has no spacing or width"
}
set tracks {}
foreach y [[$block findTrackGrid $met1] getGridY] {
    dict set tracks $y 1
}

# Cut and met1 pad of every via of the kit from li1 to met1, each relative to
# the via centre.
set pin_vias {}
foreach via [$tech getVias] {
    if {[[$via getBottomLayer] getName] ne "li1" || [[$via getTopLayer] getName] ne "met1"} {
        continue
    }
    set cut {}
    set pad {}
    foreach box [$via getBoxes] {
        set rect [list [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
        switch -- [[$box getTechLayer] getType] {
            CUT     { set cut $rect }
            ROUTING { if {[[$box getTechLayer] getName] eq "met1"} { set pad $rect } }
        }
    }
    if {$cut ne {} && $pad ne {}} {
        lappend pin_vias [list [$via getName] $cut $pad]
    }
}
if {[llength $pin_vias] == 0} {
    fail "$tech_lef has no via from li1 to met1"
}

proc shift {rect dx dy} {
    lassign $rect x0 y0 x1 y1
    return [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}

# A master's box where the instance puts it. The rows hold only R0 and MX,
# and the LEF writer puts every origin at 0 0.
proc placed {inst box} {
    set bounds [$inst getBBox]
    set x [$bounds xMin]
    set y [$bounds yMin]
    set height [[$inst getMaster] getHeight]
    set x0 [$box xMin]
    set x1 [$box xMax]
    switch -- [$inst getOrient] {
        R0 { return [list [expr {$x + $x0}] [expr {$y + [$box yMin]}] [expr {$x + $x1}] [expr {$y + [$box yMax]}]] }
        MX { return [list [expr {$x + $x0}] [expr {$y + $height - [$box yMax]}] [expr {$x + $x1}] [expr {$y + $height - [$box yMin]}]] }
    }
    fail "[$inst getName] is placed [$inst getOrient], not R0 or MX"
}

# Shapes of the instance on one layer, from the pins that pass the filter
# (signal, supply or all) and from the obstructions when asked.
proc shapes {inst layer pins {obstructions 0} {only ""}} {
    set rects {}
    foreach mterm [[$inst getMaster] getMTerms] {
        if {$only ne "" && [$mterm getName] ne $only} {
            continue
        }
        set keep [switch -- $pins {
            signal  { signal $mterm }
            supply  { expr {![signal $mterm]} }
            default { expr 1 }
        }]
        if {!$keep} {
            continue
        }
        foreach mpin [$mterm getMPins] {
            foreach box [$mpin getGeometry] {
                if {[$box getTechLayer] ne "NULL" && [[$box getTechLayer] getName] eq $layer} {
                    lappend rects [placed $inst $box]
                }
            }
        }
    }
    if {$obstructions} {
        foreach box [[$inst getMaster] getObstructions] {
            if {[$box getTechLayer] ne "NULL" && [[$box getTechLayer] getName] eq $layer} {
                lappend rects [placed $inst $box]
            }
        }
    }
    return $rects
}

proc clear {rect others space} {
    lassign $rect ax0 ay0 ax1 ay1
    foreach other $others {
        lassign $other bx0 by0 bx1 by1
        set dx [expr {max(0, $bx0 - $ax1, $ax0 - $bx1)}]
        set dy [expr {max(0, $by0 - $ay1, $ay0 - $by1)}]
        if {$dx * $dx + $dy * $dy < $space * $space} {
            return 0
        }
    }
    return 1
}

# True when the union of rects covers rect, by cutting away each rect in turn.
proc covered {rect rects} {
    set pieces [list $rect]
    foreach cover $rects {
        lassign $cover cx0 cy0 cx1 cy1
        set left {}
        foreach piece $pieces {
            lassign $piece x0 y0 x1 y1
            if {$cx0 >= $x1 || $cx1 <= $x0 || $cy0 >= $y1 || $cy1 <= $y0} {
                lappend left $piece
                continue
            }
            if {$y0 < $cy0} { lappend left [list $x0 $y0 $x1 $cy0] }
            if {$cy1 < $y1} { lappend left [list $x0 $cy1 $x1 $y1] }
            set low  [expr {max($y0, $cy0)}]
            set high [expr {min($y1, $cy1)}]
            if {$x0 < $cx0} { lappend left [list $x0 $low $cx0 $high] }
            if {$cx1 < $x1} { lappend left [list $cx1 $low $x1 $high] }
        }
        set pieces $left
    }
    return [expr {[llength $pieces] == 0}]
}

# An access point is on track when its via is centred on a met1 track, the
# pin's own li1 holds the whole cut, and the via's met1 pad keeps the met1
# spacing to every supply shape of the cell. Any via of the kit from li1 to
# met1 may be the one, because odb does not give the vias that TritonRoute
# kept for the point to Tcl.
proc on_track {inst mterm x y} {
    global tracks pin_vias spacing
    if {![dict exists $tracks $y]} {
        return 0
    }
    set pin [shapes $inst li1 all 0 [$mterm getName]]
    set supplies [shapes $inst met1 supply]
    foreach via $pin_vias {
        lassign $via name cut pad
        if {[covered [shift $cut $x $y] $pin] && [clear [shift $pad $x $y] $supplies $spacing]} {
            return 1
        }
    }
    return 0
}

# Horizontal met1 tracks over the cell on which a minimum wire across the
# whole cell keeps the met1 spacing to all of the cell's met1.
proc free_tracks {inst} {
    global tracks wire spacing
    set bounds [$inst getBBox]
    set metal [shapes $inst met1 all 1]
    set free 0
    foreach y [dict keys $tracks] {
        if {$y < [$bounds yMin] || $y >= [$bounds yMax]} {
            continue
        }
        set half [expr {$wire / 2}]
        set track [list [$bounds xMin] [expr {$y - $half}] [$bounds xMax] [expr {$y + $half}]]
        if {[clear $track $metal $spacing]} {
            incr free
        }
    }
    return $free
}

# ---- pin access by orientation --------------------------------------------------

# The cells abut in one row, every one in the same orientation, and each
# signal pin gets a net of its own, since pin access skips unconnected pins.
# Each pass starts from an empty row, so the block holds only its own access
# points.
proc pass {block masters orientation} {
    set x 0
    set placed {}
    foreach master $masters {
        set inst [odb::dbInst_create $block $master [$master getName]_$orientation]
        foreach mterm [$master getMTerms] {
            if {[signal $mterm]} {
                set net [odb::dbNet_create $block [$inst getName]_[$mterm getName]]
                [$inst findITerm [$mterm getName]] connect $net
            }
        }
        $inst setOrient $orientation
        $inst setLocation $x 0
        $inst setPlacementStatus FIRM
        lappend placed $inst
        set x [expr {$x + [$master getWidth]}]
    }

    # DRT-0349 is TritonRoute skipping the LEF58_ENCLOSURE rules of the kit's
    # technology LEF, which it prints on every run. Any other warning fails.
    utl::redirectStringBegin
    set failed [catch {pin_access} message]
    set log [utl::redirectStringEnd]
    set skipped 0
    foreach line [split $log "\n"] {
        if {[regexp {\[WARNING DRT-0349\]} $line]} {
            incr skipped
        } elseif {[regexp {\[(WARNING|ERROR|CRITICAL)} $line]} {
            puts "pins: $orientation: $line"
            set failed 1
        }
    }
    if {$skipped > 0} {
        puts "pins: $orientation: TritonRoute skipped $skipped LEF58_ENCLOSURE rules of the kit (DRT-0349)"
    }
    if {$failed} {
        fail "pin access in $orientation: $message"
    }

    # Each count is a pair: all access points, and those on track.
    set counts [dict create]
    foreach inst $placed {
        set master [$inst getMaster]
        foreach mterm [$master getMTerms] {
            if {[signal $mterm]} {
                dict set counts "[$master getName] [$mterm getName]" {0 0}
            }
        }
        dict set counts "[$master getName] *" [list [free_tracks $inst] 0]
    }
    foreach point [$block getAccessPoints] {
        set mterm [[$point getMPin] getMTerm]
        set master [$mterm getMaster]
        set inst [$block findInst [$master getName]_$orientation]
        if {[[$point getLayer] getName] ne "li1"} {
            fail "[$master getName] [$mterm getName] is reached on [[$point getLayer] getName], and the on-track count knows li1 pins only"
        }
        lassign [$point getPoint] x y
        set bounds [$inst getBBox]
        set key "[$master getName] [$mterm getName]"
        lassign [dict get $counts $key] all good
        incr all
        incr good [on_track $inst $mterm [expr {[$bounds xMin] + $x}] [expr {[$bounds yMin] + $y}]]
        dict set counts $key [list $all $good]
    }

    foreach inst $placed {
        foreach iterm [$inst getITerms] {
            set net [$iterm getNet]
            if {$net ne "NULL"} {
                $iterm disconnect
                odb::dbNet_destroy $net
            }
        }
        odb::dbInst_destroy $inst
    }
    return $counts
}

set lines {}
set cells {}
set missing 0
foreach orientation {R0 MX} {
    dict for {pin count} [pass $block $masters $orientation] {
        lassign $pin cell name
        lassign $count all good
        if {$name eq "*"} {
            lappend cells [format "%-10s %-3s %4d" $cell $orientation $all]
            continue
        }
        lappend lines [format "%-10s %-3s %-8s %6d %8d" $cell $orientation $name $all $good]
        if {$all == 0} {
            puts "pins: $cell $orientation $name has no access point"
            incr missing
        } elseif {$good == 0} {
            puts "pins: $cell $orientation $name has no on-track access point"
            incr missing
        }
    }
}

# ---- report ---------------------------------------------------------------------

set text [format "%-10s %-3s %-8s %6s %8s\n" cell ori pin points on-track]
foreach line [lsort $lines] {
    append text $line "\n"
}
append text "\n" [format "%-10s %-3s %4s\n" cell ori free]
foreach line [lsort $cells] {
    append text $line "\n"
}
puts -nonewline $text
if {$missing > 0} {
    fail "$missing signal pins without an on-track access point"
}
set channel [open $report.part w]
puts -nonewline $channel $text
close $channel
file rename -force $report.part $report
puts "pins: PASS [llength $lines] pins in R0 and MX, [llength $masters] cells, counts in $report"
