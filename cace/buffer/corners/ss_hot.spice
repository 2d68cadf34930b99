* corner ss_hot
.lib cornerMOSlv.lib mos_ss
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_ss
.include sg13g2_bondpad.lib
.option seed=1
.temp 125
