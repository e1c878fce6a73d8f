# Small lookup tables for the tests, in the layout that kowcompsizer lut writes

namespace eval synthetic_tables {
    variable stored {id gm gds gmbs vth cgg cgs cgd cdd capbd}
}

proc synthetic_tables::header {device polarity grid} {
    variable stored
    set devices {}
    foreach length [dict get $grid l] {
        foreach width [dict get $grid w] {
            lappend devices [list $length $width]
        }
    }
    dict create format $kowcompsizer::lut::format tool "kowcompsizer test" \
        device $device model sky130_fd_pr__$device polarity $polarity \
        corner tt process tt temp 27 kit /nowhere/sky130.lib.spice \
        model_files {sky130.lib.spice 0123} sw_mm_vth0 0.005 simulator ngspice-45 \
        options {} grid $grid order {vsb vds vgs} devices $devices stored $stored
}

# Body from a command prefix that is given the quantity and the grid indices
# of l, w, vsb, vds and vgs, and returns the value
proc synthetic_tables::body {header generator} {
    set grid [dict get $header grid]
    set doubles {}
    set bulk 0
    foreach -> [dict get $grid vsb] {
        set drain 0
        foreach -> [dict get $grid vds] {
            set gate 0
            foreach vgs [dict get $grid vgs] {
                lappend doubles $vgs
                set length 0
                foreach -> [dict get $grid l] {
                    set width 0
                    foreach -> [dict get $grid w] {
                        foreach quantity [dict get $header stored] {
                            lappend doubles [{*}$generator $quantity $length $width $bulk $drain $gate]
                        }
                        incr width
                    }
                    incr length
                }
                incr gate
            }
            incr drain
        }
        incr bulk
    }
    if {[llength $doubles] != [dict get [kowcompsizer::lut::layout $header] doubles]} {
        error "synthetic body of [llength $doubles] doubles does not fit its header"
    }
    binary format q* $doubles
}
