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
The blocks, their ports and the tail-current convention are described in doc/blocks.rst, the control logic in doc/control.rst, the review of the plan and of the first-cut cells in doc/design_review.rst, the crossing runs in doc/crossings.rst, the drawn ring core in doc/layout.rst and the design failures in doc/failures.rst.

## Results

The ring core is drawn (see Ring core layout) and every bench that holds the ring simulates its extracted netlist: the rows marked "extracted" below come from the extracted ring core with the other blocks as schematics, and the rows marked "schematic" come from benches without the ring. The sign-off's own tables label every row "schematic", which signoff/pending lists as a tool item. Figures marked CI come from `.ci/run` on a clean clone of revision 1fcaa3d with an empty HOME, which ran `signoff run` on both configurations: signoff/ring_core.toml ended SIGNOFF PASS and signoff/rovphase.toml SIGNOFF OPEN (34 of 41 rows passed, and the three planted faults caught), in 13.2 minutes and 69.9 CPU minutes (user plus system) on 8 cores. Figures named "model" come from the phase-domain model on the block figures that the same bench measured at the same corner. signoff/pending lists every row that is not met, with its reason.

| Row | Limit | tt | ss | ff | Run | Status |
|---|---|---|---|---|---|---|
| Adjacent phase spacing error, mean plus 3 sigma of 20 samples | at most 4 ps | 4.25 ps | 6.49 ps | 2.91 ps | ring bench, CI, extracted | unmet at tt and ss |
| Duty cycle, 3 sigma of 20 samples | 48 to 52% | 48.64 to 51.31% | 47.95 to 51.96% | 49.03 to 50.91% | ring bench, CI, extracted | unmet at ss |
| Systematic phase spacing error of the core at 2.5 GHz, no mismatch (ring_core row) | at most 1 ps | 0.12 to 0.21 ps over the corners | | | core bench, CI, extracted | met |
| Lowest frequency of the lowest band | at most 2.3 GHz | 1.166 GHz | 0.979 GHz | 1.428 GHz | tuning bench, CI, extracted | met |
| Highest frequency of the highest band | at least 2.7 GHz | 4.247 GHz | 3.281 GHz | 5.432 GHz | tuning bench, CI, extracted | met |
| Smallest overlap of adjacent bands | at least 0.5% | 3.81% | 2.31% | 4.79% | tuning bench, CI, extracted | met |
| Largest npn13G2 Vce, every code at vctrl 0.4 and 0.8 V | at most 1.6 V | 1.42 V | 1.32 V | 1.55 V | tuning bench, CI, extracted | met |
| Ring frequency per volt of vdd near 2.5 GHz | at most 8 MHz/V | 101 MHz/V | 204 MHz/V | 27 MHz/V | tuning bench, CI, extracted | unmet |
| Phase margin, worst band (model) | at least 50 deg | 66.6 deg | 68.9 deg | 62.4 deg | loop bench, CI, extracted | met |
| Closed-loop bandwidth, highest band (model) | at most 15.6 MHz | 6.07 MHz | 5.50 MHz | 6.37 MHz | loop bench, CI, extracted | met |
| Relock from standby (model) | at most 2 us | 1.57 us | 1.57 us | 1.57 us | loop bench, CI, extracted | met |
| Cold start: bias wait, band search and lock (model, stretch) | at most 20 us | 16.4 us | 16.3 us | 16.3 us | loop bench, CI, extracted | met |
| Integrated jitter, 1 to 78 MHz | at most 3.5 ps | not built | | | | unmet |
| Reference spur | at most -35 dBc | not built | | | | unmet |
| Lock, cycles held in the 20 ps window at the end of the settling run, with the transistor check run right | at least 32 | 43 | 58 | 68 | lock bench, CI, extracted | met |
| Model against the settling run, 0.5 ns phase step | at most 20% | 3.5% | 4.9% | 4.3% | lock bench, CI, extracted | met |
| Power, both supplies, in the transistor check run | at most 90 mW | 38.6 mW | | | lock bench, CI, extracted | met |
| Logic testbench: failed checks, cases passed, unknown outputs after reset | 0, at least 6, 0 | 0, 16, 0 | | | logic bench, CI (no corner) | met |
| Routed logic: worst setup and hold slack at the slow and fast corners with 5% derate, route violations | at least 0 ns, at least 0 ns, 0 | 1.62 ns, 0.11 ns, 0 | | | flow bench, CI (no corner) | met |
| UP to DN match, vctrl 0.4 to 0.8 V | at most 2% | 0.04% | 1.09% | 0.09% | pump bench, CI, schematic | met |
| Static phase offset of detector and pump (project row) | at most 10 ps | 4.3 ps | 12.3 ps | 2.1 ps | pump bench, CI, schematic | unmet at ss |
| Pump charge a cycle with the divider reset high and just after it (project row) | at most 1 fC | 0.29 fC | 0.69 fC | 0.03 fC | pump bench, CI, schematic | met |
| Bias start after a 2 ns or 20 us ramp or a late enable | at most 200 ns | 80 ns | 136 ns | 73 ns | powerup bench, CI, schematic | met |
| First fb edge after reset release, -40 and 125 C | exactly 8 cycles | 8 | 8 | 8 | tspc_start bench, CI, schematic | met |
| Divider range | 1.2 to 3.8 GHz | 1.2 to 3.8 GHz | 1.2 to 3.8 GHz | 1.2 to 3.8 GHz | divider bench, CI, schematic (the ends of the sweep) | met |
| Largest LV gate voltage over vdd in cml2cmos, powered down, settled, -40 and 125 C, vcc 2.625 V (project row) | at most 0 mV | -0.000015 mV | -0.000004 mV | -0.00005 mV | cml2cmos_off bench, CI, schematic | met |
| Largest LV gate voltage in cml2cmos while vcc is up and vdd still off (project row) | at most 1.26 V | 0.41 V | 0.48 V | 0.35 V | cml2cmos_off bench, CI, schematic | met |
| Largest npn13G2 Vce in standby, -40 and 125 C, vcc 2.625 V | at most 1.6 V | 0.27 V | 0.29 V | 0.25 V | standby bench, CI, extracted | met |
| Largest LV gate above vdd in standby | at most 0 mV | 0 mV | 0 mV | 0 mV | standby bench, CI, extracted | met |
| Preset taps at vdd 1.14 and 1.26 V (project rows) | 0.4 to 0.8 V | 0.427 to 0.766 V | 0.433 to 0.777 V | 0.423 to 0.758 V | preset_taps bench, CI, schematic | met |
| Move of either end tap over the last 0.25 us of that run (project row) | at most 0.5 mV | 0.030 mV | 0.050 mV | 0.013 mV | preset_taps bench, CI, schematic | met |
| Band chosen at 27 C, reach below 2.5 GHz at -40 and 125 C (project row) | at least 0% | 7.75% | 5.85% | 12.18% | drift bench, CI, extracted | met |
| Band chosen at 27 C, reach above 2.5 GHz at -40 and 125 C (project row) | at least 0% | -2.38% | -0.40% | -4.13% | drift bench, CI, extracted | unmet |

At 2.5 GHz the extracted ring runs in band 9 at tt (between bands 8 and 9 at vctrl 0.6 V), band 12 at ss and band 6 at ff, with an oscillator gain of 795 MHz/V at tt (742 at ss, 1043 at ff). The loop filter is 5.0 kOhm with 70.1 pF and 1.8 pF, and Icp is 61.2 uA at tt; they were not changed for the extracted ring, whose measured gain keeps the phase margin and bandwidth above (loop bench, CI).

The first drawing of the core, with the schematic's sizes, ran at 0.865 to 0.908 of the schematic's frequency at tt, 0.880 to 0.909 at ss and 0.853 to 0.903 at ff (lowest and highest frequencies of the tuning table; `signoff sim` of the tuning bench on the working tree with the first drawing, against the schematic with its 6 fF wire estimates; the ss pair has vmid from the preset ladder in both runs, and the tt and ff schematic figures come from the CI run of fe4b8b1, with vmid from a divider). The stage was then re-sized on the extraction (1040 Ohm loads, no common-mode resistor, 3.4 um load capacitors), which put 2.5 GHz back in the designed bands and widened the range (see Ring core layout, and Design failures, Ring).

The phase spacing under mismatch is the open row of the ring. Its linear budget (`make budget` at ss on the same working tree, extracted core) gives 3.92 ps, with the ring's pairs (2.6 ps) and the phase buffers' pairs (2.4 ps) ahead of the loads (1.0 ps), but 60 mismatch samples give 5.97 ps (`signoff sim` of the ring bench with 60 samples at ss, on the working tree with the design of daf0101), so the budget misses a share: it models the kit's npn13G2 area spread as a Vbe offset only, without the change of the device's capacitances on the ring nodes.

The lock bench runs the specification's two-run substitute, because the whole transistor core runs at about 4 to 9 CPU seconds a nanosecond and would need over an hour a corner to settle from 0.5 ns. It first finds the band nearest 2.5 GHz and the preset tap with the ring bench's own runs at the corner, then runs the settling run (bias, receiver, detector, pump, filter and preset on transistors, with a behavioural oscillator and divider fitted to the corner's tuning and divider delay) from the tap with a 0.5 ns phase error, and ten reference cycles of the whole transistor core started near lock, which must show one feedback edge a cycle and a correction of the right sign. Every run starts from its operating point, with the bias core's node voltages from a prep run of the bias cell alone as `.ic` lines. The control inputs of these runs are held by kit tie cells.

The logic's own wake through ngspice's d_cosim was also tried as the settling run at tt, ss and ff, with the blocks of the revision of this table (`signoff sim` of the lock bench with the wake run in place of the settling run): reset with standby high, the bias wait of 2 us, register writes of the band and preset codes, and the fall of standby. The loop locked at every corner, `locked` rose 1.572 us after standby fell, and 139 to 203 cycles were held at the end, but the phase error differed from the model by 134 to 158% of the start error, because the charge pump gives no UP current for about 100 ns after cp_en rises at the changeover (Design failures, Loop). The wake run stays outside sign-off (`make wake`) until the pump is biased before the changeover; it takes 10 to 14 CPU minutes a corner against 2.5 to 3.4 for the settling run.

Relock from standby is 123 clk_ctrl cycles of the logic's own sequence (standby synchroniser, ring start, divider release, changeover, the 1 us settling timer and the 32-cycle lock count) as long as the loop settles within the settling timer, which the model finds at every corner for lock points at both ends of the band window, the measured preset error of either sign, and a start from 0.8 ns early to 1.6 ns late.

The tuning and loop benches take vmid from an operating point of filter_preset at the corner and hold it on the preset's own vmid capacitors during each ring window, which the preset's 3.7 us vmid filter does in the circuit too; the tuning bench's supply runs and the lock bench run filter_preset itself, and the ring and drift benches still make vmid from an rppd divider (listed in signoff/pending).

The crossings of the specification's ranges (slow and cold, fast and hot at low supply, and slow transistors against fast passives and the reverse) are run by `make crossings` and reported in doc/crossings.rst, on the schematic ring of an earlier revision. Two blocks failed there and are listed in signoff/pending: the divider stops between 3.0 and 3.5 GHz at slow and cold, and the power-up bench stops at fast, hot and low supply.

Four slips that a designer could make are planted in copies of the project by the sign-off, and each is caught (CI): the band search's fifth window keeping the farther code (logic bench), the loop filter's C1 units sized for a tenth of its value (phase margin 20.6 deg at tt in a `signoff sim` of the patched copy), the clamp on a cml2cmos gate tied to vcc (the settled gate rise), and the ring's crossing left out of the drawn core (LVS). The patches are in tests/faults.

### Power by block

The transistor check run of the lock bench at tt (CI, extracted core) meters every block's supply on its own, and the blocks add up to the 38.57 mW of the power row. The control logic is not in that run, and its plan budget is 1.5 mW.

| Block | vcc (mW) | vdd (mW) |
|---|---|---|
| ring level: ring_core, ring_tune, eight phase buffers, four divider buffers | 33.54 | 0.000 |
| divider: div2_cml, cml2cmos, tspc_div8 | 2.94 | 0.32 |
| bias | 0.92 | 0.000 |
| charge_pump | | 0.51 |
| filter_preset | | 0.22 |
| pfd | | 0.09 |
| ref_rx | | 0.02 |
| total | 37.41 | 1.16 |

### CPU time of the sign-off

The clean-clone run of 1fcaa3d took 69.9 CPU minutes (user plus system of `/usr/bin/time -v .ci/run`) and 13.2 minutes on 8 cores. A run of 455b6f5, whose sign-off content is the same, took 106.9 CPU minutes and 19.7 minutes on the same machine, with every bench slower in proportion (the lock bench's runs 31.7 against 20.9 CPU minutes), so the machine's speed moves these figures by about half. The command benches below were read from that run by polling every process's CPU time under /proc and grouping the processes by their run folder. The deck benches run inside the sign-off process, which took 14.2 CPU minutes in all, so their figures come from `signoff sim` of each at the three corners afterwards on the same machine.

| Bench | CPU minutes, three corners | Before the cut (8cc5612) |
|---|---|---|
| lock | 21.6 | 65 |
| ring (20 samples a corner) | 11.2 | 41 |
| tuning | 6.9 | 29 |
| loop | 4.7 | 20 |
| planted fault filter_c1_tenth (the loop bench again) | 4.7 | |
| divider | 4.7 | 20 |
| pump | 2.6 | 11 |
| flow (no corner) | 2.6 | |
| powerup | 2.3 | |
| tspc_start | 1.5 | 9 |
| drift | 1.3 | |
| preset_taps | 1.1 | |
| standby | 0.9 | |
| ring_core core bench | 0.5 | |
| logic and its planted fault (no corner) | 0.4 | |
| cml2cmos_off | 0.1 | |

The cut kept every row, corner, mismatch sample, temperature and supply. The lock bench's settling run had held a netlist `.meas`, which made ngspice run its whole transient twice, and the whole-core decks now use KLU. The ring runs of one bench share one ngspice process and skip the first plain Newton attempt of each operating point. The divider, pump and TSPC decks run shorter windows with coarser steps where every figure held (the divider sweep now ends at 3.8 GHz, the row's bound).

![Lock transient at tt](doc/plots/lock_tt.png)

![Tuning at tt, extracted core](doc/plots/tuning_tt.png)

![Ring core layout](doc/plots/ring_core_layout.png)

## Use

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with the PDK's OSDI models and d_cosim for Icarus, Icarus Verilog 13, xschem, Magic, KLayout, GNU make, Python 3 with NumPy, SciPy, Matplotlib, pytest, cocotb and the klayout module, and the sign-off command `signoff`.
`signoff` judges every row of the specification at the typical, slow and fast corners.
Only a final line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending.

Run the closed loop at tt, with its plot (about 8 CPU minutes and 5 minutes of wall time):

    make lock

Run the tests:

    make test

`make netlists` exports every xschem cell to build/spice, `make layout` draws the ring core with Magic into build/layout and renews its picture, `make budget` runs the linear mismatch budget of the phase spacing and duty at ss, `make preset` runs the whole preset bench over every tap, `make tuning` runs the tuning bench at tt with its plot, `make closure` runs the loop on behavioural blocks, `make logic` runs the control logic's testbench and reset test in Icarus, `make flow` runs the control logic through the PDK's stock OpenROAD flow into build/flow (about 2.5 minutes), and `make signoff` runs the whole sign-off of every configuration.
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
| rovphase | Python runner, measurements, phase-domain model, relock model, the logic testbench's loop, and plots |
| signoff | sign-off configuration, the specification's limits and the pending list |
| doc | block reference, design review, control logic, design failures, plots |
| tests | pytest tests of the measurements, the models and the behavioural closure; tuning tables for the logic testbench in tests/cases; planted faults in tests/faults |
