# meeqsense

meeqsense is the battery-current channel of a fuel gauge on SKY130. It
converts the differential current from the charger's sense mirror into a
three-level code at 5 MHz, in two ranges (+/-2.5 uA and +/-10 uA), from 1.62
to 1.98 V and -40 to 85 C. It is a second-order continuous-time current-mode
delta-sigma modulator. The first integrator is a capacitor around a fully
differential Miller OTA, and the second is the phase of two ring ICOs read by
frequency-to-digital converters. A keyed cascode-mirror DAC closes the loop
and sources an input offset current of three times the range. Coulombs are
counted by summing the code, so offset and the match of the positive and
negative paths matter most. IREF sets the full scale through one mirror
stage inside the array, and the array's input mirrors are chopped at
100 kHz by a CHOP pin that the digital top drives from the decimator's
count.

```
 INP ->-+---------------+        +-----+   +-----+   +-----+   +-----+   OUTP
        |  offset 3*IFS |  XP    |     |   |     |   | CM1 |-->| ICO |-->FDC--+
        |   (PMOS) ---->+------->| INT |==>| GM  |==>|     |   +-----+        |   +--------+
        |   DAC  <------+<--+    | OTA |   |     |   | CM1 |-->| ICO |-->FDC--+-->| decode |--> D1 D0
 INM ->-+   (NMOS)      |  XM    |     |   +-----+   +-----+   +-----+   OUTM     | + keys |
        +---------------+        +-----+                                          +---+----+
              ^   ^  icmfb (input common mode)                                        |
              |   +-------------------------------------------------------------------+  keys
```

The whole channel is hand-written SPICE on the kit's devices and standard
cells. The pins, blocks and simulation settings are in `doc/datasheet.rst`,
the design failures met on the way in `doc/design_notes.rst`, and the findings
of the plan's review with the runs that cover them in `doc/design_review.rst`.

## Results

The figures below are the worst values over the typical, slow_cold and
fast_hot corners unless a corner is named. "Extracted" figures come from the
CI runs of 2026-12-21 and 22 (`.ci/run` on a clean clone, `signoff run` on
both configurations, on two cores at commit d603a12, on eight at commits
c5933a2 and e5b88ca and on six at commit d4291d3, with the same transistor
figures), in which the DAC and
offset array is simulated as extracted from its drawn layout (capacitance
only) and every other block as its schematic. "Model" figures come from the
real-number model, built in each run from block simulations of the same
corner, and the decimator's from its RTL and its routed layout, all in the
CI run at commit d4291d3. "Schematic" figures come from `signoff sim
signoff/meeqsense.toml dc offset --schematic` at commit d603a12. Section 5 of
the datasheet has every point.

| Row of the specification | Limit | Extracted | Schematic | Bench |
|---|---|---|---|---|
| DC error, +/-60% FS, both ranges, typical | +/-2% FS | -0.42 to +0.82% FS | -0.76 to +0.39% FS | `dc` |
| DC error, +/-60% FS, both ranges, every corner | +/-4% FS | -0.82 to +0.94% FS | -0.76 to +0.96% FS | `dc` |
| Offset sigma before trim, +/-2.5 uA range (30 samples) | 2% FS (stretch 1%) | 0.762% FS | 0.838% FS | `offset` |
| Offset sigma of the drawn array alone | 2% FS (stretch 1%) | 0.762% FS | | `offset` in `dac_array.toml` |
| Supply power, +/-10 uA range, typical | 1 mW | 0.554 mW | | `power` |
| Ratio of the two full scales | 3.94 to 4.06 | 3.9999 to 4.0000 | | `ratio` |
| OTA differential phase margin, both ranges | 55 deg | 70.3 deg | | `ota_loop` |
| OTA output common-mode phase margin, both ranges | 45 deg | 109.7 deg | | `ota_loop` |
| Input common-mode loop phase margin, both ranges | 45 deg | 65.0 deg | | `icm_loop` |
| Highest ICO frequency | 2.5 MHz | 2.046 MHz | | `ico_span` |
| ICO start-up from any state | 2 periods | 0.68 periods | | `ico_start` |
| Input common mode less VCM (the project's own row) | +/-50 mV | -26.9 to -8.6 mV | -26.8 to -8.6 mV | `dc` |
| Model mean code against transistors, -60%, 0, +60% FS, both ranges | +/-1% FS | -0.69 to +0.24% FS (model less extracted) | | `dc` |
| Model SNDR with injected noise, -3 dBFS, 10 kHz, both ranges | 66 dB | 67.01 dB (model, slow_cold, +/-2.5 uA) | | `sndr` |
| Model SNDR, +/-2.5 uA range (stretch) | 74 dB | 67.01 dB, missed | | `sndr` |
| Decimator words in error against a direct sum | 0 | 0 of 266 | | `logic` |
| Decimator output bits unknown after reset | 0 | 0 | | `logic` |
| Decimator slack, setup and hold, slow and fast, 5% derate | 0 ns | 0.141 ns (hold, fast) | | `flow` |
| Decimator routing and DRC violations | 0 | 0 | | `flow` |

The drawn array passes Magic's and KLayout's DRC with no error, and LVS
matches 138 devices and 13 ports. Every locked row is met. The stretch row
of the model's SNDR is missed by about 7 dB, because flicker noise of the
array's units fills the band, and `signoff/pending` lists it with the
recorded runs outside CI that missed (crossings, overload, mismatch samples
and further channel cases are in the datasheet). The four planted faults
(the unit A fault in schematic and layout, a switch strapped in the array's
layout, a mirror drawn at twice its width, and a decimator word one bit
short) are each caught by the row they aim at.

## Sign-off

The project needs `signoff`, the sign-off tool installed on these machines
(with ngspice 45, Magic, netgen, KLayout, Icarus Verilog, Yosys, OpenROAD,
OpenROAD-flow-scripts under `$FLOW_HOME` and the SKY130 kit under
`$PDK_ROOT`). It runs every bench at
the typical, slow_cold and fast_hot corners, with fixed-seed mismatch where
matching matters, and holds each figure to the specification's locked
limits. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`,
which also lists every part of the specification not built yet.

## Use

Two commands do all the set-up on a fresh machine of this kind. The first
installs what the project uses and passes the tests (the tcltest suite,
`signoff run` on every configuration in `signoff/`, then the pending list):

    bash .ci/run

The second runs the main job, the channel at typical with a +60% FS input in
the +/-2.5 uA range, on transistors and as the real-number model built from
block simulations of the same corner. It prints the transistors' mean code
(`mean_code`), their error (`err_pct`, in % of full scale), the model's mean
code less the transistors' (`agree_pct`, in % of full scale) and the input
common mode against VCM (`xcm_mv`), with `count_err_pct`, the error of the
count corrected by the change of the integrator state across the window:

    bash .ci/setup && make demo

The recorded runs outside CI each have a target: `make range_toggle` (RANGE
changed at cycle 200), `make crossings` (block benches at the corner
crossings), `make overload` (+/-95% FS at slow_cold), `make dc_mismatch`
(five mismatch samples of `dc` in both ranges, chopped), `make channel_cases` (one input driven,
inputs near full scale, recovery from overload) and `make ota_compare` (the
model's SNDR at slow_cold with an ideal OTA and with the measured one).
`make logic` and `make flow` run the digital top's bench and its OpenROAD flow
into `build/`, `make model_nominal` rebuilds `model/nominal.params` from the
typical corner, and `make plots` draws the datasheet's figures from the last
`signoff run` (it needs Debian's `python3-matplotlib`).

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | One subcircuit a block, and the top level `meeqsense.spice` |
| `model/` | Real-number SystemVerilog model, its testbench, the decks of its block simulations and its nominal parameters |
| `rtl/` | Digital top: sinc3 decimator and chop generator |
| `flow/` | The digital top's OpenROAD flow settings and timing scripts |
| `layout/` | Magic Tcl script of the DAC and offset array, and the script of its picture |
| `benches/` | ngspice decks, the Tcl command benches, and the configurations of the recorded runs |
| `tcl/` | Measurement procedures of the command benches |
| `tests/` | tcltest suites, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | Sign-off configurations of the channel and of the drawn array, their locked limits and the pending list |
| `doc/` | Datasheet, design notes, design review, and the figures with the scripts that draw them (`doc/plots/`) |
