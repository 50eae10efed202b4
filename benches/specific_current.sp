* lv NMOS and PMOS specific current, from the gm/Id curve in saturation
.lib cornerMOSlv.lib mos_tt
.param lch=1u wch=10u
xn dn gn 0 0 sg13_lv_nmos w={wch} l={lch} ng=1 as={wch*0.34u} ad={wch*0.34u} ps={2*wch+0.68u} pd={2*wch+0.68u}
vdn dn 0 0.6
vgn gn 0 0.3
xp dp gp vdd vdd sg13_lv_pmos w={wch} l={lch} ng=1 as={wch*0.34u} ad={wch*0.34u} ps={2*wch+0.68u} pd={2*wch+0.68u}
vdd vdd 0 1.2
vdp dp 0 0.6
vgp gp 0 0.9

.control
set num_threads=1

* IC = 1 where gm*n*UT/Id has fallen to 0.618 of its weak-inversion value
foreach length 0.3u 0.5u 0.7u 1u 2u
  alterparam lch=$length
  reset
  dc vgn 0 0.8 1m
  let idn = -i(vdn)
  let ratio = deriv(idn)/idn
  let top = vecmax(ratio)
  let target = 0.618*top
  meas dc icorner find idn when ratio=$&target fall=last
  let ispec = icorner/(10u/$length)*1e9
  echo "nmos L=$length specific_current_na = $&ispec"

  dc vgp 1.2 0.4 -1m
  let idp = i(vdp)
  let ratiop = -deriv(idp)/idp
  let topp = vecmax(ratiop)
  let targetp = 0.618*topp
  meas dc icornerp find idp when ratiop=$&targetp fall=last
  let ispecp = icornerp/(10u/$length)*1e9
  echo "pmos L=$length specific_current_na = $&ispecp"
end
.endc
.end
