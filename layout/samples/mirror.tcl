# mirror samples

olive::samples::add mirror_nmos_1to2 {
    primitive mirror
    params {type nmos w 2.0 l 2.0 input_fingers 2 output_fingers {4} cascode 0 cascode_l 1.0
        dummies 1 tie 1 ring none}
}
olive::samples::add mirror_nmos_min {
    primitive mirror
    params {type nmos w 0.30 l 0.45 input_fingers 1 output_fingers {2} cascode 0 cascode_l 0.45
        dummies 1 tie 1 ring none}
}
olive::samples::add mirror_nmos_cascode {
    primitive mirror
    params {type nmos w 2.0 l 2.0 input_fingers 2 output_fingers {2 4} cascode 1 cascode_l 1.0
        dummies 1 tie 1 ring ptap}
}
olive::samples::add mirror_pmos_ring {
    primitive mirror
    params {type pmos w 2.0 l 2.0 input_fingers 2 output_fingers {2} cascode 0 cascode_l 1.0
        dummies 1 tie 1 ring ntap}
}
olive::samples::add mirror_pmos_cascode {
    primitive mirror
    params {type pmos w 1.0 l 1.0 input_fingers 1 output_fingers {2} cascode 1 cascode_l 2.0
        dummies 2 tie 0 ring ntap}
}
olive::samples::add mirror_pmos_over {
    primitive mirror
    params {type pmos w 3.515 l 10.0 input_fingers 1 output_fingers {4 4} cascode 0 cascode_l 1.0
        dummies 1 tie 1 ring none buses over dummy_l 1.0}
}
olive::samples::add mirror_nmos_over_ring {
    primitive mirror
    params {type nmos w 1.96 l 2.0 input_fingers 2 output_fingers {2 2} cascode 0 cascode_l 1.0
        dummies 1 tie 0 ring ptap buses over dummy_l 0.45}
}
olive::samples::add mirror_nmos_short_dummy {
    primitive mirror
    params {type nmos w 2.0 l 4.0 input_fingers 2 output_fingers {4} cascode 0 cascode_l 1.0
        dummies 2 tie 1 ring none dummy_l 0.5}
}
