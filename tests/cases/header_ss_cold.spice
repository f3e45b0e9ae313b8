* run at ss_cold, 3.0 V, -40 C, sample 7
.lib /kit/models/cornerMOSlv.lib mos_ss_mismatch
.lib /kit/models/cornerMOShv.lib mos_ss_mismatch
.lib /kit/models/cornerRES.lib res_wcs_mismatch
.lib /kit/models/cornerCAP.lib cap_wcs_mismatch
.lib /kit/models/cornerHBT.lib hbt_wcs_mismatch
.lib /kit/models/cornerDIO.lib dio_ss
.option seed=7 gear reltol=1e-4 itl1=500
.temp -40
.param vdd=3.0
.param pvin=1.8
.param vrail=1.0
