* behavioural pfd
.subckt pfd vdd vss ref fb up upb dn dnb div_rst
Brefn refn vss V = v(ref, vss) / max(v(vdd, vss), 0.1)
Bfbn fbn vss V = v(fb, vss) / max(v(vdd, vss), 0.1)
Brstn rstn vss V = v(div_rst, vss) / max(v(vdd, vss), 0.1)
Ain [refn fbn rstn] [dref dfb ddiv] sense
Apull one pullup
Aup one dref null reset qup qupb flop
Adn one dfb null reset qdn qdnb flop
Aand [qup qdn] both and
Adelay both delayed delay
Aclear [delayed ddiv] reset or
Aout [qup qupb qdn qdnb] [lup lupb ldn ldnb] level
Bup up vss V = v(vdd, vss) * v(lup, vss)
Bupb upb vss V = v(vdd, vss) * v(lupb, vss)
Bdn dn vss V = v(vdd, vss) * v(ldn, vss)
Bdnb dnb vss V = v(vdd, vss) * v(ldnb, vss)
.model sense adc_bridge(in_low = 0.5 in_high = 0.5 rise_delay = 1p fall_delay = 1p)
.model flop d_dff(clk_delay = 60p set_delay = 60p reset_delay = 60p ic = 0 rise_delay = 5p fall_delay = 5p)
.model and d_and(rise_delay = 20p fall_delay = 20p)
.model or d_or(rise_delay = 20p fall_delay = 20p)
.model delay d_buffer(rise_delay = 150p fall_delay = 150p)
.model pullup d_pullup(load = 0)
.model level dac_bridge(out_low = 0 out_high = 1 out_undef = 0.5 t_rise = 30p t_fall = 30p)
.ends
