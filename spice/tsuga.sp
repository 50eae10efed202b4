* tsuga top level
.include opamp.sp
.include feedback.sp
.include bias.sp
.include trim_dac.sp
.include comparator.sp
.include logic.sp

* Analog core with the standard cells between it and the logic. Benches that hold the
* logic in reset drive this level directly. The op-amp's output stage comes out on drvp
* and drvn, which tsuga ties to outp and outn, so the stability bench can break every
* loop at one point.
.subckt tsuga_amp inp inn outp outn drvp drvn ibias clk trim_en gain_hi comp an0 an1 an2 an3 an4 bp0 bp1 bp2 bp3 bp4 vdd vss

xbias ibias ntail iref icas vdd vss bias

* op-amp, input vgp/vgn; the CMFB senses the output pins
xop vgp vgn drvp drvn outp outn x1p x1n vcm ibias ntail icas vdd vss opamp

* feedback network with the gain-step gates, driven true and complement from standard cells
xshi hi gain_hi vdd vss sg13g2_buf_1
xshib hib gain_hi vdd vss sg13g2_inv_1
xfb inp inn vgp vgn outp outn vcm hi hib vdd vss feedback

* trim DAC steering, true and complement from standard cells
xsan0 dan0 an0 vdd vss sg13g2_buf_1
xsanb0 danb0 an0 vdd vss sg13g2_inv_1
xsbp0 dbp0 bp0 vdd vss sg13g2_buf_1
xsbpb0 dbpb0 bp0 vdd vss sg13g2_inv_1
xsan1 dan1 an1 vdd vss sg13g2_buf_1
xsanb1 danb1 an1 vdd vss sg13g2_inv_1
xsbp1 dbp1 bp1 vdd vss sg13g2_buf_1
xsbpb1 dbpb1 bp1 vdd vss sg13g2_inv_1
xsan2 dan2 an2 vdd vss sg13g2_buf_1
xsanb2 danb2 an2 vdd vss sg13g2_inv_1
xsbp2 dbp2 bp2 vdd vss sg13g2_buf_1
xsbpb2 dbpb2 bp2 vdd vss sg13g2_inv_1
xsan3 dan3 an3 vdd vss sg13g2_buf_1
xsanb3 danb3 an3 vdd vss sg13g2_inv_1
xsbp3 dbp3 bp3 vdd vss sg13g2_buf_1
xsbpb3 dbpb3 bp3 vdd vss sg13g2_inv_1
xsan4 dan4 an4 vdd vss sg13g2_buf_1
xsanb4 danb4 an4 vdd vss sg13g2_inv_1
xsbp4 dbp4 bp4 vdd vss sg13g2_buf_1
xsbpb4 dbpb4 bp4 vdd vss sg13g2_inv_1
xdac iref x1p x1n dan0 dan1 dan2 dan3 dan4 danb0 danb1 danb2 danb3 danb4 dbp0 dbp1 dbp2 dbp3 dbp4 dbpb0 dbpb1 dbpb2 dbpb3 dbpb4 vss trim_dac

* comparator, clocked only in trim mode
xclk cclk clk trim_en vdd vss sg13g2_and2_1
xcmp outp outn cclk cq cqb vdd vss comparator
xcbuf comp cq vdd vss sg13g2_buf_1

* wire loads
xw1 vgp vss cparasitic c=20f
xw2 vgn vss cparasitic c=20f
xw3 x1p vss cparasitic c=25f
xw4 x1n vss cparasitic c=25f
xw5 outp vss cparasitic c=30f
xw6 outn vss cparasitic c=30f
xw7 iref vss cparasitic c=10f
xw8 cclk vss cparasitic c=5f
xw9 vcm vss cparasitic c=5f
xw10 hi vss cparasitic c=5f
xw11 hib vss cparasitic c=5f
.ends tsuga_amp

* whole macro with the trim logic
.subckt tsuga inp inn outp outn ibias clk trim_en gain_hi rst_n code_load code_in0 code_in1 code_in2 code_in3 code_in4 code0 code1 code2 code3 code4 done limit vdd vss
xamp inp inn outp outn outp outn ibias clk trim_en gain_hi comp an0 an1 an2 an3 an4 bp0 bp1 bp2 bp3 bp4 vdd vss tsuga_amp
xsar clk rst_n trim_en code_load code_in0 code_in1 code_in2 code_in3 code_in4 comp lcode0 lcode1 lcode2 lcode3 lcode4 ldone llimit an0 an1 an2 an3 an4 bp0 bp1 bp2 bp3 bp4 vdd vss sar_logic

* output drivers
xsc0 code0 lcode0 vdd vss sg13g2_buf_1
xsc1 code1 lcode1 vdd vss sg13g2_buf_1
xsc2 code2 lcode2 vdd vss sg13g2_buf_1
xsc3 code3 lcode3 vdd vss sg13g2_buf_1
xsc4 code4 lcode4 vdd vss sg13g2_buf_1
xsdone done ldone vdd vss sg13g2_buf_1
xslimit limit llimit vdd vss sg13g2_buf_1
.ends tsuga
