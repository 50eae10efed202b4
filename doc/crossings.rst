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
ff_cold_bcs    ff      1.32 V  -40 C    bcs       the highest RC pole
============== ======= ======= ======== ========= ==========================================

crossings/crossings.toml defines the five new corners and includes signoff/tsuga.toml, so the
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
opamp with cmfb            stability    phase_margin (at least 55 deg), cm_phase_margin (45 deg),
                                        and the same in the 18 dB mode
opamp with cmfb            ac           gain (11.5 to 12.5 dB), bandwidth (1.8 to 3.6 MHz), and in the
                                        18 dB mode gain_high (17.56 to 18.56 dB), bandwidth_high
feedback                   hd3          hd3 and hd3_high (at most -60 dBc), slow_cold only
opamp with cmfb            headroom     tail_margin (70 mV), pair_margin, cascode_margin and
                                        load_margin (20 mV), headroom_swing_low and _high (0.79 to 0.81 Vppd)
bias                       startup      startup, startup_ramp, startup_late, startup_high (10 us)
trim_dac                   trim_dac     dac_cm_current (at most 0.1 uA)
comparator                 comparator   comparator_decisions (0), comparator_idle (100 nA)
whole amplifier with SAR   whole        function (11.5 to 12.5 dB), whole_residual (+-2 mV),
                                        trim_done
========================== ============ =========================================================

The ac bench reads gain and bandwidth with its input common mode set by the parameter input_cm,
which the crossing runs put at -50 mV and +50 mV from vdd/2, in both gain modes, because the
18 dB mode's gate is weakest with the common mode high. The hd3 bench runs both modes at
slow_cold with the common mode 50 mV high for the same reason. The headroom bench covers both ends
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

   signoff sim crossings/crossings.toml ac \
     --corner slow_cold,ss_cold_1v32,ff_hot_1v08,ss_bcs,ff_wcs,ff_cold_bcs \
     --at input_cm=-0.05,0.05 -j 2 --out build/crossings/ac

which runs every row of both modes at both common-mode ends, then the hd3 bench at slow_cold
with ``--at input_cm=0.05``, and for each of headroom, stability, startup, trim_dac, comparator
and whole the same command with ``--samples 0`` in place of ``--at``. Each bench leaves its
table in build/crossings/BENCH/spec/table.md. The whole set took 23.5 minutes on two cores
(45 CPU-minutes).

Results
-------

These figures come from ``make crossings`` on the design with Cf at 1.4 pF and the gain step,
the extracted op-amp core and every other block as a schematic. The start-up bench stopped at
ss_cold_1v32 in that run (see below) and its figures are from the rerun with gear integration.
Every row was met at every crossing. In the ac rows the two figures of gain and bandwidth are
for the input common mode at -50 and +50 mV. The headroom figures are the least over both
common-mode ends, both sides, zero signal and the tone.

.. list-table::
   :header-rows: 1
   :widths: 14 12 58 8

   * - Crossing
     - Bench
     - Figures
     - Result
   * - slow_cold
     - ac
     - 12 dB: gain 12.02 and 12.02 dB, bandwidth 2.22 and 2.23 MHz; 18 dB: gain 17.97 and 17.76 dB, bandwidth 2.03 and 2.06 MHz
     - met
   * - slow_cold
     - headroom
     - tail 78.1 mV, pair 40.2 mV, cascode 134.5 mV, load 307.8 mV
     - met
   * - slow_cold
     - stability
     - 12 dB: differential 86.9 deg, common mode 66.5 deg; 18 dB: 92.3 and 66.4 deg
     - met
   * - slow_cold
     - startup
     - settled after 1.27 us, 1.33 us with ibias ramping, 0.72 us after a late ibias
     - met
   * - slow_cold
     - trim_dac
     - common-mode change 7.5e-07 uA
     - met
   * - slow_cold
     - comparator
     - 0 wrong decisions, idle 0.07 nA
     - met
   * - slow_cold
     - whole
     - code -6, residual -0.10 mV, gain 12.02 dB, done
     - met
   * - ss_cold_1v32
     - ac
     - 12 dB: gain 12.02 and 12.02 dB, bandwidth 2.25 and 2.26 MHz; 18 dB: gain 18.03 and 18.01 dB, bandwidth 2.09 and 2.11 MHz
     - met
   * - ss_cold_1v32
     - headroom
     - tail 178.8 mV, pair 46.8 mV, cascode 264.4 mV, load 298.0 mV
     - met
   * - ss_cold_1v32
     - stability
     - 12 dB: differential 86.9 deg, common mode 67.3 deg; 18 dB: 91.5 and 67.3 deg
     - met
   * - ss_cold_1v32
     - startup
     - settled after 1.24 us, 1.29 us with ibias ramping, 0.65 us after a late ibias
     - met
   * - ss_cold_1v32
     - trim_dac
     - common-mode change 2.0e-06 uA
     - met
   * - ss_cold_1v32
     - comparator
     - 0 wrong decisions, idle 0.11 nA
     - met
   * - ss_cold_1v32
     - whole
     - code -6, residual -0.33 mV, gain 12.02 dB, done
     - met
   * - ff_hot_1v08
     - ac
     - 12 dB: gain 11.99 and 11.98 dB, bandwidth 3.20 and 3.21 MHz; 18 dB: gain 17.97 and 17.96 dB, bandwidth 2.88 and 2.91 MHz
     - met
   * - ff_hot_1v08
     - headroom
     - tail 177.0 mV, pair 29.3 mV, cascode 78.5 mV, load 54.5 mV
     - met
   * - ff_hot_1v08
     - stability
     - 12 dB: differential 78.1 deg, common mode 59.7 deg; 18 dB: 86.6 and 60.0 deg
     - met
   * - ff_hot_1v08
     - startup
     - settled after 1.19 us, 1.29 us with ibias ramping, 0.74 us after a late ibias
     - met
   * - ff_hot_1v08
     - trim_dac
     - common-mode change 3.3e-07 uA
     - met
   * - ff_hot_1v08
     - comparator
     - 0 wrong decisions, idle 22.77 nA
     - met
   * - ff_hot_1v08
     - whole
     - code -5, residual 0.05 mV, gain 11.98 dB, done
     - met
   * - ss_bcs
     - ac
     - 12 dB: gain 12.00 and 12.00 dB, bandwidth 3.12 and 3.14 MHz; 18 dB: gain 17.98 and 17.94 dB, bandwidth 2.76 and 2.80 MHz
     - met
   * - ss_bcs
     - headroom
     - tail 109.9 mV, pair 33.9 mV, cascode 53.4 mV, load 162.3 mV
     - met
   * - ss_bcs
     - stability
     - 12 dB: differential 80.2 deg, common mode 59.2 deg; 18 dB: 89.9 and 59.5 deg
     - met
   * - ss_bcs
     - startup
     - settled after 1.31 us, 1.42 us with ibias ramping, 0.87 us after a late ibias
     - met
   * - ss_bcs
     - trim_dac
     - common-mode change 2.9e-07 uA
     - met
   * - ss_bcs
     - comparator
     - 0 wrong decisions, idle 0.86 nA
     - met
   * - ss_bcs
     - whole
     - code -5, residual 0.48 mV, gain 12.00 dB, done
     - met
   * - ff_wcs
     - ac
     - 12 dB: gain 11.99 and 11.98 dB, bandwidth 2.20 and 2.20 MHz; 18 dB: gain 17.98 and 17.98 dB, bandwidth 2.04 and 2.05 MHz
     - met
   * - ff_wcs
     - headroom
     - tail 277.4 mV, pair 37.7 mV, cascode 206.8 mV, load 47.1 mV
     - met
   * - ff_wcs
     - stability
     - 12 dB: differential 81.5 deg, common mode 66.2 deg; 18 dB: 87.2 and 66.1 deg
     - met
   * - ff_wcs
     - startup
     - settled after 1.26 us, 1.32 us with ibias ramping, 0.70 us after a late ibias
     - met
   * - ff_wcs
     - trim_dac
     - common-mode change 4.2e-07 uA
     - met
   * - ff_wcs
     - comparator
     - 0 wrong decisions, idle 26.77 nA
     - met
   * - ff_wcs
     - whole
     - code -5, residual -0.10 mV, gain 11.98 dB, done
     - met
   * - ff_cold_bcs
     - ac
     - 12 dB: gain 12.02 and 12.02 dB, bandwidth 3.36 and 3.37 MHz; 18 dB: gain 18.03 and 18.03 dB, bandwidth 3.13 and 3.15 MHz
     - met
   * - ff_cold_bcs
     - headroom
     - tail 248.3 mV, pair 41.2 mV, cascode 283.4 mV, load 192.0 mV
     - met
   * - ff_cold_bcs
     - stability
     - 12 dB: differential 80.1 deg, common mode 61.1 deg; 18 dB: 85.6 and 61.3 deg
     - met
   * - ff_cold_bcs
     - startup
     - settled after 1.13 us, 1.17 us with ibias ramping, 0.53 us after a late ibias
     - met
   * - ff_cold_bcs
     - trim_dac
     - common-mode change 1.0e-05 uA
     - met
   * - ff_cold_bcs
     - comparator
     - 0 wrong decisions, idle 0.80 nA
     - met
   * - ff_cold_bcs
     - whole
     - code -7, residual 0.03 mV, gain 12.02 dB, done
     - met
   * - slow_cold, input common mode +50 mV
     - hd3
     - 12 dB: -90.4 dBc; 18 dB: -88.3 dBc, both at 0.80 Vppd
     - met

The closest calls are the tail at slow_cold (78.1 mV against 70 mV), which the crossings do not
make worse, and the pair at ff_hot_1v08 (29.3 mV against 20 mV). The first-stage loads keep
47.1 mV at ff_wcs. The common-mode loop has its least margin at ss_bcs (59.2 deg). The 18 dB
gain is lowest at slow_cold with the common mode high (17.76 dB against 17.56 dB), where the
gain-step gate is weakest, and the 12 dB bandwidth is highest at ff_cold_bcs (3.37 MHz against
3.6 MHz).

The start-up bench first stopped at ss_cold_1v32 with "timestep too small" on the ibias node
during the supply ramp, after its time step had gone to 20 ns for the ibias cases. It now
integrates with gear, and was run again at all six crossings. The whole bench runs with
``option method=gear reltol=1e-4`` since it stopped at ss_bcs with an earlier first stage.
