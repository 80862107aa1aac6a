Control logic
=============

rovphase_ctrl is synthesisable SystemVerilog clocked by ``clk_ctrl`` (78.125 MHz, the reference divided by two, 12.8 ns).
It holds the start-up sequencer, the band search, lock and loss-of-lock detection, preset tracking, standby and relock, and the register block.
The module is one file, ``rtl/rovphase_ctrl.sv``, with its own timescale, so it can be read by Icarus, by yosys (read_slang) and by ngspice through d_cosim.

``rst_n`` is asynchronous and active low. It is released through a two-flop synchroniser, and every flip-flop of the module is reset by the synchronised reset.
``standby`` and ``cmp_out`` pass through two-flop synchronisers.
Every output that the analog core takes comes straight from a flip-flop.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 8 60

   * - Port
     - Direction
     - Function
   * - clk_ctrl
     - in
     - logic clock, reference divided by two
   * - rst_n
     - in
     - asynchronous reset, active low
   * - standby
     - in
     - powers down the ring, the buffers and the dividers while high
   * - fb_cnt
     - in
     - feedback divided by two (the ring divided by 32), asynchronous to clk_ctrl
   * - cmp_out
     - in
     - comparator, high when vctrl is above the preset tap
   * - reg_addr[3:0], reg_wdata[7:0], reg_we
     - in
     - register write port, sampled on the rising edge of clk_ctrl
   * - bias_en
     - out
     - bias enable, high from the first cycle after reset
   * - ring_en
     - out
     - ring, buffer and divider enable
   * - div_rst
     - out
     - divider and detector reset
   * - band[3:0]
     - out
     - band code of ring_tune
   * - preset[3:0]
     - out
     - tap of the preset ladder
   * - hold
     - out
     - preset holds vctrl at the tap
   * - cp_en
     - out
     - charge pump enable
   * - locked, cal_fail
     - out
     - status
   * - reg_rdata[7:0]
     - out
     - register read data, combinational from reg_addr and the registers

Start-up and band search
------------------------

After reset the sequencer enables the bias and waits 2 us, then enables the ring and dividers with the preset holding vctrl and the pump off.
The band search is a successive approximation over the 4-bit code, most significant bit first.
Each trial waits 0.5 us and then counts rising edges of ``fb_cnt`` over 128 ``clk_ctrl`` cycles against a target of 128.
A count above the target means that the ring is fast, so the bit is cleared.

The search counts the ring at vmid (0.597 V), which no preset tap reaches.
The preset holds tap 7 (0.586 V) through each trial wait and the first half of the window, and tap 8 (0.608 V) through the second half, so every count is the mean of the ring's frequency at the two taps beside vmid.
A search held at tap 8 alone would count 0.3 to 0.4 edges high in every window near 2.5 GHz (tuning tables of tt, ss and ff), enough to keep the farther code near a tie.
The count lags the ring by three cycles (two synchroniser flops and the edge register), so the tap steps up 61 cycles after the start of the window, and each tap then contributes 64 cycles of counted edges.
A one-tap step draws under 3 uA into C1 through the filter resistor, which leaves under 1 mV across the hold buffer's output resistance of about 150 Ohm, and the search takes as long as it would at a single tap.
All four preset bits change between taps 7 and 8, but they come from flip-flops of one clock, so the multiplexer passes other taps only for the skew between them (well under 1 ns).

The approximation ends on the highest code whose count is not above the target, which can lie up to one band step low.
A fifth window therefore counts that code, and a sixth counts the next code up (unless the code is 15).
The code whose count is nearer 128 is kept, and on a tie the lower code is kept.
``cal_fail`` is raised when the kept code's count lies outside the fine range, or when the loop then fails to lock within 20 us.
After ``cal_fail`` the loop is left running at the kept code with the pump on, and no search runs until a reset or a control write starts one.
A band write instead relocks at the written code.

The changeover follows the search, with the preset at tap 8.
``div_rst`` is raised for one cycle and released on a ``clk_ctrl`` edge, and on the next edge ``hold`` falls and ``cp_en`` rises together.
The lock detection restarts at the changeover.

Fine range
----------

The fine-range registers hold the lowest and the highest search count of a band that reaches 2.5 GHz with vctrl between 0.4 and 0.8 V.
With f(search) the mean of the band's frequencies at taps 7 and 8, a band reaches 2.5 GHz for a count c between 128 f(search)/f(0.8 V) and 128 f(search)/f(0.4 V).
The defaults come from the tuning tables of the schematic at tt, ss and ff (tuning bench, sign-off run of commit 13fdc36), over every band whose range covers 2.5 GHz, interpolated linearly between the tables' points.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bands covering 2.5 GHz
     - Lowest count reached
     - Highest count reached
   * - tt
     - 8, 9
     - 121.1
     - 134.9
   * - ss
     - 12, 13
     - 121.2
     - 135.9
   * - ff
     - 4, 5
     - 120.6
     - 132.9

A window reads its count rounded either way.
The defaults are 120, the lowest extreme rounded down, and 137, the highest rounded up with one count to spare.

Lock detection
--------------

``fb_cnt`` drives two free-running 5-bit Gray counters, one on its rising and one on its falling edge, reset by the synchronised reset.
Each crosses into the ``clk_ctrl`` domain through a two-flop synchroniser and is decoded there.
An edge is therefore 6.4 ns of feedback phase, and a 1% slip moves two edges in 1.3 us.
The logic keeps the running difference between twice the ``clk_ctrl`` cycles and the edges.

The difference is zeroed 8 cycles after the changeover, when the synchronisers show the restarted divider, and that reference is kept for the whole lock attempt.
After the settling timer of 1 us from the changeover the lock count runs, and ``locked`` is asserted once the difference has stayed within one edge of the reference for 32 cycles and vctrl has stayed between the end taps of the preset ladder (below).
The calibrated flag is set with it.
The reference is not taken again when the count restarts, because a fresh reference would accept a loop running 1.6% low, which drifts only one edge in 32 cycles.
Such a loop has drifted more than two edges by the end of the settling timer, so its count never completes.

The count alone cannot refuse a small offset.
Sampling makes the difference of a locked loop toggle between two adjacent values, so the count must allow one edge, and a loop 0.4% off frequency drifts only 0.82 edges from the reference to the end of the count.
Such a loop is railed, with vctrl at the pump's rail beyond the preset ladder's end taps (tap 0 at 0.428 V and tap 15 at 0.765 V), while a locked loop sits between them.
The lock test therefore also compares vctrl with both end taps.
While ``hold`` is low the preset code only selects the comparator's reference, because the tap reaches vctrl only through the hold buffer and the hold gate, and the gate is off.
From one cycle after the changeover the logic drives tap 0 for 16 cycles and tap 15 for the next 16, in turn.
Only the comparator's last answer of each 16 cycles is used, which was sampled 14 cycles (179 ns) after the tap changed, so that the tap can swing through the ladder and the multiplexer and the comparator can settle.
An answer below tap 0 or above tap 15 restarts the lock count.
Every count of 32 cycles holds exactly one answer at each end tap, so ``locked`` is asserted only when both lay inside.
The stored preset code is driven again on the cycle that asserts ``locked``, and also when a time-out, a standby or a band write ends the attempt, so the tracking and a later wake start from it.
A write to the preset register during the attempt changes the stored code, which is driven once the attempt ends.
A loop railed 0.4% off frequency, whichever sign, is never declared locked, and neither is one further off, whose drift already stops the count.
The range check adds no cycles to a loop that locks.

Note that a loop whose lock voltage lies beyond an end tap (0.765 to 0.8 V, or 0.4 to 0.428 V) is not declared locked once vctrl has settled there, although the fine range would let it lock.
After a search it then raises ``cal_fail`` at the 20 us time-out, and after a wake or a band write it starts the search.
This is rare, because the search keeps the code nearer 2.5 GHz at vmid.
The lock voltage at the search therefore lies within about half a band step of vmid (0.10 to 0.12 V in the tuning tables of tt, ss and ff), at least 45 mV inside either end tap, and only the temperature drift since the search can carry it beyond one.

Loss of lock is a drift of two edges from the value at which lock was declared.
It sets a sticky status bit, drops ``locked`` and starts the search.
The end taps are not checked while locked.
A loop that rails after lock runs off frequency, so its drift ends the lock, while a loop whose lock voltage has moved past an end tap with temperature still holds its phase and should not be searched again.

While locked the preset code moves one tap every 64 cycles toward the comparator's answer.
The stored code then alternates between the two taps either side of vctrl, so it lies within one tap (22.5 mV) of the lock voltage, and the nearer of the two within half a tap.

Standby and wake
----------------

In standby ``ring_en``, ``cp_en`` and ``locked`` are low, ``hold`` and ``div_rst`` are high, and ``bias_en`` stays high.
The outputs follow ``standby`` three cycles after it changes, two of them in its synchroniser.
The band code and the preset code stay in their registers, and the preset holds vctrl at its tap.
A standby that arrives during the 2 us bias wait is taken when the wait ends.

On wake with the calibrated flag set, the ring starts at the stored code with the divider held in reset for 0.1 us (8 cycles).
The divider is then released on a ``clk_ctrl`` edge, the preset and the pump change over on the next, and the lock detection runs as after a search.
From the fall of ``standby`` to ``locked`` a settled loop takes 123 cycles (1.57 us): 2 in the synchroniser, 8 of ring start, 3 to the changeover, and 110 of settling timer and lock count.

A wake that does not lock within 20 us starts the band search.
A wake with the calibrated flag clear starts the band search at once, so a standby entered during a search trial cannot leave the part on a trial code.
The calibrated flag is cleared by reset, by the start of a search, and by a control write in standby or during the bias wait.

A wake with ``cal_fail`` set takes the same ring start and changeover at the kept code, and then returns to the failed state with ``cal_fail`` still high, so a standby does not start a search that the failure stopped.

A write to the band register loads the code and sets the calibrated flag.
In standby or during the bias wait the code waits for the wake, and while running it starts the same relock sequence at once.
A code stored elsewhere can be restored in this way and the search skipped.

State sequence
--------------

.. list-table::
   :header-rows: 1
   :widths: 14 8 8 8 8 54

   * - State
     - ring_en
     - div_rst
     - hold
     - cp_en
     - Next
   * - bias wait
     - 0
     - 1
     - 1
     - 0
     - after 156 cycles: standby when requested, relock when a band was written, else search
   * - search
     - 1
     - 0
     - 1
     - 0
     - six trials of 39 + 128 cycles (five at code 15), tap 7 and then tap 8 in each, then align
   * - align
     - 1
     - 1
     - 1
     - 0
     - release after 1 cycle (after a search) or 8 cycles (wake, band write)
   * - release
     - 1
     - 0
     - 1
     - 0
     - run on the next cycle, or failed when the kept count is outside the fine range or cal_fail is set
   * - run
     - 1
     - 0
     - 0
     - 1
     - locked after the settling timer and the lock count with vctrl between the end taps, at 20 us failed (after a search) or search (after a wake or band write)
   * - locked
     - 1
     - 0
     - 0
     - 1
     - search on a drift of two edges
   * - failed
     - 1
     - 0
     - 0
     - 1
     - search on a control write, relock on a band write
   * - standby
     - 0
     - 1
     - 1
     - 0
     - on wake, relock when calibrated, ring start and changeover back to failed when cal_fail is set, else search

Standby is taken from every state except the bias wait, and a control write starts a search from every running state.

Timing
------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Cycles
     - Time
   * - bias wait
     - 156
     - 2.0 us
   * - trial wait
     - 39
     - 0.5 us
   * - count window
     - 128
     - 1.64 us
   * - step from tap 7 to tap 8, after the start of the window
     - 61
     - 0.78 us
   * - ring start on wake
     - 8
     - 0.1 us
   * - reference of the difference, after the changeover
     - 8
     - 0.1 us
   * - settling timer, after the changeover
     - 78
     - 1.0 us
   * - lock count
     - 32
     - 0.41 us
   * - each end tap at the comparator during the lock attempt
     - 16
     - 0.2 us
   * - range answer sampled after the end tap changes
     - 14
     - 0.18 us
   * - lock time-out, after the changeover
     - 1563
     - 20 us
   * - preset tracking step
     - 64
     - 0.82 us

Implementation
--------------

``make flow`` and the sign-off's flow bench take rovphase_ctrl through the PDK's stock OpenROAD flow to the routed and extracted block, with the settings in flow/config.mk and the constraints in flow/rovphase_ctrl.sdc.
Timing is repaired and reported at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners in one session, with a 5% derate on cell and net delays, early and late.
The bench prints the worst setup and hold slack over both corners and every path group, and the detailed router's violation count from its last iteration. The flow's own LVS step is not run.

.. list-table::
   :header-rows: 1

   * - Constraint
     - Value
   * - clk_ctrl period
     - 12.8 ns
   * - fb_cnt period
     - 8.0 ns
   * - clock uncertainty
     - 0.2 ns setup, 0.05 ns hold
   * - input delay of every input but the clocks, against clk_ctrl
     - 4.0 ns largest, 0 ns smallest
   * - output delay of every output, against clk_ctrl
     - 4.0 ns largest, 0 ns smallest
   * - port driver and load
     - sg13g2_buf_4, 10 fF
   * - fb_cnt to clk_ctrl, and clk_ctrl to fb_cnt
     - at most 8.0 ns with clock latency ignored, no hold check
   * - rst_n, standby, cmp_out
     - no hold check

The two clocks are asynchronous, and every path between them is bounded to one fb_cnt period rather than cut, so that a Gray count still changes one bit at a time at the first synchroniser flop.
The Gray counters reach clk_ctrl only through rise_meta and fall_meta, and clk_ctrl reaches the counters only through the synchronised reset.
In the flow bench's run of the logic with the range check, the block is 240 by 240 um with a 200 by 200 um core at 53% utilisation and holds 155 flip-flops, no latches and 1,554 cells in all, with a worst setup slack of 2.18 ns, a worst hold slack of 0.11 ns and no route violation.
The flow makes its own routing tracks on the cells' grid (0.48 um by 0.42 um on Metal1 to Metal5), because with the platform's tracks the detailed route took 2.6 times the CPU.

Registers
---------

``reg_addr``, ``reg_wdata`` and ``reg_we`` are sampled on the rising edge of ``clk_ctrl``, so a write held for one cycle is always taken.
``reg_rdata`` is combinational from ``reg_addr`` and the registers, and a read has no side effect.
Unused addresses read zero.

.. list-table::
   :header-rows: 1
   :widths: 8 12 8 10 10 52

   * - Address
     - Name
     - Bits
     - Reset
     - Access
     - Function
   * - 0x0
     - control
     - 0
     - 0
     - W
     - Writing 1 starts a band search and clears cal_fail. In standby or during the bias wait it clears cal_fail and the calibrated flag, and the search starts at the wake or at the end of the wait.
   * - 0x1
     - status
     - 4:0
     - 0x00
     - R, bit 2 W1C
     - 0 locked, 1 cal_fail, 2 lost (sticky loss of lock), 3 calibrated, 4 searching
   * - 0x2
     - band
     - 3:0
     - 8
     - R/W
     - band code; a write sets the calibrated flag and clears cal_fail
   * - 0x3
     - preset
     - 3:0
     - 8
     - R/W
     - preset tap, driven to 7 and 8 in turn by the search and to 0 and 15 in turn during a lock attempt
   * - 0x4
     - fine_low
     - 7:0
     - 120
     - R/W
     - lowest count of the fine range
   * - 0x5
     - fine_high
     - 7:0
     - 137
     - R/W
     - highest count of the fine range
   * - 0x6
     - count
     - 7:0
     - 0
     - R
     - count of the kept code at the last search, 255 above that

``clk_ctrl`` is an output port of the PLL.
The setup and hold times of the register port and the output delay of ``reg_rdata`` are specified and constrained against that port, so a user can time the register port from the clock that samples it.

Testbench
---------

The logic bench (``benches/logic.py``) runs the module in Icarus under cocotb.
A phase-domain loop (``rovphase/behaviour.py``) turns the logic's outputs into ``fb_cnt`` edges and ``cmp_out``, with the ring from a tuning table, the preset ladder, and the pump and filter of the loop model (Icp 60 uA, R 8 kOhm, C1 71.8 pF, C2 1.5 pF) propagated exactly between reference edges.
vctrl is clamped to 0.3 to 0.9 V, where the ring tunes, so a railed loop's vctrl lies beyond both end taps.
``cmp_out`` compares vctrl with whichever tap the logic selects and follows 16 reference cycles (102 ns) late, to cover the swing of the tap between the end taps as well as the comparator's own delay.
Each case counts as passed when every one of its checks holds.
A separate Icarus test drives X on every input before and during reset, releases reset with defined inputs, and counts the output bits that are X or Z afterwards.

.. list-table::
   :header-rows: 1
   :widths: 48 20

   * - Case
     - Finding covered
   * - cold start with the tuning tables of tt, ss and ff
     - DR-8
   * - band 12% beyond code 15: one cal_fail, no further search, restart by a control write
     - DR-8
   * - code 7 at 2.407 GHz and code 8 at 2.520 GHz ends on code 8 and locks
     - R2-1
   * - 3% below code 15, and the right band at code 0, lock without cal_fail
     - DR-8
   * - loop railed 1.6% and 2.4% low never locked
     - DR-5
   * - loop railed 0.4% low and 0.4% high never locked through the 20 us time-out
     - lock test at 0.4% offset
   * - exact lock held for 10,000 cycles without loss of lock
     - DR-5
   * - loss of lock after a 15% frequency step: sticky bit, new search, relock
     - DR-5
   * - standby and wake: locked after the settling timer, no search, relock under 2 us and 123 cycles after the fall of standby
     - DR-10, R2-2
   * - wake on a band that no longer reaches 2.5 GHz: search after 20 us
     - R2-3
   * - standby during a search trial: the wake searches again
     - R2-3
   * - one-cycle writes with ``fb_cnt`` rising at each edge of ``clk_ctrl``, wake into lock from written codes
     - R2-5
   * - cal_fail, then standby and wake: no search, code and cal_fail kept, loop running, and a control write then searches
     - cal_fail through standby
   * - codes 7 and 8 at 1.98 and 1.02 counts from the target at vmid, tuning at 1.2 GHz/V: ends on code 8
     - search level
   * - lock voltage 0.75 V, 16 mV inside tap 15: locks with taps 0 and 15 at the comparator, tracks to tap 14 or 15, relocks 123 cycles after the fall of standby with the stored tap back
     - lock test at 0.4% offset
   * - standby during the lock attempt after a wake: stored tap held in standby, relock 123 cycles after the next wake
     - lock test at 0.4% offset
