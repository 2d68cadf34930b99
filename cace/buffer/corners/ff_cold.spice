* corner ff_cold
.lib cornerMOSlv.lib mos_ff
.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_ff
.include sg13g2_bondpad.lib
.option seed=1
.temp -40
