# Crossings

<!-- written by scripts/records.py from the run below; do not edit by hand -->

Each block's shortest bench once at the corners where the specification's ranges cross: slow and cold at the highest supply, fast and hot at the lowest, and the passives' corners against the other MOS corner. records/crossings.toml holds the six corners and includes the sign-off's own configuration, so the benches and rows are CI's; it lives outside signoff/, so CI does not run it. Each run's deck is checked to carry its corner's AVDD and temperature.

Every figure is judged against its row's limit. The offset has no mismatch sample (the nominal circuit's systematic offset), judged as a value against offset_raw's limit, which CI holds as mean +-3 sigma of 30; the headroom runs at codes 0 and 63 only.

From `make crossings` on commit 1319888, schematic. A run that printed no figure is written with its first error line.

| case | block or input | command |
|---|---|---|
| stab | buffer | `signoff sim records/crossings.toml stab --corner ss_cold_3v6,ff_hot_3v0,ff_wcs_27,ff_wcs_85,ss_bcs_27,ss_bcs_cold -j 2 --out build/signoff/crossings/stab` |
| dc | core | `signoff sim records/crossings.toml dc --corner ss_cold_3v6,ff_hot_3v0,ff_wcs_27,ff_wcs_85,ss_bcs_27,ss_bcs_cold -j 2 --out build/signoff/crossings/dc` |
| headroom | core | `signoff sim records/crossings.toml headroom --corner ss_cold_3v6,ff_hot_3v0,ff_wcs_27,ff_wcs_85,ss_bcs_27,ss_bcs_cold --at code=0,63 -j 2 --out build/signoff/crossings/headroom` |
| offset | offset | `signoff sim records/crossings.toml offset --corner ss_cold_3v6,ff_hot_3v0,ff_wcs_27,ff_wcs_85,ss_bcs_27,ss_bcs_cold --at vrail=1.0,1.5 --at range=0,1 --at code=0,31,63 --samples 0 -j 2 --out build/signoff/crossings/offset` |
| selector | core | `signoff sim records/crossings.toml selector --corner ss_cold_3v6,ff_hot_3v0,ff_wcs_27,ff_wcs_85,ss_bcs_27,ss_bcs_cold -j 2 --out build/signoff/crossings/selector` |
| loops | references and followers | `signoff sim records/crossings.toml loops --corner ss_cold_3v6,ff_hot_3v0,ff_wcs_27,ff_wcs_85,ss_bcs_27,ss_bcs_cold -j 2 --out build/signoff/crossings/loops` |
| startup | bias | `signoff sim records/crossings.toml startup --corner ss_cold_3v6,ff_hot_3v0,ff_wcs_27,ff_wcs_85,ss_bcs_27,ss_bcs_cold -j 2 --out build/signoff/crossings/startup` |

Each row's figures, their span over the case's conditions, and every miss:

| | stab | dc | headroom | offset | selector | loops | startup |
|---|---|---|---|---|---|---|---|
| ss_cold_3v6 | buffer_pm: pm_deg 79.71: 1 pass | dc_gain: gain 3.992 to 3.998: 4 pass | headroom_vds: vds_min 0.2803 to 0.4586: 2 pass | offset_raw: vos_mv 0.1091 to 0.2486: 12 pass | selector_leak: leak_mv 0.6398 to 1.016: 2 pass | vref_pm: pm_vref_deg 72.1 to 72.2: 2 pass<br>gm1_follower_pm: pm_gm1_deg 53.96 to 71.44: 2 of 4 miss, 54.19 at code=0, 53.96 at code=0<br>gm2_follower_pm: pm_gm2_deg 73.51 to 91.01: 4 pass | t_ref_us, t_us, t_vsense_us at -: error: doAnalyses: TRAN:  Timestep too small; time = 5.32313e-06, timestep = 6.25e-19: trouble wi |
| ff_hot_3v0 | buffer_pm: pm_deg 62.84: 1 pass | dc_gain: gain 3.986 to 3.992: 3 pass<br>gain at tank=2 vrail=1.5: error: Error: Transient op failed, timestep too small | headroom_vds: vds_min 0.0004986 to 0.3148: 1 of 2 miss, 0.0004986 at code=63.0 | offset_raw: vos_mv 0.3614 to 1.275: 12 pass | selector_leak: leak_mv 2.427 to 3.584: 2 pass | vref_pm: pm_vref_deg 83.19 to 83.28: 2 pass<br>gm1_follower_pm: pm_gm1_deg 44.72 to 63.82: 3 of 4 miss, 44.72 at code=0, 45.17 at code=0, 57.78 at code=63<br>gm2_follower_pm: pm_gm2_deg 60.4 to 86.4: 4 pass | bias_startup: t_us 2.236 to 9.512: 2 pass<br>ref_startup: t_ref_us 3.648 to 10.91: 2 pass<br>vsense_startup: t_vsense_us 74.08 to 81.26: 2 pass |
| ff_wcs_27 | buffer_pm: pm_deg 80.89: 1 pass | dc_gain: gain 3.992 to 3.993: 4 pass | headroom_vds: vds_min 0.3705 to 0.5559: 2 pass | offset_raw: vos_mv 0.2837 to 1.412: 12 pass | selector_leak: leak_mv 0.9988 to 1.524: 2 pass | pm_gm1_deg, pm_gm2_deg, pm_vref_deg at code=0: error: Error: Transient op failed, timestep too small<br>vref_pm: pm_vref_deg 81.22: 1 pass<br>gm1_follower_pm: pm_gm1_deg 68.69 to 76.26: 2 pass<br>gm2_follower_pm: pm_gm2_deg 89.38 to 89.96: 2 pass | bias_startup: t_us 3.355 to 11.43: 2 pass<br>ref_startup: t_ref_us 6.89 to 14.97: 2 pass<br>vsense_startup: t_vsense_us 169.2 to 177.1: 2 pass |
| ff_wcs_85 | buffer_pm: pm_deg 79.66: 1 pass | dc_gain: gain 3.974 to 3.996: 4 pass | headroom_vds: vds_min 0.3794 to 0.6075: 2 pass | offset_raw: vos_mv 0.7195 to 2.31: 12 pass | selector_leak: leak_mv 2.52 to 2.537: 2 pass | vref_pm: pm_vref_deg 83.77 to 83.88: 2 pass<br>gm1_follower_pm: pm_gm1_deg 50.15 to 81.41: 2 of 4 miss, 50.15 at code=0, 53.28 at code=0<br>gm2_follower_pm: pm_gm2_deg 69.26 to 89.19: 4 pass | bias_startup: t_us 1.903 to 8.873: 2 pass<br>ref_startup: t_ref_us 4.292 to 11.13: 2 pass<br>vsense_startup: t_vsense_us 145.6 to 152.7: 2 pass |
| ss_bcs_27 | buffer_pm: pm_deg 68.22: 1 pass | dc_gain: gain 3.985 to 3.992: 4 pass | headroom_vds: vds_min 0.2646 to 0.4322: 2 pass | offset_raw: vos_mv 0.1014 to 0.32: 12 pass | selector_leak: leak_mv 1.592 to 2.583: 2 pass | vref_pm: pm_vref_deg 80.89 to 80.98: 2 pass<br>gm1_follower_pm: pm_gm1_deg 47.36 to 61.61: 2 of 4 miss, 47.7 at code=0, 47.36 at code=0<br>gm2_follower_pm: pm_gm2_deg 63.57 to 87.85: 4 pass | bias_startup: t_us 4.766 to 11.53: 2 pass<br>ref_startup: t_ref_us 7.328 to 14.09: 2 pass<br>vsense_startup: t_vsense_us 90.49 to 97.2: 2 pass |
| ss_bcs_cold | buffer_pm: pm_deg 70.05: 1 pass | dc_gain: gain 3.977 to 3.989: 4 pass | headroom_vds: vds_min 0.1918 to 0.3599: 1 of 2 miss, 0.1918 at code=0.0 | offset_raw: vos_mv 0.1009 to 0.4199: 12 pass | selector_leak: leak_mv 0.991 to 1.617: 2 pass | vref_pm: pm_vref_deg 76.5 to 76.58: 2 pass<br>gm1_follower_pm: pm_gm1_deg 45.86 to 57.33: 4 of 4 miss, 46.17 at code=0, 45.86 at code=0, 57.33 at code=63, 56.89 at code=63<br>gm2_follower_pm: pm_gm2_deg 65.7 to 88.83: 4 pass | t_ref_us, t_us, t_vsense_us at -: error: doAnalyses: TRAN:  Timestep too small; time = 5.62664e-06, timestep = 6.25e-19: trouble wi |

Rows: buffer_pm at least 60; dc_gain 3.8 to 4.2; headroom_vds at least 0.25; offset_raw -25 to 25; selector_leak at most 5; vref_pm at least 60; gm1_follower_pm at least 60; gm2_follower_pm at least 60; bias_startup at most 50; ref_startup at most 50; vsense_startup at most 250.

Misses: dc at ff_hot_3v0 tank=2 vrail=1.5: gain not printed (Error: Transient op failed, timestep too small); headroom at ff_hot_3v0 code=63.0: headroom_vds 0.0004986; headroom at ss_bcs_cold code=0.0: headroom_vds 0.1918; loops at ff_hot_3v0 code=0: gm1_follower_pm 44.72; loops at ff_hot_3v0 code=0: gm1_follower_pm 45.17; loops at ff_hot_3v0 code=63: gm1_follower_pm 57.78; loops at ff_wcs_27 code=0: pm_gm1_deg, pm_gm2_deg, pm_vref_deg not printed (Error: Transient op failed, timestep too small); loops at ff_wcs_85 code=0: gm1_follower_pm 50.15; loops at ff_wcs_85 code=0: gm1_follower_pm 53.28; loops at ss_bcs_27 code=0: gm1_follower_pm 47.7; loops at ss_bcs_27 code=0: gm1_follower_pm 47.36; loops at ss_bcs_cold code=0: gm1_follower_pm 46.17; loops at ss_bcs_cold code=0: gm1_follower_pm 45.86; loops at ss_bcs_cold code=63: gm1_follower_pm 57.33; loops at ss_bcs_cold code=63: gm1_follower_pm 56.89; loops at ss_cold_3v6 code=0: gm1_follower_pm 54.19; loops at ss_cold_3v6 code=0: gm1_follower_pm 53.96; startup at ss_bcs_cold -: t_ref_us, t_us, t_vsense_us not printed (doAnalyses: TRAN:  Timestep too small; time = 5.62664e-06, timestep = 6.25e-19: trouble wi); startup at ss_cold_3v6 -: t_ref_us, t_us, t_vsense_us not printed (doAnalyses: TRAN:  Timestep too small; time = 5.32313e-06, timestep = 6.25e-19: trouble wi).
