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

The figures below come from ``signoff run signoff/ctle_hf.toml`` in the
fresh-clone sign-off run of this version, and the net capacitances from its
extracted netlist.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - outline
     - 207.3 x 89.8 um
   * - area (``ctle_hf.area_um2``)
     - 18605 um2
   * - wiring capacitance (``ctle_hf.wiring_fF``)
     - 396.9 fF
   * - emitter net, each side
     - 22.4 fF, 13.2 fF of it to vss
   * - large bank's bottom plate, each side
     - 21.8 fF, 19.1 fF of it to vss
   * - output net, each side
     - 10.8 fF

2. Schematic against extracted layout
=====================================

The stage is drawn at its first values: 256 ohm of degeneration, 46 ohm
loads and banks of 290, 146 and 73 fF a side. At the lowest code every bank
hangs from its emitter through its bottom plate, and the drawing adds
wiring on each emitter and on the bottom plates, most of it the Metal1
sidewall between the fingers of the large switch. That costs about 1.5 dB at
the lowest code at slow. An earlier ctle_lf coded its shelf's frequency, so
its shelf (1.26 dB at 8 GHz) stood in the lowest code too, and the drawn
stage then peaked 3.92 dB there. ctle_lf now has the COM form, with no
branch connected at LF code 0, and the same drawing meets the lowest code's
3 dB (design failures, 2.5).

The table below compares the schematic (no wiring inside the stage,
estimated loads between blocks) with the extracted layout. The DC gain and
the peaking at 8 GHz over DC are those of the CTLE bench, from the pads to
the phase-0 slicer input, at the lowest code (HF 0, LF 0) and the top code
(HF 7, LF 3). The zero and poles are the COM-form fit of the
characterisation at those codes. The schematic figures come from ``signoff
sim signoff/hurdlerx.toml model ctle --corner tt,slow --schematic`` on
1676106, and the extracted ones from the fresh-clone sign-off run of
this version.

.. list-table::
   :header-rows: 1

   * - figure
     - tt, schematic
     - tt, extracted
     - slow, schematic
     - slow, extracted
   * - DC gain, pads to slicer input
     - 0.297
     - 0.297
     - 0.323
     - 0.323
   * - peaking at 8 GHz, top code
     - 12.22 dB
     - 12.39 dB
     - 14.88 dB
     - 14.98 dB
   * - peaking at 8 GHz, lowest code
     - 1.12 dB
     - 2.00 dB
     - 1.39 dB
     - 2.88 dB
   * - fz = fp1, top code
     - 17.3 GHz
     - 17.0 GHz
     - 14.2 GHz
     - 14.3 GHz
   * - fp2, top code
     - 42.4 GHz
     - 38.2 GHz
     - 21.2 GHz
     - 19.0 GHz
   * - fz = fp1, lowest code
     - 44.6 GHz
     - 37.0 GHz
     - 27.2 GHz
     - 24.1 GHz

The drawn stage costs almost nothing at the top code, where the banks
dominate the emitter node, and about 1.5 dB at the lowest code at slow,
where the wiring and the switch fingers are most of what remains. The
limits of the specification at slow are met on the extracted stage: at
least 9 dB at the top code (14.98 dB) and at most 3 dB at the lowest
(2.88 dB). The extracted figures at tt come from ``signoff sim
signoff/hurdlerx.toml ctle --corner tt`` on 1676106, since the sign-off
runs the CTLE bench at slow alone.

2.1 Codes in the COM form
-------------------------

.. part: codes

The HF stage's code moves its zero and keeps its DC gain, and the LF stage's
code sets its shelf depth at a fixed corner. The first table gives the COM-
form fit of each HF code on the HF stage's own response (fz tied to fp1, the
zero at GDC times fz), and the second the shelf fit of each LF code on the
LF stage's own response at HF 7. Both are printed by the characterisation
(``ctle_hf*`` and ``ctle_lf*`` figures) and come from the lane bench at slow
and fast in the sign-off run of this version on the extracted stage. An fp2
above the 40 GHz of the fit band is loosely set by the fit, and one past 200
GHz is given as not resolved. At LF code 0 no branch is connected, and the
step of 0.3 to 0.8 dB near 30 MHz that its fit shows stays with every branch
off.

.. list-table::
   :header-rows: 1

   * - HF code
     - fz = fp1, slow
     - fp2, slow
     - GDC, slow
     - fz = fp1, fast
     - fp2, fast
     - GDC, fast
   * - 0
     - 23.0 GHz
     - not resolved
     - -9.6 dB
     - 48.1 GHz
     - not resolved
     - -10.0 dB
   * - 1
     - 15.3 GHz
     - 70.5 GHz
     - -11.2 dB
     - 29.8 GHz
     - not resolved
     - -10.3 dB
   * - 2
     - 14.4 GHz
     - 43.1 GHz
     - -13.6 dB
     - 26.9 GHz
     - 137.9 GHz
     - -12.1 dB
   * - 3
     - 13.6 GHz
     - 35.6 GHz
     - -15.1 dB
     - 25.3 GHz
     - 93.4 GHz
     - -13.5 dB
   * - 4
     - 18.3 GHz
     - 30.0 GHz
     - -18.3 dB
     - 32.0 GHz
     - 85.1 GHz
     - -16.0 dB
   * - 5
     - 15.5 GHz
     - 30.0 GHz
     - -18.4 dB
     - 27.7 GHz
     - 80.6 GHz
     - -16.2 dB
   * - 6
     - 14.0 GHz
     - 28.7 GHz
     - -18.8 dB
     - 25.3 GHz
     - 73.4 GHz
     - -16.7 dB
   * - 7
     - 12.8 GHz
     - 27.9 GHz
     - -19.2 dB
     - 23.2 GHz
     - 69.5 GHz
     - -17.1 dB

.. list-table::
   :header-rows: 1

   * - LF code
     - fLF, slow
     - GDC2, slow
     - fLF, fast
     - GDC2, fast
   * - 0
     - 27 MHz
     - -0.34 dB
     - 29 MHz
     - -0.80 dB
   * - 1
     - 75 MHz
     - -0.90 dB
     - 56 MHz
     - -1.12 dB
   * - 2
     - 91 MHz
     - -1.42 dB
     - 93 MHz
     - -1.49 dB
   * - 3
     - 92 MHz
     - -1.85 dB
     - 117 MHz
     - -1.84 dB

.. part: codes end

2.2 Lane on the extracted stage
-------------------------------

The lane's rows at every corner were run with the extracted stage in the
sign-off run of this version. Every corner makes no error on 528 CML bits
and 16 to 24 branch bits, and the model agrees with the transistors within
1.4 to 16.1 %. At slow training keeps HF 4, LF 3, whose eye is 64.8 mV high
and 0.276 UI wide, against the specification's 30 mV and 0.25 UI. Its COM-
form fit on the whole chain gives fz = fp1 = fp2 = 20.5 GHz, so fp1 meets
the plan's 16 GHz and fp2 misses its 25 GHz (block case ctle_pole_targets in
``signoff/pending``). The other corners keep HF 6, LF 3 (tt and slow_cold)
and HF 7, LF 2 (fast), with eyes of 70.1, 61.7 and 46.1 mV.

2.3 Compact drawings against the schematic
------------------------------------------

Compact drawings with the banks beside the emitters were tried earlier to
win back the width, with the frequency-coded shelf still in place. With
floating bank switches the emitter wiring was still 21.9 fF, and the lane at
slow gave 36.2 to 37.4 mV and 0.143 to 0.150 UI on the extracted stage. A
schematic of the same circuit gave 30.4 mV and 0.191 UI, so the loss lay in
the floating switches with their keepers, not in the drawing. Drawn with
grounded switches, the one compact drawing whose lane ran at slow gave
66.1 mV and 0.216 UI at HF 6, LF 0. The attempts are recorded in
``doc/failures.rst`` notes 2.2 to 2.4, and their drawings are not kept in
the project.
