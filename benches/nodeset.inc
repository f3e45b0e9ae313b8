* starting guesses for the operating point, written by scripts/gen_nodeset.py
* Without them the filter loop, the followers and the bias start-up send ngspice into
* gmin stepping, which takes thirty times as long. They guide the first Newton step only.
.nodeset
+ v(xdut.ib_buf)={2.3989+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.ib_casc)={1.7984+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.ib_core)={2.3954+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.ib_vref)={2.3989+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.vc)={0.9093+0.0002612*code-0.000001875*code*code+range*(0.0004+0.0000138*code+0.000000333*code*code)}
+ v(xdut.vga)={1.7961+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.vgb)={1.7961+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.vgc)={1.7961+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xbias.kick)={0.0042+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xbias.kick1)={3.0457+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xbias.kick2)={2.7435+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xbias.kick3)={2.3495+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xbias.nbot)={0.8839+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xbias.ncas)={1.2248+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xbias.ngate)={0.5941+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xbias.nr)={0.0715+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xbias.nref)={0.4547+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xbias.pgate)={2.3864+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xbias.rmid)={0.0519+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xbias.sbuf)={0.4650+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xbias.scasc)={0.4613+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xbias.sota)={0.4650+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xbias.svref)={0.4650+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xbuf.cascode)={0.9422-0.0000003*code+0.000000003*code*code+range*(-0.0000-0.0000000*code-0.000000000*code*code)}
+ v(xdut.xbuf.first)={0.6634+0.0000467*code-0.000000474*code*code+range*(-0.0000-0.0000003*code-0.000000006*code*code)}
+ v(xdut.xbuf.foot_diode)={0.2437-0.0000002*code+0.000000002*code*code+range*(-0.0000-0.0000000*code-0.000000000*code*code)}
+ v(xdut.xbuf.foot_out)={0.2435+0.0000006*code-0.000000006*code*code+range*(-0.0000-0.0000000*code-0.000000000*code*code)}
+ v(xdut.xbuf.mirror)={0.6739-0.0000001*code+0.000000000*code*code+range*(0.0000-0.0000000*code-0.000000000*code*code)}
+ v(xdut.xbuf.tail)={1.5315+0.0002609*code-0.000001873*code*code+range*(0.0004+0.0000138*code+0.000000332*code*code)}
+ v(xdut.xbuf.zero)={0.6634+0.0000467*code-0.000000474*code*code+range*(-0.0000-0.0000003*code-0.000000006*code*code)}
+ v(xdut.xcore.ca0)={0.5492+0.0018346*code-0.000006248*code*code+range*(0.0020-0.0000457*code+0.000000347*code*code)}
+ v(xdut.xcore.ca1)={0.5492+0.0018346*code-0.000006248*code*code+range*(-0.5492-0.0018346*code+0.000006248*code*code)}
+ v(xdut.xcore.ca2)={0.5492+0.0018346*code-0.000006248*code*code+range*(-0.5492-0.0018346*code+0.000006248*code*code)}
+ v(xdut.xcore.ca3)={0.5492+0.0018346*code-0.000006248*code*code+range*(-0.5492-0.0018346*code+0.000006248*code*code)}
+ v(xdut.xcore.cb0)={0.5398+0.0018025*code-0.000005854*code*code+range*(0.0000+0.0000001*code+0.000000001*code*code)}
+ v(xdut.xcore.cb1)={0.5398+0.0018025*code-0.000005854*code*code+range*(-0.5398-0.0018025*code+0.000005854*code*code)}
+ v(xdut.xcore.cb2)={0.5398+0.0018025*code-0.000005854*code*code+range*(-0.5398-0.0018025*code+0.000005854*code*code)}
+ v(xdut.xcore.cb3)={0.5398+0.0018025*code-0.000005854*code*code+range*(-0.5398-0.0018025*code+0.000005854*code*code)}
+ v(xdut.xcore.cc0)={0.6293+0.0011309*code-0.000001008*code*code+range*(-0.0000-0.0000003*code-0.000000006*code*code)}
+ v(xdut.xcore.cc1)={0.6293+0.0011309*code-0.000001008*code*code+range*(-0.6293-0.0011309*code+0.000001008*code*code)}
+ v(xdut.xcore.cc2)={0.6293+0.0011309*code-0.000001008*code*code+range*(-0.6293-0.0011309*code+0.000001008*code*code)}
+ v(xdut.xcore.cc3)={0.6293+0.0011309*code-0.000001008*code*code+range*(-0.6293-0.0011309*code+0.000001008*code*code)}
+ v(xdut.xcore.cd0)={0.6368+0.0011722*code-0.000001220*code*code+range*(0.0018-0.0000388*code+0.000000291*code*code)}
+ v(xdut.xcore.cd1)={0.6368+0.0011722*code-0.000001220*code*code+range*(-0.6368-0.0011722*code+0.000001220*code*code)}
+ v(xdut.xcore.cd2)={0.6368+0.0011722*code-0.000001220*code*code+range*(-0.6368-0.0011722*code+0.000001220*code*code)}
+ v(xdut.xcore.cd3)={0.6368+0.0011722*code-0.000001220*code*code+range*(-0.6368-0.0011722*code+0.000001220*code*code)}
+ v(xdut.xcore.da0)={0.1661-0.0049359*code+0.000040299*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xcore.da1)={0.1661-0.0049359*code+0.000040299*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xcore.da2)={0.1661-0.0049359*code+0.000040299*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xcore.da3)={0.1661-0.0049359*code+0.000040299*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xcore.db0)={0.1661-0.0049359*code+0.000040299*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xcore.db1)={0.1661-0.0049359*code+0.000040299*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xcore.db2)={0.1661-0.0049359*code+0.000040299*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xcore.db3)={0.1661-0.0049359*code+0.000040299*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xcore.dc0)={0.0154-0.0004662*code+0.000003852*code*code+range*(0.0000-0.0000000*code-0.000000001*code*code)}
+ v(xdut.xcore.dc1)={0.0154-0.0004662*code+0.000003852*code*code+range*(0.0000-0.0000000*code-0.000000001*code*code)}
+ v(xdut.xcore.dc2)={0.0154-0.0004662*code+0.000003852*code*code+range*(0.0000-0.0000000*code-0.000000001*code*code)}
+ v(xdut.xcore.dc3)={0.0154-0.0004662*code+0.000003852*code*code+range*(0.0000-0.0000000*code-0.000000001*code*code)}
+ v(xdut.xcore.dd0)={0.0153-0.0004639*code+0.000003833*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xcore.dd1)={0.0153-0.0004639*code+0.000003833*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xcore.dd2)={0.0153-0.0004639*code+0.000003833*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xcore.dd3)={0.0153-0.0004639*code+0.000003833*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xcore.dr)={2.3451+0.0055839*code-0.000026242*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xcore.ea0)={0.1649-0.0049104*code+0.000040136*code*code+range*(0.0000-0.0000004*code+0.000000004*code*code)}
+ v(xdut.xcore.ea1)={0.1649-0.0049104*code+0.000040136*code*code+range*(-0.1649+0.0049104*code-0.000040136*code*code)}
+ v(xdut.xcore.ea2)={0.1649-0.0049104*code+0.000040136*code*code+range*(-0.1649+0.0049104*code-0.000040136*code*code)}
+ v(xdut.xcore.ea3)={0.1649-0.0049104*code+0.000040136*code*code+range*(-0.1649+0.0049104*code-0.000040136*code*code)}
+ v(xdut.xcore.eb0)={0.1648-0.0049090*code+0.000040125*code*code+range*(0.0000-0.0000000*code+0.000000000*code*code)}
+ v(xdut.xcore.eb1)={0.1648-0.0049090*code+0.000040125*code*code+range*(-0.1648+0.0049090*code-0.000040125*code*code)}
+ v(xdut.xcore.eb2)={0.1648-0.0049090*code+0.000040125*code*code+range*(-0.1648+0.0049090*code-0.000040125*code*code)}
+ v(xdut.xcore.eb3)={0.1648-0.0049090*code+0.000040125*code*code+range*(-0.1648+0.0049090*code-0.000040125*code*code)}
+ v(xdut.xcore.ec0)={0.0152-0.0004619*code+0.000003822*code*code+range*(0.0000-0.0000000*code-0.000000001*code*code)}
+ v(xdut.xcore.ec1)={0.0152-0.0004619*code+0.000003822*code*code+range*(-0.0152+0.0004619*code-0.000003822*code*code)}
+ v(xdut.xcore.ec2)={0.0152-0.0004619*code+0.000003822*code*code+range*(-0.0152+0.0004619*code-0.000003822*code*code)}
+ v(xdut.xcore.ec3)={0.0152-0.0004619*code+0.000003822*code*code+range*(-0.0152+0.0004619*code-0.000003822*code*code)}
+ v(xdut.xcore.ed0)={0.0152-0.0004598*code+0.000003804*code*code+range*(0.0000-0.0000001*code+0.000000001*code*code)}
+ v(xdut.xcore.ed1)={0.0152-0.0004598*code+0.000003804*code*code+range*(-0.0152+0.0004598*code-0.000003804*code*code)}
+ v(xdut.xcore.ed2)={0.0152-0.0004598*code+0.000003804*code*code+range*(-0.0152+0.0004598*code-0.000003804*code*code)}
+ v(xdut.xcore.ed3)={0.0152-0.0004598*code+0.000003804*code*code+range*(-0.0152+0.0004598*code-0.000003804*code*code)}
+ v(xdut.xcore.g0)={vdd*(1-min(1,abs(floor(code/8)-8*floor(code/64)-0)))}
+ v(xdut.xcore.g1)={vdd*(1-min(1,abs(floor(code/8)-8*floor(code/64)-1)))}
+ v(xdut.xcore.g2)={vdd*(1-min(1,abs(floor(code/8)-8*floor(code/64)-2)))}
+ v(xdut.xcore.g3)={vdd*(1-min(1,abs(floor(code/8)-8*floor(code/64)-3)))}
+ v(xdut.xcore.g4)={vdd*(1-min(1,abs(floor(code/8)-8*floor(code/64)-4)))}
+ v(xdut.xcore.g5)={vdd*(1-min(1,abs(floor(code/8)-8*floor(code/64)-5)))}
+ v(xdut.xcore.g6)={vdd*(1-min(1,abs(floor(code/8)-8*floor(code/64)-6)))}
+ v(xdut.xcore.g7)={vdd*(1-min(1,abs(floor(code/8)-8*floor(code/64)-7)))}
+ v(xdut.xcore.ga)={0.9894-0.0102975*code+0.000069053*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xcore.gb)={0.9894-0.0102975*code+0.000069053*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xcore.gb0)={vdd*(1-(1-min(1,abs(floor(code/8)-8*floor(code/64)-0))))}
+ v(xdut.xcore.gb1)={vdd*(1-(1-min(1,abs(floor(code/8)-8*floor(code/64)-1))))}
+ v(xdut.xcore.gb2)={vdd*(1-(1-min(1,abs(floor(code/8)-8*floor(code/64)-2))))}
+ v(xdut.xcore.gb3)={vdd*(1-(1-min(1,abs(floor(code/8)-8*floor(code/64)-3))))}
+ v(xdut.xcore.gb4)={vdd*(1-(1-min(1,abs(floor(code/8)-8*floor(code/64)-4))))}
+ v(xdut.xcore.gb5)={vdd*(1-(1-min(1,abs(floor(code/8)-8*floor(code/64)-5))))}
+ v(xdut.xcore.gb6)={vdd*(1-(1-min(1,abs(floor(code/8)-8*floor(code/64)-6))))}
+ v(xdut.xcore.gb7)={vdd*(1-(1-min(1,abs(floor(code/8)-8*floor(code/64)-7))))}
+ v(xdut.xcore.gc)={0.6167-0.0024940*code+0.000009183*code*code+range*(0.0000+0.0000006*code+0.000000010*code*code)}
+ v(xdut.xcore.gd)={0.6164-0.0024889*code+0.000009116*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xcore.nb)={0.7914+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xcore.ncs)={0.6022+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xcore.p1)={2.8675-0.0033645*code+0.000015733*code*code+range*(-0.1011+0.0011530*code-0.000001127*code*code)}
+ v(xdut.xcore.p2)={2.8662-0.0033717*code+0.000015682*code*code+range*(-0.1014+0.0013848*code-0.000008627*code*code)}
+ v(xdut.xcore.pc1)={2.4973+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xcore.pin)={2.1300+0.0114915*code-0.000073334*code*code+range*(0.3179-0.0065979*code+0.000048269*code*code)}
+ v(xdut.xcore.q1)={3.1904+0.0032707*code-0.000026762*code*code+range*(0.0822-0.0024529*code+0.000020070*code*code)}
+ v(xdut.xcore.q2)={3.1903+0.0032711*code-0.000026766*code*code+range*(0.0822-0.0024533*code+0.000020074*code*code)}
+ v(xdut.xcore.s0)={vdd*(1-min(1,abs(floor(code/1)-8*floor(code/8)-0)))}
+ v(xdut.xcore.s1)={vdd*(1-min(1,abs(floor(code/1)-8*floor(code/8)-1)))}
+ v(xdut.xcore.s2)={vdd*(1-min(1,abs(floor(code/1)-8*floor(code/8)-2)))}
+ v(xdut.xcore.s3)={vdd*(1-min(1,abs(floor(code/1)-8*floor(code/8)-3)))}
+ v(xdut.xcore.s4)={vdd*(1-min(1,abs(floor(code/1)-8*floor(code/8)-4)))}
+ v(xdut.xcore.s5)={vdd*(1-min(1,abs(floor(code/1)-8*floor(code/8)-5)))}
+ v(xdut.xcore.s6)={vdd*(1-min(1,abs(floor(code/1)-8*floor(code/8)-6)))}
+ v(xdut.xcore.s7)={vdd*(1-min(1,abs(floor(code/1)-8*floor(code/8)-7)))}
+ v(xdut.xcore.sb0)={vdd*(1-(1-min(1,abs(floor(code/1)-8*floor(code/8)-0))))}
+ v(xdut.xcore.sb1)={vdd*(1-(1-min(1,abs(floor(code/1)-8*floor(code/8)-1))))}
+ v(xdut.xcore.sb2)={vdd*(1-(1-min(1,abs(floor(code/1)-8*floor(code/8)-2))))}
+ v(xdut.xcore.sb3)={vdd*(1-(1-min(1,abs(floor(code/1)-8*floor(code/8)-3))))}
+ v(xdut.xcore.sb4)={vdd*(1-(1-min(1,abs(floor(code/1)-8*floor(code/8)-4))))}
+ v(xdut.xcore.sb5)={vdd*(1-(1-min(1,abs(floor(code/1)-8*floor(code/8)-5))))}
+ v(xdut.xcore.sb6)={vdd*(1-(1-min(1,abs(floor(code/1)-8*floor(code/8)-6))))}
+ v(xdut.xcore.sb7)={vdd*(1-(1-min(1,abs(floor(code/1)-8*floor(code/8)-7))))}
+ v(xdut.xcore.vcn)={1.3642+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xcore.xa)={0.8212+0.0025761*code-0.000010405*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xcore.xb)={0.8212+0.0025761*code-0.000010405*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xcore.xc)={0.8310+0.0025207*code-0.000010372*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xcore.xd)={0.8310+0.0025208*code-0.000010373*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xcore.xr)={0.8398+0.0025780*code-0.000010948*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xcore.ya)={1.9026-0.0125705*code+0.000083751*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xcore.yb)={1.9026-0.0125705*code+0.000083751*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xcore.yc)={1.4455-0.0030918*code+0.000011269*code*code+range*(0.0000+0.0000007*code+0.000000012*code*code)}
+ v(xdut.xcore.yd)={1.4450-0.0030855*code+0.000011186*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.divider1)={0.1138+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.divider10)={1.1379+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.divider11)={1.2517+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.divider12)={1.3655+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.divider13)={1.4793+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.divider14)={1.5931+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.divider15)={1.7069+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.divider16)={1.8207+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.divider17)={1.9345+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.divider18)={2.0483+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.divider19)={2.1621+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.divider2)={0.2276+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.divider20)={2.2759+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.divider21)={2.3897+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.divider22)={2.5034+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.divider23)={2.6172+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.divider24)={2.7310+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.divider25)={2.8448+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.divider26)={2.9586+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.divider27)={3.0724+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.divider28)={3.1862+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.divider3)={0.3414+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.divider4)={0.4552+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.divider5)={0.5690+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.divider6)={0.6828+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.divider7)={0.7965+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.divider9)={1.0241+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.first)={0.6154+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.foot1)={1.5881+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.foot2)={1.4117+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.foot3)={1.2352+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.foot4)={1.0588+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.foot5)={0.8823+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.foot6)={0.7058+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.foot7)={0.5294+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.foot8)={0.3529+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.foot9)={0.1765+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.group0)={1.7646+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.group1)={1.7725+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.group2)={1.7804+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.group3)={1.7882+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.group4)={1.7961+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.group5)={1.8040+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.group6)={1.8119+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.group7)={1.8198+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.groupsel0)={vdd*(1-min(1,abs(floor(trim/8)-8*floor(trim/64)-0)))}
+ v(xdut.xvref.groupsel1)={vdd*(1-min(1,abs(floor(trim/8)-8*floor(trim/64)-1)))}
+ v(xdut.xvref.groupsel2)={vdd*(1-min(1,abs(floor(trim/8)-8*floor(trim/64)-2)))}
+ v(xdut.xvref.groupsel3)={vdd*(1-min(1,abs(floor(trim/8)-8*floor(trim/64)-3)))}
+ v(xdut.xvref.groupsel4)={vdd*(1-min(1,abs(floor(trim/8)-8*floor(trim/64)-4)))}
+ v(xdut.xvref.groupsel5)={vdd*(1-min(1,abs(floor(trim/8)-8*floor(trim/64)-5)))}
+ v(xdut.xvref.groupsel6)={vdd*(1-min(1,abs(floor(trim/8)-8*floor(trim/64)-6)))}
+ v(xdut.xvref.groupsel7)={vdd*(1-min(1,abs(floor(trim/8)-8*floor(trim/64)-7)))}
+ v(xdut.xvref.groupselb0)={vdd*(1-(1-min(1,abs(floor(trim/8)-8*floor(trim/64)-0))))}
+ v(xdut.xvref.groupselb1)={vdd*(1-(1-min(1,abs(floor(trim/8)-8*floor(trim/64)-1))))}
+ v(xdut.xvref.groupselb2)={vdd*(1-(1-min(1,abs(floor(trim/8)-8*floor(trim/64)-2))))}
+ v(xdut.xvref.groupselb3)={vdd*(1-(1-min(1,abs(floor(trim/8)-8*floor(trim/64)-3))))}
+ v(xdut.xvref.groupselb4)={vdd*(1-(1-min(1,abs(floor(trim/8)-8*floor(trim/64)-4))))}
+ v(xdut.xvref.groupselb5)={vdd*(1-(1-min(1,abs(floor(trim/8)-8*floor(trim/64)-5))))}
+ v(xdut.xvref.groupselb6)={vdd*(1-(1-min(1,abs(floor(trim/8)-8*floor(trim/64)-6))))}
+ v(xdut.xvref.groupselb7)={vdd*(1-(1-min(1,abs(floor(trim/8)-8*floor(trim/64)-7))))}
+ v(xdut.xvref.mirror)={0.7145+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.replica)={0.9100+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.sinkref)={0.7880+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.tail)={1.6134+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.tap0)={1.7646+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.tap1)={1.7656+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.tap10)={1.7744+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.tap11)={1.7754+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.tap12)={1.7764+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.tap13)={1.7774+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.tap14)={1.7784+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.tap15)={1.7794+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.tap16)={1.7804+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.tap17)={1.7813+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.tap18)={1.7823+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.tap19)={1.7833+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.tap2)={1.7666+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.tap20)={1.7843+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.tap21)={1.7853+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.tap22)={1.7863+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.tap23)={1.7872+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.tap24)={1.7882+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.tap25)={1.7892+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.tap26)={1.7902+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.tap27)={1.7912+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.tap28)={1.7922+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.tap29)={1.7932+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.tap3)={1.7675+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.tap30)={1.7941+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.tap31)={1.7951+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.tap33)={1.7971+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.tap34)={1.7981+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.tap35)={1.7991+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.tap36)={1.8001+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.tap37)={1.8010+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.tap38)={1.8020+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.tap39)={1.8030+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.tap4)={1.7685+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.tap40)={1.8040+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.tap41)={1.8050+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.tap42)={1.8060+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.tap43)={1.8070+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.tap44)={1.8079+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.tap45)={1.8089+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.tap46)={1.8099+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.tap47)={1.8109+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.tap48)={1.8119+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.tap49)={1.8129+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.tap5)={1.7695+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.tap50)={1.8139+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.tap51)={1.8148+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.tap52)={1.8158+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.tap53)={1.8168+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.tap54)={1.8178+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.tap55)={1.8188+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.tap56)={1.8198+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.tap57)={1.8208+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.tap58)={1.8217+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.tap59)={1.8227+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.tap6)={1.7705+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.tap60)={1.8237+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.tap61)={1.8247+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.tap62)={1.8257+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.tap63)={1.8267+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.tap7)={1.7715+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.tap8)={1.7725+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.tap9)={1.7735+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.tapsel0)={vdd*(1-min(1,abs(floor(trim/1)-8*floor(trim/8)-0)))}
+ v(xdut.xvref.tapsel1)={vdd*(1-min(1,abs(floor(trim/1)-8*floor(trim/8)-1)))}
+ v(xdut.xvref.tapsel2)={vdd*(1-min(1,abs(floor(trim/1)-8*floor(trim/8)-2)))}
+ v(xdut.xvref.tapsel3)={vdd*(1-min(1,abs(floor(trim/1)-8*floor(trim/8)-3)))}
+ v(xdut.xvref.tapsel4)={vdd*(1-min(1,abs(floor(trim/1)-8*floor(trim/8)-4)))}
+ v(xdut.xvref.tapsel5)={vdd*(1-min(1,abs(floor(trim/1)-8*floor(trim/8)-5)))}
+ v(xdut.xvref.tapsel6)={vdd*(1-min(1,abs(floor(trim/1)-8*floor(trim/8)-6)))}
+ v(xdut.xvref.tapsel7)={vdd*(1-min(1,abs(floor(trim/1)-8*floor(trim/8)-7)))}
+ v(xdut.xvref.tapselb0)={vdd*(1-(1-min(1,abs(floor(trim/1)-8*floor(trim/8)-0))))}
+ v(xdut.xvref.tapselb1)={vdd*(1-(1-min(1,abs(floor(trim/1)-8*floor(trim/8)-1))))}
+ v(xdut.xvref.tapselb2)={vdd*(1-(1-min(1,abs(floor(trim/1)-8*floor(trim/8)-2))))}
+ v(xdut.xvref.tapselb3)={vdd*(1-(1-min(1,abs(floor(trim/1)-8*floor(trim/8)-3))))}
+ v(xdut.xvref.tapselb4)={vdd*(1-(1-min(1,abs(floor(trim/1)-8*floor(trim/8)-4))))}
+ v(xdut.xvref.tapselb5)={vdd*(1-(1-min(1,abs(floor(trim/1)-8*floor(trim/8)-5))))}
+ v(xdut.xvref.tapselb6)={vdd*(1-(1-min(1,abs(floor(trim/1)-8*floor(trim/8)-6))))}
+ v(xdut.xvref.tapselb7)={vdd*(1-(1-min(1,abs(floor(trim/1)-8*floor(trim/8)-7))))}
+ v(xdut.xvref.target)={0.9103+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
+ v(xdut.xvref.zero)={0.6154+0.0000000*code+0.000000000*code*code+range*(0.0000+0.0000000*code+0.000000000*code*code)}
