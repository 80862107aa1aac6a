* behavioural ref_rx
.subckt ref_rx vdd vss rst_n ref_in fb ref clk_ctrl fb_cnt
Brefn refn vss V = v(ref_in, vss) / max(v(vdd, vss), 0.1)
Bfbn fbn vss V = v(fb, vss) / max(v(vdd, vss), 0.1)
Brstn rstn vss V = v(rst_n, vss) / max(v(vdd, vss), 0.1)
Ain [refn fbn rstn] [dref dfb drstn] sense
Areset drstn dreset inverter
Abuf dref dbuf buffer
Apull one pullup
Aref one dref null dreset q1 q1b toggle
Afb one dfb null dreset q2 q2b toggle
Aout [dbuf q1 q2] [lref lclk lfb] level
Bref ref vss V = v(vdd, vss) * v(lref, vss)
Bclk clk_ctrl vss V = v(vdd, vss) * v(lclk, vss)
Bfb fb_cnt vss V = v(vdd, vss) * v(lfb, vss)
.model sense adc_bridge(in_low = 0.5 in_high = 0.5 rise_delay = 1p fall_delay = 1p)
.model inverter d_inverter(rise_delay = 5p fall_delay = 5p)
.model buffer d_buffer(rise_delay = 40p fall_delay = 40p)
.model toggle d_tff(clk_delay = 60p set_delay = 60p reset_delay = 60p ic = 0 rise_delay = 5p fall_delay = 5p)
.model pullup d_pullup(load = 0)
.model level dac_bridge(out_low = 0 out_high = 1 out_undef = 0.5 t_rise = 100p t_fall = 100p)
.ends
