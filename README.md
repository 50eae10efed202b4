# tsuga

tsuga is the I-path IF amplifier of a low-IF GPS L1 receiver, a hard macro on IHP SG13G2 built
from sg13_lv devices only. It is one fully differential inverting active-RC stage with a gain of
4 (12 dB), or 8 (18 dB) with gain_hi high, and a first-order pole at 2.84 MHz, so the 2 MHz IF
passes and the noise above it is rolled off. It swings 0.8 Vppd into the next stage and runs from 1.08 to 1.32 V over -40 to 85 C.
A signed 5-bit current DAC on the op-amp's first stage cancels the input offset. In trim mode a
StrongARM comparator reads the outputs while the tester holds the inputs at the common mode, and
a successive-approximation controller finds the code, rounding with a half-step cell so that the
residual is half a step. The integrator's view (pins, operating conditions, characteristics over
the corners, tester procedure and plots) is in the datasheet, [doc/datasheet.rst](doc/datasheet.rst).

```
              Rin 10k        Rf 4 x 10k || Cf 1.4p
   inp ──Rs──/\/\──┬────────/\/\──────────┬──────────────── outp ──┬── next stage
                   │   ┌─────────────┐    │                         │  (10k to its own CM, 1p)
                   └──►│-  opamp   +o├────┘                         │
                   ┌──►│+  + CMFB  -o├────┐                         ├──► comparator ──► SAR
   inn ──Rs──/\/\──┘   └──▲───▲───▲──┘    └──────────────── outn ──┘        ▲          │
                          │   │   └─ trim DAC (sign, 4 bits, half cell) ◄────┼──────────┘
                 bias tree│   └ VCM reference (rppd divider, internal)       clk, trim_en
                 ibias 10u┘
```

The op-amp is a two-stage Miller amplifier with a cascoded NMOS input pair, PMOS loads driven by
a continuous-time CMFB, a PMOS common-source second stage and cap_cmim Miller capacitors with
rppd nulling resistors. The op-amp and its CMFB are drawn as one layout cell from the kit's
PCells (173 by 160 um), and every bench simulates that drawn core as extracted, with the other
blocks as schematics. The design, its device table, the layout and the failures met on the way
are in [doc/design_notes.rst](doc/design_notes.rst), the design review with the test that covers
each finding is in [doc/design_review.rst](doc/design_review.rst), and the runs at the corners
between the locked ones are in [doc/crossings.rst](doc/crossings.rst).

![op-amp core layout](doc/opamp_layout.png)

## Blocks

| Block | File | Content |
|---|---|---|
| opamp | spice/opamp.sp, layout/opamp.py | Two-stage Miller op-amp with cascoded NMOS pair; includes the CMFB. Drawn by the script into build/layout/opamp.gds |
| cmfb | spice/cmfb.sp | rppd sense with cmim bypass, NMOS pair against the internal VCM, PMOS diode into the loads |
| bias | spice/bias.sp | Mirror tree from ibias, tail reference, cascode bias current, DAC unit current |
| trim_dac | spice/trim_dac.sp | Cells of 0.5, 1, 2, 4 and 8 units of 2 uA, each two steered halves, cascoded |
| comparator | spice/comparator.sp | StrongARM latch with NMOS pair and NAND SR latch, no static current |
| feedback | spice/feedback.sp | Rin, the switched Rin of the 18 dB mode with its transmission gate, Rf as four Rin units, Cf, the VCM divider |
| tsuga | spice/tsuga.sp | Top level: kit standard cells to the logic and to the gain-step gates, wire loads |
| sar_logic | spice/logic.sp | rtl/sar.sv in ngspice's d_cosim with Icarus, through XSPICE bridges |
| sar | rtl/sar.sv | Sign-magnitude search with the rounding step, code hold, load, done and limit |

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | One supply for analog and logic |
| inp, inn | input | vdd/2 +- 50 mV common mode | From the mixer, about 0.2 Vppd in the passband |
| outp, outn | output | vdd/2 common mode, 0.8 Vppd | To the next stage, at most 1 pF and at least 10 kohm per side |
| ibias | input | 10 uA into the macro | Bias reference |
| trim_en | input | CMOS | 1 selects trim mode |
| gain_hi | input | CMOS | 1 selects 18 dB (Rin halved), 0 selects 12 dB; static, low during the trim |
| clk | input | CMOS, 1 MHz | Trim and load clock, idle low in normal mode |
| rst_n | input | CMOS | Clears the code and the search; low at power-up |
| done | output | CMOS | Trim finished or code loaded, code held |
| limit | output | CMOS | The search ended at magnitude 15 with the polarity still holding |
| code[4:0] | output | CMOS | Sign (bit 4, 1 when the output offset was positive) and magnitude |
| code_in[4:0], code_load | input | CMOS | A stored code, loaded on the falling edge of one clk pulse |

## Results

Every figure below comes from one clean-clone run of `.ci/run` (`make test`, which runs
`signoff run` on signoff/tsuga.toml and signoff/opamp.toml), simulated in ngspice 45 with the
kit's models at the five locked corners: tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, wcs
passives), slow_hot (ss, 1.08 V, 85 C, wcs), fast_hot (ff, 1.32 V, 85 C, bcs) and skew_hot (fs,
1.08 V, 85 C, bcs). The op-amp core is its extraction (capacitance only) from the drawn layout.
The feedback network, bias, trim DAC, comparator and logic cells are schematics with estimated
wire loads. signoff's table labels every row "met on the schematic" because those blocks are
schematics, although the core in every run is the extracted one. The offset rows draw 10
mismatch samples at each of their corners. Both configurations ended in SIGNOFF PASS, and the
run took 1405 s on 8 cores.

The 12 dB mode (gain_hi low), the specification's rows:

| Row | Limit | Worst (corner) | Range |
|---|---|---|---|
| Passband gain at 100 kHz | 11.5 to 12.5 dB | 11.99 dB (fast_hot) | 11.99 to 12.02 dB |
| -3 dB bandwidth | 1.8 to 3.6 MHz | 2.14 MHz (slow_hot) | 2.14 to 3.24 MHz |
| Differential phase margin | at least 55 deg | 77.4 deg (fast_hot) | 77.4 to 86.9 deg |
| Same row in signoff/opamp.toml | at least 55 deg | met at the five corners | |
| CMFB phase margin | at least 45 deg | 59.4 deg (skew_hot) | 59.4 to 66.6 deg |
| HD3 at 1 MHz, 0.8 Vppd | at most -60 dBc (stretch -66) | -85.8 dBc (skew_hot) | -90.6 to -85.8 dBc |
| Input noise, 0.1 to 2.5 MHz | at most 50 uVrms | 38.9 uVrms (slow_hot) | 30.5 to 38.9 uVrms |
| Offset after trim at 27 C, 10 samples at each of tt, slow_cold, fast_hot, skew_hot | at most 2 mV | 0.61 mV (slow_cold) | 0.005 to 0.61 mV |
| Offset before trim at 27 C (reported) | none | 1.32 mV (slow_cold) | 0.03 to 1.32 mV |
| Offset at -40 and 85 C, code held from 27 C (stretch) | at most 3 mV | 0.66 mV (85 C) | 0.003 to 0.66 mV |
| Supply current, tt | at most 1.6 mA | 1.107 mA | |
| Output common mode settled after a 1 us supply ramp | at most 10 us | 1.30 us (slow_hot) | 1.08 to 1.30 us |
| Whole circuit after its own trim, gain of a 100 kHz tone | 11.5 to 12.5 dB | 11.99 dB (fast_hot) | 11.99 to 12.02 dB |
| SAR bench failures, outputs unknown after reset | 0, 0 | 0, 0 (Icarus, no corner) | |

The 18 dB mode (gain_hi high), the project's rows at the five corners:

| Row | Limit | Worst (corner) | Range |
|---|---|---|---|
| Passband gain at 100 kHz, input common mode at vdd/2 and at vdd/2 -/+ 50 mV | 17.56 to 18.56 dB | 17.76 dB (slow_cold, +50 mV) | 17.76 to 18.01 dB |
| -3 dB bandwidth, same three common modes | 1.8 to 3.6 MHz | 1.93 MHz (slow_hot, -50 mV) | 1.93 to 2.97 MHz |
| Differential phase margin | at least 55 deg | 84.9 deg (fast_hot) | 84.9 to 92.3 deg |
| CMFB phase margin | at least 45 deg | 59.7 deg (skew_hot) | 59.7 to 66.5 deg |
| HD3 at 1 MHz, 0.8 Vppd | at most -60 dBc | -81.7 dBc (skew_hot) | -86.5 to -81.7 dBc |
| Input noise, 0.1 to 2.5 MHz | at most 50 uVrms | 27.6 uVrms (slow_hot) | 21.7 to 27.6 uVrms |
| Offset with the 12 dB code, 27 C, 40 samples of the trim runs | at most 2 mV | 0.54 mV (slow_cold) | 0.005 to 0.54 mV |
| Settling after gain_hi rises, 1 mV differential and common mode | at most 2 us | 0.06 us (slow_cold) | 0 to 0.06 us |
| Output common mode after the step, from vdd/2 | +-50 mV | 9.7 mV (slow_cold) | 0.7 to 9.7 mV |
| Output common mode settled after the supply ramp | at most 10 us | 1.30 us (slow_hot) | 1.08 to 1.30 us |

The project's own rows in the 12 dB mode, from the same run:

| Row | Limit | Worst (corner) |
|---|---|---|
| Tail above saturation, input common mode at vdd/2 - 50 mV | at least 70 mV | 78.1 mV (slow_cold) |
| Pair, cascode and first-stage load above saturation, both input common-mode ends, zero signal and the peak of a 0.8 Vppd tone | at least 20 mV each | 26.4, 24.5 and 46.3 mV (skew_hot, skew_hot, fast_hot) |
| Start-up with ibias ramping with the supply, and with ibias 5 us late | at most 10 us each | 1.42 and 0.87 us (slow_hot) |
| Offset left after the whole circuit's own trim of 5.3 mV | +-2 mV | 0.48 mV (slow_hot) |
| 7.6 mV forced at the input | code -7 to -9, at most 2 mV left | codes -7 and -8, 0.44 mV (slow_cold) |
| 16 mV forced at the input | code -15, limit set | code -15, limit set at every corner, without mismatch |
| DAC DNL over 10 mismatch samples, tt, outputs at the first-stage node | at most 0.25 LSB | 0.090 LSB |
| DAC common-mode current change over all codes | at most 0.1 uA | 0.000002 uA (skew_hot) |
| Comparator decisions at +-0.25 mV, idle current | 0 wrong, at most 100 nA | 0 wrong, 26.8 nA (fast_hot) |
| SAR outputs off their reset value while rst_n is held and after it | 0 | 0 (Icarus) |
| Own LU.b and wide-metal spacing script on the drawn core (layout/rules.py) | 0 violations | 0 in each of the five counts |

The model bench (benches/model.py with model/tsuga_model.py) takes its parameters from its own
runs of the extracted core, the feedback block's netlist and the comparator's deck at each
corner, and is compared with a separate 1 MHz transient and a closed-loop ac of the
transistors. The trim step comes from its own short bench (model_step). The flow bench takes
rtl/sar.sv through the stock OpenROAD flow. Figures from the same run, all in the 12 dB mode but
the dynamic range, which gives both:

| Row | Limit | Result | From |
|---|---|---|---|
| Model against transistors, gain at 1 MHz | at most 0.3 dB | 0.007 to 0.013 dB (worst slow_hot) | model against the extracted core |
| Model against the transistors' closed-loop ac at 2.5 MHz | at most 0.1 dB | 0.031 to 0.041 dB (worst slow_hot) | model against the extracted core |
| Dynamic range, 0.8 Vppd over the noise from 0.1 to 2.5 MHz (reported) | none | 66.4 to 68.4 dB at 12 dB, 63.5 to 65.6 dB at 18 dB | model |
| Trim yield, trimmed offset at most 2 mV, 10,000 draws (reported) | none | 100% at every corner | model |
| Untrimmed offset sigma, and draws that end at the limit | at most 2 mV, at most 0.27% | 0.57 to 0.59 mV, 0% | model |
| Model HD3 at 0.8 Vppd | at most -60 dBc | -86.3 dBc (skew_hot) | model |
| Model -3 dB bandwidth | 1.8 to 3.6 MHz | 2.12 to 3.21 MHz | model |
| Model trim step at the input | 0.7 to 1.4 mV | 0.86 to 1.15 mV | model |
| SAR worst slack, slow and fast Liberty, 5% derate | at least 0 ns | 0.375 and 0.129 ns (hold) | routed SAR, OpenROAD |
| SAR routing violations after detailed routing | 0 | 0 (190 cells, 4,318 um2 core) | routed SAR, OpenROAD |

The drawn core passes signoff's DRC and LVS with no violation (density and antenna rules are not
run by signoff on this cell), and has an area of 27,752 um2 and 2,104 fF of wiring capacitance.
The feedback network, bias, trim DAC and comparator are not drawn yet; their own limits files
are in signoff/ and no configuration includes them so far.
[signoff/pending](signoff/pending) lists what is still open. It holds no row of
signoff/tsuga.toml or signoff/opamp.toml. It holds the two locked rows of the whole macro
extracted (signoff/macro.limits.toml), each with its best figure, the four blocks whose locked
limits files no configuration includes yet, and the two-channel macro tsuga_iq, whose locked
limits file (signoff/tsuga_iq.limits.toml) is not included either because the macro is not built
yet. These are the project's own keys, which signoff does not judge.

## Tester procedure

Trim at 27 C:

1. Power up with rst_n low, trim_en low and clk low. Feed 10 uA into ibias.
2. Hold inp and inn at the common mode (vdd/2), with the next stage connected.
3. Release rst_n, then raise trim_en at least 0.5 us before the first clk edge.
4. Give seven clk periods at 1 MHz. The comparator decides on each rising edge, and the SAR acts
   on each falling edge. done rises just after the seventh falling edge.
5. Read code[4:0] and limit, then take trim_en low and leave clk low. The code is held.
   A set limit means the offset may lie beyond the +-15 mV range, and the part is rejected.
   At ss and 1.08 V the trim range ends close to 16 mV. A part's own offset can then leave
   limit clear with 16 mV forced at the input, and such a part is trimmed normally.
6. Store the code. In service, after power-up with rst_n low, put the stored code on
   code_in[4:0], raise code_load with trim_en low, and give one full clk pulse. The code is
   loaded on its falling edge, done rises and limit clears. No clk edge means no load.

Keep gain_hi low from power-up through the trim. The code found in the 12 dB mode serves both
modes, and gain_hi may change at any time outside a trim, after which the output settles within
2 us. If trim_en is taken low before done rises, the search is abandoned. done and limit stay
low, the half cell is switched off at once without a clk edge, and the DAC drives the partial
code shown on code[4:0], which must not be stored. Raising trim_en again starts a new search of
seven clk periods from the first edge.

## Running

tsuga needs the `signoff` command on the machine, which is the project's sign-off tool, together
with ngspice 45 (with d_cosim and Icarus support), Icarus Verilog 13, the IHP SG13G2 kit under
`$PDK_ROOT`, and OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD and Yosys. Only a run
whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is listed in signoff/pending.

| Command | What it does |
|---|---|
| `make test` | Builds the logic and the layout, installs the Python packages in build/venv, runs the unit tests and `signoff run` whole on each configuration in signoff/ (tsuga and opamp), side by side. This is what CI runs. |
| `make layout` | Draws the op-amp core into build/layout/opamp.gds with KLayout. `make layout-png` redraws doc/opamp_layout.png from it. |
| `make crossings` | Each block's shortest bench at the crossings between the locked corners, in both gain modes, outside CI (results in doc/crossings.rst). |
| `make sim-whole` | The main job: at tt, the whole circuit with 5.3 mV of offset at its input trims itself and amplifies a 100 kHz tone, and prints the code, the residual offset and the gain. |
| `make opamp-hd3` | The op-amp's own HD3 and HD2, open loop at 1 MHz and 0.8 Vppd on a settled record, at the five corners (results in the design notes). |
| `make trim-limit` | The trim with 16 mV forced at the input, at tt, which must end at code -15 with limit set. |
| `make specific-current` | The kit's specific current for lv NMOS and PMOS, used for the inversion coefficients. |
| `make rppd-noise` | Shows that the kit's rppd resistor carries its thermal noise in .noise. |
| `make sar-bench`, `make sar-reset` | The cocotb bench of the SAR and its reset test in Icarus. |
| `make model` | The model at tt: dynamic range, trim yield, HD3, bandwidth and trim step, and its gain at 1 MHz against a transient of the transistors. |
| `make flow` | rtl/sar.sv through the stock OpenROAD flow into build/flow, timed at the slow and fast corners. |
| `make plots` | Redraws the datasheet's plots in doc/ from signoff runs at the corners. |

Python packages come from requirements.txt (cocotb 2.1.0, klayout 0.30.12, matplotlib, numpy, pytest).
The layout also needs the KLayout program, and signoff's layout checks use Magic and netgen.
