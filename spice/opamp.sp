* tsuga op-amp: two-stage Miller, NMOS input, continuous-time CMFB
.include cmfb.sp

.subckt opamp inp inn outp outn sensep sensen x1p x1n vcm nbias ntail icas vdd vss

* Input pair, IC 0.39 (115 uA, gm 2.8 mS at tt). Wide and 0.8 um long for a low Vgs,
* which lifts the tail node by 60 mV at ss and -40 C against 132/0.5.
xm1 c1p inp tail vss sg13_lv_nmos w=300u l=0.8u ng=24 as=60.75p ad=57p ps=334.7u pd=309.1u
* 240 um2: 0.36 mV sigma across the pair
xm2 c1n inn tail vss sg13_lv_nmos w=300u l=0.8u ng=24 as=60.75p ad=57p ps=334.7u pd=309.1u

* Pair cascodes, IC 0.19. Widened from 264 um (IC 0.29) for 2 mV less vdss at skew_hot.
xm10 x1p icas c1p vss sg13_lv_nmos w=396u l=0.5u ng=36 as=78.54p ad=75.24p ps=432.3u pd=409.7u
xm11 x1n icas c1n vss sg13_lv_nmos w=396u l=0.5u ng=36 as=78.54p ad=75.24p ps=432.3u pd=409.7u

* Cascode gate rides on the tail node, so the pair keeps about 0.16 V of drain-source
* voltage at any input common mode. Diode at IC 3.3 (2.1 um, was 2.2) splits the room so
* that pair and cascode keep 26 and 24 mV at skew_hot at the peak of a 0.8 Vppd tone.
xm12 icas icas tail vss sg13_lv_nmos w=2.1u l=0.5u ng=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u

* First-stage loads, IC 7.1. Their source-drain voltage is the second stage's Vsg, so they
* went from 27 um (IC 11) to 42 um for a lower vdss: 46 mV left at fast_hot at the peak of
* a 0.8 Vppd tone, against 8 mV. L 0.5 keeps the gate area, and the CMFB mirror pole, in check.
xm3 x1p pgate vdd vdd sg13_lv_pmos w=42u l=0.5u ng=12 as=9.03p ad=7.98p ps=54.16u pd=46.56u
* 130 uA each at tt: half the tail plus half the trim DAC
xm4 x1n pgate vdd vdd sg13_lv_pmos w=42u l=0.5u ng=12 as=9.03p ad=7.98p ps=54.16u pd=46.56u

* Tail at IC 0.58 from its own reference, 21 units: about 230 uA for the pair plus the
* cascode diode's 10 uA. It keeps saturated at -40 C with the input 50 mV low.
xm5 tail ntail vss vss sg13_lv_nmos w=525u l=1u ng=42 as=103.5p ad=99.75p ps=566.6u pd=541u

* Second stage, 360 uA each, IC 0.53. Its Vsg sets the first-stage outputs and so the
* room left for the pair and its cascode. Widened from 272 um (IC 1.8) for a Vsg 74 mV
* lower at skew_hot. The same Vsg is the first-stage loads' source-drain voltage, which is
* why they run at IC 7. Fingers stay at 8.5 um, since 17 um fingers read 14 mV more Vsg in
* the kit's model.
xm6 outp x1p vdd vdd sg13_lv_pmos w=918u l=0.3u ng=108 as=177p ad=174.4p ps=976.6u pd=959u
xm7 outn x1n vdd vdd sg13_lv_pmos w=918u l=0.3u ng=108 as=177p ad=174.4p ps=976.6u pd=959u

* output sinks, 30 bias units at IC 1.9, L 1 for output resistance. At 0.6 V of drain
* voltage each unit gives about 12 uA, so 30 units make 360 uA.
xm8 outp nbias vss vss sg13_lv_nmos w=240u l=1u ng=30 as=47.52p ad=45.6p ps=266.3u pd=251.4u
xm9 outn nbias vss vss sg13_lv_nmos w=240u l=1u ng=30 as=47.52p ad=45.6p ps=266.3u pd=251.4u

* Miller compensation with nulling resistor
xr1 x1p zp vss rppd w=1u l=1u b=0
xc1 zp outp cap_cmim w=46u l=46u
xr2 x1n zn vss rppd w=1u l=1u b=0
xc2 zn outn cap_cmim w=46u l=46u

* The CMFB senses through its own ports, wired to the outputs one level up, so a
* probe at the outputs breaks the differential and common-mode loops together.
xcm sensep sensen vcm ntail pgate vdd vss cmfb
.ends opamp
