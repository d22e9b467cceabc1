<!-- ========================================================================== -->
<!-- README.md    hurdlerx PAM4 receiver slice                                 -->
<!-- ========================================================================== -->

# hurdlerx

hurdlerx is a 16 GBd PAM4 receiver slice (32 Gb/s) in IHP SG13G2. Its data
path is npn13G2 CML at 2.5 V from the pads to sixteen 2 Gb/s streams, a CMOS
1:8 on sg13_lv devices at 1.2 V follows, and SystemVerilog logic trains
the slicer offsets, the thresholds and the CTLE code and delivers a 256-bit
word at 125 MHz. Equalisation is a two-stage CTLE in the COM form and nothing
else, because RS(544,514) follows and DFE bursts would cost more than raw
errors.

## 1. Block diagram

Each box is one subcircuit in `cells/`, and the assemblies in `assemblies/`
wire them with their estimated wire loads.

```
 pad+ESD -> rx_term -> ctle_hf -> ctle_lf =+=> out0 -> slicer x3 (phase 0) -> gray_dec -> demux4 x2 -+-> 16 x 2 Gb/s CML
 (200 fF)  (100 ohm)  (code 3b)  (code 2b) |      |          (thr_dac each)                           |     |
      input_short (mute)                   |      +-> error slicer e0 (dLev) -> demux2 -> demux2 -> err0 (2 Gb/s)
                                           +=> out1 -> slicer x3 (phase 1) -> gray_dec -> demux4 x2 -+     +-> cml2cmos -> des8 (one branch on
                                                  +-> error slicer e1 (dLev) -> demux2 -> demux2 -> err1 (2 Gb/s)   transistors, seventeen as loads)
 8 GHz I -> clk_in -+                                    ^                                  ^
                    +-> pi (code bus) -> clk_tree -------+-> div2 (4 GHz I/Q) -> div2 (2 GHz I/Q) -> div2 (1 GHz) -> clk_buf -> cml2cmos -> cmos_div
 8 GHz Q -> clk_in -+
 bias: one reference current in, one tail line (vbt) out to every block
```

The block ports and the levels between blocks are listed in
`doc/interfaces.rst`.

## 2. Results

The table below gives the figures by corner from the sign-off run of this
version (`signoff run signoff/hurdlerx.toml` from `.ci/run` on a fresh
clone with an empty HOME), each with its bench. The HF CTLE stage
(ctle_hf) is drawn and every bench simulates it from its extracted layout,
so the lane, eye, CTLE and agreement figures below are on the extracted
stage ("extracted"), with every other block a schematic with estimated wire
loads, and the model's figures say so. The layout and its comparison with
the schematic are in `doc/ctle_hf.rst`. A figure that misses its limit is listed
in `signoff/pending` with its reason. The datasheet of the slice, with its
pins, registers, training, results by corner, power by block and open items,
is `doc/datasheet.rst`.

| figure | tt | slow | fast | slow_cold | limit | bench |
|---|---|---|---|---|---|---|
| errors, 16 CML outputs and the CMOS branch | 0 | 0 | 0 | 0 | 0 | lane (extracted) |
| bits compared at the CML outputs | 528 | 528 | 528 | 528 | at least 254 | lane (extracted) |
| bits compared at the CMOS branch | 16 | 16 | 16 | 16 | at least 15 | lane (extracted) |
| worst eye height at the CTLE output, at ts | 63.3 mV | 65.2 mV | 44.3 mV | 58.2 mV | at least 30 mV at slow | lane (extracted) |
| worst eye width at the CTLE output | 0.265 UI | 0.261 UI | 0.565 UI | 0.237 UI | at least 0.25 UI at slow | lane (extracted) |
| lane at HF 5, LF 2 with centred thresholds: errors, bits, worst eye height and width | | 0, 528, 67.4 mV, 0.264 UI | | | 0, at least 254, 30 mV, 0.25 UI at slow | lane (extracted) |
| energy per bit, both supplies, CMOS branch counted eighteen times | 12.28 pJ/bit | 11.37 pJ/bit | 13.30 pJ/bit | 11.24 pJ/bit | at most 14 (stretch 9) at tt | lane (extracted) |
| model against transistors, worst eye height at the transistors' ts | 5.4 % (59.9 against 63.3 mV) | 3.7 % (67.6 against 65.2 mV) | 12.3 % (49.7 against 44.3 mV) | 5.8 % (54.9 against 58.2 mV) | at most 20 % | lane (model and extracted) |
| model eye at its own ts, ts difference, peak offset | 59.8 mV, 0.00 ps, -0.20 ps | 67.9 mV, -0.25 ps, 0.04 ps | 49.9 mV, 0.04 ps, 0.03 ps | 55.2 mV, -0.08 ps, 0.04 ps | none | lane (model) |
| trained codes (HF, LF, six thresholds) | 7, 3, 5 -1 -7 3 -1 -6 | 5, 1, 10 0 -12 10 -1 -12 | 7, 2, 5 -1 -7 4 -1 -7 | 7, 3, 7 -1 -8 5 -1 -7 | none | lane (model, lane offsets) |
| COM-form zero and poles of the trained code | 15.4, 15.4, 40.8 GHz | 20.6, 20.6, 20.6 GHz | 17.9, 17.9, 123.7 GHz | 13.9, 13.9, 38.9 GHz | fp1 16, fp2 25 GHz or more at slow (plan, fp2 pending) | lane (model fit) |
| DAC reach past the top eye's upper / bottom eye's lower edge, worse of the kept code and its HF code at LF 3 | 158 / 153 mV | 236 / 235 mV | 125 / 122 mV | 146 / 141 mV | none (block case, against the untrimmed offsets) | lane (model, lane offsets) |
| training locked, time from reset | yes, 132 us | yes, 126 us | yes, 90 us | yes, 135 us | at most 1 ms | model (model) |
| COM and raw BER estimate | 4.9 dB, 3.5e-32 | 6.1 dB, 9.2e-35 | 6.7 dB, 8.2e-40 | 5.1 dB, 2.1e-34 | BER at most 1e-6 at slow | model (model) |
| worst RS(544,514) codeword of 2,000,000 symbols | not run | 0 | not run | not run | at most 15 at slow | model (model) |
| lane bench CPU (characterisation and training, pulse and clock, PRBS run, lane at HF 5, LF 2) | 1152 s (296, 142, 708) | 1792 s (301, 136, 685, 663) | 1461 s (498, 60, 897) | 1378 s (436, 56, 878) | a third of the 120-minute time-out | lane |
| model bench CPU (of it characterisation, training) | 274 s (249, 19) | 293 s (263, 20) | 459 s (435, 18) | 379 s (353, 21) | a third of the 40-minute time-out | model |
| phase interpolator DNL / INL, worst code | 0.13 / 0.54 steps | 0.17 / 0.18 steps | 0.30 / 1.18 steps | 0.32 / 0.47 steps | at most 0.5 / 2 steps | pi (schematic) |
| interpolator power, carry and wrap runs (divider slips), pi bench CPU | 10.9 mW, 0 slips, 152 s | 10.0 mW, 0, 165 s | 12.0 mW, 0, 182 s | 9.9 mW, 0, 178 s | none (plan 12 mW at tt), a third of the 30-minute time-out | pi (schematic) |
| error path bits compared, wrong (share of top-level symbols above dLev) | 66, 0 (0.44) | 66, 0 (0.56) | 66, 0 (0.24) | 66, 0 (0.53) | none | lane (extracted) |
| CTLE peaking at 8 GHz over DC from the CTLE input, top and lowest code | | 15.24 / 2.52 dB | | | at least 9 / at most 3 dB | ctle (extracted) |
| slicer offset after trim with the inputs shorted, worst of 20 samples (before trim) | 3.27 mV (45.9 mV) | | | | at most 8 mV after trim | slicer (extracted ctle_hf) |
| logic bench failures, cases, reset unknowns | 0, 14, 0 | | | | 0, at least 2, 0 | logic (model) |
| routed logic, worst setup / hold slack (5 % derate) | | 0.108 / 0.147 ns | 0.904 / 0.056 ns | | at least 0 ns | flow (routed layout) |
| routed logic, detailed-route violations, cells, core area | 0, 21,377, 0.62 mm² | | | | 0 violations | flow (routed layout) |

The model assumes 0.42 ps rms of jitter and 1.19 to 1.75 mV rms of noise at
the slicer input over the corners (CTLE output noise from `.noise` and each
slicer's input noise). ctle_lf has the COM form: its code sets the depth of
its shelf (0.15 to 1.63 dB at 8 GHz at slow from LF 0 to LF 3, ctle bench),
its corner stays near 0.1 GHz, and LF code 0 connects no branch. The HF
stage keeps its first values of 256 ohm of degeneration and 46 ohm loads,
with banks of 290, 201 and 18 fF a side. The smallest bank is a sixteenth
of the largest, so that at slow every code that the threshold search can
keep is wide enough: the search ranks codes by height at ts, and HF 5 lies
only 6 % above HF 4 (design failures, 2.8). The large bank's switch floats
between its two plates, which keeps the lowest code's peaking down (design
failures, 2.7). Extracted, the two stages peak 2.52 dB at the lowest code
and 15.24 dB at the top code at slow, from the CTLE input to the slicer
input with DC at 1 kHz. At slow training keeps HF 5, LF 1, whose eye is
65.2 mV high and 0.261 UI wide, and the lane bench also runs HF 5, LF 2,
which ties with it in the search, with its thresholds at the model's eye
centres: no error, 67.4 mV and 0.264 UI. tt and slow_cold keep HF 7, LF 3,
with eyes of 0.265 and 0.237 UI; no row holds the width there. Trim runs
with the CTLE input shorted by input_short, an sg13_hv_pmos, and the far end
idle, so the slicer bench measures the running path's offset, 12.6 to 45.9
mV before trim over the 20 samples at tt. The DAC reaches at least 122 mV
past the outer eye edges at every corner, at the kept code and at its HF
code with LF 3 (lane and model benches, on the model), so that offset stays
in range (design failures, 2.1). The drawn stage signs off in
`signoff/ctle_hf.toml` (DRC, LVS, extraction and its row, 15.24 dB at slow),
and the planted faults are described with the sign-off run below.

The lane carries the circuits of the Mueller-Muller CDR, whose loop logic
is not built yet. The phase interpolator pi mixes the bench's I and Q 8 GHz
clocks, each through its own clk_in, into the one clock of clk_tree, in 128
steps of 0.98 ps. Its code bus moves exactly one unit a code (a thermometer
of 32 units and a Gray-coded quadrant whose sign flips on the input of zero
weight) and is retimed by a register inside pi. The pi bench steps all 128
codes at every corner (DNL at most 0.32 steps, INL at most 1.18 steps, fast
the worst) and crosses every quadrant carry and the wrap with the bus bits
skewed by 0.60 ns, with no slip of the 4 GHz divider. In the lane pi runs at
code 16 and the bench places its I and Q clocks so that the sampling
instant falls at ts, and every row of the specification was rerun with it.
One error slicer a phase at the top level dLev feeds two demux2 levels that
keep one sample in four, so the logic will take 16 more bits at 250 MHz;
the lane compares 66 error samples at every corner with the received
symbols and reads none wrong. Section 2.6 of the datasheet describes both.

The sign-off run of this version's circuits (`.ci/run` on a fresh clone of
5d46b61 with an empty HOME, 8 cores, with nothing else running on the host)
took 3024 s of wall time to its verdict, SIGNOFF OPEN: every item passed or
is on the pending list, the four planted faults were caught (the pedestal
swap with a model error rate of 0.151 at slow, the tied shelf gate with
3.71 dB at the lowest code, the trim sign with 3 logic failures and the
quadrant swap with a DNL of 63.8 to 64.2 steps), and the 1000 tests passed.
`.ci/run` measured 212 CPU minutes (about 106 minutes on 2 cores), of which
the benches' own figures give the lane 96.4 (11.1 of it the second lane at
slow, at HF 5, LF 2), the flow 30.0 (1802 s), the slicer samples 24.2, the
model 23.4, pi 11.3 and the faults 18.0. That is over the budget of 170 CPU
minutes with the CDR and the flow's 30, so the row signoff_cpu_budget of
`signoff/pending` holds it (section 1.5 of `doc/profile.rst`).

Release status: `signoff run signoff/ctle_hf.toml --release`, run once
outside CI on this version's drawn stage, ended in SIGNOFF PASS (DRC, LVS,
extraction, its row and its layout fault). `signoff run
signoff/hurdlerx.toml --release` was not run, because the release bars allow
no open item and this configuration still lists the rows and parts in
`signoff/pending`.

The power of each block group at tt, from the lane run of the same sign-off
run (extracted ctle_hf), is given below, over both supplies.

| block group | mW | block group | mW |
|---|---|---|---|
| bias | 2.9 | clk_in (I), clk_tree | 33.5 |
| rx_term, pads and input_short | 1.3 | div2 chain | 32.8 |
| ctle_hf | 24.7 | demux4 x4 | 55.6 |
| ctle_lf | 47.2 | gray_dec x2 | 18.1 |
| slicer x6 with DACs (2.7 from vdd) | 81.8 | CMOS branch (cml2cmos, des8; 0.7 from vdd) | 1.5 |
| clk_buf, clock cml2cmos, cmos_div (1.6 from vdd) | 3.7 | other seventeen branches as loads (5.5 from vdd) | 19.2 |
| pi_core and the Q clk_in (0.7 from vdd) | 16.1 | error slicer x2 with DACs, demux2 x4 (0.9 from vdd) | 47.9 |

The power counted for the energy figure is 392.9 mW, which at 32 Gb/s gives
12.28 pJ/bit. It holds every block above, with the CMOS branch counted
eighteen times in place of the seventeen load branches. The CDR's circuits
add 72.0 mW to the 320.9 mW of the version before (pi and the Q clk_in
16.1, the error path 47.9, the two error branches 3.0 and the two more
clk_tree followers 5.1), against the plan's budget of 70 mW. The datasheet
splits every group over vcc and vdd.

The plots below show the small-signal pulse and the eye at the CTLE output of
the slow lane run of the same sign-off run (extracted ctle_hf), and the training
trace and the worst eye against the sampling phase on the model at slow (the
model bench of the same run). They are generated by `python3 -m
hurdlerx.plots RUN doc/lane_eye.png` from a lane run's `lane` folder and by `python3
-m hurdlerx.model_plots RUN doc/training_trace.png doc/margin_scan.png` from
a model bench run folder, and each takes its corner from the run. The
channel's loss is in `doc/channel_loss.png`, generated by `make channel`, and
the interpolator's INL at every corner in `doc/pi_inl.png`, generated by
`python3 -m hurdlerx.pi_plot RUN doc/pi_inl.png` from the pi bench tables of
the same run (schematic).

![pulse and eye at slow](doc/lane_eye.png)

![training trace](doc/training_trace.png)

![margin scan](doc/margin_scan.png)

## 3. Training logic

The training logic in `rtl/` (top `hurdlerx_logic`) takes the sixteen des8
streams as one 128-bit word at 250 MHz. It trims the offset of each of the
six slicers with the CTLE input shorted and the far end idle, searches the thresholds over the 32 CTLE
codes with a PRBS7 from the far end, keeps the code with the widest worst
eye, and delivers the restored 256-bit word at 125 MHz. The ports are listed
below. The clocks, the sequence, the count window and the register fields
are described in `doc/registers.rst`.

| port | width | dir | function |
|---|---|---|---|
| `clk250` | 1 | in | des8 word clock |
| `rst_n` | 1 | in | asynchronous reset, active low, released synchronously |
| `des_word` | 128 | in | stream s = 8p + 4b + k at [8s+7:8s], bit 0 earliest |
| `des_toggle` | 1 | in | inverted with every des8 word |
| `reg_addr`, `reg_wdata` | 8, 32 | in | register address and write data, on `clk125` |
| `reg_write`, `reg_read` | 1, 1 | in | register strobes, one `clk125` cycle |
| `reg_rdata` | 32 | out | read data, one cycle after the strobe |
| `clk125` | 1 | out | control clock, `clk250` divided by two |
| `hf_code`, `lf_code` | 3, 2 | out | CTLE codes |
| `mute`, `ped_en` | 1, 1 | out | CTLE input shorted (trim), outer pedestals on |
| `thr_codes` | 36 | out | slicer i = 3p + k DAC code at [6i+5:6i], two's complement |
| `word`, `word_valid` | 256, 1 | out | symbol n at [2n+1:2n] as MSB, LSB; checker in sync |
| `locked`, `error` | 1, 1 | out | thresholds applied; training ended in a time-out or error state |

The logic is placed and routed by the PDK's stock OpenROAD flow through
`flow/run.sh` (`make flow`), which is the sign-off bench `flow`. It repairs
timing at the slow and fast Liberty corners with 5 % derates, and then reads
the detailed router's violations and the worst setup and hold slack of each
corner, one corner a session, on parasitics from OpenRCX. OpenROAD runs on
the threads that signoff hands the flow bench (`OMP_NUM_THREADS`, one), so
the flow never runs more threads than `signoff run -j` gives. The flow's LVS
target fails as installed and is not run, so the routed layout is not
compared with its netlist. `make flow-png` plots the routed block into
`doc/logic_routed.png`.

The registers are listed below.

| address | name | contents |
|---|---|---|
| 0x00 | `ID` | 0x48580001 |
| 0x04 | `CONTROL` | restart training, clear the error count |
| 0x08 | `STATUS` | state, locked, error, checker sync, rotation, slicer and state named by a time-out |
| 0x0C | `CTLE` | applied and kept CTLE codes, kept worst width |
| 0x10 | `ERROR_COUNT` | symbol errors while locked |
| 0x14 | `STEPS` | count windows since reset |
| 0x18 | `LOCK_TIME` | `clk125` cycles from reset release to lock or error |
| 0x1C | `ERROR_FLAGS` | sticky time-out and error flags |
| 0x20 + 4i | `SLICER_i` | trim, applied code, edges of slicer i |
| 0x40 + 4i | `NOMINAL_i` | edges of slicer i at the nominal code |

## 4. Model

The model in `model/` is a set of real-number SystemVerilog modules of the
transmitter, the channel, the two-stage CTLE and the six slicers, with
assertions on the codes, the clock period, the thresholds and every value.
Its parameters come from a characterisation at the bench's corner
(`hurdlerx/characterise.py` and `hurdlerx/slicer_char.py`): a vector fit of
the channel's AC response, a rational fit (poles and residues) of every CTLE
code's AC response from the pad node to the slicer input, the COM-form fit of
every code for the budget's pole figures, each slicer's DAC transfer,
pedestal, `.noise` figure, untrimmed offset (the lane's own, and one mismatch
sample) and threshold at 8 GHz, the slicers' clock-to-sample delay and the
noise at the CTLE output. The characterisation runs only block benches (AC,
DC, `.noise` and short clocked runs). The model's waveform follows the
rational fits, and the characterisation stops when a fit moves the pulse's
0.2 % foot by more than 0.5 ps or misses the main lobe by more than 0.5 % of
the peak. When the CTLE code changes, the model recomputes its pulse on a
0.25 ps grid, takes its own ts by the lane's rule and decides at one sample
per UI from the taps h(ts + kT). Eyes are taken at the exact instant by
superposing the pulse over the PRBS7 pattern, because around ts the eye
changes by about 11 mV per ps.

The model bench trains the real RTL on the model with the mismatch offsets
in Verilator, then computes the budget (As = RLM h0(ts)/(L - 1), Ani at
DER0 = 1e-6 with the noise and jitter that it assumes, COM and the raw BER
estimate, following "COM for PAM4 Link Analysis: What you need to know",
sections "TX Output Level Separation Mismatch" and "COM Margin"). At slow,
where its rows are judged, it also runs 2,000,000 seeded symbols and counts
the symbol errors of each RS(544,514) codeword. The jitter is assumed,
0.3 ps rms each from the transmitter and the clock. The budget is checked
against PyChOpMarg on the same pulse in the tests. The bench prints the CPU
of each step (`char_cpu_s`, `training_cpu_s`, `model_cpu_s`,
`codeword_cpu_s`).

## 5. Use

The lane needs ngspice 45 with the OSDI models of the IHP SG13G2 PDK under
`$PDK_ROOT`, Verilator, Icarus Verilog, Yosys, Magic, netgen, KLayout,
OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, Python 3.11, and
`signoff`, the project's sign-off tool, which the project needs for every
check of its rows, layout and faults. Only a run of `signoff run
signoff/hurdlerx.toml` whose last line reads `SIGNOFF PASS` is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list.

The main job, the lane bench at the typical corner (characterisation,
training on the model and the transistor lane at the trained codes), is set
up and run by

```
python3 -m pip install -r requirements.txt && make lane
```

which draws ctle_hf first (`make layout`, into `build/layout/`), because
every bench simulates it from its extracted layout. The bench's progress
lines (characterisation, training, pulse, clock and PRBS run, with simulated
time and CPU) are shown on the terminal while it runs, and it ends with the
bench's figures, its rows at tt and the folder that holds them. It exits
with the status of `signoff sim`, which is non-zero while a row of the lane
bench is missed or not measured at tt. The CDR rows of the lane are not
measured until the CDR is built (`signoff/pending`). The tests are run by

```
make test
```

which `.ci/run` calls after the sign-off run of every configuration. Other
targets are `make headroom` (operating points at slow_cold and fast against
the level rules, and the largest terminal voltages of the lv and hv devices
over the first nanoseconds of the lane transient from power-up),
`make crossed` (block benches at the crossed corners, with the table written
into `doc/corners.rst`), `make channel` (regenerates the channel and its loss
plot), `make estimate` (small-signal eye of every CTLE code at `CORNER`,
slow by default), `make layout-png` (the layout plot of ctle_hf), `make flow`
and `make flow-png` (the routed logic and its plot) and `make signoff`.

## 6. Lane bench

The lane bench (bench `lane`, `python3 -m hurdlerx.model lane`) works in
four steps at each corner.

1. The blocks are characterised at the corner and the RTL is trained on a
   model whose six slicers carry the lane's own offsets and at-speed
   thresholds, because the lane's slicers have no mismatch.
2. An AC run of the front end (transmitter source and pads, channel, rx_pad,
   rx_term, the CTLE at the trained codes and the slicers as loads) gives the
   small-signal pulse for the transmitter's 20 ps edges (20 to 80 %). The sampling
   instant ts is one UI after the interpolated crossing of 0.2 % of the peak
   before the main lobe, so that h(ts - T) = 0. The eyes for 0.1 % and 0.5 %
   feet are printed beside it. A 3 ns clock run from a supply ramp gives
   the delay from the I clock source through clk_in, pi at its fixed code
   16 and clk_tree to the slicer clock pins, read from 2.4 ns on, once the
   interpolator's currents have settled.
3. The whole lane runs 328 symbols (20.5 ns) of unbroken Gray-coded PRBS7 at
   the trained CTLE code and the six trained threshold codes, each slicer on
   its own code bus. Every clock source starts balanced at its common mode,
   the Q source runs a quarter period after the I source, and the I source
   is phased so that the slicers' sampling instant, the
   clock crossing at the slicer plus the clock-to-sample delay from the
   characterisation, falls at ts. The supplies ramp up in 0.5 ns, the
   reference current follows from 0.5 to 1.0 ns, cmos_div starts in a set
   state, and the run starts with `uic`, because ngspice finds no operating
   point of the whole lane.
4. The sixteen CML outputs from 4 ns on and the des8 words of the transistor
   branch are compared with the sent pattern under the one rotation that the
   dividers give. A des8 word that holds a bit from before the first compared
   CML bit is left out, because the lane is still settling there. The eyes
   are measured on the CTLE output at ts, and the supply current of every
   block group gives the power table. `eye_height_error_pct` compares the
   model's worst eye with the transistors' at the transistors' ts, with the
   two time axes aligned on the interpolated 50 % crossing of each pulse's
   rising flank. The offset of the two peaks after that alignment
   (`peak_offset_ps`), the model's eye at its own ts and the difference of
   the two ts values are printed beside it. The error samples at `err0` and
   `err1` are compared with the received symbols of streams s0m0 and s1m0
   (`error_path_errors`, a sample of a symbol below the top level read
   high), and the share of top-level symbols read above dLev is printed.

The small-signal pulse was compared with the transient pulse of the same
front end (a pulse run less a baseline run) at all four corners with
`python3 -m hurdlerx.lane --corner X --codes ... --compare-pulses`: the
interpolated 0.2 % crossings agreed within 0.19 to 0.28 ps (schematic,
`doc/profile.rst`, section 1.4).

The seventeen CMOS branches that are not built from transistors (fifteen of
the data streams and the two of the error path) are loads: each stream
drives the input stage of its cml2cmos, and the shared clocks carry the
clock pins of seventeen des8 blocks.

## 7. Repository

The project is laid out as follows.

| path | contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block |
| `layout/` | Magic script of the drawn ctle_hf and its plot script |
| `flow/` | OpenROAD flow script of the training logic, its settings and constraints |
| `assemblies/` | demux4 and the lane netlists with their wire loads |
| `benches/` | block benches (ngspice decks), characterisation decks and the generated channel |
| `rtl/` | training logic, one SystemVerilog module a file |
| `tb/` | testbench tops of the logic (training harness, Icarus reset test) |
| `model/` | real-number SystemVerilog model and its harness |
| `hurdlerx/` | lane, model, slicer, pi and logic benches, characterisation, budget and measurements |
| `tests/` | pytest tests of the measurement code, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | datasheet, interfaces, registers, drawn stage, design review, corners, profile, failures and plots |
