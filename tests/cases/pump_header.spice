* slow_hot
.lib /kit/cornerMOSlv.lib mos_ss
.lib /kit/cornerMOShv.lib mos_ss
.lib /kit/cornerRES.lib res_wcs
.lib /kit/cornerCAP.lib cap_wcs
.lib /kit/cornerHBT.lib hbt_typ
.lib /kit/cornerDIO.lib dio_ss
.option seed=1
.temp 105
.param vdd=1.14
.param coilq=10
