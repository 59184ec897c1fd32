# Gate-length bias on inv_4

Made by `fatgate build --sample ci` at commit c02ac7a88116 on 2026-12-20 00:11 UTC.

Every transistor of sky130_fd_sc_hd__inv_4 (extracted netlist) is lengthened by the bias, from its drawn 0.15 um. Delays are 50% delays driving 5 fF from a straight ramp of 53.1 ps (20 to 80%). Input capacitance is the charge drawn from the input source over a full swing divided by VDD, with the output unloaded, at the middle slew of the table index. Changes are against the same flavour without bias.

| corner | L (nm) | rise (ps) | fall (ps) | rise change | fall change | rise capacitance (fF) | fall capacitance (fF) | rise capacitance change | fall capacitance change |
|---|---|---|---|---|---|---|---|---|---|
| tt_svt_b00 | 150 | 47.03 | 27.20 | +0.0% | +0.0% | 9.601 | 9.601 | +0.0% | +0.0% |
| tt_svt_b04 | 156 | 48.14 | 27.61 | +2.4% | +1.5% | 9.831 | 9.831 | +2.4% | +2.4% |
| tt_svt_b06 | 159 | 48.68 | 27.81 | +3.5% | +2.2% | 9.947 | 9.947 | +3.6% | +3.6% |
| tt_svt_b08 | 162 | 49.19 | 28.00 | +4.6% | +3.0% | 10.062 | 10.062 | +4.8% | +4.8% |
| tt_svt_b10 | 165 | 49.68 | 28.20 | +5.6% | +3.7% | 10.178 | 10.178 | +6.0% | +6.0% |
| tt_lvt_b00 | 150 | 35.03 | 22.34 | +0.0% | +0.0% | 10.208 | 10.208 | +0.0% | +0.0% |
| tt_lvt_b04 | 156 | 35.79 | 22.75 | +2.2% | +1.8% | 10.461 | 10.461 | +2.5% | +2.5% |
| tt_lvt_b06 | 159 | 36.18 | 22.95 | +3.3% | +2.7% | 10.588 | 10.588 | +3.7% | +3.7% |
| tt_lvt_b08 | 162 | 36.55 | 23.15 | +4.3% | +3.6% | 10.714 | 10.714 | +5.0% | +5.0% |
| tt_lvt_b10 | 165 | 36.91 | 23.35 | +5.3% | +4.5% | 10.841 | 10.841 | +6.2% | +6.2% |

At SVT the 10% bias raises the input capacitance by 6.0% (+0.577 fF, mean of both swings) and the mean delay by 4.9%.
At LVT the 10% bias raises the input capacitance by 6.2% (+0.632 fF, mean of both swings) and the mean delay by 5.0%.
