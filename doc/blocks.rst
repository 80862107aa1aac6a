Block interfaces
================

Every leaf cell is an xschem schematic in ``cells/`` and is exported to ``build/spice/CELL.spice`` by ``make netlists``.
The SPICE levels ``spice/ring.spice``, ``spice/divider.spice`` and ``spice/pll_core.spice`` instantiate them.
Port order is the order of the table. Enables are 1.2 V CMOS and active high.

Leaf cells
----------

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports
     - Notes
   * - bias
     - vcc vdd vss en vbn icp_ref icmp_ref
     - ``vbn`` biases every npn13G2 tail and follower sink outside the ring. ``icp_ref`` sinks 20 uA and ``icmp_ref`` sinks 10 uA from the 1.2 V domain (both PTAT, 27 C values).
   * - ring_core
     - vcc vss vb_main vb_interp s1p s1n s2p s2n s3p s3n s4p s4n
     - four stages, outputs high at VCC; the one drawn block (see Ring core layout), simulated from its extraction
   * - ring_tune
     - vcc vdd vss vbn en locked band0 band1 band2 band3 vctrl vmid vb_main vb_interp
     - frequency rises with the band code and with vctrl
   * - phase_buffer
     - vcc vdd vss vbn en inp inn outp outn
     - each output side drives 20 fF
   * - div_buffer
     - vcc vdd vss vbn en inp inn outp outn
     - drives div2_cml
   * - div2_cml
     - vcc vdd vss vbn en clkp clkn outp outn
     - 2.5 GHz in, 1.25 GHz out, CML
   * - cml2cmos
     - vcc vdd vss vbn en inp inn out
     - 1.25 GHz CML in, 1.2 V CMOS out
   * - tspc_div8
     - vdd vss clk rst out
     - ``rst`` high holds every stage, release retimed to ``clk``
   * - ref_rx
     - vdd vss rst_n ref_in fb ref clk_ctrl fb_cnt
     - ``ref`` to the detector, ``clk_ctrl`` = ref/2, ``fb_cnt`` = fb/2
   * - pfd
     - vdd vss ref fb up upb dn dnb div_rst
     - rising edges, ``up`` when ref leads, both flip-flops held clear while ``div_rst`` is high
   * - charge_pump
     - vdd vss icp_ref en up upb dn dnb vctrl
     - ``up`` sources current into vctrl
   * - loop_filter
     - vctrl vss
     - R in series with C1, and C2, to vss
   * - filter_preset
     - vdd vss icmp_ref hold preset0 preset1 preset2 preset3 vctrl vmid cmp_out
     - tap = 0.428 V + code x 22.5 mV by design, from a PTAT current into an npn13G2 diode, not from vdd; ``hold`` connects vctrl to the tap, ``cmp_out`` high when vctrl is above the tap; ``vmid`` behind a 43 kHz rppd and cap_cmim filter

Tail convention
---------------

A unit tail on ``vbn`` is an npn13G2 with Nx=1 and an rppd emitter resistor of w = 1 um and l = 8.2 um (about 2.2 kOhm to vss).
It carries 100 uA at 27 C, PTAT, and drops about 0.22 V across the resistor.
A block that needs k units repeats the unit k times.
A CML block takes ``vbn`` through a series rppd into its own tail node, which an sg13_hv_nmos pulls to vss while ``en`` is low.

SPICE levels
------------

.. list-table::
   :header-rows: 1

   * - Level
     - Ports
   * - ring
     - vcc vdd vss vbn en band0 band1 band2 band3 vctrl vmid ph_p0 .. ph_p7 ph_n0 .. ph_n7 divp divn
   * - divider
     - vcc vdd vss vbn en rst inp inn fb
   * - ring_switch
     - vcc vdd vss vbn en vccs vbr
   * - divider_switch
     - vcc vdd vss vbn en inp inn vccd vbd ready
   * - pll_core
     - vcc vdd vss ref_in rst_n bias_en ring_en div_rst band0 .. band3 preset0 .. preset3 hold cp_en locked ph_p0 .. ph_p7 ph_n0 .. ph_n7 fb clk_ctrl fb_cnt cmp_out

Phase buffer k takes ring stage (k mod 4) + 1, crossed for k of 4 and above, so phase k lags phase k-1 by 50 ps at 2.5 GHz.

The ring level runs every cell except ring_tune from ``vccs`` and ``vbr``, and div2_cml runs from ``vccd`` and ``vbd``. ring_tune stays on vcc and ``vbn``, so that its tail reference filters stay charged and its fine pair's tail keeps flowing in standby, and switches in its output mirrors' drains open the tail bias lines while ``en`` is low.
In standby (``en`` low) a sg13_hv_pmos header opens each supply and pulls it to vss, and a series sg13_hv_pmos opens ``vbn``, so no npn13G2 collector is left at vcc over an off tail and the power-down switches draw nothing from ``vbn``.
The headers drop 4 to 7 mV in operation. ``ready`` enables cml2cmos only once the divider's header is on, because the supply step of div2_cml would otherwise lift its sg13_lv gates above vdd through the coupling capacitors.

On wake the headers turn on slowly, so that no npn13G2 sees more than 1.6 V of Vce while the supplies rise.
``vccs`` must not pass about 2.3 V before ring_tune has its tail bias up, because a ring core tail without current under collectors at ``vccs`` exceeds 1.6 V. ring_tune's drain switches give the tails their current as ``en`` rises, ahead of ``vccs``.
A gate resistor into gate-drain capacitors sets the slope of each supply, and a fast path takes each header gate to its threshold first.
The divider's header gate is pulled down only through devices whose gates are ``inp`` and ``inn``, so ``vccd`` follows ``vccs`` and never leads it.
``ready`` comes from a replica of the divider's header, which rises once the header could carry more than twice the current of div2_cml.

.. list-table:: Wake from standby (supply_wake testbench, vcc 2.625 V)
   :header-rows: 1

   * - Corner
     - Supplies within 1%, -40 C / 125 C
     - ``ready``, -40 C / 125 C
   * - tt
     - 67 / 61 ns
     - 67 / 64 ns
   * - ss
     - 90 / 84 ns
     - 93 / 90 ns
   * - ff
     - 48 / 46 ns
     - 50 / 48 ns

Both come before the control logic releases the divider reset, 0.1 us after ``ring_en`` rises.
