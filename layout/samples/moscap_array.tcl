# moscap_array samples

olive::samples::add moscap_unit {
    primitive moscap_array
    params {side 10.0 columns 1 rows 1}
}
olive::samples::add moscap_row {
    primitive moscap_array
    params {side 10.0 columns 4 rows 1}
}
olive::samples::add moscap_small {
    primitive moscap_array
    params {side 5.0 columns 3 rows 2}
}
olive::samples::add moscap_wide {
    primitive moscap_array
    params {side 20.0 columns 2 rows 1}
}
olive::samples::add moscap_rows {
    primitive moscap_array
    params {side 10.0 columns 4 rows 3}
}
