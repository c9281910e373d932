proc device {cell generator parameters} {
    load $cell -silent
    box values 0 0 0 0
    sky130::${generator}_draw [dict merge [sky130::${generator}_defaults] $parameters]
    gds write $cell.gds
}

# Guard rings off: the array draws one n-well with its tap ring for the pair,
# and one substrate ring for the divider.
device ldo_core_pfet sky130_fd_pr__pfet_01v8_lvt {w 10 l 5 nf 1 guard 0}
device ldo_core_res sky130_fd_pr__res_high_po_1p41 {l 129 guard 0}
device ldo_core_cff sky130_fd_pr__cap_mim_m3_1 {w 25 l 25}

quit -noprompt
