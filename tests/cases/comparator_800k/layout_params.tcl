# layout parameters of comparator_800k, written by kowcompsizer views from the sizing record
set cell comparator_800k
set devices {
    pair {w 2 l 4 nf 1 units 4}
    switch_clk {w 0.42 l 0.35 nf 1}
    switch_cut {w 0.42 l 0.35 nf 1}
    mirror_tail {w 4 l 2 nf 19}
    switch_tail_en {w 2 l 0.35 nf 1}
    mirror_diode {w 1 l 2 nf 1}
    switch_diode_en {w 0.42 l 0.35 nf 1}
    latch_n {w 1 l 1 nf 1}
    latch_p {w 0.42 l 1 nf 1}
    reset {w 0.42 l 1 nf 1}
    buffer_n {w 0.42 l 1 nf 1}
    buffer_p {w 0.42 l 1 nf 1}
    nor_n {w 0.42 l 0.35 nf 1}
    nor_p {w 0.42 l 2 nf 1}
    enable_nand_n {w 0.42 l 0.35 nf 1}
    enable_nand_p {w 0.42 l 1 nf 1}
    reset_driver_n {w 0.42 l 0.35 nf 1}
    reset_driver_p {w 0.42 l 2 nf 1}
}
