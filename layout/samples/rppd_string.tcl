# rppd_string samples

olive::samples::add rs_typ {
    primitive rppd_string
    params {w 0.50 l 10.0 segments 8 dummies 1}
}
olive::samples::add rs_min {
    primitive rppd_string
    params {w 0.50 l 0.50 segments 1 dummies 0}
}
olive::samples::add rs_wide {
    primitive rppd_string
    params {w 2.0 l 5.0 segments 3 dummies 2}
}
