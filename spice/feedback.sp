* tsuga feedback network: input and feedback resistors, feedback caps, gain-step switches, VCM divider
.subckt feedback inp inn vgp vgn outp outn vcm hi hib vdd vss

* Rin, 10k per side. The 12 dB path has no switch in it.
xrin1 inp vgn vss rppd w=1u l=38.65u b=0
xrin2 inn vgp vss rppd w=1u l=38.65u b=0

* Switched Rin for 18 dB, in parallel with the fixed unit. Shortened by 0.17 um (44 ohm),
* the gate's on-resistance at tt, so both modes keep the exact 4 and 8 ratios there.
xrsp1 inp swn vss rppd w=1u l=38.48u b=0
xrsp2 inn swp vss rppd w=1u l=38.48u b=0

* Gain-step gates at the summing node, where the signal is smallest. Sized at ss, 1.08 V,
* -40 C with the input CM 50 mV high (node at 0.58 V): 0.73k there, 18 ohm at ff, which
* moves the 18 dB gain by at most 0.3 dB. 10 um fingers; each side adds about 0.2 pF.
* The summing node takes the five inner drains, the resistor side the six sources.
xsn1 vgn hi swn vss sg13_lv_nmos w=100u l=0.13u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
xsp1 vgn hib swn vdd sg13_lv_pmos w=100u l=0.13u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
xsn2 vgp hi swp vss sg13_lv_nmos w=100u l=0.13u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
xsp2 vgp hib swp vdd sg13_lv_pmos w=100u l=0.13u ng=10 as=22p ad=19p ps=124.4u pd=103.8u

* Rf, four Rin units in series, so the ratios follow the units and not the sheet
xrfp1 vgn rfp1 vss rppd w=1u l=38.65u b=0
xrfp2 rfp1 rfp2 vss rppd w=1u l=38.65u b=0
xrfp3 rfp2 rfp3 vss rppd w=1u l=38.65u b=0
xrfp4 rfp3 outp vss rppd w=1u l=38.65u b=0
xrfn1 vgp rfn1 vss rppd w=1u l=38.65u b=0
xrfn2 rfn1 rfn2 vss rppd w=1u l=38.65u b=0
xrfn3 rfn2 rfn3 vss rppd w=1u l=38.65u b=0
xrfn4 rfn3 outn vss rppd w=1u l=38.65u b=0

* Cf 1.4 pF: pole at 2.84 MHz with 40k, in both modes. The 18 dB mode has 5 dB less loop
* gain and loses about 0.2 MHz at slow_hot, so the pole sits above the 2.65 MHz that 12 dB
* alone would want: 1.94 MHz there in the 18 dB mode, 3.37 MHz at ff, 1.32 V, -40 C, bcs.
xcf1 vgn outp cap_cmim w=30.4u l=30.4u
xcf2 vgp outn cap_cmim w=30.4u l=30.4u

* CMFB reference, 6 uA, unloaded inside the macro
xrv1 vdd vcm vss rppd w=0.5u l=192u b=0
xrv2 vcm vss vss rppd w=0.5u l=192u b=0
xcv vcm vss cap_cmim w=20u l=20u
.ends feedback
