* tsuga noise: input-referred over 0.1 to 2.5 MHz
.include spice/tsuga.sp
.include benches/next_stage.inc

* gain mode, 1 for 18 dB; the high-mode rows set it
.param gain_hi = 0

* differential input on one source, so input referral is to the differential input
vinp srcp half dc 0 ac 1
rsp srcp inp 100
rsn half inn 100

xdut inp inn outp outn outp outn ibias 0 0 gsel comp 0 0 0 0 0 0 0 0 0 0 vdd 0 tsuga_amp

.control
set num_threads=1
noise v(outp,outn) vinp dec 50 100k 2.5meg
setplot noise2
let in_uvrms = inoise_total*1e6
echo "in_uvrms = $&in_uvrms"

* Output noise over the whole band, as the comparator sees it at each trim decision
noise v(outp,outn) vinp dec 20 1k 1g
setplot noise4
let out_wideband_uvrms = onoise_total*1e6
echo "out_wideband_uvrms = $&out_wideband_uvrms"

* input-referred density for the datasheet's plot, over the band and over the wide sweep
set wr_singlescale
set wr_vecnames
setplot noise1
wrdata noise_input.txt inoise_spectrum
setplot noise3
wrdata noise_input_wide.txt inoise_spectrum
.endc
.end
