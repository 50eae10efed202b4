* tsuga startup: output common mode after a 1 us supply ramp, with ibias early, ramping and late
.include spice/tsuga.sp

* gain mode, 1 for 18 dB; the high-mode rows set it
.param gain_hi = 0

* supply ramps from zero in 1 us, every node starts discharged
vdd vdd 0 pwl(0 0 1u {vdd})
vhalf half 0 pwl(0 0 1u {vdd/2})
vgain gsel 0 pwl(0 0 1u {gain_hi*vdd})

* ibias on before the supply, moved by the control block for the other two cases
ibias vdd ibias pwl(0 10u 1u 10u 6u 10u 6.1u 10u)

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
* gear, because trapezoidal integration stalled on the ibias node during the ramp at ss, 1.32 V, -40 C
option method=gear
save v(outp) v(outn) v(vdd) i(vdd)

* A case counts as settled only if its output ends within 50 mV of vdd/2 in common mode and
* of zero differentially, with at least 0.5 mA from the supply. A dead bias tree leaves the
* outputs at vdd/2 through the next stage's resistors, so only the current shows it.
foreach case 1 2 3
  if $case = 1
    set arrival = 0
    set settle_name = settle_us
    set cm_name = vocm_error_mv
    set vod_name = vod_error_mv
    set idd_name = idd_ma
  end
  if $case = 2
    alter @ibias[pwl] = [ 0 0 1u 10u 6u 10u 6.1u 10u ]
    set arrival = 0
    set settle_name = settle_ramp_us
    set cm_name = vocm_error_ramp_mv
    set vod_name = vod_error_ramp_mv
    set idd_name = idd_ramp_ma
  end
  if $case = 3
    alter @ibias[pwl] = [ 0 0 1u 0 6u 0 6.1u 10u ]
    set arrival = 6u
    set settle_name = settle_late_us
    set cm_name = vocm_error_late_mv
    set vod_name = vod_error_late_mv
    set idd_name = idd_late_ma
  end
  let stop = $arrival + 20u
  set stop = "$&stop"
  * 20 ns steps give the settling times of 5 ns steps within 1 ns, in a quarter of the CPU
  tran 20n $stop uic

  let vocm = (v(outp)+v(outn))/2
  let vod = v(outp)-v(outn)
  let final_from = $arrival + 18u
  meas tran vocm_final avg vocm from=$&final_from to=$stop
  meas tran vod_final avg vod from=$&final_from to=$stop
  meas tran idd_final avg i(vdd) from=$&final_from to=$stop
  let err = abs(vocm - vocm_final)
  * settled: last time the error falls through 5 mV, counted from ibias's arrival
  * (the start of the ramp when ibias comes with or before the supply)
  meas tran settle when err=5m fall=last
  meas tran err_end max err from=$&final_from to=$stop
  let settle_us = (settle - $arrival)*1e6
  * Unbiased, the outputs rest near vdd/2 through the next stage's resistors. If they stay
  * within 5 mV after a late ibias, the last crossing is before it and the time is zero.
  if settle_us lt 0
    let settle_us = 0
  end
  let vocm_error_mv = (vocm_final - 0.5*v(vdd)[length(vdd)-1])*1000
  let vod_error_mv = vod_final*1000
  let idd_ma = -idd_final*1000
  if err_end gt 5m
    let settle_us = 1000
  end
  if abs(vocm_error_mv) gt 50
    let settle_us = 1000
  end
  if abs(vod_error_mv) gt 50
    let settle_us = 1000
  end
  if idd_ma lt 0.5
    let settle_us = 1000
  end

  echo "$settle_name = $&settle_us"
  echo "$cm_name = $&vocm_error_mv"
  echo "$vod_name = $&vod_error_mv"
  echo "$idd_name = $&idd_ma"
end
.endc
.end
