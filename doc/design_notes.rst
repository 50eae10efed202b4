Design notes
============

These notes keep what the first cut of tsuga and its layout taught us: the failures met on the
way, their cause and fix, and the numbers the device sizes rest on. Figures come from ngspice 45
with the kit's PSP models, from the runs named in each section, and each says whether the
op-amp core in it was the schematic or the extraction of the drawn core.

Specific current
----------------

Device sizes are set by inversion coefficient, IC = Id / (Ispec * W/L), with Ispec measured
on the kit rather than taken from a textbook. ``make specific-current`` runs
``benches/specific_current.sp``, which sweeps a 10 um wide device in saturation and takes
IC = 1 where gm*n*UT/Id has fallen to 0.618 of its weak-inversion value.

====== ============== ==============
L (um) NMOS (nA/sq)   PMOS (nA/sq)
====== ============== ==============
0.3    695            222
0.5    755            217
0.7    777            214
1.0    791            212
2.0    805            206
====== ============== ==============

Op-amp devices
--------------

Operating point at tt (1.2 V, 27 C), closed loop with the next-stage load, from a scratch run
of the stability bench's circuit on the schematic. IC uses the specific current above at each
device's length.

============================ ============ ======== ========== ======
Device                       W/L (um)     Id (uA)  gm (mS)    IC
============================ ============ ======== ========== ======
Input pair xm1, xm2          300/0.8      118      2.86       0.40
Pair cascodes xm10, xm11     396/0.5      118      3.21       0.20
Cascode bias diode xm12      2.1/0.5      10.4     0.133      3.3
Tail xm5                     525/1        247      5.49       0.60
First-stage loads xm3, xm4   42/0.5       135      1.22       7.4
Second stage xm6, xm7        918/0.3      359      7.92       0.53
Output sinks xm8, xm9        240/1        359      5.75       1.9
CMFB pair                    26/1         35       0.57       1.7
CMFB diode loads             10.5/0.5     35       0.31       7.6
CMFB tail                    150/1        67       1.50       0.57
Bias diode (ibias)           8/1          10       0.17       1.6
Tail reference diode         25/1         10.7     0.24       0.54
============================ ============ ======== ========== ======

The second stage runs at a low inversion coefficient on purpose. Its Vsg sets the first-stage
outputs, and with them the room that is left for the pair and its cascode above the tail. The
first-stage loads see that same Vsg as their source-drain voltage, so they run at IC 7 rather
than the IC 11 of the first cut. The headroom bench reads all three at zero signal and over a
0.8 Vppd tone (see the failures below).

Poly resistors make noise
-------------------------

``make rppd-noise`` runs ``benches/rppd_noise.sp``: a 10 kohm rppd in .noise gives
12.87 nV/rtHz against sqrt(4kTR) = 12.87 nV/rtHz at 27 C, so the kit's r3_cmc resistors carry
their thermal noise and the noise row counts the feedback network. At tt the noise bench gives
33.3 uVrms over 0.1 to 2.5 MHz with the extracted core, of which the resistors account for
about 31 uVrms.

Decision noise of the trim
--------------------------

Devices are silent in a transient run, so the trim benches see no noise. The noise bench also
prints the amplifier's differential output noise over 1 kHz to 1 GHz, which is what the
comparator sees at each decision: 214 uVrms at tt and 243 uVrms at worst (fast_hot) with the
extracted core, or 54 and 61 uVrms referred to the input. Three sigma of the worst is 0.18 mV
at the input, inside the budget's 0.27 mV line together with the
comparator's own noise divided by four.

Comparator
----------

The comparator's offset sigma from the kit's mismatch model is 0.74 mV at tt over 30 seeds
(0.75 mV over 60), and 0.73 and 0.76 mV at ss 1.08 V and ff 1.32 V, against the 1.1 mV that the
offset budget allows. Each seed was one scratch ngspice run that found the offset by bisection
after a forced previous decision of +10 mV and then -10 mV, so hysteresis is included; these runs
are not part of CI. Its noise is an estimate, because ngspice has no periodic noise analysis:
.noise of the input pair and latch biased as during integration, weighted by the integration
window taken from the bench waveforms, plus reset noise, gives 0.18 mVrms at worst (ss, 85 C)
against 0.3 mVrms. The comparator bench in CI checks decisions at +-0.25 mV, the decision time
(3.9 to 6.0 ns) and the idle current (27 nA at fast_hot).

With the clock high after a decision, both input devices are fully on and each input loads the
output with 0.84 to 0.98 pF, about twice the next stage's 1 pF, for half of every trim cycle.
A scratch run of the stability bench with 1 pF more on each output gave 73 to 79 degrees of
differential and 60 to 65 degrees of common-mode phase margin at tt, slow_hot and fast_hot.

Open-loop HD3
-------------

The plan budgets the op-amp's own HD3 at -42 dBc when it drives 0.8 Vppd into its loads, to
give -64 dBc closed loop with the loop gain at 3 MHz. The opamp_hd3 bench, run by
``make opamp-hd3`` at the five corners (signoff skips it in CI because no row reads it), holds
the op-amp open at 1 MHz with a DC servo, loads it with the next stage and with Rf and Cf to
the virtual ground, and sets the input for 0.8 Vppd out. Open loop, the output drifts for tens
of microseconds while the dominant pole settles, so the bench runs 40 us and reads only the
last 4 us. HD2 is printed beside HD3 as a check on that. The figures below are from the
extracted core.

=========== ================= ============== ==============
Corner      Input (mVpp)      HD2 (dBc)      HD3 (dBc)
=========== ================= ============== ==============
tt          7.0               -65.3          -70.4
slow_cold   8.0               -62.8          -70.6
slow_hot    10.1              -63.3          -68.9
fast_hot    6.3               -67.3          -68.4
skew_hot    7.6               -65.4          -67.0
=========== ================= ============== ==============

Every corner meets the -42 dBc budget by 25 dB or more, and the closed-loop hd3 row reads
-86.1 dBc at worst. The bench drives one input only, so the input common mode moves with half
the signal, and that, with the small asymmetry of the drawn core, is where the remaining HD2
comes from. Read over 2 to 6 us, the same bench gave -41.9 dBc of HD3 and -38.6 dBc of HD2 at
slow_hot, because the record was still drifting (see the failures below).

Layout of the core
------------------

The op-amp and its CMFB are drawn together as one cell, opamp, by ``layout/opamp.py``
(``make layout`` writes build/layout/opamp.gds, and ``make layout-png`` draws
doc/opamp_layout.png from it). The script places the kit's PCells one at a time and draws every
wire itself. It reads each device's W, L and finger count from spice/opamp.sp and
spice/cmfb.sp, so a resize needs no edit of the layout.

.. image:: opamp_layout.png
   :width: 60%

The NMOS rows sit at the bottom, from the tails up through the input pair, the cascodes and the
output sinks. The PMOS rows (second stage, then the first-stage loads beside the CMFB diodes)
share one n-well with its own tie ring. Above the well are the nulling resistors, the Miller
capacitors on either side of a centre column that holds the two CMFB sense capacitors, and the
four-segment sense resistors along the top edge. Signal trunks for the two halves run on Metal4,
mirrored about the cell's centre line, and the horizontal Metal3 tracks over each row pick them
up.

Matching choices:

* The input pair is a common-centroid cross-quad, ABBA in the lower row and BAAB in the upper
  one, with a dummy at each end of both rows.
* The loads, cascodes, second-stage halves, sinks and the CMFB pair are interdigitated ABBA,
  each row with a dummy at both ends. A dummy is one Metal1 sheet tied to its rail, so LVS
  drops it.
* The tail is split in two halves around the CMFB tail, so both sides of the pair see the same
  surroundings.
* The Miller capacitors and the nulling resistors are mirror images of each other, with equal
  surroundings. Each 100 kohm sense resistor is four straight 48 um rppd segments in series
  rather than one bent resistor, because the kit's extraction reads a bend as extra length.
* Every NMOS row has a substrate-tie stripe above and below it, joined to a ring around the
  whole cell, so every N+ area lies well within the 20 um of LU.b.

signoff's extraction of the GDS (capacitance only) gives a core area of 27,752 um2 (173 by
160 um) and 2,104 fF of wiring capacitance in all (figures opamp.area_um2 and opamp.wiring_fF
of ``signoff run signoff/opamp.toml``). The schematic's wire loads were
estimates of 30 fF on each first-stage output and 40 fF on each output. The drawn first cut,
with the 272 um second stage, gave 138 and 133 fF on x1p and x1n, 207 and 196 fF on the
outputs and 261 fF on the tail, so the estimates were several times low. The two halves
differ by a few femtofarads, because the CMFB wiring runs on the left only. The extracted core
keeps every binding row, and the README's results table gives both netlists side by side.

Behavioural model
-----------------

model/tsuga_model.py holds the model, and benches/model.py is the command bench that feeds it.
At each corner the bench runs the blocks through signoff's header and netlist (the drawn core
as extracted) and takes every parameter from those runs. Nothing passes in from another bench.

============================== ====================================================================
Run                            Parameters taken
============================== ====================================================================
netlist                        Rin, the switched Rin with its gate, Rf and Cf of the feedback
                               block and every capacitor on the summing node, each found by its
                               nets, then measured as copies at the corner
.op                            gm and Id of every finger of the input pair and the first-stage
                               loads, and of one DAC unit element; the pair's gate capacitance
.op at codes +8 and -8         trim step at the input, from the 8-unit cell in both directions
                               (also run alone as the model_step bench)
.ac, 1 kHz to 1 GHz            loaded op-amp gain A = vod / (vgp - vgn) inside the closed loop
.ac at 2.5 MHz                 the transistors' own closed-loop gain, against the model's
comparator deck                the comparator bench's deck: both latch gains and its noise estimate
.noise                         input-referred density (1 kHz to 10 MHz) and the output noise
                               from 1 kHz to 1 GHz that the comparator sees
two transients at 1 MHz        HD3 at 0.4 and 0.6 Vppd out
============================== ====================================================================

The closed loop is one half of the inverting stage, vout / vin = -Yin / (Yf + (Yin + Yf +
Ynode) / A), with Yin = 1/Rin (or Rin in parallel with the switched unit and its gate in the
18 dB mode), Yf = 1/Rf + sCf, and Ynode the summing node's capacitance. That node carries the
pair's gates (0.74 pF at tt), the gain-step gates (0.11 pF off, 0.35 pF on) and the wire and
extracted capacitance (0.09 pF), 0.94 pF in all at tt and 1.19 pF in the 18 dB mode. A(s) is a
two-pole fit: the gain at 1 kHz, the first pole where the gain is 3 dB down and the second
from the phase at unity gain. At tt the fit gives 64.5 dB, 114 MHz of gain-bandwidth and a
second pole at 179 MHz. The offset is Pelgrom's law on each device's area with the kit's
coefficients (one-device sigmas of 3.9 mV um and 0.5% um for the lv NMOS, 2.2 mV um and
0.33% um for the lv PMOS), so that a pair gives dVT + (dbeta/beta) Id/gm and the loads add
their error times gm_load / gm_pair. The op-amp's offset reaches the input times the noise gain
over the gain, 5/4 or 9/8. We leave out the cascodes, whose error is divided by their own
gain, the second stage, divided by the first stage's gain, the CMFB, which acts on both sides
alike, and the resistors, which make no offset while the input and output common modes are
equal.

The trim draws every DAC element (sigma from its area at the element's own gm/Id) and runs the
SAR's search exactly as rtl/sar.sv does it, with the sign, four bits and the rounding step
against the half cell. Each decision sees the comparator's offset divided by the closed-loop
gain and a fresh draw of decision noise. The comparator's offset comes from its input pair and
from both latch pairs, each divided by its own integration gain. The comparator deck finds
those gains by shifting one latch device's threshold by 1 mV: 6.5 to 10.8 for the NMOS pair and
9.2 to 64 for the PMOS pair over the corners. Reading the latch differential at the moment each
latch device turns on gave 5.1 and 3.2 at tt instead, because kickback rings on the latch nodes
in the first nanosecond. The decision noise is the wideband output noise of the .noise run
together with the comparator's own estimate (138 to 226 uVrms, its pair's white noise up to the
latch's turn-on plus the drains' reset noise), both divided by the gain. That estimate stands in
because ngspice cannot analyse the noise of a clocked circuit. 10,000 draws with seed 1 give
trim_yield_pct, the share whose trimmed offset is at most 2 mV.

The cubic is y = a1 x + a3 x^3, for which HD3 = (a3 / 4 a1^3) A^2 at the output amplitude A.
The bench fits a3 / 4 a1^3 to the two transients and also prints the slope of HD3 against
amplitude, which is 2.04 to 2.07 dB per dB at the five corners, so the cubic holds. The noise
is white plus flicker, fitted in power to the input-referred density, and split into the
resistors' thermal part and the op-amp's own part, so that either gain mode can be rebuilt from
one run. Dynamic range is a 0.8 Vppd sine (283 mVrms) at the output over the output noise from
0.1 to 2.5 MHz, the input density shaped by the closed-loop response.

The separate 1 MHz transient of the transistors, with 0.2 Vppd at the input, gives the gain
that the model is held to (row model_agreement, at most 0.3 dB), and the ac at 2.5 MHz, near the
-3 dB point where the op-amp's gain and the node's load show, gives row model_agreement_2m5 (at
most 0.1 dB). The CI run of signoff/tsuga.toml on the extracted core gave:

========== ========= ========= ========= ============= ======= ========= ======= ======= =======
Corner     gain_err  gain_err  model     dr_db         yield   untrimmed trimmed model   model
           1 MHz     2.5 MHz   gain 1M   12 / 18 dB    (%)     sigma     max     HD3     pole
           (dB)      (dB)      (dB)      (dB)                  (mV)      (mV)    (dBc)   (MHz)
========== ========= ========= ========= ============= ======= ========= ======= ======= =======
tt         0.009     0.034     11.43     67.4 / 64.5   100     0.570     1.10    -90.9   2.64
slow_cold  0.010     0.035     11.21     68.4 / 65.6   100     0.572     1.03    -90.9   2.21
slow_hot   0.013     0.041     11.14     66.4 / 63.5   100     0.594     1.14    -87.4   2.12
fast_hot   0.007     0.031     11.59     66.7 / 63.8   100     0.570     1.17    -89.1   3.21
skew_hot   0.008     0.036     11.59     66.6 / 63.7   100     0.583     1.25    -86.3   3.15
========== ========= ========= ========= ============= ======= ========= ======= ======= =======

The model and the benches agree where they overlap. The hd3 bench reads -90.6, -90.4, -86.9,
-88.8 and -85.8 dBc at 0.8 Vppd in the same corner order, within 0.5 dB of the cubic fitted at
lower swings. The ac bench's bandwidth is 2.66, 2.22, 2.14, 3.24 and 3.18 MHz, within 1% of the
model's. Before the model read the feedback block's netlist it typed in the elements, and once
Cf went to 1.4 pF its 1 MHz gain error rose from 0.02 to 0.10 dB. The model's noise over 0.1
to 2.5 MHz is 34.0 uVrms at tt against the noise bench's 33.3. The trim bench's ten samples at
tt have an rms untrimmed offset of about 0.7 mV against the model's 0.57 mV sigma, which ten
samples cannot tell apart. The model trims at the corner's own temperature, while the trim rows
trim at 27 C.

Trim logic through OpenROAD
---------------------------

flow/run.sh takes rtl/sar.sv through the stock OpenROAD flow on ihp-sg13g2, with the slow and
fast Liberty as its two corners, and then times the routed block at each corner on its own with
flow/timing.tcl. The clock is 1 MHz. Every register moves on the falling edge, and the kit has
no falling-edge flip-flop, so synthesis gives each a rising-edge flip-flop behind its own clock
inverter, still timed on the falling edge. comp arrives within 50 ns of the rising edge, the
tester's inputs within 100 ns, and the DAC steering must leave 450 ns of the low half for
settling. The SDC derates cells and nets by 5% both ways.

The flow bench (``signoff sim signoff/tsuga.toml flow``, 91 s on 3 cores) gave 198 standard
cells without fill in a core of 67.2 by 64.3 um (4,318 um2, die 107.5 by 109.6 um), a worst
slack of 0.381 ns at the slow corner and 0.130 ns at the fast one, both hold (setup has 49 ns
to spare), and no violation after detailed routing (42 after the first pass). The kit's DRC
was not run on the block's GDS, which is not part of the macro yet.

Gain step
---------

A high level on gain_hi switches a second Rin unit per side in parallel with the fixed one, so
Rf/Rin goes from 4 to 8 (12.04 to 18.06 dB). Rf and Cf stay, and with them the RC pole. The
fixed unit has no switch, so the 12 dB path holds no MOS device in series. Both units and Rf
are in spice/feedback.sp, the feedback block.

The gate sits between the switched unit and the summing node, where the signal is smallest. At
1.08 V a MOS switch at mid-supply has little drive, so we sized a transmission gate of 100/0.13
um per device at its worst point. We measured its on-resistance with a 10 uA probe, the node at
0.58 V (0.8 of an input common mode 50 mV high plus 0.2 of the output's):

=================================== ========
Corner                              Ron
=================================== ========
tt, 1.2 V, 27 C (node at 0.60 V)    45 ohm
ss, 1.08 V, -40 C                   733 ohm
ss, 1.08 V, 85 C                    158 ohm
ff, 1.32 V, 85 C (node at 0.66 V)   18 ohm
fs, 1.08 V, 85 C                    67 ohm
ss, 1.08 V, -40 C, node at 0.48 V   128 ohm
=================================== ========

The switched unit is 0.17 um shorter than Rin (9.956 kohm), which takes out the typical 44
ohm. The worst 733 ohm then lowers the 18 dB gain by Ron/(2 Rin), about 0.3 dB, and the ac
bench reads 17.86 dB at slow_cold against 18.01 dB at tt. The drains of the ten fingers face
the summing node, so each side carries five inner drains there.

The 18 dB mode has a noise gain of 9 instead of 5, so its loop gain at 2 MHz is about 5 dB
lower and the op-amp's lag takes more of the bandwidth. With Cf at 1.5 pF the 18 dB mode read
1.83 MHz at slow_hot, 28 kHz inside the limit. Cf went to 1.4 pF (cap_cmim 30.4 um, pole at
2.84 MHz), which gives both modes room at both ends. Runs of the ac bench on the extracted core,
schematic feedback block (``signoff sim signoff/tsuga.toml ac``):

============ ================ ================ ================ ================
Cf           12 dB, slow_hot  12 dB, ff cold   18 dB, slow_hot  18 dB, ff cold
============ ================ ================ ================ ================
1.50 pF      2.00 MHz         3.15 MHz         1.83 MHz         2.95 MHz
1.45 pF      2.08 MHz         3.27 MHz         1.89 MHz         3.05 MHz
1.40 pF      2.14 MHz         3.37 MHz         1.94 MHz         3.14 MHz
============ ================ ================ ================ ================

"ff cold" is ff, 1.32 V, -40 C with bcs passives, a crossing that gives the highest pole and
is now one of the crossings in doc/crossings.rst. 1.40 pF leaves 0.14 MHz at the low edge of
the 18 dB mode and 0.23 MHz at the high edge of the 12 dB mode.

The trim runs in the 12 dB mode and its code serves both. An op-amp offset reaches the input as
5/4 of itself at 12 dB and 9/8 at 18 dB, so the residual in the 18 dB mode is about 10% lower.
The trim bench steps gain_hi to 1 at 9 us, after done, with the code held, and reads the 18 dB
offset and the settling of that step in the same transient.

Planted faults
--------------

Each planted fault is a patch in tests/faults/ that signoff's faults check applies to a copy of
the project. The check passes only when the row or check named below fails with the patch in.

================================ ====================== ===========================================
Patch                            Fails                  Slip
================================ ====================== ===========================================
sar_rising_edge.patch            logic_bench            The SAR acts on the comparator's deciding
                                                        edge, so it uses the previous decision.
feedback_cap_crossed.patch       phase_margin           Each Cf returns to the opposite output
                                                        (spice/feedback.sp). Gain and bandwidth
                                                        still pass at tt (12.01 dB, 3.50 MHz),
                                                        so only the stability bench catches it
                                                        (-92.7 deg).
opamp_input_trunk_mirrored.patch lvs (opamp)            The inp trunk of the layout is drawn at
                                                        the inn trunk's place, shorting the pair's
                                                        gates.
dac_reference_halved.patch       model_trim_step        The DAC reference mirror has two unit
                                                        elements instead of four, so every cell
                                                        carries twice its current. The model's
                                                        step goes from 0.95 to 1.88 mV at tt.
                                                        The row reads the short model_step
                                                        bench (18 s a corner), so the fault no
                                                        longer reruns the whole model bench.
sar_reset_values.patch           logic_bench            The SAR comes out of reset with done,
                                                        limit, sign and magnitude 15 set. The
                                                        bench reports 9 failures.
================================ ====================== ===========================================

CPU time
--------

CI ran in 1405 s on 8 cores from a clean clone, with signoff/tsuga.toml (1370 s) and
signoff/opamp.toml (46 s) side by side, against 1715 to 2020 s before the changes below. Each
bench's CPU time at tt, one thread, from its own run:

=================================== ============ ===============================================
Bench                               CPU at tt    Note
=================================== ============ ===============================================
trim, one sample                    62.5 s       the record runs to 12 us for the mode step
                                                 (57.6 s to 9 us)
ac, stability, noise, hd3, 18 dB    106 s        together, per corner
trim_dac                            32 to 37 s   was 5 s; it now solves the amplifier's
                                                 operating point for the held node voltage
startup, three ibias cases          33 s         was 48 s for one case at 5 ns steps
model                               245 s        was 227 s; it now also runs the comparator deck
model_step                          18.5 s       the planted DAC fault reruns only this
comparator                          5 s          was 3 s; two transients for the latch gains
sar                                 2.8 s        31 cases and the reset test
=================================== ============ ===============================================

The faults check took 44 s, against 618 s when the DAC fault reran the whole model bench.

Failures met and their fixes
----------------------------

Op-amp DC gain of 44 dB
   The first cut had a 132/0.3 um pair and 0.6 um sinks and gave 44 dB. The kit's lv NMOS has
   gm/gds of only 18 at L = 0.3 um and 27 at 1 um, so neither stage reached its share. Lengthening
   the devices gave 46 dB. The fix was an NMOS cascode on the pair, biased from the tail node by a
   diode at IC 5.7, which gives 58 to 65 dB over the corners.

Bias pin left open
   The bias cell's diode sat on an internal net instead of the ibias pin, and the operating point
   collapsed with every branch near zero. The diode is now on the pin. A second naming slip left the
   cascode gate line unconnected in the same way.

CMFB phase margin of 42 degrees
   The common-mode loop crossed over at 25 MHz while the CMFB mirror pole sat near 28 MHz, set by
   1 um long first-stage loads and their 1:4 diode. Shortening loads and diode to 0.5 um at the same
   W/L cut the gate area by four and gave 62 to 69 degrees.

Stability probe missed the CMFB loop
   With the probes at the op-amp outputs, the common-mode loop gain read -37 dB, because the CMFB
   sensed the outputs inside the op-amp and stayed closed. The CMFB now senses through its own ports,
   and the analog core brings the output stage out on drvp and drvn, so the probes break both loops.

Tail out of saturation at slow_cold
   With the input common mode at vdd/2 - 50 mV the tail drain sat at 0.127 V against a saturation
   voltage of 0.108 V, and the tail lost 17% of its current. The tail and the CMFB tail moved to a
   weak-inversion reference of their own, and the pair grew to 300/0.8 um, whose lower Vgs (reverse
   short-channel effect) lifts the tail node by 45 mV. The margin is now 78 mV.

Cascode out of saturation at slow_hot
   A cascode diode at IC 8 gave the pair 0.23 V and left the cascode 0.09 V against 0.14 V. The
   diode moved to IC 5.7 and the second stage to 200/0.3 um, whose lower Vsg lifts the first-stage
   outputs by about 35 mV. The review of the changed plan then found the cascode 44 mV into
   triode at slow_hot with the input common mode 50 mV high, where only 0.261 V is left between
   the first-stage outputs and the tail. The cascodes went to IC 0.29 (264/0.5 um) for a lower
   saturation voltage, the second stage to 272/0.3 um at 360 uA for a lower Vsg, and the bias
   diode to IC 3.1 to share what is left. Pair and cascode then kept 12 mV each there at zero
   signal, which the skew corner and the swing peak later showed to be too little (below).

Mirrors 20 to 30% high
   The lv NMOS gains about 20% of drain current between the diode's 0.3 V and a branch at 0.5 to
   0.6 V, so every NMOS branch ran above its ratio. Finger counts are now chosen at the operating
   drain voltages (30 sink units give 360 uA, the PMOS leg diode has 6 fingers so the DAC unit is
   2 uA).

DAC output resistance
   With the steering switch alone as the cascode, a first-stage node saw 0.8 to 1 Mohm from the DAC,
   because the long NMOS elements have an Early voltage of 6 to 12 V and the switches sit in triode.
   Each half now has a weak-inversion cascode, which gives 5.2 Mohm or more at every corner
   (5.28 Mohm at slow_cold with the outputs held at the first-stage node).

DAC element longer than the model
   The DAC's unit elements were drawn 11 um long, past the 10 um limit of the kit's lv model. They
   are now 0.7/10 um, and the trim_dac bench gives the same unit current.

Comparator hysteresis
   The SR latch loaded the StrongARM's latch nodes with a state-dependent capacitance, which gave
   0.15 mV of hysteresis. Two equal inverters per side now isolate it.

Comparisons read as redirects
   In the whole bench, ``let code = ... (c4 < half_vdd)`` stopped ngspice with "ambiguous output
   redirect", because the control language reads < and > as redirection. The benches use lt and gt.

One analysis per run with the logic
   With the SAR in d_cosim, a second analysis in the same ngspice run (op then tran, or a reset)
   finds the Icarus run already finished and every logic output stays low. The trim bench runs
   trim and held-code measurements as two ngspice processes with the same seed and netlist, so both
   see the same mismatch sample, and the analog benches hold the logic in reset without the d_cosim
   block.

Hang in the d_cosim bridge
   One CI run stopped for good at the start of a trim transient: ngspice sat at no CPU with both
   of its threads waiting on condition variables inside ngspice's Icarus bridge (ivlng.so). The
   bridge passes control between the SPICE and Verilog threads with condition variables, and the
   Verilog thread's first hand-over is not covered by the mutex, so its first wake-up can be lost.
   About one run in a few hundred hung, more often under full load. Every deck with the logic now
   runs through benches/cosim.py, which ends a run whose CPU time has stood still for ten polls
   and starts it again, at most three times, and fails after that. The whole bench became a
   command bench for the same reason. tests/test_cosim.py checks the guard with stand-in
   simulators that finish, stay busy and sleep.

Design file not found from an upper-case path
   In a checkout whose path had capitals, every trim ended with done low: ngspice folds the deck
   to lower case, the path in d_cosim's sim_args included, and Icarus could not open the design.
   cosim.py now copies build/rtl/sar.vvp into the run folder and names it there without a path.

Cascode in triode at the skew corner
   At fs, 1.08 V and 85 C the slow PMOS raises the second stage's Vsg, which pulls the
   first-stage outputs down, while the fast NMOS lifts the tail. With the input common mode
   50 mV high the cascode sat 17.3 mV into triode at zero signal and 31.5 mV at the peak of a
   0.8 Vppd tone, where the first-stage nodes swing about 15 mV. The second stage went from
   272/0.3 um (IC 1.8) to 918/0.3 um (IC 0.53), which lowers its Vsg by 74 mV there, the
   cascodes to 396/0.5 um (IC 0.2) and the bias diode to IC 3.3. Pair and cascode now keep 26
   and 24 mV at skew_hot at the swing peak. Fingers stay at 8.5 um, because 17 um fingers read
   14 mV more Vsg in the kit's model. The wider second stage raised the phase margin, because
   its higher gm outweighs the extra gate capacitance.

First-stage loads near triode at fast_hot
   The loads' source-drain voltage is the second stage's Vsg, so the same change left them
   only 19 mV above vdss at zero signal and 8 mV at the swing peak at fast_hot. They went from
   27/0.5 um (IC 11) to 42/0.5 um (IC 7), with the CMFB diodes scaled to keep 1:4, and now keep
   46 mV. The larger gate area moved the CMFB mirror pole down and cost about 2.6 degrees of
   common-mode phase margin (58.8 degrees at skew_hot against 45). A new row, load_margin,
   watches them.

Margins read at zero signal only
   The pair and cascode rows used to read the operating point. They now take the least margin
   over both sides, both input common modes, zero signal and the last two periods of a settled
   0.8 Vppd tone at 1 MHz, in the headroom bench.

Device probes on the extracted core
   The ac bench probed the pair, cascode and tail by instance name (xm1, xm10, xm5). The
   extraction names each finger on its own (X0, X1, ...) and writes some with drain and source
   swapped, so the bench stopped with "no such device". The headroom bench now reads the
   netlist that signoff hands it and finds one finger of each role by its drain, gate and
   source nets, in the normal orientation. tests/test_headroom.py covers the search.

Open-loop HD3 read during settling
   The opamp_hd3 bench read its harmonics over 2 to 6 us, while the open-loop output was still
   drifting from 113 to 27 mV as the dominant pole settled. The drift showed up as -38.6 dBc of
   HD2 and -41.9 dBc of HD3 at slow_hot, and we blamed the input pair. The bench now runs 40 us
   and reads the last 4 us, and prints HD2 beside HD3, which gives -66.4 dBc of HD3 at slow_hot
   on the first cut's netlist.

Phase margin above 180 degrees
   With the Miller capacitors tried on the opposite outputs (a candidate planted fault), the
   stability bench printed a margin of 339 degrees and the row passed, although a transient
   showed the amplifier slewing rail to rail. ngspice's continuous phase sat a whole turn high
   at crossover. The bench now takes the crossover phase into (-360, 0], which reads -21
   degrees for that case.

Whole bench stopped at a crossing
   At the ss_bcs crossing the whole bench stopped with "timestep too small" at 3 us on the
   extracted core. The deck now runs with gear and reltol=1e-4, as the other transient benches
   do.

Wire loads refused by LVS
   signoff's LVS refused the schematic's cparasitic wire loads inside the op-amp as ideal
   elements. They were removed from spice/opamp.sp and spice/cmfb.sp, because the extraction
   now brings the real wiring. The loads on nets outside the core stay in spice/tsuga.sp.

Layout rule misses on the first drawing
   Small pads failed the metal minimum-area rules (0.144 um2 on Metal2 and Metal3), and
   short gate lines failed Metal1's. The pads are now 0.4 by 0.4 um, and gate lines run at
   least 0.3 um past their via. Via2 and Via3 came out 5 nm off size, because each edge was
   snapped to the 5 nm grid on its own. The script now snaps the centre and draws the exact
   size. Three Via1s on single-finger gate lines missed the V1.c1 end cap, and the longer gate
   lines fixed those too.

Second stage against the well's tie ring
   Once the second stage became the widest row, its end dummies reached the n-well's tie ring,
   whose diffusion crossed their gates and made two extra devices with floating gates, so LVS
   failed. The PMOS rows now keep 2.4 um clear of the ring.

Model HD3 12 dB too good
   The first model run printed -103 dBc of HD3 at 0.8 Vppd, against -91 dBc from the hd3
   bench at tt. The fit took the peak amplitude as half the peak-to-peak swing, but the
   prediction took a quarter, which is 12 dB low at the same coefficient. Both now use half,
   the model reads -91.2 dBc, and tests/test_model.py checks the formula on a known cubic and
   a known coefficient.

Control-language vector lost between analyses
   The model bench read the supply in a ``let`` vector after its first .op and used it to set
   the DAC code before the next one. Each analysis opens a new plot, so the vector was gone,
   ngspice printed "no such variable" at both code changes, and the bench stopped on those
   error lines. The value now goes into a shell variable with ``set``, which lives across
   plots.

Derates folded into the library checks
   The flow writes the SDC out again, and write_sdc folds equal cell and net derates into one
   global derate, which would also scale the Liberty setup and hold times. flow/constraint.sdc
   now holds the check derate at 1.0, and flow/timing.tcl reads the original SDC.

Figure read from the flow's standard error
   signoff takes a "name = number" line from a command bench's standard error as a figure too,
   and one line of the flow script's timing printout became an unwanted figure. run.sh now
   reports its run time in plain words.

18 dB bandwidth at the slow_hot edge
   With the gain step added and Cf at 1.5 pF, the 18 dB mode's -3 dB bandwidth was 1.83 MHz at
   slow_hot against the 1.8 MHz limit. The lower loop gain of a noise gain of 9 pulls that edge
   down by about 0.17 MHz more than in the 12 dB mode. Cf went to 1.4 pF, which gives 1.94 MHz
   there and 3.37 MHz at the fastest crossing of the 12 dB mode (see Gain step).

Half cell left in the DAC after an abandoned trim
   The half-cell flip-flops were cleared only by rst_n. With trim_en taken low after the sixth
   falling edge, and usually no clk edge afterwards, the 0.5-step cell stayed on while code did
   not show it (code +10 with 10.5 steps in the DAC). Those three flip-flops are now cleared
   asynchronously by rst_n and trim_en together, the clear that the step counter already had.

Reset values never checked
   The SAR bench started every case with a load or a trim, and the reset test looked only for
   unknown bits, so a SAR that came out of reset with done, limit and code 15 set passed both.
   Both now compare every output with its reset value while rst_n is held and after release, and
   the planted fault sar_reset_values.patch keeps that covered.

Start-up bench stalled at a crossing
   With ibias ramping and late added and the time step at 20 ns, the start-up transient stopped
   with "timestep too small" on the ibias node during the supply ramp at ss, 1.32 V, -40 C, a
   crossing outside the locked corners. The bench now integrates with gear, and all three cases
   settle at every crossing within 1.42 us.

Flip-flops left unknown by a reset held from time zero
   The trim bench's untrimmed offset read 1.9 to 2.2 mV for two samples that had read 0.04 and
   0.38 mV, while their codes and residuals were unchanged. Icarus in d_cosim sees only input
   changes after time zero, so rst_n held low from time zero never clocked the asynchronous
   reset, and until the first falling edge of clk the SAR drove its DAC outputs unknown, which
   the bridge makes vdd/2. Before the half cell had its own clear, every steering line sat at
   vdd/2 and the DAC stayed balanced, which hid it. The trim and whole benches now take rst_n
   low 20 ns after time zero, which reaches every flip-flop, and the untrimmed offsets read as
   before. The silicon's flip-flops clear on the level, so the tester procedure is unchanged.

VCM cap resized with Cf
   One edit that moved Cf to 30.4 um also caught the VCM divider's cap, which went from 20 to
   30.4 um. It is back at 20 um.

Flow run in parallel by a parent make
   Once the configurations ran side by side under ``make -j``, the flow bench failed in CI with
   "No rule to make target 2_1_floorplan.sdc": the parent's -j reached the flow's own Makefile
   through MAKEFLAGS, and that Makefile makes its .sdc files as a side effect of the .odb rules.
   flow/run.sh now clears MAKEFLAGS before it starts the flow.

Trim DAC bench with the amplifier powered
   Holding the DAC's outputs at the first-stage node needs the amplifier's operating point in
   the same deck. With the amplifier kept powered through the full-scale step, the transient
   stopped at slow_hot at 0.2 us with "timestep too small" in a feedback resistor, because the
   1 ps code edge drove the step down. The amplifier now has its own supply, which is turned
   off with ibias once the operating point has given the node voltage.

Gain pin left undriven in the start-up bench
   The start-up bench has its own supply ramp and did not include the bench file that drives
   gain_hi, so the gain-step gates' driver had a floating input. It now ramps with the supply
   from the gain_hi parameter, and a row runs the 18 dB mode.

A measure named error read as an ngspice error
   The comparator deck measures vectors named error_high and error_low, and the deck runner
   took any line that starts with "error" as ngspice's own error. It now matches the word error
   alone, with tests for both cases.

