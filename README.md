<!-- ========================================================================== -->
<!-- README.md    hurdlerx PAM4 receiver slice                                 -->
<!-- ========================================================================== -->

# hurdlerx

hurdlerx is a 16 GBd PAM4 receiver slice (32 Gb/s) in IHP SG13G2. Its data
path is npn13G2 CML at 2.5 V from the pads to sixteen 2 Gb/s streams, a CMOS
1:8 on sg13_lv devices at 1.2 V follows, and SystemVerilog logic will train
the slicer offsets, the thresholds and the CTLE code and deliver a 256-bit
word at 125 MHz. Equalisation is a two-stage CTLE in the COM form and nothing
else, because RS(544,514) follows and DFE bursts would cost more than raw
errors.

## 1. Block diagram

Each box is one subcircuit in `cells/`, and the assemblies in `assemblies/`
wire them with their estimated wire loads.

```
 pad+ESD -> rx_term -> ctle_hf -> ctle_lf =+=> out0 -> slicer x3 (phase 0) -> gray_dec -> demux4 x2 -+-> 16 x 2 Gb/s CML
 (200 fF)  (100 ohm)  (code 3b)  (code 2b, |                 (thr_dac each)                           |     |
                                  mute)    +=> out1 -> slicer x3 (phase 1) -> gray_dec -> demux4 x2 -+     +-> cml2cmos -> des8 (one branch on
                                                         ^                                  ^                  transistors, fifteen as loads)
 8 GHz clock -> clk_in -> clk_tree ----------------------+-> div2 (4 GHz I/Q) -> div2 (2 GHz I/Q) -> div2 (1 GHz) -> cml2cmos -> cmos_div
 bias: one reference current in, one tail line (vbt) out to every block
```

The block ports and the levels between blocks are listed in
`doc/interfaces.rst`.

## 2. Results

The table below gives the figures of the lane as built now, each with the
run that made it. Every figure comes from schematics with estimated wire
loads. Nothing is drawn or extracted yet.

RESULTS_TABLE

The specification's limits are locked in `signoff/hurdlerx.limits.toml`.
Every row that is not met, and every part of the specification that is not
built yet, is listed with its reason in `signoff/pending`.

## 3. Use

The lane needs ngspice 45 with the OSDI models of the IHP SG13G2 PDK under
`$PDK_ROOT`, Python 3.11, and `signoff`, the project's sign-off tool. Only a
run of `signoff run signoff/hurdlerx.toml` whose last line reads
`SIGNOFF PASS` is signed off. SIGNOFF OPEN means that everything that failed
is on the pending list.

The main job, the transistor lane at the typical corner, is set up and run by

```
python3 -m pip install -r requirements.txt && make lane
```

and the tests by

```
make test
```

which `.ci/run` calls after the whole sign-off run. Other targets are
`make headroom` (operating points at slow_cold and fast against the level
rules), `make channel` (regenerates the channel and its loss plot) and
`make signoff`.

## 4. Lane bench

The lane bench (`hurdlerx/lane.py`, bench `lane` of the sign-off
configuration) works in three steps at each corner.

1. A single outer pulse, and the same run without it, go through the
   transmitter, the channel, the pads, the CTLE and the six slicer inputs.
   The difference is the pulse response, free of the clock's kickback. The
   sampling instant ts is one UI after the last point before the main lobe
   that lies below 0.2 % of the peak, on a 1 ps grid, so that
   h(ts - T) = 0. The same run gives the delay from the clock pins to the
   slicer clock.
2. The whole lane runs 296 symbols (592 bits) of unbroken Gray-coded PRBS7
   with the clock source phased so that the slicers' clock edges fall at ts.
   The supplies, the reference current and the source common modes ramp up
   in 0.5 ns and the run starts with `uic`, because ngspice finds no
   operating point of the whole lane (see `doc/failures.rst`).
3. The sixteen CML outputs are sampled in the middle of their common stable
   window and compared with the sent pattern under the one rotation that the
   dividers give. The des8 words are read on the falling edge of clk250 and
   compared at the same alignment. The eye is measured on the CTLE output
   at ts (height) and at each eye's mid-level (width), and the supply
   current of every block group gives the power table.

The codes are a stand-in until the training logic exists: the CTLE runs at
its top HF code (7) and LF code 1, and every threshold DAC sits at code 0,
so the slicers decide at their pedestals alone (nominally -118, 0 and
+118 mV).

## 5. Repository

The project is laid out as follows.

| path | contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block |
| `assemblies/` | demux4 and the lane netlists with their wire loads |
| `benches/` | block benches (ngspice decks) and the generated channel |
| `hurdlerx/` | bench side, channel generator, lane bench and its measurements |
| `tests/` | pytest tests of the measurement code |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | interfaces, design review, failures and plots |
