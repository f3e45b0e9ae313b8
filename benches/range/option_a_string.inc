* Sub-strings of range option (a), written by benches/range/option_a_strings.py

* the head of one sub-string: R1(0) less the selector, shared by every code
.subckt option_a_head head t0 bn
* 8 pieces at w=4.5u, each as 4 instances
xrh0 head h0 bn rhigh w=4.5u l=7.284u
xrh1 h0 h1 bn rhigh w=4.5u l=7.284u
xrh2 h1 h2 bn rhigh w=4.5u l=7.284u
xrh3 h2 h3 bn rhigh w=4.5u l=7.284u
xrh4 h3 h4 bn rhigh w=4.5u l=7.284u
xrh5 h4 h5 bn rhigh w=4.5u l=7.284u
xrh6 h5 h6 bn rhigh w=4.5u l=7.284u
xrh7 h6 h7 bn rhigh w=4.5u l=7.284u
xrh8 h7 h8 bn rhigh w=4.5u l=7.284u
xrh9 h8 h9 bn rhigh w=4.5u l=7.284u
xrh10 h9 h10 bn rhigh w=4.5u l=7.284u
xrh11 h10 h11 bn rhigh w=4.5u l=7.284u
xrh12 h11 h12 bn rhigh w=4.5u l=7.284u
xrh13 h12 h13 bn rhigh w=4.5u l=7.284u
xrh14 h13 h14 bn rhigh w=4.5u l=7.284u
xrh15 h14 h15 bn rhigh w=4.5u l=7.284u
xrh16 h15 h16 bn rhigh w=4.5u l=7.284u
xrh17 h16 h17 bn rhigh w=4.5u l=7.284u
xrh18 h17 h18 bn rhigh w=4.5u l=7.284u
xrh19 h18 h19 bn rhigh w=4.5u l=7.284u
xrh20 h19 h20 bn rhigh w=4.5u l=7.284u
xrh21 h20 h21 bn rhigh w=4.5u l=7.284u
xrh22 h21 h22 bn rhigh w=4.5u l=7.284u
xrh23 h22 h23 bn rhigh w=4.5u l=7.284u
xrh24 h23 h24 bn rhigh w=4.5u l=7.284u
xrh25 h24 h25 bn rhigh w=4.5u l=7.284u
xrh26 h25 h26 bn rhigh w=4.5u l=7.284u
xrh27 h26 h27 bn rhigh w=4.5u l=7.284u
xrh28 h27 h28 bn rhigh w=4.5u l=7.284u
xrh29 h28 h29 bn rhigh w=4.5u l=7.284u
xrh30 h29 h30 bn rhigh w=4.5u l=7.284u
xrh31 h30 t0 bn rhigh w=4.5u l=7.284u
.ends option_a_head

* the tapped tail of one sub-string and its selector; out is the selected tap
.subckt option_a_tail t0 out bn bs avdd wl tap=0 grp=0
* tap segments, minimum width
xr1 t0 t1 bn rhigh w=0.5u l=0.815u
xr2 t1 t2 bn rhigh w=0.5u l=0.852u
xr3 t2 t3 bn rhigh w=0.5u l=0.890u
xr4 t3 t4 bn rhigh w=0.5u l=0.929u
xr5 t4 t5 bn rhigh w=0.5u l=0.970u
xr6 t5 t6 bn rhigh w=0.5u l=1.013u
xr7 t6 t7 bn rhigh w=0.5u l=1.058u
xr8 t7 t8 bn rhigh w=0.5u l=1.104u
xr9 t8 t9 bn rhigh w=0.5u l=1.152u
xr10 t9 t10 bn rhigh w=0.5u l=1.202u
xr11 t10 t11 bn rhigh w=0.5u l=1.254u
xr12 t11 t12 bn rhigh w=0.5u l=1.308u
xr13 t12 t13 bn rhigh w=0.5u l=1.364u
xr14 t13 t14 bn rhigh w=0.5u l=1.423u
xr15 t14 t15 bn rhigh w=0.5u l=1.484u
xr16 t15 t16 bn rhigh w=0.5u l=1.547u
xr17 t16 t17 bn rhigh w=0.5u l=1.613u
xr18 t17 t18 bn rhigh w=0.5u l=1.682u
xr19 t18 t19 bn rhigh w=0.5u l=1.753u
xr20 t19 t20 bn rhigh w=0.5u l=1.827u
xr21 t20 t21 bn rhigh w=0.5u l=1.904u
xr22 t21 t22 bn rhigh w=0.5u l=1.984u
xr23 t22 t23 bn rhigh w=0.5u l=2.067u
xr24 t23 t24 bn rhigh w=0.5u l=2.154u
xr25 t24 t25 bn rhigh w=0.5u l=2.244u
xr26 t25 t26 bn rhigh w=0.5u l=2.338u
xr27 t26 t27 bn rhigh w=0.5u l=2.435u
xr28 t27 t28 bn rhigh w=0.5u l=2.537u
xr29 t28 t29 bn rhigh w=0.5u l=2.642u
xr30 t29 t30 bn rhigh w=0.5u l=2.752u
xr31 t30 t31 bn rhigh w=0.5u l=2.866u
xr32 t31 t32 bn rhigh w=0.5u l=2.984u
xr33 t32 t33 bn rhigh w=0.5u l=3.108u
xr34 t33 t34 bn rhigh w=0.5u l=3.236u
xr35 t34 t35 bn rhigh w=0.5u l=3.369u
xr36 t35 t36 bn rhigh w=0.5u l=3.508u
xr37 t36 t37 bn rhigh w=0.5u l=3.652u
xr38 t37 t38 bn rhigh w=0.5u l=3.803u
xr39 t38 t39 bn rhigh w=0.5u l=3.959u
xr40 t39 t40 bn rhigh w=0.5u l=4.121u
xr41 t40 t41 bn rhigh w=0.5u l=4.290u
xr42 t41 t42 bn rhigh w=0.5u l=4.465u
xr43 t42 t43 bn rhigh w=0.5u l=4.648u
xr44 t43 t44 bn rhigh w=0.5u l=4.838u
xr45 t44 t45 bn rhigh w=0.5u l=5.035u
xr46 t45 t46 bn rhigh w=0.5u l=5.241u
xr47 t46 t47 bn rhigh w=0.5u l=5.454u
xr48 t47 t48 bn rhigh w=0.5u l=5.676u
xr49 t48 t49 bn rhigh w=0.5u l=5.907u
xr50 t49 t50 bn rhigh w=0.5u l=6.148u
xr51 t50 t51 bn rhigh w=0.5u l=6.397u
xr52 t51 t52 bn rhigh w=0.5u l=6.657u
xr53 t52 t53 bn rhigh w=0.5u l=6.928u
xr54 t53 t54 bn rhigh w=0.5u l=7.209u
xr55 t54 t55 bn rhigh w=0.5u l=7.501u
xr56 t55 t56 bn rhigh w=0.5u l=7.805u
xr57 t56 t57 bn rhigh w=0.5u l=8.121u
xr58 t57 t58 bn rhigh w=0.5u l=8.450u
xr59 t58 t59 bn rhigh w=0.5u l=8.792u
xr60 t59 t60 bn rhigh w=0.5u l=9.147u
xr61 t60 t61 bn rhigh w=0.5u l=9.517u
xr62 t61 t62 bn rhigh w=0.5u l=9.902u
xr63 t62 t63 bn rhigh w=0.5u l=10.302u
* tap switches into group nodes
.if (tap == 0)
xmt0 t0 avdd n0 bs sg13_hv_nmos w=4u l=0.45u ng=4
.else
xmt0 t0 wl n0 bs sg13_hv_nmos w=4u l=0.45u ng=4
.endif
.if (tap == 1)
xmt1 t1 avdd n0 bs sg13_hv_nmos w=4u l=0.45u ng=4
.else
xmt1 t1 wl n0 bs sg13_hv_nmos w=4u l=0.45u ng=4
.endif
.if (tap == 2)
xmt2 t2 avdd n0 bs sg13_hv_nmos w=4u l=0.45u ng=4
.else
xmt2 t2 wl n0 bs sg13_hv_nmos w=4u l=0.45u ng=4
.endif
.if (tap == 3)
xmt3 t3 avdd n0 bs sg13_hv_nmos w=4u l=0.45u ng=4
.else
xmt3 t3 wl n0 bs sg13_hv_nmos w=4u l=0.45u ng=4
.endif
.if (tap == 4)
xmt4 t4 avdd n0 bs sg13_hv_nmos w=4u l=0.45u ng=4
.else
xmt4 t4 wl n0 bs sg13_hv_nmos w=4u l=0.45u ng=4
.endif
.if (tap == 5)
xmt5 t5 avdd n0 bs sg13_hv_nmos w=4u l=0.45u ng=4
.else
xmt5 t5 wl n0 bs sg13_hv_nmos w=4u l=0.45u ng=4
.endif
.if (tap == 6)
xmt6 t6 avdd n0 bs sg13_hv_nmos w=4u l=0.45u ng=4
.else
xmt6 t6 wl n0 bs sg13_hv_nmos w=4u l=0.45u ng=4
.endif
.if (tap == 7)
xmt7 t7 avdd n0 bs sg13_hv_nmos w=4u l=0.45u ng=4
.else
xmt7 t7 wl n0 bs sg13_hv_nmos w=4u l=0.45u ng=4
.endif
.if (tap == 0)
xmt8 t8 avdd n1 bs sg13_hv_nmos w=4u l=0.45u ng=4
.else
xmt8 t8 wl n1 bs sg13_hv_nmos w=4u l=0.45u ng=4
.endif
.if (tap == 1)
xmt9 t9 avdd n1 bs sg13_hv_nmos w=4u l=0.45u ng=4
.else
xmt9 t9 wl n1 bs sg13_hv_nmos w=4u l=0.45u ng=4
.endif
.if (tap == 2)
xmt10 t10 avdd n1 bs sg13_hv_nmos w=4u l=0.45u ng=4
.else
xmt10 t10 wl n1 bs sg13_hv_nmos w=4u l=0.45u ng=4
.endif
.if (tap == 3)
xmt11 t11 avdd n1 bs sg13_hv_nmos w=4u l=0.45u ng=4
.else
xmt11 t11 wl n1 bs sg13_hv_nmos w=4u l=0.45u ng=4
.endif
.if (tap == 4)
xmt12 t12 avdd n1 bs sg13_hv_nmos w=4u l=0.45u ng=4
.else
xmt12 t12 wl n1 bs sg13_hv_nmos w=4u l=0.45u ng=4
.endif
.if (tap == 5)
xmt13 t13 avdd n1 bs sg13_hv_nmos w=4u l=0.45u ng=4
.else
xmt13 t13 wl n1 bs sg13_hv_nmos w=4u l=0.45u ng=4
.endif
.if (tap == 6)
xmt14 t14 avdd n1 bs sg13_hv_nmos w=4u l=0.45u ng=4
.else
xmt14 t14 wl n1 bs sg13_hv_nmos w=4u l=0.45u ng=4
.endif
.if (tap == 7)
xmt15 t15 avdd n1 bs sg13_hv_nmos w=4u l=0.45u ng=4
.else
xmt15 t15 wl n1 bs sg13_hv_nmos w=4u l=0.45u ng=4
.endif
.if (tap == 0)
xmt16 t16 avdd n2 bs sg13_hv_nmos w=4u l=0.45u ng=4
.else
xmt16 t16 wl n2 bs sg13_hv_nmos w=4u l=0.45u ng=4
.endif
.if (tap == 1)
xmt17 t17 avdd n2 bs sg13_hv_nmos w=4u l=0.45u ng=4
.else
xmt17 t17 wl n2 bs sg13_hv_nmos w=4u l=0.45u ng=4
.endif
.if (tap == 2)
xmt18 t18 avdd n2 bs sg13_hv_nmos w=4u l=0.45u ng=4
.else
xmt18 t18 wl n2 bs sg13_hv_nmos w=4u l=0.45u ng=4
.endif
.if (tap == 3)
xmt19 t19 avdd n2 bs sg13_hv_nmos w=4u l=0.45u ng=4
.else
xmt19 t19 wl n2 bs sg13_hv_nmos w=4u l=0.45u ng=4
.endif
.if (tap == 4)
xmt20 t20 avdd n2 bs sg13_hv_nmos w=4u l=0.45u ng=4
.else
xmt20 t20 wl n2 bs sg13_hv_nmos w=4u l=0.45u ng=4
.endif
.if (tap == 5)
xmt21 t21 avdd n2 bs sg13_hv_nmos w=4u l=0.45u ng=4
.else
xmt21 t21 wl n2 bs sg13_hv_nmos w=4u l=0.45u ng=4
.endif
.if (tap == 6)
xmt22 t22 avdd n2 bs sg13_hv_nmos w=4u l=0.45u ng=4
.else
xmt22 t22 wl n2 bs sg13_hv_nmos w=4u l=0.45u ng=4
.endif
.if (tap == 7)
xmt23 t23 avdd n2 bs sg13_hv_nmos w=4u l=0.45u ng=4
.else
xmt23 t23 wl n2 bs sg13_hv_nmos w=4u l=0.45u ng=4
.endif
.if (tap == 0)
xmt24 t24 avdd n3 bs sg13_hv_nmos w=4u l=0.45u ng=4
.else
xmt24 t24 wl n3 bs sg13_hv_nmos w=4u l=0.45u ng=4
.endif
.if (tap == 1)
xmt25 t25 avdd n3 bs sg13_hv_nmos w=4u l=0.45u ng=4
.else
xmt25 t25 wl n3 bs sg13_hv_nmos w=4u l=0.45u ng=4
.endif
.if (tap == 2)
xmt26 t26 avdd n3 bs sg13_hv_nmos w=4u l=0.45u ng=4
.else
xmt26 t26 wl n3 bs sg13_hv_nmos w=4u l=0.45u ng=4
.endif
.if (tap == 3)
xmt27 t27 avdd n3 bs sg13_hv_nmos w=4u l=0.45u ng=4
.else
xmt27 t27 wl n3 bs sg13_hv_nmos w=4u l=0.45u ng=4
.endif
.if (tap == 4)
xmt28 t28 avdd n3 bs sg13_hv_nmos w=4u l=0.45u ng=4
.else
xmt28 t28 wl n3 bs sg13_hv_nmos w=4u l=0.45u ng=4
.endif
.if (tap == 5)
xmt29 t29 avdd n3 bs sg13_hv_nmos w=4u l=0.45u ng=4
.else
xmt29 t29 wl n3 bs sg13_hv_nmos w=4u l=0.45u ng=4
.endif
.if (tap == 6)
xmt30 t30 avdd n3 bs sg13_hv_nmos w=4u l=0.45u ng=4
.else
xmt30 t30 wl n3 bs sg13_hv_nmos w=4u l=0.45u ng=4
.endif
.if (tap == 7)
xmt31 t31 avdd n3 bs sg13_hv_nmos w=4u l=0.45u ng=4
.else
xmt31 t31 wl n3 bs sg13_hv_nmos w=4u l=0.45u ng=4
.endif
.if (tap == 0)
xmt32 t32 avdd n4 bs sg13_hv_nmos w=4u l=0.45u ng=4
.else
xmt32 t32 wl n4 bs sg13_hv_nmos w=4u l=0.45u ng=4
.endif
.if (tap == 1)
xmt33 t33 avdd n4 bs sg13_hv_nmos w=4u l=0.45u ng=4
.else
xmt33 t33 wl n4 bs sg13_hv_nmos w=4u l=0.45u ng=4
.endif
.if (tap == 2)
xmt34 t34 avdd n4 bs sg13_hv_nmos w=4u l=0.45u ng=4
.else
xmt34 t34 wl n4 bs sg13_hv_nmos w=4u l=0.45u ng=4
.endif
.if (tap == 3)
xmt35 t35 avdd n4 bs sg13_hv_nmos w=4u l=0.45u ng=4
.else
xmt35 t35 wl n4 bs sg13_hv_nmos w=4u l=0.45u ng=4
.endif
.if (tap == 4)
xmt36 t36 avdd n4 bs sg13_hv_nmos w=4u l=0.45u ng=4
.else
xmt36 t36 wl n4 bs sg13_hv_nmos w=4u l=0.45u ng=4
.endif
.if (tap == 5)
xmt37 t37 avdd n4 bs sg13_hv_nmos w=4u l=0.45u ng=4
.else
xmt37 t37 wl n4 bs sg13_hv_nmos w=4u l=0.45u ng=4
.endif
.if (tap == 6)
xmt38 t38 avdd n4 bs sg13_hv_nmos w=4u l=0.45u ng=4
.else
xmt38 t38 wl n4 bs sg13_hv_nmos w=4u l=0.45u ng=4
.endif
.if (tap == 7)
xmt39 t39 avdd n4 bs sg13_hv_nmos w=4u l=0.45u ng=4
.else
xmt39 t39 wl n4 bs sg13_hv_nmos w=4u l=0.45u ng=4
.endif
.if (tap == 0)
xmt40 t40 avdd n5 bs sg13_hv_nmos w=4u l=0.45u ng=4
.else
xmt40 t40 wl n5 bs sg13_hv_nmos w=4u l=0.45u ng=4
.endif
.if (tap == 1)
xmt41 t41 avdd n5 bs sg13_hv_nmos w=4u l=0.45u ng=4
.else
xmt41 t41 wl n5 bs sg13_hv_nmos w=4u l=0.45u ng=4
.endif
.if (tap == 2)
xmt42 t42 avdd n5 bs sg13_hv_nmos w=4u l=0.45u ng=4
.else
xmt42 t42 wl n5 bs sg13_hv_nmos w=4u l=0.45u ng=4
.endif
.if (tap == 3)
xmt43 t43 avdd n5 bs sg13_hv_nmos w=4u l=0.45u ng=4
.else
xmt43 t43 wl n5 bs sg13_hv_nmos w=4u l=0.45u ng=4
.endif
.if (tap == 4)
xmt44 t44 avdd n5 bs sg13_hv_nmos w=4u l=0.45u ng=4
.else
xmt44 t44 wl n5 bs sg13_hv_nmos w=4u l=0.45u ng=4
.endif
.if (tap == 5)
xmt45 t45 avdd n5 bs sg13_hv_nmos w=4u l=0.45u ng=4
.else
xmt45 t45 wl n5 bs sg13_hv_nmos w=4u l=0.45u ng=4
.endif
.if (tap == 6)
xmt46 t46 avdd n5 bs sg13_hv_nmos w=4u l=0.45u ng=4
.else
xmt46 t46 wl n5 bs sg13_hv_nmos w=4u l=0.45u ng=4
.endif
.if (tap == 7)
xmt47 t47 avdd n5 bs sg13_hv_nmos w=4u l=0.45u ng=4
.else
xmt47 t47 wl n5 bs sg13_hv_nmos w=4u l=0.45u ng=4
.endif
.if (tap == 0)
xmt48 t48 avdd n6 bs sg13_hv_nmos w=4u l=0.45u ng=4
.else
xmt48 t48 wl n6 bs sg13_hv_nmos w=4u l=0.45u ng=4
.endif
.if (tap == 1)
xmt49 t49 avdd n6 bs sg13_hv_nmos w=4u l=0.45u ng=4
.else
xmt49 t49 wl n6 bs sg13_hv_nmos w=4u l=0.45u ng=4
.endif
.if (tap == 2)
xmt50 t50 avdd n6 bs sg13_hv_nmos w=4u l=0.45u ng=4
.else
xmt50 t50 wl n6 bs sg13_hv_nmos w=4u l=0.45u ng=4
.endif
.if (tap == 3)
xmt51 t51 avdd n6 bs sg13_hv_nmos w=4u l=0.45u ng=4
.else
xmt51 t51 wl n6 bs sg13_hv_nmos w=4u l=0.45u ng=4
.endif
.if (tap == 4)
xmt52 t52 avdd n6 bs sg13_hv_nmos w=4u l=0.45u ng=4
.else
xmt52 t52 wl n6 bs sg13_hv_nmos w=4u l=0.45u ng=4
.endif
.if (tap == 5)
xmt53 t53 avdd n6 bs sg13_hv_nmos w=4u l=0.45u ng=4
.else
xmt53 t53 wl n6 bs sg13_hv_nmos w=4u l=0.45u ng=4
.endif
.if (tap == 6)
xmt54 t54 avdd n6 bs sg13_hv_nmos w=4u l=0.45u ng=4
.else
xmt54 t54 wl n6 bs sg13_hv_nmos w=4u l=0.45u ng=4
.endif
.if (tap == 7)
xmt55 t55 avdd n6 bs sg13_hv_nmos w=4u l=0.45u ng=4
.else
xmt55 t55 wl n6 bs sg13_hv_nmos w=4u l=0.45u ng=4
.endif
.if (tap == 0)
xmt56 t56 avdd n7 bs sg13_hv_nmos w=4u l=0.45u ng=4
.else
xmt56 t56 wl n7 bs sg13_hv_nmos w=4u l=0.45u ng=4
.endif
.if (tap == 1)
xmt57 t57 avdd n7 bs sg13_hv_nmos w=4u l=0.45u ng=4
.else
xmt57 t57 wl n7 bs sg13_hv_nmos w=4u l=0.45u ng=4
.endif
.if (tap == 2)
xmt58 t58 avdd n7 bs sg13_hv_nmos w=4u l=0.45u ng=4
.else
xmt58 t58 wl n7 bs sg13_hv_nmos w=4u l=0.45u ng=4
.endif
.if (tap == 3)
xmt59 t59 avdd n7 bs sg13_hv_nmos w=4u l=0.45u ng=4
.else
xmt59 t59 wl n7 bs sg13_hv_nmos w=4u l=0.45u ng=4
.endif
.if (tap == 4)
xmt60 t60 avdd n7 bs sg13_hv_nmos w=4u l=0.45u ng=4
.else
xmt60 t60 wl n7 bs sg13_hv_nmos w=4u l=0.45u ng=4
.endif
.if (tap == 5)
xmt61 t61 avdd n7 bs sg13_hv_nmos w=4u l=0.45u ng=4
.else
xmt61 t61 wl n7 bs sg13_hv_nmos w=4u l=0.45u ng=4
.endif
.if (tap == 6)
xmt62 t62 avdd n7 bs sg13_hv_nmos w=4u l=0.45u ng=4
.else
xmt62 t62 wl n7 bs sg13_hv_nmos w=4u l=0.45u ng=4
.endif
.if (tap == 7)
xmt63 t63 avdd n7 bs sg13_hv_nmos w=4u l=0.45u ng=4
.else
xmt63 t63 wl n7 bs sg13_hv_nmos w=4u l=0.45u ng=4
.endif
* group switches into the sub-string's output
.if (grp == 0)
xmg0 n0 avdd out bs sg13_hv_nmos w=4u l=0.45u ng=4
.else
xmg0 n0 wl out bs sg13_hv_nmos w=4u l=0.45u ng=4
.endif
.if (grp == 1)
xmg1 n1 avdd out bs sg13_hv_nmos w=4u l=0.45u ng=4
.else
xmg1 n1 wl out bs sg13_hv_nmos w=4u l=0.45u ng=4
.endif
.if (grp == 2)
xmg2 n2 avdd out bs sg13_hv_nmos w=4u l=0.45u ng=4
.else
xmg2 n2 wl out bs sg13_hv_nmos w=4u l=0.45u ng=4
.endif
.if (grp == 3)
xmg3 n3 avdd out bs sg13_hv_nmos w=4u l=0.45u ng=4
.else
xmg3 n3 wl out bs sg13_hv_nmos w=4u l=0.45u ng=4
.endif
.if (grp == 4)
xmg4 n4 avdd out bs sg13_hv_nmos w=4u l=0.45u ng=4
.else
xmg4 n4 wl out bs sg13_hv_nmos w=4u l=0.45u ng=4
.endif
.if (grp == 5)
xmg5 n5 avdd out bs sg13_hv_nmos w=4u l=0.45u ng=4
.else
xmg5 n5 wl out bs sg13_hv_nmos w=4u l=0.45u ng=4
.endif
.if (grp == 6)
xmg6 n6 avdd out bs sg13_hv_nmos w=4u l=0.45u ng=4
.else
xmg6 n6 wl out bs sg13_hv_nmos w=4u l=0.45u ng=4
.endif
.if (grp == 7)
xmg7 n7 avdd out bs sg13_hv_nmos w=4u l=0.45u ng=4
.else
xmg7 n7 wl out bs sg13_hv_nmos w=4u l=0.45u ng=4
.endif
.ends option_a_tail

* one tapped sub-string of R1(code) = 74k*1.04^code, selector included, head at its input
.subckt option_a_sub head out bn bs avdd wl tap=0 grp=0
xh head t0 bn option_a_head
xt t0 out bn bs avdd wl option_a_tail tap={tap} grp={grp}
.ends option_a_sub

* isolated well of string A's selectors, as in the first cut, sized for four sub-strings
.subckt option_a_well sw wl avdd avss
* one isolbox under the four selectors (four times the first cut's area)
xiso wl avdd avss isolbox w=80u l=80u
* ties wl to avss while sw is high
xmw_hi avss sw wl wl sg13_hv_nmos w=8u l=0.45u ng=2
* ties wl to sw while sw is below avss; wide, as it slews the well in about 1 ns
xmw_lo sw avss wl wl sg13_hv_nmos w=40u l=0.45u ng=8
* holds wl at avss while sw sits near zero and both are off
xrw wl avss avss rhigh w=0.5u l=61.7u
.ends option_a_well
