Crossings
=========

The locked corners pair slow transistors with slow passives and low supply, and fast ones with
fast passives and high supply. The specification's ranges (1.08 to 1.32 V, -40 to 85 C) also
allow the crossings in between, so before the corners count as closed we run each block's
shortest bench once at those crossings as well. These runs are not part of CI, which runs only
the configurations under signoff/. All figures below were simulated in ngspice 45 with the
kit's models, with the op-amp core (opamp with its cmfb) taken from its extracted layout
(capacitance only) and the other blocks from their schematics.

Crossing corners
----------------

============== ======= ======= ======== ========= ==========================================
Crossing       Process Supply  Temp     Passives  Note
============== ======= ======= ======== ========= ==========================================
slow_cold      ss      1.08 V  -40 C    wcs       the locked corner, also run in CI
ss_cold_1v32   ss      1.32 V  -40 C    wcs       slow and cold at the high supply
ff_hot_1v08    ff      1.08 V  85 C     bcs       fast and hot at the low supply
ss_bcs         ss      1.08 V  85 C     bcs       slow transistors, fast passives
ff_wcs         ff      1.32 V  85 C     wcs       fast transistors, slow passives
============== ======= ======= ======== ========= ==========================================

crossings/crossings.toml defines the four new corners and includes signoff/tsuga.toml, so the
cells, the benches and the rows with their limits are the project's own. The hbt corner
follows the passives, and tsuga uses no HBT.

Benches
-------

Each block gets its shortest bench. The op-amp gets three, because its closed-loop response,
its loops and the headroom of its first stage sit in different benches. The bias tree has no
bench of its own and shows up in the start-up bench, where it has to start from a supply ramp.

========================== ============ =========================================================
Block                      Bench        Rows and limits
========================== ============ =========================================================
opamp with cmfb            stability    phase_margin (at least 55 deg), cm_phase_margin (45 deg)
opamp with cmfb            ac           gain (11.5 to 12.5 dB), bandwidth (1.8 to 3.6 MHz)
opamp with cmfb            headroom     tail_margin (70 mV), pair_margin, cascode_margin and
                                        load_margin (20 mV), headroom_swing_low and _high (0.79 to 0.81 Vppd)
bias                       startup      startup (at most 10 us)
trim_dac                   trim_dac     dac_cm_current (at most 0.1 uA)
comparator                 comparator   comparator_decisions (0), comparator_idle (100 nA)
whole amplifier with SAR   whole        function (11.5 to 12.5 dB), whole_residual (+-2 mV),
                                        trim_done
========================== ============ =========================================================

The ac bench reads gain and bandwidth with its input common mode set by the parameter input_cm,
which the crossing runs put at -50 mV and +50 mV from vdd/2. The headroom bench covers both ends
in every run by itself, so it takes no parameter. It finds one device of each role (tail, pair,
cascode, first-stage load) by its nets in the netlist that signoff hands it, because the
extraction names every finger on its own. The stability, startup and whole benches keep their
inputs at vdd/2, which for the whole bench is where the tester holds them during the trim.
The crossing runs leave mismatch out (``--samples 0``), so the DAC and offset figures are
nominal and the mismatch rows (dac_dnl and the offset rows) are not run here.

Running
-------

``make crossings`` runs every bench at every crossing, keeps going past a missed row, and fails
at the end if any row missed. For the ac bench it runs

.. code-block:: sh

   signoff sim crossings/crossings.toml ac --corner slow_cold,ss_cold_1v32,ff_hot_1v08,ss_bcs,ff_wcs \
     --at input_cm=-0.05,0.05 -j 2 --out build/crossings/ac

and for each of headroom, stability, startup, trim_dac, comparator and whole the same command
with ``--samples 0`` in place of ``--at``. Each bench leaves its table in
build/crossings/BENCH/spec/table.md. The whole set takes about 10 minutes on two cores.

Results
-------

Every row was met at every crossing, and no block stopped working once the whole bench had
its tighter tolerance (see below).
In the ac rows the two figures of gain and bandwidth are for the input common mode at -50 and
+50 mV. The headroom figures are the least over both common-mode ends, both sides, zero signal
and the tone.

.. list-table::
   :header-rows: 1
   :widths: 14 12 58 8

   * - Crossing
     - Bench
     - Figures
     - Result
   * - slow_cold
     - ac
     - gain 12.01 and 12.01 dB, bandwidth 2.07 and 2.08 MHz
     - met
   * - slow_cold
     - headroom
     - tail 78.1 mV, pair 40.2 mV, cascode 134.5 mV, load 307.8 mV
     - met
   * - slow_cold
     - stability
     - differential 86.1 deg, common mode 66.2 deg
     - met
   * - slow_cold
     - startup
     - settled after 1.19 us
     - met
   * - slow_cold
     - trim_dac
     - common-mode change 4.7e-5 uA, unit 2.002 uA
     - met
   * - slow_cold
     - comparator
     - 0 wrong decisions, decision 4.60 ns, idle 0.07 nA
     - met
   * - slow_cold
     - whole
     - code -6, residual -0.10 mV, gain 12.01 dB, done
     - met
   * - ss_cold_1v32
     - ac
     - gain 12.02 and 12.02 dB, bandwidth 2.10 and 2.11 MHz
     - met
   * - ss_cold_1v32
     - headroom
     - tail 178.8 mV, pair 46.8 mV, cascode 264.4 mV, load 298.0 mV
     - met
   * - ss_cold_1v32
     - stability
     - differential 86.1 deg, common mode 67.0 deg
     - met
   * - ss_cold_1v32
     - startup
     - settled after 1.12 us
     - met
   * - ss_cold_1v32
     - trim_dac
     - common-mode change 2.6e-6 uA, unit 2.003 uA
     - met
   * - ss_cold_1v32
     - comparator
     - 0 wrong decisions, decision 3.07 ns, idle 0.11 nA
     - met
   * - ss_cold_1v32
     - whole
     - code -6, residual -0.33 mV, gain 12.02 dB, done
     - met
   * - ff_hot_1v08
     - ac
     - gain 11.98 and 11.98 dB, bandwidth 2.99 and 3.00 MHz
     - met
   * - ff_hot_1v08
     - headroom
     - tail 177.0 mV, pair 29.3 mV, cascode 78.5 mV, load 54.5 mV
     - met
   * - ff_hot_1v08
     - stability
     - differential 76.7 deg, common mode 59.0 deg
     - met
   * - ff_hot_1v08
     - startup
     - settled after 1.13 us
     - met
   * - ff_hot_1v08
     - trim_dac
     - common-mode change 2.6e-7 uA, unit 2.004 uA
     - met
   * - ff_hot_1v08
     - comparator
     - 0 wrong decisions, decision 4.74 ns, idle 22.8 nA
     - met
   * - ff_hot_1v08
     - whole
     - code -5, residual 0.05 mV, gain 11.98 dB, done
     - met
   * - ss_bcs
     - ac
     - gain 12.00 and 12.00 dB, bandwidth 2.92 and 2.94 MHz
     - met
   * - ss_bcs
     - headroom
     - tail 109.9 mV, pair 33.9 mV, cascode 53.4 mV, load 162.3 mV
     - met
   * - ss_bcs
     - stability
     - differential 78.8 deg, common mode 58.4 deg
     - met
   * - ss_bcs
     - startup
     - settled after 1.30 us
     - met
   * - ss_bcs
     - trim_dac
     - common-mode change 5.3e-7 uA, unit 2.002 uA
     - met
   * - ss_bcs
     - comparator
     - 0 wrong decisions, decision 5.94 ns, idle 0.86 nA
     - met
   * - ss_bcs
     - whole
     - code -5, residual 0.48 mV, gain 12.00 dB, done
     - met
   * - ff_wcs
     - ac
     - gain 11.98 and 11.98 dB, bandwidth 2.05 and 2.06 MHz
     - met
   * - ff_wcs
     - headroom
     - tail 277.5 mV, pair 37.7 mV, cascode 206.8 mV, load 47.1 mV
     - met
   * - ff_wcs
     - stability
     - differential 80.4 deg, common mode 65.8 deg
     - met
   * - ff_wcs
     - startup
     - settled after 1.11 us
     - met
   * - ff_wcs
     - trim_dac
     - common-mode change 5.6e-5 uA, unit 2.007 uA
     - met
   * - ff_wcs
     - comparator
     - 0 wrong decisions, decision 3.93 ns, idle 26.8 nA
     - met
   * - ff_wcs
     - whole
     - code -5, residual -0.10 mV, gain 11.98 dB, done
     - met

The closest calls are the tail at slow_cold (78.1 mV against 70 mV), which the crossings do not
make worse, and the pair at ff_hot_1v08 (29.3 mV against 20 mV). The first-stage loads keep
47.1 mV at ff_wcs and 54.5 mV at ff_hot_1v08, where the fast PMOS gives the second stage its
lowest Vsg. The common-mode loop has its least margin at ss_bcs (58.4 deg). The passives move
the bandwidth most: ss_bcs reads 2.94 MHz, ff_wcs 2.05 MHz, both well inside 1.8 to 3.6 MHz.

The whole bench at ss_bcs first stopped at 3.0 us, during the trim, with "timestep too small".
The same run had passed with the first-stage loads at 27 um. The bench now runs with
``option method=gear reltol=1e-4``, and the whole bench was run again at all five crossings
with it. The other crossings gave the same codes and residuals as before the change.
