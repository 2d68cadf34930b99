* corner ss_hot_rbcs
.lib cornerMOSlv.lib mos_ss
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_ss
.include sg13g2_bondpad.lib
.option seed=1
.temp 125
