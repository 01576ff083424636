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

    set counts [dict create]
    foreach master $masters {
        foreach mterm [$master getMTerms] {
            if {[signal $mterm]} {
                dict set counts "[$master getName] [$mterm getName]" 0
            }
        }
    }
    foreach point [$block getAccessPoints] {
        set mterm [[$point getMPin] getMTerm]
        dict incr counts "[[$mterm getMaster] getName] [$mterm getName]"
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
set missing 0
foreach orientation {R0 MX} {
    dict for {pin count} [pass $block $masters $orientation] {
        lassign $pin cell name
        lappend lines [format "%-10s %-3s %-8s %4d" $cell $orientation $name $count]
        if {$count == 0} {
            puts "pins: $cell $orientation $name has no access point"
            incr missing
        }
    }
}

# ---- report ---------------------------------------------------------------------

set text [format "%-10s %-3s %-8s %4s\n" cell ori pin points]
foreach line [lsort $lines] {
    append text $line "\n"
}
puts -nonewline $text
if {$missing > 0} {
    fail "$missing signal pins without an access point"
}
set channel [open $report.part w]
puts -nonewline $channel $text
close $channel
file rename -force $report.part $report
puts "pins: PASS [llength $lines] pins in R0 and MX, [llength $masters] cells, counts in $report"
