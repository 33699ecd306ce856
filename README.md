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
`signoff run` on both configurations, eight cores), in which the DAC
and offset array is simulated as extracted from its drawn layout
(capacitance only) and every other block as its schematic. "Model" figures
come from the real-number model, built in that run from block simulations of
the same corner, and the digital top's from its RTL and its routed layout in
the same run. "Schematic" figures come from `signoff sim ... --schematic` at
typical with the circuits of commit 8de2bb8, whose array was drawn with
every track over every row; the DC
figures of the schematic were not rerun after the gain path and chopping
were added. Section 5 of the datasheet has every point.

| Row of the specification | Limit | Extracted | Schematic | Bench |
|---|---|---|---|---|
| DC error, +/-60% FS, both ranges, typical | +/-2% FS | -0.15 to +0.08% FS | | `dc` |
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
| Model SNDR with injected noise, -3 dBFS, 10 kHz, both ranges | 66 dB | 66.81 dB (model, slow_cold, +/-2.5 uA) | | `sndr` |
| Model SNDR, +/-2.5 uA range (stretch) | 74 dB | 66.81 dB, missed | | `sndr` |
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
| D1, D0 or a key crossing mid-rail more than 5 ns after a rising edge, whole channel, every input and range | 0 | 1 in one of 18 runs (slow_cold, +60% FS, +/-10 uA), a latch lost in the simulation; out of reach after five recorded attempts | | `dc` |
| Same, quantizer path, 1000 cycles with ring edges across both clock edges | 0 | 0 | | `converter` |
| Integrator OTA input offset sigma, alone in unity feedback (30 samples) | 1.2 mV | 0.758 mV | | `ota_offset` |
| Key skew, unit leaving XP less unit leaving XM | +/-0.05 ns | -0.0003 to +0.0001 ns | | `converter` |
| Charge-balanced count at zero input, both ranges, no mismatch | +/-0.15% FS | -0.09 to -0.01% FS | | `dc` |
| ICO centre frequency, and at the supply and capacitor crossings | 1.125 to 1.375 MHz | 1.171 to 1.335 MHz | | `ico_span` |
| Highest ICO frequency at 1.62 V, fast, low capacitors | 2.4 MHz | 1.998 MHz | | `ico_span` |

The drawn array passes signoff's DRC, LVS and extraction checks. Every
locked row is met, and every row of the project's own but
`midcycle_changes`, which one nominal `dc` run missed when a holding latch
of the code register lost its state in the simulation (design notes,
section 1.11); the row names its five recorded attempts as out of reach and
`signoff/pending` lists it, so `meeqsense` ends with SIGNOFF OPEN, not
SIGNOFF PASS. IREF enters the array's NMOS reference diode, which
took the full-scale sigma from 2.73% (the bias chain, commit 480dea1) to
0.34%. In the operating points of the two chop states the chopped input
mirrors leave under 0.0001% FS of the raw offset, a static figure. D1, D0
and the four keys come from one register of six identical flip-flops, so
every code holds for its whole clock period and the DAC and the count move
together: no `converter` run and 17 of the 18 `dc` runs showed no code or
key moving within the cycle, and the charge-balanced count at zero input
lies within -0.09% to -0.01% FS at every corner without mismatch (it
reached +0.64% FS before the register).
Ten mismatch samples at zero input in the +/-2.5 uA range (`make
dc_mismatch`, the count, a dynamic figure) gave a sigma of 0.54% FS, from
-0.96% to +1.26% FS, with the array first drawn. Ammeters in sample 6 traced
the offset that chopping left: every node that the keys or CHOP move
between XP and XM carries its capacitance times the OTA's input offset
across (11.46 mV there), which neither CHOP nor the rotation reverses
(design notes, section 1.10). The array now draws each such net only over
the rows that hold its tiles, which takes the count's slope against that
offset from -0.101 to -0.020% FS a mV and the sigma of the ten samples to
0.14% FS (0.09% FS in the +/-10 uA range, commit d39d619). The OTA's
first-stage loads (L = 4) and inputs were then resized, which takes its
input offset sigma from 2.94 to 0.76 mV (`ota_offset`, a row of the
project's own) and the sigma of the ten samples to 0.099% FS (0.054% FS in
the +/-10 uA range); four samples still lie beyond 0.1% FS, one of them
with a key moved within the cycle. Some mismatch samples moved a key within the cycle, which was
traced to the simulator: it let a holding latch lose its state in the step
after its input swung rail to rail within one step (design notes, section
1.11); the Gear rule and a damped trapezoidal rule made it worse without
mismatch, and a 5 ns step limit and a tighter truncation error (`trtol=1.8`)
moved the events to other cycles. `signoff/pending` lists both, the latter
after five recorded attempts. The stretch row of the model's SNDR is missed by about
7 dB, because the in-band noise of the array's units fills the band, and
`signoff/pending` lists it with the parts not built yet (the offset-trim DAC
and the gain-calibration mode) and the recorded runs outside CI that missed
or were not repeated since the code register (crossings, overload, mismatch
samples and further channel cases are in the datasheet). The six planted
faults of CI (the unit A fault in schematic and layout, a switch strapped in
the array's layout, a chop pair left on its own sides, a mirror drawn at
twice its width, a decimator word one bit short, and a key flip-flop clocked
on the falling edge) are each aimed at one row. The key fault is aimed at
`converter_midcycle_typical`, one of three rows a corner of the converter's
mid-cycle changes, so that its replay is one converter run.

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
