* tsuga common-mode feedback
.subckt cmfb outp outn vcm ntail pgate vdd vss

* output common-mode sense
xr1 outp cms vss rppd w=0.5u l=192u b=0
* 100k per side: loads each output 10x less than the next stage
xr2 outn cms vss rppd w=0.5u l=192u b=0
xc1 outp cms cap_cmim w=12u l=12u
* 0.22p bypass: puts the sense zero well below the loop's crossover
xc2 outn cms cap_cmim w=12u l=12u

* sense pair against vcm, IC 1.6
xm1 pgate cms ctail vss sg13_lv_nmos w=26u l=1u ng=4 as=6.89p ad=4.94p ps=41.12u pd=27.52u
* 26 um2: 1.5 mV sigma of output common mode
xm2 other vcm ctail vss sg13_lv_nmos w=26u l=1u ng=4 as=6.89p ad=4.94p ps=41.12u pd=27.52u

* diode loads, 1:4 into the first-stage loads and widened with them, IC 7.2 (was 6.75 um, IC 11)
xm3 pgate pgate vdd vdd sg13_lv_pmos w=10.5u l=0.5u ng=3 as=2.52p ad=2.52p ps=15.44u pd=15.44u
* dummy diode keeps the pair's drains at equal voltage
xm4 other other vdd vdd sg13_lv_pmos w=10.5u l=0.5u ng=3 as=2.52p ad=2.52p ps=15.44u pd=15.44u

* tail, 6 units of the tail reference (about 65 uA), IC 0.56
xm5 ctail ntail vss vss sg13_lv_nmos w=150u l=1u ng=12 as=32.25p ad=28.5p ps=180.2u pd=154.6u
.ends cmfb
