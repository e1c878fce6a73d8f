# Spec naming a limits file that does not exist

cell   comparator_800k
limits tests/cases/figures/absent.limits.toml

vdd      1.2
clock_hz 800e3
vcm      0.6
load_f   20e-15

full_scale_vpp 1.2
bits           8

paper {
    tracking_clock_hz 200e3
    spike_rate_sps    90e3
    tracking_rate_sps 22.5e3
}
