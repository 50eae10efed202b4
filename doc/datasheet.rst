tsuga IF amplifier
==================

tsuga is the I-path IF amplifier of a low-IF GPS L1 receiver, delivered as a hard macro on IHP
SG13G2 with sg13_lv devices only. It is one fully differential inverting active-RC stage with a
gain of 4 (12 dB), or 8 (18 dB) with gain_hi high, and a first-order pole at 2.84 MHz, so the
2 MHz IF passes and the noise above it is rolled off. It drives 0.8 Vppd into the next stage
from a single 1.08 to 1.32 V supply over -40 to 85 C.

The input offset is trimmed once on the tester. A signed 5-bit current DAC on the op-amp's first
stage cancels the offset, and in trim mode a StrongARM comparator reads the outputs while a
successive-approximation controller finds the code in seven clock periods. A half-step cell
rounds the result, so the DAC leaves at most half a step and the comparator's own offset comes
on top of that. The code is then held until reset, and in service a stored code is loaded
through code_in[4:0] with one clock pulse.

Block diagram
-------------

.. code-block:: text

                 Rin 10k        Rf 4 x 10k || Cf 1.4p
      inp ──Rs──/\/\──┬────────/\/\──────────┬──────────────── outp ──┬── next stage
                      │   ┌─────────────┐    │                         │  (10k to its own CM, 1p)
                      └──►│-  opamp   +o├────┘                         │
                      ┌──►│+  + CMFB  -o├────┐                         ├──► comparator ──► SAR
      inn ──Rs──/\/\──┘   └──▲───▲───▲──┘    └──────────────── outn ──┘        ▲          │
                             │   │   └─ trim DAC (sign, 4 bits, half cell) ◄────┼──────────┘
                    bias tree│   └ VCM reference (rppd divider, internal)       clk, trim_en
                    ibias 10u┘

The op-amp is a two-stage Miller amplifier with a cascoded NMOS input pair, PMOS loads driven by
a continuous-time CMFB, and a PMOS common-source second stage. The output common mode is set to
vdd/2 by an internal rppd divider, so no common-mode reference pin is needed. Rs is the source
resistance of the mixer and is not part of the macro.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 20 12 30 38

   * - Pin
     - Direction
     - Level
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
     - Single supply for the analog core and the trim logic
   * - inp, inn
     - input
     - vdd/2 ± 50 mV common mode
     - Differential signal from the mixer, about 0.2 Vppd in the passband
   * - outp, outn
     - output
     - vdd/2 common mode, 0.8 Vppd
     - Differential output to the next stage
   * - ibias
     - input
     - 10 µA into the pin
     - Bias reference current
   * - trim_en
     - input
     - CMOS
     - High selects trim mode
   * - clk
     - input
     - CMOS, 1 MHz
     - Trim and load clock, held low in normal operation
   * - rst_n
     - input
     - CMOS
     - Active low. Clears the code and the search, and must be low at power-up
   * - gain_hi
     - input
     - CMOS
     - Low selects 12 dB, high selects 18 dB. A static mode pin, see Gain modes
   * - code_in[4:0]
     - input
     - CMOS
     - Stored trim code, same format as code[4:0]
   * - code_load
     - input
     - CMOS
     - High with trim_en low loads code_in on the next falling edge of clk
   * - code[4:0]
     - output
     - CMOS
     - Trim code. Bit 4 is the sign (1 when the output offset was positive), bits 3 to 0 the
       magnitude
   * - done
     - output
     - CMOS
     - High when a trim has finished or a code has been loaded, and the code is held
   * - limit
     - output
     - CMOS
     - High when the search ended at magnitude 15 with the polarity still unchanged

Gain modes
----------

gain_hi switches a second input resistor per side in parallel with the first, so the gain goes
from 4 (12 dB) to 8 (18 dB). Rf and Cf stay, so the pole stays where it is, and the
input-referred noise falls because Rin halves. The input resistance falls from 10 to 5 kΩ per
side, which the mixer must drive. The switch is a transmission gate at the op-amp's summing
node, so the 12 dB path has no switch in it.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 48

   * - gain_hi
     - Gain
     - Rin per side
     - Use
   * - 0
     - 4 (12 dB)
     - 10 kΩ
     - Default. The trim is run in this mode
   * - 1
     - 8 (18 dB)
     - 5 kΩ
     - For a weaker mixer output. The 12 dB trim code holds

The gain is given from pin to pin. A source of 100 Ω per side takes about 0.09 dB of it in the
12 dB mode and 0.17 to 0.19 dB in the 18 dB mode. Over the corners the input resistance is 8.9 to
10.9 kΩ per side in the 12 dB mode and 4.6 to 5.6 kΩ in the 18 dB mode at 100 kHz. The gate's
on-resistance is highest at ss, 1.08 V and -40 C with the input common mode high, where the
18 dB gain reads 17.76 dB (slow_cold) against 18.01 dB at tt.

gain_hi may change at any time outside a trim. After a change the output settles within 2 µs
(mode_settle row). Keep gain_hi low from power-up through the trim: the trim reads the
comparator in the 12 dB mode, and its code serves both modes, because an op-amp offset reaches
the input as 5/4 of itself at 12 dB and 9/8 at 18 dB. An offset that arrives at the inputs from the mixer
is a different case: it is amplified by 4 or 8 while the DAC's correction scales by 5 or 9, so a
code trimmed with such an offset present leaves about a tenth of it in the 18 dB mode.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 10 8 28

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Note
   * - Supply voltage vdd
     - 1.08
     - 1.2
     - 1.32
     - V
     -
   * - Temperature
     - -40
     - 27
     - 85
     - °C
     -
   * - Bias current into ibias
     -
     - 10
     -
     - µA
     -
   * - Input common mode
     - vdd/2 - 0.05
     - vdd/2
     - vdd/2 + 0.05
     - V
     -
   * - Output load resistance, each side to the next stage's common mode
     - 10
     -
     -
     - kΩ
     -
   * - Output load capacitance, each side
     -
     -
     - 1
     - pF
     -
   * - Output swing
     -
     -
     - 0.8
     - Vppd
     - Figures below are given at this swing
   * - clk frequency in trim and load
     -
     - 1
     -
     - MHz
     - 50 % duty cycle, low otherwise
   * - Trim temperature
     -
     - 27
     -
     - °C
     - The code is held over temperature

Electrical characteristics
--------------------------

The figures below come from ngspice 45 with the kit's models at five corners: tt (1.2 V, 27 C),
slow_cold (ss, 1.08 V, -40 C, wcs passives), slow_hot (ss, 1.08 V, 85 C, wcs), fast_hot (ff,
1.32 V, 85 C, bcs) and skew_hot (fs, 1.08 V, 85 C, bcs). Min and max are taken over those
corners, and typ is the tt value. The loads are those of the operating conditions (10 kΩ and
1 pF per side), and each input is driven through 100 Ω.

"Extracted" means the drawn op-amp core as extracted by signoff (capacitance only), with the
bias, trim DAC, comparator, feedback network and logic cells as schematics. Those figures were
made by ``make test``, which runs ``signoff run signoff/tsuga.toml``. Offset figures are
magnitudes over 10 mismatch samples at each corner named. "Model" figures come from the
behavioural model's bench, and the trim logic's figures from its OpenROAD flow.

.. list-table::
   :header-rows: 1
   :widths: 24 20 8 8 8 7 12 13

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Netlist, run
   * - Passband gain
     - 100 kHz
     - 11.99
     - 12.01
     - 12.02
     - dB
     - 11.5 to 12.5
     - extracted, make test
   * - -3 dB bandwidth
     -
     - 2.14
     - 2.66
     - 3.24
     - MHz
     - 1.8 to 3.6
     - extracted, make test
   * - Differential phase margin
     - next stage as load
     - 77.4
     - 81.5
     - 86.9
     - deg
     - ≥ 55
     - extracted, make test
   * - Common-mode loop phase margin
     -
     - 59.4
     - 63.1
     - 66.6
     - deg
     - ≥ 45
     - extracted, make test
   * - HD3
     - 1 MHz, 0.8 Vppd out
     - -90.6
     - -90.6
     - -85.8
     - dBc
     - ≤ -60 (stretch -66)
     - extracted, make test
   * - Input-referred noise
     - 0.1 to 2.5 MHz
     - 30.5
     - 33.3
     - 38.9
     - µVrms
     - ≤ 50
     - extracted, make test
   * - Output noise, as the comparator sees it
     - 1 kHz to 1 GHz
     - 188
     - 219
     - 248
     - µVrms
     - reported
     - extracted, make test
   * - Supply current
     - tt only
     -
     - 1.107
     -
     - mA
     - ≤ 1.6
     - extracted, make test
   * - Output common mode settled
     - after a 1 µs supply ramp
     - 1.08
     - 1.11
     - 1.30
     - µs
     - ≤ 10
     - extracted, make test
   * - Input offset before trim
     - 27 C, tt, slow_cold, fast_hot, skew_hot
     - 0.03
     -
     - 1.32
     - mV
     - reported
     - extracted, make test
   * - Input offset after trim
     - 27 C, tt, slow_cold, fast_hot, skew_hot
     - 0.005
     -
     - 0.61
     - mV
     - ≤ 2
     - extracted, make test
   * - Input offset with the code held
     - trimmed at 27 C, read at -40 and 85 C, tt
     - 0.003
     -
     - 0.66
     - mV
     - ≤ 3 (stretch)
     - extracted, make test
   * - Trim at the end of its range
     - 16 mV forced at the input, without mismatch, trimmed at 27 C, tt, slow_cold, fast_hot,
       skew_hot
     -
     - code -15, limit set
     -
     -
     - code -15, limit set
     - extracted, make test
   * - Gain after the circuit's own trim
     - 100 kHz tone, 5.3 mV input offset
     - 11.99
     - 12.01
     - 12.02
     - dB
     - 11.5 to 12.5
     - extracted, make test
   * - Offset left after the circuit's own trim
     - 5.3 mV input offset, signed
     - -0.10
     - 0.46
     - 0.48
     - mV
     - ± 2
     - extracted, make test
   * - Trim DAC DNL
     - tt, 10 samples
     -
     -
     - 0.090
     - LSB
     - ≤ 0.25
     - schematic, make test
   * - Comparator idle current
     - clk low
     -
     -
     - 27
     - nA
     - ≤ 100
     - schematic, make test
   * - Dynamic range
     - 0.8 Vppd sine over the output noise from 0.1 to 2.5 MHz
     - 66.4
     - 67.4
     - 68.4
     - dB
     - reported
     - model, make test
   * - Trim yield
     - offset after trim at most 2 mV, 10,000 draws at the corner's temperature
     - 100
     - 100
     - 100
     - \%
     - reported
     - model, make test
   * - Offset after trim, largest of the draws
     - 10,000 draws at the corner's temperature
     -
     - 1.10
     - 1.25
     - mV
     - reported
     - model, make test
   * - Trim step, input-referred
     - at the corner's temperature
     - 0.86
     - 0.95
     - 1.15
     - mV
     - 0.7 to 1.4
     - model, make test
   * - HD3
     - 1 MHz, 0.8 Vppd out, cubic fitted at 0.4 and 0.6 Vppd
     - -90.9
     - -90.9
     - -86.3
     - dBc
     - ≤ -60
     - model, make test
   * - -3 dB bandwidth
     -
     - 2.12
     - 2.64
     - 3.21
     - MHz
     - 1.8 to 3.6
     - model, make test
   * - Model against transistors
     - gain at 1 MHz, 0.2 Vppd tone in
     - 0.007
     - 0.009
     - 0.013
     - dB
     - ≤ 0.3
     - model and extracted, make test
   * - Model against transistors
     - closed-loop ac at 2.5 MHz
     - 0.031
     - 0.034
     - 0.041
     - dB
     - ≤ 0.1
     - model and extracted, make test

The closed-loop pole is set by Rf and Cf (40 kΩ and 1.4 pF, 2.84 MHz with typical passives).
The -3 dB bandwidth follows the rppd and cmim corners, from 2.14 MHz with slow passives to
3.24 MHz with fast ones, and at tt the op-amp's finite gain-bandwidth puts it at 2.66 MHz.
The output noise is printed by the noise bench beside its row (figure out_wideband_uvrms), and
the trim DAC and comparator figures come from their own benches. The trim DAC bench holds its
outputs at the first-stage node voltage of the amplifier at its corner, and the comparator bench
drives the comparator alone.

In the 18 dB mode (gain_hi high) the rows below hold at the same five corners, from the same
run. The gain and bandwidth rows also run with the input common mode 50 mV low and high,
because the gain-step gate is weakest with it high. The offset and settling rows are read in the
trim runs, where gain_hi rises 1 µs after trim_en falls with the 12 dB code held.

.. list-table::
   :header-rows: 1
   :widths: 24 20 8 8 8 7 12 13

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Netlist, run
   * - Passband gain
     - 100 kHz, input common mode vdd/2 and ± 50 mV
     - 17.76
     - 18.01
     - 18.01
     - dB
     - 17.56 to 18.56
     - extracted, make test
   * - -3 dB bandwidth
     - same three common modes
     - 1.93
     - 2.44
     - 2.97
     - MHz
     - 1.8 to 3.6
     - extracted, make test
   * - Differential phase margin
     - next stage as load
     - 84.9
     - 88.0
     - 92.3
     - deg
     - ≥ 55
     - extracted, make test
   * - Common-mode loop phase margin
     -
     - 59.7
     - 63.2
     - 66.5
     - deg
     - ≥ 45
     - extracted, make test
   * - HD3
     - 1 MHz, 0.8 Vppd out
     - -86.5
     - -86.5
     - -81.7
     - dBc
     - ≤ -60
     - extracted, make test
   * - Input-referred noise
     - 0.1 to 2.5 MHz
     - 21.7
     - 23.5
     - 27.6
     - µVrms
     - ≤ 50
     - extracted, make test
   * - Output noise, as the comparator sees it
     - 1 kHz to 1 GHz
     - 230
     - 271
     - 307
     - µVrms
     - reported
     - extracted, make test
   * - Input offset with the 12 dB code
     - 27 C, tt, slow_cold, fast_hot, skew_hot
     - 0.005
     -
     - 0.54
     - mV
     - ≤ 2
     - extracted, make test
   * - Settling after gain_hi rises
     - to 1 mV differential and common mode, 27 C
     - 0
     -
     - 0.06
     - µs
     - ≤ 2
     - extracted, make test
   * - Output common mode after gain_hi rises
     - from vdd/2, 27 C
     - 0.7
     -
     - 9.7
     - mV
     - ± 50
     - extracted, make test
   * - Output common mode settled
     - after a 1 µs supply ramp
     - 1.08
     - 1.11
     - 1.30
     - µs
     - ≤ 10
     - extracted, make test
   * - Dynamic range
     - 0.8 Vppd sine over the output noise from 0.1 to 2.5 MHz
     - 63.5
     - 64.5
     - 65.6
     - dB
     - reported
     - model, make test

Trim logic
----------

The SAR controller (rtl/sar.sv) is built from the kit's standard cells by the OpenROAD flow,
which gives the figures below. Its behaviour is checked by a self-checking bench and a reset
test in Icarus, which report 0 failures, 0 outputs unknown and 0 outputs off their reset value
while rst_n is held and after it (``make test``).

.. list-table::
   :header-rows: 1
   :widths: 40 20 10 30

   * - Parameter
     - Value
     - Unit
     - Run
   * - Standard cells, without fill
     - 190
     -
     - flow bench, make test
   * - Core area
     - 4,318
     - µm²
     - flow bench, make test
   * - Worst slack, slow Liberty, 5% derate (hold)
     - 0.375
     - ns
     - flow bench, make test
   * - Worst slack, fast Liberty, 5% derate (hold)
     - 0.129
     - ns
     - flow bench, make test
   * - Violations after detailed routing
     - 0
     -
     - flow bench, make test

Offset trim on the tester
-------------------------

The trim is run once at 27 C with the inputs held at the common mode and the next stage
connected. The comparator decides on each rising edge of clk, and the SAR updates the code on
each falling edge, so the DAC and the amplifier settle during the low half of every period.
The seven falling edges clear the code, take the sign, decide magnitude bits 3 to 0 and round
against the half cell.

1. Power up with rst_n, trim_en and clk low, and feed 10 µA into ibias.
2. Hold inp and inn at vdd/2.
3. Take rst_n high, then raise trim_en at least 0.5 µs before the first rising edge of clk.
4. Give seven clk periods at 1 MHz. done rises after the seventh falling edge.
5. Read code[4:0] and limit, then take trim_en low and leave clk low. The code is held.
   A part with limit set has an offset beyond the ±15 mV trim range and is rejected.
   At ss and 1.08 V the trim range ends close to 16 mV. A part's own offset can then leave
   limit clear with 16 mV forced at the input, and such a part is trimmed normally.
6. Store the code.

gain_hi stays low from power-up through the trim, and the code serves both gain modes. If
trim_en is taken low before done rises, the search is abandoned. done and limit stay low, the
half cell is switched off at once without a clk edge, and the DAC drives the partial code shown
on code[4:0], which must not be stored. Raising trim_en again starts a new search of seven clk
periods from the first edge.

In service, the stored code is loaded after power-up. With rst_n released and trim_en low, put
the code on code_in[4:0], raise code_load and give one full clk pulse. The code is loaded on the
falling edge, done rises and limit clears. code_in and code_load must stay until that falling
edge has passed. Without a clk pulse nothing is loaded, and once loaded the code ignores
changes on code_in while clk is idle. The trim logic is timed with code_in, code_load, trim_en
and rst_n changing at most 100 ns after a rising edge of clk, so they must not change between
that point and the falling edge that samples them.

.. list-table:: Trim and load timing
   :header-rows: 1
   :widths: 44 10 10 10 8 18

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Note
   * - clk period
     -
     - 1
     -
     - µs
     - 0.5 µs high
   * - rst_n high before trim_en rises
     -
     - 0.2
     -
     - µs
     - as in the whole bench
   * - trim_en high before the first rising edge of clk
     - 0.5
     -
     -
     - µs
     -
   * - clk periods in a trim
     -
     - 7
     -
     -
     -
   * - done high after the seventh falling edge of clk
     -
     - < 20
     -
     - ns
     - whole bench, tt
   * - trim_en low after done rises
     -
     - 1.5
     -
     - µs
     - as in the whole bench
   * - code_in and code_load set before the rising edge of the load pulse
     -
     - 0.5
     -
     - µs
     - as in the SAR bench
   * - clk pulses in a load
     -
     - 1
     -
     -
     - one full period
   * - Output settled after gain_hi changes
     -
     -
     - 2
     - µs
     - to 1 mV; at most 0.06 µs in the trim runs at 27 C

Typical performance
-------------------

The plots are drawn by ``make plots``, which runs ``signoff sim signoff/tsuga.toml`` for each
bench and corner into build/plots/<bench>/<corner>/ and then ``doc/plots.py``. Every plot except
the histogram simulates the extracted op-amp core with the other blocks as schematics, the same
netlist as the table above.

Closed-loop gain and phase at the five corners (ac bench, 10 kHz to 100 MHz), in the 12 dB mode
(solid) and the 18 dB mode (dashed, gain_hi high). The grey lines mark the 1.8 and 3.6 MHz
limits of the -3 dB bandwidth, which hold in both modes, and a dot marks each curve's -3 dB
point.

.. image:: closed_loop.png

Input-referred noise density at tt and at slow_hot, the worst corner for noise (noise bench),
in the 12 dB mode (solid) and the 18 dB mode (dashed). The shaded span is the 0.1 to 2.5 MHz band
of the noise rows, and each curve is dotted outside it. The 18 dB mode has less input noise
because its input resistance is halved.

.. image:: input_noise.png

HD3 at 1 MHz against output swing at tt and at skew_hot, the worst corner for HD3 (hd3 bench
with ``--at out_vppd=0.2,0.4,0.6,0.8,1.0,1.2``), in the 12 dB mode (solid) and the 18 dB mode
(dashed). The 0.8 Vppd point is the hd3 and hd3_high rows'. The 18 dB mode reads about 4 dB
worse, mostly because its loop gain is 5.1 dB lower (noise gain 9 against 5).

.. image:: hd3_swing.png

The trim search at tt in the whole bench, with 5.3 mV of offset at the input. The upper plot
shows the differential output and the lower one the code after each falling edge of clk. The
output also moves at the sixth falling edge, where the half cell is switched in for the
rounding decision without a change of code.

.. image:: trim_search.png

Input offset after trim from the model over 10,000 draws at tt (model bench). Each draw
takes the op-amp's and the DAC's mismatch from the kit's Pelgrom coefficients, the comparator's
offset divided by the gain, and a fresh decision noise at each comparison.

.. image:: trim_histogram.png

Layout
------

The op-amp and its CMFB are drawn as one cell of 173 by 160 µm (27,752 µm²) from the kit's
PCells. The drawn core passes signoff's DRC and LVS.

.. image:: opamp_layout.png
   :width: 60%
