# Energy per decision over the whole conversion and over its compare periods only
source [file join [file dirname [info script]] .. .. benches dynamic_figures.tcl]

foreach path $argv {
    dynamic::read_waveforms $path
    set vdd [dynamic::supply_voltage]
    set half [expr {$vdd / 2}]
    set falls [dynamic::crossings en $half fall]
    set ta [lindex $falls end-1]
    set tb [lindex $falls end]
    set compare [lindex [dynamic::between [dynamic::crossings en $half rise] $ta $tb] 0]
    set decisions [llength [lmap t [dynamic::between [dynamic::crossings clk $half rise] $ta $tb] {
        if {[dynamic::interpolate $dynamic::wave(en) $t] > $half} {set t} else continue
    }]]
    set whole [expr {[dynamic::window_energy $vdd $ta $tb] / $decisions * 1e15}]
    set compare_only [expr {[dynamic::window_energy $vdd $compare $tb] / $decisions * 1e15}]
    puts [format "%s: %d decisions, whole conversion %.1f fJ, compare periods only %.1f fJ" \
        [file tail [file dirname $path]] $decisions $whole $compare_only]
}
