* Trim SAR logic, rtl/sar.sv run in Icarus through d_cosim

* The compiled design runs once in each ngspice process. A second analysis (an op before a tran,
* or a reset) finds it spent and holds every output low, so a deck with this block runs one analysis.
* Icarus sees only input changes after time zero, so a reset held from time zero never reaches
* the flip-flops and they stay unknown until their first clock edge. Benches take rst_n low
* just after time zero instead.

.subckt sar_logic clk rst_n trim_en code_load code_in0 code_in1 code_in2 code_in3 code_in4 comp
+ code0 code1 code2 code3 code4 done limit an0 an1 an2 an3 an4 bp0 bp1 bp2 bp3 bp4 vdd vss

* Inputs in the order of the module's input ports, vectors MSB first
ain [%vd(clk vss) %vd(rst_n vss) %vd(trim_en vss) %vd(code_load vss)
+ %vd(code_in4 vss) %vd(code_in3 vss) %vd(code_in2 vss) %vd(code_in1 vss) %vd(code_in0 vss)
+ %vd(comp vss)]
+ [d_clk d_rst_n d_trim_en d_code_load d_code_in4 d_code_in3 d_code_in2 d_code_in1 d_code_in0 d_comp]
+ sar_threshold
.model sar_threshold adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* Design
* The 1 ns output delay stands in for the clock-to-output time of the flip-flops.
asar [d_clk d_rst_n d_trim_en d_code_load d_code_in4 d_code_in3 d_code_in2 d_code_in1 d_code_in0 d_comp]
+ [d_code4 d_code3 d_code2 d_code1 d_code0 d_done d_limit d_an4 d_an3 d_an2 d_an1 d_an0
+ d_bp4 d_bp3 d_bp2 d_bp1 d_bp0]
+ sar_rtl
.model sar_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar.vvp"] delay=1n

* Outputs in the order of the module's output ports, vectors MSB first
* An unknown output shows as half the supply.
aout [d_code4 d_code3 d_code2 d_code1 d_code0 d_done d_limit d_an4 d_an3 d_an2 d_an1 d_an0
+ d_bp4 d_bp3 d_bp2 d_bp1 d_bp0]
+ [%vd(code4 vss) %vd(code3 vss) %vd(code2 vss) %vd(code1 vss) %vd(code0 vss) %vd(done vss)
+ %vd(limit vss) %vd(an4 vss) %vd(an3 vss) %vd(an2 vss) %vd(an1 vss) %vd(an0 vss)
+ %vd(bp4 vss) %vd(bp3 vss) %vd(bp2 vss) %vd(bp1 vss) %vd(bp0 vss)]
+ sar_drive
.model sar_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

.ends sar_logic
