======================= ========== =========== ====== ====== ====== ====== ====== =========
cell                    guard_ring latchup_lub Metal1 Metal2 Metal3 Metal4 Metal5 TopMetal2
======================= ========== =========== ====== ====== ====== ====== ====== =========
cmim_single             skipped    -           -      -      -      -      -      -
cmim_pair               skipped    -           -      -      -      -      -      -
cmim_min                skipped    -           -      -      -      -      -      -
mp_nmos_split           skipped    4.000       0.250  -      -      -      -      -
mp_nmos_ring            0          3.565       0.250  -      -      -      -      -
mp_pmos_ring            0          -           0.250  -      -      -      -      -
mp_nmos_min             skipped    2.300       1.985  -      -      -      -      -
mp_pmos_quad            skipped    -           0.250  -      -      -      -      -
mp_pmos_wells           0          -           0.250  -      -      -      -      -
mp_nmos_single          skipped    4.000       0.250  -      -      -      -      -
mp_nmos_over            skipped    11.490      0.250  -      -      -      -      -
mp_pmos_quad_over       skipped    -           0.250  -      -      -      -      -
mp_pmos_wells_over      0          -           0.250  -      -      -      -      -
mp_nmos_short_dummy     0          3.865       0.250  -      -      -      -      -
mirror_nmos_1to2        skipped    3.400       0.250  -      -      -      -      -
mirror_nmos_min         skipped    1.700       0.670  -      -      -      -      -
mirror_nmos_cascode     0          3.400       0.250  -      -      -      -      -
mirror_pmos_ring        0          -           0.250  -      -      -      -      -
mirror_pmos_cascode     0          -           0.250  -      -      -      -      -
mirror_pmos_over        skipped    -           0.250  -      -      -      -      -
mirror_nmos_over_ring   0          2.420       0.250  -      -      -      -      -
mirror_nmos_short_dummy skipped    3.400       0.250  -      -      -      -      -
moscap_unit             0          5.775       1.020  -      -      -      -      -
moscap_row              0          5.775       1.020  -      -      -      -      -
moscap_small            0          5.680       1.020  -      -      -      -      -
moscap_wide             0          5.775       1.020  -      -      -      -      -
moscap_rows             0          17.025      1.020  -      -      -      -      -
rs_typ                  skipped    -           0.930  -      -      -      -      -
rs_min                  skipped    -           -      -      -      -      -      -
rs_wide                 skipped    -           0.930  -      -      -      -      -
gmc_integrator          0          10.890      0.250  -      -      -      -      -
======================= ========== =========== ====== ====== ====== ====== ====== =========
