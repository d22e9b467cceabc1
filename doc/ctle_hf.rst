.. ============================================================================
.. ctle_hf.rst    drawn HF CTLE stage against its schematic
.. ============================================================================

1. Drawn HF stage
=================

ctle_hf is the one drawn block of the slice. ``layout/ctle_hf.tcl`` places
the kit's devices in Magic (rsil, cap_cmim and sg13_lv_nmos from Magic's
generators, npn13G2 from the kit's own cell library) and wires them, and
``make layout`` writes ``build/layout/ctle_hf.gds``, after which a KLayout
step adds the nSD and EXTBlock layers that Magic leaves out of rhigh. The
input pair and the degeneration resistor sit in the middle, the split tails
below them and the loads above. The large bank (bank 2) sits at the centre
between the emitter bus and the vbt line, with its floating switch on the
axis, its rhigh bleeds beside it and its keepers below. Banks 1 and 0 and
their grounded switches sit beside each side's emitters. The left half is
drawn and mirrored about the axis, so the two sides of the pair match. The
floating switch's wiring is turned by 180 degrees about its centre instead,
which gives both plates the same junctions and wires. Every npn13G2 unit is
one kit cell, so the pair is drawn as eight units a side and each tail as
four.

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

The figures below come from ``signoff run signoff/ctle_hf.toml`` on this
version, and the net capacitances from its extracted netlist (``signoff
extract``), wiring alone, without the devices' junctions.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - outline
     - 207.2 x 89.7 um
   * - area (``ctle_hf.area_um2``)
     - 18586 um2
   * - wiring capacitance (``ctle_hf.wiring_fF``)
     - 368.0 fF
   * - emitter net, each side
     - 23.0 fF, 13.9 fF of it to vss
   * - large bank's bottom plate, each side
     - 13.9 fF, 6.5 fF of it to vss and 4.6 fF to the other plate
   * - output net, each side
     - 10.8 fF

2. Schematic against extracted layout
=====================================

The stage is drawn with 256 ohm of degeneration, 46 ohm loads and banks of
290, 201 and 18 fF a side. The smallest bank is a sixteenth of the largest,
so that HF 5 lies 6 % above HF 4 and every code that the threshold search can
keep at slow is wide enough, and the middle bank holds the top code at 509 fF
(design failures, 2.8). At the lowest code every bank
hangs from its emitter through its bottom plate and its off switch, so the
junctions, gate overlap and wiring on each bottom plate add peaking there.
The large bank's switch therefore floats between its two plates: for the
same 8 ohm a side when on, it puts half the junction and overlap of a
grounded switch on each plate, and the codes from HF 4 up, where that bank is
on, keep the response of the grounded switch within 0.03 dB at 8 GHz. With
the banks of 290, 146 and 73 fF the drawing of grounded switches peaked 3.36
dB at the lowest code at slow and the floating switch 2.63 dB, and the
present banks peak 2.52 dB (design failures, 2.7).

The tails' self-heating still takes about 0.5 dB off the HF stage's DC gain
at the lowest code at slow, and the input pairs of ctle_lf about 0.3 dB off
the LF stage's. Both steps lie near 30 MHz, the thermal corner of the
npn13G2 cells, so they are part of the peaking over DC at 1 kHz.

The table below compares the schematic (no wiring inside the stage,
estimated loads between blocks) with the extracted layout. The DC gain and
the peaking at 8 GHz over DC are those of the CTLE bench, from the CTLE
input (the termination node) to the phase-0 slicer input with DC at 1 kHz,
at the lowest code (HF 0, LF 0) and the top code (HF 7, LF 3). The figures
come from ``signoff sim signoff/hurdlerx.toml ctle --corner tt,slow``, with
and without ``--schematic``, on this version.

.. list-table::
   :header-rows: 1

   * - figure
     - tt, schematic
     - tt, extracted
     - slow, schematic
     - slow, extracted
   * - DC gain, CTLE input to slicer input
     - 0.293
     - 0.293
     - 0.319
     - 0.319
   * - peaking at 8 GHz, top code
     - 12.46 dB
     - 12.66 dB
     - 15.11 dB
     - 15.24 dB
   * - peaking at 8 GHz, lowest code
     - 1.25 dB
     - 1.94 dB
     - 1.29 dB
     - 2.52 dB

The drawn stage costs almost nothing at the top code, where the banks
dominate the emitter node, and about 1.2 dB at the lowest code at slow,
where the wiring and the switch fingers are most of what remains. The
limits of the specification at slow are met on the extracted stage: at
least 9 dB at the top code (15.24 dB) and at most 3 dB at the lowest
(2.52 dB). The COM-form fits of every code follow in section 2.1.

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
sign-off run of this version (fresh clone of 5d46b61). Every corner makes
no error on 528 CML bits and 16 branch bits, and the model agrees with the
transistors within 3.7 to 12.3 %. At slow training keeps HF 5, LF 1, whose
eye is 65.2 mV high and 0.261 UI wide, against the specification's 30 mV
and 0.25 UI, and HF 5, LF 2, which ties with it in the search, gives no
error, 67.4 mV and 0.264 UI with its thresholds at the model's eye centres.
The COM-form fit of the kept code on the whole chain gives fz = fp1 = fp2 =
20.6 GHz, so fp1 meets the plan's 16 GHz and fp2 misses its 25 GHz (block
case ctle_pole_targets in ``signoff/pending``). The other corners keep HF
7, LF 3 (tt and slow_cold) and HF 7, LF 2 (fast), with eyes of 63.3 mV and
0.265 UI, 58.2 mV and 0.237 UI, and 44.3 mV and 0.565 UI.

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
