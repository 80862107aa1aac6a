rovphase datasheet
==================

Description
-----------

rovphase is the eight-phase sampling clock of a 5 Gb/s serial receiver with 4x oversampling on IHP SG13G2.
It is an integer-N charge-pump PLL that multiplies a 156.25 MHz reference by 16 to 2.5 GHz and gives eight differential CML phases 50 ps apart, each driving 20 fF of sampler load.
The ring and CML blocks run from vcc (2.5 V) and the rest from vdd (1.2 V), each within 5% either way, over -40 to 125 C.

The oscillator is a four-stage differential npn13G2 ring with subfeedback, after the multiphase ring of L. Sun and T. A. Kwasniewski ("A 1.25-GHz 0.35-um monolithic CMOS PLL based on a multiphase ring oscillator", IEEE Journal of Solid-State Circuits, 2001).
In each stage a main pair is driven by the previous stage and an interpolating pair by the stage two back.
The 4-bit band code and the control voltage vctrl both tune the ring by moving tail current between the two pairs.
The control logic chooses the band at start-up by counting the feedback clock, declares lock and loss of lock, keeps the preset tap near the lock voltage and handles standby and relock.

The IP has no single top cell.
It consists of the analog core pll_core (``spice/pll_core.spice``) and the control logic rovphase_ctrl (``rtl/rovphase_ctrl.sv``), which the integrator connects as listed under Ports.
ring_core is the one drawn block of pll_core (see Ring core layout), and the other analog cells are xschem schematics in ``cells/``.
rovphase_ctrl is synthesisable SystemVerilog and is taken through the PDK's stock OpenROAD flow by ``make flow``.

Block diagram
-------------

::

   ref_in ─► ref_rx ─┬──────────► pfd ─► charge_pump ─► vctrl ─► ring_tune ─► ring_core ══► phase_buffer x8 ══► ph_p/ph_n[7:0]
                     │             ▲ fb                  │ ▲         ▲ band[3:0]   ║
                     │             │              loop_filter filter_preset          ╚══► div_buffer ══► div2_cml ══► cml2cmos ─► tspc_div8 ─┐
                     │             └──────────────────────────────────────────────────────────────────────────────────────────────────────┘
                     └─► clk_ctrl (ref/2), fb_cnt (fb/2) to the control logic       bias (delta-Vbe reference) feeds every analog block

Double lines are 2.5 V CML and single lines 1.2 V CMOS.

ref_rx buffers the reference for the detector and divides it by two into clk_ctrl, the clock of the control logic.
pfd compares the reference with the feedback clock fb, and charge_pump drives vctrl on loop_filter.
ring_tune turns vctrl and the band code into the split of tail current in ring_core, whose four stages feed eight phase buffers. Its band units stay on and are steered at their drains by gates at vcc levels, so vdd does not set the band current, and a temperature term moves current to the interpolating side as the ring warms, so a fixed code holds within 2% from -40 to 125 C. The band and temperature currents reach the tail bias lines through a low-pass of about 60 kHz, shorted by transmission gates while ``locked`` is low, and the fine pair's currents join after it. As the search's count window opens 0.5 us after a band step, the ring is within 0.17% of its frequency at every corner (band-step bench). ring_tune stays on vcc and vbn in standby, so the filters stay charged and the fine pair's tail keeps flowing, and pmos switches in the output mirrors' drains turn the tails on with ``ring_en``, ahead of the ring's slow supply.
A divider buffer drives div2_cml, whose output cml2cmos converts to CMOS for tspc_div8, which divides by 8 to give fb.
ref_rx also halves fb into fb_cnt, which the control logic counts.
filter_preset holds vctrl at a tap of its ladder while the loop is open, compares vctrl with the tap while the loop is closed, and gives ring_tune its reference vmid.
The bias cell gives every npn13G2 tail its bias and the pump and comparator their reference currents.

Ports
-----

The ports below are those that the integrator connects at the top.
Enables are 1.2 V CMOS and active high.

.. list-table::
   :header-rows: 1
   :widths: 22 18 10 12 48

   * - Port
     - Block
     - Direction
     - Domain
     - Function
   * - vcc
     - pll_core
     - supply
     - 2.5 V
     - supply of the ring and CML blocks and the bias cell
   * - vdd
     - pll_core, rovphase_ctrl
     - supply
     - 1.2 V
     - supply of the CMOS blocks, the pump, the preset and the control logic
   * - vss
     - pll_core, rovphase_ctrl
     - ground
     -
     - common ground
   * - ref_in
     - pll_core
     - in
     - vdd
     - 156.25 MHz reference, single-ended CMOS into a kit inverter in ref_rx
   * - rst_n
     - pll_core, rovphase_ctrl
     - in
     - vdd
     - asynchronous reset, active low, to both blocks. In pll_core it clears the two divide-by-two flip-flops of ref_rx, so clk_ctrl and fb_cnt are held low while rst_n is low.
   * - standby
     - rovphase_ctrl
     - in
     - vdd
     - powers down the ring, the buffers and the dividers while high, synchronised to clk_ctrl
   * - reg_addr[3:0], reg_wdata[7:0], reg_we
     - rovphase_ctrl
     - in
     - vdd
     - register write port, sampled on the rising edge of clk_ctrl
   * - reg_rdata[7:0]
     - rovphase_ctrl
     - out
     - vdd
     - register read data, combinational from reg_addr and the registers
   * - locked
     - rovphase_ctrl
     - out
     - vdd
     - lock status, a copy of status bit 0, also to pll_core, where it puts ring_tune's tail reference filters in
   * - cal_fail
     - rovphase_ctrl
     - out
     - vdd
     - calibration failure, a copy of status bit 1
   * - clk_ctrl
     - pll_core
     - out
     - vdd
     - reference divided by two (78.125 MHz). It clocks rovphase_ctrl and is the clock against which the register port is timed.
   * - ph_p0 .. ph_p7, ph_n0 .. ph_n7
     - pll_core
     - out
     - vcc, CML
     - clock phases 0 to 7. Phase k lags phase k-1 by 50 ps at 2.5 GHz, and each output side drives 20 fF.
   * - fb
     - pll_core
     - out
     - vdd
     - feedback clock, the ring divided by 16, taken by ref_rx and pfd inside pll_core

The two blocks are connected as below, every signal in the vdd domain.
The vectors of rovphase_ctrl map bit for bit onto the numbered ports of pll_core (band[0] to band0).

.. list-table::
   :header-rows: 1
   :widths: 20 20 12 48

   * - rovphase_ctrl
     - pll_core
     - Driven by
     - Function
   * - bias_en
     - bias_en
     - rovphase_ctrl
     - bias enable, high from the first clk_ctrl cycle after reset
   * - ring_en
     - ring_en
     - rovphase_ctrl
     - ring, buffer and divider enable, which also switches their supply headers
   * - div_rst
     - div_rst
     - rovphase_ctrl
     - divider reset, which also holds both detector flip-flops clear
   * - band[3:0]
     - band0 .. band3
     - rovphase_ctrl
     - band code of ring_tune, frequency rising with the code
   * - preset[3:0]
     - preset0 .. preset3
     - rovphase_ctrl
     - tap of the preset ladder
   * - hold
     - hold
     - rovphase_ctrl
     - filter_preset holds vctrl at the tap
   * - cp_en
     - cp_en
     - rovphase_ctrl
     - charge pump enable
   * - clk_ctrl
     - clk_ctrl
     - pll_core
     - logic clock
   * - fb_cnt
     - fb_cnt
     - pll_core
     - feedback divided by two (the ring divided by 32), asynchronous to clk_ctrl
   * - cmp_out
     - cmp_out
     - pll_core
     - high when vctrl is above the preset tap

Every output of rovphase_ctrl that pll_core takes comes straight from a flip-flop.
standby, cmp_out and the release of rst_n pass through two-flop synchronisers, and fb_cnt is counted in Gray code and crosses into the clk_ctrl domain through two-flop synchronisers.

Registers
---------

The register port is sampled on the rising edge of clk_ctrl, so a write held for one cycle is always taken.
reg_rdata follows reg_addr combinationally, and a read has no side effect.
Unused addresses, the control register and the unused bits of the status register read zero.
The band and preset registers read the codes driven to pll_core, so they change during a band search, while the lock test compares vctrl with the end taps, and with each preset tracking step while locked.

.. list-table::
   :header-rows: 1
   :widths: 8 10 10 6 6 7 10 43

   * - Address
     - Register
     - Field
     - Bits
     - Width
     - Reset
     - Access
     - Function
   * - 0x0
     - control
     - control
     - 0
     - 1
     - 0
     - W
     - writing 1 starts a band search and clears cal_fail. In standby or during the bias wait it clears cal_fail and the calibrated bit, and the search starts at the wake or at the end of the wait.
   * - 0x1
     - status
     - locked
     - 0
     - 1
     - 0
     - R
     - loop locked
   * - 0x1
     - status
     - cal_fail
     - 1
     - 1
     - 0
     - R
     - calibration failed
   * - 0x1
     - status
     - lost
     - 2
     - 1
     - 0
     - R, W1C
     - sticky loss of lock, cleared by writing 1
   * - 0x1
     - status
     - calibrated
     - 3
     - 1
     - 0
     - R
     - a band code is stored from a lock or a band write, so a wake relocks without a search
   * - 0x1
     - status
     - searching
     - 4
     - 1
     - 0
     - R
     - band search in progress
   * - 0x2
     - band
     - band
     - 3:0
     - 4
     - 8
     - R/W
     - band code. A write sets the calibrated flag and clears cal_fail.
   * - 0x3
     - preset
     - preset
     - 3:0
     - 4
     - 8
     - R/W
     - preset tap
   * - 0x4
     - fine_low
     - fine_low
     - 7:0
     - 8
     - 120
     - R/W
     - lowest count of the fine range
   * - 0x5
     - fine_high
     - fine_high
     - 7:0
     - 8
     - 137
     - R/W
     - highest count of the fine range
   * - 0x6
     - count
     - count
     - 7:0
     - 8
     - 0
     - R
     - count of the kept code at the last search, 255 for any count above 255

The fine range is the span of counts, at the search tap, of a band that reaches 2.5 GHz with vctrl between 0.4 and 0.8 V.
Its defaults were set from the tuning tables of the schematic at tt, ss and ff (tuning bench, sign-off run of 13fdc36), one count outside the lowest count reached and at the highest count reached rounded up.

The flow constrains the register port against the clk_ctrl port (``flow/rovphase_ctrl.sdc``).
reg_addr, reg_wdata and reg_we may arrive 0 to 4.0 ns after the rising edge of clk_ctrl, and reg_rdata is constrained to an output delay of 0 to 4.0 ns, with an sg13g2_buf_4 driving each input and 10 fF on each output.
rst_n, standby and cmp_out carry no hold requirement.

Operating modes
---------------

Times given in clk_ctrl cycles are those of the RTL (``rtl/rovphase_ctrl.sv``), at 12.8 ns a cycle.
The outputs of each state of rovphase_ctrl are listed below. align and release form the changeover from the preset to the loop, and run holds the settling timer and the lock count.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 10 10 10 18

   * - State
     - ring_en
     - div_rst
     - hold
     - cp_en
     - locked
     - searching
   * - bias wait
     - 0
     - 1
     - 1
     - 0
     - 0
     - 0
   * - search
     - 1
     - 0
     - 1
     - 0
     - 0
     - 1
   * - align
     - 1
     - 1
     - 1
     - 0
     - 0
     - 1 after a search
   * - release
     - 1
     - 0
     - 1
     - 0
     - 0
     - 1 after a search
   * - run
     - 1
     - 0
     - 0
     - 1
     - 0
     - 1 after a search
   * - locked
     - 1
     - 0
     - 0
     - 1
     - 1
     - 0
   * - failed
     - 1
     - 0
     - 0
     - 1
     - 0
     - 0
   * - standby
     - 0
     - 1
     - 1
     - 0
     - 0
     - 0

Power-up and calibration
^^^^^^^^^^^^^^^^^^^^^^^^

clk_ctrl runs once rst_n is high, and rovphase_ctrl leaves reset two clk_ctrl cycles later.
bias_en rises on the first cycle, and the logic then waits 156 cycles (2.0 us) for the bias.
The time the bias cell takes to start after a supply ramp or a late enable is a row of the electrical characteristics.

The band search follows the bias wait.
The ring and dividers are enabled and the pump is off. No preset tap lies at vmid, so filter_preset holds vctrl at tap 7 through each trial wait and the first half of each window and at tap 8 through the second half, and every count is taken at vmid on average.
The logic finds the 4-bit code by successive approximation from the most significant bit.
Each trial waits 39 cycles (0.5 us) and then counts rising edges of fb_cnt over 128 cycles against a target of 128, and a count above the target clears the bit.
A fifth window counts the resulting code and a sixth the next code up (unless the code is 15), and the code whose count is nearer 128 is kept, the lower on a tie.
The searching bit is set throughout, the band register reads the trial code, and the count register then holds the count of the kept code.
Each new code reaches the ring through ring_tune's tail reference, whose filters are shorted during the search, and 0.5 us later the ring is within 0.17% of that code's frequency (a quarter of one count is 0.2%). When the sixth window's code is not kept, the search steps back two cycles before the changeover, and the ring then gains about 4 to 5 ns on the kept code's rate while it settles, which the loop takes up after the changeover (loop bench, model).

At the changeover div_rst is raised for one cycle and released on a clk_ctrl edge, and on the next edge hold falls and cp_en rises together, so the loop starts from the preset tap.
Note that the charge pump powers its bias down with cp_en, and its UP current appears only about 100 ns after cp_en rises (pump deck with cp_en stepped, tt, schematic), so the loop runs open for the first reference cycles after a changeover.
This is open as pump_enable_start in signoff/pending.

The lock detection restarts at the changeover.
The logic keeps the difference between twice the clk_ctrl cycles and the fb_cnt edges (both edges of fb_cnt are counted), zeroed 8 cycles after the changeover.
After a settling timer of 78 cycles (1.0 us) the lock count runs, and locked is asserted once the difference has stayed within one edge for 32 cycles.
The calibrated bit is set with it and searching falls.
The whole time from reset to lock is the cold-start row of the electrical characteristics.

Lock
^^^^

While locked, the loop holds the ring at 16 times the reference, and locked and calibrated are high.
Every 64 cycles (0.82 us) the logic moves the preset code one tap toward the comparator's answer, so the stored tap follows vctrl and a later wake starts near the lock voltage.
The band and preset codes can be read and stored, and a later band write restores the band without a search.

During the lock count the preset's comparator checks vctrl against the end taps of the ladder (tap 0 at 0.428 V and tap 15 at 0.765 V, 16 cycles each), and a loop with vctrl beyond either is not declared locked. A railed loop, such as one 0.4% off frequency at the end of its band, is therefore never declared locked. Note that a loop whose lock voltage lies between an end tap and the end of the fine range (0.765 to 0.8 V, or 0.4 to 0.428 V) is not declared locked either, which the search makes rare, because it keeps the code nearer 2.5 GHz.

Standby and relock
^^^^^^^^^^^^^^^^^^

When standby rises, ring_en, cp_en and locked fall and hold and div_rst rise three cycles later, two of them in the synchroniser.
The ring level and div2_cml are then disconnected from vcc by their supply headers, while bias_en stays high.
The band and preset codes stay in their registers, and filter_preset holds vctrl at the stored tap.
A standby that arrives during the bias wait is taken when the wait ends.

When standby falls with the calibrated bit set, the ring starts at the stored code with the divider held in reset for 8 cycles (0.1 us).
The divider is then released, the preset and pump change over on the next edge, and the lock detection runs as after a search.
A loop that settles within the settling timer is locked 123 cycles (1.57 us) after standby falls.
In the wake run (``signoff sim`` of the lock bench with the logic's own wake through d_cosim in place of the settling run, behavioural oscillator and divider, blocks of 1fcaa3d), locked rose 1.572 us after standby fell at tt, ss and ff.
The relock row of the electrical characteristics gives the model's figure with the measured preset error.

A wake with the calibrated bit clear starts the band search, and so does a wake that does not lock within 1563 cycles (20 us) of the changeover.
A band write in standby waits for the wake, one during the bias wait is taken when the wait ends, and one while running relocks at the written code at once.
A part can therefore skip the search at power-up by holding standby high through reset and the bias wait, writing the band and preset registers, and releasing standby.

Loss of lock
^^^^^^^^^^^^

Lock is lost when the running difference between clk_ctrl cycles and fb_cnt edges drifts by two edges from its value when lock was declared.
The logic then sets the sticky lost bit, drops locked, clears the calibrated bit and starts a band search, which proceeds as at power-up without the bias wait.
The lost bit stays set until a 1 is written to bit 2 of the status register.

Calibration failure
^^^^^^^^^^^^^^^^^^^

cal_fail is raised when the count of the kept code lies outside fine_low to fine_high, at the changeover, or when the loop has not locked within 1563 cycles (20 us) of the changeover after a search.
A wake or band write that fails to lock starts a search instead and does not raise cal_fail.
After cal_fail the loop is left running at the kept code, with the pump on and the preset released, and the count register shows the kept code's count.

A write of 1 to the control register starts a new search, and a band write relocks at the written code, both clearing cal_fail, as does a reset.
A standby and wake after cal_fail relocks at the kept code without a search and leaves cal_fail set.

Electrical characteristics
--------------------------

The figures below come from ``.ci/run`` on clean clones with an empty HOME (the sign-off run of every bench at tt, ss and ff) of revision 2aa9a49 and, for the loop bench's rows (oscillator gain, pump and filter, phase margin, bandwidth, relock, cold start, jitter, ring phase noise, spur and static offset), of revision e2d6df8, whose ring_tune had single-pmos filter bypasses, a switched fine tail and (in e2d6df8) a 4 kOhm collector resistor in its reference npn13G2, but was otherwise this revision's (README, Results); the band-step rows and the cold start come from the clean-clone run of 6ced371, which carries this revision's cells. Each row names its bench and whether it comes from the phase-domain model, the schematic or the extracted ring core. The tt corner is 1.2 V and 2.5 V at 27 C, ss is 1.14 V and 2.375 V at 125 C, and ff is 1.26 V and 2.625 V at -40 C. Rows not met are listed under Open items.

.. list-table::
   :header-rows: 1
   :widths: 30 14 12 12 12 20

   * - Parameter
     - Limit
     - tt
     - ss
     - ff
     - Run
   * - Output frequency
     - 16 x f_ref
     - 2.5 GHz
     - 2.5 GHz
     - 2.5 GHz
     - by design (156.25 MHz reference)
   * - Adjacent phase spacing error, mean plus 3 sigma of 20 samples
     - at most 4 ps
     - 2.15 ps
     - 2.79 ps
     - 1.73 ps
     - ring bench, extracted ring
   * - Duty cycle, 3 sigma of 20 samples
     - 48 to 52%
     - 49.36 to 50.51%
     - 49.15 to 50.79%
     - 49.50 to 50.39%
     - ring bench, extracted ring
   * - Lowest and highest band frequency
     - at most 2.3 GHz, at least 2.7 GHz
     - 1.121 to 4.600 GHz
     - 0.984 to 3.683 GHz
     - 1.354 to 5.831 GHz
     - tuning bench, extracted ring
   * - Smallest overlap of adjacent bands
     - at least 0.5%
     - 5.22%
     - 3.31%
     - 6.23%
     - tuning bench, extracted ring
   * - Band step: ring frequency error as a count window opens, 0.5 us after the search's steps 8 to 12, 8 to 4 and 8 to 9 (project row)
     - at most 0.2%
     - 0.064%
     - 0.169%
     - 0.021%
     - band_step bench, schematic ring_tune with the extracted core's tails
   * - Band step: the same 0.5 us after ring_en at power-up (project row)
     - at most 0.2%
     - 0.104%
     - 0.221%
     - 0.035%
     - band_step bench
   * - Band step: the same after a step from 0 to 15 or back (project row)
     - at most 0.2%
     - 0.79%
     - 1.74%
     - 0.30%
     - band_step bench
   * - Frequency step as locked rises, bands 0, 8 and 15 (project row)
     - at most 0.04%
     - 0.028%
     - 0.023%
     - 0.036%
     - band_step bench
   * - Oscillator gain at 2.5 GHz
     -
     - 899 MHz/V
     - 858 MHz/V
     - 1044 MHz/V
     - loop bench, extracted ring
   * - Pump current, filter R, C1, C2, fine pair gate on vctrl
     -
     - 61.2 uA, 5.01 kOhm, 70.1 pF, 2.35 pF
     - 72.4 uA, 5.62 kOhm, 77.1 pF, 2.53 pF
     - 53.6 uA, 4.47 kOhm, 63.1 pF, 2.17 pF
     - loop bench, schematic
   * - Phase margin, worst band
     - at least 50 deg
     - 63.8 deg
     - 62.5 deg
     - 59.4 deg
     - loop bench, model
   * - Closed-loop bandwidth, highest-gain band
     - at most 15.6 MHz
     - 8.64 MHz
     - 7.89 MHz
     - 9.04 MHz
     - loop bench, model
   * - Relock from standby
     - at most 2 us
     - 1.57 us
     - 1.57 us
     - 1.57 us
     - loop bench, model
   * - Cold start: bias wait, band search on the measured band settling, and lock (stretch)
     - at most 20 us
     - 16.4 us
     - 16.8 us
     - 16.3 us
     - loop bench, model
   * - Cycles held in the 20 ps lock window at the end of the settling run
     - at least 32
     - 44
     - 62
     - 48
     - lock bench, behavioural oscillator fitted to the extracted ring
   * - Model against the settling run, 0.5 ns phase step
     - at most 20%
     - 3.5%
     - 4.1%
     - 2.7%
     - lock bench
   * - Integrated jitter, 1 to 78 MHz (estimate from device noise and simulated sensitivities)
     - at most 3.5 ps
     - 2.31 ps
     - 2.37 ps
     - 2.40 ps
     - loop bench, extracted ring
   * - Free-running ring phase noise at 1 MHz (estimate)
     -
     - -89.3 dBc/Hz
     - -88.8 dBc/Hz
     - -88.5 dBc/Hz
     - loop bench, extracted ring
   * - Reference spur at 156.25 MHz
     - at most -35 dBc
     - -80.1 dBc
     - -76.8 dBc
     - -81.8 dBc
     - loop bench, schematic detector and pump with the extracted ring's gain
   * - Static phase offset in lock (fb minus ref)
     -
     - -3.62 ps
     - -5.05 ps
     - 1.51 ps
     - loop bench, schematic
   * - Static phase offset of detector and pump at zero skew (project row)
     - at most 10 ps
     - 4.3 ps
     - 12.3 ps
     - 2.1 ps
     - pump bench, schematic
   * - UP to DN match, vctrl 0.4 to 0.8 V
     - at most 2%
     - 0.04%
     - 1.09%
     - 0.09%
     - pump bench, schematic
   * - vdd pushing near 2.5 GHz
     - at most 8 MHz/V
     - 2.5 MHz/V
     - 5.2 MHz/V
     - 3.9 MHz/V
     - tuning bench, extracted ring
   * - vcc pushing near 2.5 GHz
     -
     - 15.4 MHz/V
     - 2.9 MHz/V
     - 22.6 MHz/V
     - tuning bench, extracted ring
   * - Jitter from 10 mV of vdd ripple at 1, 5 and 50 MHz, peak to peak
     -
     - 1.23, 0.70, 0.06 ps
     - 2.02, 1.47, 0.13 ps
     - 2.11, 1.08, 0.10 ps
     - tuning bench and loop model
   * - Jitter from 10 mV of vcc ripple at 1, 5 and 50 MHz, peak to peak
     -
     - 7.6, 4.3, 0.40 ps
     - 1.1, 0.8, 0.07 ps
     - 12.1, 6.2, 0.58 ps
     - tuning bench and loop model
   * - Band kept at 27 C (band 9 at tt, 11 at ss, 6 at ff), reach below and above 2.5 GHz at -40 and 125 C (project rows)
     - at least 0%
     - 2.67%, 11.15%
     - 7.95%, 5.85%
     - 2.77%, 10.45%
     - drift bench, extracted ring
   * - Band kept at -40 C run at 125 C and the reverse, reach past 2.5 GHz on the nearer side (project row)
     - at least 0%
     - 2.68%
     - 5.81%
     - 2.80%
     - drift bench, extracted ring
   * - Fixed band and vctrl (0.4, 0.6, 0.8 V), largest change from 27 C to -40 or 125 C (project row)
     - at most 2%
     - 1.25%
     - 1.45%
     - 1.54%
     - drift bench, extracted ring
   * - Power, both supplies, in lock
     - at most 90 mW
     - 71.1 mW
     -
     -
     - lock bench, transistor check run, extracted ring
   * - Bias start after a 2 ns or 20 us ramp or a late enable
     - at most 200 ns
     - 80 ns
     - 143 ns
     - 73 ns
     - powerup bench, schematic
   * - Divider range
     - 1.2 to 3.8 GHz
     - 1.2 to 3.8 GHz
     - 1.2 to 3.8 GHz
     - 1.2 to 3.8 GHz
     - divider bench, schematic (ends of the sweep)
   * - Largest npn13G2 Vce, tuning over every code
     - at most 1.6 V
     - 1.40 V
     - 1.35 V
     - 1.54 V
     - tuning bench, extracted ring
   * - Largest npn13G2 Vce in standby, -40 and 125 C, vcc 2.625 V
     - at most 1.6 V
     - 1.50 V
     - 1.46 V
     - 1.55 V
     - standby bench, extracted ring
   * - Largest npn13G2 Vce on wake from standby, -40 and 125 C, vcc 2.625 V (project row)
     - at most 1.6 V
     - 1.52 V
     - 1.44 V
     - 1.60 V
     - supply_wake bench, extracted ring
   * - Largest sg13_lv gate over vdd on wake from standby, -40 and 125 C, vcc 2.625 V (project row)
     - at most 50 mV
     - 1.2 mV
     - 0.5 mV
     - 1.1 mV
     - supply_wake bench, extracted ring
   * - Preset taps at vdd 1.14 and 1.26 V
     - 0.4 to 0.8 V
     - 0.426 to 0.764 V
     - 0.432 to 0.775 V
     - 0.422 to 0.755 V
     - preset_taps bench, schematic
   * - Loop filter capacitance at 1 kHz (project row)
     - at least 40 pF
     - 71.9 pF
     - 79.1 pF
     - 64.7 pF
     - filter bench, schematic


Phase noise and jitter
^^^^^^^^^^^^^^^^^^^^^^

ngspice has no periodic noise analysis and its devices are silent in transient, so the jitter is an estimate from device noise and simulated sensitivities, made by the loop bench at each corner on the extracted ring core at the band and vctrl of 2.5 GHz.
The ring's sensitivity comes from 20 charge kicks into its eight stage nodes at phases spread over one cycle in one transient, each of the charge that moves its node by 7 mV (the node's capacitance from an S-parameter run of the held ring at the kick's phase), with one more at twice the charge to show that the shift is linear in it, each read as the shift of the output edges three cycles later, and from 2 uA current steps into the two tail bias lines, read as the change of the period.
The device noise comes from .noise at 16 bias points of one cycle, with the stage nodes and the bias lines held at their values there and their currents summed with the sensitivities as weights, so that every device's noise arrives already weighted and the correlation between nodes is kept.
In these runs vctrl comes through the bench's own rppd from a source, whose noise is left out because the pump and filter parts carry the noise on vctrl, and vmid comes from a source at the preset's level, whose noise above 1 MHz lies behind the preset's 3.7 us vmid filter and is left out too.
The average over the bias points is exact for noise that enters the bias lines and for noise that is white up to the harmonics of the ring, and each device's 1/f part is counted with an upper bound.
In these runs ``locked`` is high, so the tail reference filters are in.
The pump's output noise (on for its pulse width in each cycle), the loop filter's noise voltage on vctrl, the edge noise of the receiver, dividers and detector (the noise at each switching stage's threshold over its slope) and a reference clock with a -150 dBc/Hz floor (an input condition) come from their own runs.
The phase buffers' own edge noise at their outputs, which the samplers see and the loop does not correct, comes from .noise at each buffer's crossing with its sampler load, and is added as white edge noise of the 2.5 GHz clock.
The loop model of that corner high-passes the ring's noise and that on vctrl, and low-passes the edge noise, and the sum is integrated from 1 to 78 MHz.

Supply sensitivity
^^^^^^^^^^^^^^^^^^

The tuning bench gives the ring's frequency change per volt of vdd and of vcc near 2.5 GHz, and the loop model of the same corner turns it into the peak-to-peak deterministic jitter that 10 mV of sine ripple on either supply causes at 1, 5 and 50 MHz.

Plots
-----

.. figure:: plots/tuning_tt.png
   :width: 600

   Frequency of every band code against vctrl (tuning bench at tt in the sign-off run of 058ccb4, extracted core, ``make tuning``).

.. figure:: plots/lock_tt.png
   :width: 600

   Phase error and vctrl of the settling run against the phase-domain model (lock bench at tt in the sign-off run of d804820, behavioural oscillator and divider fitted to the tuning of the extracted core, ``make lock``).

.. figure:: plots/phase_noise_tt.png
   :width: 600

   Phase noise by source in the closed loop and of the free-running ring, an estimate from device noise and simulated sensitivities (loop bench at tt in the sign-off run of e2d6df8, extracted ring, ``make noise``).

.. figure:: plots/ring_core_layout.png
   :width: 600

   The drawn ring core, four stages of 48 pair devices and 32 tail emitters around the central channel of output tracks (``make layout``).

Open items
----------

signoff/pending lists every row of the specification that is not yet met, with its best figure so far.
At this revision these are:

- the static phase offset of the detector and pump at ss;
- the ring's frequency after ring_en at power-up at ss, where the preset is still charging the loop filter, and after band steps across the whole range, which the search does not make;
- the rows that the specification's limits gained: the jitter and spur taken from a noise bench of their own, the bandwidth at the lock point, and vcc pushing (15.4 and 22.6 MHz/V at tt and ff against 8 MHz/V);
- the loop model's oscillator gain, which is fitted over vctrl 0.4 to 0.8 V while the whole core's own gain at its lock point is up to 1.6 times larger;
- the phase of the sensitivity run's double kick, the wake Vce of ring_tune's reference npn13G2 at ff and -40 C, which meets 1.6 V with no margin, and the length of the loop filter fault's rerun;
- the logic's own wake in the lock run, the pump's slow enable, the preset hold, the lock test's comparator timing, a power-up with vcc before vdd, the standby deck's hand-written device lists, and three crossing cases.

