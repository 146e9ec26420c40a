# cmim_array samples

olive::samples::add cmim_single {
    primitive cmim_array
    params {w 6.0 l 8.0 rows 2 columns 3 pattern {AAA AAA} dummy_ring 0 spacing 1.0}
}
olive::samples::add cmim_pair {
    primitive cmim_array
    params {w 9.08 l 9.08 rows 1 columns 8 pattern {ABBAABBA} dummy_ring 1 spacing 0.60}
}
olive::samples::add cmim_min {
    primitive cmim_array
    params {w 1.54 l 1.54 rows 2 columns 2 pattern {AB BA} dummy_ring 1 spacing 1.74}
}
