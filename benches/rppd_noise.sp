* rppd thermal noise against 4kTR, 10 kohm at 27 C
.lib cornerRES.lib res_typ
vin in 0 dc 0 ac 1
xr1 in out 0 rppd w=1u l=38.65u b=0
rload out 0 1e12 noisy=0

.control
set num_threads=1
noise v(out) vin lin 1 1meg 1meg
setplot noise1
let onoise_nv = onoise_spectrum*1e9
let expected_nv = sqrt(4*1.380649e-23*300.15*10e3)*1e9
echo "onoise_nv_per_rthz = $&onoise_nv"
echo "expected_nv_per_rthz = $&expected_nv"
.endc
.end
