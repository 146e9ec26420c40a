* Datasheet corners
*
* Each section loads the kit's model sections in the order that the sign-off
* writes them, because a mismatch seed draws its devices in that order. The
* kit's .spiceinit puts the model folder on the sourcepath.

.lib tt
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
.include sg13g2_bondpad.lib
.temp 27
.endl tt

.lib ss_hot
.lib cornerMOSlv.lib mos_ss
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_ss
.include sg13g2_bondpad.lib
.temp 85
.endl ss_hot

.lib ff_cold
.lib cornerMOSlv.lib mos_ff
.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_ff
.include sg13g2_bondpad.lib
.temp -40
.endl ff_cold

.lib sf
.lib cornerMOSlv.lib mos_sf
.lib cornerMOShv.lib mos_sf
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
.include sg13g2_bondpad.lib
.temp 27
.endl sf

.lib fs
.lib cornerMOSlv.lib mos_fs
.lib cornerMOShv.lib mos_fs
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
.include sg13g2_bondpad.lib
.temp 27
.endl fs

.lib tt_mismatch
.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerMOShv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ_mismatch
.lib cornerCAP.lib cap_typ_mismatch
.lib cornerHBT.lib hbt_typ_mismatch
.lib cornerDIO.lib dio_tt
.include sg13g2_bondpad.lib
.temp 27
.endl tt_mismatch
