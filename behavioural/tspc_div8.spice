* behavioural tspc_div8
.subckt tspc_div8 vdd vss clk rst out
Bclk clkn vss V = v(clk, vss) / max(v(vdd, vss), 0.1)
Brst rstn vss V = v(rst, vss) / max(v(vdd, vss), 0.1)
Ain [clkn rstn] [dclk drst] sense
Apull one pullup
A1 one dclk null drst q1 q1b toggle
A2 one q1b null drst q2 q2b toggle
A3 one q2b null drst q3 q3b toggle
Aout [q3] [level] level
Bout out vss V = v(vdd, vss) * v(level, vss)
.model sense adc_bridge(in_low = 0.5 in_high = 0.5 rise_delay = 1p fall_delay = 1p)
.model toggle d_tff(clk_delay = 40p set_delay = 40p reset_delay = 40p ic = 0 rise_delay = 5p fall_delay = 5p)
.model pullup d_pullup(load = 0)
.model level dac_bridge(out_low = 0 out_high = 1 out_undef = 0.5 t_rise = 100p t_fall = 100p)
.ends
