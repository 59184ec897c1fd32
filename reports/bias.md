# Gate-length bias on inv_4

Made by `fatgate build --sample ci` at commit ba64810fc2ec on 2026-12-20 20:36 UTC.

Every transistor of sky130_fd_sc_hd__inv_4 (extracted netlist) is lengthened by the bias, from its drawn 0.15 um. Delays are 50% delays driving 5 fF from a straight ramp of 53.1 ps (20 to 80%). Input capacitance is the charge drawn from the input source over a full swing divided by VDD, with the output unloaded, at the middle slew of the table index. Changes are against the same flavour without bias.

| corner | L (nm) | rise (ps) | fall (ps) | rise change | fall change | rise capacitance (fF) | fall capacitance (fF) | rise capacitance change | fall capacitance change |
|---|---|---|---|---|---|---|---|---|---|
| tt_svt_b00 | 150 | 47.03 | 27.20 | +0.0% | +0.0% | 9.601 | 9.601 | +0.0% | +0.0% |
| tt_svt_b04 | 156 | 48.14 | 27.61 | +2.4% | +1.5% | 9.832 | 9.832 | +2.4% | +2.4% |
| tt_svt_b06 | 159 | 48.68 | 27.81 | +3.5% | +2.2% | 9.947 | 9.947 | +3.6% | +3.6% |
| tt_svt_b08 | 162 | 49.19 | 28.00 | +4.6% | +3.0% | 10.063 | 10.063 | +4.8% | +4.8% |
| tt_svt_b10 | 165 | 49.68 | 28.20 | +5.6% | +3.7% | 10.179 | 10.179 | +6.0% | +6.0% |
| tt_lvt_b00 | 150 | 36.44 | 20.25 | +0.0% | +0.0% | 9.713 | 9.713 | +0.0% | +0.0% |
| tt_lvt_b04 | 156 | 38.08 | 20.89 | +4.5% | +3.1% | 9.911 | 9.911 | +2.0% | +2.0% |
| tt_lvt_b06 | 159 | 38.92 | 21.21 | +6.8% | +4.7% | 10.009 | 10.009 | +3.0% | +3.0% |
| tt_lvt_b08 | 162 | 39.76 | 21.52 | +9.1% | +6.3% | 10.107 | 10.107 | +4.1% | +4.1% |
| tt_lvt_b10 | 165 | 40.60 | 21.83 | +11.4% | +7.8% | 10.205 | 10.205 | +5.1% | +5.1% |

At SVT the 10% bias raises the input capacitance by 6.0% (+0.577 fF, mean of both swings) and the mean delay by 4.9%.
At LVT the 10% bias raises the input capacitance by 5.1% (+0.492 fF, mean of both swings) and the mean delay by 10.1%.
