* StrongARM comparator with a NAND SR latch
.subckt comparator inp inn clk q qb vdd vss

* Input pair
* 40u/2u: 80 um2 per side puts the pair's offset sigma at 0.62 mV
xm1 drain_p inp tail vss sg13_lv_nmos w=40u l=2u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u
xm2 drain_n inn tail vss sg13_lv_nmos w=40u l=2u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u

* Tail switch
* 1u/1u: the weak tail holds the pair near gm/Id = 15 and stretches the integration,
* which divides the latch NMOS mismatch by 7 to 9
xm3 tail clk vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Cross-coupled latch
* latch_p is on the inp side and falls when inp is above inn.
* 8u/1u: 0.21 to 0.29 mV of input-referred sigma after the pair's gain
xm4 latch_p latch_n drain_p vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm5 latch_n latch_p drain_n vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* 4u/0.5u: takes over late, so its mismatch is divided by 8 to 37
xm6 latch_p latch_n vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm7 latch_n latch_p vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Reset while clk is low
* 1u/0.13u: off while the pair integrates, so its mismatch adds under 0.02 mV
xm8 latch_p clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm9 latch_n clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm10 drain_p clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm11 drain_n clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Output buffers
* The SR latch's gate load depends on its state. Driven straight from the latch nodes
* it gave 0.15 mV of hysteresis, so two equal inverters per side isolate it.
* 0.5u NMOS and 1u PMOS at minimum length: least load on the latch nodes
xm12 sense_p latch_p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm13 sense_p latch_p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm14 sense_n latch_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm15 sense_n latch_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 0.5u NMOS and 1u PMOS at minimum length: drives one NAND input
xm16 set_bar sense_p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm17 set_bar sense_p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm18 reset_bar sense_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm19 reset_bar sense_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* NAND SR latch
* 0.5u at minimum length: edges under 0.25 ns into one sg13g2_buf_1
xm20 q set_bar vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm21 q qb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm22 q qb stack_p vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm23 stack_p set_bar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm24 qb reset_bar vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm25 qb q vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm26 qb q stack_n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm27 stack_n reset_bar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Wire loads
xw1 inp vss cparasitic c=5f
xw2 inn vss cparasitic c=5f
xw3 drain_p vss cparasitic c=2f
xw4 drain_n vss cparasitic c=2f
xw5 latch_p vss cparasitic c=2f
xw6 latch_n vss cparasitic c=2f
xw7 tail vss cparasitic c=2f

.ends comparator
