* run at tt, 3.3 V, 27 C, sample 4
.lib /kit/models/cornerMOSlv.lib mos_tt_mismatch
.lib /kit/models/cornerMOShv.lib mos_tt_mismatch
.lib /kit/models/cornerRES.lib res_typ_mismatch
.lib /kit/models/cornerCAP.lib cap_typ_mismatch
.lib /kit/models/cornerHBT.lib hbt_typ_mismatch
.lib /kit/models/cornerDIO.lib dio_tt
.option seed=4 gear reltol=1e-4 itl1=150 klu
.temp 27
.param vdd=3.3
.param pvin=1.8
.param vrail=1.5
.param code=0
