# tsuga

tsuga is the I-path IF amplifier of a low-IF GPS L1 receiver, a hard macro on IHP SG13G2 built
from sg13_lv devices only. It is one fully differential inverting active-RC stage with a gain of
4 (12 dB) and a first-order pole at 2.65 MHz, so the 2 MHz IF passes and the noise above it is
rolled off. It swings 0.8 Vppd into the next stage and runs from 1.08 to 1.32 V over -40 to 85 C.
A signed 5-bit current DAC on the op-amp's first stage cancels the input offset. In trim mode a
StrongARM comparator reads the outputs while the tester holds the inputs at the common mode, and
a successive-approximation controller finds the code, rounding with a half-step cell so that the
residual is half a step.

```
              Rin 10k        Rf 4 x 10k || Cf 1.5p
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
rppd nulling resistors. The design, its device table and the failures met on the way are in
[doc/design_notes.rst](doc/design_notes.rst), and the design review with the test that covers
each finding is in [doc/design_review.rst](doc/design_review.rst).

## Blocks

| Block | File | Content |
|---|---|---|
| opamp | spice/opamp.sp | Two-stage Miller op-amp with cascoded NMOS pair; includes the CMFB |
| cmfb | spice/cmfb.sp | rppd sense with cmim bypass, NMOS pair against the internal VCM, PMOS diode into the loads |
| bias | spice/bias.sp | Mirror tree from ibias, tail reference, cascode bias current, DAC unit current |
| trim_dac | spice/trim_dac.sp | Cells of 0.5, 1, 2, 4 and 8 units of 2 uA, each two steered halves, cascoded |
| comparator | spice/comparator.sp | StrongARM latch with NMOS pair and NAND SR latch, no static current |
| tsuga | spice/tsuga.sp | Top level: feedback network, VCM divider, kit standard cells to the logic, wire loads |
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
| clk | input | CMOS, 1 MHz | Trim and load clock, idle low in normal mode |
| rst_n | input | CMOS | Clears the code and the search; low at power-up |
| done | output | CMOS | Trim finished or code loaded, code held |
| limit | output | CMOS | The search ended at magnitude 15 with the polarity still holding |
| code[4:0] | output | CMOS | Sign (bit 4, 1 when the output offset was positive) and magnitude |
| code_in[4:0], code_load | input | CMOS | A stored code, loaded on the falling edge of one clk pulse |

## Results

All figures come from the schematic (no layout is extracted yet), simulated in ngspice 45 with
the kit's models at the four locked corners: tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C,
wcs passives), slow_hot (ss, 1.08 V, 85 C, wcs) and fast_hot (ff, 1.32 V, 85 C, bcs). They were
made by `make test`, which runs `signoff run signoff/tsuga.toml` whole; the table gives the worst
corner of each row and the range over the corners.

| Row | Limit | Worst (corner) | Range |
|---|---|---|---|
| Passband gain at 100 kHz | 11.5 to 12.5 dB | 11.98 dB (fast_hot) | 11.98 to 12.01 dB |
| -3 dB bandwidth | 1.8 to 3.6 MHz | 2.01 MHz (slow_hot) | 2.01 to 3.03 MHz |
| Differential phase margin | at least 55 deg | 77.4 deg (fast_hot) | 77.4 to 86.8 deg |
| CMFB phase margin | at least 45 deg | 62.0 deg (fast_hot) | 62.0 to 68.1 deg |
| HD3 at 1 MHz, 0.8 Vppd | at most -60 dBc (stretch -66) | -85.2 dBc (slow_hot) | -89.5 to -85.2 dBc |
| Input noise, 0.1 to 2.5 MHz | at most 50 uVrms | 39.1 uVrms (slow_hot) | 30.7 to 39.1 uVrms |
| Offset after trim at 27 C, 10 mismatch samples a corner | at most 2 mV | 0.69 mV (fast_hot) | 0.003 to 0.69 mV |
| Offset before trim at 27 C (reported) | none | 1.16 mV | 0.03 to 1.16 mV |
| Offset at -40 and 85 C, code held from 27 C (stretch) | at most 3 mV | 0.69 mV (85 C) | 0.005 to 0.69 mV |
| Supply current, tt | at most 1.6 mA | 1.11 mA | |
| Output common mode settled after a 1 us supply ramp | at most 10 us | 1.31 us (slow_hot) | 1.09 to 1.31 us |
| Whole circuit after its own trim, gain of a 100 kHz tone | 11.5 to 12.5 dB | 11.98 dB (fast_hot) | 11.98 to 12.01 dB |
| Whole circuit, offset left after trimming 5.3 mV (project row) | +-2 mV | -0.46 mV (tt) | -0.46 to 0.53 mV, codes -5 and -6 |
| SAR bench failures, outputs unknown after reset | 0, 0 | 0, 0 | |

The project's own rows, in the same run: the tail stays 77 mV above saturation at slow_cold with
the input common mode 50 mV low, the pair and its cascode keep at least 12 mV at slow_hot with it
50 mV high, a 7.6 mV offset forced at the input trims to code -7 or -8 with at most 0.40 mV left,
16 mV gives code -15 with limit set, the DAC's common-mode current moves by less than 0.1 nA over
all codes, and its DNL stays below 0.093 LSB over 10 mismatch samples. The model rows and the
logic's flow rows are not built yet and stand in [signoff/pending](signoff/pending).

## Tester procedure

Trim at 27 C:

1. Power up with rst_n low, trim_en low and clk low. Feed 10 uA into ibias.
2. Hold inp and inn at the common mode (vdd/2), with the next stage connected.
3. Release rst_n, then raise trim_en at least 0.5 us before the first clk edge.
4. Give seven clk periods at 1 MHz. The comparator decides on each rising edge, and the SAR acts
   on each falling edge. done rises just after the seventh falling edge.
5. Read code[4:0] and limit, then take trim_en low and leave clk low. The code is held.
   A set limit means the offset may lie beyond the +-15 mV range, and the part is rejected.
6. Store the code. In service, after power-up with rst_n low, put the stored code on
   code_in[4:0], raise code_load with trim_en low, and give one full clk pulse. The code is
   loaded on its falling edge, done rises and limit clears. No clk edge means no load.

## Running

tsuga needs the `signoff` command on the machine, which is the project's sign-off tool, together
with ngspice 45 (with d_cosim and Icarus support), Icarus Verilog 13, and the IHP SG13G2 kit under
`$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in signoff/pending.

| Command | What it does |
|---|---|
| `make test` | Builds the logic, installs the Python packages in build/venv, runs the unit tests and `signoff run signoff/tsuga.toml` whole. This is what CI runs. |
| `make sim-whole` | The main job: at tt, the whole circuit with 5.3 mV of offset at its input trims itself and amplifies a 100 kHz tone, and prints the code, the residual offset and the gain. |
| `make opamp-hd3` | The op-amp's own HD3, open loop at 1 MHz and 0.8 Vppd, at the four corners (results in the design notes). |
| `make trim-limit` | The trim with 16 mV forced at the input, at tt, which must end at code -15 with limit set. |
| `make specific-current` | The kit's specific current for lv NMOS and PMOS, used for the inversion coefficients. |
| `make rppd-noise` | Shows that the kit's rppd resistor carries its thermal noise in .noise. |
| `make sar-bench`, `make sar-reset` | The cocotb bench of the SAR and its reset test in Icarus. |

Python packages come from requirements.txt (cocotb 2.1.0, numpy, pytest).
