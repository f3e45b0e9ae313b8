* starting guesses on nodes that join only resistor segments, written by
* scripts/gen_nodeset.py: KLU takes no nodeset there, so only the decks on SPARSE include
* this file, after nodeset.inc (whose parameters it uses)
.nodeset
+ v(xdut.xbias.rmid)={(0.0519+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*(1-nodeset_slow-nodeset_fast)+(0.0373+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*nodeset_slow+(0.0683+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*nodeset_fast}
+ v(xdut.xvref.divider1)={(0.1138+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*(1-nodeset_slow-nodeset_fast)+(0.1034+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*nodeset_slow+(0.1241+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*nodeset_fast}
+ v(xdut.xvref.divider10)={(1.1379+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*(1-nodeset_slow-nodeset_fast)+(1.0345+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*nodeset_slow+(1.2414+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*nodeset_fast}
+ v(xdut.xvref.divider11)={(1.2517+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*(1-nodeset_slow-nodeset_fast)+(1.1379+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*nodeset_slow+(1.3655+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*nodeset_fast}
+ v(xdut.xvref.divider12)={(1.3655+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*(1-nodeset_slow-nodeset_fast)+(1.2414+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*nodeset_slow+(1.4896+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*nodeset_fast}
+ v(xdut.xvref.divider13)={(1.4793+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*(1-nodeset_slow-nodeset_fast)+(1.3448+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*nodeset_slow+(1.6138+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*nodeset_fast}
+ v(xdut.xvref.divider14)={(1.5931+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*(1-nodeset_slow-nodeset_fast)+(1.4483+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*nodeset_slow+(1.7379+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*nodeset_fast}
+ v(xdut.xvref.divider15)={(1.7069+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*(1-nodeset_slow-nodeset_fast)+(1.5517+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*nodeset_slow+(1.8621+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*nodeset_fast}
+ v(xdut.xvref.divider16)={(1.8207+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*(1-nodeset_slow-nodeset_fast)+(1.6552+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*nodeset_slow+(1.9862+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*nodeset_fast}
+ v(xdut.xvref.divider17)={(1.9345+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*(1-nodeset_slow-nodeset_fast)+(1.7586+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*nodeset_slow+(2.1103+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*nodeset_fast}
+ v(xdut.xvref.divider18)={(2.0483+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*(1-nodeset_slow-nodeset_fast)+(1.8621+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*nodeset_slow+(2.2345+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*nodeset_fast}
+ v(xdut.xvref.divider19)={(2.1621+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*(1-nodeset_slow-nodeset_fast)+(1.9655+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*nodeset_slow+(2.3586+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*nodeset_fast}
+ v(xdut.xvref.divider2)={(0.2276+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*(1-nodeset_slow-nodeset_fast)+(0.2069+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*nodeset_slow+(0.2483+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*nodeset_fast}
+ v(xdut.xvref.divider20)={(2.2759+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*(1-nodeset_slow-nodeset_fast)+(2.0690+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*nodeset_slow+(2.4828+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*nodeset_fast}
+ v(xdut.xvref.divider21)={(2.3897+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*(1-nodeset_slow-nodeset_fast)+(2.1724+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*nodeset_slow+(2.6069+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*nodeset_fast}
+ v(xdut.xvref.divider22)={(2.5034+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*(1-nodeset_slow-nodeset_fast)+(2.2759+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*nodeset_slow+(2.7310+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*nodeset_fast}
+ v(xdut.xvref.divider23)={(2.6172+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*(1-nodeset_slow-nodeset_fast)+(2.3793+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*nodeset_slow+(2.8552+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*nodeset_fast}
+ v(xdut.xvref.divider24)={(2.7310+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*(1-nodeset_slow-nodeset_fast)+(2.4828+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*nodeset_slow+(2.9793+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*nodeset_fast}
+ v(xdut.xvref.divider25)={(2.8448+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*(1-nodeset_slow-nodeset_fast)+(2.5862+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*nodeset_slow+(3.1034+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*nodeset_fast}
+ v(xdut.xvref.divider26)={(2.9586+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*(1-nodeset_slow-nodeset_fast)+(2.6897+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*nodeset_slow+(3.2276+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*nodeset_fast}
+ v(xdut.xvref.divider27)={(3.0724+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*(1-nodeset_slow-nodeset_fast)+(2.7931+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*nodeset_slow+(3.3517+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*nodeset_fast}
+ v(xdut.xvref.divider28)={(3.1862+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*(1-nodeset_slow-nodeset_fast)+(2.8966+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*nodeset_slow+(3.4759+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*nodeset_fast}
+ v(xdut.xvref.divider3)={(0.3414+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*(1-nodeset_slow-nodeset_fast)+(0.3103+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*nodeset_slow+(0.3724+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*nodeset_fast}
+ v(xdut.xvref.divider4)={(0.4552+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*(1-nodeset_slow-nodeset_fast)+(0.4138+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*nodeset_slow+(0.4965+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*nodeset_fast}
+ v(xdut.xvref.divider5)={(0.5690+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*(1-nodeset_slow-nodeset_fast)+(0.5172+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*nodeset_slow+(0.6207+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*nodeset_fast}
+ v(xdut.xvref.divider6)={(0.6828+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*(1-nodeset_slow-nodeset_fast)+(0.6207+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*nodeset_slow+(0.7448+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*nodeset_fast}
+ v(xdut.xvref.divider7)={(0.7965+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*(1-nodeset_slow-nodeset_fast)+(0.7241+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*nodeset_slow+(0.8690+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*nodeset_fast}
+ v(xdut.xvref.divider9)={(1.0241+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*(1-nodeset_slow-nodeset_fast)+(0.9310+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*nodeset_slow+(1.1172+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*nodeset_fast}
+ v(xdut.xvref.foot1)={(1.5881+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*(1-nodeset_slow-nodeset_fast)+(1.5562+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*nodeset_slow+(1.6222+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*nodeset_fast}
+ v(xdut.xvref.foot2)={(1.4117+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*(1-nodeset_slow-nodeset_fast)+(1.3833+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*nodeset_slow+(1.4420+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*nodeset_fast}
+ v(xdut.xvref.foot3)={(1.2352+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*(1-nodeset_slow-nodeset_fast)+(1.2104+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*nodeset_slow+(1.2617+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*nodeset_fast}
+ v(xdut.xvref.foot4)={(1.0588+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*(1-nodeset_slow-nodeset_fast)+(1.0375+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*nodeset_slow+(1.0815+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*nodeset_fast}
+ v(xdut.xvref.foot5)={(0.8823+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*(1-nodeset_slow-nodeset_fast)+(0.8646+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*nodeset_slow+(0.9012+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*nodeset_fast}
+ v(xdut.xvref.foot6)={(0.7058+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*(1-nodeset_slow-nodeset_fast)+(0.6917+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*nodeset_slow+(0.7210+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*nodeset_fast}
+ v(xdut.xvref.foot7)={(0.5294+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*(1-nodeset_slow-nodeset_fast)+(0.5187+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*nodeset_slow+(0.5407+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*nodeset_fast}
+ v(xdut.xvref.foot8)={(0.3529+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*(1-nodeset_slow-nodeset_fast)+(0.3458+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*nodeset_slow+(0.3605+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*nodeset_fast}
+ v(xdut.xvref.foot9)={(0.1765+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*(1-nodeset_slow-nodeset_fast)+(0.1729+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*nodeset_slow+(0.1802+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code))*nodeset_fast}
