# Spec with a key kowcompsizer does not know

cell   comparator_800k
limits signoff/comparator_800k.limits.toml

vdd      1.2
clock_hz 800e3
vcm      0.6
vss      0
load_f   20e-15

full_scale_vpp 1.2
bits           8

paper {
    tracking_clock_hz 200e3
    spike_rate_sps    90e3
    tracking_rate_sps 22.5e3
}
