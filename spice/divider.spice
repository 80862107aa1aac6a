* divide by 16 from the ring's divider buffer to fb

.subckt divider vcc vdd vss vbn en rst inp inn fb
xdiv2 vcc vdd vss vbn en inp inn halfp halfn div2_cml
xwire1 halfp vss cparasitic c=8f
xwire2 halfn vss cparasitic c=8f
xconv vcc vdd vss vbn en halfp halfn clk cml2cmos
xwire3 clk vss cparasitic c=6f
xtspc vdd vss clk rst fb tspc_div8
.ends divider
