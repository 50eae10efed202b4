* tsuga bias tree
.subckt bias ibias ntail iref icas vdd vss

* reference diode, one unit at 10 uA, IC 1.58
xm1 ibias ibias vss vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* PMOS leg for the DAC and cascode references. The leg carries about 12 uA, not 10,
* because the lv NMOS mirror gains about 20% from its higher drain voltage.
xm2 pdiode ibias vss vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm3 pdiode pdiode vdd vdd sg13_lv_pmos w=12u l=1u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
* 1:6, 2 uA: one DAC unit
xm4 iref pdiode vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* 10 uA for the op-amp's cascode bias diode
xm5 icas pdiode vdd vdd sg13_lv_pmos w=10u l=1u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u

* reference for the op-amp and CMFB tails, IC 0.54
xm6 ntail pdiode vdd vdd sg13_lv_pmos w=10u l=1u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u
xm7 ntail ntail vss vss sg13_lv_nmos w=25u l=1u ng=2 as=8.5p ad=4.75p ps=51.36u pd=25.76u

xw1 ibias vss cparasitic c=50f
xw3 ntail vss cparasitic c=50f
xw2 pdiode vss cparasitic c=5f
.ends bias
