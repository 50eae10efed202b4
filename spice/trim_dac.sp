* Signed 5-bit trim current DAC

.subckt trim_dac iref sinkp sinkn an0 an1 an2 an3 an4 anb0 anb1 anb2 anb3 anb4 bp0 bp1 bp2 bp3 bp4 bpb0 bpb1 bpb2 bpb3 bpb4 vss

* Reference
* The iref pin is also the cascode gate line and sits 0.47 to 0.77 V above vss.
* 60/1 shift in deep weak inversion, puts the cascode sources at 0.27 to 0.39 V
xshift iref iref mirror vss sg13_lv_nmos w=60u l=1u ng=10 as=13.2p ad=11.4p ps=76.4u pd=63.8u
* Four cascode fingers, hold the reference drain near the cells' cascode source voltage.
* It runs 21 to 39 mV into triode at the five corners, which we accept: its drain then sits
* 4 to 13 mV below the cells' drains, and the 10 um elements turn that into at most 0.3% of
* unit current (2.000 to 2.006 uA from 2 uA), the same for every cell, so DNL is untouched.
xref_cascode mirror iref ref_drain vss sg13_lv_nmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
* four unit elements carry the 2 uA unit
xref0 ref_drain mirror vss vss sg13_lv_nmos w=0.7u l=10u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xref1 ref_drain mirror vss vss sg13_lv_nmos w=0.7u l=10u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xref2 ref_drain mirror vss vss sg13_lv_nmos w=0.7u l=10u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xref3 ref_drain mirror vss vss sg13_lv_nmos w=0.7u l=10u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u

* Half cell, 0.5 unit
* Half a steers to sinkn while an is high, half b to sinkp while bp is high.
* 0.7/10 unit element of 0.25 unit, 0.5 uA at gm/Id 8.6 and vdsat 0.21 V, 1.35% current sigma
xa0_0 drain_a0 mirror vss vss sg13_lv_nmos w=0.7u l=10u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
* 2/2 cascode finger per unit element, weak inversion for a vdsat of 0.12 V
xcascode_a0 steer_a0 iref drain_a0 vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 1/0.3 switch finger per unit element. From the first-stage node (0.61 to 1.02 V) it drops
* 16 to 51 mV over the corners, which leaves the cascode below at least 108 mV above
* saturation (slow_cold), so the cell current does not depend on it.
xswitch_a0n sinkn an0 steer_a0 vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xswitch_a0p sinkp anb0 steer_a0 vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb0_0 drain_b0 mirror vss vss sg13_lv_nmos w=0.7u l=10u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xcascode_b0 steer_b0 iref drain_b0 vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xswitch_b0p sinkp bp0 steer_b0 vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xswitch_b0n sinkn bpb0 steer_b0 vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Cell 1, 1 unit
xa1_0 drain_a1 mirror vss vss sg13_lv_nmos w=0.7u l=10u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xa1_1 drain_a1 mirror vss vss sg13_lv_nmos w=0.7u l=10u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xcascode_a1 steer_a1 iref drain_a1 vss sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xswitch_a1n sinkn an1 steer_a1 vss sg13_lv_nmos w=2u l=0.3u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xswitch_a1p sinkp anb1 steer_a1 vss sg13_lv_nmos w=2u l=0.3u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xb1_0 drain_b1 mirror vss vss sg13_lv_nmos w=0.7u l=10u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xb1_1 drain_b1 mirror vss vss sg13_lv_nmos w=0.7u l=10u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xcascode_b1 steer_b1 iref drain_b1 vss sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xswitch_b1p sinkp bp1 steer_b1 vss sg13_lv_nmos w=2u l=0.3u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xswitch_b1n sinkn bpb1 steer_b1 vss sg13_lv_nmos w=2u l=0.3u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

* Cell 2, 2 units
xa2_0 drain_a2 mirror vss vss sg13_lv_nmos w=0.7u l=10u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xa2_1 drain_a2 mirror vss vss sg13_lv_nmos w=0.7u l=10u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xa2_2 drain_a2 mirror vss vss sg13_lv_nmos w=0.7u l=10u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xa2_3 drain_a2 mirror vss vss sg13_lv_nmos w=0.7u l=10u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xcascode_a2 steer_a2 iref drain_a2 vss sg13_lv_nmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xswitch_a2n sinkn an2 steer_a2 vss sg13_lv_nmos w=4u l=0.3u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
xswitch_a2p sinkp anb2 steer_a2 vss sg13_lv_nmos w=4u l=0.3u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
xb2_0 drain_b2 mirror vss vss sg13_lv_nmos w=0.7u l=10u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xb2_1 drain_b2 mirror vss vss sg13_lv_nmos w=0.7u l=10u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xb2_2 drain_b2 mirror vss vss sg13_lv_nmos w=0.7u l=10u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xb2_3 drain_b2 mirror vss vss sg13_lv_nmos w=0.7u l=10u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xcascode_b2 steer_b2 iref drain_b2 vss sg13_lv_nmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xswitch_b2p sinkp bp2 steer_b2 vss sg13_lv_nmos w=4u l=0.3u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
xswitch_b2n sinkn bpb2 steer_b2 vss sg13_lv_nmos w=4u l=0.3u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u

* Cell 3, 4 units
xa3_0 drain_a3 mirror vss vss sg13_lv_nmos w=0.7u l=10u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xa3_1 drain_a3 mirror vss vss sg13_lv_nmos w=0.7u l=10u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xa3_2 drain_a3 mirror vss vss sg13_lv_nmos w=0.7u l=10u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xa3_3 drain_a3 mirror vss vss sg13_lv_nmos w=0.7u l=10u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xa3_4 drain_a3 mirror vss vss sg13_lv_nmos w=0.7u l=10u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xa3_5 drain_a3 mirror vss vss sg13_lv_nmos w=0.7u l=10u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xa3_6 drain_a3 mirror vss vss sg13_lv_nmos w=0.7u l=10u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xa3_7 drain_a3 mirror vss vss sg13_lv_nmos w=0.7u l=10u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xcascode_a3 steer_a3 iref drain_a3 vss sg13_lv_nmos w=16u l=2u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xswitch_a3n sinkn an3 steer_a3 vss sg13_lv_nmos w=8u l=0.3u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u
xswitch_a3p sinkp anb3 steer_a3 vss sg13_lv_nmos w=8u l=0.3u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u
xb3_0 drain_b3 mirror vss vss sg13_lv_nmos w=0.7u l=10u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xb3_1 drain_b3 mirror vss vss sg13_lv_nmos w=0.7u l=10u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xb3_2 drain_b3 mirror vss vss sg13_lv_nmos w=0.7u l=10u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xb3_3 drain_b3 mirror vss vss sg13_lv_nmos w=0.7u l=10u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xb3_4 drain_b3 mirror vss vss sg13_lv_nmos w=0.7u l=10u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xb3_5 drain_b3 mirror vss vss sg13_lv_nmos w=0.7u l=10u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xb3_6 drain_b3 mirror vss vss sg13_lv_nmos w=0.7u l=10u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xb3_7 drain_b3 mirror vss vss sg13_lv_nmos w=0.7u l=10u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xcascode_b3 steer_b3 iref drain_b3 vss sg13_lv_nmos w=16u l=2u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xswitch_b3p sinkp bp3 steer_b3 vss sg13_lv_nmos w=8u l=0.3u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u
xswitch_b3n sinkn bpb3 steer_b3 vss sg13_lv_nmos w=8u l=0.3u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u

* Cell 4, 8 units
xa4_0 drain_a4 mirror vss vss sg13_lv_nmos w=0.7u l=10u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xa4_1 drain_a4 mirror vss vss sg13_lv_nmos w=0.7u l=10u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xa4_2 drain_a4 mirror vss vss sg13_lv_nmos w=0.7u l=10u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xa4_3 drain_a4 mirror vss vss sg13_lv_nmos w=0.7u l=10u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xa4_4 drain_a4 mirror vss vss sg13_lv_nmos w=0.7u l=10u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xa4_5 drain_a4 mirror vss vss sg13_lv_nmos w=0.7u l=10u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xa4_6 drain_a4 mirror vss vss sg13_lv_nmos w=0.7u l=10u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xa4_7 drain_a4 mirror vss vss sg13_lv_nmos w=0.7u l=10u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xa4_8 drain_a4 mirror vss vss sg13_lv_nmos w=0.7u l=10u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xa4_9 drain_a4 mirror vss vss sg13_lv_nmos w=0.7u l=10u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xa4_10 drain_a4 mirror vss vss sg13_lv_nmos w=0.7u l=10u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xa4_11 drain_a4 mirror vss vss sg13_lv_nmos w=0.7u l=10u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xa4_12 drain_a4 mirror vss vss sg13_lv_nmos w=0.7u l=10u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xa4_13 drain_a4 mirror vss vss sg13_lv_nmos w=0.7u l=10u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xa4_14 drain_a4 mirror vss vss sg13_lv_nmos w=0.7u l=10u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xa4_15 drain_a4 mirror vss vss sg13_lv_nmos w=0.7u l=10u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xcascode_a4 steer_a4 iref drain_a4 vss sg13_lv_nmos w=32u l=2u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u
xswitch_a4n sinkn an4 steer_a4 vss sg13_lv_nmos w=16u l=0.3u ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u
xswitch_a4p sinkp anb4 steer_a4 vss sg13_lv_nmos w=16u l=0.3u ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u
xb4_0 drain_b4 mirror vss vss sg13_lv_nmos w=0.7u l=10u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xb4_1 drain_b4 mirror vss vss sg13_lv_nmos w=0.7u l=10u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xb4_2 drain_b4 mirror vss vss sg13_lv_nmos w=0.7u l=10u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xb4_3 drain_b4 mirror vss vss sg13_lv_nmos w=0.7u l=10u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xb4_4 drain_b4 mirror vss vss sg13_lv_nmos w=0.7u l=10u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xb4_5 drain_b4 mirror vss vss sg13_lv_nmos w=0.7u l=10u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xb4_6 drain_b4 mirror vss vss sg13_lv_nmos w=0.7u l=10u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xb4_7 drain_b4 mirror vss vss sg13_lv_nmos w=0.7u l=10u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xb4_8 drain_b4 mirror vss vss sg13_lv_nmos w=0.7u l=10u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xb4_9 drain_b4 mirror vss vss sg13_lv_nmos w=0.7u l=10u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xb4_10 drain_b4 mirror vss vss sg13_lv_nmos w=0.7u l=10u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xb4_11 drain_b4 mirror vss vss sg13_lv_nmos w=0.7u l=10u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xb4_12 drain_b4 mirror vss vss sg13_lv_nmos w=0.7u l=10u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xb4_13 drain_b4 mirror vss vss sg13_lv_nmos w=0.7u l=10u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xb4_14 drain_b4 mirror vss vss sg13_lv_nmos w=0.7u l=10u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xb4_15 drain_b4 mirror vss vss sg13_lv_nmos w=0.7u l=10u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xcascode_b4 steer_b4 iref drain_b4 vss sg13_lv_nmos w=32u l=2u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u
xswitch_b4p sinkp bp4 steer_b4 vss sg13_lv_nmos w=16u l=0.3u ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u
xswitch_b4n sinkn bpb4 steer_b4 vss sg13_lv_nmos w=16u l=0.3u ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u

* Wire loads
xwire_sinkp sinkp vss cparasitic c=15f
xwire_sinkn sinkn vss cparasitic c=15f
xwire_mirror mirror vss cparasitic c=20f
xwire_iref iref vss cparasitic c=10f

.ends trim_dac
