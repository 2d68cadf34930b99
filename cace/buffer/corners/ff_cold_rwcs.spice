* corner ff_cold_rwcs
.lib cornerMOSlv.lib mos_ff
.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_ff
.include sg13g2_bondpad.lib
.option seed=1
.temp -40
