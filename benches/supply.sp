* tsuga supply: idle current from a transient
.include spice/tsuga.sp
.include benches/next_stage.inc

* gain mode, 1 for 18 dB; the high-mode rows set it
.param gain_hi = 0

vinp srcp half dc 0
vinn srcn half dc 0
rsp srcp inp 100
rsn srcn inn 100

xdut inp inn outp outn outp outn ibias 0 0 gsel comp 0 0 0 0 0 0 0 0 0 0 vdd 0 tsuga_amp

.control
set num_threads=1
tran 10n 4u
meas tran idd avg i(vdd) from=2u to=4u
let idd_ma = -idd*1000
echo "idd_ma = $&idd_ma"
.endc
.end
