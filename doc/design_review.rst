Design review
=============

The plan was reviewed before design work by readers who had no part in it and were given only the requirement and the plan.
The findings DR-1 to DR-11 were checked against the kit's model files and the loop equation before the plan was changed, and no limit was eased.
A second reading of the plan, with nothing simulated, added the cases R2-1 to R2-5. Each was worked through against the plan as written and holds for it. The transistor run of R2-4 (the drift bench) shows the high side still short, as listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covering test or run
   * - DR-1
     - blocker
     - The band DAC scaled the total tail current. With fixed rppd loads the frequency follows the ratio of interpolating to main current (to first order wRC = 1 + sqrt(2) Ii/Im), so every code gave the same frequency at vmid, and the low codes had too little swing to oscillate at 125 C.
     - The total tail current is held constant (PTAT). The DAC moves unit currents from the main mirror to the interpolating mirror.
     - tuning bench: frequency at vmid for every code, rising with the code (fmid_cNN_ghz); rows range_low, range_high, band_overlap
   * - DR-2
     - blocker
     - A coverage of 1.95 to 3.2 GHz at tt could not hold 2.3 to 2.7 GHz at the extremes once rppd (wcs, bcs, 170 ppm/K) and the HBT corners were applied.
     - Coverage at tt widened to about 1.75 to 3.5 GHz, and the fine range of every band spans at least 1.5 steps at every corner.
     - tuning bench rows at ss and ff; slow-cold and fast-hot crossing runs (Crossing corners, with the two failing cases listed in signoff/pending)
   * - DR-3
     - blocker
     - The vctrl pair steered the whole DAC current. The main share could fall below the 32% that oscillation needs, and near vmid the gain gave 31 to 36 degrees of phase margin.
     - The pair steers a fixed fine slice of about 8% of the stage current. The main share stays at 40% or more at the top code.
     - tuning bench: oscillation at vctrl 0.4 and 0.8 V in every band (kvco_cNN_mhzv); loop bench phase_margin_deg
   * - DR-4
     - major
     - Ring tails and follower sinks had nothing under their emitters, so Vce reached 1.70 to 1.73 V at ff, above the kit's 1.6 V.
     - An rppd emitter resistor dropping 0.2 to 0.25 V under each tail and follower sink.
     - ring and tuning benches print vce_max_v at every corner (operation only; power-down is not covered yet)
   * - DR-5
     - major
     - A lock detector that compared frequency over 32-cycle windows declared lock on a loop railed 1.6 to 2.4% low and never saw loss of lock.
     - Slip detection on a Gray count of fb_cnt, lock after 32 cycles within one edge, loss of lock at two edges of drift.
     - logic bench cases: loop railed 1.6% and 2.4% low, exact lock held for 10,000 cycles, loss of lock after a frequency step
   * - DR-6
     - major
     - Emitter followers from VCC drove sg13_lv gates directly in cml2cmos, so with the follower bias off the gates rose to 1.9 to 2.4 V.
     - cap_cmim coupling into a self-biased amplifier in the 1.2 V domain.
     - cml2cmos_off bench: largest LV gate voltage with bias and enables off at vcc 2.625 V, at -40 and 125 C
   * - DR-7
     - major
     - tspc_div8 reset its first stage only, so the first fb edge after release came 2 to 8 input cycles late and settling took up to 1.7 us.
     - A static reset on every stage, released together and retimed to the 1.25 GHz input.
     - tspc_start bench: first fb edge exactly 8 input cycles after release from every start state
   * - DR-8
     - major
     - The band search never counted code 0, raised cal_fail one edge off at code 15, and repeated forever when the band lay beyond code 15.
     - A fifth window counts the final code, cal_fail outside the code's fine range or after 20 us without lock, and the search then waits for reset or a register write.
     - logic bench cases: cold start at tt, ss and ff, band 12% beyond code 15, 3% below code 15, right band at code 0
   * - DR-9
     - major
     - With the filter passives and Icp at their corners the phase margin fell to 48 degrees.
     - Zero and pole spaced wider for the measured oscillator gain, and the model reports the worst of the highest-gain and lowest-gain bands of each corner.
     - loop bench phase_margin_deg and bandwidth_mhz at every corner
   * - DR-10
     - major
     - Relock ignored the preset error and the lock count, so `locked` returned 1.76 to 2.17 us after wake.
     - The preset tracks vctrl through the comparator while locked, and the lock count restarts at the changeover edge.
     - loop bench relock_us (model) at every corner, with lock points at both ends of the band window; logic bench standby and wake case
   * - DR-11
     - minor
     - At ss the pump could not hold its current near the top of a 0.3 to 0.9 V range, which gave a static phase offset of about 80 ps.
     - vctrl working range 0.4 to 0.8 V at every corner, where UP and DN match within 2%.
     - pump bench: match_max_pct over vctrl 0.4 to 0.8 V at every corner
   * - R2-1
     - major
     - The successive approximation ends on the highest code not above 2.5 GHz, up to one step low. A part with code 8 at 2.520 GHz and code 7 at 2.407 GHz ends on code 7, 93 MHz low, beyond the guaranteed reach of 85 MHz, and raises cal_fail although code 8 would lock.
     - After the fourth trial the logic counts the resulting code and the next code up and keeps the one whose count is nearer 128, and the cal_fail test applies to that code.
     - logic bench case with code 7 at 2.407 GHz and code 8 at 2.520 GHz
   * - R2-2
     - major
     - On wake the lock count restarts at the changeover, is met at once because the loop starts within 0.8 ns, and `locked` rises 0.41 us later with about 15% of the initial error left at the low-gain corner, so the relock row could pass on an unsettled loop.
     - The lock count starts after a settling timer of about 1 us from the changeover, and relock_us ends at the later of `locked` and the phase error staying within 20 ps.
     - loop bench relock_us (model); logic bench standby and wake case
   * - R2-3
     - major
     - Standby during a band-search trial keeps the trial code. On wake the ring starts more than 10% off, lock is never declared, loss of lock cannot fire without a locked value, and the part stays wrong with neither `locked` nor `cal_fail`.
     - A calibrated flag is set at lock and cleared by reset or a new search. A wake without the flag, or a wake that does not lock within a time-out, starts the band search.
     - logic bench cases: standby during a search trial, wake on a band that no longer reaches 2.5 GHz
   * - R2-4
     - major
     - The band is chosen once, at the start-up temperature. A warm-up from -40 to 125 C moves rppd alone by about 2.8%, which can exceed what the fine range leaves after half a step, so vctrl leaves 0.4 to 0.8 V and the loop can lose lock.
     - The fine range on each side must cover half a step plus the measured -40 to 125 C drift at a fixed code, or ring_tune compensates the drift.
     - drift bench (the band chosen at 27 C, run at -40 and 125 C): drift_reach_low is met, drift_reach_high is not and is listed in signoff/pending
   * - R2-5
     - minor
     - The register port is sampled on clk_ctrl, which is not a port, so a user clocked by ref_in cannot meet its setup and hold, and a one-cycle write is missed in one of the two divider phases.
     - clk_ctrl becomes an output port, and the register port's setup, hold and output delays are specified and constrained against it.
     - logic bench case with one-cycle writes in both phases of fb_cnt; the register port's delays against clk_ctrl in the flow's constraints (flow bench)

The reviewers also worked through and found sound the phase mapping of the buffers, the power budget of 66 mW, the jitter budget of 2.7 ps, a reference spur near -65 dBc, the filter area and the length of the lock run.

Review of the first-cut cells
-----------------------------

A reading of the first-cut cells, with each finding measured on the cells as they then stood, gave the items CR-1 to CR-9.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covering test or run
   * - CR-1
     - blocker
     - 18 of 20 ring samples and every tuning run at ss found no operating point, and failed runs printed garbage (spacing_error_ps 2.8e11) instead of stopping. ngspice starts every VBIC junction from the saturation current at TNOM, so at 125 C the first Newton iterate sends a self-heating node to NaN.
     - The ring, tuning, drift and loop benches are command benches. Each solves the bias cell alone along a temperature continuation from 27 C and starts its decks from the bias core's ``.ic`` lines. Search windows are sized from the period found so far, and a bench exits with an error when an operating point, a transient or a measure fails.
     - ring, tuning, drift, loop and lock benches at tt, ss and ff in CI
   * - CR-2
     - major
     - The pump's five-transistor dump follower sat 88 to 295 mV off vctrl with one branch on (ss), a static phase offset of 3 to 37 ps. A settling run at tt stopped at -33 ps.
     - A two-stage Miller-compensated dump amplifier holds vdump within 0.7 mV of vctrl idle at tt (1.7 mV at ss). The UP and DN switches are halved, which flattens the offset over vctrl, and the detector's rst comes from an inv_2 so that both pulses end together. The offset is 5.7 ps at tt, 13.1 ps at ss and 2.8 ps at ff, still over 10 ps at ss.
     - pump bench offset_max_ps at every corner (project row pump_offset, at most 10 ps); lock bench settling run
   * - CR-3
     - major
     - The detector had no reset input and no reset delay. Its overlap was 480 ps at ss against the plan's 150 ps, and in standby a stale UP of up to one reference period would kick the loop at changeover.
     - A kit inverter chain delays the flip-flops' reset, and nand2 and nor2 gates end UP and DN before the slower flip-flop reset. The middle stage of the chain is a nor2 that also takes the divider reset (div_rst), so both flip-flops are held clear while the divider is held, and both are released by the same register of the control logic. Overlap is 148 ps at tt, 206 ps at ss and 107 ps at ff. An a21oi in place of the nand2 was tried first and moved the overlap to 229 ps and the static offset to 16.1 ps at ss, because its extra stack node loads rstb.
     - pump bench overlap_ps, deadzone_error_pct and reset_charge_fc at every corner (project row pump_reset_charge: 0.29, 0.68 and 0.03 fC at tt, ss and ff, against 393 to 464 fC of stale UP from the detector without the input)
   * - CR-4
     - major
     - With ring_en low at ff, -40 C and vcc 2.625 V, 21 of 157 npn13G2 devices exceed 1.6 V of Vce in standby, and the ring-level off switches pull 1.1 mA from vbn.
     - The ring level and div2_cml run from supplies switched by sg13_hv_pmos headers (4 to 7 mV of drop in operation), which are opened and pulled to vss in standby, and a series sg13_hv_pmos opens vbn to the ring and divider cells. cml2cmos is enabled only once the divider's header is on, and its input clamp is wider. In standby the largest Vce is 0.31 V at any corner and the off switches draw under 5 nA from vbn (1.2 mA before). The ring's spacing, duty, range, overlap and Vce figures at tt and ss moved by under 0.1%.
     - standby bench vce_max_v and lv_gate_over_vdd_mv at -40 and 125 C and vcc 2.625 V at every corner (project rows standby_vce and standby_lv_gate); ring and tuning benches
   * - CR-5
     - major
     - vmid is vdd/2 through about 15 kOhm and 1.4 pF, so vdd ripple reaches the ring at an estimated 250 MHz/V, and at vdd 1.14 V the ladder's tap 0 falls to 0.38 V.
     - The ladder no longer hangs from vdd. A PTAT copy of the comparator reference current, cascoded against vdd, flows through the ladder into an npn13G2 diode, so the taps run from 0.428 to 0.766 V by design and from 0.423 to 0.778 V over the corners, both supplies and -40 to 125 C. vmid comes through 491 kOhm of rppd and 7.5 pF of cap_cmim (a 43 kHz pole), bypassed by a transmission gate while hold is high so that it settles at start-up. vmid moves 3.3 to 12.8 mV per volt of vdd, 3 to 8 MHz/V at the ring. The ring's own vdd pushing is still 32 to 145 MHz/V, which comes from ring_tune's band switches, whose gates take the band bits at vdd; that is listed in signoff/pending.
     - preset bench tap_low_v and tap_high_v at every corner (project rows preset_tap_low and preset_tap_high) and its vmid supply figures; tuning bench vdd_pushing_mhzv (project row vdd_pushing, unmet)
   * - CR-6
     - major
     - The bias did not always start. On a 2 ns supply ramp vbn reached 1 V only after about 1 us, and the whole core was still dead 100 ns after power-up, where the lock script assumed 70 ns.
     - A weakly pulled-up kick node pulls the core's gate line low until the core's own current switches the kick off, so every reference current is within 10% of its final value 73 to 87 ns after a 2 ns or 20 us ramp or a late enable. The lock bench's transistor runs start from the core's operating point with the bias core's ``.ic`` lines and a kick into the ring, and the detector's reset is held through that operating point.
     - powerup bench start_max_ns at every corner (project row bias_start); lock bench at every corner
   * - CR-7
     - major
     - In a hand settling run at tt the loop settled about twice as fast as the model (52%).
     - Not reproduced from a running start. The disagreeing run powered up from zero and waited 250 ns while the bias of the time needed about 1 us to start. That run was not repeated, so its cause is not isolated beyond this. Started from the operating point, with Icp and Kvco measured at the corner in the same bench, the settling run agrees with the model within 4.0% of the step at tt, 2.3% at ss and 3.5% at ff.
     - lock bench model_error_pct at every corner
   * - CR-8
     - minor
     - filter_preset's comments gave 45 pF and 2 V/us for a 71.8 pF filter, the pfd comment gave 350 ps of overlap, and ref_rx's flip-flops carried no reason.
     - The comments give 71.8 pF and 1.4 V/us, the measured overlap, and the reason for each flip-flop.
     - reading of the cells
   * - CR-9
     - major
     - In a clean clone with an empty HOME, ``make test`` stopped at ``No module named pytest``, because only the CI script made the Python environment.
     - The Makefile builds build/venv from a pinned requirements file for every target that runs Python, and the CI script calls the same targets.
     - CI on a clean clone with an empty HOME

Review of the drawn core and the corners
----------------------------------------

A third reading covered the design with the drawn ring core in the loop: the cells' netlists against the kit's model cards, the control logic, the run folders of a clean-clone sign-off run, and 30 further mismatch seeds of the ring bench at ss. It gave the items RV-1 to RV-11. Items marked open are listed in signoff/pending and are repaired by later design steps.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covering test or run
   * - RV-1
     - blocker
     - Phase spacing 6.49 ps at ss over the 20 sign-off samples (4.67 ps over 30 further seeds) and 4.24 ps at tt, against 4 ps. The kit draws one area factor for each npn13G2 instance (sigma 10%, whatever Nx or emitter length), so only the number of separate instances averages it, and 3 a side in the ring and 4 a side in the buffers are too few. The linear budget perturbs Vbe only and misses the area-scaled capacitances and base-collector charge.
     - Done. The budget perturbs instance area as the kit does (4.57 ps at ss on the earlier drawing, against 5.97 and 4.98 ps from two sets of 60 samples; 2.56 ps on the re-scaled core against 2.86 ps from 60 samples). The ring stage is scaled by four at equal current density (12 devices a side, tails of 16 emitters, 260 Ohm loads), the phase buffer pairs have 16 devices a side, the swing is unchanged and the core is redrawn: 2.25, 3.18 and 1.73 ps at tt, ss and ff and a duty of 49.30 to 50.90% at its widest (CI of 5758baa).
     - ring bench, 20 samples at every corner (rows phase_spacing, duty_low, duty_high); ``make budget`` against 60 samples at ss
   * - RV-2
     - major
     - vdd pushing of 101, 204 and 27 MHz/V at tt, ss and ff against 8 MHz/V. Each band unit of ring_tune has its switch in the source with the gate at vdd, while the reference diode has none, so the band current follows vdd.
     - Done. The band units are always on with their sources at vss, and each bit is steered at its drain by a pair of sg13_hv_nmos whose gates a level shifter drives between vss and vcc. The preset's start-up current, which moved vmid 8.6 mV/V at ss, is switched off once the reference runs. vdd pushing 4.4, 6.3 and 4.8 MHz/V at tt, ss and ff; vcc pushing, which has no row, rose to about 29, 33 and 27 MHz/V (13, 13 and 22 before), and its cause was not isolated (extracted core, tuning bench).
     - tuning bench vdd_pushing_mhzv at every corner (locked row vdd_pushing)
   * - RV-3
     - major
     - At a fixed code the ring slows by 6.8 to 8.1% from -40 to 125 C, so a band chosen at 27 C falls up to 4.1% short at the other end, and a part that warms after calibration rails, slips and searches again.
     - Done. A degenerated sg13_hv_pmos pair in ring_tune compares an npn13G2 Vbe with a PTAT voltage and steers up to 6.25 uA PTAT from the main to the interpolating side as the temperature rises. A fixed code moves at most 1.29, 1.46 and 1.59% from 27 C to -40 or 125 C at vctrl 0.4, 0.6 and 0.8 V, and the band kept at one end reaches 2.5 GHz at the other with 4.9, 2.3 and 5.2% to spare at tt, ss and ff (drift bench, extracted core, vmid from filter_preset).
     - drift bench, rows drift_fixed_code, drift_reach_cross, drift_reach_low and drift_reach_high
   * - RV-4
     - minor
     - The lock test passes a loop railed about 0.5% off frequency (at most one count of slip in the window), so ``locked`` can rise for about 3 us off frequency.
     - Done. During the lock count the preset's comparator checks vctrl against the end taps, and a railed loop, whose vctrl lies beyond them, is never declared locked. A count long enough to see a 0.4% offset would have put locked 3.85 us after standby, against the 2 us relock row, so the count itself is unchanged and relock stays at 123 cycles.
     - logic bench cases at 0.4% low and high (railed), and a lock voltage 16 mV inside tap 15
   * - RV-5
     - minor
     - After ``cal_fail`` a standby and wake starts a new search, while the control logic's manual says that the search waits for a reset or a register write.
     - Done. A wake with cal_fail set relocks at the kept code without a search, as the manual says, and a control write or reset starts a search.
     - logic bench case: cal_fail, standby and wake, then a control write
   * - RV-6
     - minor
     - The search holds vctrl at preset tap 8, about 11 mV above vmid, which biases every window's count by about half a count.
     - Done. The preset holds tap 7 for the trial wait and the first half of each window and tap 8 for the second half, so each count is taken at vmid on average.
     - logic bench case with the target one count nearer the upper of two codes
   * - RV-7
     - major
     - When a switched supply turns on, the divider's npn13G2 reach 1.73 to 1.97 V of Vce and a cml2cmos gate rises 21 mV over vdd at ff and -40 C, and no row bounds it.
     - Done. Each header gate ramps through a resistor into gate-to-supply capacitors, the divider's header follows the ring's outputs, and ready comes from a replica of the divider's header. Largest Vce 1.30 to 1.51 V and largest sg13_lv gate 0.6 to 1.2 mV over vdd during the wake (supply_wake testbench, -40 and 125 C at vcc 2.625 V, every corner).
     - supply_wake testbench, rows wake_vce and wake_lv_gate
   * - RV-8
     - major
     - The clean-clone sign-off run took 210 CPU-minutes on 8 cores, before the flow, the faults and the noise benches, while a 2-core CI machine has 120 minutes.
     - The settling run is simulated once (a netlist ``.meas`` had made ngspice run it twice), the whole-core decks use KLU, the ring runs of a bench share one ngspice process, and the deck benches run shorter windows where every figure held, with every row, corner, mismatch sample, temperature and supply kept. With the flow and two more planted faults the clean-clone run took 69.9 CPU minutes and 13.2 minutes, and 106.9 and 19.7 in a slower run of the same content. With the jitter estimate, the spur and the loop filter bench added, the clean-clone run of e756e2c took 195.8 CPU minutes and 29.2 minutes on a slower day of the machine (its lock bench took 54.2 CPU minutes against 21.6). With the ring scaled by four, the temperature drift rows, the wake testbench and the whole-core decks folding ring_core alone from the start, the clean-clone run of d804820 took 111.0 CPU minutes and 16.2 minutes.
     - ``/usr/bin/time -v .ci/run`` on a clean clone with an empty HOME (README, Results)
   * - RV-9
     - minor
     - cml2cmos_lv_gate read 1.2600004 V against 1.26 V at ff, because the gates tied to vdd sit at the corner's own vdd.
     - The row bounds the settled rise over vdd at 0 mV, as standby_lv_gate does.
     - cml2cmos_off bench lv_gate_over_vdd_mv at -40 and 125 C and vcc 2.625 V at every corner (row cml2cmos_lv_gate)
   * - RV-10
     - minor
     - The sign-off's tables label the ring rows "schematic", while the ring decks hold the extraction of the drawn core (a run folder's cells.spice begins with "ring_core, extracted by Magic").
     - A 'tool:' row in signoff/pending. The README keeps its own labels, which name the extracted core.
     - reading a run folder of each bench that holds the ring
   * - RV-11
     - major
     - In a clean clone with an empty HOME, ``make lock`` stopped at the missing layout of ring_core and then failed in its plot step with a Python traceback.
     - Every target that simulates a configuration with the drawn core builds its layout first, and the plot step reports a run that left no record in one line.
     - ``make lock`` and ``make test`` in a clean clone with an empty HOME

Review of the quiet tail reference
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covering test or run
   * - TR-1
     - blocker
     - The filter bypasses did not conduct while unlocked, so the search counted a ring still settling and a cold start at ss failed.
     - Done. Transmission gates with dummies.
     - band_step bench; loop bench search_locks; logic bench cold starts

