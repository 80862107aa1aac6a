Control logic
=============

rovphase_ctrl is synthesisable SystemVerilog clocked by ``clk_ctrl`` (78.125 MHz, the reference divided by two).
It holds the start-up sequencer, the band search, lock and loss-of-lock detection, preset tracking, standby and relock, and the register block.
It is not built yet. The rules below are binding on it, and each has a case in its self-checking bench.

Start-up and band search
------------------------

After reset the sequencer enables the bias and waits 2 us, then enables the ring and dividers with the preset holding vctrl at vmid and the pump off.
The band search is a successive approximation over the 4-bit code, most significant bit first.
Each trial waits 0.5 us and then counts ``fb_cnt`` edges over 128 ``clk_ctrl`` cycles against a target of 128.

The approximation ends on the highest code whose count is not above the target, which can lie up to one band step low.
After the fourth trial the logic therefore counts both that code and the next code up, and keeps the one whose count is nearer 128.
``cal_fail`` is raised only when the kept code's count lies outside its fine range (a register whose default comes from the tuning bench), or when the loop then fails to lock within 20 us.
After ``cal_fail`` the search stops until a reset or a register write starts it again, and the loop is left at the nearest code.

Lock detection
--------------

``fb_cnt`` drives a free-running Gray counter that crosses into the ``clk_ctrl`` domain through two-flop synchronisers.
The logic keeps the running difference between ``clk_ctrl`` cycles and ``fb_cnt`` edges.
Lock is declared once the difference has stayed within one edge for 32 cycles, and a calibrated flag is set with it.
Loss of lock is a drift of two edges from the locked value. It sets a sticky status bit and restarts the search.
While locked the preset code moves one tap every 64 cycles toward the comparator's answer.

Standby and wake
----------------

In standby the ring, the buffers and the dividers are off, and the bias, the preset ladder and the logic stay on.
The band code and the preset code stay in registers.
On wake the divider is held in reset until a reference edge, and the preset and the pump change over on the next reference edge.
The lock count starts only after a settling timer of 1 us from that changeover, because the count is otherwise met at once and ``locked`` would rise on a loop that has not settled.
A wake with the calibrated flag clear, or a wake that does not lock within 20 us, starts the band search, so a standby entered during a search trial cannot leave the part on a trial code.
The calibrated flag is cleared by reset and by the start of a search.

Register port
-------------

``clk_ctrl`` is an output port, and ``reg_addr``, ``reg_wdata`` and ``reg_we`` are sampled on its rising edge.
Their setup and hold times and the output delay of ``reg_rdata`` are specified and constrained against that port, so a user can time the register port from the clock that samples it.
