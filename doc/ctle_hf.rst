.. ============================================================================
.. ctle_hf.rst    drawn HF CTLE stage against its schematic
.. ============================================================================

1. Drawn HF stage
=================

ctle_hf is the one drawn block of the slice. ``layout/ctle_hf.tcl`` places
the kit's devices in Magic (rsil, cap_cmim and sg13_lv_nmos from Magic's
generators, npn13G2 from the kit's own cell library) and wires them, and
``make layout`` writes ``build/layout/ctle_hf.gds``. The input pair and the
degeneration resistor sit in the middle, the split tails below them, each
side's capacitor bank and its switches beside its emitters and the loads
above. The left half is drawn and mirrored about the axis, so the two sides
of the pair match. Every npn13G2 unit is one kit cell, so the pair is drawn
as eight units a side and each tail as four.

.. image:: ctle_hf_layout.png
   :width: 600

The stage is signed off in ``signoff/ctle_hf.toml`` (kind analog, with the
locked limits): zero DRC errors in the kit's KLayout deck, an LVS match in
netgen and a capacitance-only extraction, which the CTLE bench simulates
with ctle_lf and the rest of the front end as schematics. In
``signoff/hurdlerx.toml`` ctle_hf carries its layout, so the lane, the
model's characterisation, the slicer bench and the CTLE bench all simulate
the extracted stage. The wires between blocks keep their estimated loads in
the assemblies, because no block is placed yet.

1.1 Layout figures
------------------

The figures below come from ``signoff run signoff/ctle_hf.toml`` on the
final layout.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - outline
     - 203.7 x 82.7 um
   * - area (``ctle_hf.area_um2``)
     - 16839 um2
   * - wiring capacitance (``ctle_hf.wiring_fF``)
     - 393.1 fF
   * - emitter net, each side
     - 23.5 fF, 13.5 fF of it to vss
   * - large bank's bottom plate, each side
     - 23.4 fF, 20.3 fF of it to vss
   * - output net, each side
     - 10.8 fF

2. Schematic against extracted layout
=====================================

The stage was changed for its layout. At the lowest code every bank hangs
from its emitter through its bottom plate, and the drawing adds about 22 fF
on each emitter and 36 fF on the bottom plates, most of it the Metal1
sidewall between the fingers of the large switch. With the first schematic
(258 ohm of degeneration, 46 ohm loads) the extracted stage peaked 3.92 dB
at its lowest code at slow, over the specification's 3 dB. The degeneration
is now 182 ohm and the loads 34 ohm, which keeps the DC gain, and the banks
are 1.6 times larger on the same switches, which keeps the top code's
peaking at fast (design failures, 1.63 to 1.65).

The table below compares the final schematic (no wiring inside the stage,
estimated loads between blocks) with the extracted layout. The DC gain and
the peaking at 8 GHz over DC are those of the CTLE bench, from the pads to
the phase-0 slicer input, at LF code 1. The zero and poles are the COM-form
fit of the characterisation at the top code (HF 7, LF 1) and the lowest code
(HF 0, LF 0). The schematic figures come from ``signoff sim
signoff/hurdlerx.toml model ctle --corner tt,slow --schematic`` and the
extracted ones from ``signoff sim signoff/hurdlerx.toml lane ctle --corner
tt,slow,fast,slow_cold``, both on this version.

.. list-table::
   :header-rows: 1

   * - figure
     - tt, schematic
     - tt, extracted
     - slow, schematic
     - slow, extracted
   * - DC gain, pads to slicer input
     - 0.299
     - 0.299
     - 0.329
     - 0.329
   * - peaking at 8 GHz, top code
     - 12.19 dB
     - 12.29 dB
     - 14.37 dB
     - 14.41 dB
   * - peaking at 8 GHz, lowest code
     - 1.79 dB
     - 2.36 dB
     - 1.84 dB
     - 2.89 dB
   * - fz = fp1, top code
     - 10.9 GHz
     - 10.7 GHz
     - 8.6 GHz
     - 8.5 GHz
   * - fp2, top code
     - 59.5 GHz
     - 54.2 GHz
     - 28.0 GHz
     - 26.2 GHz
   * - fz = fp1, lowest code
     - 21.5 GHz
     - 26.7 GHz
     - 19.6 GHz
     - 21.3 GHz

The drawn stage costs almost nothing at the top code, where the banks
dominate the emitter node, and about 1 dB at the lowest code at slow, where
the wiring and the switch fingers are most of what remains. The fit of the
lowest code places its zero higher on the extracted stage, because the
wiring adds a capacitance that the single-zero form can only follow with a
steeper slope. The limits of the specification at slow are met on the
extracted stage: at least 9 dB at the top code (14.41 dB) and at most 3 dB
at the lowest (2.89 dB).

2.1 Lane on the extracted stage
-------------------------------

The lane's rows at every corner were run with the extracted stage in the
same ``signoff sim`` run. Every corner makes no error on 512 to 528 CML
bits and 16 branch bits, and the model agrees with the transistors within
4.0 to 9.6 %. At slow training keeps HF 4, LF 3, whose eye is 56.7 mV high
and 0.228 UI wide, against 64.7 mV and 0.320 UI on the first schematic. The
width misses the specification's 0.25 UI and is listed in
``signoff/pending`` with its analysis: on this channel at slow every code
whose eye is the tallest, the one training keeps, lies 0.16 to 0.24 UI wide
for banks of 1.0 to 2.0 times the first ones at 182 ohm of degeneration
(small-signal estimate of ``hurdlerx.ctle_estimate`` on the extracted
netlist with its banks scaled), while lower codes are wide but shorter.

2.2 Compact drawings against the schematic
------------------------------------------

Compact drawings with the banks beside the emitters were tried to win back
the width. With floating bank switches the emitter wiring was still
21.9 fF, and the lane at slow gave 36.2 to 37.4 mV and 0.143 to 0.150 UI on
the extracted stage. A schematic of the same circuit gave 30.4 mV and
0.191 UI, so the loss lay in the floating switches with their keepers, not
in the drawing. The first schematic's grounded switches with 256 ohm of
degeneration gave 61.0 mV and 0.315 UI on the schematic. Drawn with
grounded switches, the one compact drawing whose lane ran at slow gave
66.1 mV and 0.216 UI at HF 6, LF 0, narrower than the first drawing, which
is kept. The attempts are recorded in ``doc/failures.rst`` notes 2.2 to
2.4, and their drawings are not kept in the project.
