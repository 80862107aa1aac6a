Ring core layout
================

ring_core is the one drawn block of rovphase.
``make layout`` draws it with Magic from ``layout/ring_core.tcl`` and writes ``build/layout/ring_core.gds`` and the picture below.
The npn13G2 devices are the kit's fixed cells from ``sg13g2_pr.gds``, and the rppd resistors and the cap_cmim load capacitors are the kit's KLayout PCells, which ``layout/pcells.py`` writes at the schematic's sizes.
Both are read into Magic with ``gds readonly true``, and every wire is placed by coordinates.

.. image:: plots/ring_core_layout.png
   :width: 600

Floorplan
---------

The four stages lie in a 2 x 2 block around a central channel, each facing the channel in the same way.
Stage 2 is stage 1 mirrored left to right, stage 4 is stage 1 mirrored top to bottom, and stage 3 is stage 1 turned by 180 degrees.
From the channel outwards each stage holds four pair rows, the load resistors with the load capacitor between them, four rows of tails, and the tails' emitter resistors beside them.

Each pair has 12 single-emitter devices a side, in two rows of twelve, A B B A A B B A A B B A between two dummies whose terminals are tied to vss and which carry the row's substrate ties.
The rows are ordered main, interpolating, interpolating, main from the channel outwards, so that both pairs have the same centroid along y.
The second and fourth rows are turned by 180 degrees, so that neighbouring rows face each other and share one substrate ring and the bus pair between them.
The A devices take the input that leads by 180 degrees in every stage, the crossing of the ring included, so that the pattern of the phases is the same in every stage.
Each shared bus is near one row and far from the other, so every net has 12 near and 12 far taps and the p and n outputs see the same wiring.
Each tail is 16 single-emitter devices, which the LVS matches against the schematic's four instances of four emitters, in four rows of eight in common centroid (M I I M M I I M over I M M I I M M I).

The eight outputs run as Metal4 tracks across the channel with a vss shield between neighbours.
Every link of the ring, main and subfeedback, is a Metal5 trunk that crosses the whole channel, so every link has the same length whichever track it meets.
The crossing of the ring is made at the main inputs of stage 1.
Supply and bias rails run round the block on Metal3 and Metal4, and every port is labelled on Metal4 in the top cell.

Sign-off and extraction
-----------------------

``signoff run signoff/ring_core.toml`` checks the drawn block against the kit's KLayout DRC deck and against its schematic with Magic and netgen, and extracts its wiring capacitance, which every bench that holds the ring then simulates (``signoff/rovphase.toml`` gives ring_core its layout).
The configuration lists the drawn core alone, and its own row, core_spacing, runs the ring bench on the extracted core with ring_tune, the bias and the phase and divider buffers taken from their schematics, at 2.5 GHz without mismatch: 0.09 to 0.15 ps over the three corners against 1 ps (CI run of 5758baa).
The planted fault ``tests/faults/layout_missing_crossing.patch`` leaves the crossing out of stage 1, and the LVS check must catch it.

.. list-table:: Drawn block (extracted layout of the committed script, ``signoff run signoff/ring_core.toml`` and ``signoff extract``)
   :header-rows: 1

   * - Figure
     - Value
   * - Size
     - 176.6 x 153.3 um (27073 um\ :sup:`2`)
   * - Extracted wiring capacitance, whole block
     - 2149 fF
   * - Wiring on each output, to every other net
     - 85.2 to 86.1 fF
   * - of which to vss
     - 29.8 to 31.9 fF
   * - of which between p and n of a stage
     - 15.9 to 16.0 fF

The stage is four times the earlier drawn stage (3 devices a side, 1040 Ohm loads, 3.4 um capacitors) at equal current density (Design failures, Ring): the devices grew by four and the wiring on each output about doubled.
Its 10.6 um load capacitors were sized on the extraction, so that 2.5 GHz lies in band 9 at tt, 12 at ss and 6 at ff, as in the first drawing.
Each rppd body is a net of its own in the extraction, with 7 to 13 fF to vss and under 1 fF to a ring output.
