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
CI run at commit 6ff4979 (`.ci/run` on a clean clone with an empty HOME,
`signoff run` on both configurations, eight cores), those of `dc` and
`sndr` from the two-core CI run at commit 51577f2 (the same circuits, 20
settling cycles in `dc` and the model with its input nodes' capacitance),
in both of which the DAC and
offset array is simulated as extracted from its drawn layout (capacitance
only) and every other block as its schematic. "Model" figures come from the
real-number model, built in that run from block simulations of the same
corner, and the digital top's from its RTL and its routed layout in the same
run. "Schematic" figures come from `signoff sim ... --schematic` with the
circuits of commit 8de2bb8, whose array was drawn with every track over
every row, at typical unless a corner is named. The DC figures of the
schematic were not rerun after the gain path and chopping were added.
Section 5 of the datasheet has every point.

| Row of the specification | Limit | Extracted | Schematic | Bench |
|---|---|---|---|---|
| DC error, +/-60% FS, both ranges, typical | +/-2% FS | -0.14 to +0.08% FS | | `dc` |
| DC error, +/-60% FS, both ranges, every corner | +/-4% FS | -0.18 to +0.08% FS | | `dc` |
| Offset sigma before trim, +/-2.5 uA range (30 samples) | 2% FS (stretch 1%) | 0.773% FS | 0.972% FS | `offset` |
| Offset sigma of the drawn array alone | 2% FS (stretch 1%) | 0.773% FS | | `offset` in `dac_array.toml` |
| Supply power, +/-10 uA range, typical | 1 mW | 0.677 mW | | `power` |
| Ratio of the two full scales | 3.94 to 4.06 | 3.9999 to 4.0000 | | `ratio` |
| OTA differential phase margin, both ranges | 55 deg | 63.0 deg | | `ota_loop` |
| OTA output common-mode phase margin, both ranges | 45 deg | 112.7 deg | | `ota_loop` |
| Input common-mode loop phase margin, both ranges | 45 deg | 55.8 deg | | `icm_loop` |
| Highest ICO frequency | 2.5 MHz | 2.044 MHz | | `ico_span` |
| ICO start-up from any state | 2 periods | 0.43 periods | | `ico_start` |
| Model mean code against transistors, -60%, 0, +60% FS, both ranges | +/-1% FS | -0.03 to +0.12% FS (model less extracted) | | `dc` |
| Model SNDR with injected noise, -3 dBFS, 10 kHz, both ranges | 66 dB | 66.83 dB (model, slow_cold, +/-2.5 uA) | | `sndr` |
| Model SNDR, +/-2.5 uA range (stretch) | 74 dB | 66.83 dB, missed | | `sndr` |
| Decimator words in error against a direct sum | 0 | 0 of 266 | | `logic` |
| Decimator output bits unknown after reset | 0 | 0 | | `logic` |
| Digital top slack, setup and hold, slow and fast, 5% derate | 0 ns | 0.123 ns (hold, fast) | | `flow` |
| Digital top routing and DRC violations | 0 | 0 | | `flow` |

The project's own rows are listed below, from the same runs.

| Row of the project | Limit | Extracted | Schematic | Bench |
|---|---|---|---|---|
| Input common mode less VCM | +/-50 mV | -15.0 to +14.0 mV | | `dc` |
| Full-scale step sigma from IREF, +/-2.5 uA range (30 samples) | 0.4% | 0.292% (array extracted, bias schematic) | 0.313% | `gain` |
| Same, drawn array alone | 0.4% | 0.292% | | `gain` in `dac_array.toml` |
| Offset sigma, mean of both chop states' operating points, static (30 samples) | 0.1% FS | 0.00004% FS | 0.00005% FS | `offset` |
| Start-up from a 2 us VDD ramp, IREF on | 20 us | 17.9 us (slow_cold) | 17.4 us (slow_cold) | `startup` |
| D1, D0 or a key crossing mid-rail more than 5 ns after a rising edge, whole channel, every input and range | 0 | 1 in one of 18 runs (slow_cold, +60% FS, +/-10 uA), a latch lost in the simulation; out of reach after six recorded attempts | | `dc` |
| Same, quantizer path, 1000 cycles with ring edges across both clock edges | 0 | 0 | | `converter` |
| Integrator OTA input offset sigma, alone in unity feedback (30 samples) | 1.2 mV | 0.758 mV | | `ota_offset` |
| Key skew, unit leaving XP less unit leaving XM | +/-0.05 ns | -0.0003 to +0.0001 ns | | `converter` |
| Charge-balanced count at zero input, both ranges, no mismatch | +/-0.15% FS | -0.08 to +0.03% FS | | `dc` |
| ICO centre frequency, and at the supply and capacitor crossings | 1.125 to 1.375 MHz | 1.171 to 1.335 MHz | | `ico_span` |
| Highest ICO frequency at 1.62 V, fast, low capacitors | 2.4 MHz | 1.998 MHz | | `ico_span` |

The drawn array passes signoff's DRC, LVS and extraction checks in the
same CI run. The static offset row is taken from the operating points of the
two chop states. The offset of the count with mismatch, a dynamic figure,
comes from the recorded runs of `make dc_mismatch` (datasheet, section 5.7).

Every locked row is met, and every row of the project's own but
`midcycle_changes`, so `meeqsense` ends with SIGNOFF OPEN, not SIGNOFF PASS.
That row is out of reach after six recorded attempts, because in one `dc`
run a holding latch of the code register lost its state in the simulation
(design notes, section 1.11). The stretch row of the model's
SNDR is missed by about 7 dB, because the in-band noise of the array's units
fills the band. The project's budget for the cost of the simulations (a
`dc` run within 150 s alone, CI within 25 minutes on eight cores and 50 on
two) is missed, because each clock edge and the starved rings set the cost
of a `dc` run (design notes, section 1.12); CI took 81 minutes on two
cores at commit 51577f2, within the 120 minutes that it must fit there
(datasheet, section 5.6). `signoff/pending` lists these,
with the parts of the
specification not built yet (the offset-trim DAC and the gain-calibration
mode) and the recorded runs outside CI that missed or were not repeated
since the circuits changed, whose figures are in section 5 of the
datasheet. The design notes keep the history of the figures, with every
design failure met on the way and its cause.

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
count corrected by the change of the integrator state across the window,
the same split by chop state (`count_low_pct`, `count_high_pct`), and
`midcycle_changes`, the crossings of D1, D0 and the keys more than 5 ns after
a rising edge:

    bash .ci/setup && make demo

The recorded runs outside CI each have a target: `make range_toggle` (RANGE
changed at cycle 200), `make crossings` (block benches at the corner
crossings), `make overload` (+/-95% FS at slow_cold), `make dc_mismatch`
(mismatch samples of `dc` in both ranges, chopped: five at +/-60% FS and
ten at zero input), `make channel_cases` (one input driven, inputs near
full scale, recovery from overload), `make ota_compare` (the model's SNDR
at slow_cold with an ideal OTA and with the measured one) and `make
loop_margin` (the model's SNDR with the loop coefficient raised).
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
