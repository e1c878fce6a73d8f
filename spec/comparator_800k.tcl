# Spec of comparator_800k, the comparator of the 800 kHz binary-search ADC.
# kowcompsizer reads this file as a Tcl dict and never evaluates it.
# Paths are relative to the repository root.

cell   comparator_800k
limits signoff/comparator_800k.limits.toml

# Supply, clock and load (V, Hz, F on each output)
vdd      1.2
clock_hz 800e3
vcm      0.6
load_f   20e-15

# ADC (differential full scale in V)
full_scale_vpp 1.2
bits           8

# Reference paper, Section III
# We recompute the rate at the tracking-mode clock from our bit count. The
# two rates are the ones the paper quotes, and they are only printed beside ours.
paper {
    tracking_clock_hz 200e3
    spike_rate_sps    90e3
    tracking_rate_sps 22.5e3
}

# Sizer
# Design targets as fractions of the sign-off limits, and the leakage on a
# latch node as a fraction of half the tail current. The start-up target is
# the mirror gate's droop over a 100 us idle as a fraction of its voltage.
kit sky130A
targets {
    offset_sigma      0.7
    decision_time     0.5
    energy            0.8
    powerdown_current 0.5
    area              0.8
    leakage           0.1
    startup           0.01
}

# Wiring capacitance per net in F that the sizer budgets for the layout,
# from the extraction of layout/comparator.tcl drawn with the record that
# the sizer returned with the earlier budget (sign-off pex, run here on
# 2026-12-24), rounded up to the larger of each pair of nets
wiring {
    dip    7.24e-15
    din    7.24e-15
    lp     6.44e-15
    ln     6.44e-15
    tail   4.02e-15
    tail_a 0.66e-15
    cut_p  0.10e-15
    cut_n  0.10e-15
    tail_b 13.64e-15
    tail_s 13.52e-15
    outp   0.60e-15
    outn   0.60e-15
    clk    3.99e-15
    en     1.89e-15
    ibias  24.73e-15
}
