* nanosense: inductor-current sensor

.subckt nanosense avdd avss sw vo vsense vsref range code5 code4 code3 code2 code1 code0
+ trim5 trim4 trim3 trim2 trim1 trim0

* bias and references
xbias avdd avss ib_buf ib_core ib_casc ib_vref ns_bias
xvref avdd avss ib_vref trim5 trim4 trim3 trim2 trim1 trim0 vga vgb vgc vsref ns_vref

* filter: gm1 and gm2 into the 40 pF node
* gm2's string C hangs on vsense, the buffer output, never on vc.
xcore avdd avss sw vo vsense vsref vc vga vgb vgc ib_core ib_casc range
+ code5 code4 code3 code2 code1 code0 ns_core
xcap vc avss ns_cap

* output buffer in unity gain
xbuf avdd avss vc vsense vsense ib_buf ns_buf

.ends nanosense
