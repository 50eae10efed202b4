* tsuga startup: output common mode after a 1 us supply ramp
.include spice/tsuga.sp

* supply ramps from zero in 1 us, every node starts discharged
vdd vdd 0 pwl(0 0 1u {vdd})
vhalf half 0 pwl(0 0 1u {vdd/2})
ibias vdd ibias 10u

xrl1 outp half 0 rppd w=1u l=38.65u b=0
xrl2 outn half 0 rppd w=1u l=38.65u b=0
xcl1 outp half cap_cmim w=25.7u l=25.7u
xcl2 outn half cap_cmim w=25.7u l=25.7u

vinp srcp half dc 0
vinn srcn half dc 0
rsp srcp inp 100
rsn srcn inn 100

xdut inp inn outp outn outp outn ibias 0 0 gsel comp 0 0 0 0 0 0 0 0 0 0 vdd 0 tsuga_amp

.control
set num_threads=1
tran 5n 20u uic
let vocm = (v(outp)+v(outn))/2
meas tran vocm_final avg vocm from=18u to=20u
let err = abs(vocm - vocm_final)
* settled: last time the error falls through 5 mV, counted from the start of the ramp
meas tran settle when err=5m fall=last
meas tran err_end max err from=18u to=20u
let settle_us = settle*1e6
if err_end gt 5m
  let settle_us = 1000
end
echo "settle_us = $&settle_us"
let vocm_error_mv = (vocm_final - 0.5*v(vdd)[length(vdd)-1])*1000
echo "vocm_error_mv = $&vocm_error_mv"
.endc
.end
