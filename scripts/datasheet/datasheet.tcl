# One-page datasheets of the library's cells
# Writes FOLDER/CELL.rst with CELL.svg and CELL_delay.svg for every cell with outputs, and
# FOLDER/index.rst, from the build's Liberty, LEF, layouts, schematics, library report and the
# figures that signoff sim left for the levels and vddmin benches.

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] common.tcl]
source [file join $here sheets.tcl]
set root [file dirname [file dirname $here]]
set generator scripts/datasheet/datasheet.tcl

if {$argc != 3} { fail "usage: tclsh scripts/datasheet/datasheet.tcl FOLDER LEVELS_CSV VDDMIN_CSV" }
lassign $argv folder levels_csv vddmin_csv
set start [clock milliseconds]

if {[catch {
    set corners [chosen_corners {}]
    set cells [described_cells]
    set fills [lmap cell [library_cells] { expr {$cell in $cells ? [continue] : $cell} }]

    # Views of the build
    set paths {}
    foreach corner $corners { dict set paths $corner [file join $root build lib reed_slice__$corner.lib] }
    set libraries [sheet::libraries $paths $corners $cells]
    set levels [sheet::read_values $levels_csv]
    set vddmin [sheet::read_values $vddmin_csv]
    set spec [sheet::spec_rows [file join $root signoff reed_slice.limits.toml]]
    set report_path [file join $root build library_report.rst]
    if {![file readable $report_path]} { error "no library report at $report_path (run make report first)" }
    set report [read_text $report_path]
    set energy_rows [lrange [lindex [sheet::rst_tables $report "Standing current and energy per cycle" "build/library_report.rst"] 1] 1 end]
    set bipolar_table [lindex [sheet::rst_tables $report "Vertical bipolar estimate" "build/library_report.rst"] 0]
    set spec_cells [lindex [sheet::rst_tables [read_text [file join $root doc spec.rst]] Cells doc/spec.rst] 0]
    set kit_lef [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]
    set kit_text [read_text $kit_lef]

    # The FO4 point of each corner, from dt_inv_1's own arc
    set points {}
    foreach corner $corners {
        set unit [lindex [sheet::timing_arcs [dict get $libraries $corner] dt_inv_1] 0]
        if {$unit eq ""} { error "the library of $corner has no arc of dt_inv_1" }
        dict set points $corner [sheet::fo4_point $unit]
    }

    file delete -force $folder
    file mkdir $folder
    set rows {}
    set plotted {}
    foreach cell $cells {
        set description [char::read_description [file join $root cells $cell $cell.char]]
        set results {}
        foreach corner $corners {
            dict set results $corner [liberty::read_result [file join $root build char $corner $cell.tcl] -corner $corner -cell $cell]
        }

        # Size from the LEF, and the kit's cell of the same function
        lassign [sheet::lef_size [file join $root build lef $cell.lef]] width height
        set sites [expr {int(round($width / $sheet::site))}]
        set kit {}
        if {[dict exists $sheet::kit_cells $cell]} {
            set name [dict get $sheet::kit_cells $cell]
            if {![regexp "MACRO $name\\s.*?SIZE\\s+(\\S+)\\s+BY\\s+(\\S+)\\s*;" $kit_text -> kit_width kit_height]} { error "$kit_lef gives no SIZE of $name" }
            set kit [list $name $kit_width $kit_height]
        }

        # Construction from the specification's cell table
        set entry [lsearch -inline -index 0 $spec_cells $cell]
        if {$entry eq ""} { error "doc/spec.rst has no row of $cell in its Cells table" }

        # Figures of the benches and the report
        set cell_levels [sheet::row_values $levels levels_$cell $spec $corners]
        set cell_vddmin [sheet::row_values $vddmin vddmin_$cell $spec [lindex $corners 1]]
        set cell_vddmin [expr {[dict size $cell_vddmin] ? [dict get $cell_vddmin [lindex $corners 1]] : ""}]
        set energy [lmap row $energy_rows { expr {[lindex $row 0] eq $cell ? [lrange $row 1 end] : [continue]} }]
        set bipolar {}
        set found [lsearch -inline -index 0 $bipolar_table $cell]
        if {$found ne ""} {
            foreach corner [lrange [lindex $bipolar_table 0] 1 end] share [lrange $found 1 end] { dict set bipolar $corner $share }
        }

        set data [dict create cell $cell construction [lindex $entry 2] description $description corners $corners \
            libraries $libraries results $results size [list $width $height $sites [expr {$width * $height}]] kit $kit \
            points $points energy $energy bipolar $bipolar levels $cell_levels vddmin $cell_vddmin generator $generator]
        write_text [file join $folder $cell.rst] [sheet::page $data]
        set mag [file join $root cells $cell $cell.mag]
        write_text [file join $folder $cell.svg] [sheet::layout_svg $cell [sheet::mag_rects $mag] $generator]

        # Delay plot and the index row
        set arcs {}
        foreach corner $corners {
            set arc [lindex [sheet::timing_arcs [dict get $libraries $corner] $cell] 0]
            if {$arc ne ""} { dict set arcs $corner $arc }
        }
        set flop [sheet::flop [dict get $libraries [lindex $corners 0]] $cell]
        set function [join [sheet::functions_text [dict get $description outputs] [dict get $description functions] $flop] ", "]
        set fo4 {}
        if {[dict size $arcs] == [llength $corners]} {
            write_text [file join $folder ${cell}_delay.svg] [sheet::delay_svg $cell $arcs $points $corners $generator]
            lappend plotted $cell
            foreach corner [lrange $corners 0 1] {
                set arc [dict get $arcs $corner]
                set point [dict get $points $corner]
                lappend fo4 [sheet::figure [expr {([sheet::at $arc cell_rise $point] + [sheet::at $arc cell_fall $point]) / 2.0}] 1e9]
            }
        } else {
            set fo4 {- -}
        }
        set fanout [tcl::mathfunc::min {*}[lmap corner $corners {
            tcl::mathfunc::min {*}[lmap output [dict get $description outputs] { dict get $libraries $corner cells $cell pins $output max_fanout }]
        }]]
        lappend rows [list $cell $function [format %.2f [expr {$width * $height}]] {*}$fo4 \
            [sheet::figure [dict get $libraries [lindex $corners 0] cells $cell leakage_power] 1e9] $fanout]
        puts "datasheet: wrote $cell"
    }

    # Fill cells by their LEF width
    set fill_rows {}
    foreach cell $fills {
        set width [lindex [sheet::lef_size [file join $root build lef $cell.lef]] 0]
        lappend fill_rows [list $cell [format %.2f $width] [expr {int(round($width / $sheet::site))}]]
    }
    write_text [file join $folder index.rst] [sheet::index $rows $fill_rows $corners $generator]
    sheet::check_pages $folder $cells $plotted
} message]} { fail $message }
puts "datasheet: wrote [llength $cells] pages and the index in $folder in [expr {[clock milliseconds] - $start}] ms"
