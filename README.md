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

RESULTS_TABLE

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
