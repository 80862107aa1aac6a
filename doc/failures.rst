Design failures
===============

Each entry gives what failed, its cause and its fix.

Ring
----

Phase buffer over the Vce limit
   With emitter followers in front of the phase buffer's pair, the pair's collector-emitter voltage reached 1.74 V at tt and about 2 V at ff, and an npn13G2 tail under it would saturate at ff.
   The followers were removed and the pair is driven from the ring node, which brought the largest Vce to 1.40 V.

Band 7 above band 8
   Band 7 ran at 2.31 GHz and band 8 at 2.22 GHz, because the switches of bit 3 were too narrow and took gate drive from their current sources.
   The switch width now scales with the bit weight, and matching switches sit under the fixed sources.

Vce of 1.68 V at the low codes
   Each tail had its own emitter resistor, and the interpolating tail's resistor dropped almost nothing at a small current.
   Both tails of a stage now share one emitter resistor, with a matching shared resistor under the references, so the drop stays 0.22 V at any split.

Operating point of the tuning bench
   With an initial condition on a ring node, and with the first export of the bias cell, the operating point did not converge.
   The bench now starts the ring with a 100 ps current kick into one node, and the bias cell converges since its start-up was reworked.

Vectors lost in .control loops
   Vectors made after a transient disappear at the next run, and the names ``c`` and ``step`` clash with ngspice's own.
   Every loop variable is declared before the first run.

Search window too short under mismatch
   Under mismatch the fourth rising edge of a search run came at 3.42 ns, after the 3.4 ns window, so the ring bench threw out a valid band code.
   The search and secant runs now last 3.8 ns.

Temperature lost at reset
   In the drift bench a temperature set before ``reset`` was overwritten by the corner's ``.temp`` line.
   The temperature is set after every reset.

Spacing and duty under mismatch
   With three mismatch samples at tt the spacing error reached 13 ps and the duty 45.8 to 54.6%, against 0.02 ps and 50.00% without mismatch.
   Runs with mismatch on one device group at a time showed the ring's pair transistors (4.1 ps rms) and the phase buffers' pairs (2.7 ps) ahead of the tail split (1.2 ps). The kit gives every npn13G2 the same 10% area spread whatever its Nx, so only separate devices in parallel average the offset, and the ring swung only 127 mV with a slope of 2 mV/ps.
   The ring loads went from 300 to 600 Ohm with a smaller load capacitor (swing 225 mV, slope 4 mV/ps), each pair side of the ring is three Nx=1 devices and each side of the phase buffers four, and each tail has its own emitter resistor on a shared one. Over 17 samples at tt the spacing error is now 4.10 ps (mean plus 3 sigma, row 4 ps) and the duty 48.84 to 51.32%.

Ring slowed by its extracted wiring
   Drawn and extracted, each ring output carried about 42 fF of wiring against the 6 fF estimate of the schematic, and the ring ran at 0.85 to 0.91 of its schematic frequency over the corners (tuning bench), so 2.5 GHz moved up one band at every corner and sat in band 14 of 15 at ss.
   The load capacitors were cut, first from 6.2 to 5.6 um square, and with the larger loads below to 3.4 um, which puts 2.5 GHz back in band 9 at tt, 12 at ss and 6 at ff.

Spacing and duty under mismatch on the extracted core
   On the extracted core at ss the 20 ring samples gave a spacing error of 5.8 ps and a duty of 47.6 to 52.3%, so the duty rows, met on the schematic by 0.01%, were missed.
   A linear mismatch budget (make budget: one run per device group with a known error, combined with the kit's mismatch spreads) gave 5.17 ps and 1.90% at ss, against 5.2 ps and about 2% from the samples, with the ring's pairs (3.5 ps) and the phase buffers' pairs (3.4 ps) far ahead of the loads (0.9 ps) and the tails (0.7 ps). Sample runs of a fourth device a side in the ring's pairs, of loads with four times the area and of 25% more swing stayed within the 20-sample spread of about 1 ps. Twelve devices a side in the phase buffers loaded the ring so much that tt needed band 11 even with 3.6 um capacitors, which leaves no range at ss. Eight a side cut the buffers' share to 2.8 ps but raised the ring pairs' share to 4.2 ps (budget 5.35 ps), so neither was kept.
   The offsets act through the slope of the ring signal, so the ring now swings more: 1040 Ohm loads of the same area (3 by 11.76 um) with 3.4 um capacitors, for which the budget gave 3.97 ps and 1.42% on an edited extraction of the earlier drawing. The larger load drop sets the output common mode that the 250 Ohm resistor from vcc used to set, within 30 mV, so that resistor was removed.
   On the redrawn core, 60 samples at ss gave 5.97 ps and a duty of 48.22 to 51.88%, and the ring bench's 20 samples 6.49 ps and 47.95 to 51.96% (signoff sim, extracted layout). The duty now holds over 60 samples, but the spacing error does not follow the budget and shows no gain over the earlier drawing's 5.2 ps in 20 samples: the budget misses a share of it that was not found. The spacing row stays open (signoff/pending).
   The fourth attempt re-scaled the stage by four at equal current density, because the kit's area spread averages only over separate instances: 12 single-emitter devices a side in each pair, tails of 16 emitters, 260 Ohm loads of four times the area, the load capacitor re-sized on the new extraction (10.6 um), and 16 devices a side in the phase buffers at their 1 mA. ring_tune's references grew with the tails (four times the current, the same density), so the tails' base current stays the same share of the reference. The swing stays that of the 1040 Ohm stage. Over the ring bench's 20 samples on the redrawn core the spacing error is 2.25, 3.18 and 1.73 ps at tt, ss and ff, and the duty 49.30 to 50.90% at its widest (ss), so the rows are met (the same figures in the ring bench's ``signoff sim`` at the three corners before the commit and in the CI run of 5758baa). The schematic of the same stage gave 2.10 ps at ss before it was drawn.
   The budget now perturbs each npn13G2's area as the kit does (a run-time copy of the kit's device with qarea an instance parameter at 1 plus 1%), with the divider buffers' pairs as a group of their own. On the earlier drawing at ss it gave 4.57 ps and 1.57% (ring pairs 2.99 ps, buffer pairs 2.87, tails 1.12, loads 1.02), against 3.90 ps from the Vbe-only version on the same deck. Against 60 samples it is 0.77 of seeds 1 to 60 (5.97 ps) and 0.92 of seeds 20001 to 20060 (4.98 ps), so it meets the 15% only on the second set. Fed with the first set's own drawn areas and values, the budget's sensitivities predict each sample's spacings to 0.28 ps rms and give 5.44 ps, and shuffling those draws among the samples gives 4.61 ps (90% of shuffles between 4.14 and 5.04 ps), so the first set is an unlucky draw rather than a missed device. The samples also sit about 8% above the linear prediction on average, from interactions between offsets that a one-at-a-time budget cannot see (make budget with SAMPLES set, and sample runs at ss, on the revision before the re-scaling). On the re-scaled core the budget gives 2.56 ps and a duty of 49.22 to 50.78% at ss (ring pairs 1.68 ps, buffer pairs 1.66, loads 0.53, buffer loads and tails 0.42, core tails 0.29), against 2.86 ps and 49.13 to 50.85% from 60 samples at ss (seeds 1 to 60), so it reads 11% low and meets the 15%. The ring pairs' smallest Vce at ss is 0.436 V, with 0.293 V of forward base-collector bias at most, no more than the 0.301 V of the earlier stage (make budget and a 60-sample ``signoff sim`` of the ring bench at ss, on the working tree of 5758baa).

Ring bench CPU time at four times the devices
   Under mismatch each ring sample holds every instance, about 620 npn13G2 on the extracted core, and a sample at ss took 100 to 120 CPU seconds, most of it in operating points: ngspice clears a matrix row over every node for each ``.ic`` line at every iteration of the operating point, so the fine run's 1234 lines of ring state cost 35 s before its 7 s of transient.
   The fine run's state now leaves out the npn13G2 substrate nodes, which settle within 10 ps (825 lines), the extracted dummies with every terminal on vss are left out of every run, and the band search starts from the corner's nominal band. A sample takes 43, 70 and 53 CPU seconds at tt, ss and ff. Runs without mismatch fold each set of parallel instances of ring_core and phase_buffer into one instance with m, which gave the same waveforms within 13 uV as the separate instances (the ring bench's fine run at tt) and the same output noise to six digits (twelve npn13G2 in one test deck at tt), and cut those runs by about four.

Folded devices and the whole core's start
   With every parallel npn13G2 folded, the bias cell's eight-emitter core device started ngspice's junction guess at another voltage, and the lock bench's whole-core run at ff stopped at its first time point ("trouble with xcore.xbias.xq2"). With ring_core and phase_buffer alone folded, ff ran, but the probe run at tt and the check run at ss failed the same way, and the check run at tt lost its time step at its last time point (74.80 ns) on the same device. The probe run at tt ran with ring_core alone folded and with nothing folded, and the check run at ss with ring_core alone folded, so these failures follow ngspice's starting guesses and step choices rather than the circuit.
   Only ring_core and phase_buffer are folded, and a run whose operating point fails or whose time step collapses on a folded netlist is run again with ring_core folded alone and then with no folding. The bench's log names every such run, and its CPU time counts every attempt.

Starved tail over the Vce limit at ff
   With its own emitter resistor only, the interpolating tail of code 0 at vctrl 0.4 V reached 1.74 V at ff, because its resistor dropped nothing at near-zero current.
   A shared 300 Ohm resistor under both tails and a 250 Ohm resistor between vcc and each stage's loads bring the worst tail to 1.465 V.

Stale operating-point hints
   After the bias start-up was reworked, the benches' ``.nodeset`` still held the start-up node at 0 V, and 15 of 20 ring samples found no operating point. In some samples the band search then ended off target without a message.
   The hints follow the new bias cell. Three of 20 samples still fail inside the bias cell (a NaN in the self-heating of its core device), which is listed until the cell converges from any start.

Ring frequency that follows vdd through the band switches
   With vmid held by an ideal source, the ring at band 9 moved 85 MHz/V with vdd at tt, and the vdd pushing of the tuning bench was 97, 195 and 29 MHz/V at tt, ss and ff. The band DAC's switch gates took the band bits at vdd and each switch sat in series with its unit source, so every unit current followed the switch drop. The switches also cut the DAC's current about 11% below its design value at tt and ss.
   The units are now always on with their sources at vss, as the reference diode's, and each bit is steered at its drain by a pair of sg13_hv_nmos whose gates a level shifter drives from vss to vcc. The DAC needs one set of units a bit instead of two, and its reference current was cut from 25 to 22.5 uA to keep the tails at their earlier current. The vdd pushing fell to 5.7, 9.1 and 6.8 MHz/V (tuning bench at tt, ss and ff, with the earlier preset), of which vmid gave most.

vmid that follows vdd through the preset's start-up resistor
   After the DAC change, vmid moved 8.6 mV per volt of vdd at ss and gave 9.1 MHz/V of the 8 MHz/V allowed. The start-up resistor of filter_preset fed about 2 uA from vdd into the reference diode's gate node, which moved the cascode gate of the comparator reference and the ladder current with it. A current sink in place of the cascode bias resistor starved the cascode at vdd 1.14 V and doubled the figure (16.9 MHz/V), and wider cascodes moved vmid the other way.
   A tenfold start-up resistor (2 MOhm of rhigh) brought the ss figure to 6.6 MHz/V, but then the comparator reference current took 204 ns to settle at ss after a 2 ns supply ramp, over the 200 ns of bias_start. The start-up current now passes through an sg13_lv_pmos that an eighth copy of the reference mirror, into a 1 MOhm rhigh, turns off once the reference runs, so nothing from vdd reaches the reference diode in operation. With a weak sg13_lv_nmos in place of that resistor the whole core's operating point failed at tt in every gmin and source stepping, and the resistor made it converge again. vdd pushing 6.3 MHz/V at ss (tuning bench), bias_start 143 ns at ss (powerup bench).

Ring that slows when hot
   At a fixed band and vctrl the ring slowed by 6.8 to 8.1% from -40 to 125 C, and the band chosen at 27 C fell up to 4.1% short of 2.5 GHz at one end. The tails' PTAT current keeps the swing PTAT, and the rppd loads and the transit time add to the drift.
   A degenerated sg13_hv_pmos pair in ring_tune compares the Vbe of an npn13G2 with a PTAT voltage on rppd and steers up to 6.25 uA PTAT from the main to the interpolating side of the DAC as the temperature rises. A pair balanced near 27 C, with a linear transfer over the range, left both ends 1.1 to 2.4% low, because a microamp moves the ring about twice as far at -40 C as at 125 C. Balanced near 125 C with 30 kOhm of degeneration, so that it steers mostly above 27 C, the pair holds a fixed code within 1.29, 1.46 and 1.6% at tt, ss and ff (drift bench). The rest is the fine range, which narrows by about a fifth from -40 to 125 C, so vctrl 0.4 V runs faster and 0.8 V slower when hot.

Operating point of a ring deck at ff and 27 C
   In the drift bench every ring run at ff and 27 C lost its operating point with KLU on every folding of the netlist, while the same deck converged with ngspice's own sparse solver or at 26 C.
   A session run that fails is run again alone first on the sparse solver and then on KLU, and the bench records each.

Operating point of the ring with its supply switch
   With the ring level behind its supply header, 2 to 4 of 20 ring samples at tt found no operating point, because Newton started the switched supply and bias line at 0 V.
   The level gives both lines a .nodeset at their operating values, which is a starting guess only and holds nothing in standby. The root cause was not found.

Ring runs that cost a full start each
   Every ring run of the tuning, loop and ring benches was its own ngspice process with its own operating point and kick, and about 40% of a run went to that operating point. A single transient that steps the band bits between measurement windows did not pay off, because after a band step the ring took more than ten periods to settle (8 to 9 at tt was still 0.1% off after nine), and a vctrl step through the bench's source impedance takes about 11 ns. A run started from a running ring's state pushed its operating point into gmin stepping at about 20 ms an iteration.
   The runs of one bench now share one ngspice process that parses the deck once, and each run still starts from its own operating point and kick. The operating point skips the first plain Newton attempt (noopiter), which always failed on these decks, and the fine run leaves the inner nodes of the core's dummy devices to the operating point, which cut it from about 250 to 63 iterations with the same waveform.

Command history in HOME
   ngspice reading commands from a pipe writes its command history to HOME, which may be read-only or shared in CI.
   Each ring session points HOME at its own run folder.

Bias and preset
---------------

Weak high-voltage PMOS mirror
   An sg13_hv_pmos mirror of 2 um by 4 um needed about 1.7 V of source-gate voltage, which saturated the eight-emitter core device and left the currents low.
   The mirror units are now 20 um by 2 um, with about 0.9 V of source-gate voltage.

No start-up at ff and -40 C
   The start-up kick was switched off by the core's base node already at 0.6 V, and the kick was too weak when cold.
   The kick now pulls the mirror gate to vss, and its sense tracks a copy of the core current.

Vce over 1.6 V in the bias core
   The eight-emitter device reached 2.2 V while disabled because its collector floated, and the vbn replica reached 1.66 V during start-up because its series resistor carried no current then.
   An sg13_hv_nmos cascode holds the collector, and a diode replaces the series resistor.

Hang with en high during the supply ramp
   Coupling raised the sensed node and switched the kick off at a near-zero current.
   The sense device now mirrors a copy of the core current against a 1 uA pull-up.

No operating point of the bias cell at ss
   The eight-emitter core device (one npn13G2 with Nx=8) drove its self-heating node to NaN during the Newton iterations from zero at 125 C, and every fallback failed.
   It is now eight Nx=1 devices in parallel, which converge at every corner with the same operating point.

Second DC solution of the start-up at ff
   A start-up device that injected into the core's base node with its gate one threshold higher left a dead state at ff, with about 1e-14 A in the core.
   The start-up now compares the mirror node against a reference stack of a threshold and two Vbe, so the kick turns off only once the core runs.

Floating mirror nodes while disabled
   The mirror gate and the core's collector node were held only by devices that were off.
   A weak pull-up and two switches hold the mirror gate at vcc while the cell is disabled.

Hold buffer offset
   The preset hold buffer leaves vctrl 10 to 13 mV from the tap (13.4 mV at ss, just over half a tap), an offset that follows the common mode.
   A longer input pair and other load sizes changed little. A buffer of higher gain is needed, and the relock model must use the measured error until then.

Detector and pump
-----------------

Cascode bias diodes too weak
   With 1 um by 4 um diodes the PMOS cascode gate fell to 0.04 V, so the cascodes acted as switches.
   The diodes are now 6 um by 1 um (PMOS) and 2 um by 1 um (NMOS).

Plain cascoded pump
   UP fell 6 to 8% at ss near vctrl 0.8 V, because the UP switch dropped 73 mV and the sources went into triode.
   A replica loop now forces a one-unit copy of the pump to vctrl and sets the UP gate voltage from it.

Amplifier on the UP gates
   The replica amplifier could not go below vctrl less one Vgs, so at ss and 0.8 V the copy sat 30 mV low. At ff, with a 1.2 um level-shift device, UP was 2.9% high at 0.8 V.
   An NMOS and PMOS-diode level shift was added, with the NMOS at 1 um by 1.25 um.

Underdamped replica loop
   With 2 pF on the copy's output the loop crossed over near its zero at about 6 MHz, and short bench slots read 2 to 4% mismatch.
   The copy's output capacitor is 1 pF and the bench slots are 1 us long.

Skew of up and upb
   up and upb were 30 ps apart at tt and 46 ps at ss because Q_N leads Q in the kit flip-flop.
   A weaker Q_N driver and a cross-coupled inverter pair bring the skew under 20 ps.

Parameter change ignored in .control
   ``alter`` with a brace expression inside ``.control`` was not applied, without a message.
   The bench uses ``.csparam``.

Static phase offset of the detector and pump
   The closed detector-and-pump test gave +2.8 fC a cycle at tt and +4.3 fC at ss at zero skew, about 45 ps and 59 ps of static phase offset, because the gate paths of UP and DN were built differently (upb from Q through an inv_2, dn from Q_N through an inv_1) and each switch pair opened its off branch before closing the vctrl branch.
   The detector's output stage now takes up, upb, dn and dnb through identical paths (an inv_1, a cross-coupled inv_1 pair and an inv_4), and the reset comes straight from a nand2. That gave -6.1 ps at tt, -16.4 ps at ss and +4.5 ps at ff. A shorter overlap alone did not move the offset, and a latch on the flip-flop outputs made it worse. The later repairs are in the entries on the dump follower and on the offset inside the loop.

Divider reset through an a21oi
   The divider reset was first taken into the detector through an a21oi in place of the reset nand2. Its extra stack node loaded rstb, which moved the overlap from 146 to 164 ps and the static offset from 5.7 to 8.3 ps at tt, and to 229 ps and 16.1 ps at ss.
   The reset now enters at the middle stage of the delay chain, a nor2 of the delayed reset and div_rst, which leaves the overlap and the offset where they were.

Figures from a stopped pump transient
   At ff and -40 C the pump bench's transient stopped with a time step too small in the bias cell on its supply ramp, and the bench still printed figures, because its measures were clipped to the data that existed.
   The deck now fails unless the transient reaches its end, and the largest step is 0.25 ns, with which every corner runs through. The step limit moved the static offset by about 1 ps at tt.

Pump offset that moves with the time step
   With only the largest step changed, the pump bench's static offset read 4.45, 6.47, 5.45 and 6.03 ps at tt for 0.25, 0.5, 1 and 0.125 ns, and 3.65 against 1.18 ps at ff for 0.25 and 0.5 ns, so the figure is not converged in the step and the verdict at ss against 10 ps lies inside that spread.
   Not repaired yet. The bench keeps its 0.25 ns step, and the offset row stays listed in signoff/pending with this spread.

Divider
-------

Supplies that rose too fast on wake
   With the headers switched hard, the divider's supply rose 1 to 4 ns after enable while the ring's took 7 to 13 ns, and the div2_cml followers, with collectors at vccd and bases near vss, reached 2.61 V of Vce. A ring core tail without current reached 1.65 to 1.93 V once vccs rose ahead of ring_tune's bias, and the supply step of div2_cml lifted the cml2cmos gate 85 to 120 mV over vdd. A gate resistor alone only delayed the step, and a slow header gate reached the old ready threshold after the divider release.
   Each header gate now ramps through a resistor into gate-to-supply capacitors, the divider's gate is pulled down only through devices on the ring's outputs, and ready comes from a replica of the divider's header. The wake's largest Vce is 1.33 to 1.51 V (supply_wake testbench). The larger gate capacitors couple vccs 0.2 to 0.32 V below vss for about 10 ns on wake (0.16 V before).

LV gates lifted on wake
   With div2_cml behind its supply header, the supply step on wake coupled through cml2cmos's input capacitors and lifted an sg13_lv gate to 1.77 V.
   cml2cmos now keeps its input clamps on until the header gate is low (the ready signal), and the clamp is ten times wider; the largest LV gate is then 1.281 V at ff and -40 C, 21 mV over vdd for a few ns, which is listed in signoff/pending.

No fb in the divider bench after the supply switch
   The divider bench released its reset 10 ns after the enable, but cml2cmos became ready 23 to 64 ns after it, because the header's gate was pulled down by an 8 um device against about 4 mm of header gate.
   The pull-down is now as wide as the ring's (40 um), and the bench releases its reset 40 ns after the enable.

Divider above 3 GHz at slow and cold
   At the crossings slow_cold and slow transistors with fast passives, the divider gave fewer than two fb edges at 3.5 GHz, where the sign-off corners divide up to 4.2 GHz.
   Not repaired yet. The ring reaches 3.36 GHz at slow_cold, so div2_cml needs more speed there (listed in signoff/pending).

Nine cycles to the first fb edge at ss
   The reset was released 170 ps before a rising clock edge, inside the reset recovery time of the kit flip-flop that retimes it at ss, so the release took the next edge.
   The bench releases the reset 250 ps after a rising edge. In the PLL a release less than about 200 ps before an edge moves the count by one cycle, which the logic must respect.

Vce of 1.597 V in the clock followers at ff
   The follower sinks sat one Vbe below a node near vcc with only the emitter resistor under them.
   A 2 kOhm rppd in each sink's collector brings the largest Vce to 1.40 V.

Time step too small in a clock follower
   ngspice stopped with a time step too small in a clock follower at 1.6 GHz.
   The divider bench limits the step to 5 ps.

Duty measured on the wrong edge
   The duty measure at ff picked an edge of the wrong sense, and the names ``step`` and ``stop`` clashed with ngspice commands.
   The measure anchors on a rising edge, and the loop variables were renamed.

Divider missing edges at 3.8 GHz at ss
   The divider bench failed at 3.8 GHz at ss, although every stage toggled correctly there. The bench released the reset while the converter's coupling capacitors were still charging (the converter misses edges for about 6 ns after vdd comes up), and its window ended before the fourth fb edge.
   The bench releases the reset at 10 ns and measures after it, and the chain divides from 1.2 to 4.2 GHz (the ends of the sweep) at every corner.

Tail bias node not off in power-down at 125 C
   The hv NMOS that pulls div2_cml's tail node low in power-down was 1 um wide and left the node at 0.44 V against its 4.4 kOhm feed at ff and 125 C, so the tails stayed weakly on.
   It is 4 um wide. With the tails fully off the collectors float higher, so the power-down Vce case is listed until the buffers' outputs fall in power-down.

Drive tied to ground at power-up
   A bench drive referred to ground held the bases above collectors still at 0 V at the start, and the transient stopped with the VBIC temperature at NaN.
   The drive is referred to vcc and starts at 2 ns.

Time step too small in the divider sweep
   With 50 steps a cycle and no further limit, the sweep's runs stopped with a time step too small at 8 ps (tt, 1.2 GHz) and at 12.5 to 16.7 ps (ss, 1.2 and 1.6 GHz), with vbn at NaN after one non-converged step, from which every retry started again.
   The bench limits the step to 6 ps at every input frequency, and the drive is a trapezoid written as a function of time, which removes the step cuts that ngspice made at every corner of a pulse source.

Divider runs lost after a resumed transient
   A transient that was stopped at a check and resumed past its last stop left the following runs of the sweep without vectors.
   Every sweep run now ends at its last check.

cml2cmos gate row that read the supply
   The cml2cmos_off bench bounded the largest LV gate voltage at 1.26 V, which the gates tied to vdd reach at ff, and pa and en_n overshoot vdd by up to 0.9 uV for about 0.2 us after the end of the vdd ramp (0.1 to 0.3 uV still with gear integration or 0.05 ns steps), so the row read 1.2600003 V.
   The row now bounds the settled rise over vdd at 0 mV, and a second row bounds the gates at 1.26 V while vcc is up and vdd is still off.

Loop
----

Check run that started off frequency at ff
   At the vctrl where the ring bench's decks give 2.5 GHz, the whole core's ring ran 1.1% low at ff and 0.6% low at tt (probe run of the lock bench, CI of 058ccb4), so at ff the transistor check run's phase error grew through its ten cycles and its correction read as the wrong sign. The divider's earlier supply switch gave the same offset, and the cause was not found.
   The probe run now measures the core's own ring frequency, and the check run starts from the vctrl at which the core runs within 0.1% of 2.5 GHz, reached by one step along the band's fitted gain and then secant steps.

Lock test passed by a railed loop
   A loop railed about 0.5% off frequency stayed within one edge over the 32-cycle lock count, so locked could rise off frequency. A count long enough to see two edges of drift at 0.4% needs about 250 cycles, which put locked 3.85 us after the fall of standby, against the 2 us relock row.
   The count is kept, and during it the preset's comparator checks vctrl against the end taps (tap 0 and tap 15, 16 cycles each). A railed loop sits beyond them and is never declared locked, and relock stays at 123 cycles.

Slow behavioural closure
   The first behavioural closure took 318 s for 1.2 us, because XSPICE forces trtol to 1 and the stand-ins switched with very sharp edges.
   The ring stand-in's tanh gain, the buffer gain and the DAC edges were softened, which gives about 40 s for 200 ns.

Repeated time points in wrdata
   ngspice writes a time point twice at XSPICE breakpoints, and the edge finder refused the record as not rising in time.
   The edge finder accepts equal times and still refuses a record whose time falls.

No operating point for the whole ring and divider
   With the first exports of the cells, bias, ring and div2_cml together gave no DC operating point (every node nan, and the VBIC self-heating node reported NaN), although each converged alone.
   The bias start-up and the cells were reworked by their owners, after which the same deck converges in 0.1 s at tt.

No operating point for the whole core
   The whole pll_core had no DC operating point at tt, with every node NaN, even after the bias cell converged alone at every corner. Splitting the multi-emitter tails into single devices and a 1 GOhm shunt on every node did not help.
   The cause is the VBIC start guess (see the next entry). With the bias core's ``.ic`` lines from a prep run of the bias cell alone, the whole core converges at tt and at ss (125 C) through ngspice's dynamic gmin stepping, in about 80 CPU s. With KLU the same operating point fails, so the core decks keep the default solver.

No operating point at ss in the ring decks
   18 of 20 ring samples and every tuning run at ss found no operating point, and the failed runs printed figures such as 2.8e11 ps instead of stopping. ngspice 45 starts every VBIC junction from a voltage computed with the saturation current at TNOM, so at 125 C the first Newton iterate drives a self-heating node to NaN, and gmin and source stepping restart from the same guess.
   The ring, tuning, drift and loop benches became command benches. Each first solves the bias cell alone along a temperature continuation from 27 C, and hands the bias core's node voltages to its decks as ``.ic`` lines, which hold only during the transient's operating point. A bench exits with an error when an operating point, a transient or a measurement fails. The search windows are sized from the period found so far, because at ss the lowest codes' sixth edge fell after the old fixed 6 ns window.

Detector latched at the operating point
   Started from its operating point, the whole core's detector held DN on from the first time step, because the operating point leaves its flip-flops in an arbitrary state, and the pump pulled vctrl from 0.56 V to 0.27 V in 30 ns before any reference edge.
   The lock decks hold the detector's reset (rstb) low through the operating point with an ``.ic``, so both flip-flops start cleared.

Initial vctrl lost behind the capacitor's series resistor
   An ``.ic`` on vctrl was lost, because the kit's cap_cmim holds its charge behind an internal 55 mOhm resistor.
   The lock deck also sets the inner node of every filter capacitor.

Charge pump reference without a start-up path
   The pump's own bias loop has a zero-current state. With the supplies ramped from zero its reference came up about 100 ns after the bias cell, and in that time the pump pulled vctrl from 0.636 V to 0.257 V before the first reference edge.
   A start-up path is added to the pump's reference (see the pump's notes), and the loop must hold vctrl through the preset until the first reference edge once the logic drives hold.

Settling run without an operating point
   The settling run (bias, pump, preset and filter on transistors, with the behavioural oscillator) had no operating point, with NaN in the bias cell's devices, and a start with uic from the bias operating point failed in the first time steps. It then powered up from zero and waited 250 ns for the pump's reference, but in some decks the bias did not start at all in that time.
   The run now starts from its operating point with the bias core's ``.ic`` lines, and the first reference edge comes 20 ns after it.

Behavioural oscillator without an operating point
   The phase integrator's drift node found a DC solution of -5e6 V through its 1 TOhm leak.
   The drift current is switched on at time zero, so the operating point sits at zero drift.

Loop does not settle inside the lock window
   In a settling run at tt the loop pulled in from +481 ps to a steady -33 ps, outside the 20 ps window, and it settled about twice as fast as the model with the measured Icp. With a later set of cells the same run did not lock at all, and vctrl stayed at 0.638 V while the phase slipped.
   That run powered up from zero and waited 250 ns for the pump's reference, while the bias cell of the time needed about 1 us to start. It was not repeated, so the cause of the disagreement is not isolated further. Started from the operating point, with Icp and Kvco measured in the same bench, the settling run follows the model within 4% of the step at every corner. The steady offset came from the pump's dump follower, the detector's gate paths and the settling deck's time step (see the next entries).

Dump follower offset
   The pump's five-transistor follower had about 1/gm of output resistance. Each millivolt between vdump and vctrl moves about 0.09 fC a cycle through the switch-node capacitance, which gave static offsets of 3 to 37 ps.
   A two-stage Miller-compensated amplifier holds vdump within a few millivolts of vctrl. About 1 fC a cycle is left at ss and ff, of a sign that changes with corner and vctrl.

Static phase offset inside the loop
   The settling run at tt held -30 ps while the pump bench gave 7 ps. Most of the gap was numerical: with a 50 ps step and the default charge tolerance, the pump's zero-skew charge read 1.35 fC a cycle instead of 0.57 fC. The real residue came from the detector, where upb (through the nor2 path and rst) ended UP about 19 ps after dn ended DN, and from channel charge of the wide switches, which varied with vctrl.
   The switch widths are halved, which flattens the offset over vctrl, and rst comes from an inv_2, so that both pulses end together. The settling deck runs with a tight truncation error (see the entry on settling errors).

Reset gates lost against the latch
   The first reset gates of the detector (nand2_1 and nor2_1, and a reset reaching the nor2 one stage early) could not flip the inv_1 latch within 150 ps, so pulses were swallowed or upb never crossed mid-supply.
   The gates are nand2_2 and nor2_2, and the nor2 takes the reset one stage later.

Pulsed charge that followed the time step
   With the default chgtol the pump bench's zero-skew charge moved by 1 to 2 fC with the maximum time step.
   The bench runs with chgtol 1e-15 and averages three cycles.

Benches at nominal supply at every corner
   The pump, divider, cml2cmos_off, preset and tspc_start decks set vdd and vcc in their own .param lines after the corner's header, and ngspice keeps the last definition, so they ran at 1.2 V and 2.5 V at ss and ff.
   The decks take vdd and vcc from the corner alone.

Power-up transient stopped at fast, hot and low supply
   At ff, 125 C and vdd 1.14 V the power-up bench stopped with a time step too small in the bias cell (xbias.xq2) on its 2 ns supply ramp, which reltol 1e-4, the 0.5 ns step and gear integration do not prevent there.
   Not repaired yet (listed in signoff/pending).

Bias start-up took 1 us
   The bias cell's 1 uA start-up current first charged a threshold-plus-two-Vbe stack before its weak kick device could act, so vbn reached 1 V about 1 us after the supply ramp.
   A small node pulled up weakly drives a pull-down on the core's gate line directly, and the core's own current switches it off. A wide kick device let the gate line overshoot, and a capacitor from vcc to the kick node slowed the late-enable case to 169 ns at ss, so neither was kept.

Power-up transient stopped in the bias at ss
   The power-up bench stopped with "timestep too small" in the bias cell's replica devices at 125 C, where the npn13G2 turns on fast, and trap rang by 7% in the measured supply currents.
   The bench runs with reltol 1e-4, a 0.5 ns step for the fast ramps, and gear integration.

Settling errors that followed the time step
   The settling run's phase errors were 4 to 14 ps off those of a run with a 5 ps step and chgtol 1e-16, and moved irregularly from cycle to cycle, because the behavioural fb edge sets no breakpoint and the default truncation error control let 50 ps steps straddle it. Near lock the jumps broke the lock count, which asks for steps under 2 ps.
   The settling deck runs with trtol 1, KLU and a 100 ps largest step, which keeps the errors of the first 20 cycles within 2 ps of the fine run at the CPU cost of the old deck. chgtol 1e-15 as well brings them within 0.2 ps at 1.7 times the CPU, which the CI time does not allow at every corner.

Initial condition on a ring node
   An ``.ic`` on a ring node broke the operating point.
   The benches start the ring with a short current kick into one node instead.

Settling run simulated twice
   The settling and receiver decks held a .meas line in the netlist while their control section ran the transient, and ngspice -b then runs the whole transient a second time after the control section. The settling run cost twice its CPU (13.9 of the lock bench's 22.5 CPU minutes at tt), and the behavioural closure deck did the same.
   The measures are made in the control section, or left out where nothing read them.

Larger step in the settling run
   A 1 ns largest step in place of 100 ps saved about 11% at tt with unchanged phase errors, but at ff the run stopped with a time step too small at 602 ns, on a tie cell's inner node, right after a 462 ps step onto a reference-edge breakpoint.
   The 100 ps limit stays.

Shared tie cells in the check run
   With one tiehi and one tielo cell for every control pin of the core, the transistor check run at ss stopped with a time step too small at 74.4 ns, first on the ring's supply meter and then on the ring switch's enable inverter.
   Every control pin keeps its own tie cell.

Wake run as the settling run
   With the control logic through d_cosim as the lock bench's settling run (reset, bias wait, band and preset written through the register port, wake from standby), the loop locked at tt, ss and ff, with 139 to 203 cycles held at the end and locked raised 1.572 us after standby fell, but it differed from the model by 134 to 158% of the start error. At tt the phase error grew from 814 to 1056 ps over the first 15 cycles after the changeover before the pump acted. A pump deck with cp_en stepped at tt gave the DN current 20 ns after the enable but the UP current only about 100 ns after it, overshooting to 79 uA at 170 ns and still settling at 300 ns, because the UP side's replica amplifier restarts from its off state. The sign-off settling run has cp_en high from its operating point and does not see this. In the same runs vctrl fell from 0.70 to 0.44 V after the preset register was written from tap 8 to tap 12, and the hold buffer took about 2 us to bring it back.
   Not repaired yet (listed in signoff/pending). The lock bench keeps the settling run with the kit's tie cells on the control inputs. The wake deck of ``make wake`` now starts the loop filter's capacitors at the tap, which the ``.ic`` on vctrl alone had left at zero behind their series resistance.

Noise and jitter
----------------

Reference noise turned into steering by the temperature term
   The jitter estimate rose from 9.48 to 11.16 ps at tt with the drain-steered DAC and the temperature term (loop bench, CI of 058ccb4), and a loop bench run at tt without the temperature pair gave 9.85 ps. The pair compares a PTAT voltage on rppd (0.45 V at 27 C) with an npn13G2 Vbe, so a relative change of the PTAT reference moves its input difference by nearly that share of 0.45 V and steers current between the ring's two sides, where the DAC's own units move both sides together.
   The pair now feeds the band references ahead of the tail reference filters (see Quiet tail reference below), so its noise is filtered with the DAC's.

Quiet tail reference
   The noise of ring_tune and the bias cell reached the tails through vb_main and vb_interp, where the fine tuning shared the band current's mirrors: 7.61 and 7.97 ps of the 11.16 ps at tt (CI of dd2ea1c). Most of it was white up to a few MHz, from the bias cell's PTAT resistor and mirrors and from ring_tune's DAC units and 1:8 output mirrors. ring_tune was rebuilt around a filtered reference. The band and temperature currents still sum in the two reference diodes, now degenerated, and reach the output mirrors' gates through 500 kOhm of rppd with 5 pF of cap_cmim to vcc (about 60 kHz). A bypass shorts each filter resistor while ``locked`` is low (see Filter bypasses that did not conduct). The output mirrors are 1:16 and degenerated by 0.3 V, and the line diodes carry twice the current, so that every noise source after the filter is half as strong against the line current. The fine pair's tail comes from its own filtered copy of the reference, and the pair's currents are sunk from the lines by 1:1 nmos mirrors after the filters, with their pole far above the loop's crossover. ring_tune stays on vcc and vbn in standby, so the filters stay charged. The jitter estimate fell to 2.31, 2.37 and 2.40 ps at tt, ss and ff (loop bench, CI of e2d6df8, extracted core), ring_tune 1.42 ps and the bias cell 0.18 ps at tt.
   Four steps of the design failed on the way. A pmos fine pair with its drains on the lines cannot work, because the lines sit at 1.13 to 1.35 V, above the pair's source at low vctrl, so the pair's currents are sunk from the lines instead, and the fixed share that the sinks take back at balance is added to the DAC. The sinks then left vb_interp without current at code 0 and vctrl 0.4 V, where the operating point failed, so the interpolating side has one DAC unit more than the main side. Degeneration of 0.6 V on the interpolating mirror pulled the DAC units into triode at code 15 (the reference node at 0.21 V at tt), so the drop is 0.3 V and the mirrors are twice as wide. With the output mirrors on a switched supply, their gate capacitance kicked the filtered gates off by about 0.8 V at every wake, and the tails came up only as vccs reached vcc, so a ring tail reached 1.76 V of Vce at -40 C (supply_wake at tt). The mirrors now stay on vcc with pmos switches in their drains, and a 2 kOhm resistor in the collector of the reference npn13G2, which now sits at vcc also in standby, holds its Vce at 1.52 V at tt and 1.600 V at ff, both at -40 C (supply_wake). 4 kOhm gave 1.52 V at ff, but moved the tuning bench's band 4 at vctrl 0.4 V at ff to 2.22 GHz, above its own 0.6 V point, so that the overlap row failed (CI of e2d6df8); the cause was not found and 2 kOhm was kept.
   The fine pair's gate, 320 um by 1 um, adds 0.15 to 0.68 pF to vctrl over 0.4 to 0.8 V (0.54 pF at 0.6 V, ac run at tt), about a third of C2. It was first taken into the loop model, the spur bench and the behavioural oscillator as that tt constant at every corner; the loop and lock benches now measure it on each corner's own ring_tune and bias at the lock voltage against the corner's vmid (the fine_gate deck) and add it beside C2. The first form of that deck, an AC run, lost its operating point at tt in the lock bench (the bias core has no start there without the state's guesses, and with them failed at tt and ss), in the clean-clone run of 5405be1; the deck now ramps vctrl by 10 mV in a transient from the bias state, as every ring deck starts, and reads the charge.

Filter bypasses that did not conduct
   At ss a cold start ended in ``cal_fail``, because every count of the band search read a ring whose tail currents were still moving from the previous code. The bypasses of the three 500 kOhm filters were single 1 um sg13_hv_pmos with their n-well at vcc and their gates at vss while ``locked`` was low. With their sources at pdm (0.72 V at ss, 1.02 V at tt), 1.5 to 1.7 V of source-to-bulk bias kept them below threshold, so the filters stayed in during the search. 0.5 us after a step from code 8 to 12 the ring was still about 17% (tt) and 22% (ss) from its frequency (band_step bench on that ring_tune). The ring, tuning and drift benches start every code from an operating point, and the model and the logic bench took a new code as settled at once, so none of them could show it.
   Each bypass is now a transmission gate of a 4 um sg13_hv_nmos and a 4 um sg13_hv_pmos whose n-well sits on the reference side, with 1.5 um dummies on the filter side and gates driven by two inverters on vcc, so that both halves and the dummies switch together. Single 1 and 2 um switches left 0.45% at ss, and without the dummies and the inverters the rise of ``locked`` moved the ring by about 0.07% at ss. The search's own steps now leave at most 0.169% at ss (0.183% at slow and cold) against the 0.2% row, and the rise of ``locked`` at most 0.036% at ff.
   The band-step bench also showed that the fine pair's tail switch, which opened with ``ring_en``, kicked vctrl by 30 mV and vmid by 46 mV at tt (60 mV at slow and cold) through the pair's gates whenever the ring started. The fine tail now stays on in standby, which costs about 0.3 mW there.
   The first form of the bench integrated with trap at 1 and 2 ns, which rang on the npn13G2 thermal nodes, so the tail currents after ``ring_en`` at ff differed by 2.5% between the two steps; its decks use gear, whose two steps agree within 0.01%. Its operating points found no solution at some codes with Newton first, and go straight to gmin stepping as the ring decks do.

Held ring decks without an operating point
   With the filtered tail reference in, the noise deck's operating point failed at one of the 16 bias points at tt (gmin and source stepping, trouble in the bias cell's core), and so did the new capacitance deck, while ss and ff converged. The retries with less folding had lost the npn13G2 cooling, because they started from the uncooled netlist, and took the loop bench at tt past its 30 minutes in the first clean-clone run of this revision.
   The held decks now try Newton from the last run's values before gmin stepping, which converged at every bias point, and their retries fold the cooled netlist.

Noise analysis with nothing to save
   The ring's first noise deck kept the ring bench's ``.save`` of node voltages. ngspice then saved no noise vector, ran no noise analysis and reported "Too many iterations without convergence", which looked like an operating point that failed.
   The noise decks carry no ``.save`` line.

Noise operating point at 125 C
   At ss the ring's noise operating point failed in gmin stepping, source stepping and the transient operating point, because ``.noise`` takes no ``.ic`` and every npn13G2 starts from the kit's junction voltage at 125 C, where the first iterate drives a self-heating node to NaN.
   The noise deck gives every npn13G2 selft=0 with its mean temperature rise in the running ring as dtemp (read from the thermal nodes at the end of the kick run), and starts every node from the kick run's last values with ``.nodeset``. The operating point then converges at every bias point at tt, ss and ff. The temperature of each device is its average over the cycle, which is what its 5 ns thermal time constant gives it in the running ring.

Kicks read too close together
   With a kick every four cycles read at the third edge after it, a kick whose phase fell just after an edge came before the edge that closes the reading, and the run stopped.
   Kicks come every five cycles.

Linearity check on a steep part of the sensitivity
   The double kick first repeated the kick at phase 0.02 of the node's cycle, where the sensitivity crosses zero. Between the two the phase had drifted by the shifts of the kicks in between, and the shifts differed by a factor of 5.2.
   The double kick repeats a kick on the broad positive lobe (phase 0.375 of the node's own cycle), and is compared with the fitted sensitivity at its own measured phase: 0.96 at tt, 1.03 at ss and 0.95 at ff in the sign-off run of e756e2c, where the 20 single kicks scatter about the fit by 5.8, 2.5 and 9.8% rms.

Bias lines seen at 16 bias points
   With only the stage nodes held, the noise of ring_tune and the bias cell reached the ring through the tails, and its weighted sum alternated between about 0.9 and 0.1 of its peak from one bias point to the next: the four stages repeat eight times a cycle, so 16 points alias that ripple, and the mean of the squares counted noise from around 20 GHz at full weight.
   The two tail bias lines are held as well, with the mean of their sensitivity as their weight, so that only the slow part of their noise counts.

Line sensitivity from kicks
   Kicks into the tail bias lines read at the third edge gave -4674 s/C at tt when they came last in the run and -950 s/C when they came first, because the line's own settling (about 1 ns) outlasts the reading and the next kicks start from a perturbed period.
   The line sensitivity is read from the change of the period after a 2 uA current step into each line, over the second half of 16 cycles.

Slow noise fitted as white and flicker
   The first combination fitted every device's spectrum at every bias point as W + F / f and integrated those terms. The bias cell's noise on the tail lines is flat to about 3 MHz and falls above 5 MHz, and the fit put it at 0.62 ps of the ring's jitter at tt where the spectrum itself gives 7.1 ps (loop bench at tt on the working tree of 22247be).
   The combination keeps each device's spectrum as simulated, averaged over the bias points, and only the fitted 1/f part of each point is replaced by the bound that survives the cycle.

Supply runs at another vcc
   The tuning bench's vcc runs started the bias cell from its state at the corner's vcc, and the ring's period was still moving by 0.4% a cycle after 30 cycles.
   Each vcc run starts its bias cell from a prep run at that vcc.

Ring jitter from ring_tune and the bias cell
   The jitter estimate at tt gives 10.75 ps rms from the ring alone (1 to 78 MHz, loop bench in the sign-off run of e756e2c), against 3.5 ps for the whole loop: ring_tune 7.57 ps, the bias cell 7.04 ps, and the ring core's pairs, loads and tails 2.03, 1.32 and 1.62 ps. The noise of the tail reference reaches the ring through the shared bias lines, where a current step of 2 uA into vb_interp moves the period by 7.1 ps a fC, and the loop, whose gain is only 2.5 at 1 MHz at the centre band, leaves the band from 1 to 3 MHz almost unsuppressed. Three attempts were simulated with the ring noise run at tt on the working tree of 22247be, whose 24 kicks gave the ring 10.8 ps before any change (the estimates come from those runs and the loop model of that corner), none of them adopted:

   1. Every current mirror of ring_tune four times as long (gm over current about half): ring 9.05 ps (ring_tune 5.5, bias 6.6 ps). vdd pushing fell from 101 to 61 MHz/V and vcc pushing from 33 to 13 MHz/V (tuning bench at tt), and range and overlap held (1.16 to 4.23 GHz, 3.1%). Not kept, because the mirror gates then take about 30 ns to settle and the fine path gains a pole near 60 MHz, which no wake run has checked yet.
   2. With 1, a 10 kOhm and 5.4 pF low-pass on the gate line of the band units: ring 6.68 ps (ring_tune 4.9, bias 3.5 ps). Not kept, because the filter delays the ring's current by about 250 ns after a wake, against a relock budget with 0.4 us to spare.
   3. With 1 and 2, the loop model with twice and three times the pump current: ring 4.78 ps at twice (bandwidth 12.7 MHz and phase margin 62.8 deg at the highest-gain band) and 3.93 ps at three times, where the bandwidth of 18.2 MHz passes the 15.6 MHz row. Analysis only.

   The ring core alone gives 2.9 ps of the 3.5 ps. A low-noise tail reference (the bias lines filtered at a few hundred kHz with a fast-start path, and ring_tune's output mirrors degenerated) together with the four-times ring core that the phase spacing needs is the repair that the figures point to.
