Design notes
============

These notes keep what the first cut of tsuga taught us: the failures met on the way, their
cause and fix, and the numbers the device sizes rest on. Figures come from the schematic
(no layout is extracted yet) in ngspice 45 with the kit's PSP models, from the runs named in
each section.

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

Operating point at tt (1.2 V, 27 C), closed loop with the next-stage load, from a scratch
run of the op-amp with its bias and feedback network.

============================ ============ ======== ========== ======
Device                       W/L (um)     Id (uA)  gm (mS)    IC
============================ ============ ======== ========== ======
Input pair xm1, xm2          300/0.8      115      2.78       0.39
Pair cascodes xm10, xm11     264/0.5      115      2.93       0.29
Cascode bias diode xm12      2.2/0.5      10.4     0.136      3.1
Tail xm5                     525/1        240      5.36       0.58
First-stage loads xm3, xm4   27/0.5       130      1.00       11
Second stage xm6, xm7        272/0.3      359      5.52       1.8
Output sinks xm8, xm9        240/1        358      5.74       1.9
CMFB pair                    26/1         33       0.56       1.6
CMFB diode loads             6.75/0.5     33       0.25       11
CMFB tail                    150/1        67       1.50       0.56
Bias diode (ibias)           8/1          10       0.17       1.6
Tail reference diode         25/1         10.7     0.24       0.54
============================ ============ ======== ========== ======

Poly resistors make noise
-------------------------

``make rppd-noise`` runs ``benches/rppd_noise.sp``: a 10 kohm rppd in .noise gives
12.87 nV/rtHz against sqrt(4kTR) = 12.87 nV/rtHz at 27 C, so the kit's r3_cmc resistors carry
their thermal noise and the noise row counts the feedback network. At tt the noise bench gives
33.5 uVrms over 0.1 to 2.5 MHz, of which the resistors account for about 31 uVrms.

Decision noise of the trim
--------------------------

Devices are silent in a transient run, so the trim benches see no noise. The noise bench also
prints the amplifier's differential output noise over 1 kHz to 1 GHz, which is what the
comparator sees at each decision: 218 uVrms at tt, or 55 uVrms referred to the input.
Three sigma of that is 0.16 mV at the input, inside the budget's 0.27 mV line together with the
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
give -64 dBc closed loop with the loop gain at 3 MHz. The opamp_hd3 bench, run by ``make opamp-hd3``
at the four corners (signoff skips it in CI because no row reads it), holds the op-amp open at 1 MHz with a DC servo below 1 Hz,
loads it with the next stage and with Rf and Cf to the virtual ground, and sets the input for
0.8 Vppd out.

=========== ================= ==============
Corner      Input (mVpp)      HD3 (dBc)
=========== ================= ==============
tt          6.7               -42.8
slow_cold   7.6               -40.4
slow_hot    9.7               -41.9
fast_hot    6.0               -51.1
=========== ================= ==============

The slow corners miss the budget's -42 dBc by up to 1.6 dB. Open loop, the input pair has to
take several millivolts, and its own third-order term dominates there. Closed loop the pair
sees only the error voltage, about 40 times smaller, so that term falls by some 60 dB, and the
hd3 row reads -85.2 dBc at worst against -60. The budget line was written for the second
stage alone, and this run does not separate the two stages.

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
   diode to IC 3.1 to share what is left. Pair and cascode now keep 12 mV each there, and rows
   pair_margin and cascode_margin watch both.

Mirrors 20 to 30% high
   The lv NMOS gains about 20% of drain current between the diode's 0.3 V and a branch at 0.5 to
   0.6 V, so every NMOS branch ran above its ratio. Finger counts are now chosen at the operating
   drain voltages (30 sink units give 360 uA, the PMOS leg diode has 6 fingers so the DAC unit is
   2 uA).

DAC output resistance
   With the steering switch alone as the cascode, a first-stage node saw 0.8 to 1 Mohm from the DAC,
   because the long NMOS elements have an Early voltage of 6 to 12 V and the switches sit in triode.
   Each half now has a weak-inversion cascode, which gives 5.3 Mohm or more at every corner.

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
