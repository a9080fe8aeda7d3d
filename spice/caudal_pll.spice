* =============================================================================
* caudal_pll.spice   Caudal clock PLL, whole IP
* =============================================================================

.subckt caudal_pll ref_in ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15
+ en1_1 en2_1 en1_2 en2_2 en1_3 en2_3
+ s1_0 s1_1 s1_2 s2_0 s2_1 s2_2 s3_0 s3_1 s3_2 t0 t1 t2 t3 t4
+ band0 band1 band2 stop
+ n0 n1 n2 n3 n4 gain0 gain1 gain2 gain3 gain4 cp_en preset0 preset1
+ p0 p1 p2 sw0 sw1 div_rst pfd_rst
+ ref fb vctrl VDD VSS

* ----------------------------------------------------------------------------
* Reference path and loop
* ----------------------------------------------------------------------------
xref    ref_in ref VDD VSS                                   ref_buffer
xpfd    ref fb pfd_rst up dn VDD VSS                         pfd
xpump   up dn n0 n1 n2 n3 n4 gain0 gain1 gain2 gain3 gain4 cp_en preset0 preset1 ib_cp vctrl VDD VSS charge_pump
xfilter vctrl VSS                                            loop_filter
xbias   ib_vtoi ib_cp VDD VSS                                bias

* ----------------------------------------------------------------------------
* Oscillator
* ----------------------------------------------------------------------------
xvco vc0 vc1 vc2 vc3 vc4 vc5 vc6 vc7 vc8 vc9 vc10 vc11 vc12 vc13 vc14 vc15 vctrl ib_vtoi
+ en1_1 en2_1 en1_2 en2_2 en1_3 en2_3
+ s1_0 s1_1 s1_2 s2_0 s2_1 s2_2 s3_0 s3_1 s3_2 t0 t1 t2 t3 t4
+ band0 band1 band2 stop VDD VSS vco

* ----------------------------------------------------------------------------
* Phase outputs
* ----------------------------------------------------------------------------
xpb0  vc0  ph0  VDD VSS phase_buffer
xpb1  vc1  ph1  VDD VSS phase_buffer
xpb2  vc2  ph2  VDD VSS phase_buffer
xpb3  vc3  ph3  VDD VSS phase_buffer
xpb4  vc4  ph4  VDD VSS phase_buffer
xpb5  vc5  ph5  VDD VSS phase_buffer
xpb6  vc6  ph6  VDD VSS phase_buffer
xpb7  vc7  ph7  VDD VSS phase_buffer
xpb8  vc8  ph8  VDD VSS phase_buffer
xpb9  vc9  ph9  VDD VSS phase_buffer
xpb10 vc10 ph10 VDD VSS phase_buffer
xpb11 vc11 ph11 VDD VSS phase_buffer
xpb12 vc12 ph12 VDD VSS phase_buffer
xpb13 vc13 ph13 VDD VSS phase_buffer
xpb14 vc14 ph14 VDD VSS phase_buffer
xpb15 vc15 ph15 VDD VSS phase_buffer

xsl0  ph0  VDD VSS sampler_load
xsl1  ph1  VDD VSS sampler_load
xsl2  ph2  VDD VSS sampler_load
xsl3  ph3  VDD VSS sampler_load
xsl4  ph4  VDD VSS sampler_load
xsl5  ph5  VDD VSS sampler_load
xsl6  ph6  VDD VSS sampler_load
xsl7  ph7  VDD VSS sampler_load
xsl8  ph8  VDD VSS sampler_load
xsl9  ph9  VDD VSS sampler_load
xsl10 ph10 VDD VSS sampler_load
xsl11 ph11 VDD VSS sampler_load
xsl12 ph12 VDD VSS sampler_load
xsl13 ph13 VDD VSS sampler_load
xsl14 ph14 VDD VSS sampler_load
xsl15 ph15 VDD VSS sampler_load

* ----------------------------------------------------------------------------
* Divider tap and its dummies
* ----------------------------------------------------------------------------
* Every common node carries the same tap, so vc0 is loaded like the rest.
xtap0  vc0  clk_div VDD VSS tap_buffer
xtap1  vc1  tap1  VDD VSS tap_buffer
xtap2  vc2  tap2  VDD VSS tap_buffer
xtap3  vc3  tap3  VDD VSS tap_buffer
xtap4  vc4  tap4  VDD VSS tap_buffer
xtap5  vc5  tap5  VDD VSS tap_buffer
xtap6  vc6  tap6  VDD VSS tap_buffer
xtap7  vc7  tap7  VDD VSS tap_buffer
xtap8  vc8  tap8  VDD VSS tap_buffer
xtap9  vc9  tap9  VDD VSS tap_buffer
xtap10 vc10 tap10 VDD VSS tap_buffer
xtap11 vc11 tap11 VDD VSS tap_buffer
xtap12 vc12 tap12 VDD VSS tap_buffer
xtap13 vc13 tap13 VDD VSS tap_buffer
xtap14 vc14 tap14 VDD VSS tap_buffer
xtap15 vc15 tap15 VDD VSS tap_buffer
* estimated prescaler clock load on each dummy tap
ctap1  tap1  VSS 16f
ctap2  tap2  VSS 16f
ctap3  tap3  VSS 16f
ctap4  tap4  VSS 16f
ctap5  tap5  VSS 16f
ctap6  tap6  VSS 16f
ctap7  tap7  VSS 16f
ctap8  tap8  VSS 16f
ctap9  tap9  VSS 16f
ctap10 tap10 VSS 16f
ctap11 tap11 VSS 16f
ctap12 tap12 VSS 16f
ctap13 tap13 VSS 16f
ctap14 tap14 VSS 16f
ctap15 tap15 VSS 16f

xdiv clk_div p0 p1 p2 sw0 sw1 div_rst fb VDD VSS divider

.ends caudal_pll
