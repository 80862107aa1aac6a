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
From the channel outwards each stage holds its main pair, its interpolating pair, the load resistors with the load capacitor, two rows of tails, and the tails' emitter resistors.

Each pair row is A B B A A B between two dummies, whose terminals are tied to vss and which carry the row's substrate ties.
The A devices take the input that leads by 180 degrees in every stage, the crossing of the ring included, so that the pattern of the phases is the same in every stage.
Each side's collector and base take the near bus in one row and the far bus in the other, so that the p and n outputs see the same wiring.
The two tails of a stage, four emitters each, sit in a two-row common centroid (M I I M over I M M I).

The eight outputs run as Metal4 tracks across the channel with a vss shield between neighbours.
Every link of the ring, main and subfeedback, is a Metal5 trunk that crosses the whole channel, so every link has the same length whichever track it meets.
The crossing of the ring is made at the main inputs of stage 1.
Supply and bias rails run round the block on Metal3 and Metal4, and every port is labelled on Metal4 in the top cell.

Sign-off and extraction
-----------------------

``signoff run signoff/ring_core.toml`` checks the drawn block against the kit's KLayout DRC deck and against its schematic with Magic and netgen, and extracts its wiring capacitance, which every bench that holds the ring then simulates (``signoff/rovphase.toml`` gives ring_core its layout).
The configuration lists the drawn core alone, and its own row, core_spacing, runs the ring bench on the extracted core with ring_tune, the bias and the phase and divider buffers taken from their schematics, at 2.5 GHz without mismatch: 0.12 to 0.21 ps over the three corners against 1 ps (CI runs of daf0101 and 5f14633).
The planted fault ``tests/faults/layout_missing_crossing.patch`` leaves the crossing out of stage 1, and the LVS check must catch it.

.. list-table:: Drawn block (extracted layout of the committed script, ``signoff run signoff/ring_core.toml`` and ``signoff extract``)
   :header-rows: 1

   * - Figure
     - Value
   * - Size
     - 107.0 x 124.1 um (13279 um\ :sup:`2`)
   * - Extracted wiring capacitance, whole block
     - 848 fF, mostly between the bias and supply rails
   * - Wiring on each output, to every other net
     - 40.4 to 41.7 fF
   * - of which to vss
     - 15.9 to 17.6 fF
   * - of which between p and n of a stage
     - 9.2 to 9.3 fF

The schematic carried an estimate of 6 fF a ring output before the block was drawn.
With the first drawing (loads of 600 Ohm and 6.2 um load capacitors) the extracted wiring slowed the ring to 0.85 to 0.91 of its schematic frequency over the three corners and both ends of the tuning range (tuning bench, schematic against extracted layout), and 2.5 GHz moved up one band at every corner.
The stage was then re-sized on the extracted core (see Design failures, Ring): 1040 Ohm loads straight from vcc, no common-mode resistor, and 3.4 um load capacitors, which put 2.5 GHz back in band 9 at tt, 12 at ss and 6 at ff.
