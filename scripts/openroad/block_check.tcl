# ------------------------------------------------------------------------------
# block_check.tcl : own rules of a placed and routed block
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

set database   [env_or DATABASE ""]
set def_path   [env_or DEF ""]
set placement  [env_or PLACEMENT ""]
set cellfacts  [env_or CELLFACTS build/block/cellfacts.tsv]
set extra_facts [env_or EXTRA_FACTS ""]
set lef_dir    [env_or LEF_DIR lef]
set extra_lef  [env_or EXTRA_LEF ""]
set report     [env_or REPORT ""]
set site_name  escrow_latch_site
set source     [expr {$def_path ne "" ? $def_path : $database}]

# A refusal ends the run without a verdict.
proc refuse {file rule detail} {
    puts "blockcheck: REFUSED $file: rule $rule: $detail"
    exit 2
}

proc fail {message} {
    refuse $::source read $message
}

if {$report ne ""} {
    file delete -force $report $report.part
}
if {($database eq "") == ($def_path eq "")} {
    refuse blockcheck usage "give exactly one of DATABASE and DEF"
}
if {$placement eq ""} {
    refuse blockcheck usage "PLACEMENT names no file"
}

# ---- cell facts -----------------------------------------------------------------

# Boxes stay in nm in the cell's own frame. Roles map a role to its cells.
set sizes [dict create]
set boxes [dict create]
set roles [dict create]
set box_kinds  {ndiff pdiff well_licon substrate_licon}
set role_kinds {footer pump hold tap isolator_input vgnd_output}

proc read_cellfacts {path} {
    if {![file isfile $path]} {
        refuse $path file "no such file"
    }
    set channel [open $path]
    set lines [split [read $channel] "\n"]
    close $channel
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [split $line "\t"]
        lassign $fields cell kind
        set values [lrange $fields 2 end]
        set numbers [expr {[llength $values] > 0 && [lsearch -not -regexp $values {^-?[0-9]+$}] < 0}]
        if {$kind eq "size" && [llength $values] == 2 && $numbers} {
            dict set ::sizes $cell $values
        } elseif {[lsearch -exact $::box_kinds $kind] >= 0 && [llength $values] == 4 && $numbers} {
            dict lappend ::boxes $cell [list $kind {*}$values]
        } elseif {[lsearch -exact $::role_kinds $kind] >= 0 && [llength $values] == 1} {
            dict lappend ::roles $kind [list $cell [lindex $values 0]]
        } else {
            refuse "$path:$number" cellfacts "unparsed line '$line'"
        }
    }
}

read_cellfacts $cellfacts
foreach path $extra_facts {
    read_cellfacts $path
}
foreach role {footer pump hold tap} {
    if {![dict exists $roles $role] || [llength [dict get $roles $role]] != 1} {
        refuse $cellfacts cellfacts "the role $role needs exactly one cell"
    }
    lassign [lindex [dict get $roles $role] 0] cell pin
    set role_cell($role) $cell
    set role_pin($role) $pin
}

# ---- placement facts ------------------------------------------------------------

# The file is Tcl from escrow block. It runs in a safe interpreter, and any
# variable other than the known ones is refused.
set placement_names {block_name block_rows block_row_sites footer_pitch_sites scp_pitch_sites
                     footer_columns scp_columns tap_master tap_sites filler_master fixed_cells}
if {![file isfile $placement]} {
    refuse $placement file "no such file"
}
set channel [open $placement]
set text [read $channel]
close $channel
set sandbox [interp create -safe]
set own_names [$sandbox eval {info vars}]
if {[catch {$sandbox eval $text} message]} {
    refuse $placement placement $message
}
foreach name [$sandbox eval {info vars}] {
    if {[lsearch -exact $placement_names $name] < 0 && [lsearch -exact $own_names $name] < 0} {
        refuse $placement placement "unknown name $name"
    }
}
foreach name $placement_names {
    if {![$sandbox eval [list info exists $name]]} {
        refuse $placement placement "no $name"
    }
    set plan($name) [$sandbox eval [list set $name]]
}
interp delete $sandbox
foreach name {block_rows block_row_sites footer_pitch_sites scp_pitch_sites} {
    if {![string is integer -strict $plan($name)] || $plan($name) < 1} {
        refuse $placement placement "$name = '$plan($name)' is not a whole number of at least 1"
    }
}
foreach kind {footer scp} {
    set columns $plan(${kind}_columns)
    set pitch $plan(${kind}_pitch_sites)
    if {[llength $columns] == 0} {
        refuse $placement placement "no $kind column"
    }
    set first [lindex $columns 0]
    set index 0
    foreach column $columns {
        if {![string is integer -strict $column] || $column != $first + $index * $pitch} {
            refuse $placement placement "${kind}_columns $columns are not a first site and its pitch $pitch"
        }
        incr index
    }
}
if {[llength $plan(tap_sites)] != $plan(block_rows)} {
    refuse $placement placement "tap_sites holds [llength $plan(tap_sites)] rows, not $plan(block_rows)"
}
if {$plan(tap_master) ne $role_cell(tap)} {
    refuse $placement placement "tap_master $plan(tap_master) is not the tap cell $role_cell(tap) of $cellfacts"
}

# ---- database ---------------------------------------------------------------------

# Any message above INFO while reading fails the run. The DEF reader merges a
# net, special net or pin that is given twice into one, so the entries that
# it reports are compared with what the database holds.
proc read_quiet {path command} {
    if {![file isfile $path]} {
        refuse $path file "no such file"
    }
    utl::redirectStringBegin
    set failed [catch {uplevel #0 $command} message]
    set log [utl::redirectStringEnd]
    set rejected {}
    foreach line [split $log "\n"] {
        if {[regexp {\[(WARNING|ERROR|CRITICAL)} $line] || [regexp {DEFPARS|LEFPARS} $line]} {
            lappend rejected [string trim $line]
        }
    }
    if {$failed || [llength $rejected] > 0} {
        if {$failed} {
            lappend rejected $message
        }
        refuse $path read [join $rejected " | "]
    }
    return $log
}

if {$database ne ""} {
    read_quiet $database [list read_db $database]
} else {
    set site_lef [file join $lef_dir $site_name.lef]
    set cell_lefs [lsearch -all -inline -not -exact [lsort [glob -nocomplain -directory $lef_dir *.lef]] $site_lef]
    if {[llength $cell_lefs] == 0} {
        refuse $lef_dir file "no cell LEF"
    }
    foreach path [list [kit_file kit.tech_lef] $site_lef {*}$cell_lefs {*}$extra_lef] {
        read_quiet $path [list read_lef $path]
    }
    set def_log [read_quiet $def_path [list read_def $def_path]]
}
set block [ord::get_db_block]
if {$block eq "NULL"} {
    refuse $source read "no block"
}
set dbu [[[ord::get_db] getTech] getDbUnitsPerMicron]
proc um {value} {
    return [expr {double($value) / $::dbu}]
}

# ---- rows -------------------------------------------------------------------------

set rows [lsort -command {apply {{a b} {expr {[[$a getBBox] yMin] - [[$b getBBox] yMin]}}}} [$block getRows]]
set row_count [llength $rows]
if {$row_count != $plan(block_rows)} {
    refuse $source rows "the block has $row_count rows and the description $plan(block_rows)"
}
set site_width [[[lindex $rows 0] getSite] getWidth]
set row_index [dict create]
set index 0
foreach row $rows {
    set box [$row getBBox]
    set row_x($index) [$box xMin]
    set row_y($index) [$box yMin]
    set row_top($index) [$box yMax]
    set row_end($index) [$box xMax]
    set row_orient($index) [$row getOrient]
    dict set row_index [$box yMin] $index
    if {[$row getSite] ne [[lindex $rows 0] getSite]} {
        refuse $source rows "row $index is not on the site of row 0"
    }
    if {[$row getSiteCount] != $plan(block_row_sites)} {
        refuse $source rows "row $index holds [$row getSiteCount] sites and the description $plan(block_row_sites)"
    }
    incr index
}

proc instance_row {inst} {
    set y [[$inst getBBox] yMin]
    if {[dict exists $::row_index $y]} {
        return [dict get $::row_index $y]
    }
    return -1
}

proc placed {inst} {
    return [expr {[lsearch -exact {NONE UNPLACED} [$inst getPlacementStatus]] < 0}]
}

set results {}
proc result {rule subject pass figures} {
    lappend ::results [list $rule $subject [expr {$pass ? "pass" : "FAIL"}] $figures]
}

# ---- names ------------------------------------------------------------------------

# The DEF reader merges a net, special net or pin that is given twice into
# one and says nothing, so the entries that it reports are compared with
# what the database holds. A database holds each name once.
proc check_names {log} {
    set nets [$::block getNets]
    set special [llength [lsearch -all [lmap net $nets {$net isSpecial}] 1]]
    set held [dict create pins [llength [$::block getBTerms]] components [llength [$::block getInsts]] \
                  "special nets" $special nets [expr {[llength $nets] - $special}]]
    set problems {}
    set counts {}
    foreach {what pattern} {pins {Created (\d+) pins} components {Created (\d+) components}
                            "special nets" {Created (\d+) special nets} nets {Created (\d+) nets}} {
        if {![regexp $pattern $log -> entries]} {
            if {$what ne "special nets" && $what ne "nets"} {
                refuse $::def_path names "the reader reported no count of $what"
            }
            set entries 0
        }
        lappend counts "$entries $what"
        if {$entries != [dict get $held $what]} {
            lappend problems "[string toupper $what] holds $entries entries and the database\
                [dict get $held $what], so a name is given twice"
        }
    }
    set figures "[join $counts {, }], each name once"
    if {[llength $problems] > 0} {
        set figures [join $problems {; }]
    }
    result names DEF [expr {[llength $problems] == 0}] $figures
}

if {$def_path ne ""} {
    check_names $def_log
}

# ---- columns ----------------------------------------------------------------------

# Every column is expected in every row at first + k * pitch sites. An
# instance counts for the column of the nearest pitch, and its offset from
# that place may be one site either way.
proc check_columns {master_name columns pitch} {
    set first [lindex $columns 0]
    set count [llength $columns]
    set problems {}
    set worst ""
    set worst_offset 0
    set taken [dict create]
    set instances [lsort -command {apply {{a b} {
        set ra [instance_row $a]
        set rb [instance_row $b]
        if {$ra != $rb} { return [expr {$ra - $rb}] }
        return [expr {[[$a getBBox] xMin] - [[$b getBBox] xMin]}]
    }}} [lmap inst [$::block getInsts] {expr {[[$inst getMaster] getName] eq $master_name ? $inst : [continue]}}]]
    set found 0
    foreach inst $instances {
        set name [$inst getName]
        incr found
        if {![placed $inst]} {
            lappend problems "$name is not placed"
            continue
        }
        set row [instance_row $inst]
        if {$row < 0} {
            lappend problems "$name is in no row"
            continue
        }
        if {[$inst getOrient] ne $::row_orient($row)} {
            lappend problems "$name is [$inst getOrient] in row $row, which is $::row_orient($row)"
        }
        set sites [expr {double([[$inst getBBox] xMin] - $::row_x($row)) / $::site_width - $first}]
        set column [expr {int(floor($sites / $pitch + 0.5))}]
        set offset [expr {$sites - $column * $pitch}]
        if {$column < 0 || $column >= $count} {
            lappend problems [format "%s in row %d at site %.0f is in no column" $name $row [expr {$sites + $first}]]
            continue
        }
        if {[dict exists $taken "$row $column"]} {
            lappend problems "$name and [dict get $taken "$row $column"] share column $column of row $row"
            continue
        }
        dict set taken "$row $column" $name
        if {$worst eq "" || abs($offset) > abs($worst_offset)} {
            set worst $name
            set worst_offset $offset
        }
        if {abs($offset) > 1.0 + 1e-9} {
            lappend problems [format "%s is %+.2f sites from column %d of row %d" $name $offset $column $row]
        }
    }
    for {set row 0} {$row < $::row_count} {incr row} {
        for {set column 0} {$column < $count} {incr column} {
            if {![dict exists $taken "$row $column"]} {
                lappend problems "column $column of row $row (site [expr {$first + $column * $pitch}]) has no $master_name"
            }
        }
    }
    set expected [expr {$count * $::row_count}]
    set figures [format "%d of %d in %d columns by %d rows from site %d at %d sites, worst offset %+.2f sites" \
        $found $expected $count $::row_count $first $pitch $worst_offset]
    if {$worst ne ""} {
        append figures " at $worst"
    }
    if {[llength $problems] > 0} {
        append figures "; [join $problems {; }]"
    }
    result columns $master_name [expr {[llength $problems] == 0}] $figures
}

check_columns $role_cell(footer) $plan(footer_columns) $plan(footer_pitch_sites)
check_columns $role_cell(pump) $plan(scp_columns) $plan(scp_pitch_sites)

# ---- reach ------------------------------------------------------------------------

# Cell pins on a net that are not inputs, as "inv0 Y".
proc drivers {net} {
    set found {}
    foreach iterm [$net getITerms] {
        if {[[$iterm getMTerm] getIoType] ne "INPUT"} {
            lappend found "[[$iterm getInst] getName] [[$iterm getMTerm] getName]"
        }
    }
    return $found
}

proc check_reach {role} {
    set master_name $::role_cell($role)
    set pin $::role_pin($role)
    set bterm [$::block findBTerm $pin]
    if {$bterm eq "NULL"} {
        result reach $pin 0 "no primary pin $pin"
        return
    }
    set problems {}
    if {[$bterm getIoType] ne "INPUT"} {
        lappend problems "$pin is [$bterm getIoType], not INPUT"
    }
    set net [$bterm getNet]
    if {$net eq "NULL"} {
        result reach $pin 0 "the primary pin $pin is on no net"
        return
    }
    foreach other [$net getBTerms] {
        if {$other ne $bterm} {
            lappend problems "primary pin [$other getName] is on net [$net getName]"
        }
    }
    foreach driver [drivers $net] {
        lappend problems "$driver drives net [$net getName]"
    }
    set reached 0
    set total 0
    foreach inst [$::block getInsts] {
        if {[[$inst getMaster] getName] ne $master_name} {
            continue
        }
        incr total
        set iterm [$inst findITerm $pin]
        set on [expr {$iterm eq "NULL" ? "NULL" : [$iterm getNet]}]
        if {$on eq "NULL"} {
            lappend problems "[$inst getName] $pin is on no net"
        } elseif {$on ne $net} {
            set from [drivers $on]
            lappend problems "[$inst getName] $pin is on net [$on getName] from [expr {$from eq "" ? "no driver" : [join $from {, }]}]"
        } else {
            incr reached
        }
    }
    set figures "the primary input reaches $reached of $total $master_name"
    if {[llength [drivers $net]] == 0} {
        append figures " and no cell output"
    }
    if {[llength $problems] > 0} {
        append figures "; [join $problems {; }]"
    }
    result reach $pin [expr {[llength $problems] == 0 && $total > 0}] $figures
}

check_reach pump
check_reach footer

# ---- supplies -----------------------------------------------------------------------

# Union of shapes: two shapes on one layer join when they overlap or touch,
# and all the shapes of one via join.
proc find {item} {
    while {$::parent($item) != $item} {
        set ::parent($item) $::parent($::parent($item))
        set item $::parent($item)
    }
    return $item
}

proc join_items {a b} {
    set ::parent([find $a]) [find $b]
}

# Rail of a supply as the filler draws it: the y range of its pin in an R0
# cell, and whether it lies on the cell edge (a followpin) or inside (a track).
proc rail_of {net_name} {
    set master [[ord::get_db] findMaster $::plan(filler_master)]
    if {$master eq "NULL"} {
        refuse $::source placement "no master $::plan(filler_master)"
    }
    set mterm [$master findMTerm $net_name]
    if {$mterm eq "NULL"} {
        refuse $::source supply "$::plan(filler_master) has no pin $net_name"
    }
    set shapes {}
    foreach mpin [$mterm getMPins] {
        foreach box [$mpin getGeometry] {
            lappend shapes [list [[$box getTechLayer] getName] [$box yMin] [$box yMax]]
        }
    }
    if {[llength $shapes] != 1} {
        refuse $::source supply "$::plan(filler_master) $net_name is [llength $shapes] shapes, not one"
    }
    lassign [lindex $shapes 0] layer low high
    set edge [expr {$low <= 0 || $high >= [$master getHeight]}]
    return [list $layer $low $high $edge [$master getHeight]]
}

proc check_supply {net_name} {
    set net [$::block findNet $net_name]
    if {$net eq "NULL" || [llength [$net getSWires]] == 0} {
        result supply $net_name 0 "$net_name has no special wiring"
        return
    }
    array unset ::parent
    set shapes {}
    set wires 0
    set vias 0
    set entries [llength [$net getSWires]]
    set item 0
    foreach swire [$net getSWires] {
        foreach sbox [$swire getWires] {
            if {[$sbox isVia]} {
                incr vias
                lassign [$sbox getViaXY] vx vy
                set via [$sbox getBlockVia]
                if {$via eq "NULL"} {
                    set via [$sbox getTechVia]
                }
                set first $item
                foreach box [$via getBoxes] {
                    lappend shapes [list [[$box getTechLayer] getName] \
                        [expr {$vx + [$box xMin]}] [expr {$vy + [$box yMin]}] \
                        [expr {$vx + [$box xMax]}] [expr {$vy + [$box yMax]}] 0]
                    set ::parent($item) $item
                    if {$item != $first} {
                        join_items $item $first
                    }
                    incr item
                }
            } else {
                incr wires
                lappend shapes [list [[$sbox getTechLayer] getName] [$sbox xMin] [$sbox yMin] [$sbox xMax] [$sbox yMax] 1]
                set ::parent($item) $item
                incr item
            }
        }
    }
    for {set a 0} {$a < $item} {incr a} {
        lassign [lindex $shapes $a] layer ax0 ay0 ax1 ay1
        for {set b [expr {$a + 1}]} {$b < $item} {incr b} {
            lassign [lindex $shapes $b] other bx0 by0 bx1 by1
            if {$layer eq $other && $ax0 <= $bx1 && $bx0 <= $ax1 && $ay0 <= $by1 && $by0 <= $ay1} {
                join_items $a $b
            }
        }
    }
    set roots [dict create]
    for {set a 0} {$a < $item} {incr a} {
        dict incr roots [find $a]
    }
    set pieces [dict size $roots]
    set problems {}
    if {$pieces != 1} {
        set details {}
        foreach root [dict keys $roots] {
            lassign [lindex $shapes $root] layer x0 y0
            lappend details [format "%s at (%.3f %.3f) um" $layer [um $x0] [um $y0]]
        }
        lappend problems "pieces start from [join [lrange $details 0 3] {, }]"
    }

    # a rail or track on every row
    lassign [rail_of $net_name] layer low high edge height
    set railed 0
    for {set row 0} {$row < $::row_count} {incr row} {
        if {$::row_orient($row) eq "MX"} {
            set y0 [expr {$::row_y($row) + $height - $high}]
            set y1 [expr {$::row_y($row) + $height - $low}]
        } else {
            set y0 [expr {$::row_y($row) + $low}]
            set y1 [expr {$::row_y($row) + $high}]
        }
        set found 0
        foreach shape $shapes {
            lassign $shape on x0 sy0 x1 sy1 is_wire
            if {!$is_wire || $on ne $layer || $sy0 > $y0 || $sy1 < $y1} {
                continue
            }
            if {$edge ? ($x0 <= $::row_x($row) && $x1 >= $::row_end($row)) : ($x0 < $::row_end($row) && $x1 > $::row_x($row))} {
                set found 1
                break
            }
        }
        if {$found} {
            incr railed
        } else {
            lappend problems [format "row %d has no %s %s at y %.3f um" $row $layer \
                [expr {$edge ? "rail across the row" : "track"}] [um [expr {($y0 + $y1) / 2.0}]]]
        }
    }

    # OpenROAD's own check beside it
    utl::redirectStringBegin
    set failed [catch {check_power_grid -net $net_name} message]
    set log [utl::redirectStringEnd]
    set grid "check_power_grid passes"
    if {$failed || [regexp {\[(WARNING|ERROR|CRITICAL)} $log]} {
        set grid "check_power_grid fails"
        set lines [lsearch -all -inline -regexp [split $log "\n"] {\[(WARNING|ERROR|CRITICAL)}]
        lappend problems "check_power_grid: [join [lrange [concat $lines [expr {$failed ? [list $message] : {}}]] 0 2] { | }]"
    }
    set figures [format "%d %s of %d %s and %d %s in %d %s, %s on %d of %d rows, %s" \
        $pieces [expr {$pieces == 1 ? "piece" : "pieces"}] $wires [expr {$wires == 1 ? "wire" : "wires"}] \
        $vias [expr {$vias == 1 ? "via" : "vias"}] $entries \
        [expr {$entries == 1 ? "entry" : "entries"}] [expr {$edge ? "rail" : "track"}] $railed $::row_count $grid]
    if {[llength $problems] > 0} {
        append figures "; [join $problems {; }]"
    }
    result supply $net_name [expr {[llength $problems] == 0}] $figures
}

foreach net_name [fact supplies] {
    check_supply $net_name
}

# ---- hold helpers ---------------------------------------------------------------------

proc check_holdp {} {
    set master_name $::role_cell(hold)
    set pin $::role_pin(hold)
    set isolator_inputs [expr {[dict exists $::roles isolator_input] ? [dict get $::roles isolator_input] : {}}]
    set vgnd_outputs [expr {[dict exists $::roles vgnd_output] ? [dict get $::roles vgnd_output] : {}}]
    set helpers 0
    set on_nets 0
    set problems {}
    foreach inst [$::block getInsts] {
        if {[[$inst getMaster] getName] ne $master_name} {
            continue
        }
        incr helpers
        set iterm [$inst findITerm $pin]
        if {$iterm eq "NULL" || [$iterm getNet] eq "NULL"} {
            continue
        }
        incr on_nets
        set net [$iterm getNet]
        foreach other [$net getITerms] {
            set key [list [[$other getInst] getMaster] [[$other getMTerm] getName]]
            set key [list [[lindex $key 0] getName] [lindex $key 1]]
            set who "[[$other getInst] getName] [[$other getMTerm] getName]"
            if {[lsearch -exact $isolator_inputs $key] >= 0} {
                lappend problems "[$inst getName] $pin shares net [$net getName] with isolator input $who"
            } elseif {[lsearch -exact $vgnd_outputs $key] >= 0} {
                lappend problems "[$inst getName] $pin shares net [$net getName] with VGND-domain output $who"
            }
        }
    }
    if {$helpers == 0} {
        result holdp "$master_name $pin" 1 "no $master_name in the block yet"
        return
    }
    set figures "$helpers $master_name, $on_nets with $pin on a net"
    if {[llength $problems] > 0} {
        append figures "; [join $problems {; }]"
    } else {
        append figures ", none beside an isolator input or a VGND-domain output"
    }
    result holdp "$master_name $pin" [expr {[llength $problems] == 0}] $figures
}

check_holdp

# ---- taps -------------------------------------------------------------------------------

# A point of the cell's own frame in the die, in dbu, and the edge of the
# cell that its n-well (top in R0) or p-well lies on.
proc to_die {inst x y} {
    set box [$inst getBBox]
    set width [[$inst getMaster] getWidth]
    set height [[$inst getMaster] getHeight]
    set x [expr {round($x * $::dbu / 1000.0)}]
    set y [expr {round($y * $::dbu / 1000.0)}]
    switch -- [$inst getOrient] {
        R0   { return [list [expr {[$box xMin] + $x}] [expr {[$box yMin] + $y}]] }
        MX   { return [list [expr {[$box xMin] + $x}] [expr {[$box yMin] + $height - $y}]] }
        MY   { return [list [expr {[$box xMin] + $width - $x}] [expr {[$box yMin] + $y}]] }
        R180 { return [list [expr {[$box xMin] + $width - $x}] [expr {[$box yMin] + $height - $y}]] }
    }
    return ""
}

proc well_of {inst kind} {
    set up [expr {[lsearch -exact {R0 MY} [$inst getOrient]] >= 0}]
    set nwell [expr {$kind eq "pdiff" || $kind eq "well_licon"}]
    set box [$inst getBBox]
    set y [expr {$up == $nwell ? [$box yMax] : [$box yMin]}]
    return "[expr {$nwell ? "n" : "p"}] $y"
}

proc check_taps {} {
    set limit [fact taps.latchup_um]
    set tap_master $::role_cell(tap)
    set problems {}
    set found [dict create]
    set sources [dict create]
    set taps 0

    # taps at the description's sites
    foreach inst [$::block getInsts] {
        if {[[$inst getMaster] getName] ne $tap_master} {
            continue
        }
        incr taps
        set row [instance_row $inst]
        if {![placed $inst] || $row < 0} {
            lappend problems "[$inst getName] is not placed in a row"
            continue
        }
        set site [expr {([[$inst getBBox] xMin] - $::row_x($row)) / double($::site_width)}]
        dict lappend found $row $site
        foreach licon [dict get $::boxes $tap_master] {
            lassign $licon kind x0 y0 x1 y1
            set point [to_die $inst [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
            if {$point eq ""} {
                lappend problems "[$inst getName] is [$inst getOrient], which the check does not measure"
                break
            }
            dict lappend sources [well_of $inst $kind] $point
        }
    }
    set expected 0
    for {set row 0} {$row < $::row_count} {incr row} {
        set at [expr {[dict exists $found $row] ? [dict get $found $row] : {}}]
        foreach site [lindex $::plan(tap_sites) $row] {
            incr expected
            if {[lsearch -exact -real $at $site] < 0} {
                lappend problems "row $row has no $tap_master at site $site"
            }
        }
        foreach site $at {
            if {[lsearch -exact -real [lindex $::plan(tap_sites) $row] $site] < 0} {
                lappend problems [format "row %d has a %s at site %g, where the description has none" $row $tap_master $site]
            }
        }
    }

    # farthest diffusion of each cell from the best tap of its own well
    set worst [dict create]
    foreach inst [$::block getInsts] {
        set master_name [[$inst getMaster] getName]
        if {$master_name eq $tap_master} {
            continue
        }
        set row [instance_row $inst]
        if {![placed $inst]} {
            continue
        }
        if {![dict exists $::sizes $master_name]} {
            lappend problems "$master_name of [$inst getName] has no drawn diffusion to measure"
            continue
        }
        lassign [dict get $::sizes $master_name] width height
        if {round($width * $::dbu / 1000.0) != [[$inst getMaster] getWidth]
            || round($height * $::dbu / 1000.0) != [[$inst getMaster] getHeight]} {
            refuse $::cellfacts cellfacts "$master_name is $width by $height nm there and not in its LEF"
        }
        if {![dict exists $::boxes $master_name]} {
            continue
        }
        foreach kind {ndiff pdiff} {
            set corners {}
            foreach entry [dict get $::boxes $master_name] {
                lassign $entry on x0 y0 x1 y1
                if {$on ne $kind} {
                    continue
                }
                foreach {x y} [list $x0 $y0 $x1 $y0 $x0 $y1 $x1 $y1] {
                    set point [to_die $inst $x $y]
                    if {$point eq ""} {
                        lappend problems "[$inst getName] is [$inst getOrient], which the check does not measure"
                        break
                    }
                    lappend corners $point
                }
            }
            if {[llength $corners] == 0} {
                continue
            }
            set well [well_of $inst $kind]
            set label [expr {$kind eq "ndiff" ? "n-diffusion" : "p-diffusion"}]
            if {![dict exists $sources $well]} {
                lappend problems "[$inst getName] $label has no tap in its well"
                set distance Inf
            } else {
                set distance Inf
                foreach source [dict get $sources $well] {
                    lassign $source sx sy
                    set far 0
                    foreach corner $corners {
                        lassign $corner cx cy
                        set far [expr {max($far, hypot($cx - $sx, $cy - $sy))}]
                    }
                    set distance [expr {min($distance, $far)}]
                }
                set distance [um $distance]
            }
            set key [expr {$row < 0 ? "off" : $row}]
            if {![dict exists $worst $key] || $distance > [lindex [dict get $worst $key] 0]} {
                dict set worst $key [list $distance "[$inst getName] $label"]
            }
        }
    }

    set count_figure "$taps $tap_master of $expected at the description's sites"
    for {set row 0} {$row < $::row_count} {incr row} {
        set row_problems [lsearch -all -inline -glob $problems "row $row *"]
        if {[dict exists $worst $row]} {
            lassign [dict get $worst $row] distance who
            if {$distance >= $limit} {
                lappend row_problems [format "%s is %.2f um from a tap, at or past %g um" $who $distance $limit]
            }
            set figure [format "worst %.2f um at %s" $distance $who]
        } else {
            set figure "no diffusion"
        }
        set figures "$figure, limit $limit um"
        if {[llength $row_problems] > 0} {
            append figures "; [join $row_problems {; }]"
        }
        result taps "row $row" [expr {[llength $row_problems] == 0}] $figures
    }
    set rest [lsearch -all -inline -not -glob $problems "row *"]
    if {[dict exists $worst off]} {
        lappend rest "cells off the rows, worst [lindex [dict get $worst off] 1]"
    }
    set figures $count_figure
    if {[llength $rest] > 0} {
        append figures "; [join $rest {; }]"
    }
    result taps $tap_master [expr {[llength $rest] == 0 && $taps == $expected && [llength $problems] == 0}] $figures
}

check_taps

# ---- report -----------------------------------------------------------------------------

set lines [list "blockcheck $source"]
set failed 0
foreach entry $results {
    lassign $entry rule subject verdict figures
    lappend lines [format "%-8s %-9s %-5s %s" $rule $subject $verdict $figures]
    if {$verdict ne "pass"} {
        incr failed
    }
}
lappend lines "blockcheck: [llength $results] rules, $failed failed"
if {$report ne ""} {
    set channel [open $report.part w]
    puts $channel [join $lines "\n"]
    close $channel
    file rename -force $report.part $report
}
puts [join $lines "\n"]
exit [expr {$failed > 0 ? 1 : 0}]
