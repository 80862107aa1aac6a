tspc_div8 start-up: first out edge after reset release, from every stage state
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param period=800p state1=0 state2=0 state3=0
.option method=trap

vdd vdd 0 {vdd}

* 1.25 GHz clock from a kit inverter through rppd
vclock clocksource 0 pulse(0 {vdd} 0.2n 40p 40p {period/2-40p} {period})
xclockdrive clockdrive clocksource vdd 0 sg13g2_inv_2
xrclock clockdrive clk 0 rppd w=1e-6 l=0.5e-6 b=0 m=1

* reset, asserted at 2.2 ns while the stages run from their initial states, released 250 ps after a rising clk
* edge, so the reset synchronizer meets its recovery time at the next edge
vreset resetsource 0 pulse({vdd} 0 2.2n 40p 40p 4.22n 100n)
xresetdrive rst resetsource vdd 0 sg13g2_inv_1

xdut vdd 0 clk rst out tspc_div8
xload outb out vdd 0 sg13g2_inv_1
xwire outb 0 cparasitic c=2f

.ic v(xdut.qb1)={state1*vdd} v(xdut.mid1)={vdd-state1*vdd}
.ic v(xdut.qb2)={state2*vdd} v(xdut.mid2)={vdd-state2*vdd}
.ic v(xdut.qb3)={state3*vdd} v(xdut.mid3)={vdd-state3*vdd}

.control
* 50 steps a clock cycle, and runs of 16 ns, in which a first edge up to ten cycles after the release is
* still counted
set first_min = 100
set first_max = 0
foreach state 0 1 2 3 4 5 6 7
  let bit1 = $state % 2
  let bit2 = floor($state / 2) % 2
  let bit3 = floor($state / 4)
  alterparam state1 = $&bit1
  alterparam state2 = $&bit2
  alterparam state3 = $&bit3
  reset
  tran 16p 16n
  let release = -1
  let edge = -1
  let out_rise = -1
  meas tran release when v(rst)=0.6 fall=1
  meas tran edge when v(clk)=0.6 rise=1 td=$&release
  meas tran out_rise when v(out)=0.6 rise=1 td=$&release
  meas tran cycle trig v(clk) val=0.6 rise=10 targ v(clk) val=0.6 rise=11
  if release < 0 or edge < 0 or out_rise < 0
    let cycles = 0
  else
    let cycles = floor((out_rise - edge) / cycle)
  end
  echo "state $state: $&cycles cycles"
  if cycles < $first_min
    set first_min = $&cycles
  end
  if cycles > $first_max
    set first_max = $&cycles
  end
end
echo "first_edge_min_cycles = $first_min"
echo "first_edge_max_cycles = $first_max"
.endc
.end
