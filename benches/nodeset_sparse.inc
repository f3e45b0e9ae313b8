* starting guesses on nodes that join only resistor segments, written by
* scripts/gen_nodeset.py: KLU takes no nodeset there, so only the decks on SPARSE include
* this file, after nodeset.inc (whose parameters it uses)
.nodeset
+ v(xdut.xvref.divider1)={(0.1138)*(1-nodeset_slow-nodeset_fast)+(0.1034)*nodeset_slow+(0.1241)*nodeset_fast}
+ v(xdut.xvref.divider10)={(1.1379)*(1-nodeset_slow-nodeset_fast)+(1.0345)*nodeset_slow+(1.2414)*nodeset_fast}
+ v(xdut.xvref.divider11)={(1.2517)*(1-nodeset_slow-nodeset_fast)+(1.1379)*nodeset_slow+(1.3655)*nodeset_fast}
+ v(xdut.xvref.divider12)={(1.3655)*(1-nodeset_slow-nodeset_fast)+(1.2414)*nodeset_slow+(1.4896)*nodeset_fast}
+ v(xdut.xvref.divider13)={(1.4793)*(1-nodeset_slow-nodeset_fast)+(1.3448)*nodeset_slow+(1.6138)*nodeset_fast}
+ v(xdut.xvref.divider14)={(1.5931)*(1-nodeset_slow-nodeset_fast)+(1.4483)*nodeset_slow+(1.7379)*nodeset_fast}
+ v(xdut.xvref.divider15)={(1.7069)*(1-nodeset_slow-nodeset_fast)+(1.5517)*nodeset_slow+(1.8621)*nodeset_fast}
+ v(xdut.xvref.divider16)={(1.8207)*(1-nodeset_slow-nodeset_fast)+(1.6552)*nodeset_slow+(1.9862)*nodeset_fast}
+ v(xdut.xvref.divider17)={(1.9345)*(1-nodeset_slow-nodeset_fast)+(1.7586)*nodeset_slow+(2.1103)*nodeset_fast}
+ v(xdut.xvref.divider18)={(2.0483)*(1-nodeset_slow-nodeset_fast)+(1.8621)*nodeset_slow+(2.2345)*nodeset_fast}
+ v(xdut.xvref.divider19)={(2.1621)*(1-nodeset_slow-nodeset_fast)+(1.9655)*nodeset_slow+(2.3586)*nodeset_fast}
+ v(xdut.xvref.divider2)={(0.2276)*(1-nodeset_slow-nodeset_fast)+(0.2069)*nodeset_slow+(0.2483)*nodeset_fast}
+ v(xdut.xvref.divider20)={(2.2759)*(1-nodeset_slow-nodeset_fast)+(2.0690)*nodeset_slow+(2.4828)*nodeset_fast}
+ v(xdut.xvref.divider21)={(2.3897)*(1-nodeset_slow-nodeset_fast)+(2.1724)*nodeset_slow+(2.6069)*nodeset_fast}
+ v(xdut.xvref.divider22)={(2.5034)*(1-nodeset_slow-nodeset_fast)+(2.2759)*nodeset_slow+(2.7310)*nodeset_fast}
+ v(xdut.xvref.divider23)={(2.6172)*(1-nodeset_slow-nodeset_fast)+(2.3793)*nodeset_slow+(2.8552)*nodeset_fast}
+ v(xdut.xvref.divider24)={(2.7310)*(1-nodeset_slow-nodeset_fast)+(2.4828)*nodeset_slow+(2.9793)*nodeset_fast}
+ v(xdut.xvref.divider25)={(2.8448)*(1-nodeset_slow-nodeset_fast)+(2.5862)*nodeset_slow+(3.1034)*nodeset_fast}
+ v(xdut.xvref.divider26)={(2.9586)*(1-nodeset_slow-nodeset_fast)+(2.6897)*nodeset_slow+(3.2276)*nodeset_fast}
+ v(xdut.xvref.divider27)={(3.0724)*(1-nodeset_slow-nodeset_fast)+(2.7931)*nodeset_slow+(3.3517)*nodeset_fast}
+ v(xdut.xvref.divider28)={(3.1862)*(1-nodeset_slow-nodeset_fast)+(2.8966)*nodeset_slow+(3.4759)*nodeset_fast}
+ v(xdut.xvref.divider3)={(0.3414)*(1-nodeset_slow-nodeset_fast)+(0.3103)*nodeset_slow+(0.3724)*nodeset_fast}
+ v(xdut.xvref.divider4)={(0.4552)*(1-nodeset_slow-nodeset_fast)+(0.4138)*nodeset_slow+(0.4965)*nodeset_fast}
+ v(xdut.xvref.divider5)={(0.5690)*(1-nodeset_slow-nodeset_fast)+(0.5172)*nodeset_slow+(0.6207)*nodeset_fast}
+ v(xdut.xvref.divider6)={(0.6828)*(1-nodeset_slow-nodeset_fast)+(0.6207)*nodeset_slow+(0.7448)*nodeset_fast}
+ v(xdut.xvref.divider7)={(0.7965)*(1-nodeset_slow-nodeset_fast)+(0.7241)*nodeset_slow+(0.8690)*nodeset_fast}
+ v(xdut.xvref.divider9)={(1.0241)*(1-nodeset_slow-nodeset_fast)+(0.9310)*nodeset_slow+(1.1172)*nodeset_fast}
+ v(xdut.xvref.foot1)={(1.5881)*(1-nodeset_slow-nodeset_fast)+(1.5469)*nodeset_slow+(1.6444)*nodeset_fast}
+ v(xdut.xvref.foot2)={(1.4117)*(1-nodeset_slow-nodeset_fast)+(1.3750)*nodeset_slow+(1.4616)*nodeset_fast}
+ v(xdut.xvref.foot3)={(1.2352)*(1-nodeset_slow-nodeset_fast)+(1.2032)*nodeset_slow+(1.2789)*nodeset_fast}
+ v(xdut.xvref.foot4)={(1.0587)*(1-nodeset_slow-nodeset_fast)+(1.0313)*nodeset_slow+(1.0962)*nodeset_fast}
+ v(xdut.xvref.foot5)={(0.8823)*(1-nodeset_slow-nodeset_fast)+(0.8594)*nodeset_slow+(0.9135)*nodeset_fast}
+ v(xdut.xvref.foot6)={(0.7058)*(1-nodeset_slow-nodeset_fast)+(0.6875)*nodeset_slow+(0.7308)*nodeset_fast}
+ v(xdut.xvref.foot7)={(0.5294)*(1-nodeset_slow-nodeset_fast)+(0.5156)*nodeset_slow+(0.5481)*nodeset_fast}
+ v(xdut.xvref.foot8)={(0.3529)*(1-nodeset_slow-nodeset_fast)+(0.3438)*nodeset_slow+(0.3654)*nodeset_fast}
+ v(xdut.xvref.foot9)={(0.1765)*(1-nodeset_slow-nodeset_fast)+(0.1719)*nodeset_slow+(0.1827)*nodeset_fast}
