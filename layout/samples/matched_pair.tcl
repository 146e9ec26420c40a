# matched_pair samples

olive::samples::add mp_nmos_split {
    primitive matched_pair
    params {type nmos w 2.0 l 1.0 fingers 4 dummies 1 source split tie 1 form pair}
}
olive::samples::add mp_nmos_ring {
    primitive matched_pair
    params {type nmos w 2.0 l 1.0 fingers 2 dummies 1 source shared tie 0 form pair}
    ring ptap
}
olive::samples::add mp_pmos_ring {
    primitive matched_pair
    params {type pmos w 2.0 l 2.0 fingers 2 dummies 1 source shared tie 1 form pair}
    ring ntap
}
olive::samples::add mp_nmos_min {
    primitive matched_pair
    params {type nmos w 0.30 l 0.45 fingers 2 dummies 1 source shared tie 1 form pair}
}
olive::samples::add mp_pmos_quad {
    primitive matched_pair
    params {type pmos w 2.0 w2 2.1 l 2.0 fingers 2 dummies 1 source shared tie 1 form quad}
}
olive::samples::add mp_pmos_wells {
    primitive matched_pair
    params {type pmos w 2.0 l 1.0 fingers 2 dummies 1 source split tie 1 form wells}
}
olive::samples::add mp_nmos_single {
    primitive matched_pair
    params {type nmos w 2.0 l 1.0 fingers 1 dummies 1 source split tie 1 form pair}
}
olive::samples::add mp_nmos_over {
    primitive matched_pair
    params {type nmos w 9.485 l 10.0 fingers 2 dummies 1 source shared tie 1 form pair buses over dummy_l 1.0}
}
olive::samples::add mp_pmos_quad_over {
    primitive matched_pair
    params {type pmos w 2.05 w2 2.04 l 10.0 fingers 2 dummies 1 source shared tie 1 form quad
        buses over dummy_l 1.0}
}
olive::samples::add mp_pmos_wells_over {
    primitive matched_pair
    params {type pmos w 1.96 l 4.0 fingers 2 dummies 1 source split tie 1 form wells buses over dummy_l 0.40}
}
olive::samples::add mp_nmos_short_dummy {
    primitive matched_pair
    params {type nmos w 2.0 l 4.0 fingers 4 dummies 2 source split tie 0 form pair dummy_l 0.45}
    ring ptap
}
