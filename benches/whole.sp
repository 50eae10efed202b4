* tsuga whole: the macro trims itself, then amplifies a 100 kHz tone
* Run by whole.py, which supplies the models, the cells and a guard for the d_cosim bridge.
.include spice/tsuga.sp
.include benches/next_stage.inc
.param gain_hi = 0

* tester sequence: reset, trim with the inputs at the common mode, then a tone at 10 us
vrst rst_n 0 pwl(0 {vdd} 20n {vdd} 22n 0 0.3u 0 0.302u {vdd})
vtrim trim_en 0 pwl(0 0 0.5u 0 0.502u {vdd} 9u {vdd} 9.002u 0)
vclk clk 0 pulse(0 {vdd} 1u 2n 2n 0.498u 1u 8)
vload code_load 0 0

* 5.3 mV of input offset in series with inp, so that the trim has work to do
vinp srcp half dc 5.3m sin(5.3m 0.05 100k 10u)
vinn srcn half dc 0 sin(0 -0.05 100k 10u)
rsp srcp inp 100
rsn srcn inn 100

xdut inp inn outp outn ibias clk trim_en gsel rst_n code_load 0 0 0 0 0 code0 code1 code2 code3 code4 done limit vdd 0 tsuga

.control
set num_threads=1
option method=gear reltol=1e-4
tran 5n 40u 0 5n
set tranplot = $curplot

* code and flags at the end of the trim
meas tran c0 find v(code0) at=9.5u
meas tran c1 find v(code1) at=9.5u
meas tran c2 find v(code2) at=9.5u
meas tran c3 find v(code3) at=9.5u
meas tran c4 find v(code4) at=9.5u
meas tran d find v(done) at=9.5u
meas tran lim find v(limit) at=9.5u
let half_vdd = 0.5*v(vdd)[0]
let magnitude = (c0 gt half_vdd) + 2*(c1 gt half_vdd) + 4*(c2 gt half_vdd) + 8*(c3 gt half_vdd)
let code = magnitude*(1 - 2*(c4 lt half_vdd))
let done_flag = d gt half_vdd
let limit_flag = lim gt half_vdd
echo "code = $&code"
echo "done = $&done_flag"
echo "limit = $&limit_flag"

* offset after trim, input-referred with the nominal gain of 4
let vod = v(outp)-v(outn)
meas tran out_offset avg vod from=9.3u to=9.9u
let residual_mv = out_offset/4*1000
echo "residual_mv = $&residual_mv"

* Last two periods of the tone for the gain. Without done the records are not written,
* so a trim that never finished cannot pass as a gain figure.
if done_flag gt 0.5
  linearize v(outp) v(outn) v(inp) v(inn)
  let vout = v(outp)-v(outn)
  let vin = v(inp)-v(inn)
  wrdata whole_out.txt vout
  wrdata whole_in.txt vin
else
  echo "error: done never rose"
end

* Trim search on a 20 ns grid up to 10 us, for the datasheet's plot. The bits are read after
* interpolation, so that a grid point on an edge still gives a whole code.
setplot new
let time = vector(501)*20n
setscale time
let half = {$tranplot}.half_vdd
let vod = interpolate({$tranplot}.vod)
let clk = interpolate({$tranplot}.clk) gt half
let trim_en = interpolate({$tranplot}.trim_en) gt half
let done = interpolate({$tranplot}.done) gt half
let magnitude = (interpolate({$tranplot}.code0) gt half) + 2*(interpolate({$tranplot}.code1) gt half) + 4*(interpolate({$tranplot}.code2) gt half) + 8*(interpolate({$tranplot}.code3) gt half)
let code = magnitude*(1 - 2*(interpolate({$tranplot}.code4) lt half))
set wr_singlescale
set wr_vecnames
wrdata whole_trim.txt vod code done clk trim_en
.endc
.end
