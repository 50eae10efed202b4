* bench supply, bias current and next-stage load
vdd vdd 0 {vdd}
vhalf half 0 {vdd/2}
ibias vdd ibias 10u

* gain mode pin, 1 for 18 dB
vgain gsel 0 {gain_hi*vdd}

* next stage, 10k and 1 pF per side to its own common mode
xrl1 outp half 0 rppd w=1u l=38.65u b=0
xrl2 outn half 0 rppd w=1u l=38.65u b=0
xcl1 outp half cap_cmim w=25.7u l=25.7u
xcl2 outn half cap_cmim w=25.7u l=25.7u
