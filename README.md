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
The blocks, their ports and the tail-current convention are described in doc/blocks.rst, the control logic in doc/control.rst, the review of the plan in doc/design_review.rst and the design failures in doc/failures.rst.

## Results

Every figure below comes from a schematic simulation (no layout is extracted yet). Figures marked CI come from `signoff run signoff/rovphase.toml` on a clean clone of this revision, the others from `signoff sim signoff/rovphase.toml BENCH --corner tt` while the cells were designed. signoff/pending lists every row that the sign-off run does not meet, with its reason.

| Row | Limit | Figure at tt | Run | Status |
|---|---|---|---|---|
| Adjacent phase spacing error, 3 sigma | at most 4 ps | 4.10 ps over 17 of 20 samples (2.85 ps at ff) | ring bench, mismatch, CI | unmet, and most ss samples find no operating point |
| Duty cycle, 3 sigma | 48 to 52% | 48.84 to 51.32% over 17 of 20 samples | ring bench, mismatch, CI | met at tt and ff, not measured at ss |
| Lowest frequency of the lowest band | at most 2.3 GHz | 1.478 GHz (1.848 GHz at ff) | tuning bench, CI | met at tt and ff, not measured at ss |
| Highest frequency of the highest band | at least 2.7 GHz | 3.993 GHz (5.090 GHz at ff) | tuning bench, CI | met at tt and ff, not measured at ss |
| Smallest overlap of adjacent bands | at least 0.5% | 3.33% (4.37% at ff) | tuning bench, CI | met at tt and ff, not measured at ss |
| Phase margin (model) | at least 50 deg | 63.7 deg (band 1) | loop bench, measured Kvco and Icp, before the last ring change | unmet: the bench finds no operating point in CI |
| Closed-loop bandwidth (model) | at most 15.6 MHz | 4.26 MHz (band 15), 2.65 MHz at the 2.5 GHz band | loop bench, before the last ring change | unmet: the bench finds no operating point in CI |
| Relock from standby (model) | at most 2 us | not built | | unmet |
| Integrated jitter, 1 to 78 MHz | at most 3.5 ps | not built | | unmet |
| Reference spur | at most -35 dBc | not built | | unmet |
| Lock on transistors | at least 32 cycles | not reached | lock bench | unmet |
| Model against transistors | at most 20% | not reached | lock bench | unmet |
| Power, both supplies | at most 90 mW | not measured in lock (38.7 mW in a transistor run before lock) | lock bench | unmet |
| UP to DN match, vctrl 0.4 to 0.8 V | at most 2% | 0.04% (0.76% at ss) | pump bench, CI | met at every corner |
| First fb edge after reset release | exactly 8 cycles | 8 from every start state, -40 and 125 C | tspc_start bench, CI | met at every corner |
| Divider range | 1.2 to 3.8 GHz | 1.2 to 4.2 GHz, the ends of the sweep | divider bench, CI | met at every corner |
| Largest LV gate voltage in cml2cmos, powered down | at most 1.26 V | 1.2600004 V at ff | cml2cmos_off bench, CI | unmet by 0.4 uV at ff |
| Band held from -40 to 125 C at a fixed code | 2.5 GHz inside the band | 5.56% below and 1.42% above at tt, before the last ring change | drift bench | unmet: its band search fails since that change |

At 2.5 GHz the ring runs at band code 9 near vctrl 0.56 V with an oscillator gain of 686 MHz/V at tt. The loop filter is 5.0 kOhm with 70 pF and 1.8 pF, and Icp is 61 uA.
The transistor loop has not locked yet, so `make lock` shows where it stands rather than a result. Its bench runs the specification's two-run substitute, because the whole transistor core takes about 4 CPU seconds a nanosecond (314 ns took 21.0 CPU minutes at tt on one thread, against the plan's 20 minutes for the whole run) and a full lock run would take about two hours a corner: a settling run with a behavioural oscillator and dividers fitted to the corner's tuning, and ten reference cycles on transistors alone, which must show the right count and a correction of the right sign.

The tuning plot below comes from the loop bench's sweep at tt (schematic), made before the last change of the ring's loads, which widened the tuning bench's range at tt from 1.564 to 3.725 GHz to 1.478 to 3.993 GHz.

![Tuning at tt](doc/plots/tuning_tt.png)

## Use

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with the PDK's OSDI models, xschem, GNU make, Python 3 with NumPy, SciPy, Matplotlib and pytest, and the sign-off command `signoff`.
`signoff` judges every row of the specification at the typical, slow and fast corners.
Only a final line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending.

Run the closed loop at tt, with its plot:

    make lock

Run the tests:

    make test

`make netlists` exports every xschem cell to build/spice, `make closure` runs the loop on behavioural blocks, and `make signoff` runs the whole sign-off.
`.ci/run` installs the Python packages, builds, runs the tests and then `signoff run signoff/rovphase.toml`, and prints signoff/pending.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | xschem leaf cells, one block a file |
| spice | the SPICE levels ring, divider and pll_core |
| benches | ngspice testbenches and the loop script |
| behavioural | behavioural stand-ins for the first closure and the settling run |
| rovphase | Python runner, measurements, phase-domain model and plots |
| signoff | sign-off configuration, the specification's limits and the pending list |
| doc | block reference, design review, control logic, design failures, plots |
| tests | pytest tests of the measurements, the model and the behavioural closure |
