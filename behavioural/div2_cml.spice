* behavioural div2_cml
.subckt div2_cml vcc vdd vss vbn en clkp clkn outp outn
.param swing = 0.3
Bclk clk vss V = v(clkp, clkn)
Bon on vss V = (v(en, vss) > 0.6) * (v(vbn, vss) > 0.5)
Aclk [clk on] [dclk don] sense
Ainv don doff inverter
Atff one dclk null doff q qb toggle
Apull one pullup
Aout [q] [level] level
Bp outp vss V = v(vcc, vss) - swing + swing * v(level, vss)
Bn outn vss V = v(vcc, vss) - swing * v(level, vss)
.model sense adc_bridge(in_low = 0.0 in_high = 0.0 rise_delay = 1p fall_delay = 1p)
.model inverter d_inverter(rise_delay = 5p fall_delay = 5p)
.model toggle d_tff(clk_delay = 30p set_delay = 30p reset_delay = 30p ic = 0 rise_delay = 5p fall_delay = 5p)
.model pullup d_pullup(load = 0)
.model level dac_bridge(out_low = 0 out_high = 1 out_undef = 0.5 t_rise = 100p t_fall = 100p)
.ends
