# rovphase

rovphase is the eight-phase sampling clock of a 5 Gb/s serial receiver with 4x oversampling on IHP SG13G2.
It is an integer-N charge-pump PLL that multiplies a 156.25 MHz reference by 16 to 2.5 GHz and gives eight differential CML phases 50 ps apart, each driving 20 fF of sampler load.
The oscillator is a four-stage differential npn13G2 ring with subfeedback, after the multiphase ring of L. Sun and T. A. Kwasniewski ("A 1.25-GHz 0.35-um monolithic CMOS PLL based on a multiphase ring oscillator", IEEE Journal of Solid-State Circuits, 2001).
In each stage a main pair is driven by the previous stage and an interpolating pair by the stage two back, and the band and the fine tuning both move tail current between the two pairs.

```
ref_in ─► ref_rx ─┬──────────► pfd ─► charge_pump ─► vctrl ─► ring_tune ─► ring_core ══► phase_buffer x8 ══► ph_p/ph_n[7:0]
                  │             ▲ fb                  │ ▲         ▲ band[3:0]   ║
                  │             │              loop_filter filter_preset          ╚══► div_buffer ══► div2_cml ══► cml2cmos ─► tspc_div8 ─┐
                  │             └──────────────────────────────────────────────────────────────────────────────────────────────────────┘
                  └─► clk_ctrl (ref/2), fb_cnt (fb/2) to the control logic       bias (delta-Vbe reference) feeds every analog block
```

Double lines are 2.5 V CML and single lines 1.2 V CMOS.
The ring and CML blocks run from vcc (2.5 V) and the rest from vdd (1.2 V), each 5% either way, over -40 to 125 C.
The datasheet for integration is doc/datasheet.rst. The blocks, their ports and the tail-current convention are described in doc/blocks.rst, the control logic in doc/control.rst, the review of the plan and of the first-cut cells in doc/design_review.rst, the crossing runs in doc/crossings.rst, the drawn ring core in doc/layout.rst and the design failures in doc/failures.rst.

## Results

The ring core is drawn (see Ring core layout) and every bench that holds the ring simulates its extracted netlist: the rows marked "extracted" below come from the extracted ring core with the other blocks as schematics, and the rows marked "schematic" come from benches without the ring. The sign-off's own tables label every row "schematic", which signoff/pending lists as a tool item. Figures marked CI come from `.ci/run` on clean clones with an empty HOME of two earlier revisions, whose ring_tune differed from this one only in its filter bypasses (one 1 um sg13_hv_pmos each) and a switch on the fine pair's tail (Design failures, Filter bypasses that did not conduct): every row except the loop bench's from the run of 2aa9a49, whose loop bench at tt ran past its 30 minutes on failed operating points of the noise deck (mended in e2d6df8, Design failures, Noise and jitter), and the loop bench's rows (phase margin, bandwidth, relock, cold start, jitter, spur) from the run of e2d6df8, whose only other change is a 4 kOhm collector resistor in ring_tune's reference npn13G2 that failed the overlap row at ff and was taken back to 2 kOhm. Both runs ended SIGNOFF PASS for signoff/ring_core.toml and SIGNOFF OPEN for signoff/rovphase.toml. The band-step rows and the search and cold-start rows come from the clean-clone run of 6ced371, which carries this revision's cells and ended SIGNOFF PASS for signoff/ring_core.toml and SIGNOFF OPEN for signoff/rovphase.toml, every open row listed in signoff/pending; its loop bench gave 2.32, 2.37 and 2.38 ps of jitter at tt, ss and ff, as the earlier runs did. Figures named "model" come from the phase-domain model on the block figures that the same bench measured at the same corner. signoff/pending lists every row that is not met, with its reason.

| Row | Limit | tt | ss | ff | Run | Status |
|---|---|---|---|---|---|---|
| Adjacent phase spacing error, mean plus 3 sigma of 20 samples | at most 4 ps | 2.15 ps | 2.79 ps | 1.73 ps | ring bench, CI, extracted | met |
| Duty cycle, 3 sigma of 20 samples | 48 to 52% | 49.36 to 50.51% | 49.15 to 50.79% | 49.50 to 50.39% | ring bench, CI, extracted | met |
| Systematic phase spacing error of the core at 2.5 GHz, no mismatch (ring_core row) | at most 1 ps | 0.09 to 0.15 ps over the corners | | | core bench, CI, extracted | met |
| Lowest frequency of the lowest band | at most 2.3 GHz | 1.121 GHz | 0.984 GHz | 1.354 GHz | tuning bench, CI, extracted | met |
| Highest frequency of the highest band | at least 2.7 GHz | 4.600 GHz | 3.683 GHz | 5.831 GHz | tuning bench, CI, extracted | met |
| Smallest overlap of adjacent bands | at least 0.5% | 5.22% | 3.31% | 6.23% | tuning bench, CI, extracted | met |
| Band step: largest ring frequency error as a count window opens, 0.5 us after the search's steps 8 to 12, 8 to 4 and 8 to 9 (project row) | at most 0.2% | 0.064% | 0.169% | 0.021% | band_step bench, CI of 6ced371, schematic ring_tune with the extracted core's tails | met |
| Band step: the same 0.5 us after ``ring_en``, a bias wait after the bias enable (project row) | at most 0.2% | 0.104% | 0.221% | 0.035% | band_step bench, CI of 6ced371 | unmet at ss |
| Band step: the same after a step from 0 to 15 or back (project row) | at most 0.2% | 0.79% | 1.74% | 0.30% | band_step bench, CI of 6ced371 | unmet |
| Frequency step as ``locked`` rises and the filter bypasses open, bands 0, 8 and 15 (project row) | at most 0.04% | 0.028% | 0.023% | 0.036% | band_step bench, CI of 6ced371 | met |
| Band search played on the measured band settling keeps a code that reaches 2.5 GHz in the fine range (model, project row) | 1 | band 8 | band 11 | band 6 | loop bench, CI of 6ced371 | met |
| Largest npn13G2 Vce, every code at vctrl 0.4 and 0.8 V | at most 1.6 V | 1.40 V | 1.35 V | 1.54 V | tuning bench, CI, extracted | met |
| Ring frequency per volt of vdd near 2.5 GHz | at most 8 MHz/V | 2.5 MHz/V | 5.2 MHz/V | 3.9 MHz/V | tuning bench, CI, extracted | met |
| Phase margin, worst band (model) | at least 50 deg | 63.8 deg | 62.5 deg | 59.4 deg | loop bench, CI, extracted | met |
| Closed-loop bandwidth, highest band (model) | at most 15.6 MHz | 8.64 MHz | 7.89 MHz | 9.04 MHz | loop bench, CI, extracted | met |
| Relock from standby (model) | at most 2 us | 1.57 us | 1.57 us | 1.57 us | loop bench, CI, extracted | met |
| Cold start: bias wait, band search on the measured band settling, and lock (model, stretch) | at most 20 us | 16.4 us | 16.8 us | 16.3 us | loop bench, CI of 6ced371, extracted | met |
| Integrated jitter, 1 to 78 MHz, estimate from device noise and simulated sensitivities | at most 3.5 ps | 2.31 ps | 2.37 ps | 2.40 ps | loop bench, CI, extracted ring (estimate) | met |
| Reference spur at 156.25 MHz, detector and pump in lock with the ring's measured gain | at most -35 dBc | -80.1 dBc | -76.8 dBc | -81.8 dBc | loop bench, CI, schematic detector and pump, gain of the extracted ring | met |
| Loop filter capacitance at 1 kHz (project row) | at least 40 pF | 71.9 pF | 79.1 pF | 64.7 pF | filter bench, CI, schematic | met |
| Lock, cycles held in the 20 ps window at the end of the settling run, with the transistor check run right | at least 32 | 44 | 62 | 48 | lock bench, CI, extracted | met |
| Model against the settling run, 0.5 ns phase step | at most 20% | 3.5% | 4.1% | 2.7% | lock bench, CI, extracted | met |
| Power, both supplies, in the transistor check run | at most 90 mW | 71.1 mW | | | lock bench, CI, extracted | met |
| Logic testbench: failed checks, cases passed, unknown outputs after reset | 0, at least 6, 0 | 0, 22, 0 | | | logic bench, CI (no corner) | met |
| Routed logic: worst setup and hold slack at the slow and fast corners with 5% derate, route violations | at least 0 ns, at least 0 ns, 0 | 2.18 ns, 0.11 ns, 0 | | | flow bench, CI (no corner) | met |
| UP to DN match, vctrl 0.4 to 0.8 V | at most 2% | 0.04% | 1.09% | 0.09% | pump bench, CI, schematic | met |
| Static phase offset of detector and pump (project row) | at most 10 ps | 4.3 ps | 12.3 ps | 2.1 ps | pump bench, CI, schematic | unmet at ss |
| Pump charge a cycle with the divider reset high and just after it (project row) | at most 1 fC | 0.29 fC | 0.69 fC | 0.03 fC | pump bench, CI, schematic | met |
| Bias start after a 2 ns or 20 us ramp or a late enable | at most 200 ns | 80 ns | 143 ns | 73 ns | powerup bench, CI, schematic | met |
| First fb edge after reset release, -40 and 125 C | exactly 8 cycles | 8 | 8 | 8 | tspc_start bench, CI, schematic | met |
| Divider range | 1.2 to 3.8 GHz | 1.2 to 3.8 GHz | 1.2 to 3.8 GHz | 1.2 to 3.8 GHz | divider bench, CI, schematic (the ends of the sweep) | met |
| Largest LV gate voltage over vdd in cml2cmos, powered down, settled, -40 and 125 C, vcc 2.625 V (project row) | at most 0 mV | -0.000015 mV | -0.000004 mV | -0.00005 mV | cml2cmos_off bench, CI, schematic | met |
| Largest LV gate voltage in cml2cmos while vcc is up and vdd still off (project row) | at most 1.26 V | 0.41 V | 0.48 V | 0.35 V | cml2cmos_off bench, CI, schematic | met |
| Largest npn13G2 Vce in standby, -40 and 125 C, vcc 2.625 V | at most 1.6 V | 1.50 V | 1.46 V | 1.55 V | standby bench, CI, extracted | met |
| Largest LV gate above vdd in standby | at most 0 mV | 0 mV | 0 mV | 0 mV | standby bench, CI, extracted | met |
| Preset taps at vdd 1.14 and 1.26 V (project rows) | 0.4 to 0.8 V | 0.426 to 0.764 V | 0.432 to 0.775 V | 0.422 to 0.755 V | preset_taps bench, CI, schematic | met |
| Move of either end tap over the last 0.25 us of that run (project row) | at most 0.5 mV | 0.030 mV | 0.050 mV | 0.013 mV | preset_taps bench, CI, schematic | met |
| Band kept at 27 C (band 9 at tt, 11 at ss, 6 at ff), reach below 2.5 GHz at -40 and 125 C (project row) | at least 0% | 2.67% | 7.95% | 2.77% | drift bench, CI, extracted | met |
| Band kept at 27 C (band 9 at tt, 11 at ss, 6 at ff), reach above 2.5 GHz at -40 and 125 C (project row) | at least 0% | 11.15% | 5.85% | 10.45% | drift bench, CI, extracted | met |
| Band kept at -40 C run at 125 C and the reverse, reach past 2.5 GHz on the nearer side (project row) | at least 0% | 2.68% | 5.81% | 2.80% | drift bench, CI, extracted | met |
| Fixed band and vctrl (0.4, 0.6, 0.8 V), largest change from 27 C to -40 or 125 C (project row) | at most 2% | 1.25% | 1.45% | 1.54% | drift bench, CI, extracted | met |
| Largest npn13G2 Vce on wake from standby, -40 and 125 C, vcc 2.625 V (project row) | at most 1.6 V | 1.52 V | 1.44 V | 1.60 V | supply_wake bench, CI, extracted | met |
| Largest sg13_lv gate over vdd on wake from standby, -40 and 125 C, vcc 2.625 V (project row) | at most 50 mV | 1.2 mV | 0.5 mV | 1.1 mV | supply_wake bench, CI, extracted | met |

At 2.5 GHz the extracted ring runs in band 9 at tt (vctrl 0.60 V), band 12 at ss and band 6 at ff, with an oscillator gain of 935 MHz/V at tt (865 at ss, 1043 at ff). The loop filter is 5.0 kOhm with 70.1 pF and 1.8 pF, and Icp is 61.2 uA at tt. Its measured gain (up to 1889 MHz/V in band 15 at tt and 2623 MHz/V at ff) keeps the phase margin at 63.8 deg or more and the bandwidth at 8.6 MHz or less (loop bench, CI).

The ring stage and the phase buffers were scaled by four at equal current density for the phase spacing under mismatch, because the kit's npn13G2 area spread averages only over separate instances: 12 devices a side in each ring pair, tails of 16 emitters, 260 Ohm loads, 16 devices a side in each phase buffer, and ring_tune's references four times larger. The core was redrawn (see Ring core layout) and its load capacitors sized on the new extraction, so that 2.5 GHz lies in the same bands as before. The power in lock rose from 38.6 mW to the figure of the power row, within its 90 mW but above the 60 mW goal.

The mismatch budget (`make budget`) perturbs each npn13G2's area as the kit does, one instance of stage 1 and of one phase buffer at a time. On the drawing before the re-scaling it gave 4.57 ps at ss, with the ring's pairs (2.99 ps) and the phase buffers' pairs (2.87 ps) ahead of the tails (1.12 ps) and the loads (1.02 ps), against 5.97 ps and 4.98 ps from two sets of 60 mismatch samples at ss. On the re-scaled core it gives 2.56 ps, with the ring's pairs (1.68 ps) and the phase buffers' pairs (1.66 ps) still ahead, against 2.86 ps from 60 samples at ss (seeds 1 to 60), 11% low (Design failures, Ring; `make budget` and a 60-sample `signoff sim` of the ring bench on the working tree of 5758baa).

The lock bench runs the specification's two-run substitute, because the whole transistor core runs at about 4 to 9 CPU seconds a nanosecond and would need over an hour a corner to settle from 0.5 ns. It first finds the band nearest 2.5 GHz and the preset tap with the ring bench's own runs at the corner, then runs the settling run (bias, receiver, detector, pump, filter and preset on transistors, with a behavioural oscillator and divider fitted to the corner's tuning and divider delay) from the tap with a 0.5 ns phase error, and ten reference cycles of the whole transistor core started near lock, which must show one feedback edge a cycle and a correction of the right sign. Because the whole core's ring runs 0.6 to 1.1% below the ring bench's decks at the same vctrl, short probe runs of the whole core first find the vctrl at which it runs within 0.1% of 2.5 GHz, and the check run starts there (signoff/pending, loop_gain_local). Every run starts from its operating point, with the bias core's node voltages from a prep run of the bias cell alone as `.ic` lines. The control inputs of these runs are held by kit tie cells.

The Python benches (ring, tuning, loop, lock, drift, standby and powerup) leave out the extracted core's dummies, whose terminals all sit on vss, and, in every run without mismatch, fold each set of identical parallel npn13G2 instances of ring_core and phase_buffer into one instance with m, which ngspice evaluates once. The folded ring gave the same waveforms within 13 uV as its separate instances, and twelve folded devices the same output noise to six digits (tt). Mismatch samples keep every instance, because each draws its own area. The whole-core decks of the lock bench fold ring_core alone from the start, because with the phase buffers folded as well they lost their operating point or time step at some corners. When an operating point fails on a folded netlist, the same deck runs again with less folding, down to none, and a ring run of a shared session that fails runs again alone, first on ngspice's sparse solver and then on KLU; the bench's log names each such run, and the CPU time counts every attempt.

The logic's own wake through ngspice's d_cosim was also tried as the settling run at tt, ss and ff, with the blocks of the revision of this table (`signoff sim` of the lock bench with the wake run in place of the settling run): reset with standby high, the bias wait of 2 us, register writes of the band and preset codes, and the fall of standby. The loop locked at every corner, `locked` rose 1.572 us after standby fell, and 139 to 203 cycles were held at the end, but the phase error differed from the model by 134 to 158% of the start error, because the charge pump gives no UP current for about 100 ns after cp_en rises at the changeover (Design failures, Loop). The wake run stays outside sign-off (`make wake`) until the pump is biased before the changeover; it takes 10 to 14 CPU minutes a corner against 2.5 to 3.4 for the settling run.

Relock from standby is 123 clk_ctrl cycles of the logic's own sequence (standby synchroniser, ring start, divider release, changeover, the 1 us settling timer and the 32-cycle lock count) as long as the loop settles within the settling timer, which the model finds at every corner for lock points at both ends of the band window, the measured preset error of either sign, and a start from 0.8 ns early to 1.6 ns late.

The tuning, drift and loop benches take vmid from an operating point of filter_preset at the corner (the drift bench at each temperature) and hold it on the preset's own vmid capacitors during each ring window, which the preset's 3.7 us vmid filter does in the circuit too; the tuning bench's supply runs and the lock bench run filter_preset itself, and the ring bench still makes vmid from an rppd divider (listed in signoff/pending).

ring_tune's band DAC keeps every unit source on, with its source at vss as the reference diode's, and steers each bit at its drain with a pair of sg13_hv_nmos whose gates a level shifter drives between vss and vcc, so vdd no longer sets the band current. A temperature term steers up to 6.25 uA PTAT from the main to the interpolating side as the ring warms: a degenerated sg13_hv_pmos pair compares an npn13G2 Vbe with a PTAT voltage on rppd and is balanced near 125 C, because a microamp moves the ring about twice as far at -40 C as at 125 C. The drift bench keeps the nearer of the two bands either side of 2.5 GHz at vmid at 27, -40 and 125 C (at 27 C band 9 at tt, 11 at ss and 6 at ff), and runs each at the other temperatures (Design failures, Ring). At tt bands 8 and 9 lie about equally near 2.5 GHz at vmid and the search can keep either; with band 8 kept, a cold drift after calibration carries the lock voltage beyond tap 15, and the wake then falls back to a search.

The band-step bench holds ring_tune, the bias cell and filter_preset with the loop filter on transistors, with ``locked`` low and vctrl held at the search's tap, and loads the tail lines with the ring's tails as the extracted core has them (every npn13G2 on the lines with its emitter resistors, the lines' capacitance, and the conducting side of each switching pair on the tail's collector). It steps the band code as the search does (8 to 12, 8 to 4 and 8 to 9), across the whole range (0 to 15 and back), and starts ring_tune a bias wait after the bias enable, each from its operating point, with gear integration. The interpolating tails' share of the tail current is turned into a ring frequency through the settled shares of the 16 codes and the frequency of each code at the search's vctrl from ring runs of the same bench. The loop bench runs the same steps at its corner and plays the band search on them for the model's cold start, and the logic bench's ring follows each new code as the bench's records in tests/cases give it. The search steps back to the lower code two cycles before the changeover when that code's count is nearer, and the ring is then still 0.7 to 0.8 codes away, so its edges gain 3.8 and 5.0 ns on the kept code at tt and ss while it settles, which the model's cold start takes as a phase error at the changeover (loop bench, CI of 6ced371).

The crossings of the specification's ranges (slow and cold, fast and hot at low supply, and slow transistors against fast passives and the reverse) are run by `make crossings` and reported in doc/crossings.rst, on the schematic ring of an earlier revision. Two blocks failed there and are listed in signoff/pending: the divider stops between 3.0 and 3.5 GHz at slow and cold, and the power-up bench stops at fast, hot and low supply.

Four slips that a designer could make are planted in copies of the project by the sign-off, and each is caught (CI): the band search's fifth window keeping the farther code (logic bench), the loop filter's C1 units sized for a tenth of its value (caught on the model's phase margin, which fell to 22.4, 23.9 and 18.8 deg at tt, ss and ff in a `signoff sim` of the loop bench on the patched copy of dd2ea1c; the fault's rerun is the whole loop bench at three corners, because the specification's rows take the model, jitter and spur figures from that one bench), the clamp on a cml2cmos gate tied to vcc (the settled gate rise), and the ring's crossing left out of the drawn core (LVS). The patches are in tests/faults.

### Jitter, spur and supply

The jitter is an estimate from device noise and simulated sensitivities, made by the loop bench at each corner on the extracted ring at the centre band's 2.5 GHz vctrl (method in the datasheet, Phase noise and jitter). It meets the row at every corner, with the largest figure 2.40 ps against 3.5 ps, but misses the 2 ps goal.

ring_tune reaches the ring through the two tail bias lines, and the loop's gain is only about 2.5 at 1 MHz at the centre band, so its noise from 1 to 3 MHz is hardly suppressed. Until this revision ring_tune and the bias cell gave 7.61 and 7.97 ps of the 11.16 ps at tt (CI of dd2ea1c). The band and temperature currents now reach the output mirrors' gates through a low-pass of about 60 kHz (500 kOhm of rppd, 5 pF of cap_cmim to vcc), whose resistor a transmission gate shorts while ``locked`` is low. As each count window of the search opens, 0.5 us after a band step, the ring is within 0.064, 0.169 and 0.021% of its frequency at tt, ss and ff (a quarter of one count is 0.2%), and the rise of ``locked`` moves it by at most 0.036% (band_step bench). The output mirrors are 1:16, degenerated by 0.3 V, and feed line diodes of twice the former current, so every source after the filter is half as strong against the line current. The fine pair takes its tail from a filtered copy of the reference and sinks its currents from the lines through 1:1 nmos mirrors after the filters. The temperature term now feeds the references ahead of the filters. ring_tune stays on vcc and vbn in standby, so the filters stay charged and the fine pair's tail keeps flowing, and pmos switches in its output mirrors' drains give the tails their current with ``ring_en``, ahead of the ring's slow supply (Design failures, Noise and jitter).

| Part of the jitter (ps rms, 1 to 78 MHz) | tt | ss | ff |
|---|---|---|---|
| ring, all | 2.24 | 2.24 | 2.34 |
| ring: ring_tune, through the bias lines | 1.42 | 1.36 | 1.87 |
| ring: bias cell, through ring_tune and the bias lines | 0.18 | 0.16 | 0.08 |
| ring: switching pairs | 1.26 | 1.34 | 0.89 |
| ring: tails | 0.89 | 0.89 | 0.83 |
| ring: loads | 0.76 | 0.73 | 0.71 |
| ring: phase and divider buffers, supply switch | 0.07 | 0.12 | 0.04 |
| phase buffers, own edge noise at the samplers (after the loop) | 0.017 | 0.018 | 0.016 |
| charge pump | 0.38 | 0.53 | 0.30 |
| loop filter | 0.37 | 0.39 | 0.38 |
| receiver, dividers and detector, edge noise | 0.21 | 0.37 | 0.13 |
| reference clock, -150 dBc/Hz floor (input condition) | 0.09 | 0.10 | 0.09 |
| total | 2.31 | 2.37 | 2.40 |

With the power of the lock bench at tt (71.1 mW), the PLL figure of merit 10 log(jitter^2 x power / 1 mW) is -214.2 dB at tt (-214.0 and -213.9 dB with the same power at ss and ff). The free-running ring's phase noise at 1 MHz is -89.3 dBc/Hz at tt (estimate, loop bench, CI of e2d6df8).

Every kick of the sensitivity run now moves its node by 7 mV, its charge the node's capacitance at the kick's phase from an S-parameter run of the held ring. The double kick reads 1.01, 1.06 and 1.12 of the fitted shift at tt, ss and ff, inside the bench's 0.8 to 1.25 bound (signoff/pending lists the phase of the double kick).

The reference spur comes from the detector, pump, filter and preset on transistors in lock: the fb edge is moved to the skew where the net charge on vctrl in a cycle is zero (the static offset of the real cells with the preset's leakage), and the fundamental of the vctrl ripple over whole cycles is turned into the spur by narrowband FM with the ring's gain from the same loop bench run. The ripple is 34.3 uV at tt, and the static offset -3.62 ps (fb ahead of ref, CI of e2d6df8).

The tuning bench measures the ring's frequency per volt of each supply near 2.5 GHz, and the loop model of the same corner turns it into the peak-to-peak jitter of 10 mV of sine ripple (CI of 2aa9a49, extracted ring):

| Supply | tt | ss | ff |
|---|---|---|---|
| vdd pushing (MHz/V) | 2.5 | 5.2 | 3.9 |
| vcc pushing (MHz/V) | 15.4 | 2.9 | 22.6 |
| 10 mV on vdd at 1, 5 and 50 MHz (ps peak to peak) | 1.2, 0.7, 0.1 | 2.0, 1.5, 0.1 | 2.1, 1.1, 0.1 |
| 10 mV on vcc at 1, 5 and 50 MHz (ps peak to peak) | 7.6, 4.3, 0.4 | 1.1, 0.8, 0.1 | 12.1, 6.2, 0.6 |

The rest of the vdd pushing comes through vmid and the ring level's own vdd pins, and was not split further. Ripple on vcc near the loop bandwidth is the largest deterministic jitter of the design. vcc pushing, which has no row, fell from about 30 to 15.4, 2.9 and 22.6 MHz/V at tt, ss and ff with the filtered tail reference, whose filter capacitors and output mirrors sit on vcc; its cause was not isolated further.

![Phase noise by source at tt, estimate](doc/plots/phase_noise_tt.png)

### Power by block

The transistor check run of the lock bench at tt (CI, extracted core) meters every block's supply on its own, and the blocks add up to the 67.95 mW of the power row. The control logic is not in that run, and its plan budget is 1.5 mW.

| Block | vcc (mW) | vdd (mW) |
|---|---|---|
| ring level: ring_core, ring_tune, eight phase buffers, four divider buffers | 62.95 | 0.000 |
| divider: div2_cml, cml2cmos, tspc_div8 | 2.95 | 0.32 |
| bias | 0.92 | 0.000 |
| charge_pump | | 0.50 |
| filter_preset | | 0.19 |
| pfd | | 0.09 |
| ref_rx | | 0.02 |
| total | 66.82 | 1.12 |

### CPU time of the sign-off

The clean-clone run of 6ced371, with the band-step bench and the band settling in the loop bench, took 170.1 CPU minutes (user 10129.0 s plus system 79.2 s of `/usr/bin/time -v .ci/run`) and 34.5 minutes on 8 cores. The clean-clone run of d804820 took 111.0 CPU minutes (user 6602.8 s plus system 60.2 s of `/usr/bin/time -v .ci/run`) and 16.2 minutes on 8 cores, and the run of 058ccb4, whose lock bench had no probe steps yet, took 123.9 CPU minutes and 18.1 minutes. The earlier runs of 5758baa and b7ad369 took 234.7 and 221.6 CPU minutes on a day when the machine ran about twice as slowly (the lock bench's settling run, unchanged since, took 6.9 CPU minutes at tt then and 4.6 in the run of d804820). The benches below were read from the run of 058ccb4 by polling every process's CPU time under /proc once a second and grouping the processes by their run folder, so processes shorter than a second are missed (about 10 of the 124 minutes).

| Bench | CPU minutes, three corners (058ccb4) | Run of 5758baa |
|---|---|---|
| ring (20 samples a corner, every instance kept) | 35.8 | 60.4 |
| lock | 30.4 | 63.6 |
| loop, with the jitter estimate and the spur | 17.2 | 37.4 |
| tuning, with the vcc runs and the ripple figures | 8.1 | 16.9 |
| deck benches run by the sign-off (divider, pump, tspc_start, preset_taps, cml2cmos_off, filter) and the planted faults | 11.7 | 26.6 |
| flow (no corner) | 3.6 | 6.8 |
| drift, three temperatures and the crossed bands | 3.0 | 3.2 |
| powerup, on the folded netlist | 2.7 | 6.4 |
| supply_wake | 1.6 | |
| standby, on the folded netlist | 1.1 | 2.2 |
| logic and its planted fault (no corner) | 0.4 | 1.1 |

The whole-core decks of the lock bench now fold ring_core alone from the start, and no deck of the run of d804820 had to run again with less folding; the check run no longer stops on a reference edge, where the run of 5758baa lost its time step at the last point. Eleven ring runs of shared sessions lost their operating point and ran again alone, and each converged on ngspice's sparse solver (five at ff and 27 C in the drift bench, five in ring bench samples at tt, one in the lock bench's band search at tt).

![Lock transient at tt](doc/plots/lock_tt.png)

![Tuning at tt, extracted core](doc/plots/tuning_tt.png)

![Ring core layout](doc/plots/ring_core_layout.png)

## Use

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with the PDK's OSDI models and d_cosim for Icarus, Icarus Verilog 13, xschem, Magic, KLayout, GNU make, Python 3 with NumPy, SciPy, Matplotlib, pytest, cocotb and the klayout module, and the sign-off command `signoff`.
`signoff` judges every row of the specification at the typical, slow and fast corners.
Only a final line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending.

Run the closed loop at tt, with its plot (about 15 to 25 CPU minutes and 10 to 15 minutes of wall time on the machine of the sign-off run above):

    make lock

Run the tests:

    make test

`make netlists` exports every xschem cell to build/spice, `make layout` draws the ring core with Magic into build/layout and renews its picture, `make budget` runs the linear mismatch budget of the phase spacing and duty at ss, `make preset` runs the whole preset bench over every tap, `make tuning` runs the tuning bench at tt with its plot, `make noise` runs the loop bench at tt with the jitter estimate and its plot of phase noise by source (about 12 CPU minutes), `make closure` runs the loop on behavioural blocks, `make logic` runs the control logic's testbench and reset test in Icarus, `make flow` runs the control logic through the PDK's stock OpenROAD flow into build/flow (about 2.5 minutes), and `make signoff` runs the whole sign-off of every configuration.
`make wake` (with `CORNER=tt`, `ss` or `ff`) runs the control logic itself in the loop through ngspice's d_cosim, from reset through the bias wait, register writes of the band and preset codes, and a wake from standby into lock, at about 14 CPU minutes a corner.
Every target that runs Python first builds its own environment in build/venv from requirements.txt.
`.ci/run` installs make, builds the netlists and the layout, runs the tests and then `signoff run` on each configuration in signoff/ (the whole PLL in signoff/rovphase.toml, the drawn ring core in signoff/ring_core.toml), and prints signoff/pending.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | xschem leaf cells, one block a file |
| layout | the Magic script of the drawn ring core, the kit PCells it places, and its picture |
| spice | the SPICE levels ring, divider and pll_core |
| benches | ngspice testbenches and the loop script |
| behavioural | behavioural stand-ins for the first closure, the settling run and the wake run |
| flow | the control logic's OpenROAD flow settings, constraints and run script |
| rtl | the control logic, rovphase_ctrl, in SystemVerilog |
| rovphase | Python runner, measurements, phase-domain model, relock model, the ring's sensitivity and noise runs, the noise of the pump, filter and edges, the spur in lock, the logic testbench's loop, and plots |
| signoff | sign-off configuration, the specification's limits and the pending list |
| doc | datasheet, block reference, design review, control logic, design failures, plots |
| tests | pytest tests of the measurements, the models and the behavioural closure; tuning tables for the logic testbench in tests/cases; planted faults in tests/faults |
