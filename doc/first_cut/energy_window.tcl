# Energy per decision over the whole conversion and over its compare periods only
source [file join [file dirname [info script]] .. .. benches dynamic_figures.tcl]

proc window_energy {low high vdd} {
    upvar #0 dynamic::wave wave
    set supply [lmap v $wave(vdd) i $wave(supply) {expr {-$v * $i}}]
    set reference [lmap v $wave(vdd) i $wave(meter) {expr {$v * $i}}]
    expr {[dynamic::integral $supply $low $high] + [dynamic::integral $reference $low $high]
        + $vdd * [dynamic::driven_charge clk clock $vdd $low $high]
        + $vdd * [dynamic::driven_charge en enable $vdd $low $high]}
}

foreach path $argv {
    dynamic::read_waveforms $path
    set vdd [dynamic::supply_voltage]
    set falls [dynamic::crossings en [expr {$vdd / 2}] fall]
    set rises [dynamic::crossings en [expr {$vdd / 2}] rise]
    set ta [lindex $falls end-1]
    set tb [lindex $falls end]
    set compare [lindex [dynamic::between $rises $ta $tb] 0]
    set whole [expr {[window_energy $ta $tb $vdd] / 8 * 1e15}]
    set compare_only [expr {[window_energy $compare $tb $vdd] / 8 * 1e15}]
    puts [format "%s: whole conversion %.1f fJ, compare periods only %.1f fJ" \
        [file tail [file dirname $path]] $whole $compare_only]
}
